#include "meas/block_table.hpp"
#include "meas/bits.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <ostream>
#include <sstream>

#include "meas/bits.hpp"
#include "meas/error.hpp"
#include "meas/options.hpp"
#include "meas/pwl.hpp"

namespace meas {

namespace {

std::string number_text(double value)
{
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string ps_text(double seconds)
{
  char text[40];
  std::snprintf(text, sizeof text, "%.1f ps", seconds * 1e12);
  return text;
}

bool read_number(const std::string& text, double& value)
{
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  value = std::strtod(begin, &end);
  return !text.empty() && end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

bool is_comment_or_blank(const std::string& line)
{
  for (char c : line) {
    if (c == '#')
      return true;
    if (!std::isspace(static_cast<unsigned char>(c)))
      return false;
  }
  return true;
}

// Signal on a uniform grid by linear interpolation of the simulator's own time points
std::vector<double> resample(const Trace& trace, double start, double grid, std::size_t count)
{
  std::vector<double> values(count);
  for (std::size_t i = 0; i < count; ++i)
    values[i] = trace.at(start + grid * static_cast<double>(i));
  return values;
}

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b)
{
  std::vector<double> out(a.size());
  for (std::size_t i = 0; i < a.size(); ++i)
    out[i] = a[i] - b[i];
  return out;
}

double mean(const std::vector<double>& values)
{
  double sum = 0;
  for (double v : values)
    sum += v;
  return sum / static_cast<double>(values.size());
}

// Mean of times taken modulo period, unwrapped about the first so that values near 0 and near
// period average to a point near the wrap and not to period/2.
double circular_mean(const std::vector<double>& values, double period, double& spread)
{
  double reference = values.front();
  std::vector<double> unwrapped;
  for (double v : values) {
    double shift = std::round((v - reference) / period);
    unwrapped.push_back(v - shift * period);
  }
  double centre = mean(unwrapped);
  spread = 0;
  for (double v : unwrapped)
    spread = std::max(spread, std::fabs(v - centre));
  double folded = std::fmod(centre, period);
  if (folded < 0)
    folded += period;
  if (folded >= period)
    folded = 0;
  return folded;
}

std::vector<double> differential(const Waveform& wave, const std::string& p, const std::string& n)
{
  return difference(wave.column(p), wave.column(n));
}

// Time where a settled step first reaches half way
double half_way(const std::vector<double>& change, double grid, double final, const std::string& what)
{
  if (!(std::fabs(final) > 0))
    throw Error(what + " does not move");
  double half = final / 2;
  for (std::size_t i = 1; i < change.size(); ++i) {
    double a = change[i - 1] - half;
    double b = change[i] - half;
    if ((final > 0 && a < 0 && b >= 0) || (final < 0 && a > 0 && b <= 0))
      return grid * (static_cast<double>(i - 1) + a / (a - b));
  }
  throw Error(what + " never reaches half its settled change");
}

}  // namespace

// TABLES AND KEY FILES

std::vector<double> Table::column(const std::string& name) const
{
  for (std::size_t c = 0; c < columns.size(); ++c)
    if (columns[c] == name) {
      std::vector<double> values;
      for (const auto& row : rows)
        values.push_back(row[c]);
      return values;
    }
  throw Error("table has no column '" + name + "'");
}

std::string table_text(const Table& table, const std::vector<std::string>& comments)
{
  if (table.columns.empty() || table.rows.empty())
    throw Error("refusing to write an empty table");
  std::string text;
  for (const auto& comment : comments)
    text += "# " + comment + "\n";
  for (std::size_t c = 0; c < table.columns.size(); ++c)
    text += (c ? " " : "") + table.columns[c];
  text += "\n";
  for (const auto& row : table.rows) {
    if (row.size() != table.columns.size())
      throw Error("table row has " + std::to_string(row.size()) + " values for " +
                  std::to_string(table.columns.size()) + " columns");
    for (std::size_t c = 0; c < row.size(); ++c) {
      if (!std::isfinite(row[c]))
        throw Error("table column '" + table.columns[c] + "' holds a value that is not a number");
      text += (c ? " " : "") + number_text(row[c]);
    }
    text += "\n";
  }
  return text;
}

std::string keys_text(const std::vector<Key>& keys, const std::vector<std::string>& comments)
{
  std::string text;
  for (const auto& comment : comments)
    text += "# " + comment + "\n";
  for (const auto& key : keys) {
    if (!std::isfinite(key.value))
      throw Error("key '" + key.name + "' is not a number");
    text += key.name + " = " + number_text(key.value) + "\n";
  }
  return text;
}

void write_file(const std::string& path, const std::string& text)
{
  std::ofstream file(path);
  if (!file)
    throw Error("cannot write '" + path + "'");
  file << text;
  file.close();
  if (!file)
    throw Error("writing '" + path + "' failed");
}

Table read_table(const std::string& path, const std::vector<std::string>& columns)
{
  std::ifstream file(path);
  if (!file)
    throw Error("cannot open table '" + path + "'");

  std::string line;
  std::size_t number = 0;
  std::vector<std::string> header;
  while (header.empty() && std::getline(file, line)) {
    ++number;
    if (!is_comment_or_blank(line))
      header = split_words(line);
  }
  if (header.empty())
    throw Error("table '" + path + "' has no header line");

  std::vector<std::size_t> wanted;
  for (const auto& name : columns) {
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end())
      throw Error("table '" + path + "' line " + std::to_string(number) + ": no column '" + name + "'");
    wanted.push_back(static_cast<std::size_t>(found - header.begin()));
  }

