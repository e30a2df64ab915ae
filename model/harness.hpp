#pragma once

#include <functional>
#include <memory>
#include <vector>

#include "model/byte_link.hpp"
#include "model/zq.hpp"

namespace model {

// Register map of wphy_byte
namespace reg {
constexpr int ctrl = 0x00;
constexpr int status = 0x01;
constexpr int trim = 0x02;
constexpr int phase = 0x03;
constexpr int lanes = 0x05;
constexpr int taps = 0x08;
constexpr int errors = 0x10;
constexpr int seed = 0x18;
constexpr int latency = 0x28;

constexpr int start = 0x0001;
constexpr int mode_long = 0 << 1;
constexpr int mode_calibrate = 3 << 1;
}  // namespace reg

struct Status {
  int step = 0;
  bool busy = false;
  bool done = false;
  int fail = 0;
  bool loaded = false;
};

Status decode_status(int value);
const char* fail_name(int code);

// One stretch of constant settings on the link, as the training sequencer holds it for a point.
struct Point {
  long first_cycle = 0;
  long cycles = 0;
  int step = 0;
  int phase = 0;
  std::vector<Cursors> lanes;
  std::vector<int> errors;
};

// Verilated wphy_byte with the analog byte and the ZQ loop around it. clk_ser runs at 4 ns and clk_word at
// 8 ns with their rising edges aligned; one call of cycle() is one clk_word period.
class Harness {
public:
  Harness(ByteLink* link, const ZqLoop& zq);
  ~Harness();

  void reset();
  void cycle();
  void write(int address, int data);
  int read(int address);
  Status status() { return decode_status(read(reg::status)); }
  long cycles() const { return cycle_; }

  void set_word(int lane, unsigned word);
  void set_deciding(bool deciding) { deciding_ = deciding; }
  void set_recording(bool recording) { recording_ = recording; }
  const std::vector<Point>& points() const { return points_; }
  void close_point() { end_point(); }

  int pu() const;
  int pd() const;
  int select(int lane, int side) const;  // lane 8 is the forwarded clock, sides 0 to 7
  long code_mismatch_cycles() const { return mismatch_cycles_; }
  int mismatch_pu() const { return mismatch_pu_; }
  int mismatch_pd() const { return mismatch_pd_; }
  long line_bits() const { return line_bits_; }

private:
  struct Top;
  void present_decisions();
  void take_line_bits();
  void take_settings();
  void end_point();

  std::unique_ptr<Top> top_;
  ByteLink* link_;
  ZqLoop zq_;
  long cycle_ = 0;
  long clk_ser_cycle_ = 0;
  long line_bits_ = 0;
  bool deciding_ = true;
  bool recording_ = false;
  int zq_high_ = 0;
  long mismatch_cycles_ = 0;
  int mismatch_pu_ = 0;
  int mismatch_pd_ = 0;
  std::vector<int> last_even_;
  std::vector<int> last_odd_;
  std::vector<std::uint32_t> settings_;  // sel, clk_sel and phase as last applied
  std::vector<Point> points_;
};

}  // namespace model
