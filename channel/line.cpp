#include "line.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

namespace channel {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double reference_hz = 1e9;
constexpr double knee_hz = 0.35 / 60e-12;  // fastest edge of the link
constexpr int fit_points = 240;

std::vector<double> log_space(double low, double high, int count) {
  std::vector<double> values(count);
  for (int i = 0; i < count; ++i) {
    double position = count == 1 ? 0.0 : double(i) / (count - 1);
    values[i] = low * std::pow(high / low, position);
  }
  return values;
}

// Normal equations of a small least-squares problem, by Gaussian elimination
std::vector<double> solve_least_squares(const std::vector<std::vector<double>>& rows,
                                        const std::vector<double>& target) {
  const size_t unknowns = rows.front().size();
  std::vector<std::vector<double>> matrix(unknowns, std::vector<double>(unknowns + 1, 0.0));
  for (size_t r = 0; r < rows.size(); ++r)
    for (size_t i = 0; i < unknowns; ++i) {
      for (size_t j = 0; j < unknowns; ++j) matrix[i][j] += rows[r][i] * rows[r][j];
      matrix[i][unknowns] += rows[r][i] * target[r];
    }

  for (size_t column = 0; column < unknowns; ++column) {
    size_t pivot = column;
    for (size_t i = column + 1; i < unknowns; ++i)
      if (std::fabs(matrix[i][column]) > std::fabs(matrix[pivot][column])) pivot = i;
    if (std::fabs(matrix[pivot][column]) < 1e-300) throw std::runtime_error("singular fit");
    std::swap(matrix[column], matrix[pivot]);
    for (size_t i = 0; i < unknowns; ++i) {
      if (i == column) continue;
      double factor = matrix[i][column] / matrix[column][column];
      for (size_t j = column; j <= unknowns; ++j) matrix[i][j] -= factor * matrix[column][j];
    }
  }

  std::vector<double> solution(unknowns);
  for (size_t i = 0; i < unknowns; ++i) solution[i] = matrix[i][unknowns] / matrix[i][i];
  return solution;
}

// Largest eigenvalue of a product of two symmetric positive definite matrices
double largest_eigenvalue(const std::vector<std::vector<double>>& a,
                          const std::vector<std::vector<double>>& b) {
  const size_t n = a.size();
  std::vector<double> vector(n, 1.0), temporary(n), next(n);
  double eigenvalue = 0;
  for (int iteration = 0; iteration < 2000; ++iteration) {
    for (size_t i = 0; i < n; ++i) {
      temporary[i] = 0;
      for (size_t j = 0; j < n; ++j) temporary[i] += b[i][j] * vector[j];
    }
    for (size_t i = 0; i < n; ++i) {
      next[i] = 0;
      for (size_t j = 0; j < n; ++j) next[i] += a[i][j] * temporary[j];
    }
    double norm = 0;
    for (double value : next) norm = std::max(norm, std::fabs(value));
    for (size_t i = 0; i < n; ++i) vector[i] = next[i] / norm;
    if (std::fabs(norm - eigenvalue) < 1e-12 * norm) return norm;
    eigenvalue = norm;
  }
  return eigenvalue;
}

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

}  // namespace

LineParameters long_line() {
  LineParameters line;
  line.inductance = 0.40e-9;
  line.pair_coupling = 0.30;
  line.neighbour_coupling = 0.30;
  line.pair_capacitive_coupling = 0.20;
  line.neighbour_capacitive_coupling = 0.05;
  line.differential_impedance = 100;
  line.dc_resistance = 0.05;
  line.skin_resistance = 1.95;
  line.loss_tangent = 0.02;
  return line;
}

Band fit_band() { return {10e6, 20e9}; }

