#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "check.hpp"
#include "meas/margin.hpp"
#include "meas/waveform.hpp"

namespace {

using check::case_path;

const double interval = 100e-9;
const double window = 20e-9;
const double tau = 3e-9;    // settling of each step, over long before its window

// What the synthetic slice does at one code
struct Level {
  double offset;      // V, differential at the receiver, mean of both polarities
  double level;       // V, data level: half the difference of the polarities
  double common;      // V
  double tx_offset;   // V
  double slope = 0;   // V/s, a ramp through the window at ck1g low, centred on its middle
};

// The codes walk up with ck1g low and down with it high, as the bench runs them. Each interval
// settles from the last value with time constant tau, which is over long before its window, and the
// window ends 1 ns before the next code.
struct Slice {
  meas::Waveform wave;
  std::vector<meas::MarginWindow> windows;
};

Slice make_slice(const std::map<int, Level>& levels)
{
  std::vector<std::pair<int, int>> order;
  for (const auto& item : levels)
    order.push_back({item.first, 0});
  for (auto item = levels.rbegin(); item != levels.rend(); ++item)
    order.push_back({item->first, 1});

  Slice slice;
  slice.wave.source = "synthetic";
  slice.wave.names = {"rx_diff", "rx_cm", "tx_diff"};
  slice.wave.columns.resize(3);
  double last[3] = {0, 0, 0};
  for (std::size_t k = 0; k < order.size(); ++k) {
    const auto& [code, hold] = order[k];
    const Level& level = levels.at(code);
    double sign = hold ? 1 : -1;
    double start = k * interval;
    double end = start + interval - 1e-9;
    double middle = end - window / 2;
    slice.windows.push_back({code, hold, end - window, end});
    double target[3] = {level.offset + sign * level.level, level.common, level.tx_offset + 3 * sign * level.level};
    for (int i = 0; i < 200; ++i) {
      double t = start + i * 0.5e-9;
      slice.wave.time.push_back(t);
      double settle = std::exp(-(t - start) / tau);
      for (int c = 0; c < 3; ++c)
        slice.wave.columns[c].push_back(target[c] + (last[c] - target[c]) * settle);
      if (hold == 0)
        slice.wave.columns[0].back() += level.slope * (t - middle);
    }
    for (int c = 0; c < 3; ++c)
      last[c] = slice.wave.columns[c].back();
  }
  slice.wave.time.push_back(order.size() * interval);
  for (auto& column : slice.wave.columns)
    column.push_back(column.back());
  return slice;
}

// 50 mV a code at the receiver and 56 at the transmitter, 13 mV at code 0, a data level of 13
// segments at the odd codes against 12 at the even ones
std::map<int, Level> healthy()
{
  std::map<int, Level> levels;
  for (int code = -4; code <= 4; ++code)
    levels[code] = {0.013 + 0.05 * code, (code % 2 != 0) ? 0.65 : 0.6, 0.9, 0.056 * code};
  return levels;
}

meas::MarginResult measure(const std::map<int, Level>& levels)
{
  Slice slice = make_slice(levels);
  return meas::measure_margin(slice.wave, slice.windows);
}

void test_known_answer()
{
  meas::MarginResult result = measure(healthy());
  CHECK(result.codes.size() == 9);
  CHECK_NEAR(result.offset_positive, 0.2, 1e-6);
  CHECK_NEAR(result.offset_negative, 0.2, 1e-6);
  CHECK(result.reversals == 0);
  CHECK_NEAR(result.step_min, 0.05, 1e-6);
  CHECK_NEAR(result.step_max, 0.05, 1e-6);
  CHECK_NEAR(result.tx_step, 0.056, 1e-6);
  CHECK_NEAR(result.codes[1].offset, -0.15, 1e-6);
  CHECK_NEAR(result.codes[4].offset, 0, 1e-12);
  CHECK_NEAR(result.codes[4].rx[0], 0.013 - 0.6, 1e-6);
  CHECK_NEAR(result.codes[4].rx[1], 0.013 + 0.6, 1e-6);
  CHECK_NEAR(result.codes[5].level, 0.65, 1e-6);
  CHECK_NEAR(result.codes[6].level, 0.6, 1e-6);
  CHECK_NEAR(result.common, 0.9, 1e-9);
  CHECK_NEAR(result.common_shift, 0, 1e-9);
  CHECK_NEAR(result.drift, 0, 1e-6);
  CHECK_NEAR(result.level_ratio, 0.65 / 0.6, 1e-5);

  // The windows' order in the file does not matter.
  Slice slice = make_slice(healthy());
  std::vector<meas::MarginWindow> reversed(slice.windows.rbegin(), slice.windows.rend());
  CHECK_NEAR(meas::measure_margin(slice.wave, reversed).offset_positive, 0.2, 1e-6);
}

void test_window_mean()
{
  // A ramp from 0 to 1 V over 1 ns, then flat, with a repeated time point: known integrals
  std::vector<double> time{0, 1e-9, 1e-9, 2e-9};
  std::vector<double> value{0, 1, 1, 1};
  CHECK_NEAR(meas::window_mean(time, value, 0, 1e-9, "ramp"), 0.5, 1e-12);
  CHECK_NEAR(meas::window_mean(time, value, 0, 2e-9, "ramp"), 0.75, 1e-12);
  CHECK_NEAR(meas::window_mean(time, value, 0.5e-9, 1.5e-9, "ramp"), 0.875, 1e-12);
  CHECK_NEAR(meas::window_mean(time, value, 0.2e-9, 0.4e-9, "ramp"), 0.3, 1e-12);
  CHECK_ERROR(meas::window_mean(time, value, 1e-9, 2.5e-9, "ramp"), "outside the waveform");
  CHECK_ERROR(meas::window_mean(time, value, 1e-9, 1e-9, "ramp"), "ends before it starts");
}

void test_swapped_sign()
{
  auto levels = healthy();
  for (auto& [code, level] : levels)
    level.offset = -level.offset;
  meas::MarginResult result = measure(levels);
  CHECK_NEAR(result.offset_positive, -0.2, 1e-6);
  CHECK_NEAR(result.offset_negative, -0.2, 1e-6);
  CHECK(result.reversals == 8);
}

void test_reversals_and_steps()
{
  // +2 below +1: one reversal, and the smallest step is that one
  auto levels = healthy();
  levels[2].offset = levels[1].offset - 0.01;
  meas::MarginResult result = measure(levels);
  CHECK(result.reversals == 1);
  CHECK_NEAR(result.step_min, -0.01, 1e-6);
  CHECK_NEAR(result.step_max, 0.11, 1e-6);

  // A step that does not move the pad counts too.
  levels = healthy();
  levels[-3].offset = levels[-4].offset;
  result = measure(levels);
  CHECK(result.reversals == 1);
  CHECK_NEAR(result.step_min, 0, 1e-6);

  // Unequal steps, the small one early and the large one late, then the other way round
  levels = healthy();
  levels[-3].offset += 0.02;   // step -4 to -3 is 70 mV, -3 to -2 is 30 mV
  result = measure(levels);
  CHECK_NEAR(result.step_min, 0.03, 1e-6);
  CHECK_NEAR(result.step_max, 0.07, 1e-6);
  levels = healthy();
  levels[3].offset -= 0.02;    // step 2 to 3 is 30 mV, 3 to 4 is 70 mV
  result = measure(levels);
  CHECK_NEAR(result.step_min, 0.03, 1e-6);
  CHECK_NEAR(result.step_max, 0.07, 1e-6);
  CHECK(result.reversals == 0);

  // The offset is the mean of the two polarities, so a larger data level at one code leaves it in place.
  levels = healthy();
  levels[1].level = 0.9;
  result = measure(levels);
  CHECK_NEAR(result.codes[5].offset, 0.05, 1e-6);
  CHECK_NEAR(result.level_ratio, (0.65 * 3 + 0.9) / 4 / 0.6, 1e-5);
}

void test_worst_common_mode_and_drift()
{
  // Largest magnitude wins, whichever comes first, and keeps its sign.
  auto levels = healthy();
  levels[-3].common = 0.905;
  levels[2].common = 0.892;
  levels[-1].slope = 1e5;      // 1 mV between the window's halves
  levels[3].slope = -0.5e5;    // -0.5 mV
  meas::MarginResult result = measure(levels);
  CHECK_NEAR(result.common_shift, -0.008, 1e-9);
  CHECK_NEAR(result.codes[1].common_shift, 0.005, 1e-9);
  CHECK_NEAR(result.drift, 0.001, 1e-6);
  CHECK_NEAR(result.codes[3].offset, -0.05, 1e-6);

  levels = healthy();
  levels[-3].common = 0.892;
  levels[2].common = 0.905;
  levels[-1].slope = -0.5e5;
  levels[3].slope = 1e5;
  result = measure(levels);
  CHECK_NEAR(result.common_shift, -0.008, 1e-9);
  CHECK_NEAR(result.drift, 0.001, 1e-6);
}

void test_bad_windows()
{
  Slice slice = make_slice(healthy());
  const auto windows = slice.windows;

  auto without = [&](int code, int hold) {
    std::vector<meas::MarginWindow> kept;
    for (const auto& w : windows)
      if (w.code != code || (hold >= 0 && w.hold != hold))
        kept.push_back(w);
    return kept;
  };
  CHECK_ERROR(meas::measure_margin(slice.wave, without(0, -1)), "codes -1 and 1 have a gap");
  CHECK_ERROR(meas::measure_margin(slice.wave, without(2, 1)), "code 2 is read at one polarity only");
  CHECK_ERROR(meas::measure_margin(slice.wave, without(-4, 0)), "code -4 is read at one polarity only");

  auto twice = windows;
  twice.push_back(windows[3]);
  CHECK_ERROR(meas::measure_margin(slice.wave, twice), "code -1 is read twice with ck1g held at 0");

  std::vector<meas::MarginWindow> positive;
  for (const auto& w : windows)
    if (w.code >= 0)
      positive.push_back(w);
  CHECK_ERROR(meas::measure_margin(slice.wave, positive), "from below 0 to above it");
  CHECK_ERROR(meas::measure_margin(slice.wave, {}), "no code");

  auto late = windows;
  late[17].start += 2e-9;
  late[17].end += 2e-9;
  CHECK_ERROR(meas::measure_margin(slice.wave, late), "outside the waveform");
  auto backwards = windows;
  std::swap(backwards[2].start, backwards[2].end);
  CHECK_ERROR(meas::measure_margin(slice.wave, backwards), "ends before it starts");

  // A waveform with a point every 10 ns leaves two points in a 20 ns window.
  meas::Waveform coarse = slice.wave;
  coarse.time.clear();
  for (auto& column : coarse.columns)
    column.clear();
  for (std::size_t i = 0; i < slice.wave.time.size(); i += 20) {
    coarse.time.push_back(slice.wave.time[i]);
    for (std::size_t c = 0; c < 3; ++c)
      coarse.columns[c].push_back(slice.wave.columns[c][i]);
  }
  CHECK_ERROR(meas::measure_margin(coarse, windows), "fewer than 4");

  // A main cursor that never changed polarity, and one that changed it at one code only
  auto levels = healthy();
  for (auto& [code, level] : levels)
    level.level = 0;
  CHECK_ERROR(measure(levels), "did not hold both polarities");
  levels = healthy();
  levels[3].level = -0.65;
  CHECK_ERROR(measure(levels), "code 3: the data level is -650");
  levels = healthy();
  levels[-2].level = 0.05;
  CHECK_ERROR(measure(levels), "code -2: the data level is 50");
}

void test_window_files()
{
  std::vector<meas::MarginWindow> windows = meas::read_margin_windows(case_path("meas/margin_windows_good.txt"));
  CHECK(windows.size() == 18);
  CHECK(windows.front().code == -4);
  CHECK(windows.front().hold == 0);
  CHECK(windows.back().code == -4);
  CHECK(windows.back().hold == 1);
  CHECK_NEAR(windows[4].start, 9.51e-7, 1e-18);
  CHECK_NEAR(windows[4].end, 9.71e-7, 1e-18);

  CHECK_ERROR(meas::read_margin_windows("tests/cases/meas/margin_windows_none.txt"), "cannot open windows");
  CHECK_ERROR(meas::read_margin_windows(case_path("meas/margin_windows_empty.txt")), "is empty");
  CHECK_ERROR(meas::read_margin_windows(case_path("meas/margin_windows_header_only.txt")), "holds no code");
  CHECK_ERROR(meas::read_margin_windows(case_path("meas/margin_windows_bad_header.txt")),
              "line 1: the header must read");
  CHECK_ERROR(meas::read_margin_windows(case_path("meas/margin_windows_short_row.txt")), "line 4: 3 values, not 4");
  CHECK_ERROR(meas::read_margin_windows(case_path("meas/margin_windows_garbled.txt")),
              "line 5, start_s: '4.42e-7x' is not a number");
  CHECK_ERROR(meas::read_margin_windows(case_path("meas/margin_windows_fraction.txt")),
              "line 3, code: '-3.5' is not an integer");
  CHECK_ERROR(meas::read_margin_windows(case_path("meas/margin_windows_hold.txt")), "line 2: hold must be 0 or 1, not 2");
}

void test_waveform_columns()
{
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_good.txt"), {"rx_diff", "rx_cm", "tx_diff"}),
              "no column 'rx_diff'");

  // A run cut short: the windows lie beyond its end
  std::vector<meas::MarginWindow> windows = meas::read_margin_windows(case_path("meas/margin_windows_good.txt"));
  meas::Waveform cut = meas::read_wrdata(case_path("meas/margin_wave_cut.txt"), {"rx_diff", "rx_cm", "tx_diff"});
  CHECK_ERROR(meas::measure_margin(cut, windows), "outside the waveform");
}

}  // namespace

int main()
{
  check::run("known answer", test_known_answer);
  check::run("window mean", test_window_mean);
  check::run("swapped sign", test_swapped_sign);
  check::run("reversals and steps", test_reversals_and_steps);
  check::run("worst common mode and drift", test_worst_common_mode_and_drift);
  check::run("bad windows", test_bad_windows);
  check::run("window files", test_window_files);
  check::run("waveform columns", test_waveform_columns);
  return check::finish("test_margin");
}
