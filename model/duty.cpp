#include "model/duty.hpp"

#include <cmath>

#include "model/byte_link.hpp"
#include "model/random.hpp"
#include "model/tables.hpp"

namespace model {

namespace {

// Beyond this a table or key is taken for a unit slip (per cent against fraction, V against mV).
constexpr double widest_duty_pct = 50;

}  // namespace

DutyTable read_duty(const std::string& table_path, const std::string& keys_path)
{
  const Table table = read_table(table_path, {"code", "main_duty_pct", "clock_duty_pct"}, "code");
  if (table.rows() != trim_codes)
    throw Error(table_path + ": " + std::to_string(table.rows()) + " rows, the duty trim has 32 codes");
  DutyTable duty;
  duty.path = table_path;
  const auto& code = table.column("code");
  for (std::size_t i = 0; i < trim_codes; ++i) {
    if (code[i] != static_cast<double>(i))
      throw Error(table.where(i) + "code " + std::to_string(code[i]) + " where " + std::to_string(i) + " belongs");
    const double main = table.column("main_duty_pct")[i];
    const double clock = table.column("clock_duty_pct")[i];
    if (std::fabs(main) > widest_duty_pct || std::fabs(clock) > widest_duty_pct)
      throw Error(table.where(i) + "a duty error beyond 50 % of the period");
    duty.main_pct.push_back(main);
    duty.clock_pct.push_back(clock);
  }

  // A detector that does not follow the duty, or one that follows it the wrong way, would trim every path
  // to a range end; the table must say so before the model runs.
  for (const auto* column : {&duty.main_pct, &duty.clock_pct})
    if (!(column->back() > column->front()))
      throw Error(table_path + ": duty does not rise from code 0 to code 31");

  const Keys keys = read_keys(keys_path, {"det_v_per_pct", "det_offset_v", "det_offset_clock_v", "det_tau_s"});
  duty.det_v_per_pct = keys.get("det_v_per_pct");
  duty.det_offset_v = keys.get("det_offset_v");
  duty.det_offset_clock_v = keys.get("det_offset_clock_v");
  duty.det_tau_s = keys.get("det_tau_s");
  if (!(duty.det_v_per_pct > 0) || duty.det_v_per_pct > 1)
    throw Error(keys_path + ": det_v_per_pct must lie above 0 and at most 1 V a per cent");
  if (std::fabs(duty.det_offset_v) > 1)
    throw Error(keys_path + ": det_offset_v is beyond 1 V");
  if (std::fabs(duty.det_offset_clock_v) > 1)
    throw Error(keys_path + ": det_offset_clock_v is beyond 1 V");
  if (!(duty.det_tau_s > 0) || duty.det_tau_s > 1e-5)
    throw Error(keys_path + ": det_tau_s must lie above 0 and at most 10 us");
  return duty;
}

MismatchSpread read_mismatch_spread(const std::string& path)
{
  const Keys keys = read_keys(path, {"samples", "tx_duty_mean_pct", "tx_duty_sigma_pct", "rx_duty_mean_pct",
                                     "rx_duty_sigma_pct", "rx_duty_bound_pct"});
  MismatchSpread spread;
  spread.path = path;
  const double samples = keys.get("samples");
  if (!(samples >= 2) || samples != std::floor(samples))
    throw Error(path + ": samples must be a whole number of at least 2");
  spread.samples = static_cast<int>(samples);
  spread.tx_mean_pct = keys.get("tx_duty_mean_pct");
  spread.tx_sigma_pct = keys.get("tx_duty_sigma_pct");
  spread.rx_mean_pct = keys.get("rx_duty_mean_pct");
  spread.rx_sigma_pct = keys.get("rx_duty_sigma_pct");
  spread.rx_bound_pct = keys.get("rx_duty_bound_pct");
  for (double value : {spread.tx_mean_pct, spread.tx_sigma_pct, spread.rx_mean_pct, spread.rx_sigma_pct,
                       spread.rx_bound_pct})
    if (!std::isfinite(value) || std::fabs(value) > widest_duty_pct)
      throw Error(path + ": a duty figure beyond 50 % of the period");
  // A spread of zero means the run drew no mismatch.
  if (!(spread.tx_sigma_pct > 0) || !(spread.rx_sigma_pct > 0))
    throw Error(path + ": a duty sigma must be above 0");
  const double bound = std::fabs(spread.rx_mean_pct) + 3 * spread.rx_sigma_pct;
  if (std::fabs(spread.rx_bound_pct - bound) > 1e-6 * std::max(1.0, bound))
    throw Error(path + ": rx_duty_bound_pct is not the mean's magnitude plus 3 sigma");
  return spread;
}

double DutyTable::detector_v(int index, double duty_pct) const
{
  return det_v_per_pct * duty_pct + (index == clock_path ? det_offset_clock_v : det_offset_v);
}

DutyPaths::DutyPaths(const DutyTable& table, int lanes, double sigma_pct, std::uint64_t seed, bool ideal)
    : table_(table), lanes_(lanes), mismatch_(static_cast<std::size_t>(clock_path + 1), 0.0)
{
  if (lanes < 1 || lanes > clock_path)
    throw Error("the duty paths need 1 to 8 lanes");
  if (sigma_pct < 0)
    throw Error("the duty spread must not be negative");
  if (ideal)
    return;
  Random draw(seed);
  std::vector<double> drawn;
  for (int lane = 0; lane < lanes; ++lane)
    drawn.push_back(draw.normal() * sigma_pct);
  const std::vector<double> set = sampler_offsets(drawn, std::vector<bool>(drawn.size(), true), 3 * sigma_pct);
  for (int lane = 0; lane < lanes; ++lane)
    mismatch_[static_cast<std::size_t>(lane)] = set[static_cast<std::size_t>(lane)];
  mismatch_[clock_path] = draw.normal() < 0 ? -3 * sigma_pct : 3 * sigma_pct;
}

const std::vector<double>& DutyPaths::column(int path) const
{
  if (path == clock_path)
    return table_.clock_pct;
  if (path < 0 || path >= lanes_)
    throw Error("no duty path " + std::to_string(path));
  return table_.main_pct;
}

double DutyPaths::mismatch_pct(int path) const
{
  column(path);
  return mismatch_[static_cast<std::size_t>(path)];
}

void DutyPaths::set_mismatch(int path, double pct)
{
  column(path);
  mismatch_[static_cast<std::size_t>(path)] = pct;
}

double DutyPaths::duty_pct(int path, int code) const
{
  if (code < 0 || code >= trim_codes)
    throw Error("duty trim code " + std::to_string(code) + " is outside 0 to 31");
  return column(path)[static_cast<std::size_t>(code)] + mismatch_[static_cast<std::size_t>(path)];
}

double DutyPaths::shift_pct(int path, int code) const
{
  return duty_pct(path, code) - column(path)[trim_centre];
}

Detectors::Detectors(const DutyTable& table, int paths) : table_(table), output_(static_cast<std::size_t>(paths), 0.0)
{
}

void Detectors::settle(const std::vector<double>& duty_pct)
{
  for (std::size_t path = 0; path < output_.size(); ++path)
    output_[path] = table_.detector_v(static_cast<int>(path), duty_pct.at(path));
}

void Detectors::advance(const std::vector<double>& duty_pct, double seconds)
{
  const double kept = std::exp(-seconds / table_.det_tau_s);
  for (std::size_t path = 0; path < output_.size(); ++path) {
    const double target = table_.detector_v(static_cast<int>(path), duty_pct.at(path));
    output_[path] = target + kept * (output_[path] - target);
  }
}

double Detectors::output(int path) const
{
  if (path < 0 || static_cast<std::size_t>(path) >= output_.size())
    throw Error("no detector " + std::to_string(path) + " on the bus");
  return output_[static_cast<std::size_t>(path)];
}

double pair_ripple_v(double step_v, double tau_s, double half_s, double since_s)
{
  if (!(tau_s > 0) || !(half_s > 0) || !(since_s >= 0) || since_s > half_s || !std::isfinite(step_v))
    throw Error("a pair ripple needs a time constant, a half period and a time within it");
  const double swing = 0.5 * step_v * std::tanh(half_s / (2 * tau_s));
  return 0.5 * step_v - (0.5 * step_v + swing) * std::exp(-since_s / tau_s);
}

int duty_high(double detector_v, bool swap, double offset_v)
{
  return (swap ? -detector_v : detector_v) + offset_v > 0 ? 1 : 0;
}

double line_duty_pct(int ones_rising, int ones_falling, int count, double duty_pct)
{
  if (count <= 0 || count % 2 != 0 || ones_rising < 0 || ones_falling < 0 || 2 * ones_rising > count ||
      2 * ones_falling > count)
    throw Error("a detector window needs an even count of line bits");
  if (2 * ones_rising == count && ones_falling == 0)
    return duty_pct;
  if (2 * ones_falling == count && ones_rising == 0)
    return -duty_pct;
  return 100.0 * (static_cast<double>(ones_rising + ones_falling) / count - 0.5);
}

}  // namespace model
