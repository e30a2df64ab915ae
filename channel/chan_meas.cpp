#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "spectrum.hpp"

namespace {

constexpr double figure_hz = 1e9;

std::vector<double> numbers(const std::string& text, size_t count, const std::string& option) {
  std::vector<double> values;
  size_t start = 0;
  while (start <= text.size()) {
    size_t comma = text.find(',', start);
    std::string word = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0') throw channel::DataError(option + ": '" + word + "' is not a number");
    values.push_back(value);
    if (comma == std::string::npos) break;
    start = comma + 1;
  }
  if (values.size() != count)
    throw channel::DataError(option + " takes " + std::to_string(count) + " comma-separated numbers");
  return values;
}

int usage() {
  std::cerr << "usage: chan_meas --sweep FILE --span LOW,HIGH --pulse-ac FILE --pulse-tran FILE --stop TIME\n"
               "                 --pulse START,EDGE,WIDTH,AMPLITUDE --grid STEP,COUNT\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::map<std::string, std::string> options;
  for (int i = 1; i + 1 < argc; i += 2) options[argv[i]] = argv[i + 1];
  for (const char* name : {"--sweep", "--span", "--pulse-ac", "--pulse-tran", "--stop", "--pulse", "--grid"})
    if (!options.count(name)) return usage();
  if (argc != 15) return usage();

  try {
    // LOSS AND CROSSTALK AT 1 GHZ
    channel::Table sweep = channel::read_table(
        options["--sweep"], {"frequency", "long_re", "long_im", "short_re", "short_im", "fext1_re", "fext1_im",
                             "fext3_re", "fext3_im"});
    std::vector<double> span = numbers(options["--span"], 2, "--span");
    channel::require_span(sweep, span[0], span[1]);
    double long_loss = -channel::gain_db_at(channel::response(sweep, "long_re", "long_im"), figure_hz);
    double short_loss = -channel::gain_db_at(channel::response(sweep, "short_re", "short_im"), figure_hz);
    double fext = channel::weaker_coupling_db(
        channel::gain_db_at(channel::response(sweep, "fext1_re", "fext1_im"), figure_hz),
        channel::gain_db_at(channel::response(sweep, "fext3_re", "fext3_im"), figure_hz));

    // PULSE AGAINST THE INVERSE TRANSFORM
    std::vector<double> shape = numbers(options["--pulse"], 4, "--pulse");
    std::vector<double> grid = numbers(options["--grid"], 2, "--grid");
    channel::Pulse pulse{shape[3], shape[0], shape[1], shape[2]};
    double step = grid[0];
    size_t count = size_t(grid[1]);
    channel::Table ac = channel::read_table(options["--pulse-ac"], {"frequency", "dq_re", "dq_im"});
    std::vector<double> predicted = channel::inverse_response(
        channel::uniform_transfer(channel::response(ac, "dq_re", "dq_im"), 1.0 / (count * step), count), pulse,
        step, count);
    channel::Table tran = channel::read_table(options["--pulse-tran"], {"time", "dq"});
    channel::require_span(tran, 0, numbers(options["--stop"], 1, "--stop")[0]);
    double pulse_error = channel::pulse_error_percent(predicted, step, channel::waveform(tran, "dq"));

    std::printf("long_loss_db = %.3f\n", long_loss);
    std::printf("short_loss_db = %.3f\n", short_loss);
    std::printf("fext_db = %.3f\n", fext);
    std::printf("pulse_error_pct = %.3f\n", pulse_error);
  } catch (const std::exception& error) {
    std::cerr << "chan_meas: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
