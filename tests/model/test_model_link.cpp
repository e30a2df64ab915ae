#include <array>
#include <cmath>
#include <string>
#include <vector>

#include "tests/meas/check.hpp"
#include "model/driver.hpp"
#include "model/superposition.hpp"
#include "model/zq.hpp"

using namespace model;

namespace {

// First-order steps with unequal rising and falling time constants, the odd edge 20 ps later.
constexpr double level = 0.025;
constexpr double delay = 1.2e-9;
constexpr double tau_rise = 120e-12;
constexpr double tau_fall = 180e-12;
constexpr double odd_delay = 20e-12;

double rising(double t)
{
  return t > 0 ? 2 * level * (1 - std::exp(-t / tau_rise)) : 0.0;
}

double falling(double t)
{
  return t > 0 ? -2 * level * (1 - std::exp(-t / tau_fall)) : 0.0;
}

Step sampled(double (*shape)(double), double shift)
{
  Step step;
  for (int i = 0; i <= 12000; ++i)
    step.value.push_back(shape(i * 1e-12 - delay - shift));
  return step;
}

// A sample from the terms of its table, for the bits sent
double terms_value(const PatternTerms& terms, const Link& link, long m)
{
  double v = terms.fixed;
  for (const auto& stream : terms.streams) {
    const Bits& bits = link.streams[static_cast<std::size_t>(stream.stream)].bits;
    const long newest = 2 * m + stream.newest;
    v += stream.settled[static_cast<std::size_t>(bits.at(newest))];
    for (std::size_t k = 0; k < stream.transition.size(); ++k) {
      const long n = newest - static_cast<long>(k);
      if (bits.at(n) != bits.at(n - 1))
        v += stream.transition[k][bits.at(n) ? rise : fall];
    }
  }
  return v;
}

PairSteps own_steps()
{
  PairSteps steps;
  steps.step[rising_edge][rise] = sampled(rising, 0);
  steps.step[rising_edge][fall] = sampled(falling, 0);
  steps.step[falling_edge][rise] = sampled(rising, odd_delay);
  steps.step[falling_edge][fall] = sampled(falling, odd_delay);
  return steps;
}

// Hand sum: each cursor stream of the segments as its own NRZ line, every change of it one step.
double hand_sum(const std::vector<int>& bits, double main, double pre, double post, double first, double t)
{
  auto bit = [&](long n) { return n < 0 ? 0 : bits[static_cast<std::size_t>(n)]; };
  auto line = [&](long shift, bool inverted) {
    auto value = [&](long n) { return inverted ? 1 - bit(n + shift) : bit(n + shift); };
    double v = value(-1000) ? level : -level;
    for (long n = 0; n + shift < static_cast<long>(bits.size()); ++n) {
      if (value(n) == value(n - 1))
        continue;
      double launch = first + n * 500e-12;
      double extra = n % 2 == 0 ? 0.0 : odd_delay;
      v += value(n) ? rising(t - launch - delay - extra) : falling(t - launch - delay - extra);
    }
    return v;
  };
  return main * line(0, false) + pre * line(1, true) + post * line(-1, true);
}

}  // namespace

