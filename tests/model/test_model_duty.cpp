#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "tests/meas/check.hpp"
#include "model/byte_link.hpp"
#include "model/duty.hpp"
#include "model/tables.hpp"
#include "model/wave.hpp"

using namespace model;

namespace {

DutyTable good_table()
{
  return read_duty(check::case_path("model/duty_good.txt"), check::case_path("model/duty_good.keys"));
}

// A far end that copies the launch 1.3 ns later with an edge inside one grid step, and one through a first-order
// channel of 300 ps.
PairSteps clock_steps(double tau)
{
  PairSteps steps;
  for (int e = 0; e < 2; ++e)
    for (int d = 0; d < 2; ++d) {
      Step& step = steps.step[e][d];
      for (int i = 0; i <= 12000; ++i) {
        const double t = i * 1e-12 - 1.3e-9;
        const double shape = t < 0 ? 0.0 : (tau > 0 ? 1 - std::exp(-t / tau) : 1.0);
        step.value.push_back((d == rise ? 0.05 : -0.05) * shape);
      }
    }
  return steps;
}

// A lossless one-lane link: every step ramps over 100 ps, 1 ns after its edge.
Blocks lossless_blocks()
{
  Blocks blocks;
  Edges& edges = blocks.edges;
  edges.pairs = 4;
  edges.own_pair = 2;
  edges.level_per_segment_v = 0.025;
  for (int e = 0; e < 2; ++e)
    for (int d = 0; d < 2; ++d) {
      Step& step = edges.by_offset[0].step[e][d];
      for (int i = 0; i <= 12000; ++i)
        step.value.push_back((d == rise ? 0.05 : -0.05) * std::clamp((i * 1e-12 - 1e-9) / 100e-12, 0.0, 1.0));
    }
  blocks.clock.clk_rise_s = 0.3e-9;
  blocks.clock.clk_fall_s = 0.8e-9;
  blocks.clock.clkb_rise_s = 0.8e-9;
  blocks.clock.clk_slope_v_per_s = 1e10;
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

// Time of the first falling clk edge of a waveform file, where clk passes half of vdd.
double first_clk_fall(const std::string& path, double vdd)
{
  std::ifstream file(path);
  std::string line;
  std::getline(file, line);
  double before_t = 0, before = 0;
  bool high = false;
  while (std::getline(file, line)) {
    std::istringstream row(line);
    double t = 0, vdiff = 0, clk = 0;
    row >> t >> vdiff >> clk;
    if (clk > 0.5 * vdd)
      high = true;
    if (high && clk <= 0.5 * vdd)
      return before_t + (t - before_t) * (before - 0.5 * vdd) / (before - clk);
    before_t = t;
    before = clk;
  }
  return -1;
}

}  // namespace

int main()
{
  check::run("duty table reads 32 codes and the detector keys", [] {
    const DutyTable duty = good_table();
    CHECK(duty.main_pct.size() == 32 && duty.clock_pct.size() == 32);
    CHECK_NEAR(duty.main_pct[16], -0.7, 1e-9);
    CHECK_NEAR(duty.clock_pct[31], 1.1 + 0.48 * 15, 1e-9);
    CHECK_NEAR(duty.det_v_per_pct, 0.0362, 1e-12);
    CHECK_NEAR(duty.det_offset_v, -0.0021, 1e-12);
    CHECK_NEAR(duty.det_offset_clock_v, 0.0043, 1e-12);
    CHECK_NEAR(duty.detector_v(3, 2.0), 0.0724 - 0.0021, 1e-12);
    CHECK_NEAR(duty.detector_v(clock_path, 2.0), 0.0724 + 0.0043, 1e-12);
    CHECK_NEAR(duty.det_tau_s, 96e-9, 1e-15);
  });

  check::run("missing, garbled and short duty tables fail", [] {
    const std::string keys = check::case_path("model/duty_good.keys");
    CHECK_ERROR(read_duty("tests/cases/model/no_such_duty.txt", keys), "no_such_duty.txt: cannot open");
    CHECK_ERROR(read_duty(check::case_path("model/duty_garbled.txt"), keys), "duty_garbled.txt:23: '-0.7O0'");
    CHECK_ERROR(read_duty(check::case_path("model/duty_short_row.txt"), keys), "duty_short_row.txt:10: short row");
    CHECK_ERROR(read_duty(check::case_path("model/duty_truncated.txt"), keys), "31 rows");
    CHECK_ERROR(read_duty(check::case_path("model/duty_header_only.txt"), keys), "empty table");
    CHECK_ERROR(read_duty(check::case_path("model/duty_no_clock.txt"), keys), "missing column 'clock_duty_pct'");
    CHECK_ERROR(read_duty(check::case_path("model/duty_skipped.txt"), keys), "does not increase");
    CHECK_ERROR(read_duty(check::case_path("model/duty_falling.txt"), keys), "does not rise");
  });

  check::run("missing, garbled and wrong detector keys fail", [] {
    const std::string table = check::case_path("model/duty_good.txt");
    CHECK_ERROR(read_duty(table, "tests/cases/model/no_such_duty.keys"), "no_such_duty.keys: cannot open");
    CHECK_ERROR(read_duty(table, check::case_path("model/duty_missing_key.keys")), "missing key 'det_tau_s'");
    CHECK_ERROR(read_duty(table, check::case_path("model/duty_missing_clock.keys")), "missing key 'det_offset_clock_v'");
    CHECK_ERROR(read_duty(table, check::case_path("model/duty_not_number.keys")), "'-2.1m'");
    CHECK_ERROR(read_duty(table, check::case_path("model/duty_wrong_sign.keys")), "det_v_per_pct");
  });

  check::run("each path's duty is the table at its code and its own draw", [] {
    const DutyTable duty = good_table();
    const DutyPaths ideal(duty, 8, 1.37, 7, true);
    for (int path : {0, 7, clock_path})
      CHECK(ideal.mismatch_pct(path) == 0);
    CHECK_NEAR(ideal.duty_pct(3, 12), duty.main_pct[12], 1e-12);
    CHECK_NEAR(ideal.duty_pct(clock_path, 12), duty.clock_pct[12], 1e-12);
    CHECK_NEAR(ideal.shift_pct(3, 12), -2.0, 1e-9);
    CHECK_NEAR(ideal.shift_pct(clock_path, 20), 4 * 0.48, 1e-9);

    // The worst lane at 3 sigma with its sign, the others below it, the clock path at 3 sigma.
    const DutyPaths drawn(duty, 8, 1.37, 7, false);
    int at_limit = 0;
    for (int lane = 0; lane < 8; ++lane) {
      const double m = std::fabs(drawn.mismatch_pct(lane));
      CHECK(m <= 3 * 1.37 + 1e-12);
      at_limit += std::fabs(m - 3 * 1.37) < 1e-12;
    }
    CHECK(at_limit == 1);
    CHECK_NEAR(std::fabs(drawn.mismatch_pct(clock_path)), 3 * 1.37, 1e-12);
    CHECK_NEAR(drawn.duty_pct(2, 16) - drawn.mismatch_pct(2), duty.main_pct[16], 1e-12);
    CHECK_ERROR(drawn.duty_pct(9, 16), "no duty path 9");
    CHECK_ERROR(DutyPaths(duty, 4, 1.37, 7, false).duty_pct(5, 16), "no duty path 5");
    CHECK_ERROR(drawn.duty_pct(0, 32), "outside 0 to 31");
  });

  check::run("the clock path's detector has its own offset", [] {
    const DutyTable duty = good_table();
    Detectors detectors(duty, clock_path + 1);
    std::vector<double> duty_pct(clock_path + 1, 1.0);
    detectors.settle(duty_pct);
    CHECK_NEAR(detectors.output(0), 0.0362 - 0.0021, 1e-12);
    CHECK_NEAR(detectors.output(clock_path - 1), 0.0362 - 0.0021, 1e-12);
    CHECK_NEAR(detectors.output(clock_path), 0.0362 + 0.0043, 1e-12);
  });

  check::run("launches from each ck1g edge take their own shift", [] {
    Launch launch;
    launch.first = 1e-9;
    launch.first_edge = rising_edge;
    launch.rising_shift = 7e-12;
    launch.falling_shift = 3e-12;
    CHECK_NEAR(launch.time(0), 1e-9 + 7e-12, 1e-18);
    CHECK_NEAR(launch.time(1), 1.5e-9 + 3e-12, 1e-18);
    CHECK_NEAR(launch.time(4), 3e-9 + 7e-12, 1e-18);
    launch.first_edge = falling_edge;
    CHECK_NEAR(launch.time(0), 1e-9 + 3e-12, 1e-18);
    CHECK_NEAR(launch.time(1), 1.5e-9 + 7e-12, 1e-18);
  });

  check::run("detector follows its target with its time constant", [] {
    DutyTable duty = good_table();
    duty.det_offset_v = 0.01;
    Detectors detectors(duty, 2);
    detectors.settle({1.0, -2.0});
    CHECK_NEAR(detectors.output(0), 0.0362 + 0.01, 1e-12);
    CHECK_NEAR(detectors.output(1), -0.0724 + 0.01, 1e-12);
    // One time constant towards a new target covers 63.2 % of the way.
    detectors.advance({3.0, -2.0}, duty.det_tau_s);
    CHECK_NEAR(detectors.output(0), 0.0462 + (1 - std::exp(-1.0)) * 2 * 0.0362, 1e-9);
    CHECK_NEAR(detectors.output(1), -0.0624, 1e-12);
    CHECK_ERROR(detectors.output(2), "no detector 2");
  });

  check::run("alternated pair ripples about its mean", [] {
    // 30 mV between the readings, 15 ns, a change every 8 ns: the reading swings 3.908 mV either side of the
    // mean and is 0.518 mV above it half a period after turning to the upper code.
    CHECK_NEAR(pair_ripple_v(30e-3, 15e-9, 8e-9, 0), -3.908e-3, 2e-6);
    CHECK_NEAR(pair_ripple_v(30e-3, 15e-9, 8e-9, 8e-9), 3.908e-3, 2e-6);
    CHECK_NEAR(pair_ripple_v(30e-3, 15e-9, 8e-9, 4e-9), 0.518e-3, 2e-6);
    CHECK_NEAR(pair_ripple_v(-30e-3, 15e-9, 8e-9, 4e-9), -0.518e-3, 2e-6);

    // The same from the detector model stepped in quarter periods, both codes in both orders
    DutyTable duty = good_table();
    duty.det_offset_v = 0;
    duty.det_tau_s = 15e-9;
    const double lower = -0.4, upper = 0.4;
    const double step_v = duty.det_v_per_pct * (upper - lower);
    for (const bool upper_first : {true, false}) {
      Detectors detectors(duty, 1);
      detectors.settle({upper_first ? upper : lower});
      for (int half = 0; half < 40; ++half) {
        const bool on_upper = (half % 2 == 0) == upper_first;
        for (int quarter = 0; quarter < 2; ++quarter)
          detectors.advance({on_upper ? upper : lower}, 4e-9);
      }
      Detectors mid = detectors;
      mid.advance({upper_first ? upper : lower}, 4e-9);
      const double ripple = mid.output(0) - duty.det_v_per_pct * 0.5 * (upper + lower);
      CHECK_NEAR(ripple, pair_ripple_v(upper_first ? step_v : -step_v, 15e-9, 8e-9, 4e-9), 1e-9);
    }

    CHECK_ERROR(pair_ripple_v(30e-3, 0, 8e-9, 4e-9), "time constant");
    CHECK_ERROR(pair_ripple_v(30e-3, 15e-9, 8e-9, 9e-9), "time constant");
    CHECK_ERROR(pair_ripple_v(std::nan(""), 15e-9, 8e-9, 4e-9), "time constant");
  });

  check::run("comparator on the detector bus follows the swap", [] {
    CHECK(duty_high(0.010, false, 0) == 1);
    CHECK(duty_high(0.010, true, 0) == 0);
    CHECK(duty_high(-0.010, true, 0) == 1);
    CHECK(duty_high(0.010, false, -0.020) == 0);
    CHECK(duty_high(0.010, true, 0.020) == 1);
  });

  check::run("a lane's detector sees its duty only for the clock pattern", [] {
    CHECK_NEAR(line_duty_pct(16, 0, 32, 1.5), 1.5, 1e-12);
    CHECK_NEAR(line_duty_pct(0, 16, 32, 1.5), -1.5, 1e-12);
    CHECK_NEAR(line_duty_pct(0, 0, 32, 1.5), -50, 1e-12);
    CHECK_NEAR(line_duty_pct(16, 16, 32, 1.5), 50, 1e-12);
    CHECK_NEAR(line_duty_pct(9, 7, 32, 1.5), 0, 1e-12);
    CHECK_NEAR(line_duty_pct(12, 2, 32, 1.5), 100.0 * 14 / 32 - 50, 1e-12);
    CHECK_ERROR(line_duty_pct(17, 0, 32, 1.5), "even count");
    CHECK_ERROR(line_duty_pct(1, 0, 31, 1.5), "even count");
  });

  check::run("clock crossings follow the duty shift through the channel", [] {
    // With no channel the falling crossing moves with the shift and the rising one stays.
    const PairSteps sharp = clock_steps(0);
    const auto base = clock_crossings(sharp, 0);
    const auto shifted = clock_crossings(sharp, 20e-12);
    CHECK_NEAR(std::remainder(base.second - base.first, 1e-9), 0.5e-9, 1e-12);
    CHECK_NEAR(shifted.first - base.first, 0, 1e-12);
    CHECK_NEAR(shifted.second - base.second, 20e-12, 1e-12);
    // clk_rx slices about the pattern's mean, which rises with the duty. A channel that passes the DC
    // better than the fundamental then moves the crossings apart by less than the shift, where slicing at
    // zero moved them by more.
    const PairSteps slow = clock_steps(300e-12);
    const auto before = clock_crossings(slow, 0);
    const auto after = clock_crossings(slow, 20e-12);
    const double apart = (after.second - before.second) - (after.first - before.first);
    CHECK(after.second > before.second);
    CHECK(apart > 0);
    CHECK(apart < 20e-12);
  });

  check::run("duty spreads of the mismatch run", [] {
    const std::string path = check::temp_path("duty_spread.keys");
    const std::string good = "samples = 10\ntx_duty_mean_pct = -0.4\ntx_duty_sigma_pct = 1.2\n"
                             "rx_duty_mean_pct = -0.15\nrx_duty_sigma_pct = 0.3\nrx_duty_bound_pct = 1.05\n";
    check::write_text(path, good);
    const MismatchSpread spread = read_mismatch_spread(path);
    CHECK(spread.samples == 10);
    CHECK_NEAR(spread.tx_sigma_pct, 1.2, 1e-12);
    CHECK_NEAR(spread.rx_sigma_pct, 0.3, 1e-12);
    CHECK_NEAR(spread.rx_mean_pct, -0.15, 1e-12);
    CHECK_NEAR(spread.rx_bound_pct, 1.05, 1e-12);

    auto replaced = [&](const std::string& from, const std::string& to) {
      std::string text = good;
      text.replace(text.find(from), from.size(), to);
      check::write_text(path, text);
    };
    replaced("rx_duty_bound_pct = 1.05", "rx_duty_bound_pct = 0.75");  // mean taken away, not added
    CHECK_ERROR(read_mismatch_spread(path), "not the mean's magnitude plus 3 sigma");
    replaced("rx_duty_bound_pct = 1.05", "rx_duty_bound_pct = 0.9");  // no mean at all
    CHECK_ERROR(read_mismatch_spread(path), "not the mean's magnitude plus 3 sigma");
    replaced("tx_duty_sigma_pct = 1.2", "tx_duty_sigma_pct = 0");
    CHECK_ERROR(read_mismatch_spread(path), "sigma must be above 0");
    replaced("rx_duty_sigma_pct = 0.3", "rx_duty_sigma_pct = -0.3");
    CHECK_ERROR(read_mismatch_spread(path), "sigma must be above 0");
    replaced("tx_duty_mean_pct = -0.4", "tx_duty_mean_pct = -60");
    CHECK_ERROR(read_mismatch_spread(path), "beyond 50 %");
    replaced("samples = 10", "samples = 1");
    CHECK_ERROR(read_mismatch_spread(path), "at least 2");
    replaced("samples = 10", "samples = 9.5");
    CHECK_ERROR(read_mismatch_spread(path), "at least 2");
    replaced("rx_duty_sigma_pct = 0.3\n", "");
    CHECK_ERROR(read_mismatch_spread(path), "rx_duty_sigma_pct");
    replaced("rx_duty_sigma_pct = 0.3", "rx_duty_sigma_pct = 0.3x");
    CHECK_ERROR(read_mismatch_spread(path), "0.3x");
    CHECK_ERROR(read_mismatch_spread(check::temp_path("no_such_spread.keys")), "no_such_spread.keys");
  });

  check::run("each lane's RX duty error follows the measured bound", [] {
    // Below the row's limit the limit stands; above it the measured bound, with the sign alternating by lane.
    Assumptions assumptions;
    assumptions.duty_limit_pct = 1.0;
    assumptions.rx_duty_measured_pct = 0.6;
    CHECK_NEAR(assumptions.rx_duty_pct(), 1.0, 1e-12);
    assumptions.rx_duty_measured_pct = 1.7;
    CHECK_NEAR(assumptions.rx_duty_pct(), 1.7, 1e-12);
    ByteLink link(lossless_blocks(), one_lane(), assumptions);
    CHECK_NEAR(link.rx_shift(0), -17e-12, 1e-18);
    CHECK_NEAR(link.rx_shift(1), 17e-12, 1e-18);
  });

  check::run("samplers and launches follow the duty shifts", [] {
    ByteLink link(lossless_blocks(), one_lane(), Assumptions{});
    link.set_lane(0, Cursors{16, 0, 0, 0});
    link.set_clock(Cursors{16, 0, 0, 0});
    const double even = link.sample_instant(0, even_sampler, 10);
    const double odd = link.sample_instant(0, odd_sampler, 10);
    // The lossless steps ramp over 100 ps, a tenth of the period. Sliced about the mean, which rises by
    // a tenth of the ramp's height for every tenth of the period that the high time grows, the rising
    // crossing moves by 0.1 of the shift and the falling one by 0.9.
    CHECK_NEAR(link.clock_crossing_gain(true), 0.1, 1e-3);
    CHECK_NEAR(link.clock_crossing_gain(false), 0.9, 1e-3);
    link.set_clock_duty(2.0);
    CHECK_NEAR(link.sample_instant(0, even_sampler, 10) - even, 2e-12, 0.1e-12);
    CHECK_NEAR(link.sample_instant(0, odd_sampler, 10) - odd, 18e-12, 0.1e-12);
    // A lower duty delays the launches from falling edges, a higher one those from rising edges.
    link.set_tx_duty(0, -1.5);
    CHECK_NEAR(link.tx_shift(0), 15e-12, 1e-18);
    link.set_tx_duty(0, 2.5);
    CHECK_NEAR(link.tx_shift(0), -25e-12, 1e-18);

    // The waveform's clk falls 18 ps later with the clock path's duty 2 % higher (0.9 of the shift).
    const std::string plain = check::temp_path("duty_clk_plain.txt");
    const std::string shifted = check::temp_path("duty_clk_shifted.txt");
    for (int pass = 0; pass < 2; ++pass) {
      ByteLink wave_link(lossless_blocks(), one_lane(), Assumptions{});
      wave_link.set_lane(0, Cursors{16, 0, 0, 0});
      wave_link.set_clock(Cursors{16, 0, 0, 0});
      wave_link.set_clock_duty(pass == 0 ? 0.0 : 2.0);
      for (long n = 0; n < 200; ++n)
        wave_link.push_bit(0, static_cast<int>(n % 3 == 0));
      wave_link.extend_background(200);
      write_waveform(wave_link, 0, 20e-9, 1e-12, 1.8, pass == 0 ? plain : shifted);
    }
    CHECK_NEAR(first_clk_fall(shifted, 1.8) - first_clk_fall(plain, 1.8), 18e-12, 0.5e-12);
  });

  return check::finish("test_model_duty");
}
