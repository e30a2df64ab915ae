#pragma once

#include <complex>
#include <ostream>
#include <string>
#include <vector>

namespace channel {

using Complex = std::complex<double>;

// PER MILLIMETRE OF LINE
struct LineParameters {
  double inductance;                // external self inductance, H/mm
  double pair_coupling;             // inductive k between the two wires of a pair
  double neighbour_coupling;        // inductive k between neighbouring wires of two pairs
  double pair_capacitive_coupling;  // mutual over self capacitance, within a pair
  double neighbour_capacitive_coupling;
  double differential_impedance;    // of a pair at 1 GHz, ohm
  double dc_resistance;             // ohm/mm
  double skin_resistance;           // ohm/mm at 1 GHz
  double loss_tangent;              // of the ground capacitance
};

// Capacitances per mm that give a pair its differential impedance at 1 GHz
struct Capacitances {
  double self;  // diagonal of the Maxwell matrix for a wire with two neighbours
  double ground;
  double pair;
  double neighbour;
};

struct Band {
  double low_hz;
  double high_hz;
};

// Parallel R-L block in series with the wire (skin), or series R-C branch to ground (dielectric)
struct Branch {
  double resistance;
  double reactive;  // H for skin blocks, F for dielectric branches
};

struct DielectricFit {
  double high_capacitance;  // plain capacitor beside the branches
  std::vector<Branch> branches;
};

LineParameters long_line();
Band fit_band();
Capacitances capacitances(const LineParameters& line, const std::vector<Branch>& skin);

std::vector<Branch> fit_skin(double skin_resistance, const Band& band, int count);
DielectricFit fit_dielectric(double capacitance, double loss_tangent, const Band& band, int count);

Complex skin_impedance(const std::vector<Branch>& blocks, double frequency);
Complex dielectric_admittance(const DielectricFit& fit, double frequency);

// Largest relative error of the fitted R(f) against skin_resistance * sqrt(f / 1 GHz)
double skin_fit_error(const std::vector<Branch>& blocks, double skin_resistance, const Band& band);
// Largest relative error of the fitted loss tangent
double dielectric_fit_error(const DielectricFit& fit, double capacitance, double loss_tangent,
                            const Band& band);

struct Ladder {
  std::string name;
  int pairs = 0;
  double length_mm = 0;
  int sections = 0;
  int loss_interval = 1;            // sections between the lumps of R0, skin and dielectric branches
  double slowest_delay_per_mm = 0;  // s/mm, slowest mode at the edge's knee frequency
  LineParameters line{};
  Capacitances capacitance{};
  std::vector<Branch> skin;
  DielectricFit dielectric;
};

// Section count from the slowest mode, so that a section stays under max_section_delay
Ladder plan_ladder(const std::string& name, int pairs, double length_mm, const LineParameters& line,
                   double max_section_delay, int loss_interval);

struct LadderCounts {
  long elements = 0;
  long nodes = 0;  // internal nodes, ports and ground excluded
};

LadderCounts write_ladder(std::ostream& out, const Ladder& ladder, const std::string& generator);

}  // namespace channel
