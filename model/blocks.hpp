#pragma once

#include <map>
#include <string>
#include <vector>

namespace model {

constexpr double unit_interval = 500e-12;  // 2 Gb/s
constexpr double clock_period = 1e-9;      // ck1g and the forwarded clock
constexpr double phase_step = 31.25e-12;   // 1/16 UI a phase code
constexpr int phase_codes = 32;

enum Direction { rise = 0, fall = 1 };
enum Edge { rising_edge = 0, falling_edge = 1 };  // of the ck1g source that launches a bit

// Change of a far-end differential voltage after a step at time 0, on a uniform grid from 0.
struct Step {
  double dt = 1e-12;
  std::vector<double> value;

  double at(double tau) const;
  double settled() const { return value.empty() ? 0 : value.back(); }
  double end() const { return dt * static_cast<double>(value.size() - 1); }
  double last_moving(double tolerance) const;   // time after which it stays within tolerance of settled
  double first_crossing(double level) const;    // first time it reaches level, rising or falling
};

Step resample(const std::vector<double>& time, const std::vector<double>& value, double dt);

// Sampling function of the StrongARM as a Gaussian of the measured 10-90 % aperture.
Step apply_aperture(const Step& step, double aperture_width);

// Responses of one victim pair to one data segment stepping on another, by launching edge and direction.
struct PairSteps {
  Step step[2][2];  // [Edge][Direction]
};

// A step up and a step down between the same two levels must end equal and opposite. A block run
// that measures its steps one after another leaves each with the slow tail of the one before, so the
// table's finals differ; half their sum is taken out of both as a ramp over the table.
void balance_finals(PairSteps& steps);

struct Edges {
  std::string path;
  double launch_s = 0;
  int pu_code = 0;
  int pd_code = 0;
  int pairs = 0;
  int own_pair = 0;
  double level_per_segment_v = 0;
  std::map<int, PairSteps> by_offset;  // far-end pair offset, victim minus driven

  const PairSteps* find(int offset) const;
};

std::string offset_name(int offset);  // m1, 0, p1
Edges read_edges(const std::string& table_path, const std::string& keys_path);

struct Legs {
  std::vector<double> pu_ohm;  // by logical code, one leg
  std::vector<double> pd_ohm;
};

Legs read_legs(const std::string& path);

struct ClockTiming {
  double clk_rise_s = 0;
  double clk_fall_s = 0;
  double clkb_rise_s = 0;
  double clk_slope_v_per_s = 0;
  double clk_far_amplitude_v = 0;
  double clk_far_rise_s = 0;      // far-end differential crossings of the clock pair, modulo 1 ns
  double clk_far_fall_s = 0;
};

ClockTiming read_clock(const std::string& path);

struct Sampler {
  double aperture_s = 0;
  double aperture_width_s = 0;
  double decision_s = 0;
};

Sampler read_sampler(const std::string& path);

struct Aggressors {
  Step rise_m1;  // onto the DQ pair, from the pair below it
  Step rise_p1;  // from the pair above it
  double agg_far_cross_s = 0;
  double dq_far_cross_s = 0;
};

Aggressors read_aggressors(const std::string& table_path, const std::string& keys_path);

}  // namespace model
