#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "meas/waveform.hpp"

namespace meas {

// Part of the run in which one offset code is read at one polarity of the main cursor
struct MarginWindow {
  int code;
  int hold;      // level at which ck1g was held, 0 or 1, which sets the main cursor's polarity
  double start;  // s
  double end;    // s
};

struct MarginColumns {
  std::string rx_diff = "rx_diff";
  std::string rx_common = "rx_cm";
  std::string tx_diff = "tx_diff";
};

struct MarginCode {
  int code;
  double rx[2];          // V, mean differential at the receiver pad, ck1g held low and high
  double tx[2];          // V, the same at the transmitter pad
  double common[2];      // V, mean common mode at the receiver pad
  double offset;         // V, mean of the two polarities less that of code 0, receiver pad
  double tx_offset;      // V, the same at the transmitter pad
  double common_shift;   // V, mean common mode less that of code 0
  double level;          // V, data level: half the difference of the two polarities, receiver pad
};

struct MarginResult {
  std::vector<MarginCode> codes;  // ascending, consecutive, code 0 among them
  double offset_positive;  // V, at the largest code
  double offset_negative;  // V, minus the offset at the smallest code, so a swapped sign reads negative
  int reversals;           // steps up in code that fail to raise the receiver pad
  double step_min;         // V, receiver pad
  double step_max;
  double tx_step;          // V, mean step at the transmitter pad
  double common;           // V, receiver pad at code 0
  double common_shift;     // V, largest magnitude over the codes, sign kept
  double drift;            // V, largest magnitude over the windows of the second half's mean less the first's
  double level_ratio;      // mean data level at odd codes over that at even codes
};

std::vector<MarginWindow> read_margin_windows(const std::string& path);

double window_mean(const std::vector<double>& time, const std::vector<double>& value, double start, double end,
                   const std::string& what);

// min_level: smallest data level accepted, so that a main cursor that never changed polarity is refused
MarginResult measure_margin(const Waveform& wave, const std::vector<MarginWindow>& windows, double min_level = 0.1,
                            const MarginColumns& columns = {});

void print_margin_figures(const MarginResult& result, std::ostream& out);

int margin_measure_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
