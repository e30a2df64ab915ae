#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "meas/block_table.hpp"
#include "meas/waveform.hpp"

namespace {

const double vdd = 1.8;
const double pi = 3.14159265358979323846;

std::string case_file(const std::string& name)
{
  return "tests/cases/blocks/" + name;
}

// Raised-cosine step from 0 to 1 over width, half way at width/2
double smooth_step(double x, double width)
{
  if (x <= 0)
    return 0;
  if (x >= width)
    return 1;
  return (1 - std::cos(pi * x / width)) / 2;
}

// PULSE(0 vdd delay ramp ramp high period)
double pulse(double t, double delay, double ramp, double high, double period)
{
  if (t < delay)
    return 0;
  double x = std::fmod(t - delay, period);
  if (x < ramp)
    return vdd * x / ramp;
  if (x < ramp + high)
    return vdd;
  if (x < 2 * ramp + high)
    return vdd * (1 - (x - ramp - high) / ramp);
  return 0;
}

meas::Waveform sample(double stop, double step, const std::vector<std::string>& names,
                      const std::vector<std::function<double(double)>>& signals)
{
  meas::Waveform wave;
  wave.source = "synthetic";
  wave.names = names;
  wave.columns.resize(names.size());
  std::size_t count = static_cast<std::size_t>(std::llround(stop / step)) + 1;
  for (std::size_t i = 0; i < count; ++i) {
    double t = step * static_cast<double>(i);
    wave.time.push_back(t);
    for (std::size_t c = 0; c < names.size(); ++c)
      wave.columns[c].push_back(signals[c](t));
  }
  return wave;
}

// STEP PATTERN AND A SLICE WITH KNOWN TIMING
// Rise on bit 6 (even), fall on 17 (odd), rise on 27 (odd), fall on 38 (even).
std::vector<int> step_bits(std::size_t total = 48)
{
  std::vector<int> bits(total, 0);
  for (std::size_t n = 6; n < 17; ++n)
    bits[n] = 1;
  for (std::size_t n = 27; n < 38; ++n)
    bits[n] = 1;
  return bits;
}

struct Slice {
  std::vector<int> bits = step_bits();
  double launch = 4e-9;          // bit 0
  double buffer = 90e-12;        // ck1g source crossing to buffered crossing
  double level = 0.05;           // one segment, rising
  double fall_level = 0.045;
  double delay_rise_even = 1.70e-9;
  double delay_fall_even = 1.72e-9;
  double delay_rise_odd = 1.705e-9;
  double delay_fall_odd = 1.73e-9;
  double width = 100e-12;
  int pairs = 4;
  int own = 2;
  double stop = 28e-9;
  bool swap_own = false;
  bool swap_clocks = false;
  double lead_tail = 0;          // start-up tail left on the own far end
  double tail = 0;               // slow tail after each step, amplitude at 12 ns gone 0
  double stepping = 1;           // segments switching together

  double source_edge(std::size_t bit) const { return launch + 500e-12 * static_cast<double>(bit); }

  bool rising_source(std::size_t bit) const
  {
    double k = source_edge(bit) / 1e-9;
    return std::fabs(k - std::round(k)) < 1e-6;
  }

  double amplitude(int pair, int direction) const
  {
    if (pair == own)
      return direction > 0 ? 2 * level : -2 * fall_level;
    return direction * 0.004 * pair;  // distinct for every pair
  }

  double delay(std::size_t bit, int direction) const
  {
    if (direction > 0)
      return rising_source(bit) ? delay_rise_even : delay_rise_odd;
    return rising_source(bit) ? delay_fall_even : delay_fall_odd;
  }

  double far(int pair, double t) const
  {
    double value = lead_tail * std::exp(-t / 3e-9);
    for (const auto& s : meas::pattern_steps(bits)) {
      double t0 = source_edge(s.bit);
      double x = t - t0 - delay(s.bit, s.direction);
      value += amplitude(pair, s.direction) * smooth_step(x, width);
      if (tail != 0 && x > 0)
        value += s.direction * tail * (1 - x / 12e-9) * (x < 12e-9);
    }
    return stepping * value;
  }

  // The input carrying the bit moves 300 ps before its launching edge, the other 200 ps after.
  double input(int which, double t) const
  {
    double value = 0;
    for (const auto& s : meas::pattern_steps(bits)) {
      double t0 = source_edge(s.bit) + (which == 0 ? -300e-12 : 200e-12);
      value += s.direction * vdd * smooth_step(t - t0, 40e-12);
    }
    return value;
  }

  meas::Waveform wave() const
  {
    std::vector<std::string> names{"ck1g_src", "ck1g", "xfront.e_main", "xfront.o_main"};
    std::vector<std::function<double(double)>> signals;
    auto source = [](double t) { return pulse(t, 0, 50e-12, 450e-12, 1e-9); };
    auto buffered = [this](double t) { return pulse(t, buffer, 30e-12, 470e-12, 1e-9); };
    signals.push_back(swap_clocks ? std::function<double(double)>(buffered) : source);
    signals.push_back(swap_clocks ? std::function<double(double)>(source) : buffered);
    signals.push_back([this](double t) { return input(1, t); });
    signals.push_back([this](double t) { return input(0, t); });
    for (int k = 1; k <= pairs; ++k) {
      bool swap = swap_own && k == own;
      names.push_back("far_" + std::to_string(k) + "p");
      names.push_back("far_" + std::to_string(k) + "n");
      signals.push_back([this, k, swap](double t) { return 0.9 + (swap ? -0.5 : 0.5) * far(k, t); });
      signals.push_back([this, k, swap](double t) { return 0.9 - (swap ? -0.5 : 0.5) * far(k, t); });
    }
    return sample(stop, 2e-12, names, signals);
  }

