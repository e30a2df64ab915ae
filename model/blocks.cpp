#include "model/blocks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "model/tables.hpp"

namespace model {

namespace {

constexpr double table_grid = 1e-12;
constexpr double shortest_edges = 12e-9;

std::string ns(double seconds)
{
  char text[40];
  std::snprintf(text, sizeof text, "%.4g ns", seconds * 1e9);
  return text;
}

void check_grid(const Table& table, const std::vector<double>& time)
{
  if (time.size() < 2)
    throw Error(table.path + ": a step response needs at least two rows");
  if (std::fabs(time.front()) > 0.5 * table_grid)
    throw Error(table.path + ": time_s starts at " + ns(time.front()) + ", not at the launching edge (0)");
  for (std::size_t i = 1; i < time.size(); ++i) {
    double step = time[i] - time[i - 1];
    if (std::fabs(step - table_grid) > 0.05 * table_grid)
      throw Error(table.where(i) + "leaves the uniform 1 ps grid (step " + std::to_string(step * 1e12) + " ps)");
  }
}

}  // namespace

double Step::at(double tau) const
{
  if (!(tau > 0) || value.empty())
    return 0;
  double position = tau / dt;
  std::size_t i = static_cast<std::size_t>(position);
  if (i + 1 >= value.size())
    return value.back();
  double fraction = position - static_cast<double>(i);
  return value[i] + fraction * (value[i + 1] - value[i]);
}

double Step::last_moving(double tolerance) const
{
  const double final = settled();
  for (std::size_t i = value.size(); i-- > 0;)
    if (std::fabs(value[i] - final) > tolerance)
      return dt * static_cast<double>(i + 1);
  return 0;
}

double Step::first_crossing(double level) const
{
  double before = 0;
  for (std::size_t i = 0; i < value.size(); ++i) {
    double now = value[i];
    bool crossed = level >= 0 ? (before < level && now >= level) : (before > level && now <= level);
    if (crossed) {
      if (i == 0)
        return 0;
      return dt * (static_cast<double>(i - 1) + (level - before) / (now - before));
    }
    before = now;
  }
  throw Error("step response never reaches " + std::to_string(level) + " V");
}

Step resample(const std::vector<double>& time, const std::vector<double>& value, double dt)
{
  Step step;
  step.dt = dt;
  const std::size_t count = static_cast<std::size_t>(std::floor(time.back() / dt + 1e-6)) + 1;
  step.value.resize(count);
  std::size_t j = 0;
  for (std::size_t i = 0; i < count; ++i) {
    double t = dt * static_cast<double>(i);
    if (t < time.front()) {
      step.value[i] = 0;
      continue;
    }
    while (j + 2 < time.size() && time[j + 1] < t)
      ++j;
    double span = time[j + 1] - time[j];
    double fraction = std::clamp((t - time[j]) / span, 0.0, 1.0);
    step.value[i] = value[j] + fraction * (value[j + 1] - value[j]);
  }
  return step;
}

Step apply_aperture(const Step& step, double aperture_width)
{
  // 10-90 % of a Gaussian cumulative is 2.563 sigma.
  const double sigma = aperture_width / 2.563;
  if (!(sigma > step.dt))
    return step;
  const long reach = static_cast<long>(std::ceil(4 * sigma / step.dt));
  std::vector<double> weight(static_cast<std::size_t>(2 * reach + 1));
  double sum = 0;
  for (long k = -reach; k <= reach; ++k) {
    double u = static_cast<double>(k) * step.dt / sigma;
    sum += weight[static_cast<std::size_t>(k + reach)] = std::exp(-0.5 * u * u);
  }
  for (auto& w : weight)
    w /= sum;

  Step filtered;
  filtered.dt = step.dt;
  filtered.value.resize(step.value.size());
  const long last = static_cast<long>(step.value.size()) - 1;
  for (long i = 0; i <= last; ++i) {
    double total = 0;
    for (long k = -reach; k <= reach; ++k) {
      long j = i + k;
      double v = j < 0 ? 0 : step.value[static_cast<std::size_t>(std::min(j, last))];
      total += weight[static_cast<std::size_t>(k + reach)] * v;
    }
    filtered.value[static_cast<std::size_t>(i)] = total;
  }
  return filtered;
}

void balance_finals(PairSteps& steps)
{
  for (auto& edge : steps.step) {
    Step& up = edge[rise];
    Step& down = edge[fall];
    const double excess = 0.5 * (up.settled() + down.settled());
    const std::size_t last = std::min(up.value.size(), down.value.size()) - 1;
    for (std::size_t i = 0; i < up.value.size(); ++i)
      up.value[i] -= excess * static_cast<double>(std::min(i, last)) / static_cast<double>(last);
    for (std::size_t i = 0; i < down.value.size(); ++i)
      down.value[i] -= excess * static_cast<double>(std::min(i, last)) / static_cast<double>(last);
  }
}

const PairSteps* Edges::find(int offset) const
{
  auto found = by_offset.find(offset);
  return found == by_offset.end() ? nullptr : &found->second;
}

std::string offset_name(int offset)
{
  if (offset == 0)
    return "0";
  return (offset < 0 ? "m" : "p") + std::to_string(std::abs(offset));
}

Edges read_edges(const std::string& table_path, const std::string& keys_path)
{
  const Keys keys =
      read_keys(keys_path, {"launch_s", "pu_code", "pd_code", "pairs", "own_pair", "level_per_segment_v"});
  Edges edges;
  edges.path = table_path;
  edges.launch_s = keys.get("launch_s");
  edges.pu_code = keys.code("pu_code", 0, 63);
  edges.pd_code = keys.code("pd_code", 0, 63);
  edges.pairs = keys.code("pairs", 4, 9);
  if (edges.pairs != 4 && edges.pairs != 9)
    throw Error(keys_path + ": pairs = " + std::to_string(edges.pairs) + ", the ladders have 4 or 9");
  edges.own_pair = keys.code("own_pair", 1, edges.pairs);
  edges.level_per_segment_v = keys.get("level_per_segment_v");
  if (!(edges.level_per_segment_v > 0))
    throw Error(keys_path + ": level_per_segment_v must be positive");
  double half_uis = edges.launch_s / unit_interval;
  if (std::fabs(half_uis - std::round(half_uis)) > 1e-3)
    throw Error(keys_path + ": launch_s = " + ns(edges.launch_s) + " is not a multiple of 0.5 ns");

  const char* kinds[2][2] = {{"rise_even_", "fall_even_"}, {"rise_odd_", "fall_odd_"}};
  std::vector<std::string> required{"time_s"};
  for (int offset = 1 - edges.own_pair; offset <= edges.pairs - edges.own_pair; ++offset)
    for (auto& edge : kinds)
      for (auto* kind : edge)
        required.push_back(kind + offset_name(offset));

  const Table table = read_table(table_path, required, "time_s");
  const auto& time = table.column("time_s");
  check_grid(table, time);
  if (time.back() < shortest_edges - 0.5 * table_grid)
    throw Error(table_path + ": ends at " + ns(time.back()) + ", before the " + ns(shortest_edges) +
                " that the tails need (truncated?)");

  for (int offset = 1 - edges.own_pair; offset <= edges.pairs - edges.own_pair; ++offset) {
    PairSteps& steps = edges.by_offset[offset];
    for (int e = 0; e < 2; ++e)
      for (int d = 0; d < 2; ++d)
        steps.step[e][d] = resample(time, table.column(kinds[e][d] + offset_name(offset)), table_grid);
  }

  // OWN PAIR SANITY
  const PairSteps& own = edges.by_offset.at(0);
  const double swing = 2 * edges.level_per_segment_v;
  for (int e = 0; e < 2; ++e)
    for (int d = 0; d < 2; ++d) {
      const Step& step = own.step[e][d];
      double wanted = d == rise ? swing : -swing;
      if (std::fabs(step.settled() - wanted) > 0.05 * swing)
        throw Error(table_path + ": " + kinds[e][d] + "0 settles at " + std::to_string(step.settled()) +
                    " V, not near twice level_per_segment_v (" + std::to_string(wanted) + " V)");
      double tail = step.at(step.end() - 1e-9);
      if (std::fabs(step.settled() - tail) > 0.01 * swing)
        throw Error(table_path + ": " + kinds[e][d] + "0 still moves in its last nanosecond (tail not settled)");
    }
  return edges;
}

Legs read_legs(const std::string& path)
{
  const Table table = read_table(path, {"code", "pu_ohm", "pd_ohm"}, "code");
  if (table.rows() != 64)
    throw Error(path + ": " + std::to_string(table.rows()) + " rows, the trim has 64 codes");
  Legs legs;
  const auto& code = table.column("code");
  for (std::size_t i = 0; i < 64; ++i) {
    if (code[i] != static_cast<double>(i))
      throw Error(table.where(i) + "code " + std::to_string(code[i]) + " where " + std::to_string(i) + " belongs");
    double pu = table.column("pu_ohm")[i];
    double pd = table.column("pd_ohm")[i];
    if (!(pu > 0) || !(pd > 0))
      throw Error(table.where(i) + "code " + std::to_string(i) + " has a resistance that is not positive");
    legs.pu_ohm.push_back(pu);
    legs.pd_ohm.push_back(pd);
  }
  return legs;
}

ClockTiming read_clock(const std::string& path)
{
  const Keys keys = read_keys(
      path, {"clk_rise_s", "clk_fall_s", "clkb_rise_s", "clk_slope_v_per_s", "clk_far_amplitude_v", "clk_far_rise_s",
             "clk_far_fall_s"});
  ClockTiming clock;
  clock.clk_rise_s = keys.get("clk_rise_s");
  clock.clk_fall_s = keys.get("clk_fall_s");
  clock.clkb_rise_s = keys.get("clkb_rise_s");
  clock.clk_slope_v_per_s = keys.get("clk_slope_v_per_s");
  clock.clk_far_amplitude_v = keys.get("clk_far_amplitude_v");
  clock.clk_far_rise_s = keys.get("clk_far_rise_s");
  clock.clk_far_fall_s = keys.get("clk_far_fall_s");
  for (double t : {clock.clk_rise_s, clock.clk_fall_s, clock.clkb_rise_s, clock.clk_far_rise_s, clock.clk_far_fall_s})
    if (!(t >= 0 && t < clock_period))
      throw Error(path + ": crossing times are taken modulo 1 ns and must lie in [0, 1e-9)");
  if (!(clock.clk_slope_v_per_s > 0))
    throw Error(path + ": clk_slope_v_per_s must be positive");
  return clock;
}

Sampler read_sampler(const std::string& path)
{
  const Keys keys = read_keys(path, {"aperture_s", "aperture_width_s", "decision_s"});
  Sampler sampler;
  sampler.aperture_s = keys.get("aperture_s");
  sampler.aperture_width_s = keys.get("aperture_width_s");
  sampler.decision_s = keys.get("decision_s");
  if (!(sampler.aperture_width_s >= 0) || !(sampler.decision_s > 0) || !(sampler.decision_s < 0.5 * clock_period))
    throw Error(path + ": aperture_width_s must be at least 0 and decision_s between 0 and 0.5 ns");
  return sampler;
}

Aggressors read_aggressors(const std::string& table_path, const std::string& keys_path)
{
  const Keys keys = read_keys(keys_path, {"agg_far_cross_s", "dq_far_cross_s"});
  const Table table = read_table(table_path, {"time_s", "agg_rise_m1", "agg_rise_p1"}, "time_s");
  const auto& time = table.column("time_s");
  if (time.front() > 0.5 * table_grid || time.back() < 8e-9)
    throw Error(table_path + ": time_s must start at the source edge (0) and reach 8 ns, it spans " + ns(time.front()) +
                " to " + ns(time.back()));
  Aggressors aggressors;
  aggressors.rise_m1 = resample(time, table.column("agg_rise_m1"), table_grid);
  aggressors.rise_p1 = resample(time, table.column("agg_rise_p1"), table_grid);
  aggressors.agg_far_cross_s = keys.get("agg_far_cross_s");
  aggressors.dq_far_cross_s = keys.get("dq_far_cross_s");
  return aggressors;
}

}  // namespace model
