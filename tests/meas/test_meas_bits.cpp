#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "meas/bits.hpp"
#include "meas/pwl.hpp"
#include "meas/tools.hpp"

namespace {

const double vdd = 1.8;

struct Source {
  std::string node;
  std::vector<double> times;
  std::vector<double> values;
  std::vector<std::string> lines;

  double at(double t) const
  {
    if (t <= times.front())
      return values.front();
    for (std::size_t i = 1; i < times.size(); ++i)
      if (t <= times[i])
        return values[i - 1] + (t - times[i - 1]) / (times[i] - times[i - 1]) * (values[i] - values[i - 1]);
    return values.back();
  }
};

struct Run {
  int status;
  std::string out;
  std::string err;
};

Run prbs_pwl(const std::vector<std::string>& args)
{
  std::ostringstream out;
  std::ostringstream err;
  int status = meas::prbs_pwl_main(args, out, err);
  return {status, out.str(), err.str()};
}

// Reads back the PWL sources with {vdd} or 0 as levels
std::map<std::string, Source> parse_sources(const std::string& text)
{
  std::map<std::string, Source> sources;
  std::istringstream stream(text);
  std::string line;
  Source* current = nullptr;
  std::string body;
  auto close = [&]() {
    if (!current)
      return;
    std::istringstream words(body);
    std::string time;
    std::string value;
    while (words >> time >> value) {
      current->times.push_back(std::stod(time));
      current->values.push_back(value == "{vdd}" ? vdd : std::stod(value));
    }
    current = nullptr;
  };

  while (std::getline(stream, line)) {
    if (line.rfind("+ ", 0) == 0) {
      if (current)
        current->lines.push_back(line);
      body += " " + line.substr(2);
    } else {
      close();
      std::istringstream head(line);
      std::string element;
      std::string node;
      std::string ground;
      head >> element >> node >> ground;
      current = &sources[element];
      current->node = node;
      current->lines.push_back(line);
      std::size_t open = line.find("PWL(");
      body = open == std::string::npos ? "" : line.substr(open + 4);
    }
    std::size_t end = body.find(')');
    if (end != std::string::npos) {
      body = body.substr(0, end);
      close();
    }
  }
  close();
  return sources;
}

void test_prbs_period()
{
  for (unsigned seed = 1; seed <= 127; ++seed) {
    std::vector<int> bits = meas::prbs7_bits(seed, 127 * 3);
    int ones = 0;
    bool periodic = true;
    bool shorter = false;
    for (std::size_t n = 0; n < 127; ++n)
      ones += bits[n];
    for (std::size_t n = 127; n < bits.size(); ++n)
      periodic = periodic && bits[n] == bits[n - 127];
    for (std::size_t p = 1; p < 127; ++p) {
      bool repeats = true;
      for (std::size_t n = p; n < 254 && repeats; ++n)
        repeats = bits[n] == bits[n - p];
      shorter = shorter || repeats;
    }
    CHECK(ones == 64);
    CHECK(periodic);
    CHECK(!shorter);
  }
}

void test_prbs_recurrence()
{
  const unsigned seed = 0x5a;
  std::vector<int> bits = meas::prbs7_bits(seed, 300);
  std::vector<int> extended;
  for (int i = 6; i >= 0; --i)
    extended.push_back((seed >> i) & 1);
  extended.insert(extended.end(), bits.begin(), bits.end());
  bool holds = true;
  for (std::size_t n = 7; n < extended.size(); ++n)
    holds = holds && extended[n] == (extended[n - 7] ^ extended[n - 6]);
  CHECK(holds);
  CHECK(meas::bit_string(meas::prbs7_bits(0x7f, 10)) == "0000001000");
  CHECK_ERROR(meas::Prbs7(0), "seed");
  CHECK_ERROR(meas::Prbs7(128), "seed");
}

void test_bits_mode()
{
  Run run = prbs_pwl({"bits", "--seed", "0x5a", "--bits", "200"});
  CHECK(run.status == 0);
  CHECK(run.out == meas::bit_string(meas::prbs7_bits(0x5a, 200)) + "\n");

  Run decimal = prbs_pwl({"bits", "--seed", "90", "--bits", "200"});
  CHECK(decimal.out == run.out);

  Run zero = prbs_pwl({"bits", "--seed", "0", "--bits", "10"});
  CHECK(zero.status != 0 && zero.out.empty() && zero.err.find("--seed") != std::string::npos);
  Run large = prbs_pwl({"bits", "--seed", "200", "--bits", "10"});
  CHECK(large.status != 0 && large.out.empty());
  Run garbled = prbs_pwl({"bits", "--seed", "5x", "--bits", "10"});
  CHECK(garbled.status != 0 && garbled.err.find("not an integer") != std::string::npos);
  Run missing = prbs_pwl({"bits", "--seed", "5"});
  CHECK(missing.status != 0 && missing.err.find("--bits") != std::string::npos);
  Run unknown = prbs_pwl({"bits", "--seed", "5", "--bits", "10", "--ui", "1"});
  CHECK(unknown.status != 0 && unknown.err.find("unknown option") != std::string::npos);
  Run mode = prbs_pwl({"word", "--seed", "5"});
  CHECK(mode.status != 0 && mode.err.find("unknown mode") != std::string::npos);
}

void test_words_mode()
{
  const double period = 4e-9;
  const double early = 0.2e-9;
  const double late = 1.6e-9;
  const double edge = 50e-12;
  const std::size_t words = 40;
  Run run = prbs_pwl({"words", "--seed", "0x21", "--words", "40", "--period", "4e-9", "--early", "0.2e-9", "--late",
                      "1.6e-9", "--edge", "50e-12", "--prefix", "d", "--amplitude", "vdd"});
  CHECK(run.status == 0);
  std::vector<int> stream = meas::prbs7_bits(0x21, 8 * words);

  // ORDER AND NAMES
  std::istringstream lines(run.out);
  std::vector<std::string> heads;
  std::string line;
  while (std::getline(lines, line))
    if (line.rfind("+", 0) != 0)
      heads.push_back(line.substr(0, line.find(" PWL(")));
  std::vector<std::string> wanted{"Vd7 d7_src 0", "Vd6 d6_src 0", "Vd5 d5_src 0", "Vd4 d4_src 0",
                                  "Vd3 d3_src 0", "Vd2 d2_src 0", "Vd1 d1_src 0", "Vd0 d0_src 0"};
  CHECK(heads == wanted);

  auto sources = parse_sources(run.out);
  CHECK(sources.size() == 8);
  for (int i = 0; i < 8; ++i) {
    const Source& source = sources["Vd" + std::to_string(i)];
    CHECK(source.node == "d" + std::to_string(i) + "_src");
    CHECK(source.lines.back().back() == ')');

    // LEVELS AND EDGES
    bool levels = true;
    bool midpoints = true;
    bool before = true;
    bool after = true;
    int changes = 0;
    int previous = 0;
    for (std::size_t w = 0; w < words; ++w) {
      double change = static_cast<double>(w) * period + (w % 2 == 0 ? early : late);
      double next = static_cast<double>(w + 1) * period + ((w + 1) % 2 == 0 ? early : late);
      int bit = stream[8 * w + static_cast<std::size_t>(i)];
      levels = levels && std::fabs(source.at(0.5 * (change + next)) - bit * vdd) < 1e-9;
      before = before && std::fabs(source.at(change - edge / 2 - 1e-12) - previous * vdd) < 1e-9;
      after = after && std::fabs(source.at(change + edge / 2 + 1e-12) - bit * vdd) < 1e-9;
      if (bit != previous) {
        ++changes;
        midpoints = midpoints && std::fabs(source.at(change) - vdd / 2) < 1e-9;
      }
      previous = bit;
    }
    CHECK(levels);
    CHECK(before);
    CHECK(after);
    CHECK(midpoints);
    CHECK(source.times.size() == 1 + 2 * static_cast<std::size_t>(changes));
    CHECK(source.times.front() == 0 && source.values.front() == 0);
  }

  // EARLY AND LATE ALTERNATE
  int even_early = 0;
  int odd_late = 0;
  int misplaced = 0;
  for (const auto& entry : sources) {
    const Source& source = entry.second;
    for (std::size_t p = 1; p + 1 < source.times.size(); p += 2) {
      double middle = 0.5 * (source.times[p] + source.times[p + 1]);
      double word = std::floor(middle / period);
      double offset = middle - word * period;
      bool even = static_cast<long>(word) % 2 == 0;
      if (even && std::fabs(offset - early) < 1e-15)
        ++even_early;
      else if (!even && std::fabs(offset - late) < 1e-15)
        ++odd_late;
      else
        ++misplaced;
      CHECK_NEAR(source.times[p + 1] - source.times[p], edge, 1e-18);
    }
  }
  CHECK(even_early > 20 && odd_late > 20 && misplaced == 0);

  Run number = prbs_pwl({"words", "--seed", "0x21", "--words", "2", "--period", "4e-9", "--early", "0.2e-9",
                         "--late", "1.6e-9", "--edge", "50e-12", "--prefix", "d", "--amplitude", "1.2"});
  CHECK(number.status == 0 && number.out.find("{") == std::string::npos && number.out.find(" 1.2") != std::string::npos);
}

void test_words_errors()
{
  auto words = [](const std::string& early, const std::string& late, const std::string& edge) {
    return prbs_pwl({"words", "--seed", "3", "--words", "8", "--period", "4e-9", "--early", early, "--late", late,
                     "--edge", edge, "--prefix", "d", "--amplitude", "vdd"});
  };
  CHECK(words("0.2e-9", "1.6e-9", "50e-12").status == 0);
  Run first = words("0.02e-9", "1.6e-9", "50e-12");
  CHECK(first.status != 0 && first.out.empty() && first.err.find("does not fit") != std::string::npos);
  Run overlap = words("0.2e-9", "4.2e-9", "50e-12");
  CHECK(overlap.status != 0 && overlap.err.find("does not fit") != std::string::npos);
  Run edge = words("0.2e-9", "1.6e-9", "0");
  CHECK(edge.status != 0 && edge.err.find("edge") != std::string::npos);
  Run amplitude = prbs_pwl({"words", "--seed", "3", "--words", "2", "--period", "4e-9", "--early", "0.2e-9", "--late",
                            "1.6e-9", "--edge", "50e-12", "--prefix", "d", "--amplitude", "v dd"});
  CHECK(amplitude.status != 0 && amplitude.err.find("--amplitude") != std::string::npos);
}

void test_serial_mode()
{
  const double ui = 500e-12;
  const double edge = 60e-12;
  const double delay = 130e-12;
  const std::size_t count = 300;
  Run run = prbs_pwl({"serial", "--seed", "0x33", "--bits", "300", "--ui", "500e-12", "--edge", "60e-12", "--delay",
                      "130e-12", "--name", "agg1", "--amplitude", "vdd"});
  CHECK(run.status == 0);
  std::vector<int> stream = meas::prbs7_bits(0x33, count);
  CHECK(run.out.rfind("Vagg1p agg1p_src 0 PWL(", 0) == 0);
  CHECK(run.out.find("\nVagg1n agg1n_src 0 PWL(") != std::string::npos);

  auto sources = parse_sources(run.out);
  CHECK(sources.size() == 2);
  const Source& positive = sources["Vagg1p"];
  const Source& negative = sources["Vagg1n"];
  bool levels = true;
  bool complement = true;
  bool midpoints = true;
  int changes = 0;
  for (std::size_t n = 0; n < count; ++n) {
    double middle = delay + (static_cast<double>(n) + 0.5) * ui;
    levels = levels && std::fabs(positive.at(middle) - stream[n] * vdd) < 1e-9;
    complement = complement && std::fabs(negative.at(middle) - (1 - stream[n]) * vdd) < 1e-9;
    if (n > 0 && stream[n] != stream[n - 1]) {
      ++changes;
      double change = delay + static_cast<double>(n) * ui;
      midpoints = midpoints && std::fabs(positive.at(change) - vdd / 2) < 1e-9 &&
                  std::fabs(positive.at(change + edge / 2) - stream[n] * vdd) < 1e-9;
    }
  }
  CHECK(levels);
  CHECK(complement);
  CHECK(midpoints);
  CHECK(positive.at(0) == stream[0] * vdd);
  CHECK(positive.times.size() == 1 + 2 * static_cast<std::size_t>(changes));
  CHECK(negative.times == positive.times);

  Run wide = prbs_pwl({"serial", "--seed", "0x33", "--bits", "30", "--ui", "500e-12", "--edge", "600e-12", "--delay",
                       "0", "--name", "agg1", "--amplitude", "vdd"});
  CHECK(wide.status != 0 && wide.err.find("does not fit") != std::string::npos);
}

}  // namespace

int main()
{
  check::run("prbs7 period and balance for every seed", test_prbs_period);
  check::run("prbs7 recurrence and seed", test_prbs_recurrence);
  check::run("bits mode", test_bits_mode);
  check::run("words mode", test_words_mode);
  check::run("words timing errors", test_words_errors);
  check::run("serial mode", test_serial_mode);
  return check::finish("test_meas_bits");
}
