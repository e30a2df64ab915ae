#pragma once

#include <array>
#include <functional>
#include <memory>
#include <vector>

#include "model/byte_link.hpp"
#include "model/duty.hpp"
#include "model/zq.hpp"

namespace model {

// Register map of wphy_byte
namespace reg {
constexpr int ctrl = 0x00;
constexpr int status = 0x01;
constexpr int trim = 0x02;
constexpr int phase = 0x03;
constexpr int offset = 0x04;
constexpr int lanes = 0x05;
constexpr int settle = 0x06;
constexpr int duty = 0x07;
constexpr int taps = 0x08;
constexpr int errors = 0x10;
constexpr int seed = 0x18;
constexpr int timeout_zq = 0x20;
constexpr int timeout_ffe = 0x21;
constexpr int timeout_phase = 0x22;
constexpr int bits = 0x23;
constexpr int timeout_duty = 0x24;
constexpr int timeout_clock = 0x25;
constexpr int clock_skew = 0x26;
constexpr int duty_path = 0x27;
constexpr int latency = 0x28;
constexpr int trim_main = 0x30;
constexpr int trim_clock = 0x38;

// CTRL
constexpr int start = 0x0001;
constexpr int mode_long = 0 << 1;
constexpr int mode_short = 1 << 1;
constexpr int mode_margin = 2 << 1;
constexpr int mode_calibrate = 3 << 1;
constexpr int override_codes = 1 << 3;
constexpr int prbs = 1 << 4;

// DUTY
constexpr int duty_settle_mask = 0xff;
constexpr int clock_gain_shift = 8;
constexpr int clock_scans_shift = 12;
constexpr int skip_clock = 1 << 14;
constexpr int skip_duty = 1 << 15;

// SETTLE
constexpr int half_trim_shift = 12;
}  // namespace reg

// Fail codes of STATUS
enum FailCode {
  fail_none = 0,
  fail_pd_end = 1,
  fail_pu_end = 2,
  fail_zq_timeout = 3,
  fail_ffe_timeout = 4,
  fail_phase_timeout = 5,
  fail_no_error_free = 6,
  fail_no_overlap = 7,
  fail_duty_end = 8,
  fail_duty_timeout = 9,
  fail_clock_end = 10,
  fail_clock_timeout = 11
};

// Training steps of STATUS
enum TrainingStep {
  step_idle = 0,
  step_zq_pd = 1,
  step_zq_pu = 2,
  step_search = 3,
  step_compare = 4,
  step_scan = 5,
  step_centre = 6,
  step_duty = 7,
  step_clock = 8
};

struct Status {
  int step = 0;
  bool busy = false;
  bool done = false;
  int fail = 0;
  bool loaded = false;
};

Status decode_status(int value);
const char* fail_name(int code);

// Mode field of CTRL
enum Mode { long_mode = 0, short_mode = 1, margin_mode = 2, calibrate_mode = 3 };

// Select codes that a trained lane holds in long or short mode at taps pre and post: lane sides are P of
// segments 0 to 15, then N, and clock sides P of clock segments 0 to 3, then N.
std::array<int, 32> lane_sides(Mode mode, int pre, int post);
std::array<int, 8> clock_sides(Mode mode);

// One stretch of constant settings on the link, as the training sequencer holds it for a point.
struct Point {
  long first_cycle = 0;
  long cycles = 0;
  int step = 0;
  int phase = 0;
  int trim_clock = 16;  // at the point's start
  std::vector<Cursors> lanes;
  std::vector<int> errors;
};

// Verilated wphy_byte with the analog byte, the ZQ loop and the duty detectors around it. clk_ser runs at
// 4 ns and clk_word at 8 ns with their rising edges aligned, and one call of cycle() is one clk_word period.
// Without duty paths the logic must not read the detectors.
class Harness {
public:
  Harness(ByteLink* link, const ZqLoop& zq, const DutyPaths* duty = nullptr);
  ~Harness();

  void reset();
  void cycle();
  void write(int address, int data);
  int read(int address);   // through reg_rdata, two clk_word cycles later
  int peek(int address);   // STATUS, ERRORS_n or LATENCY_n as they stand, with no clock
  Status status() { return decode_status(peek(reg::status)); }
  long cycles() const { return cycle_; }

  void set_word(int lane, unsigned word);
  void set_deciding(bool deciding) { deciding_ = deciding; }
  void set_recording(bool recording) { recording_ = recording; }
  const std::vector<Point>& points() const { return points_; }
  void close_point() { end_point(); }

  int pu() const;
  int pd() const;
  int trim_main(int lane) const;
  int trim_clock() const;
  bool duty_on() const;
  int duty_sel() const;
  double detector(int path) const;
  void hold_detector(int path, double volts);  // a fault: the detector reads `volts` whatever its path does
  long duty_decisions() const { return duty_decisions_; }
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
  void take_trims();
  void run_detectors();
  std::vector<double> detector_duty() const;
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

  // DUTY
  const DutyPaths* duty_;
  std::unique_ptr<Detectors> detectors_;
  std::vector<int> trims_;               // lanes, then the clock path, as last applied
  std::vector<std::uint32_t> recent_;    // last 32 line bits of each lane, newest in bit 31
  std::vector<std::pair<int, double>> held_;
  long duty_decisions_ = 0;
};

}  // namespace model