  Table table;
  table.columns = columns;
  double previous = 0;
  while (std::getline(file, line)) {
    ++number;
    if (is_comment_or_blank(line))
      continue;
    const std::string where = "table '" + path + "' line " + std::to_string(number) + ": ";
    std::vector<std::string> words = split_words(line);
    if (words.size() != header.size())
      throw Error(where + std::to_string(words.size()) + " values where the header names " +
                  std::to_string(header.size()));
    std::vector<double> all(words.size());
    for (std::size_t i = 0; i < words.size(); ++i)
      if (!read_number(words[i], all[i]))
        throw Error(where + "'" + words[i] + "' is not a number");
    if (!table.rows.empty() && !(all.front() > previous))
      throw Error(where + "'" + header.front() + "' does not increase");
    previous = all.front();
    std::vector<double> row;
    for (std::size_t i : wanted)
      row.push_back(all[i]);
    table.rows.push_back(row);
  }
  if (table.rows.empty())
    throw Error("table '" + path + "' holds no rows");
  return table;
}

std::map<std::string, double> read_keys(const std::string& path, const std::vector<std::string>& names)
{
  std::ifstream file(path);
  if (!file)
    throw Error("cannot open key file '" + path + "'");

  std::map<std::string, double> keys;
  std::string line;
  std::size_t number = 0;
  while (std::getline(file, line)) {
    ++number;
    if (is_comment_or_blank(line))
      continue;
    const std::string where = "key file '" + path + "' line " + std::to_string(number) + ": ";
    std::vector<std::string> words = split_words(line);
    double value = 0;
    if (words.size() != 3 || words[1] != "=")
      throw Error(where + "not of the form 'name = number'");
    if (!read_number(words[2], value))
      throw Error(where + "'" + words[2] + "' is not a number");
    if (!keys.emplace(words[0], value).second)
      throw Error(where + "'" + words[0] + "' is given twice");
  }
  for (const auto& name : names)
    if (keys.count(name) == 0)
      throw Error("key file '" + path + "' has no '" + name + "'");
  return keys;
}

// CROSSINGS

std::vector<Crossing> find_crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     double band)
{
  std::vector<Crossing> found;
  if (time.size() != value.size() || time.size() < 2)
    return found;

  int state = 0;
  if (value.front() > level + band)
    state = 1;
  else if (value.front() < level - band)
    state = -1;
  double last_up = time.front();
  double last_down = time.front();
  for (std::size_t i = 1; i < time.size(); ++i) {
    double a = value[i - 1] - level;
    double b = value[i] - level;
    if (a < 0 && b >= 0)
      last_up = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
    if (a >= 0 && b < 0)
      last_down = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
    if (value[i] > level + band || (band == 0 && b >= 0)) {
      if (state == -1)
        found.push_back({last_up, 1});
      state = 1;
    } else if (value[i] < level - band || (band == 0 && b < 0)) {
      if (state == 1)
        found.push_back({last_down, -1});
      state = -1;
    }
  }
  return found;
}

// LEGS

Table leg_table(const Waveform& sweep)
{
  const auto& supply = sweep.column("v(vs)");
  const auto& pad_up = sweep.column("v(pad_up)");
  const auto& pad_down = sweep.column("v(pad_down)");
  const auto& current_up = sweep.column("i(vpad_up)");
  const auto& current_down = sweep.column("i(vpad_down)");

  if (sweep.time.size() != 64)
    throw Error("leg sweep '" + sweep.source + "' holds " + std::to_string(sweep.time.size()) +
                " codes, not 64");

  Table table;
  table.columns = {"code", "pu_ohm", "pd_ohm"};
  for (std::size_t k = 0; k < 64; ++k) {
    if (std::fabs(sweep.time[k] - static_cast<double>(k)) > 1e-6)
      throw Error("leg sweep '" + sweep.source + "' row " + std::to_string(k + 1) + " is at code " +
                  number_text(sweep.time[k]) + ", not " + std::to_string(k));
    // The pull-up drives current into its pad source, the pull-down draws it out.
    if (!(current_up[k] > 0) || !(current_down[k] < 0))
      throw Error("leg sweep '" + sweep.source + "' code " + std::to_string(k) +
                  ": a pad current flows the wrong way (pull-up " + number_text(current_up[k]) +
                  " A, pull-down " + number_text(current_down[k]) + " A)");
    double up = (supply[k] - pad_up[k]) / current_up[k];
    double down = pad_down[k] / -current_down[k];
    if (!(up > 0) || !(down > 0))
      throw Error("leg sweep '" + sweep.source + "' code " + std::to_string(k) + ": no positive resistance");
    table.rows.push_back({static_cast<double>(k), up, down});
  }
  return table;
}

// EDGES

std::vector<PatternStep> pattern_steps(const std::vector<int>& bits)
{
  if (bits.empty())
    throw Error("the step pattern is empty");
  if (bits.front() != 0)
    throw Error("the step pattern must start at 0");

  std::vector<PatternStep> steps;
  for (std::size_t n = 1; n < bits.size(); ++n)
    if (bits[n] != bits[n - 1])
      steps.push_back({n, bits[n] ? 1 : -1});

  // Up, down, up, down, with one step of each direction on an even and on an odd bit.
  if (steps.size() != 4)
    throw Error("the step pattern has " + std::to_string(steps.size()) + " steps, not 4");
  if (steps[0].bit % 2 == steps[2].bit % 2)
    throw Error("the two rising steps of the pattern are on bits of the same parity");
  if (steps[1].bit % 2 == steps[3].bit % 2)
    throw Error("the two falling steps of the pattern are on bits of the same parity");
  return steps;
}

std::string pair_offset_name(int offset)
{
  if (offset < 0)
    return "m" + std::to_string(-offset);
  if (offset > 0)
    return "p" + std::to_string(offset);
  return "0";
}