Capacitances capacitances(const LineParameters& line, const std::vector<Branch>& skin) {
  // Odd mode of a pair: the series arm holds the internal impedance as well as the external inductance.
  const double omega = 2 * pi * reference_hz;
  Complex series = line.dc_resistance + skin_impedance(skin, reference_hz) +
                   Complex(0, omega * line.inductance * (1 - line.pair_coupling));
  double odd_impedance = line.differential_impedance / 2;
  double odd_capacitance = std::abs(series) / (omega * odd_impedance * odd_impedance);

  Capacitances result;
  result.self = odd_capacitance / (1 + line.pair_capacitive_coupling);
  result.pair = line.pair_capacitive_coupling * result.self;
  result.neighbour = line.neighbour_capacitive_coupling * result.self;
  result.ground = result.self - result.pair - result.neighbour;
  return result;
}

// FITS

std::vector<Branch> fit_skin(double skin_resistance, const Band& band, int count) {
  // Poles reach past both band edges so that the end blocks are half on at the edges.
  std::vector<double> poles = log_space(band.low_hz / 2, band.high_hz * 2, count);
  std::vector<double> frequencies = log_space(band.low_hz, band.high_hz, fit_points);

  std::vector<std::vector<double>> rows;
  std::vector<double> target;
  for (double frequency : frequencies) {
    Complex wanted = Complex(1, 1) * std::sqrt(frequency / reference_hz);
    double weight = 1.0 / std::abs(wanted);
    std::vector<double> real_row, imaginary_row;
    for (double pole : poles) {
      Complex jx(0, frequency / pole);
      Complex basis = jx / (1.0 + jx) * weight;
      real_row.push_back(basis.real());
      imaginary_row.push_back(basis.imag());
    }
    rows.push_back(real_row);
    target.push_back(wanted.real() * weight);
    rows.push_back(imaginary_row);
    target.push_back(wanted.imag() * weight);
  }

  std::vector<double> resistance = solve_least_squares(rows, target);
  std::vector<Branch> blocks;
  for (int k = 0; k < count; ++k) {
    if (!(resistance[k] > 0)) throw std::runtime_error("skin fit gave a block that is not passive");
    double r = resistance[k] * skin_resistance;
    blocks.push_back({r, r / (2 * pi * poles[k])});
  }
  return blocks;
}

DielectricFit fit_dielectric(double capacitance, double loss_tangent, const Band& band, int count) {
  std::vector<double> poles = log_space(band.low_hz * 2, band.high_hz / 2, count);
  std::vector<double> frequencies = log_space(band.low_hz, band.high_hz, fit_points);

  // Each branch adds a bell of (Ck / C) x / (1 + x^2) to the loss tangent, with x = f / fk.
  std::vector<std::vector<double>> rows;
  std::vector<double> target;
  for (double frequency : frequencies) {
    std::vector<double> row;
    for (double pole : poles) {
      double x = frequency / pole;
      row.push_back(x / (1 + x * x));
    }
    rows.push_back(row);
    target.push_back(1.0);
  }

  std::vector<double> share = solve_least_squares(rows, target);
  DielectricFit fit;
  fit.high_capacitance = capacitance;
  for (int k = 0; k < count; ++k) {
    if (!(share[k] > 0)) throw std::runtime_error("dielectric fit gave a branch that is not passive");
    double branch_capacitance = share[k] * loss_tangent * capacitance;
    fit.branches.push_back({1.0 / (2 * pi * poles[k] * branch_capacitance), branch_capacitance});
    double x = reference_hz / poles[k];
    fit.high_capacitance -= branch_capacitance / (1 + x * x);
  }
  if (!(fit.high_capacitance > 0)) throw std::runtime_error("loss tangent too large for the capacitance");
  return fit;
}

Complex skin_impedance(const std::vector<Branch>& blocks, double frequency) {
  Complex total = 0;
  Complex jw(0, 2 * pi * frequency);
  for (const Branch& block : blocks) total += block.resistance * jw * block.reactive / (block.resistance + jw * block.reactive);
  return total;
}

Complex dielectric_admittance(const DielectricFit& fit, double frequency) {
  Complex jw(0, 2 * pi * frequency);
  Complex total = jw * fit.high_capacitance;
  for (const Branch& branch : fit.branches) total += jw * branch.reactive / (1.0 + jw * branch.resistance * branch.reactive);
  return total;
}

