#include "meas/lane.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <ostream>
#include <utility>

#include "meas/error.hpp"

namespace meas {

namespace {

std::string number_text(double value, const char* format = "%.6g")
{
  char text[40];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string ns_text(double seconds)
{
  return number_text(seconds * 1e9, "%.4f") + " ns";
}

bool compared(const Cycle& cycle, std::size_t index, long latency, std::size_t record_size)
{
  if (!cycle.usable)
    return false;
  long bit = 2 * (static_cast<long>(index) - latency);
  return bit >= 0 && static_cast<std::size_t>(bit) + 1 < record_size;
}

std::string stuck_note(const std::vector<Cycle>& cycles, const LaneSettings& settings)
{
  int seen_even[2] = {0, 0};
  int seen_odd[2] = {0, 0};
  for (const auto& cycle : cycles)
    if (cycle.usable) {
      seen_even[cycle.even] = 1;
      seen_odd[cycle.odd] = 1;
    }
  std::string note;
  if (seen_even[0] + seen_even[1] == 1)
    note += "; " + settings.even + " is stuck at " + std::to_string(seen_even[1]);
  if (seen_odd[0] + seen_odd[1] == 1)
    note += "; " + settings.odd + " is stuck at " + std::to_string(seen_odd[1]);
  return note;
}

double integrate(const std::vector<double>& time, const std::vector<double>& value, const Trace& trace, double from,
                 double to)
{
  double sum = 0;
  double t = from;
  double v = trace.at(from);
  auto next = std::upper_bound(time.begin(), time.end(), from);
  for (; next != time.end() && *next < to; ++next) {
    std::size_t i = static_cast<std::size_t>(next - time.begin());
    sum += 0.5 * (v + value[i]) * (time[i] - t);
    t = time[i];
    v = value[i];
  }
  sum += 0.5 * (v + trace.at(to)) * (to - t);
  return sum;
}

}  // namespace

ClockEdges find_clock_edges(const std::vector<double>& time, const std::vector<double>& clock, double vdd)
{
  // Count an edge only once the clock has left a band of 10 % of vdd around the threshold, then time it at its
  // last threshold crossing, so that ringing or a clock parked near vdd/2 gives no extra edges.
  const double threshold = vdd / 2;
  const double band = 0.1 * vdd;
  enum class Side { unknown, low, high } side = Side::unknown;
  double last_up = 0;
  double last_down = 0;

  ClockEdges edges;
  for (std::size_t i = 0; i < time.size(); ++i) {
    if (i > 0) {
      double before = clock[i - 1];
      double after = clock[i];
      double fraction = (threshold - before) / (after - before);
      if (before < threshold && after >= threshold)
        last_up = time[i - 1] + fraction * (time[i] - time[i - 1]);
      else if (before >= threshold && after < threshold)
        last_down = time[i - 1] + fraction * (time[i] - time[i - 1]);
    }
    if (clock[i] >= threshold + band) {
      if (side == Side::low)
        edges.rising.push_back(last_up);
      side = Side::high;
    } else if (clock[i] <= threshold - band) {
      if (side == Side::high)
        edges.falling.push_back(last_down);
      side = Side::low;
    }
  }
  return edges;
}

std::vector<Cycle> read_decisions(const Waveform& wave, const LaneSettings& settings)
{
  const double threshold = settings.vdd / 2;
  const double ui = 1 / settings.bitrate;
  const ClockEdges edges = find_clock_edges(wave.time, wave.column(settings.clock), settings.vdd);
  if (edges.rising.empty())
    throw Error(settings.clock + " has no rising edge through " + number_text(threshold) + " V in '" + wave.source +
                "'");
  if (edges.rising.size() < 2 || edges.falling.empty())
    throw Error(settings.clock + " has no full cycle in '" + wave.source + "'");

  Trace even(wave, settings.even);
  Trace odd(wave, settings.odd);

  std::vector<Cycle> cycles;
  for (std::size_t k = 0; k + 1 < edges.rising.size(); ++k) {
    Cycle cycle{};
    cycle.rise = edges.rising[k];
    cycle.next_rise = edges.rising[k + 1];
    auto fall = std::upper_bound(edges.falling.begin(), edges.falling.end(), cycle.rise);
    if (fall == edges.falling.end() || *fall >= cycle.next_rise)
      throw Error(settings.clock + " rises twice without falling near " + ns_text(cycle.rise));
    cycle.fall = *fall;

    // Each SR latch is read half a period after its sampler fired, in the middle of its valid time.
    cycle.even = even.at(cycle.fall) > threshold ? 1 : 0;
    cycle.odd = odd.at(cycle.next_rise) > threshold ? 1 : 0;

    cycle.usable = cycle.rise >= settings.skip && cycle.rise - ui >= wave.time.front() &&
                   cycle.fall + ui <= wave.time.back();
    cycles.push_back(cycle);
  }

  std::vector<double> periods;
  for (const auto& cycle : cycles)
    if (cycle.usable)
      periods.push_back(cycle.next_rise - cycle.rise);
  if (!periods.empty()) {
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    double period = periods[periods.size() / 2];
    if (std::fabs(period - 2 * ui) > 0.1 * 2 * ui)
      throw Error(settings.clock + " has a period of " + number_text(period * 1e12) + " ps, not the 2 UI (" +
                  number_text(2 * ui * 1e12) + " ps) of a half-rate clock at " + number_text(settings.bitrate) +
                  " b/s");
  }
  return cycles;
}

Alignment align_record(const std::vector<Cycle>& cycles, const std::vector<int>& record, const LaneSettings& settings)
{
  if (settings.latency_max < settings.latency_min)
    throw Error("latency range is empty");
  if (settings.latency_max - settings.latency_min > max_latency_span)
    throw Error("latency range spans more than " + std::to_string(max_latency_span) +
                " cycles, where a one-bit slip of PRBS7 would align");
  if (std::none_of(cycles.begin(), cycles.end(), [](const Cycle& cycle) { return cycle.usable; }))
    throw Error("no complete clock cycle after --skip-ns with a full eye window inside the waveform");

  const std::size_t size = record.size();
  bool found = false;
  long best_latency = 0;
  long best_errors = 0;
  long best_bits = 0;
  long most_bits = 0;
  for (long latency = settings.latency_min; latency <= settings.latency_max; ++latency) {
    long errors = 0;
    long bits = 0;
    for (std::size_t k = 0; k < cycles.size(); ++k) {
      if (!compared(cycles[k], k, latency, size))
        continue;
      std::size_t bit = static_cast<std::size_t>(2 * (static_cast<long>(k) - latency));
      errors += (cycles[k].even != record[bit]) + (cycles[k].odd != record[bit + 1]);
      bits += 2;
    }
    most_bits = std::max(most_bits, bits);
    if (bits < settings.min_bits)
      continue;
    if (!found || errors * best_bits < best_errors * bits) {
      found = true;
      best_latency = latency;
      best_errors = errors;
      best_bits = bits;
    }
  }

  const std::string range =
      "from " + std::to_string(settings.latency_min) + " to " + std::to_string(settings.latency_max) + " cycles";
  if (!found)
    throw Error("at most " + std::to_string(most_bits) + " bits can be compared at a latency " + range +
                ", fewer than the " + std::to_string(settings.min_bits) + " asked for" + stuck_note(cycles, settings));
  if (4 * best_errors >= best_bits)
    throw Error("no latency " + range + " aligns the decisions with the record; the best, " +
                std::to_string(best_latency) + " cycles, has " + std::to_string(best_errors) + " errors in " +
                std::to_string(best_bits) + " bits" + stuck_note(cycles, settings));

  Alignment alignment;
  alignment.latency = best_latency;
  alignment.bits = best_bits;
  bool first = true;
  int sent_even[2] = {0, 0};
  int sent_odd[2] = {0, 0};
  int got_even[2] = {0, 0};
  int got_odd[2] = {0, 0};
  for (std::size_t k = 0; k < cycles.size(); ++k) {
    if (!compared(cycles[k], k, best_latency, size))
      continue;
    if (first)
      alignment.first = k;
    first = false;
    alignment.last = k;

    long bit = 2 * (static_cast<long>(k) - best_latency);
    const Cycle& cycle = cycles[k];
    sent_even[record[bit]] = got_even[cycle.even] = 1;
    sent_odd[record[bit + 1]] = got_odd[cycle.odd] = 1;
    if (cycle.even != record[bit]) {
      ++alignment.errors_even;
      alignment.error_list.push_back({k, false, cycle.even, bit});
    }
    if (cycle.odd != record[bit + 1]) {
      ++alignment.errors_odd;
      alignment.error_list.push_back({k, true, cycle.odd, bit + 1});
    }
  }
  alignment.errors = alignment.errors_even + alignment.errors_odd;

  // A sampler stuck at one value still matches about three quarters of the bits when the other one works.
  if (sent_even[0] && sent_even[1] && got_even[0] + got_even[1] == 1)
    throw Error(settings.even + " is stuck at " + std::to_string(got_even[1]) + " over every compared cycle");
  if (sent_odd[0] && sent_odd[1] && got_odd[0] + got_odd[1] == 1)
    throw Error(settings.odd + " is stuck at " + std::to_string(got_odd[1]) + " over every compared cycle");
  return alignment;
}

Eye measure_eye(const Trace& signal, const std::vector<double>& edges, const std::vector<int>& labels, double ui,
                double step)
{
  if (edges.size() != labels.size())
    throw Error("eye needs one label for each clock edge");
  if (!(ui > 0) || !(step > 0) || step > ui)
    throw Error("eye needs a positive UI and a grid step no larger than it");

  const long half = static_cast<long>(std::floor(ui / step + 1e-6));
  const std::size_t count = static_cast<std::size_t>(2 * half + 1);
  auto tau = [&](std::size_t i) { return (static_cast<double>(i) - static_cast<double>(half)) * step; };

  // LOWEST ONE, HIGHEST ZERO
  const double infinity = std::numeric_limits<double>::infinity();
  std::vector<double> lowest_one(count, infinity);
  std::vector<double> highest_zero(count, -infinity);
  std::size_t ones = 0;
  for (std::size_t w = 0; w < edges.size(); ++w) {
    if (labels[w])
      ++ones;
    for (std::size_t i = 0; i < count; ++i) {
      double v = signal.at(edges[w] + tau(i));
      if (labels[w])
        lowest_one[i] = std::min(lowest_one[i], v);
      else
        highest_zero[i] = std::max(highest_zero[i], v);
    }
  }
  if (ones == 0 || ones == edges.size())
    throw Error("eye of " + signal.name() + " needs sampled ones and zeros");

  // WIDEST OPENING
  auto open = [&](std::size_t i) { return lowest_one[i] > 0 && highest_zero[i] < 0; };
  std::size_t best = count;
  std::size_t largest = 0;
  for (std::size_t i = 0; i < count; ++i) {
    double opening = lowest_one[i] - highest_zero[i];
    if (opening > lowest_one[largest] - highest_zero[largest])
      largest = i;
    if (open(i) && (best == count || opening > lowest_one[best] - highest_zero[best]))
      best = i;
  }

  Eye eye;
  if (best == count) {
    // An eye clear of zero but shifted off it still fails the sampler, so its height is not reported as positive.
    eye.height = std::min(lowest_one[largest] - highest_zero[largest], 0.0);
    eye.center = tau(largest);
    return eye;
  }

  // RUN AROUND IT
  std::size_t left = best;
  while (left > 0 && open(left - 1))
    --left;
  std::size_t right = best;
  while (right + 1 < count && open(right + 1))
    ++right;

  auto boundary = [&](std::size_t closed, std::size_t inside) {
    double fraction = 0;
    if (!(lowest_one[closed] > 0))
      fraction = std::max(fraction, -lowest_one[closed] / (lowest_one[inside] - lowest_one[closed]));
    if (!(highest_zero[closed] < 0))
      fraction = std::max(fraction, highest_zero[closed] / (highest_zero[closed] - highest_zero[inside]));
    return tau(closed) + fraction * (tau(inside) - tau(closed));
  };
  double start = left > 0 ? boundary(left - 1, left) : tau(0);
  double stop = right + 1 < count ? boundary(right + 1, right) : tau(count - 1);
  eye.width = (stop - start) / ui;
  eye.center = 0.5 * (start + stop);

  eye.height = height_at(signal, edges, labels, eye.center);
  return eye;
}

double height_at(const Trace& signal, const std::vector<double>& edges, const std::vector<int>& labels, double offset)
{
  if (edges.size() != labels.size())
    throw Error("eye needs one label for each clock edge");
  const double infinity = std::numeric_limits<double>::infinity();
  double low = infinity;
  double high = -infinity;
  for (std::size_t w = 0; w < edges.size(); ++w) {
    double v = signal.at(edges[w] + offset);
    if (labels[w])
      low = std::min(low, v);
    else
      high = std::max(high, v);
  }
  if (low == infinity || high == -infinity)
    throw Error("eye of " + signal.name() + " needs sampled ones and zeros");
  return low - high;
}

Eye worse_eye(const Eye& even, const Eye& odd)
{
  bool odd_narrower = odd.width < even.width || (odd.width == even.width && odd.height < even.height);
  Eye worst;
  worst.height = std::min(even.height, odd.height);
  worst.width = std::min(even.width, odd.width);
  worst.center = odd_narrower ? odd.center : even.center;
  return worst;
}

double crossing_phase(const std::vector<double>& time, const std::vector<double>& value, double ui, double from)
{
  if (!(ui > 0) || time.size() != value.size())
    throw Error("crossing phase needs a positive UI and one value for each time");

  // CIRCULAR MEAN OF THE CROSSINGS
  const double pi = 3.14159265358979323846;
  double sum_cos = 0;
  double sum_sin = 0;
  long crossings = 0;
  for (std::size_t i = 1; i < time.size(); ++i) {
    if (time[i - 1] < from || (value[i - 1] < 0) == (value[i] < 0))
      continue;
    double t = time[i - 1] + value[i - 1] / (value[i - 1] - value[i]) * (time[i] - time[i - 1]);
    double angle = 2 * pi * std::fmod(t, ui) / ui;
    sum_cos += std::cos(angle);
    sum_sin += std::sin(angle);
    ++crossings;
  }
  if (crossings < 4)
    throw Error("fewer than four zero crossings to time");
  if (std::hypot(sum_cos, sum_sin) < 0.5 * static_cast<double>(crossings))
    throw Error("zero crossings are spread over the whole UI, so they have no mean instant");
  double phase = std::atan2(sum_sin, sum_cos) / (2 * pi) * ui;
  return phase < 0 ? phase + ui : phase;
}

double phase_offset(double phase, double reference, double ui)
{
  double offset = std::fmod(phase - reference, ui);
  if (offset < -ui / 2)
    offset += ui;
  if (offset >= ui / 2)
    offset -= ui;
  return offset;
}

double mean_supply_current(const Waveform& wave, const std::vector<std::string>& names, double from, double to)
{
  if (names.empty())
    throw Error("energy needs at least one supply-current column");
  if (!(to > from))
    throw Error("energy interval is empty");
  double total = 0;
  for (const auto& name : names) {
    Trace trace(wave, name);
    total += std::fabs(integrate(wave.time, wave.column(name), trace, from, to) / (to - from));
  }
  return total;
}

TimeIntervalError time_interval_error(const std::vector<double>& cycles, const std::vector<double>& edges)
{
  if (cycles.size() != edges.size())
    throw Error("time interval error needs one cycle number for each edge");
  if (edges.size() < 3)
    throw Error("time interval error needs at least three edges, not " + std::to_string(edges.size()));
  for (std::size_t i = 0; i < edges.size(); ++i) {
    if (!std::isfinite(cycles[i]) || !std::isfinite(edges[i]))
      throw Error("time interval error needs finite cycle numbers and edge instants");
    if (i > 0 && !(cycles[i] > cycles[i - 1] && edges[i] > edges[i - 1]))
      throw Error("time interval error needs edges that rise in cycle and in time near " + ns_text(edges[i]));
  }

  // STRAIGHT-LINE FIT
  // The sums are taken about the means, because the instants are tens of nanoseconds against residuals of picoseconds.
  const double count = static_cast<double>(edges.size());
  double cycle_mean = 0;
  double edge_mean = 0;
  for (std::size_t i = 0; i < edges.size(); ++i) {
    cycle_mean += cycles[i] / count;
    edge_mean += edges[i] / count;
  }
  double cycle_squares = 0;
  double products = 0;
  for (std::size_t i = 0; i < edges.size(); ++i) {
    cycle_squares += (cycles[i] - cycle_mean) * (cycles[i] - cycle_mean);
    products += (cycles[i] - cycle_mean) * (edges[i] - edge_mean);
  }
  const double period = products / cycle_squares;

  // RESIDUALS
  double lowest = std::numeric_limits<double>::infinity();
  double highest = -lowest;
  double squares = 0;
  for (std::size_t i = 0; i < edges.size(); ++i) {
    double residual = edges[i] - edge_mean - period * (cycles[i] - cycle_mean);
    lowest = std::min(lowest, residual);
    highest = std::max(highest, residual);
    squares += residual * residual;
  }
  TimeIntervalError error;
  error.peak_to_peak = highest - lowest;
  error.rms = std::sqrt(squares / count);
  return error;
}

LaneResult measure_lane(const Waveform& wave, const std::vector<int>& record, const LaneSettings& settings)
{
  if (!(settings.vdd > 0) || !(settings.bitrate > 0))
    throw Error("vdd and bit rate must be positive");

  LaneResult result;
  const std::vector<Cycle> cycles = read_decisions(wave, settings);
  result.alignment = align_record(cycles, record, settings);
  const Alignment& alignment = result.alignment;

  // EYES
  std::vector<double> even_edges;
  std::vector<double> odd_edges;
  std::vector<int> even_labels;
  std::vector<int> odd_labels;
  std::vector<double> compared_cycles;
  for (std::size_t k = alignment.first; k <= alignment.last; ++k) {
    if (!compared(cycles[k], k, alignment.latency, record.size()))
      continue;
    std::size_t bit = static_cast<std::size_t>(2 * (static_cast<long>(k) - alignment.latency));
    compared_cycles.push_back(static_cast<double>(k));
    even_edges.push_back(cycles[k].rise);
    even_labels.push_back(record[bit]);
    odd_edges.push_back(cycles[k].fall);
    odd_labels.push_back(record[bit + 1]);
  }
  const double ui = 1 / settings.bitrate;
  Trace vdiff(wave, settings.vdiff);
  result.even = measure_eye(vdiff, even_edges, even_labels, ui);
  result.odd = measure_eye(vdiff, odd_edges, odd_labels, ui);
  result.worst = worse_eye(result.even, result.odd);

  // CLOCK'S TIME INTERVAL ERROR
  result.clock_tie = time_interval_error(compared_cycles, even_edges);

  // SAMPLER'S OWN INSTANT
  if (settings.at_instant) {
    if (!(std::fabs(settings.instant) < ui))
      throw Error("the sampler's instant must lie within one UI of the clock edge");
    result.has_instant = true;
    result.instant_height = std::min(height_at(vdiff, even_edges, even_labels, settings.instant),
                                     height_at(vdiff, odd_edges, odd_labels, settings.instant));
  }

  // AGGRESSOR CROSSINGS AGAINST THE DQ'S
  if (!settings.aggressors.empty() || !settings.aggressor_phases.empty()) {
    const double from = cycles[alignment.first].rise;
    const double reference = crossing_phase(wave.time, wave.column(settings.vdiff), ui, from);
    result.has_aggressors = true;
    std::vector<double> phases = settings.aggressor_phases;
    for (const auto& name : settings.aggressors)
      phases.push_back(crossing_phase(wave.time, wave.column(name), ui, from));
    for (double phase : phases) {
      double offset = phase_offset(phase, reference, ui);
      if (std::fabs(offset) > std::fabs(result.aggressor_offset))
        result.aggressor_offset = offset;
    }
  }

  // ENERGY
  if (!settings.currents.empty()) {
    result.has_energy = true;
    result.current =
        mean_supply_current(wave, settings.currents, cycles[alignment.first].rise, cycles[alignment.last].next_rise);
    result.energy = settings.vdd * result.current / settings.bitrate;
  }
  return result;
}

void print_lane_figures(const LaneResult& result, std::ostream& out)
{
  auto figure = [&](const char* name, double value, const char* format) {
    out << name << " = " << number_text(value, format) << "\n";
  };
  const Alignment& alignment = result.alignment;
  out << "prbs_errors = " << alignment.errors << "\n";
  out << "bits_checked = " << alignment.bits << "\n";
  out << "latency_cycles = " << alignment.latency << "\n";
  out << "prbs_errors_even = " << alignment.errors_even << "\n";
  out << "prbs_errors_odd = " << alignment.errors_odd << "\n";

  const std::pair<const char*, const Eye*> eyes[] = {{"", &result.worst}, {"_even", &result.even}, {"_odd", &result.odd}};
  for (const auto& [suffix, eye] : eyes) {
    figure(("eye_height" + std::string(suffix) + "_mv").c_str(), eye->height * 1e3, "%.2f");
    figure(("eye_width" + std::string(suffix) + "_ui").c_str(), eye->width, "%.4f");
    figure(("eye_center" + std::string(suffix) + "_ps").c_str(), eye->center * 1e12, "%.2f");
  }

  figure("clock_tie_pp_ps", result.clock_tie.peak_to_peak * 1e12, "%.2f");
  figure("clock_tie_rms_ps", result.clock_tie.rms * 1e12, "%.2f");

  if (result.has_instant)
    figure("eye_height_sampler_mv", result.instant_height * 1e3, "%.2f");
  if (result.has_aggressors)
    figure("aggressor_offset_ps", result.aggressor_offset * 1e12, "%.2f");
  if (result.has_energy) {
    figure("supply_current_ma", result.current * 1e3, "%.4f");
    figure("energy_pj_per_bit", result.energy * 1e12, "%.4f");
  }
}

}  // namespace meas
