#include "model/byte_link.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "meas/bits.hpp"
#include "model/tables.hpp"

namespace model {

namespace {

constexpr int widest_offset = 8;
constexpr double settle_tolerance = 2e-6;  // V a segment step; 16 of them stay under 0.1 mV

double wrap(double t)
{
  double r = std::fmod(t, clock_period);
  return r < 0 ? r + clock_period : r;
}

PairSteps aggressor_family(const Step& rise_step)
{
  PairSteps steps;
  Step fall_step = rise_step;
  for (auto& v : fall_step.value)
    v = -v;
  for (auto& edge : steps.step) {
    edge[rise] = rise_step;
    edge[fall] = fall_step;
  }
  return steps;
}

PairSteps filtered_family(const PairSteps& raw, double aperture_width)
{
  PairSteps steps;
  for (int e = 0; e < 2; ++e)
    for (int d = 0; d < 2; ++d)
      steps.step[e][d] = apply_aperture(raw.step[e][d], aperture_width);
  return steps;
}

}  // namespace

std::pair<double, double> clock_crossings(const PairSteps& own, double falling_shift)
{
  constexpr long bits = 512;
  Stream stream;
  stream.alternating = true;
  stream.cursors.main = 1;
  stream.launch.falling_shift = falling_shift;
  for (long n = 0; n < bits; ++n)
    stream.bits.push(n % 2 == 0 ? 1 : 0);
  Link link;
  link.streams.push_back(stream);
  link.coupling.assign(1, std::vector<Coupling>(1));
  link.coupling[0][0].steps = &own;
  link.settle_span(settle_tolerance);
  if (link.span > bits / 4)
    throw Error("the own-pair steps do not settle within " + std::to_string(bits / 4) + " slots");

  // clk_rx is AC-coupled, so it slices the clock about the pattern's own mean over a period, not
  // about zero. A duty shift at the TX moves that mean along with the crossings.
  const double begin = static_cast<double>(bits / 2) * unit_interval;
  const double grid = 1e-12;
  double mean = 0;
  long points = 0;
  for (double t = begin; t < begin + clock_period; t += grid, ++points)
    mean += link.voltage(0, t);
  mean /= static_cast<double>(points);

  // Bisection within each 1 ps interval that changes sign.
  auto v = [&](double t) { return link.voltage(0, t) - mean; };
  double up = -1, down = -1;
  double before = v(begin);
  for (double t = begin + grid; t <= begin + clock_period && (up < 0 || down < 0); t += grid) {
    const double now = v(t);
    if ((before < 0) != (now < 0)) {
      double low = t - grid, high = t;
      for (int i = 0; i < 30; ++i) {
        const double middle = 0.5 * (low + high);
        if ((v(middle) < 0) == (before < 0))
          low = middle;
        else
          high = middle;
      }
      (now > before ? up : down) = 0.5 * (low + high);
    }
    before = now;
  }
  if (up < 0 || down < 0)
    throw Error("the clock pattern does not cross zero twice a period at the far end");
  return {up, down};
}

std::vector<double> sampler_offsets(const std::vector<double>& drawn, const std::vector<bool>& used, double limit)
{
  std::vector<double> offsets(drawn.size(), 0.0);
  std::size_t worst = drawn.size();
  for (std::size_t lane = 0; lane < drawn.size(); ++lane) {
    if (!used.at(lane))
      continue;
    offsets[lane] = drawn[lane];
    if (worst == drawn.size() || std::fabs(drawn[lane]) > std::fabs(drawn[worst]))
      worst = lane;
  }
  if (worst < drawn.size())
    offsets[worst] = drawn[worst] < 0 ? -limit : limit;
  return offsets;
}

double crossing_shift(double crosstalk, double slope, bool rising)
{
  return (rising ? -crosstalk : crosstalk) / slope;
}

Blocks read_blocks(const std::string& folder, bool with_aggressors)
{
  Blocks blocks;
  blocks.edges = read_edges(folder + "/edges.txt", folder + "/edges.keys");
  blocks.clock = read_clock(folder + "/clock.keys");
  blocks.sampler = read_sampler(folder + "/sampler.keys");
  blocks.has_aggressors = with_aggressors;
  if (with_aggressors)
    blocks.aggressors = read_aggressors(folder + "/aggressor.txt", folder + "/aggressor.keys");
  return blocks;
}

double Assumptions::rx_duty_pct() const
{
  return std::max(duty_limit_pct, rx_duty_measured_pct);
}

Ladder byte_ladder()
{
  Ladder ladder;
  ladder.pairs = 9;
  for (int lane = 0; lane < 8; ++lane)
    ladder.lane_pair.push_back(lane + 1);
  ladder.clock_pair = 9;
  return ladder;
}

Ladder lane_ladder(long aggressor_hold_after, double aggressor_shift)
{
  Ladder ladder;
  ladder.pairs = 4;
  ladder.lane_pair.assign(8, 0);
  ladder.lane_pair[0] = 2;
  ladder.clock_pair = 4;
  ladder.aggressors = {{1, 0x5a, aggressor_hold_after, aggressor_shift}, {3, 0x33, aggressor_hold_after, aggressor_shift}};
  return ladder;
}

ByteLink::ByteLink(const Blocks& blocks, const Ladder& ladder, const Assumptions& assumptions)
    : blocks_(blocks), ladder_(ladder), assumptions_(assumptions), noise_(assumptions.noise_seed)
{
  for (auto& [offset, steps] : blocks_.edges.by_offset)
    balance_finals(steps);
  const Edges& edges = blocks_.edges;
  if (edges.pairs != ladder_.pairs)
    throw Error(edges.path + ": the table holds the " + std::to_string(edges.pairs) + "-pair ladder, this run needs " +
                std::to_string(ladder_.pairs) + " pairs");
  if (!ladder_.aggressors.empty() && !blocks_.has_aggressors)
    throw Error("the ladder has bench aggressors but no aggressor table was read");

  // STEP RESPONSES AT THE SAMPLER INPUTS
  filtered_.resize(2 * widest_offset + 1);
  for (const auto& [offset, steps] : edges.by_offset)
    filtered_.at(static_cast<std::size_t>(offset + widest_offset)) =
        filtered_family(steps, blocks_.sampler.aperture_width_s);
  if (blocks_.has_aggressors) {
    const double width = blocks_.sampler.aperture_width_s;
    PairSteps below = aggressor_family(blocks_.aggressors.rise_m1);
    PairSteps above = aggressor_family(blocks_.aggressors.rise_p1);
    aggressor_steps_ = {below, filtered_family(below, width), above, filtered_family(above, width)};
  }

  // A missing offset takes the response of its mirror, as a uniform ladder is reciprocal; offsets
  // beyond the table see nothing.
  auto segment_steps = [&](int offset, bool filtered) -> const PairSteps* {
    for (int o : {offset, -offset}) {
      if (!edges.find(o) || std::abs(o) > widest_offset)
        continue;
      return filtered ? &filtered_[static_cast<std::size_t>(o + widest_offset)] : edges.find(o);
    }
    return nullptr;
  };
  auto bench_steps = [&](int offset, bool filtered) -> const PairSteps* {
    if (offset == 1)
      return &aggressor_steps_[filtered ? 1 : 0];
    if (offset == -1)
      return &aggressor_steps_[filtered ? 3 : 2];
    return nullptr;
  };

  // STREAMS: LANES, CLOCK, AGGRESSORS
  const int count = lanes();
  const double launch = edges.launch_s;
  const Edge launch_edge = wrap(launch + 0.25 * clock_period) < 0.5 * clock_period ? rising_edge : falling_edge;
  for (int lane = 0; lane < count; ++lane) {
    Stream stream;
    stream.launch.first = launch;
    stream.launch.first_edge = launch_edge;
    link_.streams.push_back(stream);
  }
  link_.streams.push_back(Stream{});
  link_.streams.back().alternating = true;
  for (const auto& source : ladder_.aggressors) {
    std::vector<int> bits = meas::prbs7_bits(source.seed, 127);
    Stream stream;
    stream.launch.first = launch + blocks_.aggressors.dq_far_cross_s - blocks_.aggressors.agg_far_cross_s + source.shift;
    stream.cursors.main = 1;
    stream.bits.reset(bits[0]);
    link_.streams.push_back(stream);
    aggressor_bits_.push_back(bits);
  }

  // VICTIMS: LANES AT THE SAMPLERS, THE CLOCK PAIR, LANES AT THE PADS
  const int victims = 2 * count + 1;
  link_.coupling.assign(static_cast<std::size_t>(victims), std::vector<Coupling>(link_.streams.size()));
  auto pair_of_victim = [&](int victim) {
    if (victim == clock_victim())
      return ladder_.clock_pair;
    return ladder_.lane_pair[static_cast<std::size_t>(victim < count ? victim : victim - count - 1)];
  };
  for (int victim = 0; victim < victims; ++victim) {
    const int pair = pair_of_victim(victim);
    if (pair == 0)
      continue;
    const bool filtered = victim < count;
    auto& seen = link_.coupling[static_cast<std::size_t>(victim)];
    for (int lane = 0; lane < count; ++lane) {
      const int from = ladder_.lane_pair[static_cast<std::size_t>(lane)];
      if (from == 0)
        continue;
      seen[static_cast<std::size_t>(lane)].steps = segment_steps(pair - from, filtered);
      if (pair == from)
        seen[static_cast<std::size_t>(lane)].held_volts = edges.level_per_segment_v;
    }
    if (victim != clock_victim())
      seen[static_cast<std::size_t>(count)].steps = segment_steps(pair - ladder_.clock_pair, filtered);
    for (std::size_t k = 0; k < ladder_.aggressors.size(); ++k)
      seen[static_cast<std::size_t>(count) + 1 + k].steps = bench_steps(pair - ladder_.aggressors[k].pair, filtered);
  }
  link_.settle_span(settle_tolerance);

  // SAMPLER OFFSETS
  offsets_.assign(static_cast<std::size_t>(count), 0.0);
  if (!assumptions_.ideal) {
    Random draw(assumptions_.offset_seed);
    std::vector<bool> used;
    for (int lane = 0; lane < count; ++lane) {
      offsets_[static_cast<std::size_t>(lane)] = draw.normal() * assumptions_.offset_limit / 3;
      used.push_back(on_ladder(lane));
    }
    offsets_ = sampler_offsets(offsets_, used, assumptions_.offset_limit);
  }

  // CLOCK PATH FROM THE FAR-END CROSSINGS TO THE SAMPLER CLOCKS
  // The clock run times the far-end crossings of the clock pair itself. A data step's half-way point
  // comes about 180 ps later on the long channel than a clock pattern's crossing, and the pattern's far
  // end rises after a falling ck1g edge, so an estimate from the edges table put the crosstalk on the
  // clock about 320 ps off at ss.
  const PairSteps& own = edges.by_offset.at(0);
  far_rise_ = blocks_.clock.clk_far_rise_s;
  far_fall_ = blocks_.clock.clk_far_fall_s;
  rx_delay_rise_ = wrap(blocks_.clock.clk_rise_s - far_rise_);
  rx_delay_fall_ = wrap(blocks_.clock.clkb_rise_s - far_fall_);

  // CLOCK CROSSINGS AGAINST THE CLOCK PATH'S DUTY
  // The channel passes the clock's DC part better than its fundamental, so a duty shift at the TX moves
  // both far-end crossings, each by its own gain.
  const double probe = 10e-12;
  const auto later = clock_crossings(own, probe);
  const auto earlier = clock_crossings(own, -probe);
  // A crossing near the edge of the searched period may be found one period away.
  rise_gain_ = std::remainder(later.first - earlier.first, clock_period) / (2 * probe);
  fall_gain_ = std::remainder(later.second - earlier.second, clock_period) / (2 * probe);
  samplers_.resize(static_cast<std::size_t>(2 * count));
  set_phase(0);
}

// A path's duty is the delay of out's edge after a ck1g rise less that after a fall. Codes above 16 load
// gate_p and delay the launches from rising edges, codes below load gate_n and delay those from falling
// edges, so a higher duty makes the even UI shorter.
void ByteLink::set_tx_duty(int lane, double shift_pct)
{
  Stream& stream = link_.streams.at(static_cast<std::size_t>(lane));
  const double shift = shift_pct / 100 * clock_period;
  const double rising = std::max(shift, 0.0);
  const double falling = std::max(-shift, 0.0);
  if (stream.launch.rising_shift != rising || stream.launch.falling_shift != falling) {
    stream.launch.rising_shift = rising;
    stream.launch.falling_shift = falling;
    dirty_ = true;
  }
}

// The clock pattern's far end falls after a rising ck1g edge, where the model's clock stream, 1 on even
// bits, rises. A higher duty delays the far end's fall and so clkb; here that is the stream's launches
// from falling edges, which make its falling crossings and time the odd samplers.
void ByteLink::set_clock_duty(double shift_pct)
{
  const double shift = shift_pct / 100 * clock_period;
  if (clock_duty_shift_ != shift) {
    clock_duty_shift_ = shift;
    clock_stream().launch.falling_shift = shift;
    dirty_ = true;
  }
}

void ByteLink::set_lane(int lane, const Cursors& cursors)
{
  Stream& stream = link_.streams.at(static_cast<std::size_t>(lane));
  if (stream.cursors == cursors || !on_ladder(lane)) {
    stream.cursors = cursors;
    return;
  }
  // Held segments move only the levels, so the tables keep their patterns.
  const bool held_only =
      stream.cursors.main == cursors.main && stream.cursors.pre == cursors.pre && stream.cursors.post == cursors.post;
  stream.cursors = cursors;
  if (held_only)
    levels_dirty_ = true;
  else
    weights_dirty_ = true;
}

void ByteLink::set_clock(const Cursors& cursors)
{
  Cursors driven = cursors;
  driven.pre = driven.post = 0;
  if (clock_stream().cursors != driven) {
    clock_stream().cursors = driven;
    weights_dirty_ = true;
  }
}

void ByteLink::set_phase(int code)
{
  if (code < 0 || code >= phase_codes)
    throw Error("phase code " + std::to_string(code) + " is outside 0 to 31");
  if (code == phase_ && !dirty_)
    return;
  phase_ = code;
  clock_stream().launch.first = code * phase_step;
  dirty_ = true;
}

const Cursors& ByteLink::lane_cursors(int lane) const
{
  return link_.streams.at(static_cast<std::size_t>(lane)).cursors;
}

void ByteLink::push_bit(int lane, int bit)
{
  if (on_ladder(lane))
    link_.streams[static_cast<std::size_t>(lane)].bits.push(bit);
}

long ByteLink::bits_sent(int lane) const
{
  return link_.streams.at(static_cast<std::size_t>(lane)).bits.size();
}

int ByteLink::line_bit(int lane, long n) const
{
  return link_.streams.at(static_cast<std::size_t>(lane)).bits.at(n);
}

void ByteLink::extend_background(long data_bits)
{
  const double until = blocks_.edges.launch_s + static_cast<double>(data_bits + 8) * unit_interval;
  Stream& clock = clock_stream();
  while (clock.launch.time(clock.bits.size()) < until + clock_period)
    clock.bits.push(clock.bits.size() % 2 == 0 ? 1 : 0);
  for (std::size_t k = 0; k < aggressor_bits_.size(); ++k) {
    Stream& stream = link_.streams[static_cast<std::size_t>(lanes()) + 1 + k];
    const auto& bits = aggressor_bits_[k];
    const long hold = ladder_.aggressors[k].hold_after;
    while (stream.launch.time(stream.bits.size()) < until) {
      // The lane bench's source holds the bit it was given last.
      long n = stream.bits.size();
      if (hold > 0 && n >= hold)
        n = hold - 1;
      stream.bits.push(bits[static_cast<std::size_t>(n % 127)]);
    }
  }
}

void ByteLink::restart()
{
  for (int lane = 0; lane < lanes(); ++lane)
    link_.streams[static_cast<std::size_t>(lane)].bits.reset(0);
  clock_stream().bits.reset(0);
  for (std::size_t k = 0; k < aggressor_bits_.size(); ++k)
    link_.streams[static_cast<std::size_t>(lanes()) + 1 + k].bits.reset(aggressor_bits_[k][0]);
  cached_[0] = cached_[1] = {std::numeric_limits<long>::min(), 0.0};
}

double ByteLink::tx_shift(int lane) const
{
  const Launch& launch = link_.streams.at(static_cast<std::size_t>(lane)).launch;
  return launch.falling_shift - launch.rising_shift;
}

// The RX error takes the opposite sign of the same lane's TX error, so the two add up on the odd eye.
double ByteLink::rx_shift(int lane) const
{
  if (assumptions_.ideal)
    return 0;
  double sign = lane % 2 == 0 ? -1.0 : 1.0;
  return sign * assumptions_.rx_duty_pct() / 100 * clock_period;
}

double ByteLink::clock_duty_move(int sampler) const
{
  return (sampler == odd_sampler ? fall_gain_ : rise_gain_) * clock_duty_shift_;
}

double ByteLink::sampler_phase(int lane, int sampler) const
{
  const ClockTiming& clock = blocks_.clock;
  double edge = clock.clk_rise_s + phase_ * phase_step + clock_duty_move(sampler);
  if (sampler == odd_sampler)
    edge += wrap(clock.clkb_rise_s - clock.clk_rise_s) + rx_shift(lane);
  return edge + blocks_.sampler.aperture_s;
}

double ByteLink::crossing_phase(int sampler) const
{
  const ClockTiming& clock = blocks_.clock;
  double edge = clock.clk_rise_s + phase_ * phase_step + clock_duty_move(sampler);
  if (sampler == odd_sampler)
    return edge + wrap(clock.clkb_rise_s - clock.clk_rise_s) - rx_delay_fall_;
  return edge - rx_delay_rise_;
}

double ByteLink::sample_instant(int lane, int sampler, long period) const
{
  return static_cast<double>(period) * clock_period + sampler_phase(lane, sampler);
}

// Tables follow the settings: a new phase or offset rebuilds them, new cursors reweigh them and held
// segments alone refresh their levels.
void ByteLink::prepare(double offset)
{
  if (dirty_ || offset != built_offset_) {
    for (int lane = 0; lane < lanes(); ++lane)
      if (on_ladder(lane))
        for (int sampler = 0; sampler < 2; ++sampler)
          samplers_[static_cast<std::size_t>(2 * lane + sampler)].build(link_, lane,
                                                                         sampler_phase(lane, sampler) + offset);
    if (dirty_)
      for (int sampler = 0; sampler < 2; ++sampler)
        crossing_[sampler].build(link_, clock_victim(), crossing_phase(sampler));
  } else if (weights_dirty_) {
    for (auto& table : samplers_)
      table.reweigh(link_);
    for (auto& table : crossing_)
      table.reweigh(link_);
  } else if (levels_dirty_) {
    for (auto& table : samplers_)
      table.refresh_levels(link_);
    for (auto& table : crossing_)
      table.refresh_levels(link_);
  } else {
    return;
  }
  if (dirty_ || weights_dirty_)
    cached_[0] = cached_[1] = {std::numeric_limits<long>::min(), 0.0};
  dirty_ = weights_dirty_ = levels_dirty_ = false;
  built_offset_ = offset;
}

double ByteLink::clock_shift(int sampler, long period)
{
  prepare(built_offset_);
  auto& cached = cached_[sampler];
  if (cached.first != period) {
    const double crosstalk = crossing_[sampler].at(link_, period).value;
    cached = {period, crossing_shift(crosstalk, blocks_.clock.clk_slope_v_per_s, sampler == even_sampler)};
  }
  return cached.second;
}

Sample ByteLink::probe(int lane, int sampler, long period, double offset)
{
  prepare(offset);
  const double shift = clock_shift(sampler, period);
  const Sample sample = samplers_[static_cast<std::size_t>(2 * lane + sampler)].at(link_, period);
  return Sample{sample.at(shift), sample.slope + sample.curvature * shift, sample.curvature};
}

int ByteLink::decide(int lane, int sampler, long period)
{
  prepare(0);
  const double shift = clock_shift(sampler, period);
  const Sample sample = samplers_[static_cast<std::size_t>(2 * lane + sampler)].at(link_, period);
  if (assumptions_.ideal)
    return sample.at(shift) > 0 ? 1 : 0;
  const double jitter = assumptions_.rj_rms * noise_.normal();
  const double noise = assumptions_.noise_rms * noise_.normal();
  return sample.at(shift + jitter) + noise - sampler_offset(lane) > 0 ? 1 : 0;
}

PatternTerms ByteLink::sample_terms(int lane, int sampler, double offset)
{
  if (!on_ladder(lane))
    throw Error("lane " + std::to_string(lane) + " is not on the ladder");
  prepare(offset);
  return samplers_[static_cast<std::size_t>(2 * lane + sampler)].terms(link_);
}

PatternTerms ByteLink::crossing_terms(int sampler)
{
  prepare(built_offset_);
  return crossing_[sampler].terms(link_);
}

long ByteLink::latest_period() const
{
  long latest = std::numeric_limits<long>::max();
  for (int lane = 0; lane < lanes(); ++lane) {
    if (!on_ladder(lane))
      continue;
    const Stream& stream = link_.streams[static_cast<std::size_t>(lane)];
    double last = stream.launch.time(stream.bits.size() - 4);
    double phase = std::max(sampler_phase(lane, even_sampler), sampler_phase(lane, odd_sampler));
    latest = std::min(latest, static_cast<long>(std::floor((last - phase) / clock_period)) - 1);
  }
  return latest;
}

double ByteLink::far_end(int lane, double t) const
{
  return link_.voltage(raw_victim(lane), t);
}

}  // namespace model
