#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "meas/bits.hpp"
#include "meas/lane.hpp"
#include "meas/tools.hpp"
#include "meas/waveform.hpp"

namespace {

const double vdd = 1.8;
const double pi = 3.14159265358979323846;

struct Supply {
  std::string name;
  double before;  // A, ngspice sign
  double after;
  double switch_time = 0;
  double ripple = 0;
};

// Half-rate lane with ideal samplers, each bit of vdiff centred on the clock edge that samples it
struct Lane {
  std::vector<int> record = meas::prbs7_bits(0x5a, 400);
  long latency = 5;
  long cycles = 200;
  double ui = 500e-12;
  double step = 1e-12;
  double clock_start = 1e-9;
  double clock_edge = 20e-12;
  double data_edge = 40e-12;
  double jitter = 0;  // boundaries with m % 3 == 0 late, the others early
  double duty = 0;    // even bits last UI + duty
  std::function<double(long, int)> level = [](long, int bit) { return bit ? 0.3 : -0.3; };
  double latch_delay = 150e-12;
  std::vector<long> flip_even;
  std::vector<long> flip_odd;
  int slip = 0;
  bool invert_q = false;
  int stuck_even = -1;
  int stuck_odd = -1;
  bool dead_clock = false;
  bool parked_clock = false;
  bool invert_clock = false;
  bool invert_vdiff = false;
  std::function<double(long)> rise_shift;  // s, each clock edge of cycle n moved from its place on the grid
  std::function<double(long)> fall_shift;
  std::vector<Supply> supplies{{"i(vdd)", -5e-3, -5e-3}};

  int bit(long m) const
  {
    long size = static_cast<long>(record.size());
    return record[static_cast<std::size_t>(((m % size) + size) % size)];
  }

  double boundary(long m) const
  {
    double base = clock_start + 2 * static_cast<double>(latency) * ui;
    double sign = ((m % 3) + 3) % 3 == 0 ? 1 : -1;
    return base + static_cast<double>(m) * ui - ui / 2 + (m % 2 == 0 ? -duty / 2 : duty / 2) + sign * jitter;
  }

  double vdiff(double t) const
  {
    double base = clock_start + 2 * static_cast<double>(latency) * ui;
    long nearest = static_cast<long>(std::floor((t - base) / ui + 0.5));
    double value = 0;
    for (long m = nearest - 1; m <= nearest + 1; ++m) {
      double edge = boundary(m);
      if (std::fabs(t - edge) < data_edge / 2) {
        double before = level(m - 1, bit(m - 1));
        double after = level(m, bit(m));
        value = before + (t - edge + data_edge / 2) / data_edge * (after - before);
        break;
      }
      if (t >= edge && t < boundary(m + 1))
        value = level(m, bit(m));
    }
    return invert_vdiff ? -value : value;
  }

  double clock(double t) const
  {
    if (dead_clock)
      return 0;
    double period = 2 * ui;
    if (parked_clock)
      return vdd / 2 + 0.05 * std::sin(2 * pi * t / period);
    if (rise_shift || fall_shift)
      return invert_clock ? vdd - shifted_clock(t) : shifted_clock(t);
    double value = 0;
    if (t >= clock_start - clock_edge / 2) {
      double phase = std::fmod(t - clock_start + period, period);
      if (phase < clock_edge / 2)
        value = vdd * (0.5 + phase / clock_edge);
      else if (phase > period - clock_edge / 2)
        value = vdd * (0.5 - (period - phase) / clock_edge);
      else if (std::fabs(phase - period / 2) < clock_edge / 2)
        value = vdd * (0.5 - (phase - period / 2) / clock_edge);
      else
        value = phase < period / 2 ? vdd : 0;
    }
    return invert_clock ? vdd - value : value;
  }

  // Shifts must stay under a quarter period less half an edge.
  double shifted_clock(double t) const
  {
    double period = 2 * ui;
    long n = static_cast<long>(std::floor((t - clock_start + period / 4) / period));
    if (n < 0)
      return 0;
    double nominal = clock_start + static_cast<double>(n) * period;
    auto ramp = [&](double x) { return vdd * std::min(1.0, std::max(0.0, 0.5 + x / clock_edge)); };
    if (t < nominal + period / 4)
      return ramp(t - nominal - (rise_shift ? rise_shift(n) : 0));
    return ramp(nominal + period / 2 + (fall_shift ? fall_shift(n) : 0) - t);
  }

  int decision(long cycle, bool odd) const
  {
    int value = bit(2 * (cycle - latency) + (odd ? 1 : 0) + slip);
    const auto& flips = odd ? flip_odd : flip_even;
    for (long flipped : flips)
      if (flipped == cycle)
        value = !value;
    if (invert_q)
      value = !value;
    int stuck = odd ? stuck_odd : stuck_even;
    return stuck >= 0 ? stuck : value;
  }

  double q(double t, bool odd) const
  {
    double period = 2 * ui;
    double start = clock_start + latch_delay + (odd ? ui : 0);
    if (t < start)
      return 0;
    return decision(static_cast<long>(std::floor((t - start) / period)), odd) ? vdd : 0;
  }

