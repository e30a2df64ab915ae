#include <cmath>
#include <limits>
#include <map>
#include <utility>
#include <vector>

#include "tests/meas/check.hpp"
#include "model/stateye.hpp"
#include "model/tables.hpp"

using namespace model;

namespace {

const Window everything{-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};

// A short victim pulse and one aggressor, rising and falling unlike each other, whose pulse cursors and
// asymmetries lie on a 1 mV grid. The sample sits in the eye of bit newest - 2, as the two bits after it
// have yet to arrive.
StreamTerms victim_terms()
{
  StreamTerms terms;
  terms.stream = 0;
  terms.settled = {-0.150, 0.170};
  terms.transition = {{-0.300, 0.308}, {-0.290, 0.298}, {-0.020, 0.032}, {0.012, -0.008}, {0.005, -0.003}};
  return terms;
}

StreamTerms aggressor_terms()
{
  StreamTerms terms;
  terms.stream = 1;
  terms.settled = {0.004, -0.002};
  terms.transition = {{0.006, -0.010}, {-0.002, 0.002}, {0.004, -0.004}};
  return terms;
}

// Sample of one stream for bits newest first
double stream_value(const StreamTerms& terms, const std::vector<int>& bits)
{
  double v = terms.settled[static_cast<std::size_t>(bits[0])];
  for (std::size_t k = 0; k < terms.transition.size(); ++k)
    if (bits[k] != bits[k + 1])
      v += terms.transition[k][bits[k] ? rise : fall];
  return v;
}

// Every pattern of both streams, each equally likely: the error probability given the victim's bit at
// `slot`, and the distribution of the sample on the grid of `step`
struct Enumerated {
  double error = 0;
  std::map<long, double> histogram;
};

Enumerated enumerate(const StreamTerms& victim, const StreamTerms& aggressor, double fixed, std::size_t slot, int bit,
                     double threshold, double noise, double step)
{
  const std::size_t own = victim.transition.size() + 1;
  const std::size_t other = aggressor.transition.size() + 1;
  Enumerated result;
  long count = 0;
  for (unsigned pattern = 0; pattern < (1u << (own + other)); ++pattern) {
    std::vector<int> a, b;
    for (std::size_t i = 0; i < own; ++i)
      a.push_back((pattern >> i) & 1);
    for (std::size_t i = 0; i < other; ++i)
      b.push_back((pattern >> (own + i)) & 1);
    if (a[slot] != bit)
      continue;
    const double v = fixed + stream_value(victim, a) + stream_value(aggressor, b);
    const double margin = (bit ? 1.0 : -1.0) * (v - threshold);
    result.error += decision_error(margin, 0, noise, 0);
    result.histogram[std::lround(v / step)] += 1;
    ++count;
  }
  result.error /= static_cast<double>(count);
  for (auto& [index, p] : result.histogram)
    p /= static_cast<double>(count);
  return result;
}

double statistical(const StreamTerms& victim, const StreamTerms& aggressor, double fixed, long slot, int bit,
                   double threshold, double noise, double step, const Window& window)
{
  Distribution d = add_stream(point_mass(fixed, step), victim, window, stream_reach(aggressor), {{slot, bit}});
  d = add_stream(d, aggressor, window, Reach{});
  return error_probability(d, threshold, bit, noise);
}

// Error ratio that steps from 0 to `high` at `edge`, on a grid of `step`
Bathtub step_curve(double edge, double high, double step, double from, double to, bool rising)
{
  Bathtub curve;
  for (double x = from; x <= to + 1e-18; x += step) {
    curve.offset.push_back(x);
    const double beyond = rising ? x - edge : edge - x;
    curve.ber.push_back(std::fabs(beyond) < 1e-18 ? 0.5 * high : beyond > 0 ? high : 0.0);
  }
  return curve;
}

}  // namespace

