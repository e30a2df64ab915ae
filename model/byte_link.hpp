#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include "model/blocks.hpp"
#include "model/driver.hpp"
#include "model/random.hpp"
#include "model/superposition.hpp"

namespace model {

struct Blocks {
  Edges edges;
  ClockTiming clock;
  Sampler sampler;
  bool has_aggressors = false;
  Aggressors aggressors;
};

// edges.txt, edges.keys, clock.keys, sampler.keys and, for the lane bench's ladder, aggressor.txt and .keys
Blocks read_blocks(const std::string& folder, bool with_aggressors);

// What the estimate assumes beyond the block runs.
struct Assumptions {
  double rj_rms = 2e-12;
  double noise_rms = 1e-3;
  double offset_limit = 20e-3;       // sampler row, 3 sigma
  double duty_limit_pct = 1.0;       // RX duty row
  double rx_duty_measured_pct = 0;   // clk_rx under mismatch, mean's magnitude plus 3 sigma
  double tx_duty_sigma_pct = 0;      // mismatch of a cursor path's duty, before its trim
  std::uint64_t offset_seed = 0x0ff5e7;
  std::uint64_t noise_seed = 0x9015e;
  std::uint64_t duty_seed = 0xd0d1;
  bool ideal = false;                // the transistor lane's conditions: no jitter, noise, offset or mismatch

  double rx_duty_pct() const;
};

// A bench aggressor: PRBS7 from its seed through 50 ohm and 60 ps edges.
struct AggressorSource {
  int pair = 0;
  unsigned seed = 1;
  long hold_after = 0;  // the source holds its last bit after this many bits; 0 repeats the sequence
  double shift = 0;     // s, added to the launch that lines its far-end crossings up with the DQ's step
};

struct Ladder {
  int pairs = 9;
  std::vector<int> lane_pair;  // 1-based pair of each lane of the logic, 0 for a lane left off the ladder
  int clock_pair = 9;
  std::vector<AggressorSource> aggressors;
};

// Sampler offsets of the lanes in use, drawn with sigma limit / 3, the worst one set to the limit (3 sigma)
// with its own sign; lanes not in use get 0.
std::vector<double> sampler_offsets(const std::vector<double>& drawn, const std::vector<bool>& used, double limit);

// Far-end zero crossings, rising and then falling, of a clock pattern on one pair over one period once it has
// settled. Bit 0 is launched by a rising ck1g edge at time 0 and launches from falling edges come
// `falling_shift` late.
std::pair<double, double> clock_crossings(const PairSteps& own, double falling_shift);

// Timing error of a clock crossing from crosstalk on the clock pair: a rising crossing moves earlier by
// the crosstalk over the slope, a falling one later.
double crossing_shift(double crosstalk, double slope, bool rising);

// Nine pairs: lanes 0..7 on pairs 1..8 and the forwarded clock on pair 9.
Ladder byte_ladder();

// Four pairs: aggressor, DQ (lane 0), aggressor, clock.
Ladder lane_ladder(long aggressor_hold_after, double aggressor_shift = 0);

enum SamplerSide { even_sampler = 0, odd_sampler = 1 };

// The analog side of a byte on its ladder: lane, clock and aggressor streams superposed at every far end,
// sampled by each lane's two samplers.
class ByteLink {
public:
  ByteLink(const Blocks& blocks, const Ladder& ladder, const Assumptions& assumptions);

  int lanes() const { return static_cast<int>(ladder_.lane_pair.size()); }
  bool on_ladder(int lane) const { return ladder_.lane_pair.at(static_cast<std::size_t>(lane)) > 0; }
  const Blocks& blocks() const { return blocks_; }
  const Assumptions& assumptions() const { return assumptions_; }

  // SETTINGS FROM THE LOGIC
  void set_lane(int lane, const Cursors& cursors);
  void set_clock(const Cursors& cursors);
  void set_phase(int code);
  int phase() const { return phase_; }