double skin_fit_error(const std::vector<Branch>& blocks, double skin_resistance, const Band& band) {
  double worst = 0;
  for (double frequency : log_space(band.low_hz, band.high_hz, fit_points)) {
    double wanted = skin_resistance * std::sqrt(frequency / reference_hz);
    worst = std::max(worst, std::fabs(skin_impedance(blocks, frequency).real() / wanted - 1));
  }
  return worst;
}

double dielectric_fit_error(const DielectricFit& fit, double capacitance, double loss_tangent,
                            const Band& band) {
  double worst = 0;
  for (double frequency : log_space(band.low_hz, band.high_hz, fit_points)) {
    double conductance = dielectric_admittance(fit, frequency).real();
    double tangent = conductance / (2 * pi * frequency * capacitance);
    worst = std::max(worst, std::fabs(tangent / loss_tangent - 1));
  }
  return worst;
}

// LADDER PLAN

Ladder plan_ladder(const std::string& name, int pairs, double length_mm, const LineParameters& line,
                   double max_section_delay, int loss_interval) {
  Ladder ladder;
  ladder.name = name;
  ladder.pairs = pairs;
  ladder.length_mm = length_mm;
  ladder.line = line;
  ladder.skin = fit_skin(line.skin_resistance, fit_band(), 4);
  ladder.capacitance = capacitances(line, ladder.skin);
  ladder.dielectric = fit_dielectric(ladder.capacitance.ground, line.loss_tangent, fit_band(), 3);

  // Internal inductance at the knee frequency slows every mode, so it is counted here.
  const int wires = 2 * pairs;
  double internal = skin_impedance(ladder.skin, knee_hz).imag() / (2 * pi * knee_hz);
  double ground = dielectric_admittance(ladder.dielectric, knee_hz).imag() / (2 * pi * knee_hz);
  std::vector<std::vector<double>> inductance(wires, std::vector<double>(wires, 0.0));
  std::vector<std::vector<double>> capacitance(wires, std::vector<double>(wires, 0.0));
  for (int i = 0; i < wires; ++i) {
    inductance[i][i] = line.inductance + internal;
    capacitance[i][i] = ground;
  }
  for (int i = 0; i + 1 < wires; ++i) {
    bool same_pair = i % 2 == 0;
    double k = same_pair ? line.pair_coupling : line.neighbour_coupling;
    double mutual = same_pair ? ladder.capacitance.pair : ladder.capacitance.neighbour;
    inductance[i][i + 1] = inductance[i + 1][i] = k * line.inductance;
    capacitance[i][i] += mutual;
    capacitance[i + 1][i + 1] += mutual;
    capacitance[i][i + 1] = capacitance[i + 1][i] = -mutual;
  }

  ladder.slowest_delay_per_mm = std::sqrt(largest_eigenvalue(inductance, capacitance));
  double total = ladder.slowest_delay_per_mm * length_mm;
  int sections = int(std::floor(total / max_section_delay)) + 1;
  ladder.loss_interval = loss_interval;
  ladder.sections = (sections + loss_interval - 1) / loss_interval * loss_interval;
  return ladder;
}

// NETLIST