  meas::Waveform wave() const
  {
    meas::Waveform wave;
    wave.source = "synthetic lane";
    wave.names = {"clk", "q_even", "q_odd", "vdiff"};
    for (const auto& supply : supplies)
      wave.names.push_back(supply.name);
    wave.columns.resize(wave.names.size());

    double end = clock_start + (static_cast<double>(cycles) + 0.75) * 2 * ui;
    std::size_t rows = static_cast<std::size_t>(std::floor(end / step + 1e-9)) + 1;
    for (std::size_t i = 0; i < rows; ++i) {
      double t = static_cast<double>(i) * step;
      wave.time.push_back(t);
      wave.columns[0].push_back(clock(t));
      wave.columns[1].push_back(q(t, false));
      wave.columns[2].push_back(q(t, true));
      wave.columns[3].push_back(vdiff(t));
      for (std::size_t s = 0; s < supplies.size(); ++s) {
        const Supply& supply = supplies[s];
        double current = t < supply.switch_time ? supply.before : supply.after;
        wave.columns[4 + s].push_back(current + supply.ripple * std::sin(2 * pi * t / (2 * ui)));
      }
    }
    return wave;
  }
};

meas::LaneSettings settings_for(const Lane& lane)
{
  meas::LaneSettings settings;
  for (const auto& supply : lane.supplies)
    settings.currents.push_back(supply.name);
  return settings;
}

meas::LaneResult measure(const Lane& lane)
{
  return meas::measure_lane(lane.wave(), lane.record, settings_for(lane));
}

meas::LaneResult measure(const Lane& lane, const meas::LaneSettings& settings)
{
  return meas::measure_lane(lane.wave(), lane.record, settings);
}

std::vector<int> repeated(const std::string& pattern, std::size_t count)
{
  std::vector<int> bits;
  while (bits.size() < count)
    for (char c : pattern)
      bits.push_back(c - '0');
  bits.resize(count);
  return bits;
}

// DECISIONS AND LATENCY

void test_clean_lane()
{
  Lane lane;
  meas::LaneResult result = measure(lane);
  CHECK(result.alignment.errors == 0);
  CHECK(result.alignment.latency == 5);
  CHECK(result.alignment.bits == 390);
  CHECK(result.alignment.first == 5 && result.alignment.last == 199);
  CHECK_NEAR(result.worst.height, 0.6, 1e-6);
  CHECK_NEAR(result.worst.width, 1.0, 2e-3);
  CHECK_NEAR(result.worst.center, 0.0, 1e-12);
  CHECK_NEAR(result.energy, 4.5e-12, 1e-17);
}

void test_known_latency()
{
  for (long latency : {0L, 1L, 7L, 40L, 62L}) {
    Lane lane;
    lane.latency = latency;
    lane.cycles = 200 + latency;
    meas::LaneResult result = measure(lane);
    CHECK(result.alignment.latency == latency);
    CHECK(result.alignment.errors == 0);
    CHECK(result.alignment.bits == 2 * (lane.cycles - latency));
  }

  Lane late;
  late.latency = 70;
  late.cycles = 270;
  CHECK_ERROR(measure(late), "no latency from 0 to 62 cycles aligns");
  meas::LaneSettings range = settings_for(late);
  range.latency_min = 40;
  range.latency_max = 100;
  CHECK(measure(late, range).alignment.latency == 70);
  range.latency_max = 103;
  CHECK_ERROR(measure(late, range), "one-bit slip");
}

void test_smallest_of_equal_latencies()
{
  Lane lane;
  lane.record = repeated("1100", 400);
  lane.latency = 6;
  CHECK(measure(lane).alignment.latency == 0);
  meas::LaneSettings settings = settings_for(lane);
  settings.latency_min = 3;
  CHECK(measure(lane, settings).alignment.latency == 4);
}

void test_one_flipped_bit()
{
  Lane even;
  even.flip_even = {50};
  meas::LaneResult result = measure(even);
  CHECK(result.alignment.errors == 1);
  CHECK(result.alignment.errors_even == 1 && result.alignment.errors_odd == 0);
  CHECK(result.alignment.error_list.size() == 1 && result.alignment.error_list[0].cycle == 50 &&
        !result.alignment.error_list[0].odd && result.alignment.error_list[0].bit == 90);
  CHECK_NEAR(result.worst.height, 0.6, 1e-6);

  Lane odd;
  odd.flip_odd = {61};
  result = measure(odd);
  CHECK(result.alignment.errors == 1);
  CHECK(result.alignment.errors_even == 0 && result.alignment.errors_odd == 1);
  CHECK(result.alignment.error_list.size() == 1 && result.alignment.error_list[0].odd &&
        result.alignment.error_list[0].bit == 113);
}

void test_skip_and_record_ends()
{
  Lane lane;
  lane.flip_even = {12};
  meas::LaneSettings settings = settings_for(lane);
  settings.skip = 20.5e-9;
  meas::LaneResult result = measure(lane, settings);
  CHECK(result.alignment.errors == 0);
  CHECK(result.alignment.first == 20);
  CHECK(result.alignment.bits == 2 * (200 - 20));

  lane.flip_even = {25};
  CHECK(measure(lane, settings).alignment.errors == 1);

  Lane short_record;
  short_record.record = meas::prbs7_bits(0x5a, 300);
  result = measure(short_record);
  CHECK(result.alignment.bits == 300);
  CHECK(result.alignment.last == 154);

  meas::LaneSettings exact = settings_for(short_record);
  exact.min_bits = 300;
  CHECK(measure(short_record, exact).alignment.bits == 300);
  exact.min_bits = 302;
  CHECK_ERROR(measure(short_record, exact), "at most 300 bits can be compared");
}

void test_slip_never_aligns()
{
  for (int slip : {1, -1}) {
    Lane lane;
    lane.slip = slip;
    lane.latency = 20;
    lane.cycles = 260;
    CHECK_ERROR(measure(lane), "no latency from 0 to 62 cycles aligns");
  }
}

void test_inverted_data()
{
  Lane lane;
  lane.invert_q = true;
  CHECK_ERROR(measure(lane), "no latency");

  Lane sign;
  sign.invert_vdiff = true;
  meas::LaneResult result = measure(sign);
  CHECK(result.alignment.errors == 0);
  CHECK_NEAR(result.worst.width, 0.0, 0);
  CHECK_NEAR(result.worst.height, -0.6, 1e-6);
}

void test_stuck_outputs()
{
  for (int level : {0, 1}) {
    Lane even;
    even.stuck_even = level;
    CHECK_ERROR(measure(even), "q_even is stuck at " + std::to_string(level));
    Lane odd;
    odd.stuck_odd = level;
    CHECK_ERROR(measure(odd), "q_odd is stuck at " + std::to_string(level));
    Lane both;
    both.stuck_even = level;
    both.stuck_odd = level;
    CHECK_ERROR(measure(both), "q_odd is stuck at " + std::to_string(level));
  }
}

void test_bad_clocks()
{
  Lane dead;
  dead.dead_clock = true;
  CHECK_ERROR(measure(dead), "clk has no rising edge through 0.9 V");

  Lane parked;
  parked.parked_clock = true;
  CHECK_ERROR(measure(parked), "clk has no rising edge");

  Lane lane;
  meas::LaneSettings slow = settings_for(lane);
  slow.bitrate = 1e9;
  CHECK_ERROR(measure(lane, slow), "not the 2 UI");
}

void test_clock_edges()
{
  // Ringing across vdd/2 inside the band gives no extra edge, and each edge is timed at its last crossing.
  std::vector<double> time{0, 1, 2, 3, 4, 5, 6, 7, 8, 9};
  std::vector<double> clock{0, 0.8, 1.0, 0.85, 1.0, 1.8, 1.8, 0.95, 0.0, 0.0};
  meas::ClockEdges edges = meas::find_clock_edges(time, clock, vdd);
  CHECK(edges.rising.size() == 1 && edges.falling.size() == 1);
  CHECK_NEAR(edges.rising[0], 3 + 0.05 / 0.15, 1e-12);
  CHECK_NEAR(edges.falling[0], 7 + 0.05 / 0.95, 1e-12);
}

void test_inverted_clock()
{
  // The decisions still pair up and only the eye shows it, with each window holding its bit one UI early.
  Lane lane;
  lane.invert_clock = true;
  lane.duty = 30e-12;
  lane.jitter = 20e-12;
  meas::LaneResult result = measure(lane);
  CHECK(result.alignment.errors == 0 && result.alignment.latency == 5);
  CHECK_NEAR(result.even.width, 0.49, 2e-3);
  CHECK_NEAR(result.even.center, -377.5e-12, 1e-12);
  CHECK_NEAR(result.odd.width, 0.43, 2e-3);
  CHECK_NEAR(result.odd.center, -392.5e-12, 1e-12);
  CHECK_NEAR(result.worst.width, 0.43, 2e-3);
  CHECK_NEAR(result.worst.center, -392.5e-12, 1e-12);
}

// CLOCK'S TIME INTERVAL ERROR
// Cycles 5 to 196 are compared when the lane has 197, so patterns symmetric about cycle 100.5 with whole periods
// in that span have no slope or mean for the fit to take out.

double centred_cycle(long n)
{
  return static_cast<double>(n) - 100.5;
}

double stepped(long n, double size)
{
  long phase = ((n - 5) % 4 + 4) % 4;
  return phase == 0 || phase == 3 ? size : -size;
}

void test_clock_tie_clean()
{
  Lane lane;
  lane.cycles = 197;
  meas::LaneResult result = measure(lane);
  CHECK(result.alignment.first == 5 && result.alignment.last == 196);
  CHECK(result.clock_tie.peak_to_peak < 1e-15);
  CHECK(result.clock_tie.rms < 1e-15);
}

void test_clock_tie_cosine()
{
  // Eight cycles a period sampled half a cycle off its crests, so the peaks reach cos(pi/8) of 20 ps.
  Lane lane;
  lane.cycles = 197;
  lane.rise_shift = [](long n) { return 20e-12 * std::cos(2 * pi * centred_cycle(n) / 8); };
  meas::LaneResult result = measure(lane);
  CHECK(result.alignment.errors == 0 && result.alignment.first == 5 && result.alignment.last == 196);
  CHECK_NEAR(result.clock_tie.peak_to_peak, 40e-12 * std::cos(pi / 8), 0.02e-12);
  CHECK_NEAR(result.clock_tie.rms, 20e-12 / std::sqrt(2.0), 0.02e-12);
}

void test_clock_tie_stepped()
{
  Lane lane;
  lane.cycles = 197;
  lane.rise_shift = [](long n) { return stepped(n, 15e-12); };
  meas::LaneResult result = measure(lane);
  CHECK_NEAR(result.clock_tie.peak_to_peak, 30e-12, 0.02e-12);
  CHECK_NEAR(result.clock_tie.rms, 15e-12, 0.02e-12);

  lane.rise_shift = [](long n) { return -stepped(n, 15e-12) + 0.4e-12 * static_cast<double>(n); };
  result = measure(lane);
  CHECK_NEAR(result.clock_tie.peak_to_peak, 30e-12, 0.02e-12);
  CHECK_NEAR(result.clock_tie.rms, 15e-12, 0.02e-12);
}

void test_clock_tie_period_offset()
{
  // 0.5 ps a cycle longer than 2 UI and 30 ps late throughout is a straight line, not an error.
  Lane lane;
  lane.cycles = 197;
  auto drift = [](long n) { return 30e-12 + 0.5e-12 * static_cast<double>(n); };
  lane.rise_shift = drift;
  lane.fall_shift = drift;
  meas::LaneResult result = measure(lane);
  CHECK(result.alignment.errors == 0);
  CHECK(result.clock_tie.peak_to_peak < 0.01e-12);
  CHECK(result.clock_tie.rms < 0.01e-12);
}

void test_clock_tie_rising_edges_only()
{
  Lane lane;
  lane.cycles = 197;
  lane.fall_shift = [](long n) { return 60e-12 * std::cos(2 * pi * centred_cycle(n) / 6); };
  meas::LaneResult quiet_rise = measure(lane);
  CHECK(quiet_rise.clock_tie.peak_to_peak < 0.01e-12);

  lane.rise_shift = [](long n) { return stepped(n, 5e-12); };
  meas::LaneResult result = measure(lane);
  CHECK_NEAR(result.clock_tie.peak_to_peak, 10e-12, 0.02e-12);
  CHECK_NEAR(result.clock_tie.rms, 5e-12, 0.02e-12);

  // Inverted, the falling edges of the clock as drawn are the rising ones that are measured.
  lane.invert_clock = true;
  lane.rise_shift = nullptr;
  result = measure(lane);
  CHECK(result.alignment.first == 5 && result.alignment.last == 196);
  CHECK_NEAR(result.clock_tie.peak_to_peak, 120e-12 * std::cos(pi / 6), 0.02e-12);
  CHECK_NEAR(result.clock_tie.rms, 60e-12 / std::sqrt(2.0), 0.02e-12);
}

void test_time_interval_error_direct()
{
  // Residuals 1, -2, 1, 0, 0, 1, -2, 1 ps on a 1.2 ns period have no slope or mean, and the same negated.
  const std::vector<double> cycles{3, 4, 5, 6, 7, 8, 9, 10};
  const std::vector<double> pattern{1, -2, 1, 0, 0, 1, -2, 1};
  for (double sign : {1.0, -1.0}) {
    std::vector<double> edges;
    for (std::size_t i = 0; i < cycles.size(); ++i)
      edges.push_back(40e-9 + 1.2e-9 * cycles[i] + sign * pattern[i] * 1e-12);
    meas::TimeIntervalError error = meas::time_interval_error(cycles, edges);
    CHECK_NEAR(error.peak_to_peak, 3e-12, 1e-16);
    CHECK_NEAR(error.rms, std::sqrt(12.0 / 8) * 1e-12, 1e-16);
  }

  // A missing cycle number is skipped by the fit, not counted as an edge.
  meas::TimeIntervalError gap = meas::time_interval_error({0, 1, 3, 4}, {0, 1e-9, 3e-9, 4e-9});
  CHECK(gap.peak_to_peak < 1e-20);
}

void test_time_interval_error_bad_input()
{
  CHECK_ERROR(meas::time_interval_error({0, 1}, {0, 1e-9}), "at least three edges");
  CHECK_ERROR(meas::time_interval_error({}, {}), "at least three edges");
  CHECK_ERROR(meas::time_interval_error({0, 1, 2}, {0, 1e-9}), "one cycle number for each edge");
  CHECK_ERROR(meas::time_interval_error({0, 1, 2}, {0, std::nan(""), 2e-9}), "finite");
  CHECK_ERROR(meas::time_interval_error({0, 1, 2}, {0, 2e-9, 1e-9}), "rise in cycle and in time");
  CHECK_ERROR(meas::time_interval_error({0, 1, 1}, {0, 1e-9, 2e-9}), "rise in cycle and in time");
}

// EYE

void test_eye_width_with_jitter_and_duty()
{
  Lane lane;
  lane.jitter = 20e-12;
  lane.duty = 30e-12;
  meas::LaneResult result = measure(lane);
  CHECK_NEAR(result.even.width, 0.98, 2e-3);
  CHECK_NEAR(result.odd.width, 0.86, 2e-3);
  CHECK_NEAR(result.worst.width, 0.86, 2e-3);
  CHECK_NEAR(result.even.center, 0.0, 1e-12);
  CHECK_NEAR(result.odd.center, 0.0, 1e-12);
  CHECK_NEAR(result.even.height, 0.6, 1e-6);

  lane.duty = -30e-12;
  result = measure(lane);
  CHECK_NEAR(result.even.width, 0.86, 2e-3);
  CHECK_NEAR(result.odd.width, 0.98, 2e-3);
  CHECK_NEAR(result.worst.width, 0.86, 2e-3);
}

void test_eye_height_even_and_odd()
{
  Lane lane;
  lane.level = [](long m, int bit) { return (bit ? 1 : -1) * (m % 2 == 0 ? 0.3 : 0.4); };
  meas::LaneResult result = measure(lane);
  CHECK_NEAR(result.even.height, 0.6, 1e-6);
  CHECK_NEAR(result.odd.height, 0.8, 1e-6);
  CHECK_NEAR(result.worst.height, 0.6, 1e-6);

  lane.level = [](long m, int bit) { return (bit ? 1 : -1) * (m % 2 == 0 ? 0.4 : 0.3); };
  result = measure(lane);
  CHECK_NEAR(result.even.height, 0.8, 1e-6);
  CHECK_NEAR(result.odd.height, 0.6, 1e-6);
  CHECK_NEAR(result.worst.height, 0.6, 1e-6);
}

void test_eye_lowest_one_highest_zero()
{
  // Ones at 0.4 then 0.2 and zeros at -0.25 then -0.45, and the reverse, give 450 mV either way.
  const long middle = 200;
  for (bool small_first : {false, true}) {
    Lane lane;
    lane.level = [=](long m, int bit) {
      bool first = m < middle;
      if (bit)
        return first != small_first ? 0.4 : 0.2;
      return first != small_first ? -0.25 : -0.45;
    };
    meas::LaneResult result = measure(lane);
    CHECK_NEAR(result.even.height, 0.45, 1e-6);
    CHECK_NEAR(result.odd.height, 0.45, 1e-6);
  }
}

void test_worse_eye_order()
{
  meas::Eye narrow{0.5, 0.6, -10e-12};
  meas::Eye low{0.2, 0.9, 15e-12};
  for (bool swap : {false, true}) {
    meas::Eye worst = swap ? meas::worse_eye(low, narrow) : meas::worse_eye(narrow, low);
    CHECK_NEAR(worst.height, 0.2, 0);
    CHECK_NEAR(worst.width, 0.6, 0);
    CHECK_NEAR(worst.center, -10e-12, 0);
  }
}

void test_closed_eye_offset()
{
  // An eye that is clear of itself but not of zero reports no positive height.
  Lane lane;
  lane.level = [](long, int bit) { return bit ? 0.5 : 0.1; };
  meas::LaneResult result = measure(lane);
  CHECK_NEAR(result.worst.width, 0.0, 0);
  CHECK_NEAR(result.worst.height, 0.0, 0);

  lane.level = [](long, int bit) { return bit ? -0.1 : 0.2; };
  result = measure(lane);
  CHECK_NEAR(result.worst.height, -0.3, 1e-6);
}

void test_eye_single_pulse()
{
  // One pulse of one UI with 100 ps edges against a flat zero.
  meas::Waveform wave;
  wave.source = "one pulse";
  wave.names = {"v"};
  wave.columns.resize(1);
  for (int i = 0; i <= 4000; ++i) {
    double t = i * 1e-12;
    wave.time.push_back(t);
    double up = std::min(std::max((t - 1.70e-9) / 100e-12, 0.0), 1.0);
    double down = std::min(std::max((t - 2.20e-9) / 100e-12, 0.0), 1.0);
    wave.columns[0].push_back(-0.3 + 0.6 * (up - down));
  }
  meas::Trace trace(wave, "v");
  meas::Eye eye = meas::measure_eye(trace, {2.0e-9, 3.2e-9}, {1, 0}, 500e-12);
  CHECK_NEAR(eye.width, 1.0, 2e-3);
  CHECK_NEAR(eye.center, 0.0, 1e-12);
  CHECK_NEAR(eye.height, 0.6, 1e-9);

  eye = meas::measure_eye(trace, {2.1e-9, 3.2e-9}, {1, 0}, 500e-12);
  CHECK_NEAR(eye.width, 1.0, 2e-3);
  CHECK_NEAR(eye.center, -100e-12, 1e-12);

  CHECK_ERROR(meas::measure_eye(trace, {2.0e-9}, {1}, 500e-12), "ones and zeros");
  CHECK_ERROR(meas::measure_eye(trace, {0.2e-9, 3.2e-9}, {1, 0}, 500e-12), "outside");
}

void test_height_at_instant()
{
  // A pulse that rises in 100 ps and falls in 200 ps, so early and late instants differ.
  meas::Waveform wave;
  wave.source = "slow fall";
  wave.names = {"v"};
  wave.columns.resize(1);
  for (int i = 0; i <= 4000; ++i) {
    double t = i * 1e-12;
    wave.time.push_back(t);
    double up = std::min(std::max((t - 1.70e-9) / 100e-12, 0.0), 1.0);
    double down = std::min(std::max((t - 2.20e-9) / 200e-12, 0.0), 1.0);
    wave.columns[0].push_back(-0.3 + 0.6 * (up - down));
  }
  meas::Trace trace(wave, "v");
  const std::vector<double> edges{2.0e-9, 3.2e-9};
  CHECK_NEAR(meas::height_at(trace, edges, {1, 0}, 0), 0.6, 1e-9);
  CHECK_NEAR(meas::height_at(trace, edges, {1, 0}, 250e-12), 0.45, 1e-9);
  CHECK_NEAR(meas::height_at(trace, edges, {1, 0}, 300e-12), 0.3, 1e-9);
  CHECK_NEAR(meas::height_at(trace, edges, {1, 0}, -300e-12), 0.0, 1e-9);
  CHECK_ERROR(meas::height_at(trace, edges, {1, 1}, 0), "ones and zeros");
  CHECK_ERROR(meas::height_at(trace, edges, {1}, 0), "one label");
}

// AGGRESSOR CROSSINGS

void test_crossing_phase()
{
  // A random NRZ sequence whose crossings sit 100 ps into each UI, then 10 ps either side of the wrap.
  const double ui = 500e-12;
  for (double at : {100e-12, 490e-12}) {
    std::vector<double> time;
    std::vector<double> value;
    std::vector<int> bits = meas::prbs7_bits(0x21, 60);
    for (int i = 0; i < 60 * 500; ++i) {
      double t = i * 1e-12;
      long m = static_cast<long>(std::floor((t - at) / ui));
      double wrap = (i / 500) % 2 == 0 ? 20e-12 : 0;  // alternate UIs cross 20 ps later
      if (at < 400e-12)
        wrap = 0;
      double level = bits[static_cast<std::size_t>(std::max(m, 0L))] ? 0.3 : -0.3;
      double before = bits[static_cast<std::size_t>(std::max(m - 1, 0L))] ? 0.3 : -0.3;
      double into = t - (at + static_cast<double>(m) * ui) - wrap;
      time.push_back(t);
      value.push_back(into < 0 ? before : level);
    }
    double phase = meas::crossing_phase(time, value, ui, 0);
    if (at < 400e-12)
      CHECK_NEAR(phase, 100e-12, 1.5e-12);
    else
      CHECK(phase > 495e-12 || phase < 5e-12);
  }

  CHECK_NEAR(meas::phase_offset(100e-12, 480e-12, ui), 120e-12, 1e-18);
  CHECK_NEAR(meas::phase_offset(480e-12, 100e-12, ui), -120e-12, 1e-18);
  CHECK_NEAR(meas::phase_offset(130e-12, 100e-12, ui), 30e-12, 1e-18);

  std::vector<double> flat(100, 0.2);
  std::vector<double> steps(100);
  for (std::size_t i = 0; i < steps.size(); ++i)
    steps[i] = static_cast<double>(i);
  CHECK_ERROR(meas::crossing_phase(steps, flat, ui, 0), "fewer than four");
  CHECK_ERROR(meas::crossing_phase(steps, std::vector<double>(3, 0.0), ui, 0), "one value for each time");
}

void test_aggressor_offset_worst()
{
  // Aggressors 10 ps late and 30 ps early against the DQ: the early one is reported, either way round.
  Lane lane;
  meas::Waveform wave = lane.wave();
  const double shifts[2] = {10e-12, -30e-12};
  for (bool swap : {false, true}) {
    meas::Waveform with = wave;
    for (int a = 0; a < 2; ++a) {
      double shift = shifts[swap ? 1 - a : a];
      with.names.push_back("agg" + std::to_string(a));
      std::vector<double> column;
      for (double t : with.time)
        column.push_back(lane.vdiff(t - shift));
      with.columns.push_back(column);
    }
    meas::LaneSettings settings = settings_for(lane);
    settings.aggressors = {"agg0", "agg1"};
    meas::LaneResult result = meas::measure_lane(with, lane.record, settings);
    CHECK(result.has_aggressors);
    CHECK_NEAR(result.aggressor_offset, -30e-12, 1e-12);
  }
}

void test_aggressor_phase_worst()
{
  // Aggressors known only by their crossing phase, 10 ps late and 30 ps early, either way round, and
  // across the wrap of the UI.
  Lane lane;
  meas::Waveform wave = lane.wave();
  meas::LaneSettings settings = settings_for(lane);
  const double ui = 1 / settings.bitrate;
  const double reference = meas::crossing_phase(wave.time, wave.column("vdiff"), ui, 0);
  for (bool swap : {false, true}) {
    settings.aggressor_phases = {reference + (swap ? -30e-12 : 10e-12), reference + (swap ? 10e-12 : -30e-12)};
    meas::LaneResult result = meas::measure_lane(wave, lane.record, settings);
    CHECK(result.has_aggressors);
    CHECK_NEAR(result.aggressor_offset, -30e-12, 1e-12);
    settings.aggressor_phases = {reference + ui + (swap ? 40e-12 : 5e-12)};
    CHECK_NEAR(meas::measure_lane(wave, lane.record, settings).aggressor_offset, swap ? 40e-12 : 5e-12, 1e-12);
  }
}

// ENERGY

void test_energy()
{
  Lane lane;
  lane.supplies = {{"i(vdd)", -10e-3, -10e-3}};
  CHECK_NEAR(measure(lane).energy, 9e-12, 1e-17);

  lane.supplies = {{"i(vtx)", -3e-3, -3e-3}, {"i(vrx)", -2e-3, -2e-3, 0, 1e-3}};
  meas::LaneResult result = measure(lane);
  CHECK_NEAR(result.energy, 4.5e-12, 1e-17);
  CHECK_NEAR(result.current, 5e-3, 1e-9);

  lane.supplies = {{"i(vdd)", 5e-3, 5e-3}};
  CHECK_NEAR(measure(lane).energy, 4.5e-12, 1e-17);

  lane.supplies = {{"i(vdd)", -50e-3, -5e-3, 15e-9}};
  meas::LaneSettings settings = settings_for(lane);
  settings.skip = 20.5e-9;
  CHECK_NEAR(measure(lane, settings).energy, 4.5e-12, 1e-17);
  settings.vdd = 1.71;
  CHECK_NEAR(measure(lane, settings).energy, 1.71 * 5e-3 / 2e9, 1e-17);
  settings.vdd = vdd;
  settings.bitrate = 2.2e9;
  CHECK_NEAR(measure(lane, settings).energy, 1.8 * 5e-3 / 2.2e9, 1e-17);

  settings.currents = {"i(vcc)"};
  CHECK_ERROR(measure(lane, settings), "column 'i(vcc)' was not read");
}

// COMMAND LINE

struct Run {
  int status;
  std::string out;
  std::string err;
  std::map<std::string, double> figures;
};

Run lane_measure(const std::vector<std::string>& args)
{
  std::ostringstream out;
  std::ostringstream err;
  Run run;
  run.status = meas::lane_measure_main(args, out, err);
  run.out = out.str();
  run.err = err.str();
  std::istringstream lines(run.out);
  std::string name;
  std::string equals;
  double value;
  while (lines >> name >> equals >> value)
    if (equals == "=")
      run.figures[name] = value;
  return run;
}

void write_wave(const meas::Waveform& wave, const std::string& path, std::size_t rows)
{
  std::ofstream file(path);
  file << " time           ";
  for (const auto& name : wave.names)
    file << " " << name;
  file << "\n";
  char number[32];
  for (std::size_t i = 0; i < rows && i < wave.time.size(); ++i) {
    std::snprintf(number, sizeof number, " %.8e", wave.time[i]);
    file << number;
    for (const auto& column : wave.columns) {
      std::snprintf(number, sizeof number, " %.8e", column[i]);
      file << number;
    }
    file << " \n";
  }
}

void test_command_line()
{
  Lane lane;
  lane.cycles = 160;
  lane.step = 2e-12;
  lane.record = meas::prbs7_bits(0x5a, 300);
  lane.supplies = {{"i(vdd)", -5e-3, -5e-3}, {"vdd_rx#branch", -1e-3, -1e-3}};
  meas::Waveform wave = lane.wave();
  std::string wave_path = check::temp_path("lane.txt");
  std::string bits_path = check::temp_path("lane_bits.txt");
  write_wave(wave, wave_path, wave.time.size());
  check::write_text(bits_path, meas::bit_string(lane.record) + "\n");

  const std::vector<std::string> base{"--wave", wave_path, "--bits", bits_path, "--current", "i(vdd)",
                                      "--current", "i(vdd_rx)"};
  Run run = lane_measure(base);
  CHECK(run.status == 0);
  CHECK(run.figures.size() == 18);
  CHECK(run.figures["clock_tie_pp_ps"] < 0.01 && run.figures["clock_tie_rms_ps"] < 0.01);
  CHECK(run.figures["prbs_errors"] == 0);
  CHECK(run.figures["bits_checked"] == 300);
  CHECK(run.figures["latency_cycles"] == 5);
  CHECK_NEAR(run.figures["eye_height_mv"], 600, 0.01);
  CHECK_NEAR(run.figures["eye_width_ui"], 1.0, 4e-3);
  CHECK_NEAR(run.figures["eye_center_ps"], 0, 0.5);
  CHECK_NEAR(run.figures["supply_current_ma"], 6, 1e-4);
  CHECK_NEAR(run.figures["energy_pj_per_bit"], 5.4, 1e-4);
  CHECK(run.err.empty());

  std::vector<std::string> with_vdd = base;
  with_vdd.insert(with_vdd.end(), {"--vdd", "1.71", "--skip-ns", "19.5"});
  Run corner = lane_measure(with_vdd);
  CHECK(corner.status == 0 && corner.figures["bits_checked"] == 272);
  CHECK_NEAR(corner.figures["energy_pj_per_bit"], 1.71 * 6e-3 / 2e9 * 1e12, 1e-4);

  // SAMPLER'S INSTANT, AND NO SUPPLY COLUMN
  // Data edges take 40 ps around each boundary, so 240 ps after the clock edge reads a quarter of the way through.
  std::vector<std::string> at_instant = base;
  at_instant.insert(at_instant.end(), {"--instant-ps", "240"});
  Run late = lane_measure(at_instant);
  CHECK(late.status == 0 && late.figures.size() == 19);
  CHECK_NEAR(late.figures["eye_height_sampler_mv"], 300, 0.01);
  CHECK_NEAR(late.figures["eye_height_mv"], 600, 0.01);
  Run plain = lane_measure({"--wave", wave_path, "--bits", bits_path, "--instant-ps", "0"});
  CHECK(plain.status == 0 && plain.figures.size() == 17);
  CHECK_NEAR(plain.figures["eye_height_sampler_mv"], 600, 0.01);
  CHECK(plain.figures.count("energy_pj_per_bit") == 0);
  Run phased = lane_measure({"--wave", wave_path, "--bits", bits_path, "--aggressor-phase-ps", "490",
                             "--aggressor-phase-ps", "20"});
  CHECK(phased.status == 0 && phased.figures.count("aggressor_offset_ps") == 1);

  // FAILURES PRINT NO FIGURE
  auto fails = [&](const std::vector<std::string>& args, const std::string& message) {
    Run failed = lane_measure(args);
    CHECK(failed.status != 0);
    CHECK(failed.figures.empty());
    if (failed.err.find(message) == std::string::npos)
      CHECK(failed.err + " lacks " + message == "");
  };
  fails({"--wave", check::temp_path("none.txt"), "--bits", bits_path, "--current", "i(vdd)"}, "cannot open waveform");
  fails({"--wave", wave_path, "--bits", check::temp_path("none.txt"), "--current", "i(vdd)"}, "cannot open bit record");
  fails({"--wave", wave_path, "--bits", check::case_path("meas/bits_garbled.txt"), "--current", "i(vdd)"}, "character 'x'");
  fails({"--wave", wave_path, "--bits", bits_path, "--current", "i(vdd)", "--instant-ps", "600"}, "within one UI");
  fails({"--wave", wave_path, "--bits", bits_path, "--current", "i(vcc)"}, "no column 'i(vcc)'");
  fails({"--wave", wave_path, "--bits", bits_path, "--current", "i(vdd)", "--q-odd", "q_odd2"}, "no column 'q_odd2'");
  fails({"--wave", wave_path, "--bits", bits_path, "--current", "i(vdd)", "--latency-max", "80"}, "one-bit slip");
  fails({"--wave", wave_path, "--bits", bits_path, "--current", "i(vdd)", "--vdd", "1.8v"}, "not a number");
  fails({"--wave", wave_path, "--bits", bits_path, "--current", "i(vdd)", "--skew", "1"}, "unknown option");
  fails({"--wave", wave_path, "--bits", bits_path, "--aggressor-phase-ps", "12ps"}, "not a number");

  std::string cut = check::temp_path("lane_cut.txt");
  write_wave(wave, cut, wave.time.size() / 2);
  fails({"--wave", cut, "--bits", bits_path, "--current", "i(vdd)"}, "bits can be compared");

  std::ifstream whole(wave_path);
  std::string text((std::istreambuf_iterator<char>(whole)), std::istreambuf_iterator<char>());
  check::write_text(cut, text.substr(0, text.size() / 2 + 7));
  fails({"--wave", cut, "--bits", bits_path, "--current", "i(vdd)"}, "values where the header names");

  Lane stuck = lane;
  stuck.stuck_odd = 1;
  std::string stuck_path = check::temp_path("lane_stuck.txt");
  write_wave(stuck.wave(), stuck_path, wave.time.size());
  fails({"--wave", stuck_path, "--bits", bits_path, "--current", "i(vdd)"}, "q_odd is stuck at 1");

  Lane flipped = lane;
  flipped.flip_odd = {40};
  std::string flipped_path = check::temp_path("lane_flipped.txt");
  write_wave(flipped.wave(), flipped_path, wave.time.size());
  Run one = lane_measure({"--wave", flipped_path, "--bits", bits_path, "--current", "i(vdd)"});
  CHECK(one.status == 0 && one.figures["prbs_errors"] == 1 && one.figures["prbs_errors_odd"] == 1);
  CHECK(one.err.find("cycle 40 on q_odd read") != std::string::npos);
}

}  // namespace