int main()
{
  check::run("segments group by select code", [] {
    std::array<int, 32> sides{};
    for (int s = 0; s < 16; ++s) {
      int code = s < 2 ? pre_cursor : (s < 9 ? main_cursor : (s < 12 ? post_cursor : park));
      sides[static_cast<std::size_t>(s)] = sides[static_cast<std::size_t>(s + 16)] = code;
    }
    sides[12] = held_high;
    sides[28] = held_low;  // segment 12: P high, N low, +1
    sides[13] = sides[29] = held_high;  // both high: no differential level
    sides[14] = held_low;  // P side alone: -1/2
    Cursors c = data_cursors(sides);
    CHECK_NEAR(c.main, 7, 0);
    CHECK_NEAR(c.pre, 2, 0);
    CHECK_NEAR(c.post, 3, 0);
    CHECK_NEAR(c.held, 0.5, 0);

    std::array<int, 8> clock{};
    clock.fill(main_cursor);
    clock[3] = park;
    CHECK_NEAR(clock_cursors(clock).main, 14, 0);
  });

  check::run("superposed pulse train matches a hand sum", [] {
    PairSteps steps = own_steps();
    Link link;
    Stream stream;
    stream.launch.first = 2.0e-9;
    stream.cursors = Cursors{11, 1, 4, 0};
    const std::vector<int> bits{0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0,
                                0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    for (int b : bits)
      stream.bits.push(b);
    link.streams.push_back(stream);
    link.coupling = {{Coupling{&steps, level, 0}}};
    link.settle_span(1e-7);
    CHECK(link.span > 4 && link.span < 20);

    for (double t = 3.1e-9; t < 14e-9; t += 173e-12)
      CHECK_NEAR(link.voltage(0, t), hand_sum(bits, 11, 1, 4, 2.0e-9, t), 2e-5);

    // One bit alone: the main cursor gives 2 * level * main at its peak, less what pre and post remove.
    CHECK_NEAR(link.voltage(0, 1.5e-9), -(11 - 1 - 4) * level, 1e-9);
  });

  check::run("pattern table agrees with the direct sum", [] {
    PairSteps steps = own_steps();
    PairSteps coupled = own_steps();
    for (auto& edge : coupled.step)
      for (auto& step : edge)
        for (auto& v : step.value)
          v *= 0.05;
    Link link;
    Stream stream;
    stream.launch.first = 2.5e-9;
    stream.launch.first_edge = falling_edge;
    stream.launch.falling_shift = 30e-12;
    stream.cursors = Cursors{12, 1, 3, 0.5};
    unsigned state = 0x2a;
    for (int i = 0; i < 400; ++i) {
      int bit = ((state >> 6) ^ (state >> 5)) & 1;
      state = ((state << 1) | static_cast<unsigned>(bit)) & 0x7f;
      stream.bits.push(bit);
    }
    Stream clock;
    clock.alternating = true;
    clock.launch.first = 0.3e-9;
    clock.cursors = Cursors{16, 0, 0, 0};
    for (int i = 0; i < 420; ++i)
      clock.bits.push(i % 2 == 0 ? 1 : 0);
    link.streams = {stream, clock};
    link.coupling = {{Coupling{&steps, level, 0}, Coupling{&coupled, 0, 0}}};
    link.settle_span(1e-7);

    PatternTable table;
    const double phase = 0.637e-9;
    table.build(link, 0, phase);
    const PatternTerms terms = table.terms(link);
    CHECK(terms.streams.size() == 1 && terms.streams[0].stream == 0);
    for (long m = 12; m < 180; m += 7) {
      const double t = m * 1e-9 + phase;
      Sample sample = table.at(link, m);
      CHECK_NEAR(sample.value, link.voltage(0, t), 1e-6);
      CHECK_NEAR(terms_value(terms, link, m), link.voltage(0, t), 1e-6);
      double slope = (link.voltage(0, t + 2e-12) - link.voltage(0, t - 2e-12)) / 4e-12;
      CHECK_NEAR(sample.slope, slope, 1e-4 * std::fabs(slope) + 1e6);
      CHECK_NEAR(sample.at(5e-12), link.voltage(0, t + 5e-12), 2e-4);
    }

    // A held segment more moves only the level.
    link.streams[0].cursors.held = -1.5;
    table.refresh_levels(link);
    for (long m = 12; m < 180; m += 17) {
      CHECK_NEAR(table.at(link, m).value, link.voltage(0, m * 1e-9 + phase), 1e-6);
      CHECK_NEAR(terms_value(table.terms(link), link, m), link.voltage(0, m * 1e-9 + phase), 1e-6);
    }
  });

  check::run("unequal finals of rise and fall neither add up nor stay", [] {
    // A table whose fall ends 2.6 % short of its rise
    PairSteps steps = own_steps();
    for (auto& edge : steps.step)
      for (auto& v : edge[fall].value)
        v *= 0.974;
    const double before = steps.step[rising_edge][rise].at(2e-9) - steps.step[rising_edge][fall].at(2e-9);

    // Five quick changes, then a long 1: once they have settled, the level is the high one whatever
    // the window still holds.
    Link link;
    Stream stream;
    stream.launch.first = 2.0e-9;
    stream.cursors = Cursors{16, 0, 0, 0};
    for (int i = 0; i < 200; ++i)
      stream.bits.push(i < 100 ? 0 : (i < 104 ? (i + 1) % 2 : 1));
    link.streams.push_back(stream);
    link.coupling = {{Coupling{&steps, level, 0}}};
    link.settle_span(1e-7);
    const double t = 2.0e-9 + 104 * 500e-12 + delay + 3.0e-9;
    CHECK(link.span * 500e-12 > 4.5e-9);
    const double swing = 0.5 * (steps.step[rising_edge][rise].settled() - steps.step[rising_edge][fall].settled());
    CHECK_NEAR(link.voltage(0, t), 8 * swing, 1e-5);

    balance_finals(steps);
    for (const auto& edge : steps.step)
      CHECK_NEAR(edge[rise].settled() + edge[fall].settled(), 0, 1e-12);
    CHECK_NEAR(steps.step[rising_edge][rise].at(2e-9) - steps.step[rising_edge][fall].at(2e-9), before, 1e-12);
    CHECK_NEAR(steps.step[rising_edge][rise].settled(), 2 * level * 0.987, 1e-9);
  });

  check::run("odd launches follow the duty shift", [] {
    Launch launch;
    launch.first = 2.5e-9;
    launch.first_edge = falling_edge;
    launch.falling_shift = 40e-12;
    CHECK(launch.edge(0) == falling_edge && launch.edge(1) == rising_edge && launch.edge(-1) == rising_edge);
    CHECK_NEAR(launch.time(0), 2.54e-9, 1e-18);
    CHECK_NEAR(launch.time(1), 3.0e-9, 1e-18);
  });

  check::run("bits before they are sent fail", [] {
    Bits bits(1);
    bits.push(0);
    CHECK(bits.at(-5) == 1);
    CHECK(bits.window(-3, 4) == 0x7u);
    CHECK_ERROR(bits.at(1), "before it was sent");
  });

  check::run("ZQ comparator follows its sense and swap", [] {
    ZqLoop loop;
    for (int c = 0; c < 64; ++c) {
      loop.legs.pu_ohm.push_back(1200 - 10 * c);
      loop.legs.pd_ohm.push_back(1200 - 10 * c);
    }
    // Four legs of 1000 ohm against 200 ohm to vdd: the pad sits above vdd/2, so the pull-down is weak.
    CHECK_NEAR(zq_node(loop, true, false, 0, 20), 1.8 * 250 / 450, 1e-12);
    CHECK(zq_high(loop, true, false, false, 0, 20) == 1);
    CHECK(zq_high(loop, true, false, true, 0, 20) == 0);
    // Pull-up legs stronger than the pull-down legs raise the replica node.
    CHECK(zq_high(loop, false, true, false, 40, 20) == 1);
    CHECK(zq_high(loop, false, true, false, 10, 20) == 0);
    loop.offset_v = 0.02;
    CHECK(zq_high(loop, false, true, false, 20, 20) == 1);
    CHECK(zq_high(loop, false, true, true, 20, 20) == 1);
  });

  return check::finish("test_model_link");
}