LadderCounts write_ladder(std::ostream& out, const Ladder& ladder, const std::string& generator) {
  const int wires = 2 * ladder.pairs;
  const int sections = ladder.sections;
  const int interval = ladder.loss_interval;
  const double step = ladder.length_mm / sections;
  const double lump = step * interval;
  const LineParameters& line = ladder.line;
  LadderCounts counts;
  std::set<std::string> nodes;

  auto port = [](char end, int wire) {
    return std::string(1, end) + std::to_string(wire / 2 + 1) + (wire % 2 ? "n" : "p");
  };
  auto node = [&](int wire, int position) {
    if (position == 0) return port('n', wire);
    if (position == sections) return port('f', wire);
    std::string name = "a" + std::to_string(wire) + "_" + std::to_string(position);
    nodes.insert(name);
    return name;
  };
  auto internal = [&](const std::string& name) {
    nodes.insert(name);
    return name;
  };
  auto element = [&](const std::string& name, const std::string& a, const std::string& b, double value) {
    out << name << ' ' << a << ' ' << b << ' ' << number(value) << '\n';
    ++counts.elements;
  };
  // Lumps sit in the middle of each group of sections
  auto lossy = [&](int position) { return position % interval == interval / 2; };

  out << "* Generated by " << generator << ". Do not edit, run make instead.\n";
  out << "* " << ladder.name << ": " << ladder.pairs << " pairs, " << number(ladder.length_mm) << " mm, "
      << sections << " sections of " << number(ladder.slowest_delay_per_mm * step * 1e12)
      << " ps (slowest mode), loss lumped every " << interval << " sections\n";
  out << "* per mm: L " << number(line.inductance) << " H, C " << number(ladder.capacitance.ground)
      << " F to ground, R0 " << number(line.dc_resistance) << " ohm, skin " << number(line.skin_resistance)
      << " ohm at 1 GHz, tan d " << number(line.loss_tangent) << "\n\n";

  out << ".subckt " << ladder.name;
  for (char end : {'n', 'f'}) {
    out << "\n+";
    for (int wire = 0; wire < wires; ++wire) out << ' ' << port(end, wire);
  }
  out << "\n";

  for (int position = 1; position <= sections; ++position) {
    std::string tag = std::to_string(position);

    // SERIES ARMS
    for (int wire = 0; wire < wires; ++wire) {
      std::string id = std::to_string(wire) + "_" + tag;
      std::string next = node(wire, position - 1);
      if (lossy(position - 1)) {
        std::string after = internal("r" + id);
        element("R" + id, next, after, line.dc_resistance * lump);
        next = after;
        for (size_t k = 0; k < ladder.skin.size(); ++k) {
          std::string block = internal("s" + id + "_" + std::to_string(k));
          element("Rs" + id + "_" + std::to_string(k), next, block, ladder.skin[k].resistance * lump);
          element("Ls" + id + "_" + std::to_string(k), next, block, ladder.skin[k].reactive * lump);
          next = block;
        }
      }
      element("L" + id, next, node(wire, position), line.inductance * step);
    }
    for (int wire = 0; wire + 1 < wires; ++wire) {
      double k = wire % 2 == 0 ? line.pair_coupling : line.neighbour_coupling;
      std::string id = std::to_string(wire) + "_" + tag;
      out << "K" << id << " L" << id << " L" << wire + 1 << "_" << tag << ' ' << number(k) << '\n';
      ++counts.elements;
    }
  }

  // SHUNT ARMS, HALF AT EACH END
  for (int position = 0; position <= sections; ++position) {
    double share = (position == 0 || position == sections) ? 0.5 * step : step;
    std::string tag = std::to_string(position);
    for (int wire = 0; wire < wires; ++wire) {
      std::string id = std::to_string(wire) + "_" + tag;
      std::string at = node(wire, position);
      element("C" + id, at, "0", ladder.dielectric.high_capacitance * share);
      double weight = interval == 1 ? share : lossy(position) ? lump : 0.0;
      if (weight == 0) continue;
      for (size_t k = 0; k < ladder.dielectric.branches.size(); ++k) {
        const Branch& branch = ladder.dielectric.branches[k];
        std::string inner = internal("d" + id + "_" + std::to_string(k));
        element("Rd" + id + "_" + std::to_string(k), at, inner, branch.resistance / weight);
        element("Cd" + id + "_" + std::to_string(k), inner, "0", branch.reactive * weight);
      }
    }
    for (int wire = 0; wire + 1 < wires; ++wire) {
      double mutual = wire % 2 == 0 ? ladder.capacitance.pair : ladder.capacitance.neighbour;
      element("Cm" + std::to_string(wire) + "_" + tag, node(wire, position), node(wire + 1, position),
              mutual * share);
    }
  }

  out << ".ends " << ladder.name << "\n";
  counts.nodes = long(nodes.size());
  return counts;
}

}  // namespace channel
