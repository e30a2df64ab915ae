#include "meas/margin.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <ostream>
#include <sstream>

#include "meas/error.hpp"
#include "meas/options.hpp"

namespace meas {

namespace {

const char* usage =
    "usage: margin_measure --wave FILE --windows FILE [--min-level-mv 100]\n"
    "  FILE of --wave: ngspice wrdata with rx_diff rx_cm tx_diff; FILE of --windows: code hold start_s end_s\n";

// A window needs this many time points, so that a cut or garbled waveform is refused.
const long min_points = 4;

std::string seconds_text(double seconds)
{
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", seconds);
  return text;
}

std::string code_suffix(int code)
{
  if (code < 0)
    return "m" + std::to_string(-code);
  if (code > 0)
    return "p" + std::to_string(code);
  return "0";
}

}  // namespace

std::vector<MarginWindow> read_margin_windows(const std::string& path)
{
  std::ifstream file(path);
  if (!file)
    throw Error("cannot open windows '" + path + "'");

  std::vector<MarginWindow> windows;
  bool header_seen = false;
  std::string line;
  std::size_t number = 0;
  while (std::getline(file, line)) {
    ++number;
    const std::string where = "windows '" + path + "' line " + std::to_string(number);
    std::vector<std::string> words = split_words(line);
    if (words.empty() || words.front()[0] == '#')
      continue;
    if (!header_seen) {
      if (words != std::vector<std::string>{"code", "hold", "start_s", "end_s"})
        throw Error(where + ": the header must read 'code hold start_s end_s'");
      header_seen = true;
      continue;
    }
    if (words.size() != 4)
      throw Error(where + ": " + std::to_string(words.size()) + " values, not 4");
    long code = parse_integer(words[0], where + ", code");
    if (code < -64 || code > 64)
      throw Error(where + ": code " + words[0] + " is out of range");
    long hold = parse_integer(words[1], where + ", hold");
    if (hold != 0 && hold != 1)
      throw Error(where + ": hold must be 0 or 1, not " + words[1]);
    windows.push_back({static_cast<int>(code), static_cast<int>(hold), parse_number(words[2], where + ", start_s"),
                       parse_number(words[3], where + ", end_s")});
  }
  if (!header_seen)
    throw Error("windows '" + path + "' is empty");
  if (windows.empty())
    throw Error("windows '" + path + "' holds no code");
  return windows;
}

double window_mean(const std::vector<double>& time, const std::vector<double>& value, double start, double end,
                   const std::string& what)
{
  if (time.size() < 2 || time.size() != value.size())
    throw Error(what + ": the waveform holds too few points");
  if (!(end > start))
    throw Error(what + ": the window ends before it starts");
  if (start < time.front() || end > time.back())
    throw Error(what + ": the window " + seconds_text(start) + " to " + seconds_text(end) +
                " s is outside the waveform (" + seconds_text(time.front()) + " to " + seconds_text(time.back()) + " s)");

  // Exact integral of the straight lines between the simulator's points
  double area = 0;
  for (std::size_t i = 0; i + 1 < time.size(); ++i) {
    double left = std::max(time[i], start);
    double right = std::min(time[i + 1], end);
    if (!(right > left))
      continue;
    double slope = (value[i + 1] - value[i]) / (time[i + 1] - time[i]);
    area += (right - left) * (value[i] + slope * ((left + right) / 2 - time[i]));
  }
  return area / (end - start);
}

MarginResult measure_margin(const Waveform& wave, const std::vector<MarginWindow>& windows, double min_level,
                            const MarginColumns& columns)
{
  if (windows.empty())
    throw Error("no code to read");

  // CODES: EACH AT BOTH POLARITIES, CONSECUTIVE, ZERO AMONG THEM, BOTH SIGNS
  std::vector<MarginWindow> sorted = windows;
  std::sort(sorted.begin(), sorted.end(), [](const MarginWindow& a, const MarginWindow& b) {
    return a.code != b.code ? a.code < b.code : a.hold < b.hold;
  });
  for (std::size_t i = 0; i < sorted.size(); ++i) {
    const std::string what = "code " + std::to_string(sorted[i].code);
    if (i > 0 && sorted[i].code == sorted[i - 1].code && sorted[i].hold == sorted[i - 1].hold)
      throw Error(what + " is read twice with ck1g held at " + std::to_string(sorted[i].hold));
    bool paired = (sorted[i].hold == 0 && i + 1 < sorted.size() && sorted[i + 1].code == sorted[i].code) ||
                  (sorted[i].hold == 1 && i > 0 && sorted[i - 1].code == sorted[i].code);
    if (!paired)
      throw Error(what + " is read at one polarity only");
    if (i > 0 && sorted[i].code != sorted[i - 1].code && sorted[i].code != sorted[i - 1].code + 1)
      throw Error("codes " + std::to_string(sorted[i - 1].code) + " and " + std::to_string(sorted[i].code) +
                  " have a gap between them");
  }
  if (sorted.front().code >= 0 || sorted.back().code <= 0)
    throw Error("the codes must run from below 0 to above it");

  const auto& time = wave.time;
  const auto& rx = wave.column(columns.rx_diff);
  const auto& common = wave.column(columns.rx_common);
  const auto& tx = wave.column(columns.tx_diff);

  // ONE READING A WINDOW, TWO A CODE
  MarginResult result{};
  for (const auto& window : sorted) {
    const std::string what = "code " + std::to_string(window.code) + " with ck1g held at " + std::to_string(window.hold);
    if (!(window.end > window.start))
      throw Error(what + ": the window ends before it starts");
    if (window.start < time.front() || window.end > time.back())
      throw Error(what + ": the window " + seconds_text(window.start) + " to " + seconds_text(window.end) +
                  " s is outside the waveform (" + seconds_text(time.front()) + " to " + seconds_text(time.back()) +
                  " s)");
    long points = static_cast<long>(std::count_if(time.begin(), time.end(), [&](double t) {
      return t >= window.start && t <= window.end;
    }));
    if (points < min_points)
      throw Error(what + ": the window holds " + std::to_string(points) + " time points, fewer than " +
                  std::to_string(min_points));

    if (window.hold == 0)
      result.codes.push_back(MarginCode{});
    MarginCode& reading = result.codes.back();
    reading.code = window.code;
    reading.rx[window.hold] = window_mean(time, rx, window.start, window.end, what);
    reading.tx[window.hold] = window_mean(time, tx, window.start, window.end, what);
    reading.common[window.hold] = window_mean(time, common, window.start, window.end, what);

    double middle = (window.start + window.end) / 2;
    double drift = window_mean(time, rx, middle, window.end, what) - window_mean(time, rx, window.start, middle, what);
    if (std::fabs(drift) > std::fabs(result.drift))
      result.drift = drift;
  }

  // AGAINST CODE 0
  auto mean = [](const double (&pair)[2]) { return (pair[0] + pair[1]) / 2; };
  const MarginCode zero =
      *std::find_if(result.codes.begin(), result.codes.end(), [](const MarginCode& c) { return c.code == 0; });
  result.common = mean(zero.common);
  for (auto& reading : result.codes) {
    reading.offset = mean(reading.rx) - mean(zero.rx);
    reading.tx_offset = mean(reading.tx) - mean(zero.tx);
    reading.common_shift = mean(reading.common) - mean(zero.common);
    reading.level = (reading.rx[1] - reading.rx[0]) / 2;
    if (std::fabs(reading.common_shift) > std::fabs(result.common_shift))
      result.common_shift = reading.common_shift;
  }
  result.offset_positive = result.codes.back().offset;
  result.offset_negative = -result.codes.front().offset;

  // STEPS AND WORST CASES
  // A step that leaves the pad where it was counts as a reversal too, since it does not move the eye.
  result.step_min = result.step_max = result.codes[1].offset - result.codes[0].offset;
  for (std::size_t i = 1; i < result.codes.size(); ++i) {
    double step = result.codes[i].offset - result.codes[i - 1].offset;
    if (!(step > 0))
      ++result.reversals;
    result.step_min = std::min(result.step_min, step);
    result.step_max = std::max(result.step_max, step);
  }
  result.tx_step = (result.codes.back().tx_offset - result.codes.front().tx_offset) /
                   (result.codes.back().code - result.codes.front().code);

  // DATA LEVEL AT ODD AND EVEN CODES
  double odd_sum = 0, even_sum = 0;
  int odd_count = 0, even_count = 0;
  for (const auto& reading : result.codes) {
    if (!(std::fabs(reading.level) >= min_level) || reading.level * result.codes.front().level < 0) {
      char text[40];
      std::snprintf(text, sizeof text, "%.1f", 1e3 * reading.level);
      throw Error("code " + std::to_string(reading.code) + ": the data level is " + text +
                  " mV, so the main cursor did not hold both polarities");
    }
    if (reading.code % 2 != 0) {
      odd_sum += std::fabs(reading.level);
      ++odd_count;
    } else {
      even_sum += std::fabs(reading.level);
      ++even_count;
    }
  }
  result.level_ratio = (odd_sum / odd_count) / (even_sum / even_count);
  return result;
}

void print_margin_figures(const MarginResult& result, std::ostream& out)
{
  auto figure = [&](const std::string& name, double value, const char* format) {
    char text[80];
    std::snprintf(text, sizeof text, format, value);
    out << name << " = " << text << "\n";
  };

  figure("offset_pos_mv", 1e3 * result.offset_positive, "%.2f");
  figure("offset_neg_mv", 1e3 * result.offset_negative, "%.2f");
  out << "reversals = " << result.reversals << "\n";
  figure("step_min_mv", 1e3 * result.step_min, "%.2f");
  figure("step_max_mv", 1e3 * result.step_max, "%.2f");
  figure("step_tx_mv", 1e3 * result.tx_step, "%.2f");
  figure("common_mode_mv", 1e3 * result.common, "%.2f");
  figure("common_mode_shift_mv", 1e3 * result.common_shift, "%.3f");
  figure("level_odd_even_ratio", result.level_ratio, "%.4f");
  figure("drift_mv", 1e3 * result.drift, "%.3f");

  for (const auto& reading : result.codes) {
    const std::string suffix = code_suffix(reading.code);
    figure("offset_mv_" + suffix, 1e3 * reading.offset, "%.2f");
    figure("offset_tx_mv_" + suffix, 1e3 * reading.tx_offset, "%.2f");
    figure("common_mode_shift_mv_" + suffix, 1e3 * reading.common_shift, "%.3f");
    figure("level_mv_" + suffix, 1e3 * std::fabs(reading.level), "%.2f");
  }
}

int margin_measure_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
  for (const auto& arg : args)
    if (arg == "-h" || arg == "--help") {
      out << usage;
      return 0;
    }
  if (args.empty()) {
    err << usage;
    return 2;
  }

  try {
    Options options(args, {"--wave", "--windows", "--min-level-mv"});
    const MarginColumns columns;
    const std::vector<MarginWindow> windows = read_margin_windows(options.text("--windows"));
    const Waveform wave = read_wrdata(options.text("--wave"), {columns.rx_diff, columns.rx_common, columns.tx_diff});
    const MarginResult result = measure_margin(wave, windows, 1e-3 * options.number("--min-level-mv", 100), columns);

    // Every figure is printed only after the whole measurement has passed.
    std::ostringstream figures;
    print_margin_figures(result, figures);
    out << figures.str();
    return 0;
  } catch (const std::exception& error) {
    err << "margin_measure: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace meas
