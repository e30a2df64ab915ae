#include <cstdio>
#include <cstring>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "line.hpp"

namespace {

constexpr double max_section_delay = 5.5e-12;  // under a tenth of the 60 ps edge, with room for the knee estimate
constexpr int loss_interval = 8;

struct Design {
  const char* name;
  const char* subcircuit;
  int pairs;
  double length_mm;
};

const Design designs[] = {
    {"long4", "chan_long4", 4, 60.0},
    {"short4", "chan_short4", 4, 20.0},
    {"long9", "chan_long9", 9, 60.0},
};

const Design* find_design(const std::string& name) {
  for (const Design& design : designs)
    if (name == design.name) return &design;
  return nullptr;
}

channel::Ladder plan(const Design& design) {
  return channel::plan_ladder(design.subcircuit, design.pairs, design.length_mm, channel::long_line(),
                              max_section_delay, loss_interval);
}

int report() {
  channel::LineParameters line = channel::long_line();
  channel::Band band = channel::fit_band();
  auto skin = channel::fit_skin(line.skin_resistance, band, 4);
  channel::Capacitances capacitance = channel::capacitances(line, skin);
  auto dielectric = channel::fit_dielectric(capacitance.ground, line.loss_tangent, band, 3);
  std::printf("skin fit: worst R error %.1f %% over %.0f MHz to %.0f GHz\n",
              100 * channel::skin_fit_error(skin, line.skin_resistance, band), band.low_hz / 1e6, band.high_hz / 1e9);
  for (const auto& block : skin) std::printf("  R %.4g ohm/mm || L %.4g H/mm\n", block.resistance, block.reactive);
  std::printf("capacitance per mm: self %.4g F, to ground %.4g F, within a pair %.4g F, between pairs %.4g F\n",
              capacitance.self, capacitance.ground, capacitance.pair, capacitance.neighbour);
  std::printf("dielectric fit: worst tan d error %.1f %%, C %.4g F/mm beside\n",
              100 * channel::dielectric_fit_error(dielectric, capacitance.ground, line.loss_tangent, band),
              dielectric.high_capacitance);
  for (const auto& branch : dielectric.branches)
    std::printf("  R %.4g ohm.mm - C %.4g F/mm\n", branch.resistance, branch.reactive);

  for (const Design& design : designs) {
    channel::Ladder ladder = plan(design);
    std::ostringstream sink;
    channel::LadderCounts counts = channel::write_ladder(sink, ladder, "gen_channel");
    std::printf("%s: %.1f mm, %d sections of %.2f ps (slowest mode %.0f ps), %ld elements, %ld internal nodes, "
                "R dc %.2f ohm a wire\n",
                design.name, design.length_mm, ladder.sections,
                1e12 * ladder.slowest_delay_per_mm * design.length_mm / ladder.sections,
                1e12 * ladder.slowest_delay_per_mm * design.length_mm, counts.elements, counts.nodes,
                line.dc_resistance * design.length_mm);
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc == 2 && std::strcmp(argv[1], "--report") == 0) return report();
  if (argc != 3) {
    std::cerr << "usage: gen_channel long4|short4|long9 OUTPUT.sp\n       gen_channel --report\n";
    return 2;
  }

  const Design* design = find_design(argv[1]);
  if (!design) {
    std::cerr << "gen_channel: unknown channel " << argv[1] << "\n";
    return 2;
  }

  try {
    channel::Ladder ladder = plan(*design);
    std::ostringstream text;
    channel::write_ladder(text, ladder, "build/bin/gen_channel (channel/gen_channel.cpp)");
    std::ofstream out(argv[2]);
    out << text.str();
    out.close();
    if (!out) {
      std::cerr << "gen_channel: cannot write " << argv[2] << "\n";
      return 1;
    }
  } catch (const std::exception& error) {
    std::cerr << "gen_channel: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
