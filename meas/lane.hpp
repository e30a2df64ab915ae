#pragma once

#include <cstddef>
#include <iosfwd>
#include <string>
#include <vector>

#include "meas/waveform.hpp"

namespace meas {

struct LaneSettings {
  std::string clock = "clk";
  std::string even = "q_even";
  std::string odd = "q_odd";
  std::string vdiff = "vdiff";
  std::vector<std::string> currents;
  std::vector<std::string> aggressors;  // far-end differential columns whose crossings must sit on the DQ's
  std::vector<double> aggressor_phases; // s within one UI, aggressors known only by their far-end crossing phase
  double vdd = 1.8;
  double bitrate = 2e9;
  double skip = 0;  // s
  long min_bits = 254;
  long latency_min = 0;
  long latency_max = 62;
  bool at_instant = false;  // also read the eye at the sampler's own instant
  double instant = 0;       // s after each clock edge
};

// PRBS7 repeats after 127 bits, so a one-bit slip looks aligned 63 or 64 cycles away.
constexpr long max_latency_span = 62;

struct ClockEdges {
  std::vector<double> rising;
  std::vector<double> falling;
};

ClockEdges find_clock_edges(const std::vector<double>& time, const std::vector<double>& clock, double vdd);

struct Cycle {
  double rise;
  double fall;
  double next_rise;
  int even;
  int odd;
  bool usable;
};

std::vector<Cycle> read_decisions(const Waveform& wave, const LaneSettings& settings);

struct BitError {
  std::size_t cycle;
  bool odd;
  int got;
  long bit;
};

struct Alignment {
  long latency = 0;
  long errors = 0;
  long errors_even = 0;
  long errors_odd = 0;
  long bits = 0;
  std::size_t first = 0;  // compared cycles, inclusive
  std::size_t last = 0;
  std::vector<BitError> error_list;
};

Alignment align_record(const std::vector<Cycle>& cycles, const std::vector<int>& record, const LaneSettings& settings);

struct Eye {
  double height = 0;  // V
  double width = 0;   // UI
  double center = 0;  // s from the clock edge
};

Eye measure_eye(const Trace& signal, const std::vector<double>& edges, const std::vector<int>& labels, double ui,
                double step = 1e-12);
Eye worse_eye(const Eye& even, const Eye& odd);
double height_at(const Trace& signal, const std::vector<double>& edges, const std::vector<int>& labels, double offset);

// Mean crossing instant of a differential signal through zero, as a phase within one UI (s, in [0, ui)).
double crossing_phase(const std::vector<double>& time, const std::vector<double>& value, double ui, double from);
// Offset of one crossing phase against another, folded into [-ui/2, ui/2).
double phase_offset(double phase, double reference, double ui);

double mean_supply_current(const Waveform& wave, const std::vector<std::string>& names, double from, double to);

struct TimeIntervalError {
  double peak_to_peak = 0;  // s
  double rms = 0;           // s
};

// Deviation of edge instants from the straight line fitted to them against their cycle numbers.
TimeIntervalError time_interval_error(const std::vector<double>& cycles, const std::vector<double>& edges);

struct LaneResult {
  Alignment alignment;
  Eye even;
  Eye odd;
  Eye worst;
  double instant_height = 0;  // V, worse of even and odd at settings.instant
  bool has_instant = false;
  bool has_energy = false;
  bool has_aggressors = false;
  double aggressor_offset = 0;  // s, the aggressor whose crossings sit farthest from the DQ's
  double current = 0;  // A
  double energy = 0;   // J per bit
  TimeIntervalError clock_tie;  // rising clock edges over the compared cycles
};

LaneResult measure_lane(const Waveform& wave, const std::vector<int>& record, const LaneSettings& settings);
void print_lane_figures(const LaneResult& result, std::ostream& out);

}  // namespace meas
