#include <cmath>
#include <vector>

#include "tests/meas/check.hpp"
#include "meas/bits.hpp"
#include "model/byte_link.hpp"
#include "model/estimate.hpp"

using namespace model;

namespace {

constexpr double level = 0.025;
constexpr double ramp = 100e-12;
constexpr double delay = 1e-9;

// A channel without loss: one segment's far end ramps linearly over 100 ps, 1 ns after its edge.
Step ramp_step(double sign)
{
  Step step;
  for (int i = 0; i <= 12000; ++i)
    step.value.push_back(sign * 2 * level * std::clamp((i * 1e-12 - delay) / ramp, 0.0, 1.0));
  return step;
}

Blocks clean_blocks()
{
  Blocks blocks;
  Edges& edges = blocks.edges;
  edges.pairs = 4;
  edges.own_pair = 2;
  edges.level_per_segment_v = level;
  edges.launch_s = 0;
  PairSteps& own = edges.by_offset[0];
  for (auto& edge : own.step) {
    edge[rise] = ramp_step(1);
    edge[fall] = ramp_step(-1);
  }
  // Bit n crosses at 1.05 ns + n UI, so its eye centre is at 1.3 ns + n UI.
  blocks.clock.clk_rise_s = 0.3e-9;
  blocks.clock.clk_fall_s = 0.8e-9;
  blocks.clock.clkb_rise_s = 0.8e-9;
  blocks.clock.clk_slope_v_per_s = 1e10;
  blocks.sampler.aperture_s = 0;
  blocks.sampler.aperture_width_s = 0;
  blocks.sampler.decision_s = 0.1e-9;
  return blocks;
}

// The lane bench's four-pair ladder without its bench aggressors
Ladder one_lane()
{
  Ladder ladder = lane_ladder(0);
  ladder.aggressors.clear();
  return ladder;
}

}  // namespace

int main()
{
  check::run("worst sampler offset goes to 3 sigma in both orders", [] {
    std::vector<double> first = sampler_offsets({0.002, -0.009, 0.004}, {true, true, true}, 0.02);
    CHECK_NEAR(first[1], -0.02, 0);
    CHECK_NEAR(first[0], 0.002, 0);
    std::vector<double> second = sampler_offsets({-0.009, 0.002, 0.004}, {true, true, true}, 0.02);
    CHECK_NEAR(second[0], -0.02, 0);
    CHECK_NEAR(second[2], 0.004, 0);
    std::vector<double> unused = sampler_offsets({0.002, -0.009}, {true, false}, 0.02);
    CHECK_NEAR(unused[0], 0.02, 0);
    CHECK_NEAR(unused[1], 0, 0);
  });

  check::run("crosstalk moves a rising crossing earlier and a falling one later", [] {
    CHECK_NEAR(crossing_shift(0.01, 1e9, true), -10e-12, 1e-18);
    CHECK_NEAR(crossing_shift(0.01, 1e9, false), 10e-12, 1e-18);
    CHECK_NEAR(crossing_shift(-0.02, 2e9, true), 10e-12, 1e-18);
  });

  check::run("1e-12 edges of a clean channel sit 6.93 jitter sigmas inside the crossings", [] {
    Assumptions assumptions;
    assumptions.rj_rms = 2e-12;
    assumptions.noise_rms = 0;
    assumptions.offset_limit = 0;
    assumptions.duty_limit_pct = 0;
    assumptions.rx_duty_measured_pct = 0;
    ByteLink link(clean_blocks(), one_lane(), assumptions);
    link.set_lane(0, Cursors{16, 0, 0, 0});
    link.set_clock(Cursors{16, 0, 0, 0});
    link.set_phase(0);
    const std::vector<int> bits = meas::prbs7_bits(0x2a, 127);
    for (int n = 0; n < 127 * 12; ++n)
      link.push_bit(0, bits[static_cast<std::size_t>(n % 127)]);
    link.extend_background(127 * 12);

    EstimateSettings settings;
    settings.step = 1e-12;
    EyeEstimate estimate = estimate_eyes(link, 40, 40 + 127 * 4 - 1, settings);
    CHECK(estimate.lanes.size() == 1);
    CHECK(estimate.periods == 127 * 4);

    // With independent bits the next one differs half the time, and each such bit fails with Q(d / sigma).
    const double d = 2e-12 * inverse_gaussian_tail(2e-12);
    for (int sampler = 0; sampler < 2; ++sampler) {
      const SamplerEye& eye = estimate.eyes[0][static_cast<std::size_t>(sampler)];
      CHECK_NEAR(eye.agreement, 1.0, 0);
      CHECK(eye.edges.open);
      CHECK_NEAR(eye.edges.right, 250e-12 - d, 0.3e-12);
      CHECK_NEAR(eye.edges.left, -250e-12 + d, 0.3e-12);
      CHECK(eye.fitted);
      CHECK_NEAR(eye.dirac.rj, 2e-12, 0.1e-12);
      CHECK_NEAR(eye.dirac.dj, 0, 1e-12);
    }
    CHECK_NEAR(estimate.margin_ui, 2 * (250e-12 - d) / 500e-12, 0.002);

    // Four phase codes, a quarter UI, take the right edge 125 ps nearer.
    link.set_phase(4);
    EyeEstimate late = estimate_eyes(link, 40, 40 + 127 * 4 - 1, settings);
    CHECK_NEAR(late.eyes[0][0].edges.right, 125e-12 - d, 0.3e-12);
    CHECK_NEAR(late.margin_ui, 2 * (125e-12 - d) / 500e-12, 0.002);
  });

  return check::finish("test_model_estimate");
}
