#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "meas/bits.hpp"
#include "meas/options.hpp"
#include "model/byte_link.hpp"
#include "model/duty.hpp"
#include "model/estimate.hpp"
#include "model/harness.hpp"
#include "model/tables.hpp"
#include "model/wave.hpp"
#include "model/zq.hpp"

using namespace model;

namespace {

const char* usage =
    "usage: wphy_model zq   --legs FILE [--vdd 1.8] [--zq-seed S]\n"
    "       wphy_model byte --blocks DIR [--legs FILE] [--trace FILE] [--bathtub FILE] [ASSUMPTIONS]\n"
    "       wphy_model lane --blocks DIR --bits FILE [--mode long|short] [--legs FILE] [--wave FILE]\n"
    "                       [--pre P --post Q --phase F --trim-main M --trim-clock C] [--aggressor-shift-ps T]\n"
    "                       [--vdd 1.8]\n"
    "ASSUMPTIONS: [--rj-ps 2] [--noise-mv 1] [--offset-limit-mv 20] [--duty-limit-pct 1] [--offset-seed S]\n"
    "             [--noise-seed S] [--duty-seed S] [--zq-seed S] [--estimate-bits 32767]\n"
    "The byte takes its duty spreads from DIR/duty_spread.keys, the mismatch block run at the corner.\n";

constexpr long training_limit = 2000000;  // clk_word cycles; the logic's own time-outs end training sooner
constexpr std::uint64_t default_zq_seed = 0x2a11;

double cpu_seconds()
{
  return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

void figure(const std::string& name, double value, const char* format = "%.6g")
{
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  std::cout << name << " = " << text << "\n";
}

// LOOP AROUND THE COMPARATOR

ZqLoop zq_loop(const meas::Options& options, const std::string& legs_path, const Assumptions& assumptions)
{
  ZqLoop loop;
  loop.legs = read_legs(legs_path);
  loop.vdd = options.number("--vdd", 1.8);
  // The ZQ comparator is the sampler's StrongARM, so its offset is drawn from the same spread.
  Random draw(static_cast<std::uint64_t>(options.integer("--zq-seed", default_zq_seed)));
  loop.offset_v = draw.normal() * assumptions.offset_limit / 3;
  return loop;
}

Assumptions read_assumptions(const meas::Options& options)
{
  Assumptions assumptions;
  assumptions.rj_rms = options.number("--rj-ps", 2) * 1e-12;
  assumptions.noise_rms = options.number("--noise-mv", 1) * 1e-3;
  assumptions.offset_limit = options.number("--offset-limit-mv", 20) * 1e-3;
  assumptions.duty_limit_pct = options.number("--duty-limit-pct", 1);
  assumptions.offset_seed = static_cast<std::uint64_t>(options.integer("--offset-seed", 0x0ff5e7));
  assumptions.noise_seed = static_cast<std::uint64_t>(options.integer("--noise-seed", 0x9015e));
  assumptions.duty_seed = static_cast<std::uint64_t>(options.integer("--duty-seed", 0xd0d1));
  if (assumptions.rj_rms < 0 || assumptions.noise_rms < 0 || assumptions.offset_limit < 0)
    throw Error("jitter, noise and offset must not be negative");
  return assumptions;
}

const std::set<std::string> assumption_options{"--rj-ps",       "--noise-mv",   "--offset-limit-mv", "--duty-limit-pct",
                                               "--offset-seed", "--noise-seed", "--duty-seed",       "--zq-seed",
                                               "--vdd",         "--estimate-bits"};

DutyTable read_duty_tables(const std::string& folder)
{
  return read_duty(folder + "/duty.txt", folder + "/duty.keys");
}

std::set<std::string> with(std::set<std::string> names, const std::set<std::string>& more)
{
  names.insert(more.begin(), more.end());
  return names;
}

// TRAINING BY THE LOGIC

struct Trained {
  Status status;
  int pu = 0;
  int pd = 0;
  int phase = 0;
  std::vector<int> pre;
  std::vector<int> post;
  std::vector<int> latency;  // line bits from the word register to the rx register, last point
  std::vector<int> errors;   // last point, at the trained codes
  std::vector<int> trim_main;
  int trim_clock = 0;
  int clock_skew = 0;        // odd less even eye centre of the logic's last clock pass, half phase codes
  int duty_path = 0;         // path of the last duty search
  long cycles = 0;
};

Trained run_until_done(Harness& harness, int control)
{
  harness.write(reg::ctrl, control);
  const long begin = harness.cycles();
  while (true) {
    for (int i = 0; i < 64; ++i)
      harness.cycle();
    Status status = harness.status();
    if (status.done && !status.busy)
      break;
    if (harness.cycles() - begin > training_limit)
      throw Error("the logic did not finish within " + std::to_string(training_limit) + " clk_word cycles");
  }
  Trained trained;
  trained.status = harness.status();
  trained.cycles = harness.cycles() - begin;
  const int trim = harness.read(reg::trim);
  trained.pu = trim & 63;
  trained.pd = (trim >> 8) & 63;
  trained.phase = harness.read(reg::phase) & 31;
  for (int lane = 0; lane < 8; ++lane) {
    const int taps = harness.read(reg::taps + lane);
    trained.pre.push_back(taps & 3);
    trained.post.push_back((taps >> 4) & 7);
    trained.latency.push_back(16 + 2 * (harness.peek(reg::latency + lane) & 63));
    trained.errors.push_back(harness.peek(reg::errors + lane));
    trained.trim_main.push_back(harness.read(reg::trim_main + lane) & 31);
  }
  trained.trim_clock = harness.read(reg::trim_clock) & 31;
  const int skew = harness.read(reg::clock_skew) & 0xffff;
  trained.clock_skew = skew >= 0x8000 ? skew - 0x10000 : skew;
  trained.duty_path = harness.read(reg::duty_path) & 15;
  return trained;
}

// Duty of each lane's main path and of the clock path at the trims the logic set, and the worst lane.
void print_duty(const DutyPaths& paths, const Trained& trained, int lanes_mask)
{
  auto residual = [&](int lane) { return paths.duty_pct(lane, trained.trim_main[static_cast<std::size_t>(lane)]); };
  int worst = -1;
  for (int lane = 0; lane < 8; ++lane) {
    if (!((lanes_mask >> lane) & 1))
      continue;
    const std::string name = std::to_string(lane);
    figure("trim_main_" + name, trained.trim_main[static_cast<std::size_t>(lane)], "%.0f");
    figure("tx_duty_mismatch_pct_" + name, paths.mismatch_pct(lane), "%.3f");
    figure("tx_duty_residual_pct_" + name, residual(lane), "%.3f");
    if (worst < 0 || std::fabs(residual(lane)) > std::fabs(residual(worst)))
      worst = lane;
  }
  if (worst < 0)
    throw Error("no lane takes part");
  figure("trim_main", trained.trim_main[static_cast<std::size_t>(worst)], "%.0f");
  figure("trim_main_worst_lane", worst, "%.0f");
  figure("tx_duty_error_pct", residual(worst), "%.3f");
  figure("trim_clock", trained.trim_clock, "%.0f");
  figure("clock_duty_mismatch_pct", paths.mismatch_pct(clock_path), "%.3f");
  figure("clock_tx_duty_pct", paths.duty_pct(clock_path, trained.trim_clock), "%.3f");
  figure("clock_skew_half_codes", trained.clock_skew, "%.0f");
  figure("duty_path", trained.duty_path, "%.0f");
}

void check_codes(const Harness& harness, const Edges& edges)
{
  if (harness.code_mismatch_cycles() > 0)
    throw Error("the logic drove the segments at pu " + std::to_string(harness.mismatch_pu()) + ", pd " +
                std::to_string(harness.mismatch_pd()) + " for " + std::to_string(harness.code_mismatch_cycles()) +
                " cycles, while " + edges.path + " holds the responses at pu " + std::to_string(edges.pu_code) +
                ", pd " + std::to_string(edges.pd_code));
}

// PRBS15, x^15 + x^14 + 1, for the long run of the estimate
class Prbs15 {
public:
  explicit Prbs15(unsigned skip)
  {
    for (unsigned i = 0; i < skip; ++i)
      next();
  }
  int next()
  {
    int bit = static_cast<int>(((state_ >> 14) ^ (state_ >> 13)) & 1u);
    state_ = ((state_ << 1) | static_cast<unsigned>(bit)) & 0x7fffu;
    return bit;
  }

private:
  unsigned state_ = 1;
};

// TRACE AND BATHTUB FILES

void write_trace(const std::string& path, const std::vector<Point>& points, const Trained& trained, int lanes_mask)
{
  std::ofstream file(path);
  if (!file)
    throw Error(path + ": cannot write the training trace");
  file << "# phase_code = " << trained.phase << "\n";
  file << "# lanes_mask = " << lanes_mask << "\n";
  file << "cycle step phase lane pre post offset errors\n";
  for (const auto& point : points) {
    if (point.errors.empty() || point.step < step_search || point.step > step_scan)
      continue;
    for (int lane = 0; lane < 8; ++lane) {
      if (!((lanes_mask >> lane) & 1))
        continue;
      const Cursors& c = point.lanes[static_cast<std::size_t>(lane)];
      file << point.first_cycle << " " << point.step << " " << point.phase << " " << lane << " " << c.pre << " "
           << c.post << " " << c.held << " " << point.errors[static_cast<std::size_t>(lane)] << "\n";
    }
  }
  if (!file)
    throw Error(path + ": writing the training trace failed");
}

void write_bathtub(const std::string& path, const EyeEstimate& estimate)
{
  std::ofstream file(path);
  if (!file)
    throw Error(path + ": cannot write the bathtub");
  char text[64];
  std::snprintf(text, sizeof text, "%.4f", estimate.margin_ui);
  file << "# timing_margin_ui = " << text << "\n# worst_lane = " << estimate.worst_lane << "\n";
  file << "offset_ui";
  for (int lane : estimate.lanes)
    file << " ber_" << lane << "_even ber_" << lane << "_odd";
  file << "\n";
  const auto& offsets = estimate.eyes.front()[0].bathtub.offset;
  for (std::size_t j = 0; j < offsets.size(); ++j) {
    std::snprintf(text, sizeof text, "%.5f", offsets[j] / unit_interval);
    file << text;
    for (const auto& pair : estimate.eyes)
      for (const auto& eye : pair) {
        std::snprintf(text, sizeof text, " %.4e", std::max(eye.bathtub.ber[j], 1e-300));
        file << text;
      }
    file << "\n";
  }
  if (!file)
    throw Error(path + ": writing the bathtub failed");
}

// EVEN AND ODD EYE CENTRES
// Each eye's centre is taken against its own sampler's instant. The odd less the even one is what the clock
// trim cancels, and the worst lane is printed by magnitude with its sign.
void print_centres(const EyeEstimate& estimate)
{
  double worst = 0;
  bool any = false;
  for (std::size_t i = 0; i < estimate.lanes.size(); ++i) {
    const SamplerEye& even = estimate.eyes[i][even_sampler];
    const SamplerEye& odd = estimate.eyes[i][odd_sampler];
    if (!even.edges.open || !odd.edges.open || even.edges.clamped() || odd.edges.clamped())
      continue;
    const double skew = 0.5 * (odd.edges.left + odd.edges.right - even.edges.left - even.edges.right);
    figure("eye_centre_skew_ps_" + std::to_string(estimate.lanes[i]), skew * 1e12, "%.2f");
    if (!any || std::fabs(skew) > std::fabs(worst))
      worst = skew;
    any = true;
  }
  if (any)
    figure("eye_centre_skew_ps", worst * 1e12, "%.2f");
}

// PHASE RANGES OF THE SCAN

// Error-free codes of each lane in the long-mode scan as its longest circular run.
void print_scan(const std::vector<Point>& points, int lanes_mask)
{
  std::vector<unsigned> free(8, 0);
  for (const auto& point : points)
    if (point.step == step_scan && !point.errors.empty())
      for (int lane = 0; lane < 8; ++lane)
        if (point.errors[static_cast<std::size_t>(lane)] == 0)
          free[static_cast<std::size_t>(lane)] |= 1u << point.phase;
  unsigned overlap = 0xffffffffu;
  for (int lane = 0; lane < 8; ++lane) {
    if (!((lanes_mask >> lane) & 1))
      continue;
    overlap &= free[static_cast<std::size_t>(lane)];
    figure("error_free_phases_" + std::to_string(lane), __builtin_popcount(free[static_cast<std::size_t>(lane)]), "%.0f");
  }
  figure("error_free_phases_overlap", __builtin_popcount(overlap), "%.0f");
}

// SUBCOMMANDS

int zq_main(const std::vector<std::string>& args)
{
  meas::Options options(args, {"--legs", "--vdd", "--zq-seed"});
  Assumptions assumptions;
  const ZqLoop loop = zq_loop(options, options.text("--legs"), assumptions);
  const double start = cpu_seconds();
  Harness harness(nullptr, loop);
  harness.reset();
  // This run models no detector, so the duty step is left out.
  harness.write(reg::duty, harness.read(reg::duty) | reg::skip_duty);
  const Trained trained = run_until_done(harness, reg::start | reg::mode_calibrate);
  figure("pu_code", trained.pu, "%.0f");
  figure("pd_code", trained.pd, "%.0f");
  figure("zq_fail_code", trained.status.fail, "%.0f");
  figure("zq_offset_mv", loop.offset_v * 1e3, "%.3f");
  figure("zq_cycles", static_cast<double>(trained.cycles), "%.0f");
  figure("cpu_zq_s", cpu_seconds() - start, "%.3f");
  if (trained.status.fail != 0) {
    std::cerr << "wphy_model: ZQ calibration failed (" << fail_name(trained.status.fail) << ")\n";
    return 3;
  }
  return 0;
}

int byte_main(const std::vector<std::string>& args)
{
  meas::Options options(args, with({"--blocks", "--legs", "--trace", "--bathtub"}, assumption_options));
  const std::string folder = options.text("--blocks");
  const MismatchSpread spread = read_mismatch_spread(folder + "/duty_spread.keys");
  Assumptions assumptions = read_assumptions(options);
  assumptions.rx_duty_measured_pct = spread.rx_bound_pct;
  assumptions.tx_duty_sigma_pct = spread.tx_sigma_pct;
  const long estimate_bits = options.integer("--estimate-bits", 32767);
  if (estimate_bits < 1024)
    throw Error("--estimate-bits must be at least 1024");

  // INPUTS
  const Blocks blocks = read_blocks(folder, false);
  const ZqLoop loop = zq_loop(options, options.text("--legs", folder + "/legs.txt"), assumptions);
  const DutyPaths paths(read_duty_tables(folder), 8, assumptions.tx_duty_sigma_pct, assumptions.duty_seed, false);
  ByteLink link(blocks, byte_ladder(), assumptions);

  // DUTY TRIMS, ZQ AND TRAINING BY THE LOGIC
  const double start = cpu_seconds();
  Harness harness(&link, loop, &paths);
  harness.set_recording(options.has("--trace"));
  harness.reset();
  const int lanes_mask = 0xff;
  harness.write(reg::lanes, lanes_mask);
  const long bits_before = harness.line_bits();
  const Trained trained = run_until_done(harness, reg::start | reg::mode_long);
  harness.close_point();
  check_codes(harness, blocks.edges);
  const long training_bits = harness.line_bits() - bits_before;
  const double training_cpu = cpu_seconds() - start;
  const bool trained_ok = trained.status.fail == 0 && trained.status.loaded;

  // LONG RUN AT THE TRAINED CODES
  EyeEstimate estimate;
  double estimate_cpu = 0;
  if (trained_ok) {
    const double begin = cpu_seconds();
    harness.set_deciding(false);
    harness.set_recording(false);
    std::vector<Prbs15> sources;
    for (unsigned lane = 0; lane < 8; ++lane)
      sources.emplace_back(4093 * lane);
    const long first_bit = harness.line_bits();
    const long words = (estimate_bits + 15) / 16 + 8;
    for (long w = 0; w < words; ++w) {
      for (int lane = 0; lane < 8; ++lane) {
        unsigned word = 0;
        for (int j = 0; j < 16; ++j)
          word |= static_cast<unsigned>(sources[static_cast<std::size_t>(lane)].next()) << j;
        harness.set_word(lane, word);
      }
      harness.cycle();
    }
    check_codes(harness, blocks.edges);
    // The first user word reaches the line within four clk_word cycles, and a window reaches back one span.
    const long first = (first_bit + 64) / 2 + link.span();
    const long last = std::min(link.latest_period(), first + estimate_bits / 2 - 1);
    estimate = estimate_eyes(link, first, last, EstimateSettings{});
    estimate_cpu = cpu_seconds() - begin;
  }

  // FIGURES
  figure("timing_margin_ui", trained_ok ? estimate.margin_ui : 0.0, "%.4f");
  figure("lanes_trained", trained_ok ? __builtin_popcount(static_cast<unsigned>(lanes_mask)) : 0, "%.0f");
  figure("rj_rms_ps", assumptions.rj_rms * 1e12, "%.3f");
  figure("noise_rms_mv", assumptions.noise_rms * 1e3, "%.3f");
  double worst_offset = 0;
  for (int lane = 0; lane < 8; ++lane)
    worst_offset = std::max(worst_offset, std::fabs(link.sampler_offset(lane)));
  figure("offset_3sigma_mv", worst_offset * 1e3, "%.3f");
  figure("tx_duty_sigma_pct", spread.tx_sigma_pct, "%.3f");
  figure("rx_duty_sigma_pct", spread.rx_sigma_pct, "%.3f");
  figure("rx_duty_mean_pct", spread.rx_mean_pct, "%.3f");
  figure("duty_mismatch_samples", spread.samples, "%.0f");
  print_duty(paths, trained, lanes_mask);
  figure("clock_crossing_gain", link.clock_crossing_gain(false) - link.clock_crossing_gain(true), "%.3f");
  figure("rx_duty_error_pct", assumptions.rx_duty_pct(), "%.3f");
  for (int lane = 0; lane < 8; ++lane)
    figure("rx_duty_error_pct_" + std::to_string(lane), link.rx_shift(lane) / clock_period * 100, "%.3f");
  figure("pu_code", trained.pu, "%.0f");
  figure("pd_code", trained.pd, "%.0f");
  figure("phase_code", trained.phase, "%.0f");
  for (int lane = 0; lane < 8; ++lane) {
    figure("pre_" + std::to_string(lane), trained.pre[static_cast<std::size_t>(lane)], "%.0f");
    figure("post_" + std::to_string(lane), trained.post[static_cast<std::size_t>(lane)], "%.0f");
  }
  figure("fail_code", trained.status.fail, "%.0f");
  std::cout << "fail_name: " << fail_name(trained.status.fail) << "\n";
  figure("zq_offset_mv", loop.offset_v * 1e3, "%.3f");
  for (int lane = 0; lane < 8; ++lane)
    figure("sampler_offset_mv_" + std::to_string(lane), link.sampler_offset(lane) * 1e3, "%.3f");
  for (int lane = 0; lane < 8; ++lane) {
    figure("last_point_errors_" + std::to_string(lane), trained.errors[static_cast<std::size_t>(lane)], "%.0f");
    figure("latency_bits_" + std::to_string(lane), trained.latency[static_cast<std::size_t>(lane)], "%.0f");
  }
  figure("training_cycles", static_cast<double>(trained.cycles), "%.0f");
  figure("training_bits_per_lane", static_cast<double>(training_bits), "%.0f");
  if (options.has("--trace")) {
    print_scan(harness.points(), lanes_mask);
    write_trace(options.text("--trace"), harness.points(), trained, lanes_mask);
  }
  if (trained_ok) {
    figure("estimate_bits_per_lane", static_cast<double>(2 * estimate.periods), "%.0f");
    figure("worst_lane", estimate.worst_lane, "%.0f");
    figure("worst_sampler_odd", estimate.worst_sampler, "%.0f");
    print_centres(estimate);
    // An eye with an edge beyond the scan gets no width.
    int clamped = 0;
    for (std::size_t i = 0; i < estimate.lanes.size(); ++i) {
      const std::string lane = std::to_string(estimate.lanes[i]);
      for (int sampler = 0; sampler < 2; ++sampler) {
        const SamplerEye& eye = estimate.eyes[i][static_cast<std::size_t>(sampler)];
        const std::string name = lane + (sampler == 0 ? "_even" : "_odd");
        if (eye.edges.open && eye.edges.clamped())
          ++clamped;
        else
          figure("eye_width_ui_" + name, eye.edges.open ? (eye.edges.right - eye.edges.left) / unit_interval : 0.0,
                 "%.4f");
        figure("margin_ui_" + name, 2 * eye.edges.distance() / unit_interval, "%.4f");
        if (eye.fitted) {
          figure("dj_ps_" + name, eye.dirac.dj * 1e12, "%.2f");
          figure("rj_fit_ps_" + name, eye.dirac.rj * 1e12, "%.3f");
        }
      }
    }
    figure("eye_edges_beyond_scan", clamped, "%.0f");
    if (options.has("--bathtub"))
      write_bathtub(options.text("--bathtub"), estimate);
  }
  figure("cpu_training_s", training_cpu, "%.2f");
  figure("cpu_estimate_s", estimate_cpu, "%.2f");
  figure("cpu_seconds_per_lane_bit", training_cpu / (8.0 * static_cast<double>(training_bits)), "%.3e");
  return 0;
}

int lane_main(const std::vector<std::string>& args)
{
  meas::Options options(args, {"--blocks", "--bits", "--legs", "--wave", "--pre", "--post", "--phase", "--vdd",
                               "--zq-seed", "--aggressor-shift-ps", "--trim-main", "--trim-clock", "--mode"});
  const std::string mode_name = options.text("--mode", "long");
  if (mode_name != "long" && mode_name != "short")
    throw Error("--mode must be long or short");
  const Mode mode = mode_name == "short" ? short_mode : long_mode;
  const std::string folder = options.text("--blocks");
  const std::vector<int> sent = meas::read_bit_file(options.text("--bits"));
  const double vdd = options.number("--vdd", 1.8);
  const Blocks blocks = read_blocks(folder, true);
  const double shift = options.number("--aggressor-shift-ps", 0) * 1e-12;
  if (!(std::fabs(shift) < unit_interval))
    throw Error("--aggressor-shift-ps must lie within one UI");

  // The transistor lane has no mismatch, noise or jitter, and training here sees the same.
  Assumptions ideal;
  ideal.ideal = true;
  ideal.rj_rms = 0;
  ideal.noise_rms = 0;
  const DutyPaths paths(read_duty_tables(folder), 8, 0, 0, true);

  int pre = 0, post = 0, phase = 0, trim_main = trim_centre, trim_clock = trim_centre;
  if (options.has("--trim-main") != options.has("--trim-clock"))
    throw Error("--trim-main and --trim-clock go together");
  if (options.has("--trim-main")) {
    if (!options.has("--phase"))
      throw Error("--trim-main and --trim-clock go with --pre, --post and --phase");
    trim_main = static_cast<int>(options.integer("--trim-main"));
    trim_clock = static_cast<int>(options.integer("--trim-clock"));
    if (trim_main < 0 || trim_main >= trim_codes || trim_clock < 0 || trim_clock >= trim_codes)
      throw Error("duty trims out of range: 0 to 31");
  }
  const bool given = options.has("--pre") && options.has("--post") && options.has("--phase");
  if (options.has("--pre") || options.has("--post") || options.has("--phase")) {
    if (!given)
      throw Error("--pre, --post and --phase go together");
    pre = static_cast<int>(options.integer("--pre"));
    post = static_cast<int>(options.integer("--post"));
    phase = static_cast<int>(options.integer("--phase"));
    if (pre < 0 || pre > 3 || post < 0 || post > 7 || pre + post > 16 || phase < 0 || phase > 31)
      throw Error("codes out of range: pre 0 to 3, post 0 to 7, phase 0 to 31");
    if (mode == short_mode && post != 0)
      throw Error("short mode has no post cursor, so --post must be 0");
  } else {
    const double start = cpu_seconds();
    const ZqLoop loop = zq_loop(options, options.text("--legs", folder + "/legs.txt"), ideal);
    ByteLink link(blocks, lane_ladder(0, shift), ideal);
    Harness harness(&link, loop, &paths);
    harness.reset();
    harness.write(reg::lanes, 0x01);
    const long bits_before = harness.line_bits();
    const int control = reg::start | (mode == short_mode ? reg::mode_short : reg::mode_long);
    const Trained trained = run_until_done(harness, control);
    check_codes(harness, blocks.edges);
    pre = trained.pre[0];
    post = trained.post[0];
    phase = trained.phase;
    trim_main = trained.trim_main[0];
    trim_clock = trained.trim_clock;
    const double cpu = cpu_seconds() - start;
    figure("pu_code", trained.pu, "%.0f");
    figure("pd_code", trained.pd, "%.0f");
    figure("pre", pre, "%.0f");
    figure("post", post, "%.0f");
    figure("phase_code", phase, "%.0f");
    figure("trim_main", trim_main, "%.0f");
    figure("trim_clock", trim_clock, "%.0f");
    figure("tx_duty_residual_pct", paths.duty_pct(0, trim_main), "%.3f");
    figure("clock_tx_duty_pct", paths.duty_pct(clock_path, trim_clock), "%.3f");
    figure("clock_skew_half_codes", trained.clock_skew, "%.0f");
    figure("fail_code", trained.status.fail, "%.0f");
    figure("lanes_trained", trained.status.fail == 0 && trained.status.loaded ? 1 : 0, "%.0f");
    figure("last_point_errors", trained.errors[0], "%.0f");
    figure("latency_bits", trained.latency[0], "%.0f");
    figure("training_cycles", static_cast<double>(trained.cycles), "%.0f");
    figure("cpu_training_s", cpu, "%.2f");
    figure("cpu_seconds_per_lane_bit", cpu / static_cast<double>(harness.line_bits() - bits_before), "%.3e");
    if (trained.status.fail != 0) {
      std::cerr << "wphy_model: training failed (" << fail_name(trained.status.fail) << ")\n";
      return 3;
    }
  }

  if (options.has("--wave")) {
    // The lane bench's word sources hold their last word, and its aggressor sources their last bit
    // after the bits they were given.
    const long count = static_cast<long>(sent.size());
    if (count % 8 != 0)
      throw Error(options.text("--bits") + ": " + std::to_string(count) + " bits, not whole words of 8");
    ByteLink link(blocks, lane_ladder(count + 16, shift), ideal);
    link.set_lane(0, data_cursors(lane_sides(mode, pre, post)));
    link.set_tx_duty(0, paths.shift_pct(0, trim_main));
    link.set_clock_duty(paths.shift_pct(clock_path, trim_clock));
    link.set_clock(clock_cursors(clock_sides(mode)));
    link.set_phase(phase);
    const double stop = static_cast<double>(count / 8) * 4e-9 + 8e-9;
    const long total = static_cast<long>(std::ceil((stop + 4e-9) / unit_interval)) + 2 * link.span();
    for (long n = 0; n < total; ++n)
      link.push_bit(0, sent[static_cast<std::size_t>(n < count ? n : count - 8 + n % 8)]);
    link.extend_background(total);
    write_waveform(link, 0, stop, 2e-12, vdd, options.text("--wave"));
    figure("wave_bits", static_cast<double>(count), "%.0f");
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv)
{
  const std::vector<std::string> all(argv + 1, argv + argc);
  if (all.empty() || all[0] == "-h" || all[0] == "--help") {
    (all.empty() ? std::cerr : std::cout) << usage;
    return all.empty() ? 2 : 0;
  }
  const std::vector<std::string> args(all.begin() + 1, all.end());
  try {
    if (all[0] == "zq")
      return zq_main(args);
    if (all[0] == "byte")
      return byte_main(args);
    if (all[0] == "lane")
      return lane_main(args);
    std::cerr << "wphy_model: unknown subcommand '" << all[0] << "'\n" << usage;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "wphy_model: " << error.what() << "\n";
    return 1;
  }
}