EdgeResult measure_edges(const Waveform& wave, const std::vector<int>& bits, const EdgeSettings& settings)
{
  if (!(settings.vdd > 0) || !(settings.ui > 0) || !(settings.grid > 0) || !(settings.span > settings.grid))
    throw Error("edge settings need a positive vdd, UI, grid and span");
  if (settings.pairs < 1 || settings.own < 1 || settings.own > settings.pairs)
    throw Error("the driven pair must be one of the ladder's pairs");

  const std::vector<PatternStep> pattern = pattern_steps(bits);
  const double half = settings.vdd / 2;
  const double band = settings.vdd / 10;

  // CK1G SOURCE EDGES AND THEIR BUFFERED COPIES
  std::vector<Crossing> source = find_crossings(wave.time, wave.column(settings.source), half, band);
  std::vector<Crossing> clock = find_crossings(wave.time, wave.column(settings.clock), half, band);
  if (source.size() < 2 || clock.size() < 2)
    throw Error("ck1g does not switch in '" + wave.source + "'");

  // MUX INPUTS: ONE CROSSING EACH A STEP, EXCEPT IN THE START-UP
  std::vector<std::vector<Crossing>> inputs;
  for (const auto& name : settings.inputs) {
    std::vector<Crossing> all = find_crossings(wave.time, wave.column(name), half, band);
    std::vector<Crossing> kept;
    for (const auto& c : all)
      if (c.time >= settings.quiet_after)
        kept.push_back(c);
    if (kept.size() != pattern.size())
      throw Error(name + " switches " + std::to_string(kept.size()) + " times after " +
                  number_text(settings.quiet_after) + " s, where the pattern has " + std::to_string(pattern.size()) +
                  " steps");
    for (std::size_t i = 0; i < kept.size(); ++i)
      if (kept[i].direction != pattern[i].direction)
        throw Error(name + " moves the wrong way at step " + std::to_string(i + 1) + " of the pattern");
    inputs.push_back(kept);
  }

  EdgeResult result;
  std::vector<double> launches;
  for (std::size_t i = 0; i < pattern.size(); ++i) {
    // The input that carries the bit changes first, in the half before the ck1g edge that selects it.
    double change = inputs.front()[i].time;
    for (const auto& input : inputs)
      change = std::min(change, input[i].time);

    auto selecting = std::find_if(clock.begin(), clock.end(), [&](const Crossing& c) { return c.time > change; });
    if (selecting == clock.end())
      throw Error("no ck1g edge follows the mux input change of step " + std::to_string(i + 1));

    const Crossing* origin = nullptr;
    for (const auto& s : source)
      if (s.direction == selecting->direction && s.time < selecting->time)
        origin = &s;
    if (origin == nullptr || selecting->time - origin->time >= settings.ui)
      throw Error("the ck1g edge at " + number_text(selecting->time) + " s has no source edge within one UI before it");

    EdgeStep step;
    step.bit = pattern[i].bit;
    step.direction = pattern[i].direction;
    step.source_direction = origin->direction;
    step.source_edge = origin->time - settings.ramp / 2;
    step.far_cross = 0;
    step.window = 0;
    result.steps.push_back(step);
    launches.push_back(step.source_edge - settings.ui * static_cast<double>(step.bit));
  }

  // LAUNCH OF BIT 0
  result.launch = launches.front();
  for (double launch : launches)
    if (std::fabs(launch - result.launch) > settings.grid)
      throw Error("the pattern's steps give different launch times for bit 0 (" + number_text(result.launch) +
                  " and " + number_text(launch) + " s)");
  double slots = result.launch / settings.ui;
  if (std::fabs(slots - std::round(slots)) * settings.ui > settings.grid)
    throw Error("launch of bit 0 at " + number_text(result.launch) + " s is not on a ck1g edge");
  result.launch = std::round(slots) * settings.ui;
  for (auto& step : result.steps)
    step.source_edge = result.launch + settings.ui * static_cast<double>(step.bit);

  const EdgeStep* rise_even = nullptr;
  const EdgeStep* rise_odd = nullptr;
  const EdgeStep* fall_even = nullptr;
  const EdgeStep* fall_odd = nullptr;
  for (const auto& step : result.steps) {
    const EdgeStep** slot = step.direction > 0 ? (step.source_direction > 0 ? &rise_even : &rise_odd)
                                               : (step.source_direction > 0 ? &fall_even : &fall_odd);
    *slot = &step;
  }
  if (!rise_even || !rise_odd || !fall_even || !fall_odd)
    throw Error("the steps do not cover both directions on both ck1g edges");

  // FAR-END DIFFERENTIALS
  if (settings.segments < 1 || settings.segments > 16)
    throw Error("the segments stepping together must number 1 to 16");
  std::vector<std::vector<double>> far;
  for (int k = 1; k <= settings.pairs; ++k) {
    far.push_back(differential(wave, "far_" + std::to_string(k) + "p", "far_" + std::to_string(k) + "n"));
    for (double& v : far.back())
      v /= settings.segments;
  }
  const std::size_t own = static_cast<std::size_t>(settings.own - 1);
  const std::size_t count = static_cast<std::size_t>(std::llround(settings.span / settings.grid)) + 1;

  // The own far end must sit still before the first step, or start-up leaks into the table.
  {
    Waveform single;
    single.source = wave.source;
    single.time = wave.time;
    single.names = {"own"};
    single.columns = {far[own]};
    Trace trace(single, "own");
    double first = result.steps.front().source_edge;
    if (first - 2e-9 < trace.start())
      throw Error("the first step leaves under 2 ns of settled far end before it");
    result.lead_drift = std::fabs(trace.at(first) - trace.at(first - 2e-9));
    if (result.lead_drift > settings.settle_tolerance)
      throw Error("the own far end moves " + number_text(result.lead_drift * 1e3) +
                  " mV in the 2 ns before the first step; start-up has not settled");
  }

  // STEP RESPONSES ON THE GRID
  // A window shorter than the span is held at its last value, which is allowed only once the
  // far end has settled to the tolerance over the 2 ns before the hold.
  std::vector<std::vector<std::vector<double>>> columns(result.steps.size());
  for (std::size_t i = 0; i < result.steps.size(); ++i) {
    EdgeStep& step = result.steps[i];
    // Only the next step may cut a window short: the run itself must reach the end of the last.
    double stop = wave.time.back();
    if (i + 1 < result.steps.size())
      stop = std::min(stop, result.steps[i + 1].source_edge);
    else if (stop < step.source_edge + settings.span)
      throw Error("'" + wave.source + "' ends " + ps_text(step.source_edge + settings.span - stop) +
                  " before the span after the last step");
    step.window = std::min(settings.span, stop - step.source_edge);
    if (step.window < 4e-9)
      throw Error("step " + std::to_string(i + 1) + " has only " + ps_text(step.window) + " of far end after it");
    std::size_t measured = static_cast<std::size_t>(std::floor(step.window / settings.grid + 1e-9)) + 1;
    measured = std::min(measured, count);

    for (std::size_t k = 0; k < far.size(); ++k) {
      Waveform single;
      single.source = wave.source;
      single.time = wave.time;
      single.names = {"far"};
      single.columns = {far[k]};
      Trace trace(single, "far");
      double before = trace.at(step.source_edge);
      std::vector<double> change = resample(trace, step.source_edge, settings.grid, measured);
      for (double& v : change)
        v -= before;

      std::size_t back = static_cast<std::size_t>(std::llround(2e-9 / settings.grid));
      double drift = std::fabs(change.back() - change[change.size() - 1 - std::min(back, change.size() - 1)]);
      if (measured < count && drift > settings.settle_tolerance)
        throw Error("step " + std::to_string(i + 1) + " on pair " + std::to_string(k + 1) + " still moves " +
                    number_text(drift * 1e3) + " mV at the end of its " + ps_text(step.window) + " window");
      result.tail_drift = std::max(result.tail_drift, drift);
      change.resize(count, change.back());
      columns[i].push_back(change);
    }

    const auto& own_change = columns[i][own];
    double final = own_change.back();
    if (final * step.direction <= 0)
      throw Error("the own far end moves the wrong way at step " + std::to_string(i + 1) + " (bit " +
                  std::to_string(step.bit) + "): swapped p and n, or the wrong pair");
    step.far_cross = half_way(own_change, settings.grid, final, "the own far end at step " + std::to_string(i + 1));
  }

  // TABLE
  Table& table = result.table;
  table.columns.push_back("time_s");
  std::vector<std::pair<std::size_t, std::size_t>> sources;
  const EdgeStep* order[] = {rise_even, fall_even, rise_odd, fall_odd};
  const char* labels[] = {"rise_even_", "fall_even_", "rise_odd_", "fall_odd_"};
  for (int k = 1; k <= settings.pairs; ++k)
    for (int j = 0; j < 4; ++j) {
      table.columns.push_back(labels[j] + pair_offset_name(k - settings.own));
      sources.push_back({static_cast<std::size_t>(order[j] - result.steps.data()), static_cast<std::size_t>(k - 1)});
    }
  for (std::size_t r = 0; r < count; ++r) {
    std::vector<double> row{settings.grid * static_cast<double>(r)};
    for (const auto& s : sources)
      row.push_back(columns[s.first][s.second][r]);
    table.rows.push_back(row);
  }

  // KEY FIGURES
  const std::size_t last = count - 1;
  result.level_per_segment = (columns[rise_even - result.steps.data()][own][last] +
                              columns[rise_odd - result.steps.data()][own][last]) / 4;
  result.fall_level = -(columns[fall_even - result.steps.data()][own][last] +
                        columns[fall_odd - result.steps.data()][own][last]) / 4;
  double sum = 0;
  for (const auto& step : result.steps)
    sum += step.far_cross;
  result.far_cross = sum / static_cast<double>(result.steps.size());
  return result;
}

