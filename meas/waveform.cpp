#include "meas/waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "meas/error.hpp"
#include "meas/options.hpp"

namespace meas {

namespace {

std::string lower(std::string text)
{
  for (auto& c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// ngspice names a node voltage either clk or v(clk), and a source current i(vdd) or vdd#branch.
std::string plain_name(const std::string& name)
{
  std::string text = lower(name);
  if (text.size() > 3 && text.back() == ')' && text.compare(0, 2, "v(") == 0)
    return text.substr(2, text.size() - 3);
  if (text.size() > 3 && text.back() == ')' && text.compare(0, 2, "i(") == 0)
    return text.substr(2, text.size() - 3) + "#branch";
  return text;
}

std::string seconds_text(double seconds)
{
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", seconds);
  return text;
}

bool is_blank(const std::string& line)
{
  return std::all_of(line.begin(), line.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); });
}

std::size_t find_column(const std::string& path, const std::vector<std::string>& header, const std::string& name)
{
  std::vector<std::size_t> found;
  for (std::size_t i = 1; i < header.size(); ++i)
    if (lower(header[i]) == lower(name))
      found.push_back(i);
  if (found.empty())
    for (std::size_t i = 1; i < header.size(); ++i)
      if (plain_name(header[i]) == plain_name(name))
        found.push_back(i);

  if (found.size() == 1)
    return found.front();

  std::string columns;
  for (std::size_t i = 1; i < header.size(); ++i)
    columns += " " + header[i];
  if (found.empty())
    throw Error("waveform '" + path + "' has no column '" + name + "' (it has:" + columns + ")");
  throw Error("waveform '" + path + "' has more than one column matching '" + name + "'");
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const
{
  for (std::size_t i = 0; i < names.size(); ++i)
    if (names[i] == name)
      return columns[i];
  throw Error("column '" + name + "' was not read from '" + source + "'");
}

Waveform read_wrdata(const std::string& path, const std::vector<std::string>& names, std::size_t min_rows)
{
  std::ifstream file(path);
  if (!file)
    throw Error("cannot open waveform '" + path + "'");

  std::string line;
  std::size_t line_number = 0;
  std::vector<std::string> header;
  while (header.empty() && std::getline(file, line)) {
    ++line_number;
    header = split_words(line);
  }
  if (header.empty())
    throw Error("waveform '" + path + "' is empty");

  char* end = nullptr;
  std::strtod(header.front().c_str(), &end);
  if (end != header.front().c_str())
    throw Error("waveform '" + path + "' starts with numbers, not a line of vector names (set wr_vecnames)");
  if (header.size() < 2)
    throw Error("waveform '" + path + "' has a time column only");

  Waveform wave;
  wave.source = path;
  wave.names = names;
  std::vector<std::size_t> wanted;
  for (const auto& name : names)
    wanted.push_back(find_column(path, header, name));
  wave.columns.resize(names.size());

  const std::string where = "waveform '" + path + "' line ";
  std::vector<double> row(header.size());
  bool blank_seen = false;
  while (std::getline(file, line)) {
    ++line_number;
    if (is_blank(line)) {
      blank_seen = true;
      continue;
    }
    if (blank_seen)
      throw Error(where + std::to_string(line_number) + ": data after a blank line");

    const char* cursor = line.c_str();
    std::size_t count = 0;
    while (true) {
      while (std::isspace(static_cast<unsigned char>(*cursor)))
        ++cursor;
      if (*cursor == '\0')
        break;
      errno = 0;
      char* after = nullptr;
      double value = std::strtod(cursor, &after);
      if (after == cursor || (*after != '\0' && !std::isspace(static_cast<unsigned char>(*after))) ||
          !std::isfinite(value)) {
        const char* stop = cursor;
        while (*stop != '\0' && !std::isspace(static_cast<unsigned char>(*stop)))
          ++stop;
        throw Error(where + std::to_string(line_number) + ": '" + std::string(cursor, stop) + "' is not a number");
      }
      if (count < row.size())
        row[count] = value;
      ++count;
      cursor = after;
    }
    if (count != header.size())
      throw Error(where + std::to_string(line_number) + ": " + std::to_string(count) + " values where the header names " +
                  std::to_string(header.size()));

    if (!wave.time.empty() && row[0] < wave.time.back())
      throw Error(where + std::to_string(line_number) + ": time " + seconds_text(row[0]) + " s is before " +
                  seconds_text(wave.time.back()) + " s of the row above");
    wave.time.push_back(row[0]);
    for (std::size_t i = 0; i < wanted.size(); ++i)
      wave.columns[i].push_back(row[wanted[i]]);
  }

  if (wave.time.size() < std::max<std::size_t>(min_rows, 2))
    throw Error("waveform '" + path + "' holds " + std::to_string(wave.time.size()) + " rows, fewer than the " +
                std::to_string(std::max<std::size_t>(min_rows, 2)) + " needed");
  if (!(wave.time.back() > wave.time.front()))
    throw Error("waveform '" + path + "' spans no time");
  return wave;
}

Trace::Trace(const Waveform& wave, const std::string& name)
    : time_(&wave.time), value_(&wave.column(name)), name_(name), source_(wave.source)
{
}

double Trace::at(double t) const
{
  const auto& time = *time_;
  const auto& value = *value_;
  if (!(t >= time.front() && t <= time.back()))
    throw Error(name_ + " is asked for at " + seconds_text(t) + " s, outside '" + source_ + "' (" +
                seconds_text(time.front()) + " to " + seconds_text(time.back()) + " s)");

  auto upper = std::upper_bound(time.begin(), time.end(), t);
  if (upper == time.end())
    return value.back();
  std::size_t i = static_cast<std::size_t>(upper - time.begin());
  double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
  return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

}  // namespace meas

