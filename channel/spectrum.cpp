#include "spectrum.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include <unsupported/Eigen/FFT>

namespace channel {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string lower(std::string text) {
  for (char& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

double sinc(double x) { return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x); }

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
  for (size_t i = 0; i < names.size(); ++i)
    if (names[i] == lower(name)) return columns[i];
  throw DataError("no column " + name);
}

// READING

Table read_table(const std::string& path, const std::vector<std::string>& expected_names) {
  std::ifstream in(path);
  if (!in) throw DataError(path + ": cannot open, so the simulation that writes it did not finish");

  Table table;
  std::string line;
  size_t number = 0;
  while (table.names.empty() && std::getline(in, line)) {
    ++number;
    table.names = split(lower(line));
  }
  std::vector<std::string> wanted;
  for (const std::string& name : expected_names) wanted.push_back(lower(name));
  if (table.names != wanted) {
    std::string seen;
    for (const std::string& name : table.names) seen += " " + name;
    throw DataError(path + ": header is '" + seen + " ', not the expected columns");
  }

  table.columns.assign(wanted.size(), {});
  while (std::getline(in, line)) {
    ++number;
    std::vector<std::string> words = split(line);
    if (words.empty()) continue;
    if (words.size() != wanted.size())
      throw DataError(path + ": line " + std::to_string(number) + " has " + std::to_string(words.size()) +
                      " values, not " + std::to_string(wanted.size()) + " (truncated or garbled)");
    for (size_t i = 0; i < words.size(); ++i) {
      char* end = nullptr;
      double value = std::strtod(words[i].c_str(), &end);
      if (end == words[i].c_str() || *end != '\0' || !std::isfinite(value))
        throw DataError(path + ": line " + std::to_string(number) + ": '" + words[i] + "' is not a number");
      table.columns[i].push_back(value);
    }
  }
  if (table.rows() < 2) throw DataError(path + ": fewer than two rows of data");
  return table;
}

void require_span(const Table& table, double first, double last) {
  const std::vector<double>& axis = table.columns.front();
  double tolerance = 1e-6 * std::max(std::fabs(first), std::fabs(last));
  if (axis.front() > first + tolerance || axis.back() < last - tolerance)
    throw DataError(table.names.front() + " runs from " + std::to_string(axis.front()) + " to " +
                    std::to_string(axis.back()) + ", short of " + std::to_string(first) + " to " +
                    std::to_string(last) + " (truncated)");
}

Response response(const Table& table, const std::string& real_name, const std::string& imaginary_name) {
  if (table.names.front() != "frequency") throw DataError("sweep does not start with a frequency column");
  Response result;
  result.frequency = table.columns.front();
  const std::vector<double>& real = table.column(real_name);
  const std::vector<double>& imaginary = table.column(imaginary_name);
  for (size_t i = 0; i < real.size(); ++i) result.value.emplace_back(real[i], imaginary[i]);
  for (size_t i = 1; i < result.frequency.size(); ++i)
    if (!(result.frequency[i] > result.frequency[i - 1])) throw DataError("sweep frequencies do not rise");
  return result;
}

Waveform waveform(const Table& table, const std::string& name) {
  if (table.names.front() != "time") throw DataError("transient table does not start with a time column");
  Waveform result;
  const std::vector<double>& time = table.columns.front();
  const std::vector<double>& value = table.column(name);
  for (size_t i = 0; i < time.size(); ++i) {
    if (!result.time.empty() && time[i] < result.time.back()) throw DataError("transient time runs backwards");
    if (!result.time.empty() && time[i] == result.time.back()) continue;
    result.time.push_back(time[i]);
    result.value.push_back(value[i]);
  }
  return result;
}

// GAIN

double gain_db(Complex value) { return 20 * std::log10(std::abs(value)); }

double gain_db_at(const Response& sweep, double frequency) {
  const std::vector<double>& f = sweep.frequency;
  if (f.empty() || frequency < f.front() || frequency > f.back())
    throw DataError("frequency " + std::to_string(frequency) + " Hz lies outside the sweep");
  size_t upper = size_t(std::lower_bound(f.begin(), f.end(), frequency) - f.begin());
  if (f[upper] == frequency) return gain_db(sweep.value[upper]);
  size_t lower_index = upper - 1;
  double position = std::log(frequency / f[lower_index]) / std::log(f[upper] / f[lower_index]);
  return gain_db(sweep.value[lower_index]) +
         position * (gain_db(sweep.value[upper]) - gain_db(sweep.value[lower_index]));
}

double weaker_coupling_db(double first_db, double second_db) { return std::min(first_db, second_db); }

// PULSE

Complex pulse_spectrum(const Pulse& pulse, double frequency) {
  double centre = pulse.start + (pulse.edge + pulse.width) / 2;
  return pulse.amplitude * pulse.width * sinc(frequency * pulse.width) * sinc(frequency * pulse.edge) *
         std::polar(1.0, -2 * pi * frequency * centre);
}

double pulse_value(const Pulse& pulse, double time) {
  double t = time - pulse.start;
  if (t <= 0 || t >= pulse.width + pulse.edge) return 0;
  if (t < pulse.edge) return pulse.amplitude * t / pulse.edge;
  if (t <= pulse.width) return pulse.amplitude;
  return pulse.amplitude * (pulse.width + pulse.edge - t) / pulse.edge;
}

std::vector<Complex> uniform_transfer(const Response& sweep, double spacing, size_t count) {
  if (sweep.frequency.size() != count / 2 + 1)
    throw DataError("pulse sweep has " + std::to_string(sweep.frequency.size()) + " points, not " +
                    std::to_string(count / 2 + 1));
  for (size_t k = 0; k < sweep.frequency.size(); ++k)
    if (std::fabs(sweep.frequency[k] - k * spacing) > 1e-4 * spacing)
      throw DataError("pulse sweep point " + std::to_string(k) + " is off the uniform grid");
  return sweep.value;
}

std::vector<double> inverse_response(const std::vector<Complex>& transfer, const Pulse& pulse, double step,
                                     size_t count) {
  if (count < 4 || count % 2 || transfer.size() != count / 2 + 1)
    throw DataError("inverse transform needs count / 2 + 1 transfer values");
  const double spacing = 1.0 / (count * step);

  std::vector<Complex> spectrum(count);
  for (size_t k = 0; k <= count / 2; ++k) spectrum[k] = transfer[k] * pulse_spectrum(pulse, k * spacing);
  spectrum[0] = spectrum[0].real();
  spectrum[count / 2] = spectrum[count / 2].real();
  for (size_t k = count / 2 + 1; k < count; ++k) spectrum[k] = std::conj(spectrum[count - k]);

  // Eigen scales the inverse by 1 / count, and the sum over the grid needs the spacing.
  Eigen::FFT<double> fft;
  std::vector<Complex> samples;
  fft.inv(samples, spectrum);
  std::vector<double> result(count);
  for (size_t n = 0; n < count; ++n) result[n] = samples[n].real() / step;
  return result;
}

double pulse_error_percent(const std::vector<double>& predicted, double step, const Waveform& simulated) {
  if (simulated.time.size() < 2) throw DataError("transient has fewer than two points");
  double peak = 0, worst = 0;
  size_t compared = 0;
  size_t segment = 1;
  for (size_t n = 0; n < predicted.size(); ++n) {
    double t = n * step;
    if (t < simulated.time.front() || t > simulated.time.back()) continue;
    while (simulated.time[segment] < t) ++segment;
    double t0 = simulated.time[segment - 1], t1 = simulated.time[segment];
    double value = simulated.value[segment - 1] +
                   (t - t0) / (t1 - t0) * (simulated.value[segment] - simulated.value[segment - 1]);
    peak = std::max(peak, std::fabs(predicted[n]));
    worst = std::max(worst, std::fabs(value - predicted[n]));
    ++compared;
  }
  if (compared < 10) throw DataError("transient covers fewer than ten samples of the prediction");
  if (peak == 0) throw DataError("predicted pulse response is zero");
  return 100 * worst / peak;
}

}  // namespace channel