// CLOCK

ClockResult measure_clock(const Waveform& wave, const ClockSettings& settings)
{
  if (!(settings.vdd > 0) || !(settings.period > 0))
    throw Error("clock settings need a positive vdd and period");
  const double half = settings.vdd / 2;
  const double band = settings.vdd / 10;

  std::vector<Crossing> source = find_crossings(wave.time, wave.column(settings.source), half, band);
  auto first = std::find_if(source.begin(), source.end(), [](const Crossing& c) { return c.direction > 0; });
  if (first == source.end())
    throw Error("the forwarded-clock source never rises in '" + wave.source + "'");
  const double origin = first->time - settings.ramp / 2;
  if (std::fabs(std::remainder(origin, settings.period)) > 1e-12 * 1.5)
    throw Error("the forwarded-clock source rises at " + number_text(origin) + " s, not at phase code 0");

  auto folded = [&](const std::string& name, int direction, double& spread, std::size_t& cycles) {
    std::vector<double> times;
    for (const auto& c : find_crossings(wave.time, wave.column(name), half, band))
      if (c.direction == direction && c.time >= settings.from)
        times.push_back(c.time - origin);
    if (times.size() < 4)
      throw Error(name + " crosses vdd/2 " + std::to_string(times.size()) + " times that way after " +
                  number_text(settings.from) + " s, fewer than 4");
    cycles = std::min(cycles, times.size());
    double s = 0;
    double value = circular_mean(times, settings.period, s);
    spread = std::max(spread, s);
    return value;
  };

  ClockResult result;
  result.cycles = static_cast<std::size_t>(-1);
  result.clk_rise = folded(settings.clk, 1, result.spread, result.cycles);
  result.clk_fall = folded(settings.clk, -1, result.spread, result.cycles);
  result.clkb_rise = folded(settings.clkb, 1, result.spread, result.cycles);

  // FAR-END DIFFERENTIAL CLOCK
  std::vector<double> far = differential(wave, settings.far_p, settings.far_n);
  double high = -1e9;
  double low = 1e9;
  for (std::size_t i = 0; i < far.size(); ++i)
    if (wave.time[i] >= settings.from) {
      high = std::max(high, far[i]);
      low = std::min(low, far[i]);
    }
  if (!(high > low))
    throw Error("the far-end clock is flat after " + number_text(settings.from) + " s");
  result.amplitude = (high - low) / 2;

  Waveform single;
  single.source = wave.source;
  single.time = wave.time;
  single.names = {"far"};
  single.columns = {far};
  Trace trace(single, "far");
  std::vector<double> slopes;
  const double reach = 5e-12;
  for (const auto& c : find_crossings(wave.time, far, 0, result.amplitude / 5))
    if (c.time >= settings.from && c.time - reach >= trace.start() && c.time + reach <= trace.end())
      slopes.push_back(std::fabs(trace.at(c.time + reach) - trace.at(c.time - reach)) / (2 * reach));
  if (slopes.size() < 4)
    throw Error("the far-end clock crosses zero fewer than 4 times after " + number_text(settings.from) + " s");
  result.slope = mean(slopes);

  // FAR-END CROSSINGS
  // The model times the far end's crosstalk from these; a data step's half-way point comes later on a
  // lossy line than a clock pattern's crossings do.
  for (int direction : {1, -1}) {
    std::vector<double> times;
    for (const auto& c : find_crossings(wave.time, far, 0, result.amplitude / 5))
      if (c.direction == direction && c.time >= settings.from)
        times.push_back(c.time - origin);
    if (times.size() < 4)
      throw Error("the far-end clock crosses zero " + std::to_string(times.size()) + " times that way after " +
                  number_text(settings.from) + " s, fewer than 4");
    double s = 0;
    (direction > 0 ? result.far_rise : result.far_fall) = circular_mean(times, settings.period, s);
    result.spread = std::max(result.spread, s);
  }
  return result;
}

// SAMPLER

