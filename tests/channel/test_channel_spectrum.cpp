#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "check.hpp"
#include "spectrum.hpp"

using channel::Complex;

namespace {

constexpr double pi = 3.14159265358979323846;

// Response of an RC low-pass to a ramp t u(t)
double ramp_response(double t, double tau) { return t <= 0 ? 0 : t - tau * (1 - std::exp(-t / tau)); }

double rc_pulse_response(const channel::Pulse& p, double tau, double t) {
  double s = t - p.start;
  return p.amplitude / p.edge *
         (ramp_response(s, tau) - ramp_response(s - p.edge, tau) - ramp_response(s - p.width, tau) +
          ramp_response(s - p.width - p.edge, tau));
}

std::vector<std::string> written;

std::string write_file(const std::string& name, const std::string& text) {
  std::string path = "/tmp/test_channel_" + std::to_string(getpid()) + "_" + name;
  std::ofstream(path) << text;
  written.push_back(path);
  return path;
}

void test_gain() {
  check_near(channel::gain_db(Complex(0.5, 0)), -6.0206, 1e-4, "gain of one half");
  check_near(channel::gain_db(Complex(0, -0.1)), -20, 1e-12, "gain of an imaginary tenth");

  double attenuation = std::pow(10.0, -10.5 / 20);
  channel::Response sweep{{0.5e9, 1e9, 2e9}, {Complex(0.4, 0), Complex(0, attenuation), Complex(0.1, 0)}};
  check_near(-channel::gain_db_at(sweep, 1e9), 10.5, 1e-9, "loss on a sweep point");

  channel::Response between{{0.5e9, 2e9}, {Complex(std::pow(10.0, -0.5), 0), Complex(std::pow(10.0, -0.6), 0)}};
  check_near(channel::gain_db_at(between, 1e9), -11, 1e-9, "gain between points, log frequency");
  check_throws([&] { channel::gain_db_at(between, 3e9); }, "outside", "frequency above the sweep");
}

void test_weaker() {
  check_near(channel::weaker_coupling_db(-25, -27), -27, 0, "weaker neighbour second");
  check_near(channel::weaker_coupling_db(-27, -25), -27, 0, "weaker neighbour first");
}

void test_rc_pulse() {
  const double tau = 200e-12, step = 5e-12;
  const size_t count = 4096;
  channel::Pulse pulse{0.8, 100e-12, 60e-12, 500e-12};
  std::vector<Complex> transfer(count / 2 + 1);
  for (size_t k = 0; k <= count / 2; ++k)
    transfer[k] = 1.0 / Complex(1, 2 * pi * k / (count * step) * tau);

  std::vector<double> predicted = channel::inverse_response(transfer, pulse, step, count);
  double peak = 0, worst = 0;
  for (size_t n = 0; n < count; ++n) {
    double exact = rc_pulse_response(pulse, tau, n * step);
    peak = std::max(peak, exact);
    worst = std::max(worst, std::fabs(predicted[n] - exact));
  }
  check(worst < 2e-3 * peak, "inverse transform matches the RC pulse response (" + std::to_string(worst / peak) + ")");

  // A flat transfer gives the pulse back.
  std::vector<Complex> flat(count / 2 + 1, Complex(1, 0));
  std::vector<double> same = channel::inverse_response(flat, pulse, step, count);
  check_near(same[size_t(400e-12 / step)], 0.8, 2e-3, "flat transfer, top of the pulse");
  check_near(same[size_t(50e-12 / step)], 0.0, 2e-3, "flat transfer, before the pulse");
  check_near(same[size_t(130e-12 / step)], channel::pulse_value(pulse, 130e-12), 5e-3, "flat transfer, on the edge");

  // A delay moves the response later, not earlier.
  std::vector<Complex> delayed(count / 2 + 1);
  for (size_t k = 0; k <= count / 2; ++k) delayed[k] = std::polar(1.0, -2 * pi * k / (count * step) * 1e-9);
  std::vector<double> late = channel::inverse_response(delayed, pulse, step, count);
  check_near(late[size_t(1.4e-9 / step)], 0.8, 2e-3, "1 ns delay, top of the pulse");
  check_near(late[size_t(0.4e-9 / step)], 0.0, 2e-3, "1 ns delay, before the pulse");
}

void test_pulse_error() {
  const double tau = 200e-12, step = 5e-12;
  channel::Pulse pulse{1, 100e-12, 60e-12, 500e-12};
  std::vector<double> predicted;
  channel::Waveform simulated;
  for (size_t n = 0; n < 1000; ++n) predicted.push_back(rc_pulse_response(pulse, tau, n * step));
  for (int i = 0; i <= 3000; ++i) {
    simulated.time.push_back(i * 1e-12);
    simulated.value.push_back(rc_pulse_response(pulse, tau, i * 1e-12));
  }
  double peak = *std::max_element(predicted.begin(), predicted.end());
  check(channel::pulse_error_percent(predicted, step, simulated) < 0.01, "same waveform gives no error");

  simulated.value[1500] += 0.03 * peak;
  check_near(channel::pulse_error_percent(predicted, step, simulated), 3.0, 0.01, "3 % bump");

  channel::Waveform short_run{{0, 1e-12}, {0, 0}};
  check_throws([&] { channel::pulse_error_percent(predicted, step, short_run); }, "fewer than ten", "short transient");
}

void test_tables() {
  std::vector<std::string> names{"frequency", "dq_re", "dq_im"};
  std::string good = " frequency dq_re dq_im\n 0.0e+00 1.0 0.0\n 1.0e+09 0.5 -0.5\n";
  channel::Table table = channel::read_table(write_file("good", good), names);
  check(table.rows() == 2, "two rows read");
  check_near(table.column("dq_im")[1], -0.5, 0, "value read");

  check_throws([&] { channel::read_table("/nonexistent/sweep.dat", names); }, "cannot open", "missing file");
  check_throws([&] { channel::read_table(write_file("empty", ""), names); }, "header", "empty file");
  check_throws([&] { channel::read_table(write_file("header", " frequency dq_re\n 0 1\n 1 2\n"), names); },
               "header", "wrong columns");
  check_throws([&] { channel::read_table(write_file("cut", good + " 2.0e+09 0.2"), names); }, "truncated",
               "last line cut short");
  check_throws([&] { channel::read_table(write_file("only", " frequency dq_re dq_im\n 0 1 0\n"), names); },
               "fewer than two rows", "one row only");
  check_throws([&] { channel::read_table(write_file("garbled", good + " 2.0e+09 0.2 -0.1x\n"), names); },
               "not a number", "garbled value");
  check_throws([&] { channel::read_table(write_file("nan", good + " 2.0e+09 nan 0\n"), names); }, "not a number",
               "nan from a failed run");

  channel::require_span(table, 0, 1e9);
  check_throws([&] { channel::require_span(table, 0, 2e9); }, "truncated", "sweep cut at a line boundary");
  channel::Table late = channel::read_table(write_file("late", " frequency dq_re dq_im\n 5e8 1 0\n 1e9 1 0\n"), names);
  check_throws([&] { channel::require_span(late, 0, 1e9); }, "truncated", "sweep missing its start");

  channel::Response sweep = channel::response(table, "dq_re", "dq_im");
  check_throws([&] { channel::uniform_transfer(sweep, 1e9, 8); }, "points", "too few sweep points");
  channel::Response off{{0, 1e9, 2.1e9}, {1, 1, 1}};
  check_throws([&] { channel::uniform_transfer(off, 1e9, 4); }, "off the uniform grid", "sweep off the grid");

  channel::Table falling = channel::read_table(write_file("fall", " frequency dq_re dq_im\n 1 1 0\n 0 1 0\n"), names);
  check_throws([&] { channel::response(falling, "dq_re", "dq_im"); }, "do not rise", "frequencies out of order");
}

}  // namespace

int main() {
  test_gain();
  test_weaker();
  test_rc_pulse();
  test_pulse_error();
  test_tables();
  for (const std::string& path : written) unlink(path.c_str());
  return finish("test_channel_spectrum");
}
