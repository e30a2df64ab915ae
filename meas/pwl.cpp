#include "meas/pwl.hpp"

#include <cctype>
#include <cstdio>

#include "meas/error.hpp"
#include "meas/options.hpp"

namespace meas {

namespace {

std::string format_time(double seconds)
{
  char text[40];
  std::snprintf(text, sizeof text, "%.12g", seconds);
  return text;
}

bool is_identifier(const std::string& text)
{
  if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_'))
    return false;
  for (char c : text)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
      return false;
  return true;
}

}  // namespace

std::vector<PwlPoint> nrz_points(int initial, const std::vector<double>& times, const std::vector<int>& bits, double edge)
{
  if (times.size() != bits.size())
    throw Error("NRZ line needs one change time per bit");
  if (!(edge > 0))
    throw Error("edge time must be positive");

  // Check every slot, not only the ones that switch, so a bad timing fails for any seed.
  double previous_end = 0;
  for (std::size_t i = 0; i < times.size(); ++i) {
    double start = times[i] - edge / 2;
    if (!(start > previous_end))
      throw Error("a " + format_time(edge) + " s edge at " + format_time(times[i]) +
                  " s does not fit after the previous change");
    previous_end = times[i] + edge / 2;
  }

  std::vector<PwlPoint> points{{0.0, initial ? 1 : 0}};
  int level = points.front().level;
  for (std::size_t i = 0; i < times.size(); ++i) {
    int next = bits[i] ? 1 : 0;
    if (next == level)
      continue;
    points.push_back({times[i] - edge / 2, level});
    points.push_back({times[i] + edge / 2, next});
    level = next;
  }
  return points;
}

std::string amplitude_text(const std::string& amplitude)
{
  if (is_identifier(amplitude))
    return "{" + amplitude + "}";
  double value = parse_number(amplitude, "--amplitude");
  if (!(value > 0))
    throw Error("--amplitude must be a parameter name or a positive number");
  return amplitude;
}

std::string pwl_source(const std::string& element, const std::string& node, const std::vector<PwlPoint>& points,
                       const std::string& high)
{
  const std::size_t pairs_per_line = 4;
  std::string text = element + " " + node + " 0 PWL(";
  for (std::size_t i = 0; i < points.size(); ++i) {
    if (i == 1 || (i > 1 && (i - 1) % pairs_per_line == 0))
      text += "\n+ ";
    else if (i > 0)
      text += " ";
    text += format_time(points[i].time) + " " + (points[i].level ? high : "0");
  }
  return text + ")\n";
}

std::string word_sources(const std::vector<int>& stream, std::size_t words, const WordTiming& timing,
                         const std::string& prefix, const std::string& amplitude)
{
  if (words == 0)
    throw Error("--words must be at least 1");
  if (!(timing.period > 0))
    throw Error("--period must be positive");
  if (stream.size() < 8 * words)
    throw Error("stream is shorter than the words asked for");
  if (!is_identifier(prefix))
    throw Error("--prefix '" + prefix + "' is not a plain name");

  std::string high = amplitude_text(amplitude);
  std::vector<double> times(words);
  for (std::size_t w = 0; w < words; ++w)
    times[w] = static_cast<double>(w) * timing.period + (w % 2 == 0 ? timing.early : timing.late);

  std::string text;
  for (int line = 7; line >= 0; --line) {
    std::vector<int> bits(words);
    for (std::size_t w = 0; w < words; ++w)
      bits[w] = stream[8 * w + static_cast<std::size_t>(line)];
    std::string net = prefix + std::to_string(line);
    text += pwl_source("V" + net, net + "_src", nrz_points(0, times, bits, timing.edge), high);
  }
  return text;
}

std::string serial_sources(const std::vector<int>& stream, const SerialTiming& timing, const std::string& name,
                           const std::string& amplitude)
{
  if (stream.empty())
    throw Error("--bits must be at least 1");
  if (!(timing.ui > 0))
    throw Error("--ui must be positive");
  if (!is_identifier(name))
    throw Error("--name '" + name + "' is not a plain name");

  std::string high = amplitude_text(amplitude);

  // Bit 0 is held from t = 0, and bit n takes over at delay + n UI.
  std::vector<double> times;
  std::vector<int> positive;
  std::vector<int> negative;
  for (std::size_t n = 1; n < stream.size(); ++n) {
    times.push_back(timing.delay + static_cast<double>(n) * timing.ui);
    positive.push_back(stream[n]);
    negative.push_back(!stream[n]);
  }

  std::string text;
  text += pwl_source("V" + name + "p", name + "p_src", nrz_points(stream[0], times, positive, timing.edge), high);
  text += pwl_source("V" + name + "n", name + "n_src", nrz_points(!stream[0], times, negative, timing.edge), high);
  return text;
}

}  // namespace meas