SamplerFlip sampler_flip(const Waveform& wave, const std::string& reference, const SamplerSettings& settings)
{
  if (!(settings.vdd > 0) || !(settings.period > 0))
    throw Error("sampler settings need a positive vdd and period");
  const double half = settings.vdd / 2;
  const double band = settings.vdd / 10;

  auto mid_crossings = [&](const std::vector<double>& values, const std::string& what) {
    double high = *std::max_element(values.begin(), values.end());
    double low = *std::min_element(values.begin(), values.end());
    if (!(high - low > 1e-3))
      throw Error(what + " in '" + wave.source + "' does not switch");
    return find_crossings(wave.time, values, (high + low) / 2, (high - low) / 4);
  };
  std::vector<Crossing> steps = mid_crossings(differential(wave, settings.inp, settings.inn), "the sampler input");
  std::vector<Crossing> references = mid_crossings(wave.column(reference), reference);
  std::vector<Crossing> edges = find_crossings(wave.time, wave.column(settings.clk), half, band);
  std::vector<Crossing> falls_p = find_crossings(wave.time, wave.column(settings.outp), half, band);
  std::vector<Crossing> falls_n = find_crossings(wave.time, wave.column(settings.outn), half, band);

  auto first_fall = [&](const std::vector<Crossing>& list, double from, double to) {
    for (const auto& c : list)
      if (c.direction < 0 && c.time > from && c.time < to)
        return c.time;
    return -1.0;
  };
  auto last_rise_before = [&](const std::vector<Crossing>& list, double time, double reach) -> const Crossing* {
    const Crossing* found = nullptr;
    for (const auto& c : list)
      if (c.direction > 0 && c.time <= time && time - c.time < reach)
        found = &c;
    return found;
  };

  SamplerFlip flip;
  for (const auto& edge : edges) {
    if (edge.direction < 0 || edge.time < settings.from || edge.time + settings.period > wave.time.back())
      continue;
    // The clk pin is its own reference; a clock source edge precedes the clk edge it makes.
    const Crossing* origin = reference == settings.clk ? &edge : last_rise_before(references, edge.time, settings.period);
    if (origin == nullptr)
      throw Error("no " + reference + " edge within a period before the clock edge at " + number_text(edge.time) +
                  " s in '" + wave.source + "'");
    const Crossing* step = nullptr;
    for (const auto& s : steps)
      if (s.direction > 0 && std::fabs(s.time - edge.time) < settings.period / 2)
        step = &s;
    if (step == nullptr)
      throw Error("no input step within half a period of the clock edge at " + number_text(edge.time) + " s in '" +
                  wave.source + "'");
    double p = first_fall(falls_p, edge.time, edge.time + settings.period / 2);
    double n = first_fall(falls_n, edge.time, edge.time + settings.period / 2);
    // outn falls when inp is above inn: a one. Neither falling before the clock half ends is a
    // cycle left undecided, which happens right at the flip.
    int decision = -1;
    double delay = 0;
    if (n >= 0 && (p < 0 || n < p)) {
      decision = 1;
      delay = n - edge.time;
    } else if (p >= 0) {
      decision = 0;
      delay = p - edge.time;
    }
    flip.cycles.push_back({step->time - origin->time, decision, delay});
  }
  const auto& cycles = flip.cycles;
  if (cycles.size() < 4)
    throw Error("'" + wave.source + "' holds " + std::to_string(cycles.size()) + " sampled cycles, fewer than 4");

  // The step slips later every cycle, so the decided cycles must read ones, then zeros, once, with at
  // most two undecided cycles between the last one and the first zero.
  std::size_t flips = 0;
  std::size_t undecided = 0;
  std::size_t last_one = cycles.size();
  std::size_t first_zero = cycles.size();
  int previous = -1;
  for (std::size_t i = 0; i < cycles.size(); ++i) {
    if (i > 0 && !(cycles[i].offset > cycles[i - 1].offset))
      throw Error("the input step does not slip later every cycle in '" + wave.source + "'");
    int decision = cycles[i].decision;
    if (decision < 0) {
      ++undecided;
      continue;
    }
    if (previous >= 0 && decision != previous)
      ++flips;
    if (decision == 1)
      last_one = i;
    if (decision == 0 && first_zero == cycles.size())
      first_zero = i;
    previous = decision;
  }
  if (flips != 1)
    throw Error("the decisions in '" + wave.source + "' flip " + std::to_string(flips) + " times, not once");
  if (first_zero < last_one)
    throw Error("the decisions in '" + wave.source + "' turn from zeros to ones: outp and outn swapped?");
  if (undecided > 2 || first_zero - last_one - 1 != undecided)
    throw Error("'" + wave.source + "' has " + std::to_string(undecided) +
                " undecided cycles, more than 2 or away from the flip");
  if (last_one < 1 || cycles.size() - first_zero < 2)
    throw Error("the flip in '" + wave.source + "' lies at the edge of the vernier window");
  flip.point = (cycles[last_one].offset + cycles[first_zero].offset) / 2;
  return flip;
}

SamplerResult measure_sampler(const std::vector<SamplerRun>& runs, const Waveform& coarse,
                              const SamplerSettings& settings)
{
  for (std::size_t i = 0; i < runs.size(); ++i)
    for (std::size_t j = i + 1; j < runs.size(); ++j)
      if (std::fabs(runs[i].level - runs[j].level) < 1e-9)
        throw Error("two sampler runs at level " + number_text(runs[i].level));

  SamplerResult result;
  for (const auto& run : runs)
    result.points.push_back({run.level, sampler_flip(run.wave, settings.clk, settings).point});

  auto point_at = [&](double level) {
    for (const auto& p : result.points)
      if (std::fabs(p.first - level) < 1e-9)
        return p.second;
    throw Error("no sampler run at level " + number_text(level));
  };
  double early = point_at(0.1);
  double late = point_at(0.9);
  result.aperture = point_at(0.5);
  result.width = late - early;
  if (!(early < result.aperture && result.aperture < late))
    throw Error("the aperture points at 10, 50 and 90 % are out of order (" + ps_text(early) + ", " +
                ps_text(result.aperture) + ", " + ps_text(late) + ")");

  // Decision delay at the full input step, from the coarse cycles whose step is ahead of the 10 % point
  std::vector<double> delays;
  for (const auto& c : sampler_flip(coarse, settings.clk, settings).cycles)
    if (c.offset < early && c.decision == 1)
      delays.push_back(c.delay);
  if (delays.size() < 2)
    throw Error("the coarse sampler run has under 2 cycles with the step ahead of the 10 % point");
  result.decision = mean(delays);
  return result;
}

// AGGRESSOR

