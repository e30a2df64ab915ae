#pragma once

#include <cstddef>
#include <iosfwd>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "meas/waveform.hpp"

namespace meas {

// TABLES AND KEY FILES
struct Table {
  std::vector<std::string> columns;
  std::vector<std::vector<double>> rows;

  std::vector<double> column(const std::string& name) const;
};

struct Key {
  std::string name;
  double value;
};

std::string table_text(const Table& table, const std::vector<std::string>& comments);
std::string keys_text(const std::vector<Key>& keys, const std::vector<std::string>& comments);
void write_file(const std::string& path, const std::string& text);

Table read_table(const std::string& path, const std::vector<std::string>& columns);
std::map<std::string, double> read_keys(const std::string& path, const std::vector<std::string>& names);

// CROSSINGS
struct Crossing {
  double time;
  int direction;  // +1 rising, -1 falling
};

// A crossing counts once the signal has passed level +- band; its time is where it last passed level.
std::vector<Crossing> find_crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     double band = 0);

// LEGS
Table leg_table(const Waveform& sweep);

// EDGES
struct PatternStep {
  std::size_t bit;
  int direction;
};

std::vector<PatternStep> pattern_steps(const std::vector<int>& bits);

struct EdgeSettings {
  double vdd = 0;
  double ramp = 50e-12;        // the source edge is the start of its ramp
  double ui = 500e-12;
  double span = 12e-9;         // table length after each source edge
  double grid = 1e-12;
  double quiet_after = 0;      // mux input crossings before this are start-up
  double settle_tolerance = 1e-3;
  int pairs = 0;
  int own = 0;                 // 1-based place of the driven pair
  int segments = 1;            // segments stepping together; the table is per segment
  std::string source = "ck1g_src";
  std::string clock = "ck1g";
  std::vector<std::string> inputs{"xfront.e_main", "xfront.o_main"};
};

struct EdgeStep {
  std::size_t bit;
  int direction;
  int source_direction;        // +1: launched by a rising ck1g source edge (even columns)
  double source_edge;
  double far_cross;            // own far end halfway, after the source edge
  double window;               // simulated time after the source edge, before any hold
};

struct EdgeResult {
  Table table;
  std::vector<EdgeStep> steps;
  double launch = 0;
  double level_per_segment = 0;
  double far_cross = 0;
  double fall_level = 0;       // half the settled fall step at the own far end
  double tail_drift = 0;       // largest change over the last 2 ns of any column
  double lead_drift = 0;       // own far-end change over 2 ns before the first step
};

std::string pair_offset_name(int offset);
EdgeResult measure_edges(const Waveform& wave, const std::vector<int>& bits, const EdgeSettings& settings);

// CLOCK
struct ClockSettings {
  double vdd = 0;
  double ramp = 50e-12;
  double period = 1e-9;
  double from = 0;             // averaging starts here
  std::string source = "ckph_src";
  std::string clk = "clk";
  std::string clkb = "clkb";
  std::string far_p = "ckp";
  std::string far_n = "ckn";
};

struct ClockResult {
  double clk_rise = 0;
  double clk_fall = 0;
  double clkb_rise = 0;
  double slope = 0;
  double amplitude = 0;
  double far_rise = 0;         // far-end differential zero crossings, p going above n and below, modulo the period
  double far_fall = 0;
  double spread = 0;           // largest departure of one crossing from its mean
  std::size_t cycles = 0;
};

ClockResult measure_clock(const Waveform& wave, const ClockSettings& settings);

// SAMPLER
struct SamplerSettings {
  double vdd = 0;
  double period = 1e-9;
  double from = 0;             // cycles whose clock edge is earlier are start-up
  std::string clk = "clk";
  std::string source = "ckp_src";
  std::string inp = "dqp";
  std::string inn = "dqn";
  std::string outp = "xdram.even_p";
  std::string outn = "xdram.even_n";
};

struct SamplerCycle {
  double offset;               // input step against the reference edge
  int decision;
  double delay;                // clk crossing to the first output crossing
};

struct SamplerFlip {
  double point = 0;            // offset where the decision turns from one to zero
  std::vector<SamplerCycle> cycles;
};

// reference is the column that offsets are taken against: the clk pin, or the clock source
SamplerFlip sampler_flip(const Waveform& wave, const std::string& reference, const SamplerSettings& settings);

struct SamplerRun {
  double level;                // share of the aperture weight ahead of the flip point
  Waveform wave;
};

struct SamplerResult {
  std::vector<std::pair<double, double>> points;  // level, flip point after the clk crossing
  double aperture = 0;
  double width = 0;
  double decision = 0;
};

// Fine runs at 10, 50 and 90 %, and the coarse run at 50 % whose early cycles give the decision delay
SamplerResult measure_sampler(const std::vector<SamplerRun>& runs, const Waveform& coarse,
                              const SamplerSettings& settings);

// AGGRESSOR
struct AggressorSettings {
  double vdd = 0;
  double span = 12e-9;
  double grid = 1e-12;
  double ui = 500e-12;
  std::vector<std::string> names{"m1", "p1"};  // one channel copy each, its aggressor switching
};

struct AggressorResult {
  Table table;
  std::vector<double> step_cross;  // own far end half way through an isolated step, after its source edge
  std::vector<double> own_cross;   // mean own far-end crossing of a PRBS7 stream after its source edges
  double far_cross = 0;            // mean of own_cross
};

// Mean delay from the source edges to the far-end crossings of a PRBS7 stream through a linear path
// whose rising step is `step` (change on a uniform grid from the source edge, settled at its end). The
// crossings of a stream come earlier than the isolated step's half-way point, because a short run has
// not settled when the next edge comes. The result is unwrapped to within half a UI of `near`.
double prbs_cross_delay(const std::vector<double>& step, double grid, double ui, double near);

AggressorResult measure_aggressor(const Waveform& wave, const AggressorSettings& settings);

// DUTY UNDER MISMATCH
struct DutySpread {
  std::size_t samples = 0;
  double mean = 0;   // per cent of the period
  double sigma = 0;  // sample standard deviation
  double bound = 0;  // the larger magnitude of mean - 3 sigma and mean + 3 sigma
};

// Spread of one duty figure over the mismatch samples. Fewer than two samples, a value beyond 50 % or
// samples that all agree (no mismatch drawn) fail.
DutySpread duty_spread(const std::vector<double>& duty_pct, const std::string& what);

// COMMAND LINE
int block_table_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