  meas::EdgeSettings settings() const
  {
    meas::EdgeSettings s;
    s.vdd = vdd;
    s.span = 4.5e-9;
    s.pairs = pairs;
    s.own = own;
    return s;
  }
};

double last(const meas::Table& table, const std::string& column)
{
  return table.column(column).back();
}

double at(const meas::Table& table, const std::string& column, double t)
{
  return table.column(column)[static_cast<std::size_t>(std::llround(t / 1e-12))];
}

// TESTS

void test_pattern()
{
  auto steps = meas::pattern_steps(step_bits());
  CHECK(steps.size() == 4);
  CHECK(steps[0].bit == 6 && steps[0].direction == 1);
  CHECK(steps[3].bit == 38 && steps[3].direction == -1);

  std::vector<int> bits = step_bits();
  bits[45] = 1;
  CHECK_ERROR(meas::pattern_steps(bits), "not 4");
  bits = step_bits();
  bits[27] = 0;  // the second rise moves to bit 28, even like the first
  CHECK_ERROR(meas::pattern_steps(bits), "rising steps of the pattern are on bits of the same parity");
  bits = step_bits();
  bits[0] = 1;
  CHECK_ERROR(meas::pattern_steps(bits), "must start at 0");
  CHECK_ERROR(meas::pattern_steps({}), "empty");
}

void test_edges_known()
{
  Slice slice;
  meas::EdgeResult result = meas::measure_edges(slice.wave(), slice.bits, slice.settings());
  CHECK_NEAR(result.launch, 4e-9, 1e-15);

  const auto& columns = result.table.columns;
  CHECK(columns.size() == 1 + 4 * 4);
  CHECK(columns[0] == "time_s");
  CHECK(columns[1] == "rise_even_m1" && columns[2] == "fall_even_m1" && columns[3] == "rise_odd_m1");
  CHECK(columns[5] == "rise_even_0" && columns[16] == "fall_odd_p2");
  CHECK(result.table.rows.size() == 4501);
  CHECK_NEAR(result.table.rows.back()[0], 4.5e-9, 1e-18);

  // Levels and signs
  CHECK_NEAR(last(result.table, "rise_even_0"), 0.1, 1e-9);
  CHECK_NEAR(last(result.table, "rise_odd_0"), 0.1, 1e-9);
  CHECK_NEAR(last(result.table, "fall_even_0"), -0.09, 1e-9);
  CHECK_NEAR(last(result.table, "fall_odd_0"), -0.09, 1e-9);
  CHECK_NEAR(result.level_per_segment, 0.05, 1e-9);
  CHECK_NEAR(result.fall_level, 0.045, 1e-9);
  CHECK_NEAR(at(result.table, "rise_even_0", 0), 0, 1e-12);
  CHECK_NEAR(at(result.table, "rise_even_0", 1.69e-9), 0, 1e-12);

  // Every neighbour lands in its own column
  CHECK_NEAR(last(result.table, "rise_even_m1"), 0.004, 1e-9);
  CHECK_NEAR(last(result.table, "rise_odd_p1"), 0.012, 1e-9);
  CHECK_NEAR(last(result.table, "fall_even_p2"), -0.016, 1e-9);

  // Each step's own timing, so that even, odd, rise and fall are told apart
  CHECK(result.steps.size() == 4);
  for (const auto& step : result.steps) {
    double wanted = slice.delay(step.bit, step.direction) + slice.width / 2;
    CHECK_NEAR(step.far_cross, wanted, 0.2e-12);
    CHECK(step.source_direction == (slice.rising_source(step.bit) ? 1 : -1));
  }
  double mean_cross = (1.70e-9 + 1.72e-9 + 1.705e-9 + 1.73e-9) / 4 + 50e-12;
  CHECK_NEAR(result.far_cross, mean_cross, 0.2e-12);
  CHECK_NEAR(at(result.table, "rise_odd_0", 1.755e-9), 0.05, 1e-6);
  CHECK_NEAR(at(result.table, "fall_odd_0", 1.78e-9), -0.045, 1e-6);
}

void test_edges_late_launch()
{
  // Bit 0 on a falling ck1g edge: the odd bits are now the ones launched by rising edges.
  Slice slice;
  slice.launch = 4.5e-9;
  slice.stop = 28.5e-9;
  meas::EdgeResult result = meas::measure_edges(slice.wave(), slice.bits, slice.settings());
  CHECK_NEAR(result.launch, 4.5e-9, 1e-15);
  for (const auto& step : result.steps)
    CHECK(step.source_direction == (step.bit % 2 == 1 ? 1 : -1));
  CHECK_NEAR(at(result.table, "rise_even_0", 1.75e-9), 0.05, 1e-6);
  CHECK_NEAR(at(result.table, "rise_odd_0", 1.755e-9), 0.05, 1e-6);
}

void test_edges_nine_pairs()
{
  Slice slice;
  slice.pairs = 9;
  slice.own = 5;
  meas::EdgeResult result = meas::measure_edges(slice.wave(), slice.bits, slice.settings());
  const auto& columns = result.table.columns;
  CHECK(columns.size() == 1 + 9 * 4);
  CHECK(columns[1] == "rise_even_m4" && columns[36] == "fall_odd_p4");
  CHECK_NEAR(last(result.table, "rise_even_m4"), 0.004, 1e-9);
  CHECK_NEAR(last(result.table, "rise_even_p4"), 0.036, 1e-9);
  CHECK_NEAR(last(result.table, "rise_even_0"), 0.1, 1e-9);
}

void test_edges_sixteen_segments()
{
  // Sixteen segments step together, and the table and keys stay per segment.
  Slice slice;
  slice.stepping = 16;
  meas::EdgeSettings settings = slice.settings();
  settings.segments = 16;
  meas::EdgeResult result = meas::measure_edges(slice.wave(), slice.bits, settings);
  CHECK_NEAR(result.level_per_segment, 0.05, 1e-9);
  CHECK_NEAR(result.fall_level, 0.045, 1e-9);
  CHECK_NEAR(last(result.table, "rise_even_0"), 0.1, 1e-9);
  CHECK_NEAR(last(result.table, "rise_odd_p1"), 0.012, 1e-9);
  CHECK_NEAR(result.far_cross, (1.70e-9 + 1.72e-9 + 1.705e-9 + 1.73e-9) / 4 + 50e-12, 0.2e-12);

  settings.segments = 1;
  CHECK_NEAR(meas::measure_edges(slice.wave(), slice.bits, settings).level_per_segment, 0.8, 1e-8);
  settings.segments = 0;
  CHECK_ERROR(meas::measure_edges(slice.wave(), slice.bits, settings), "number 1 to 16");
  settings.segments = 17;
  CHECK_ERROR(meas::measure_edges(slice.wave(), slice.bits, settings), "number 1 to 16");
}

void test_edges_bad()
{
  Slice swapped;
  swapped.swap_own = true;
  CHECK_ERROR(meas::measure_edges(swapped.wave(), swapped.bits, swapped.settings()), "moves the wrong way");

  Slice clocks;
  clocks.swap_clocks = true;
  CHECK_ERROR(meas::measure_edges(clocks.wave(), clocks.bits, clocks.settings()), "no source edge within one UI");

  Slice unsettled;
  unsettled.lead_tail = 0.2;
  CHECK_ERROR(meas::measure_edges(unsettled.wave(), unsettled.bits, unsettled.settings()), "start-up has not settled");

  Slice truncated;
  truncated.stop = 26e-9;
  CHECK_ERROR(meas::measure_edges(truncated.wave(), truncated.bits, truncated.settings()), "before the span");

  Slice other;
  std::vector<int> bits = other.bits;
  bits[20] = 1;  // a pulse the slice never sent
  CHECK_ERROR(meas::measure_edges(other.wave(), bits, other.settings()), "not 4");

  // Steps 11 bits apart give 5.5 ns windows; a 12 ns span is held only once the tail has settled.
  Slice moving;
  moving.tail = 0.01;
  meas::EdgeSettings longer = moving.settings();
  longer.span = 12e-9;
  CHECK_ERROR(meas::measure_edges(moving.wave(), moving.bits, longer), "still moves");

  Slice settled;
  settled.stop = 36e-9;
  meas::EdgeResult held = meas::measure_edges(settled.wave(), settled.bits, longer);
  CHECK(held.table.rows.size() == 12001);
  CHECK_NEAR(last(held.table, "rise_even_0"), 0.1, 1e-9);
  CHECK_NEAR(held.steps.front().window, 5.5e-9, 1e-15);
  CHECK_NEAR(held.steps.back().window, 12e-9, 1e-15);
}

void test_legs()
{
  std::ostringstream text;
  text.precision(12);
  text << " v-sweep v(vs) v(pad_up) v(pad_down) i(vpad_up) i(vpad_down)\n";
  for (int k = 0; k < 64; ++k) {
    double up = 1000 - 5 * k;
    double down = 1100 - 6 * k;
    text << k << " 1.8 0.9 0.9 " << 0.9 / up << " " << -0.9 / down << "\n";
  }
  std::string path = check::temp_path("legs_good.txt");
  check::write_text(path, text.str());
  meas::Table table = meas::leg_table(
      meas::read_wrdata(path, {"v(vs)", "v(pad_up)", "v(pad_down)", "i(vpad_up)", "i(vpad_down)"}, 64));
  CHECK(table.rows.size() == 64);
  CHECK(table.columns == std::vector<std::string>({"code", "pu_ohm", "pd_ohm"}));
  CHECK_NEAR(table.rows[0][1], 1000, 1e-6);
  CHECK_NEAR(table.rows[32][1], 840, 1e-6);
  CHECK_NEAR(table.rows[63][2], 722, 1e-6);

  // PULL-DOWN CURRENT OF THE WRONG SIGN
  std::string flipped = text.str();
  std::size_t row = flipped.find("\n40 ");
  std::size_t minus = flipped.find(" -", row);
  flipped.erase(minus + 1, 1);
  check::write_text(path, flipped);
  CHECK_ERROR(meas::leg_table(meas::read_wrdata(
                  path, {"v(vs)", "v(pad_up)", "v(pad_down)", "i(vpad_up)", "i(vpad_down)"}, 64)),
              "code 40: a pad current flows the wrong way");

  const std::vector<std::string> names{"v(vs)", "v(pad_up)", "v(pad_down)", "i(vpad_up)", "i(vpad_down)"};
  CHECK_ERROR(meas::read_wrdata(case_file("legs_short.txt"), names, 64), "fewer than the 64 needed");
  CHECK_ERROR(meas::read_wrdata(case_file("legs_garbled.txt"), names, 64), "is not a number");
  CHECK_ERROR(meas::leg_table(meas::read_wrdata(case_file("legs_skipped.txt"), names, 64)), "not 17");
  CHECK_ERROR(meas::read_wrdata(case_file("no_such_sweep.txt"), names, 64), "cannot open");
}

meas::Waveform clock_wave(double rise, double wobble)
{
  std::vector<std::string> names{"ckph_src", "clk", "clkb", "ckp", "ckn"};
  // clk rises at rise + k ns, every other cycle wobble later; its fall is 0.5 ns after, clkb the complement 2 ps late.
  auto level = [rise, wobble](double t, double shift) {
    double k = std::floor((t - rise - shift + 0.25e-9) / 1e-9);
    double start = rise + shift + k * 1e-9 + (static_cast<long>(k) % 2 == 0 ? wobble : 0);
    double x = t - start;
    double edge = 20e-12;
    if (x < -edge / 2 || x > 0.5e-9 + edge / 2)
      return 0.0;
    if (x < edge / 2)
      return vdd * (x + edge / 2) / edge;
    if (x < 0.5e-9 - edge / 2)
      return vdd;
    return vdd * (0.5e-9 + edge / 2 - x) / edge;
  };
  std::vector<std::function<double(double)>> signals{
      [](double t) { return pulse(t, 0, 50e-12, 450e-12, 1e-9); },
      [level](double t) { return level(t, 0); },
      [level](double t) { return vdd - level(t - 2e-12, 0); },
      [](double t) { return 0.9 + 0.15 * std::sin(2 * pi * 1e9 * (t - 0.2e-9)); },
      [](double t) { return 0.9 - 0.15 * std::sin(2 * pi * 1e9 * (t - 0.2e-9)); }};
  return sample(12e-9, 1e-12, names, signals);
}

void test_clock()
{
  meas::ClockSettings settings;
  settings.vdd = vdd;
  settings.from = 3e-9;

  meas::ClockResult result = meas::measure_clock(clock_wave(0.37e-9, 0), settings);
  CHECK_NEAR(result.clk_rise, 0.37e-9, 0.1e-12);
  CHECK_NEAR(result.clk_fall, 0.87e-9, 0.1e-12);
  CHECK_NEAR(result.clkb_rise, 0.872e-9, 0.1e-12);
  CHECK_NEAR(result.amplitude, 0.3, 1e-5);
  CHECK_NEAR(result.slope, 2 * pi * 1e9 * 0.3, 0.002 * 2 * pi * 1e9 * 0.3);
  CHECK_NEAR(result.far_rise, 0.2e-9, 0.1e-12);
  CHECK_NEAR(result.far_fall, 0.7e-9, 0.1e-12);

  // Crossings on both sides of the wrap average near the wrap, and not half a period away.
  meas::ClockResult wrapped = meas::measure_clock(clock_wave(0.999e-9, 2e-12), settings);
  CHECK(std::min(wrapped.clk_rise, 1e-9 - wrapped.clk_rise) < 0.3e-12);
  CHECK(wrapped.clk_rise >= 0 && wrapped.clk_rise < 1e-9);
  CHECK_NEAR(wrapped.spread, 1e-12, 0.2e-12);
  CHECK_NEAR(wrapped.clk_fall, 0.5e-9, 0.3e-12);

  settings.from = 9.5e-9;
  CHECK_ERROR(meas::measure_clock(clock_wave(0.37e-9, 0), settings), "fewer than 4");
}

struct Aperture {
  double centre = 15e-12;
  double sigma = 6e-12;
  double vernier = 1e-12;
  double start = -40e-12;       // step against the clock crossing in cycle 0
  double clock_delay = 250e-12; // clock source crossing to the clk crossing
  std::size_t cycles = 90;
  bool swap = false;
  double metastable = 0;        // cycles whose weight ahead of the step lies this close to the level decide nothing