double prbs_cross_delay(const std::vector<double>& step, double grid, double ui, double near)
{
  const long per_ui = std::lround(ui / grid);
  if (!(grid > 0) || per_ui < 2 || std::fabs(static_cast<double>(per_ui) * grid - ui) > 1e-3 * grid)
    throw Error("the stream's UI must be a whole number of grid steps");
  if (step.size() < static_cast<std::size_t>(4 * per_ui) || !(step.back() > 0))
    throw Error("the step for the stream's crossings must rise and last four UIs or more");

  // STREAM BY SUPERPOSITION
  // One PRBS7 period after a warm-up as long as the step, levels 0 and the settled step.
  const long warm = static_cast<long>(step.size()) / per_ui + 1;
  const long period = 127;
  const std::vector<int> bits = prbs7_bits(0x7f, static_cast<std::size_t>(warm + period + 1));
  const long first = warm * per_ui;
  const long last = (warm + period) * per_ui;
  std::vector<double> stream(static_cast<std::size_t>(last + 1), 0.0);
  for (long n = 0; n < static_cast<long>(bits.size()); ++n) {
    int change = bits[static_cast<std::size_t>(n)] - (n > 0 ? bits[static_cast<std::size_t>(n - 1)] : 0);
    if (change == 0)
      continue;
    for (long i = n * per_ui; i <= last; ++i) {
      std::size_t k = static_cast<std::size_t>(i - n * per_ui);
      stream[static_cast<std::size_t>(i)] += change * (k < step.size() ? step[k] : step.back());
    }
  }

  // CIRCULAR MEAN OF THE CROSSING PHASES
  const double pi = 3.14159265358979323846;
  const double half = step.back() / 2;
  double sum_cos = 0, sum_sin = 0;
  long crossings = 0;
  for (long i = first; i < last; ++i) {
    double a = stream[static_cast<std::size_t>(i)] - half;
    double b = stream[static_cast<std::size_t>(i + 1)] - half;
    if ((a < 0) == (b < 0))
      continue;
    double t = (static_cast<double>(i) + a / (a - b)) * grid;
    double angle = 2 * pi * std::fmod(t, ui) / ui;
    sum_cos += std::cos(angle);
    sum_sin += std::sin(angle);
    ++crossings;
  }
  if (crossings < 32 || std::hypot(sum_cos, sum_sin) < 0.5 * static_cast<double>(crossings))
    throw Error("the stream's far-end crossings have no mean instant");
  double phase = std::atan2(sum_sin, sum_cos) / (2 * pi) * ui;
  double offset = std::fmod(phase - near, ui);
  if (offset < -ui / 2)
    offset += ui;
  if (offset >= ui / 2)
    offset -= ui;
  return near + offset;
}

AggressorResult measure_aggressor(const Waveform& wave, const AggressorSettings& settings)
{
  if (!(settings.vdd > 0) || !(settings.grid > 0) || !(settings.span > settings.grid))
    throw Error("aggressor settings need a positive vdd, grid and span");
  const std::size_t count = static_cast<std::size_t>(std::llround(settings.span / settings.grid)) + 1;

  AggressorResult result;
  result.table.columns.push_back("time_s");
  std::vector<std::vector<double>> columns;
  for (const auto& name : settings.names) {
    std::vector<Crossing> source =
        find_crossings(wave.time, wave.column("a" + name + "p_src"), settings.vdd / 2, settings.vdd / 10);
    if (source.size() != 1 || source.front().direction != 1)
      throw Error("aggressor " + name + " must step up once, and its source crosses " + std::to_string(source.size()) +
                  " times");
    double edge = source.front().time;  // a bench PWL edge is centred on its change time
    if (edge + settings.span > wave.time.back())
      throw Error("the run ends " + ps_text(edge + settings.span - wave.time.back()) + " short of the span after aggressor " +
                  name);

    Waveform pair;
    pair.source = wave.source;
    pair.time = wave.time;
    pair.names = {"dq", "own"};
    pair.columns = {differential(wave, "dq" + name + "p", "dq" + name + "n"),
                    differential(wave, "a" + name + "p_far", "a" + name + "n_far")};
    Trace dq(pair, "dq");
    Trace own(pair, "own");

    std::vector<double> change = resample(dq, edge, settings.grid, count);
    double before = dq.at(edge);
    for (double& v : change)
      v -= before;
    columns.push_back(change);
    result.table.columns.push_back("agg_rise_" + name);

    std::vector<double> own_change = resample(own, edge, settings.grid, count);
    double own_before = own.at(edge);
    for (double& v : own_change)
      v -= own_before;
    if (!(own_change.back() > 0))
      throw Error("aggressor " + name + " does not rise at its own far end: swapped p and n?");
    result.step_cross.push_back(half_way(own_change, settings.grid, own_change.back(), "aggressor " + name + "'s far end"));
    result.own_cross.push_back(prbs_cross_delay(own_change, settings.grid, settings.ui, result.step_cross.back()));
  }

  for (std::size_t r = 0; r < count; ++r) {
    std::vector<double> row{settings.grid * static_cast<double>(r)};
    for (const auto& c : columns)
      row.push_back(c[r]);
    result.table.rows.push_back(row);
  }
  result.far_cross = mean(result.own_cross);
  return result;
}

// DUTY UNDER MISMATCH

DutySpread duty_spread(const std::vector<double>& duty_pct, const std::string& what)
{
  if (duty_pct.size() < 2)
    throw Error(what + ": " + std::to_string(duty_pct.size()) + " samples, a spread needs at least two");
  for (double value : duty_pct)
    if (!std::isfinite(value) || std::fabs(value) > 50)
      throw Error(what + ": a duty error of " + number_text(value) + " %, beyond half the period");
  DutySpread spread;
  spread.samples = duty_pct.size();
  const double count = static_cast<double>(duty_pct.size());
  for (double value : duty_pct)
    spread.mean += value / count;
  double squares = 0;
  for (double value : duty_pct)
    squares += (value - spread.mean) * (value - spread.mean);
  spread.sigma = std::sqrt(squares / (count - 1));
  if (!(spread.sigma > 0))
    throw Error(what + ": every sample gives the same duty, so no mismatch was drawn");
  spread.bound = std::max(std::fabs(spread.mean - 3 * spread.sigma), std::fabs(spread.mean + 3 * spread.sigma));
  return spread;
}

// COMMAND LINE

