#pragma once

#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

namespace channel {

using Complex = std::complex<double>;

struct DataError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale
struct Table {
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  const std::vector<double>& column(const std::string& name) const;
  size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
};

Table read_table(const std::string& path, const std::vector<std::string>& expected_names);

struct Response {
  std::vector<double> frequency;
  std::vector<Complex> value;
};

Response response(const Table& table, const std::string& real_name, const std::string& imaginary_name);

// A run cut short still writes whole lines, so its first column must reach both ends.
void require_span(const Table& table, double first, double last);

double gain_db(Complex value);
// Gain in dB at a frequency inside the sweep, linear in log frequency between points
double gain_db_at(const Response& response, double frequency);

// Crosstalk of the neighbour that couples less
double weaker_coupling_db(double first_db, double second_db);

// One pulse of a PWL source: flat at zero, rise, flat, fall of the same length
struct Pulse {
  double amplitude;
  double start;  // rise begins
  double edge;   // 0 to 100 %
  double width;  // 50 % to 50 %
};

Complex pulse_spectrum(const Pulse& pulse, double frequency);
double pulse_value(const Pulse& pulse, double time);

// Samples at n * step of the response to the pulse, from transfer values at k / (count * step)
// for k = 0 .. count / 2
std::vector<double> inverse_response(const std::vector<Complex>& transfer, const Pulse& pulse, double step,
                                     size_t count);

// Values of a sweep that must sit exactly on k * spacing, k = 0 .. count / 2
std::vector<Complex> uniform_transfer(const Response& sweep, double spacing, size_t count);

struct Waveform {
  std::vector<double> time;
  std::vector<double> value;
};

Waveform waveform(const Table& table, const std::string& name);

// Largest difference over the samples that the waveform covers, in percent of the predicted peak
double pulse_error_percent(const std::vector<double>& predicted, double step, const Waveform& simulated);

}  // namespace channel