  double cumulative(double t) const { return 0.5 * std::erfc(-(t - centre) / (sigma * std::sqrt(2.0))); }

  meas::SamplerRun run(double level) const
  {
    const double first_clock = 1.5e-9;
    auto source = [=](double t) {
      return 0.6 + 0.6 * pulse(t, first_clock - clock_delay - 100e-12, 200e-12, 300e-12, 1e-9) / vdd;
    };
    // The clk pin overshoots the rail by 40 mV after each rise, so its own mid-level is not vdd/2.
    auto clock = [=](double t) {
      double x = std::fmod(t - first_clock + 2e-9, 1e-9);
      return pulse(t, first_clock - 10e-12, 20e-12, 480e-12, 1e-9) + (x > 10e-12 && x < 60e-12 ? 0.04 : 0.0);
    };
    auto cycle_of = [=](double t) { return static_cast<long>(std::floor((t - first_clock + 0.5e-9) / 1e-9)); };
    auto input = [=](double t) {
      long k = cycle_of(t);
      double step = first_clock + k * 1e-9 + start + vernier * k;
      double shift = 0.02 * (2 * level - 1);
      return (t < step ? shift - 0.02 : shift + 0.02) / 2;
    };
    auto out = [=](double t, bool positive) {
      long k = cycle_of(t);
      if (k < 0)
        return vdd;
      double edge = first_clock + k * 1e-9;
      double weight = cumulative(start + vernier * k);
      bool one = weight < level;
      bool falls = positive ? !one : one;
      if (swap)
        falls = !falls;
      if (std::fabs(weight - level) < metastable)
        falls = false;
      double when = edge + (falls && !positive ? 150e-12 : 160e-12);
      if (!falls || t < when || t > edge + 0.5e-9)
        return vdd;
      return 0.0;
    };
    std::vector<std::string> names{"ckp_src", "clk", "dqp", "dqn", "xdram.even_p", "xdram.even_n"};
    std::vector<std::function<double(double)>> signals{
        source, clock, [=](double t) { return 0.9 + input(t); }, [=](double t) { return 0.9 - input(t); },
        [=](double t) { return out(t, true); }, [=](double t) { return out(t, false); }};
    return {level, sample(first_clock + static_cast<double>(cycles) * 1e-9, 0.5e-12, names, signals)};
  }
};

void test_sampler()
{
  meas::SamplerSettings settings;
  settings.vdd = vdd;
  settings.from = 1e-9;
  Aperture aperture;
  Aperture coarse;
  coarse.start = -150e-12;
  coarse.vernier = 8e-12;
  coarse.cycles = 40;
  const meas::Waveform wide = coarse.run(0.5).wave;
  const double z90 = 1.2815515655;

  std::vector<meas::SamplerRun> runs{aperture.run(0.1), aperture.run(0.5), aperture.run(0.9)};
  meas::SamplerResult result = meas::measure_sampler(runs, wide, settings);
  CHECK_NEAR(result.aperture, 15e-12, 0.5e-12);
  CHECK_NEAR(result.width, 2 * z90 * 6e-12, 1e-12);
  CHECK_NEAR(result.decision, 150e-12, 1e-13);

  // The coarse pass against the clock source lands one clock delay later, within its 8 ps vernier.
  CHECK_NEAR(meas::sampler_flip(wide, "ckp_src", settings).point, 15e-12 + 250e-12, 4e-12);
  CHECK_NEAR(meas::sampler_flip(wide, "clk", settings).point, 15e-12, 4e-12);

  // Runs in another order give the same answer.
  std::vector<meas::SamplerRun> shuffled{runs[2], runs[0], runs[1]};
  meas::SamplerResult again = meas::measure_sampler(shuffled, wide, settings);
  CHECK_NEAR(again.aperture, result.aperture, 1e-15);
  CHECK_NEAR(again.width, result.width, 1e-15);

  Aperture swapped;
  swapped.swap = true;
  CHECK_ERROR(meas::measure_sampler({swapped.run(0.1), swapped.run(0.5), swapped.run(0.9)}, wide, settings),
              "outp and outn swapped");

  Aperture narrow;
  narrow.start = 10e-12;
  narrow.cycles = 20;
  CHECK_ERROR(meas::measure_sampler({narrow.run(0.1), narrow.run(0.5), narrow.run(0.9)}, wide, settings), "flip");

  // A cycle left undecided at the flip counts as neither side; a run of them fails.
  Aperture slow;
  slow.metastable = 0.03;
  meas::SamplerFlip hesitant = meas::sampler_flip(slow.run(0.5).wave, "clk", settings);
  CHECK(std::count_if(hesitant.cycles.begin(), hesitant.cycles.end(),
                      [](const meas::SamplerCycle& c) { return c.decision < 0; }) == 1);
  CHECK_NEAR(hesitant.point, 15e-12, 1e-12);
  slow.metastable = 0.2;
  CHECK_ERROR(meas::sampler_flip(slow.run(0.5).wave, "clk", settings), "undecided cycles");

  CHECK_ERROR(meas::measure_sampler({runs[0], runs[1], runs[1]}, wide, settings), "two sampler runs at level 0.5");
  CHECK_ERROR(meas::measure_sampler({runs[0], runs[1]}, wide, settings), "no sampler run at level 0.9");

  // A coarse pass that starts after the 10 % point leaves no cycle for the decision delay.
  Aperture late = coarse;
  late.start = 0;
  CHECK_ERROR(meas::measure_sampler(runs, late.run(0.5).wave, settings), "under 2 cycles");
}

meas::Waveform aggressor_wave(bool swap)
{
  std::vector<std::string> names;
  std::vector<std::function<double(double)>> signals;
  const std::vector<std::string> copies{"m1", "p1"};
  for (std::size_t c = 0; c < copies.size(); ++c) {
    const std::string& name = copies[c];
    double edge = 0.5e-9;
    double coupled = c == 0 ? 0.02 : -0.015;
    double arrival = c == 0 ? 0.80e-9 : 0.82e-9;
    names.insert(names.end(), {"a" + name + "p_src", "a" + name + "p_far", "a" + name + "n_far", "dq" + name + "p",
                               "dq" + name + "n"});
    signals.push_back([=](double t) { return vdd * smooth_step(t - edge + 30e-12, 60e-12); });
    double sign = swap && c == 1 ? -1 : 1;
    signals.push_back([=](double t) { return 0.9 + sign * 0.3 * (smooth_step(t - edge - arrival + 50e-12, 100e-12) - 0.5); });
    signals.push_back([=](double t) { return 0.9 - sign * 0.3 * (smooth_step(t - edge - arrival + 50e-12, 100e-12) - 0.5); });
    signals.push_back([=](double t) {
      double x = t - edge - arrival;
      return 0.9 + 0.5 * coupled * std::exp(-x * x / (2 * 40e-12 * 40e-12));
    });
    signals.push_back([=](double t) {
      double x = t - edge - arrival;
      return 0.9 - 0.5 * coupled * std::exp(-x * x / (2 * 40e-12 * 40e-12));
    });
  }
  return sample(13e-9, 2e-12, names, signals);
}

void test_aggressor()
{
  meas::AggressorSettings settings;
  settings.vdd = vdd;
  meas::AggressorResult result = meas::measure_aggressor(aggressor_wave(false), settings);
  CHECK(result.table.columns == std::vector<std::string>({"time_s", "agg_rise_m1", "agg_rise_p1"}));
  CHECK(result.table.rows.size() == 12001);
  CHECK_NEAR(at(result.table, "agg_rise_m1", 0.80e-9), 0.02, 1e-9);
  CHECK_NEAR(at(result.table, "agg_rise_p1", 0.82e-9), -0.015, 1e-9);
  CHECK_NEAR(result.own_cross[0], 0.80e-9, 0.2e-12);
  CHECK_NEAR(result.own_cross[1], 0.82e-9, 0.2e-12);
  CHECK_NEAR(result.far_cross, 0.81e-9, 0.2e-12);
  CHECK_NEAR(result.step_cross[1], 0.82e-9, 0.2e-12);

  CHECK_ERROR(meas::measure_aggressor(aggressor_wave(true), settings), "aggressor p1 does not rise");
  settings.span = 13e-9;
  CHECK_ERROR(meas::measure_aggressor(aggressor_wave(false), settings), "short of the span");
}

void test_prbs_cross()
{
  // A step that settles inside one UI: every stream crossing sits at its half-way point, 150 ps.
  const double grid = 1e-12;
  const double ui = 500e-12;
  std::vector<double> ramp(3000);
  for (std::size_t i = 0; i < ramp.size(); ++i)
    ramp[i] = std::clamp((static_cast<double>(i) - 100) / 100, 0.0, 1.0);
  CHECK_NEAR(meas::prbs_cross_delay(ramp, grid, ui, 150e-12), 150e-12, 0.5e-12);
  CHECK_NEAR(meas::prbs_cross_delay(ramp, grid, ui, 600e-12), 650e-12, 0.5e-12);
  CHECK_NEAR(meas::prbs_cross_delay(ramp, grid, ui, -300e-12), -350e-12, 0.5e-12);

  // Two thirds fast and a third over 5 ns: a stream's edges start from levels that have not settled,
  // so its crossings come before the step's half-way point, which the 200 ps ramp puts at 225 ps.
  std::vector<double> slow(8000);
  for (std::size_t i = 0; i < slow.size(); ++i) {
    double t = static_cast<double>(i);
    slow[i] = (2.0 / 3) * std::clamp((t - 100) / 200, 0.0, 1.0) + (1.0 / 3) * std::clamp((t - 100) / 5000, 0.0, 1.0);
  }
  double delay = meas::prbs_cross_delay(slow, grid, ui, 225e-12);
  CHECK(delay < 215e-12 && delay > 120e-12);

  std::vector<double> falling = ramp;
  for (double& v : falling)
    v = -v;
  CHECK_ERROR(meas::prbs_cross_delay(falling, grid, ui, 0), "must rise");
  CHECK_ERROR(meas::prbs_cross_delay(std::vector<double>(1000, 1.0), grid, ui, 0), "four UIs");
  CHECK_ERROR(meas::prbs_cross_delay(ramp, grid, 500.5e-12, 0), "whole number of grid steps");
}

void test_files()
{
  meas::Table table;
  table.columns = {"time_s", "a", "b"};
  table.rows = {{0, 1, 2}, {1e-12, 3, 4.5e-3}};
  std::string path = check::temp_path("table.txt");
  meas::write_file(path, meas::table_text(table, {"note"}));
  meas::Table back = meas::read_table(path, {"b", "time_s"});
  CHECK(back.rows.size() == 2);
  CHECK_NEAR(back.rows[1][0], 4.5e-3, 1e-15);
  CHECK_NEAR(back.rows[1][1], 1e-12, 1e-24);

  std::string keys = check::temp_path("table.keys");
  meas::write_file(keys, meas::keys_text({{"launch_s", 4e-9}, {"pairs", 4}}, {"note"}));
  auto read = meas::read_keys(keys, {"pairs", "launch_s"});
  CHECK_NEAR(read.at("launch_s"), 4e-9, 1e-21);

  table.rows.push_back({2e-12, 1});
  CHECK_ERROR(meas::table_text(table, {}), "2 values for 3 columns");
  table.rows.back() = {2e-12, 1, std::nan("")};
  CHECK_ERROR(meas::table_text(table, {}), "not a number");
  CHECK_ERROR(meas::table_text(meas::Table{}, {}), "empty table");

  const std::vector<std::string> columns{"time_s", "rise_even_0"};
  CHECK(meas::read_table(case_file("table_good.txt"), columns).rows.size() == 3);
  CHECK_ERROR(meas::read_table(case_file("no_such_table.txt"), columns), "cannot open table");
  CHECK_ERROR(meas::read_table(case_file("table_good.txt"), {"time_s", "rise_odd_0"}), "no column 'rise_odd_0'");
  CHECK_ERROR(meas::read_table(case_file("table_short_row.txt"), columns), "line 4: 2 values where the header names 3");
  CHECK_ERROR(meas::read_table(case_file("table_garbled.txt"), columns), "line 3: '0.0x1' is not a number");
  CHECK_ERROR(meas::read_table(case_file("table_backwards.txt"), columns), "line 5: 'time_s' does not increase");
  CHECK_ERROR(meas::read_table(case_file("table_header_only.txt"), columns), "holds no rows");
  CHECK_ERROR(meas::read_table(case_file("table_empty.txt"), columns), "no header line");

  const std::vector<std::string> names{"launch_s", "pairs"};
  CHECK(meas::read_keys(case_file("keys_good.txt"), names).size() == 3);
  CHECK_ERROR(meas::read_keys(case_file("no_such.keys"), names), "cannot open key file");
  CHECK_ERROR(meas::read_keys(case_file("keys_good.txt"), {"launch_s", "own_pair"}), "has no 'own_pair'");
  CHECK_ERROR(meas::read_keys(case_file("keys_garbled.txt"), names), "line 2: '4e-9s' is not a number");
  CHECK_ERROR(meas::read_keys(case_file("keys_no_equals.txt"), names), "line 1: not of the form");
  CHECK_ERROR(meas::read_keys(case_file("keys_twice.txt"), names), "'pairs' is given twice");
}

std::string wrdata_text(const meas::Waveform& wave)
{
  std::string text = " time";
  for (const auto& name : wave.names)
    text += " " + name;
  text += "\n";
  char number[40];
  for (std::size_t i = 0; i < wave.time.size(); ++i) {
    std::snprintf(number, sizeof number, " %.12e", wave.time[i]);
    text += number;
    for (const auto& column : wave.columns) {
      std::snprintf(number, sizeof number, " %.12e", column[i]);
      text += number;
    }
    text += "\n";
  }
  return text;
}

int run_tool(const std::vector<std::string>& args, std::string& error)
{
  std::ostringstream out;
  std::ostringstream err;
  int status = meas::block_table_main(args, out, err);
  error = err.str();
  return status;
}

void test_command_line()
{
  Slice slice;
  std::string wave = check::temp_path("edges_wave.txt");
  std::string bits = check::temp_path("sent.txt");
  std::string table = check::temp_path("edges.txt");
  std::string keys = check::temp_path("edges.keys");
  const std::string text = wrdata_text(slice.wave());
  check::write_text(wave, text);
  std::string record;
  for (int b : slice.bits)
    record += b ? '1' : '0';
  check::write_text(bits, record + "\n");

  const std::vector<std::string> args{"edges", "--wave", wave, "--bits", bits, "--vdd", "1.8", "--pairs", "4", "--own",
                                      "2", "--pu", "20", "--pd", "21", "--span", "4.5e-9", "--table", table,
                                      "--keys", keys};
  std::string error;
  CHECK(run_tool(args, error) == 0);
  auto read = meas::read_keys(keys, {"launch_s", "pu_code", "pd_code", "pairs", "own_pair", "level_per_segment_v",
                                     "dq_far_cross_s"});
  CHECK_NEAR(read.at("launch_s"), 4e-9, 1e-18);
  CHECK_NEAR(read.at("level_per_segment_v"), 0.05, 1e-8);
  meas::Table written = meas::read_table(table, {"time_s", "rise_even_0", "fall_odd_p2"});
  CHECK(written.rows.size() == 4501);
  CHECK_NEAR(written.rows.back()[1], 0.1, 1e-8);

  // The aggressor run takes dq_far_cross_s from these keys and fails without them.
  std::vector<std::string> aggressor{"aggressor", "--wave", wave, "--vdd", "1.8", "--edges-keys",
                                     check::temp_path("no_such.keys"), "--table", table, "--keys", keys};
  CHECK(run_tool(aggressor, error) == 1);
  CHECK(error.find("cannot open key file") != std::string::npos);

  // A run cut off in the middle of a line
  std::string cut = text.substr(0, text.size() - 40);
  check::write_text(wave, cut);
  std::remove(keys.c_str());
  CHECK(run_tool(args, error) == 1);
  CHECK(error.find("values where the header names") != std::string::npos);
  CHECK(!std::ifstream(keys).good());  // nothing is written from a failed read

  // A garbled number
  std::string garbled = text;
  garbled.replace(garbled.find("e-", garbled.size() / 2), 2, "x-");
  check::write_text(wave, garbled);
  CHECK(run_tool(args, error) == 1);
  CHECK(error.find("is not a number") != std::string::npos);

  std::vector<std::string> missing = args;
  missing[2] = check::temp_path("absent_wave.txt");
  CHECK(run_tool(missing, error) == 1);
  CHECK(error.find("cannot open waveform") != std::string::npos);

  std::vector<std::string> bad_code = args;
  bad_code[12] = "64";
  check::write_text(wave, text);
  CHECK(run_tool(bad_code, error) == 1);
  CHECK(error.find("codes from 0 to 63") != std::string::npos);
  CHECK(run_tool({"edges", "--wave"}, error) == 1);
  CHECK(run_tool({"nosuchmode"}, error) == 1);
}

void test_crossings()
{
  std::vector<double> time{0, 1, 2, 3, 4, 5, 6};
  std::vector<double> value{0, 0.52, 0.48, 0.53, 1, 0.4, 0};
  auto plain = meas::find_crossings(time, value, 0.5);
  CHECK(plain.size() == 4);
  auto banded = meas::find_crossings(time, value, 0.5, 0.1);
  CHECK(banded.size() == 2);
  CHECK_NEAR(banded[0].time, 2 + 0.02 / 0.05, 1e-12);
  CHECK(banded[0].direction == 1 && banded[1].direction == -1);
  CHECK_NEAR(banded[1].time, 4 + 0.5 / 0.6, 1e-12);
}

void test_duty_spread()
{
  // Mean 3, sample sigma sqrt(2.5); a population sigma would read 1.414 and miss
  const double sigma = std::sqrt(2.5);
  meas::DutySpread spread = meas::duty_spread({1, 2, 3, 4, 5}, "rising");
  CHECK(spread.samples == 5);
  CHECK_NEAR(spread.mean, 3, 1e-12);
  CHECK_NEAR(spread.sigma, sigma, 1e-12);
  CHECK_NEAR(spread.bound, 3 + 3 * sigma, 1e-12);

  // The bound takes the side of the mean, whichever sign it has, and no order of the samples moves it.
  spread = meas::duty_spread({-5, -4, -3, -2, -1}, "falling");
  CHECK_NEAR(spread.mean, -3, 1e-12);
  CHECK_NEAR(spread.bound, 3 + 3 * sigma, 1e-12);
  spread = meas::duty_spread({0.9, -0.3}, "two");
  CHECK_NEAR(spread.bound, 0.3 + 3 * std::sqrt(0.72), 1e-12);
  spread = meas::duty_spread({-0.3, 0.9}, "two reversed");
  CHECK_NEAR(spread.bound, 0.3 + 3 * std::sqrt(0.72), 1e-12);
  spread = meas::duty_spread({0.3, -0.9}, "two mirrored");
  CHECK_NEAR(spread.mean, -0.3, 1e-12);
  CHECK_NEAR(spread.bound, 0.3 + 3 * std::sqrt(0.72), 1e-12);

  CHECK_ERROR(meas::duty_spread({0.4}, "lone"), "a spread needs at least two");
  CHECK_ERROR(meas::duty_spread({}, "none"), "0 samples");
  CHECK_ERROR(meas::duty_spread({0.2, 0.2, 0.2}, "same"), "no mismatch was drawn");
  CHECK_ERROR(meas::duty_spread({0.2, 51}, "fraction slip"), "beyond half the period");
  CHECK_ERROR(meas::duty_spread({0.2, std::nan("")}, "nan"), "beyond half the period");
}

void test_duty_spread_command()
{
  std::vector<std::string> args{"duty-spread"};
  const double tx[3] = {0.5, -1.5, 2.5};
  const double rx[3] = {-0.2, 0.1, -0.5};
  for (int k = 0; k < 3; ++k) {
    const std::string path = check::temp_path("duty_sample_" + std::to_string(k) + ".keys");
    char text[120];
    std::snprintf(text, sizeof text, "# sample\ntx_duty_pct = %g\nrx_duty_pct = %g\n", tx[k], rx[k]);
    check::write_text(path, text);
    args.push_back("--sample");
    args.push_back(path);
  }
  const std::string keys = check::temp_path("duty_spread.keys");
  args.push_back("--keys");
  args.push_back(keys);
  std::string error;
  CHECK(run_tool(args, error) == 0);
  auto read = meas::read_keys(keys, {"samples", "tx_duty_mean_pct", "tx_duty_sigma_pct", "rx_duty_mean_pct",
                                     "rx_duty_sigma_pct", "rx_duty_bound_pct"});
  CHECK_NEAR(read.at("samples"), 3, 0);
  CHECK_NEAR(read.at("tx_duty_mean_pct"), 0.5, 1e-8);
  CHECK_NEAR(read.at("tx_duty_sigma_pct"), 2, 1e-8);
  CHECK_NEAR(read.at("rx_duty_mean_pct"), -0.2, 1e-8);
  CHECK_NEAR(read.at("rx_duty_sigma_pct"), 0.3, 1e-8);
  CHECK_NEAR(read.at("rx_duty_bound_pct"), 1.1, 1e-8);

  // A sample without its rx figure, a garbled one and a missing file each fail and write nothing.
  const std::string bad = check::temp_path("duty_sample_bad.keys");
  std::vector<std::string> with_bad = args;
  with_bad[2] = bad;
  check::write_text(bad, "tx_duty_pct = 0.5\n");
  std::remove(keys.c_str());
  CHECK(run_tool(with_bad, error) == 1);
  CHECK(error.find("has no 'rx_duty_pct'") != std::string::npos);
  CHECK(!std::ifstream(keys).good());
  check::write_text(bad, "tx_duty_pct = 0.5\nrx_duty_pct = -0.2%\n");
  CHECK(run_tool(with_bad, error) == 1);
  CHECK(error.find("is not a number") != std::string::npos);
  with_bad[2] = check::temp_path("no_such_sample.keys");
  CHECK(run_tool(with_bad, error) == 1);
  CHECK(error.find("cannot open key file") != std::string::npos);
  CHECK(run_tool({"duty-spread", "--keys", keys}, error) == 1);
  CHECK(error.find("a spread needs at least two") != std::string::npos);
  CHECK(!std::ifstream(keys).good());
}

}  // namespace

int main()
{
  check::run("step pattern", test_pattern);
  check::run("edges with known launch, delays and levels", test_edges_known);
  check::run("edges with bit 0 on a falling ck1g edge", test_edges_late_launch);
  check::run("edges on the nine-pair ladder", test_edges_nine_pairs);
  check::run("edges of sixteen segments stepping together", test_edges_sixteen_segments);
  check::run("edges that must fail", test_edges_bad);
  check::run("leg sweep", test_legs);
  check::run("clock crossings and far-end slope", test_clock);
  check::run("sampler aperture by vernier", test_sampler);
  check::run("aggressor steps", test_aggressor);
  check::run("crossings of a stream from its step", test_prbs_cross);
  check::run("tables and key files", test_files);
  check::run("crossings with a band", test_crossings);
  check::run("command line, its outputs and its failures", test_command_line);
  check::run("duty spread under mismatch", test_duty_spread);
  check::run("duty spread from the sample files", test_duty_spread_command);
  return check::finish("test_block_table");
}