namespace {

const char* usage =
    "usage: block_table legs      --wave FILE --table FILE\n"
    "       block_table words     --bits FILE --period T --early T --late T --edge T --prefix NAME --amplitude A\n"
    "       block_table edges     --wave FILE --bits FILE --vdd V --pairs N --own K --pu N --pd N\n"
    "                             --table FILE --keys FILE [--segments 1] [--span 12e-9] [--quiet-after T] [--ramp 50e-12]\n"
    "       block_table clock     --wave FILE --vdd V --from T --keys FILE [--ramp 50e-12] [--period 1e-9]\n"
    "       block_table sampler-window --wave FILE --vdd V --from T\n"
    "       block_table sampler   --coarse FILE --run LEVEL:FILE (0.1, 0.5, 0.9) --vdd V --from T --keys FILE\n"
    "       block_table aggressor --wave FILE --vdd V --edges-keys FILE --table FILE --keys FILE [--span 12e-9]\n"
    "       block_table duty-spread --sample FILE [--sample FILE ...] --keys FILE\n";

std::vector<std::string> pair_columns(int pairs)
{
  std::vector<std::string> names;
  for (int k = 1; k <= pairs; ++k) {
    names.push_back("far_" + std::to_string(k) + "p");
    names.push_back("far_" + std::to_string(k) + "n");
  }
  return names;
}

void print_keys(const std::vector<Key>& keys, std::ostream& out)
{
  for (const auto& key : keys)
    out << key.name << " = " << number_text(key.value) << "\n";
}

int run_legs(const Options& options, std::ostream& out)
{
  Waveform sweep = read_wrdata(options.text("--wave"),
                               {"v(vs)", "v(pad_up)", "v(pad_down)", "i(vpad_up)", "i(vpad_down)"}, 64);
  Table table = leg_table(sweep);
  write_file(options.text("--table"),
             table_text(table, {"resistance of one leg (legs=1) with its pad at vdd/2; pull-up code is the logical "
                                "code, pun = ~code"}));
  const auto& rows = table.rows;
  out << "leg_pu_ohm_code0 = " << number_text(rows[0][1]) << "\n";
  out << "leg_pu_ohm_code32 = " << number_text(rows[32][1]) << "\n";
  out << "leg_pu_ohm_code63 = " << number_text(rows[63][1]) << "\n";
  out << "leg_pd_ohm_code0 = " << number_text(rows[0][2]) << "\n";
  out << "leg_pd_ohm_code32 = " << number_text(rows[32][2]) << "\n";
  out << "leg_pd_ohm_code63 = " << number_text(rows[63][2]) << "\n";
  return 0;
}

int run_words(const Options& options, std::ostream& out)
{
  std::vector<int> bits = read_bit_file(options.text("--bits"));
  if (bits.size() % 8 != 0)
    throw Error("the bit record holds " + std::to_string(bits.size()) + " bits, not whole words");
  WordTiming timing{options.number("--period"), options.number("--early"), options.number("--late"),
                    options.number("--edge")};
  out << word_sources(bits, bits.size() / 8, timing, options.text("--prefix"), options.text("--amplitude"));
  return 0;
}

int run_edges(const Options& options, std::ostream& out)
{
  EdgeSettings settings;
  settings.vdd = options.number("--vdd");
  settings.pairs = static_cast<int>(options.integer("--pairs"));
  settings.own = static_cast<int>(options.integer("--own"));
  settings.segments = static_cast<int>(options.integer("--segments", 1));
  settings.span = options.number("--span", settings.span);
  settings.ramp = options.number("--ramp", settings.ramp);
  settings.quiet_after = options.number("--quiet-after", settings.quiet_after);
  long pu = options.integer("--pu");
  long pd = options.integer("--pd");
  if (pu < 0 || pu > 63 || pd < 0 || pd > 63)
    throw Error("--pu and --pd are codes from 0 to 63");
  if (settings.pairs != 4 && settings.pairs != 9)
    throw Error("--pairs must be 4 or 9");

  std::vector<std::string> names{settings.source, settings.clock};
  names.insert(names.end(), settings.inputs.begin(), settings.inputs.end());
  std::vector<std::string> far = pair_columns(settings.pairs);
  names.insert(names.end(), far.begin(), far.end());
  Waveform wave = read_wrdata(options.text("--wave"), names);
  std::vector<int> bits = read_bit_file(options.text("--bits"));
  EdgeResult result = measure_edges(wave, bits, settings);

  std::vector<Key> keys{{"launch_s", result.launch},
                        {"pu_code", static_cast<double>(pu)},
                        {"pd_code", static_cast<double>(pd)},
                        {"pairs", static_cast<double>(settings.pairs)},
                        {"own_pair", static_cast<double>(settings.own)},
                        {"level_per_segment_v", result.level_per_segment},
                        {"dq_far_cross_s", result.far_cross}};
  std::string table = table_text(result.table, {"far-end differential change for one data segment's step, time from "
                                                "the launching ck1g source edge"});
  std::string key_file = keys_text(keys, {"edges block run"});
  write_file(options.text("--table"), table);
  write_file(options.text("--keys"), key_file);

  print_keys(keys, out);
  out << "fall_level_per_segment_v = " << number_text(result.fall_level) << "\n";
  out << "edges_tail_drift_mv = " << number_text(result.tail_drift * 1e3) << "\n";
  out << "edges_lead_drift_mv = " << number_text(result.lead_drift * 1e3) << "\n";
  for (std::size_t i = 0; i < result.steps.size(); ++i) {
    const EdgeStep& s = result.steps[i];
    std::string name = std::string(s.direction > 0 ? "rise" : "fall") + (s.source_direction > 0 ? "_even" : "_odd");
    out << name << "_bit = " << s.bit << "\n";
    out << name << "_far_cross_s = " << number_text(s.far_cross) << "\n";
    out << name << "_window_s = " << number_text(s.window) << "\n";
  }
  return 0;
}

int run_clock(const Options& options, std::ostream& out)
{
  ClockSettings settings;
  settings.vdd = options.number("--vdd");
  settings.from = options.number("--from");
  settings.ramp = options.number("--ramp", settings.ramp);
  settings.period = options.number("--period", settings.period);
  Waveform wave = read_wrdata(options.text("--wave"),
                              {settings.source, settings.clk, settings.clkb, settings.far_p, settings.far_n});
  ClockResult result = measure_clock(wave, settings);
  std::vector<Key> keys{{"clk_rise_s", result.clk_rise},
                        {"clk_fall_s", result.clk_fall},
                        {"clkb_rise_s", result.clkb_rise},
                        {"clk_slope_v_per_s", result.slope},
                        {"clk_far_amplitude_v", result.amplitude},
                        {"clk_far_rise_s", result.far_rise},
                        {"clk_far_fall_s", result.far_fall}};
  write_file(options.text("--keys"),
             keys_text(keys, {"clock block run, phase code 0, crossings modulo one period after " +
                              number_text(settings.from) + " s"}));
  print_keys(keys, out);
  out << "clock_spread_ps = " << number_text(result.spread * 1e12) << "\n";
  out << "clock_cycles = " << result.cycles << "\n";
  return 0;
}

std::vector<std::string> sampler_columns(const SamplerSettings& settings)
{
  return {settings.source, settings.clk, settings.inp, settings.inn, settings.outp, settings.outn};
}

int run_sampler_window(const Options& options, std::ostream& out)
{
  SamplerSettings settings;
  settings.vdd = options.number("--vdd");
  settings.from = options.number("--from");
  Waveform wave = read_wrdata(options.text("--wave"), sampler_columns(settings));
  out << "flip_source_offset_s = " << number_text(sampler_flip(wave, settings.source, settings).point) << "\n";
  out << "flip_clk_offset_s = " << number_text(sampler_flip(wave, settings.clk, settings).point) << "\n";
  return 0;
}

int run_sampler(const Options& options, std::ostream& out)
{
  SamplerSettings settings;
  settings.vdd = options.number("--vdd");
  settings.from = options.number("--from");
  std::vector<SamplerRun> runs;
  for (const auto& spec : options.all("--run")) {
    auto colon = spec.find(':');
    if (colon == std::string::npos)
      throw Error("--run '" + spec + "' is not LEVEL:FILE");
    double level = parse_number(spec.substr(0, colon), "--run level");
    runs.push_back({level, read_wrdata(spec.substr(colon + 1), sampler_columns(settings))});
  }
  if (runs.size() != 3)
    throw Error("three --run files are needed, at levels 0.1, 0.5 and 0.9");
  Waveform coarse = read_wrdata(options.text("--coarse"), sampler_columns(settings));
  SamplerResult result = measure_sampler(runs, coarse, settings);
  std::vector<Key> keys{{"aperture_s", result.aperture}, {"aperture_width_s", result.width},
                        {"decision_s", result.decision}};
  write_file(options.text("--keys"), keys_text(keys, {"sampler block run, times after the clk crossing at the "
                                                      "strongarm clk pin, decision at a 10 mV step"}));
  print_keys(keys, out);
  for (const auto& p : result.points)
    out << "aperture_point_" << static_cast<int>(std::lround(p.first * 100)) << "_ps = " << number_text(p.second * 1e12)
        << "\n";
  return 0;
}

int run_duty_spread(const Options& options, std::ostream& out)
{
  std::vector<double> tx;
  std::vector<double> rx;
  for (const auto& path : options.all("--sample")) {
    const auto keys = read_keys(path, {"tx_duty_pct", "rx_duty_pct"});
    tx.push_back(keys.at("tx_duty_pct"));
    rx.push_back(keys.at("rx_duty_pct"));
  }
  const DutySpread tx_spread = duty_spread(tx, "clock-pattern cursor path");
  const DutySpread rx_spread = duty_spread(rx, "clk_rx");
  std::vector<Key> keys{{"samples", static_cast<double>(tx_spread.samples)},
                        {"tx_duty_mean_pct", tx_spread.mean},
                        {"tx_duty_sigma_pct", tx_spread.sigma},
                        {"rx_duty_mean_pct", rx_spread.mean},
                        {"rx_duty_sigma_pct", rx_spread.sigma},
                        {"rx_duty_bound_pct", rx_spread.bound}};
  write_file(options.text("--keys"), keys_text(keys, {"duty errors under mismatch, per cent of the 1 ns period: "
                                                      "clock-pattern cursor path at trim code 16 (tx) and clk_rx (rx)"}));
  print_keys(keys, out);
  return 0;
}

int run_aggressor(const Options& options, std::ostream& out)
{
  AggressorSettings settings;
  settings.vdd = options.number("--vdd");
  settings.span = options.number("--span", settings.span);
  std::vector<std::string> names;
  for (const auto& n : settings.names)
    for (const auto& prefix : {"a" + n + "p_src", "a" + n + "p_far", "a" + n + "n_far", "dq" + n + "p", "dq" + n + "n"})
      names.push_back(prefix);
  std::map<std::string, double> edges = read_keys(options.text("--edges-keys"), {"dq_far_cross_s"});
  Waveform wave = read_wrdata(options.text("--wave"), names);
  AggressorResult result = measure_aggressor(wave, settings);

  std::vector<Key> keys{{"agg_far_cross_s", result.far_cross}, {"dq_far_cross_s", edges.at("dq_far_cross_s")}};
  std::string table = table_text(result.table, {"DQ far-end differential change for a bench aggressor step on "
                                                "pair 1 (m1) and pair 3 (p1), time from the aggressor source edge"});
  std::string key_file = keys_text(keys, {"aggressor block run; agg_far_cross_s is the mean far-end crossing of a PRBS7 stream on the aggressor's",
                                       "own pair after its source edges, dq_far_cross_s the DQ's isolated step from the edges run"});
  write_file(options.text("--table"), table);
  write_file(options.text("--keys"), key_file);
  print_keys(keys, out);
  for (std::size_t i = 0; i < settings.names.size(); ++i) {
    out << "agg_far_cross_" << settings.names[i] << "_s = " << number_text(result.own_cross[i]) << "\n";
    out << "agg_step_cross_" << settings.names[i] << "_s = " << number_text(result.step_cross[i]) << "\n";
  }
  return 0;
}

}  // namespace