int main()
{
  check::run("distribution of a short pulse and an aggressor equals enumeration of all 2^10 patterns", [] {
    const StreamTerms victim = victim_terms();
    const StreamTerms aggressor = aggressor_terms();
    const double step = 1e-3;
    for (long slot : {0L, 1L, 2L, 5L})
      for (int bit = 0; bit < 2; ++bit) {
        Distribution d = add_stream(point_mass(0.003, step), victim, everything, stream_reach(aggressor), {{slot, bit}});
        d = add_stream(d, aggressor, everything, Reach{});
        const Enumerated listed = enumerate(victim, aggressor, 0.003, static_cast<std::size_t>(slot), bit, 0, 0, step);
        CHECK_NEAR(d.total(), 1.0, 1e-12);
        CHECK_NEAR(d.below + d.above, 0.0, 0);
        double matched = 0;
        for (std::size_t i = 0; i < d.p.size(); ++i) {
          const auto found = listed.histogram.find(d.first + static_cast<long>(i));
          const double wanted = found == listed.histogram.end() ? 0.0 : found->second;
          CHECK_NEAR(d.p[i], wanted, 1e-12);
          matched += wanted;
        }
        CHECK_NEAR(matched, 1.0, 1e-12);
      }
  });

  check::run("pulse cursors and transition asymmetry give the same sample for every pattern", [] {
    const StreamTerms victim = victim_terms();
    const PulseTerms pulse = pulse_terms(victim);
    const std::vector<double> cursors{0.008, 0.005, 0.134, 0.018, -0.003, -0.002};
    const std::vector<double> asymmetry{0.004, 0.004, 0.006, 0.002, 0.001};
    CHECK(pulse.cursor.size() == 6 && pulse.asymmetry.size() == 5);
    CHECK_NEAR(pulse.level, 0.010, 1e-15);
    for (std::size_t j = 0; j < 6; ++j)
      CHECK_NEAR(pulse.cursor[j], cursors[j], 1e-15);
    for (std::size_t k = 0; k < 5; ++k)
      CHECK_NEAR(pulse.asymmetry[k], asymmetry[k], 1e-15);
    for (unsigned pattern = 0; pattern < 64; ++pattern) {
      std::vector<int> bits;
      for (int i = 0; i < 6; ++i)
        bits.push_back((pattern >> i) & 1);
      double v = pulse.level;
      for (std::size_t j = 0; j < 6; ++j)
        v += (bits[j] ? 1 : -1) * pulse.cursor[j];
      for (std::size_t k = 0; k < 5; ++k)
        if (bits[k] != bits[k + 1])
          v += pulse.asymmetry[k];
      CHECK_NEAR(v, stream_value(victim, bits), 1e-15);
    }
    const Reach reach = stream_reach(victim);
    CHECK_NEAR(reach.low, 0.010 - 0.170, 1e-15);
    CHECK_NEAR(reach.high, 0.010 + 0.170 + 0.017, 1e-15);
  });

  check::run("holding two bits of a pulse gives the enumeration of the patterns that have them", [] {
    const StreamTerms victim = victim_terms();
    const double step = 1e-3;
    for (const auto& [first, second] : std::vector<std::pair<int, int>>{{0, 1}, {1, 0}, {1, 1}}) {
      const Distribution d = add_stream(point_mass(0, step), victim, everything, Reach{}, {{2, first}, {3, second}});
      std::map<long, double> wanted;
      for (unsigned pattern = 0; pattern < 64; ++pattern) {
        std::vector<int> bits;
        for (int i = 0; i < 6; ++i)
          bits.push_back((pattern >> i) & 1);
        if (bits[2] == first && bits[3] == second)
          wanted[std::lround(stream_value(victim, bits) / step)] += 1.0 / 16;
      }
      CHECK_NEAR(d.total(), 1.0, 1e-12);
      for (std::size_t i = 0; i < d.p.size(); ++i) {
        const auto found = wanted.find(d.first + static_cast<long>(i));
        CHECK_NEAR(d.p[i], found == wanted.end() ? 0.0 : found->second, 1e-12);
      }
    }
  });

  check::run("error given the sent bit equals enumeration, and the window drops nothing that matters", [] {
    const StreamTerms victim = victim_terms();
    const StreamTerms aggressor = aggressor_terms();
    const double step = 1e-3;
    const double noise = 4e-3;
    int cases = 0;
    for (const auto& [threshold, bit] : std::vector<std::pair<double, int>>{
             {-0.070, 0}, {-0.060, 0}, {-0.050, 0}, {0.090, 1}, {0.100, 1}, {0.110, 1}})
      for (long slot : {2L, 3L}) {
        const double wanted =
            enumerate(victim, aggressor, 0, static_cast<std::size_t>(slot), bit, threshold, noise, step).error;
        const double whole = statistical(victim, aggressor, 0, slot, bit, threshold, noise, step, everything);
        const double windowed = statistical(victim, aggressor, 0, slot, bit, threshold, noise, step,
                                            decision_window(threshold, noise, step));
        CHECK(wanted > 1e-30);
        CHECK_NEAR(whole / wanted, 1.0, 1e-9);
        CHECK_NEAR(windowed / wanted, 1.0, 1e-9);
        ++cases;
      }
    CHECK(cases == 12);
  });

  check::run("a doubled cursor, a swapped sign or swapped edges miss enumeration by far more than the tolerance", [] {
    const StreamTerms victim = victim_terms();
    const StreamTerms aggressor = aggressor_terms();
    const double step = 1e-3;
    const double noise = 4e-3;
    const double threshold = 0.100;
    const double wanted = enumerate(victim, aggressor, 0, 2, 1, threshold, noise, step).error;

    StreamTerms doubled = aggressor;
    for (auto& slot : doubled.transition)
      slot = {2 * slot[rise], 2 * slot[fall]};
    StreamTerms negated = victim;
    negated.transition[2] = {-victim.transition[2][rise], -victim.transition[2][fall]};
    StreamTerms swapped = victim;
    for (auto& slot : swapped.transition)
      slot = {slot[fall], slot[rise]};
    for (double moved : {statistical(victim, doubled, 0, 2, 1, threshold, noise, step, everything),
                         statistical(negated, aggressor, 0, 2, 1, threshold, noise, step, everything),
                         statistical(swapped, aggressor, 0, 2, 1, threshold, noise, step, everything)})
      CHECK(std::fabs(moved / wanted - 1) > 0.05);
  });

  // Splitting a point between two grid points adds a little spread, so the error ratio in the tail
  // converges as the square of the grid step: 19 % high at 1e-9 on a 0.1 mV grid, 0.7 % on 0.02 mV.
  check::run("terms off the grid keep their mean and miss enumeration by under 2 % at 1e-9", [] {
    StreamTerms victim = victim_terms();
    StreamTerms aggressor = aggressor_terms();
    for (auto& slot : victim.transition)
      slot = {slot[rise] * 1.0371, slot[fall] * 0.9833};
    for (auto& slot : aggressor.transition)
      slot = {slot[rise] * 1.113, slot[fall] * 0.917};
    const double step = 0.02e-3;
    const double noise = 1e-3;
    Distribution d = add_stream(point_mass(0.00123, step), victim, everything, stream_reach(aggressor), {{2, 1}});
    d = add_stream(d, aggressor, everything, Reach{});
    double mean = 0;
    for (std::size_t i = 0; i < d.p.size(); ++i)
      mean += d.p[i] * d.voltage(i);
    double wanted_mean = 0;
    for (unsigned pattern = 0; pattern < 1024; ++pattern) {
      std::vector<int> a, b;
      for (int i = 0; i < 6; ++i)
        a.push_back((pattern >> i) & 1);
      for (int i = 0; i < 4; ++i)
        b.push_back((pattern >> (6 + i)) & 1);
      if (a[2] == 1)
        wanted_mean += (0.00123 + stream_value(victim, a) + stream_value(aggressor, b)) / 512;
    }
    CHECK_NEAR(mean, wanted_mean, 1e-12);

    // A threshold that leaves the error near 1e-9
    double threshold = -0.16;
    while (enumerate(victim, aggressor, 0.00123, 2, 1, threshold, noise, step).error < 1e-9)
      threshold += 0.2e-3;
    const double wanted = enumerate(victim, aggressor, 0.00123, 2, 1, threshold, noise, step).error;
    const double found = statistical(victim, aggressor, 0.00123, 2, 1, threshold, noise, step,
                                     decision_window(threshold, noise, step));
    CHECK(wanted > 1e-9 && wanted < 1e-6);
    CHECK_NEAR(found / wanted, 1.0, 0.02);
  });

  check::run("garbled terms, steps, bits and distributions fail", [] {
    StreamTerms garbled = victim_terms();
    garbled.transition[1][fall] = std::nan("");
    CHECK_ERROR(add_stream(point_mass(0, 1e-3), garbled, everything, Reach{}), "not a number");
    CHECK_ERROR(point_mass(0, 0), "positive grid step");
    CHECK_ERROR(point_mass(std::nan(""), 1e-3), "finite voltage");
    CHECK_ERROR(add_stream(point_mass(0, 1e-3), victim_terms(), everything, Reach{}, {{6, 1}}), "slot from 0 to 5");
    CHECK_ERROR(add_stream(point_mass(0, 1e-3), victim_terms(), everything, Reach{}, {{2, 2}}), "0 or 1");
    CHECK_ERROR(add_stream(point_mass(0, 1e-3), victim_terms(), everything, Reach{}, {{2, 1}, {2, 0}}), "both 0 and 1");
    Distribution short_mass = point_mass(0, 1e-3);
    short_mass.p[0] = 0.5;
    CHECK_ERROR(error_probability(short_mass, 0, 1, 1e-3), "not 1");
    CHECK_ERROR(error_probability(point_mass(0, 1e-3), 0, 3, 1e-3), "0 or 1");
    CHECK_ERROR(decision_window(0, -1e-3, 1e-3), "noise of 0 or more");
  });

  check::run("random jitter on a linear ratio keeps it, and on a step gives the Gaussian tail both ways", [] {
    Bathtub ramp;
    for (int i = 0; i <= 400; ++i) {
      ramp.offset.push_back(-100e-12 + i * 0.5e-12);
      ramp.ber.push_back(0.2 + 1e9 * ramp.offset.back());
    }
    CHECK_NEAR(jitter_convolution(ramp, 2e-12, 13e-12), 0.2 + 1e9 * 13e-12, 1e-12);
    CHECK_NEAR(jitter_convolution(ramp, 0, 13.2e-12), 0.2 + 1e9 * 13.2e-12, 1e-12);

    // Unequal halves in both orders: 0.5 after a rising step at 20 ps, 0.3 before a falling one at -30 ps
    const Bathtub up = step_curve(20e-12, 0.5, 0.02e-12, -60e-12, 60e-12, true);
    const Bathtub down = step_curve(-30e-12, 0.3, 0.02e-12, -60e-12, 60e-12, false);
    for (double x : {6e-12, 8e-12, 10e-12}) {
      const double wanted = 0.5 * gaussian_tail((20e-12 - x) / 2e-12);
      CHECK_NEAR(jitter_convolution(up, 2e-12, x) / wanted, 1.0, 2e-3);
      const double mirrored = 0.3 * gaussian_tail((20e-12 - x) / 2e-12);
      CHECK_NEAR(jitter_convolution(down, 2e-12, -10e-12 - x) / mirrored, 1.0, 2e-3);
    }
    CHECK_ERROR(jitter_convolution(up, 2e-12, 50e-12), "further on each side");
    CHECK_ERROR(jitter_convolution(up, -1e-12, 0), "0 or more");
    Bathtub garbled = up;
    garbled.ber[10] = 1.5;
    CHECK_ERROR(jitter_convolution(garbled, 2e-12, 0), "not a probability");
    garbled = up;
    garbled.offset.pop_back();
    CHECK_ERROR(jitter_convolution(garbled, 2e-12, 0), "one ratio each");
  });

  check::run("clock shifts mix the ratio at the shifted offsets with their weights", [] {
    Bathtub ramp;
    for (int i = 0; i <= 200; ++i) {
      ramp.offset.push_back(-50e-12 + i * 0.5e-12);
      ramp.ber.push_back(0.25 + 2e9 * ramp.offset.back());
    }
    // Mean shift 0.25 * -3 ps + 0.75 * 1.2 ps = 0.15 ps
    const Bathtub mixed = shift_mixture(ramp, {-3e-12, 1.2e-12}, {0.25, 0.75});
    CHECK_NEAR(mixed.offset.front(), -47e-12, 1e-18);
    CHECK_NEAR(mixed.offset.back(), 48e-12, 1e-18);
    for (std::size_t i = 0; i < mixed.offset.size(); i += 17)
      CHECK_NEAR(mixed.ber[i], 0.25 + 2e9 * (mixed.offset[i] + 0.15e-12), 1e-12);

    // A step at 10 ps seen 4 ps early a third of the time and 2 ps late otherwise
    const Bathtub up = step_curve(10e-12, 0.5, 0.5e-12, -30e-12, 30e-12, true);
    const Bathtub split = shift_mixture(up, {4e-12, -2e-12}, {1.0 / 3, 2.0 / 3});
    auto at = [&](double x) {
      for (std::size_t i = 0; i < split.offset.size(); ++i)
        if (std::fabs(split.offset[i] - x) < 1e-15)
          return split.ber[i];
      return -1.0;
    };
    CHECK_NEAR(at(5e-12), 0.0, 1e-15);
    CHECK_NEAR(at(8e-12), 0.5 / 3, 1e-15);
    CHECK_NEAR(at(14e-12), 0.5, 1e-15);

    CHECK_ERROR(shift_mixture(up, {1e-12}, {0.9}), "not 1");
    CHECK_ERROR(shift_mixture(up, {1e-12, 2e-12}, {1.0}), "one weight for each");
    CHECK_ERROR(shift_mixture(up, {40e-12, -40e-12}, {0.5, 0.5}), "beyond the error-ratio curve");
    Bathtub uneven = up;
    uneven.offset[3] += 0.2e-12;
    CHECK_ERROR(shift_mixture(uneven, {0}, {1}), "uniform grid");
  });

  return check::finish("test_model_stateye");
}
