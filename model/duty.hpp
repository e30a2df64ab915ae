#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace model {

constexpr int trim_codes = 32;
constexpr int trim_centre = 16;  // the block runs hold every cursor path at this code
constexpr int clock_path = 8;    // detector bus number of the clock-pattern cursor path

// Duty error of a cursor path's out against its trim code, in percent of the 1 ns period (positive when out
// is high longer than half), and the detector's gain, offset and time constant.
struct DutyTable {
  std::string path;
  std::vector<double> main_pct;   // by code, main cursor path on its lane load
  std::vector<double> clock_pct;  // by code, clock-pattern cursor path on its clock-segment load
  double det_v_per_pct = 0;
  double det_offset_v = 0;        // main path, its segments parked
  double det_offset_clock_v = 0;  // clock path, on its live clock segments
  double det_tau_s = 0;

  double detector_v(int index, double duty_pct) const;  // settled det_p less det_n of path `index`
};

DutyTable read_duty(const std::string& table_path, const std::string& keys_path);

// Duty spreads of the mismatch block run at the corner, per cent of the 1 ns period
struct MismatchSpread {
  std::string path;
  int samples = 0;
  double tx_mean_pct = 0;   // clock-pattern cursor path at trim code 16
  double tx_sigma_pct = 0;
  double rx_mean_pct = 0;   // clk_rx
  double rx_sigma_pct = 0;
  double rx_bound_pct = 0;  // larger magnitude of mean - 3 sigma and mean + 3 sigma
};

MismatchSpread read_mismatch_spread(const std::string& path);

// Duty of each cursor path: the table at its code plus its own mismatch draw. Paths 0 to lanes - 1 are the
// lanes' main paths and `clock_path` the clock path. The lanes are drawn with sigma and the worst of them set
// to 3 sigma with its own sign, as the sampler offsets are, and the clock path, alone of its kind, at 3 sigma.
class DutyPaths {
public:
  DutyPaths(const DutyTable& table, int lanes, double sigma_pct, std::uint64_t seed, bool ideal);

  const DutyTable& table() const { return table_; }
  int lanes() const { return lanes_; }
  double mismatch_pct(int path) const;
  double duty_pct(int path, int code) const;
  double shift_pct(int path, int code) const;  // duty against that of the block runs (code 16, no mismatch)
  void set_mismatch(int path, double pct);

private:
  const std::vector<double>& column(int path) const;

  DutyTable table_;
  int lanes_ = 0;
  std::vector<double> mismatch_;  // by path, the clock path last
};

// The RC averages of every path's detector, each always running. A path that sends anything but the clock
// pattern shows the share of ones on its line instead of its duty.
// Detector reading less the mean of a pair of trims alternated every half_s, since_s after the change to the
// upper one, in steady state, for a first-order detector of tau_s and a step of step_v between the two readings
double pair_ripple_v(double step_v, double tau_s, double half_s, double since_s);

class Detectors {
public:
  explicit Detectors(const DutyTable& table, int paths);

  void settle(const std::vector<double>& duty_pct);                 // as long after power-up
  void advance(const std::vector<double>& duty_pct, double seconds);
  double output(int path) const;                                    // det_p less det_n, V

private:
  DutyTable table_;
  std::vector<double> output_;
};

// Comparator reading the detector bus: 1 when its + input is above its - input, with det_p on + for swap 0.
int duty_high(double detector_v, bool swap, double offset_v);

// Duty that a window of `count` line bits puts on a lane's detector, from the ones in slots launched by rising
// and by falling ck1g edges: the path's own duty for the clock pattern with its ones on rising edges, its
// negative with them on falling edges, and otherwise 100 times the share of ones less one half.
double line_duty_pct(int ones_rising, int ones_falling, int count, double duty_pct);

}  // namespace model