int block_table_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
  if (args.empty()) {
    err << usage;
    return 2;
  }
  if (args.front() == "-h" || args.front() == "--help") {
    out << usage;
    return 0;
  }

  try {
    const std::string mode = args.front();
    const std::vector<std::string> rest(args.begin() + 1, args.end());
    if (mode == "legs")
      return run_legs(Options(rest, {"--wave", "--table"}), out);
    if (mode == "words")
      return run_words(Options(rest, {"--bits", "--period", "--early", "--late", "--edge", "--prefix", "--amplitude"}),
                       out);
    if (mode == "edges")
      return run_edges(Options(rest, {"--wave", "--bits", "--vdd", "--pairs", "--own", "--segments", "--pu", "--pd",
                                      "--table", "--keys", "--span", "--quiet-after", "--ramp"}),
                       out);
    if (mode == "clock")
      return run_clock(Options(rest, {"--wave", "--vdd", "--from", "--keys", "--ramp", "--period"}), out);
    if (mode == "sampler")
      return run_sampler(Options(rest, {"--run", "--coarse", "--vdd", "--from", "--keys"}, {"--run"}), out);
    if (mode == "sampler-window")
      return run_sampler_window(Options(rest, {"--wave", "--vdd", "--from"}), out);
    if (mode == "aggressor")
      return run_aggressor(Options(rest, {"--wave", "--vdd", "--edges-keys", "--table", "--keys", "--span"}), out);
    if (mode == "duty-spread")
      return run_duty_spread(Options(rest, {"--sample", "--keys"}, {"--sample"}), out);
    throw Error("unknown mode '" + mode +
                "' (legs, words, edges, clock, sampler-window, sampler, aggressor or duty-spread)");
  } catch (const std::exception& error) {
    err << "block_table: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace meas