  // Duty of a lane's cursor paths and of the clock path against the block runs, in per cent of 1 ns.
  // A lane's bits launched on falling ck1g edges move with it. The clock's far-end crossings move by the
  // channel's own response to the clock pattern.
  void set_tx_duty(int lane, double shift_pct);
  void set_clock_duty(double shift_pct);
  double clock_crossing_gain(bool rising) const { return rising ? rise_gain_ : fall_gain_; }
  double clock_duty_move(int sampler) const;  // of the sampler's clock edge by the clock path's duty shift, s
  Edge launch_edge(long n) const { return link_.streams.front().launch.edge(n); }
  const Cursors& lane_cursors(int lane) const;
  bool clocked() const { return clock_stream().cursors.main > 0; }

  // LINE BITS
  void push_bit(int lane, int bit);
  long bits_sent(int lane) const;
  int line_bit(int lane, long n) const;
  void extend_background(long data_bits);  // clock and aggressor bits to cover the data bits sent so far
  void restart();                           // every stream back to before bit 0

  // SAMPLERS
  // Clock period m holds the even sample after the clk rising edge m and the odd one after the next clkb edge.
  double sample_instant(int lane, int sampler, long period) const;  // without crosstalk or jitter
  double clock_shift(int sampler, long period);                    // crosstalk on the clock pair as timing
  Sample probe(int lane, int sampler, long period, double offset = 0);  // at the instant, offset and clock shift
  int decide(int lane, int sampler, long period);

  // Terms of a sampler's sample `offset` from its instant, and of the crosstalk at the clock crossing
  // that times the sampler
  PatternTerms sample_terms(int lane, int sampler, double offset);
  PatternTerms crossing_terms(int sampler);

  double sampler_offset(int lane) const { return offsets_.at(static_cast<std::size_t>(lane)); }
  double tx_shift(int lane) const;    // s, launches from falling ck1g edges against those from rising
  double rx_shift(int lane) const;
  long latest_period() const;  // the last period every on-ladder lane has the bits for

  // WAVEFORMS
  double far_end(int lane, double t) const;  // raw differential voltage at the lane's far-end pads
  double clock_far_rise() const { return far_rise_; }
  double clock_far_fall() const { return far_fall_; }
  long span() const { return link_.span; }

private:
  Stream& clock_stream() { return link_.streams[static_cast<std::size_t>(lanes())]; }
  const Stream& clock_stream() const { return link_.streams[static_cast<std::size_t>(lanes())]; }
  int raw_victim(int lane) const { return lanes() + 1 + lane; }
  int clock_victim() const { return lanes(); }
  void prepare(double offset);
  double sampler_phase(int lane, int sampler) const;
  double crossing_phase(int sampler) const;

  Blocks blocks_;
  Ladder ladder_;
  Assumptions assumptions_;
  std::vector<PairSteps> filtered_;  // by offset + 8, aperture applied
  std::vector<PairSteps> aggressor_steps_;  // [2 * aggressor + filtered]
  Link link_;
  std::vector<std::vector<int>> aggressor_bits_;

  int phase_ = 0;
  std::vector<double> offsets_;
  Random noise_;
  double far_rise_ = 0;
  double far_fall_ = 0;
  double rx_delay_rise_ = 0;
  double rx_delay_fall_ = 0;
  double rise_gain_ = 0;          // far-end clock crossing against the clock path's duty shift, s/s
  double fall_gain_ = 0;
  double clock_duty_shift_ = 0;   // s

  bool dirty_ = true;
  bool weights_dirty_ = false;
  bool levels_dirty_ = false;
  double built_offset_ = 0;
  std::vector<PatternTable> samplers_;  // [2 * lane + sampler]
  PatternTable crossing_[2];
  std::pair<long, double> cached_[2];    // clock shift of the last period asked for
};

}  // namespace model