int main()
{
  check::run("clean lane", test_clean_lane);
  check::run("height at the sampler's instant", test_height_at_instant);
  check::run("crossing phase", test_crossing_phase);
  check::run("worst aggressor offset", test_aggressor_offset_worst);
  check::run("worst aggressor offset from given phases", test_aggressor_phase_worst);
  check::run("known latency", test_known_latency);
  check::run("smallest of equal latencies", test_smallest_of_equal_latencies);
  check::run("one flipped bit on each sampler", test_one_flipped_bit);
  check::run("warm-up and record ends", test_skip_and_record_ends);
  check::run("one-bit slip never aligns", test_slip_never_aligns);
  check::run("inverted data and inverted vdiff", test_inverted_data);
  check::run("stuck sampler outputs", test_stuck_outputs);
  check::run("dead, parked and wrong-rate clocks", test_bad_clocks);
  check::run("clock edges through ringing", test_clock_edges);
  check::run("inverted clock", test_inverted_clock);
  check::run("clock TIE of a clean clock", test_clock_tie_clean);
  check::run("clock TIE of a cosine modulation", test_clock_tie_cosine);
  check::run("clock TIE of a stepped modulation", test_clock_tie_stepped);
  check::run("clock TIE with a period offset", test_clock_tie_period_offset);
  check::run("clock TIE on rising edges only", test_clock_tie_rising_edges_only);
  check::run("time interval error in both signs", test_time_interval_error_direct);
  check::run("time interval error of bad input", test_time_interval_error_bad_input);
  check::run("eye width with jitter and duty error", test_eye_width_with_jitter_and_duty);
  check::run("eye height of even and odd", test_eye_height_even_and_odd);
  check::run("lowest one and highest zero in both orders", test_eye_lowest_one_highest_zero);
  check::run("worse eye in both orders", test_worse_eye_order);
  check::run("closed eyes", test_closed_eye_offset);
  check::run("eye of a single pulse", test_eye_single_pulse);
  check::run("energy", test_energy);
  check::run("command line", test_command_line);
  return check::finish("test_meas_lane");
}
