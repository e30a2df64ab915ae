#include "model/stateye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

#include "model/tables.hpp"

namespace model {

namespace {

void cover(Distribution& d, long low, long high)
{
  if (d.p.empty()) {
    d.first = low;
    d.p.assign(static_cast<std::size_t>(high - low + 1), 0.0);
    return;
  }
  const long last = d.first + static_cast<long>(d.p.size()) - 1;
  const long first = std::min(d.first, low);
  const long end = std::max(last, high);
  if (first == d.first && end == last)
    return;
  std::vector<double> p(static_cast<std::size_t>(end - first + 1), 0.0);
  std::copy(d.p.begin(), d.p.end(), p.begin() + (d.first - first));
  d.p.swap(p);
  d.first = first;
}

// Adds weight times `from` moved by `shift` volts. A moved point is split between the two grid points
// around it, which keeps the mean exactly and adds little spread where a finer rounding would add bias.
void add_moved(Distribution& into, const Distribution& from, double shift, double weight)
{
  into.below += weight * from.below;
  into.above += weight * from.above;
  if (from.p.empty())
    return;
  const double moved = shift / from.step;
  const double whole = std::floor(moved);
  const double fraction = moved - whole;
  const long low = from.first + static_cast<long>(whole);
  cover(into, low, low + static_cast<long>(from.p.size()));
  double* target = into.p.data() + (low - into.first);
  const double kept = weight * (1 - fraction);
  const double passed = weight * fraction;
  for (std::size_t i = 0; i < from.p.size(); ++i) {
    target[i] += kept * from.p[i];
    target[i + 1] += passed * from.p[i];
  }
}

// Moves the points that `rest` can no longer bring into the window to below or above, and trims empty ends.
void prune(Distribution& d, const Window& window, const Reach& rest)
{
  std::size_t low = 0;
  std::size_t high = d.p.size();
  while (low < high && (d.p[low] == 0 || d.voltage(low) + rest.high < window.low)) {
    d.below += d.p[low];
    ++low;
  }
  while (high > low && (d.p[high - 1] == 0 || d.voltage(high - 1) + rest.low > window.high)) {
    d.above += d.p[high - 1];
    --high;
  }
  if (low == 0 && high == d.p.size())
    return;
  d.p.erase(d.p.begin() + static_cast<long>(high), d.p.end());
  d.p.erase(d.p.begin(), d.p.begin() + static_cast<long>(low));
  d.first += static_cast<long>(low);
}

bool finite_terms(const StreamTerms& terms)
{
  if (!std::isfinite(terms.settled[0]) || !std::isfinite(terms.settled[1]))
    return false;
  for (const auto& slot : terms.transition)
    if (!std::isfinite(slot[rise]) || !std::isfinite(slot[fall]))
      return false;
  return true;
}

double gaussian_density(double u)
{
  return std::exp(-0.5 * u * u) / std::sqrt(2 * M_PI);
}

// Probability that a unit Gaussian falls between u0 and u1, from the tail nearer to each end
double gaussian_between(double u0, double u1)
{
  if (u0 >= 0)
    return gaussian_tail(u0) - gaussian_tail(u1);
  if (u1 <= 0)
    return gaussian_tail(-u1) - gaussian_tail(-u0);
  return 1 - gaussian_tail(u1) - gaussian_tail(-u0);
}

void check_curve(const Bathtub& curve)
{
  if (curve.offset.size() < 2 || curve.offset.size() != curve.ber.size())
    throw Error("an error-ratio curve needs two or more points, one ratio each");
  for (std::size_t i = 0; i < curve.ber.size(); ++i) {
    if (!(curve.ber[i] >= 0 && curve.ber[i] <= 1))
      throw Error("an error ratio of " + std::to_string(curve.ber[i]) + " is not a probability");
    if (i > 0 && !(curve.offset[i] > curve.offset[i - 1]))
      throw Error("the offsets of an error-ratio curve must rise");
  }
}

}  // namespace

double Distribution::voltage(std::size_t i) const
{
  return static_cast<double>(first + static_cast<long>(i)) * step;
}

double Distribution::total() const
{
  double sum = below + above;
  for (double value : p)
    sum += value;
  return sum;
}

Distribution point_mass(double voltage, double step)
{
  if (!(step > 0) || !std::isfinite(voltage))
    throw Error("a point mass needs a finite voltage and a positive grid step");
  Distribution origin;
  origin.step = step;
  origin.p = {1.0};
  Distribution d;
  d.step = step;
  add_moved(d, origin, voltage, 1.0);
  prune(d, Window{-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()}, Reach{});
  return d;
}

PulseTerms pulse_terms(const StreamTerms& terms)
{
  const std::size_t slots = terms.transition.size();
  std::vector<double> half_step(slots);
  PulseTerms pulse;
  pulse.level = 0.5 * (terms.settled[1] + terms.settled[0]);
  for (std::size_t k = 0; k < slots; ++k) {
    half_step[k] = 0.25 * (terms.transition[k][fall] - terms.transition[k][rise]);
    pulse.asymmetry.push_back(0.5 * (terms.transition[k][rise] + terms.transition[k][fall]));
  }
  pulse.cursor.push_back(0.5 * (terms.settled[1] - terms.settled[0]) - (slots > 0 ? half_step[0] : 0.0));
  for (std::size_t j = 1; j < slots; ++j)
    pulse.cursor.push_back(half_step[j - 1] - half_step[j]);
  if (slots > 0)
    pulse.cursor.push_back(half_step[slots - 1]);
  return pulse;
}

Reach stream_reach(const StreamTerms& terms)
{
  const PulseTerms pulse = pulse_terms(terms);
  Reach reach{pulse.level, pulse.level};
  for (double cursor : pulse.cursor) {
    reach.low -= std::fabs(cursor);
    reach.high += std::fabs(cursor);
  }
  for (double asymmetry : pulse.asymmetry) {
    reach.low += std::min(0.0, asymmetry);
    reach.high += std::max(0.0, asymmetry);
  }
  return reach;
}

Distribution add_stream(const Distribution& start, const StreamTerms& terms, const Window& window, const Reach& later,
                        const HeldBits& held)
{
  const long slots = static_cast<long>(terms.transition.size());
  if (!(start.step > 0))
    throw Error("a distribution needs a positive grid step");
  if (!finite_terms(terms))
    throw Error("stream " + std::to_string(terms.stream) + " has a level or transition that is not a number");
  std::vector<int> fixed(static_cast<std::size_t>(slots + 1), -1);
  for (const auto& [slot, bit] : held) {
    if (slot < 0 || slot > slots || (bit != 0 && bit != 1))
      throw Error("a held bit must be 0 or 1 at a slot from 0 to " + std::to_string(slots));
    int& value = fixed[static_cast<std::size_t>(slot)];
    if (value >= 0 && value != bit)
      throw Error("slot " + std::to_string(slot) + " is held at both 0 and 1");
    value = bit;
  }
  const PulseTerms pulse = pulse_terms(terms);
  auto symbol = [](int bit) { return bit ? 1.0 : -1.0; };
  auto chance = [&](long k, int bit) {
    const int value = fixed[static_cast<std::size_t>(k)];
    return value < 0 ? 0.5 : value == bit ? 1.0 : 0.0;
  };

  // What is still to come once bit newest - k is in
  std::vector<Reach> rest(static_cast<std::size_t>(slots + 1));
  rest.back() = later;
  for (long k = slots; k-- > 0;) {
    const double cursor = std::fabs(pulse.cursor[static_cast<std::size_t>(k + 1)]);
    const double asymmetry = pulse.asymmetry[static_cast<std::size_t>(k)];
    rest[static_cast<std::size_t>(k)] = Reach{rest[static_cast<std::size_t>(k + 1)].low - cursor + std::min(0.0, asymmetry),
                                              rest[static_cast<std::size_t>(k + 1)].high + cursor + std::max(0.0, asymmetry)};
  }

  // Newest bit
  std::array<Distribution, 2> state;
  for (int bit = 0; bit < 2; ++bit) {
    state[static_cast<std::size_t>(bit)].step = start.step;
    if (chance(0, bit) > 0)
      add_moved(state[static_cast<std::size_t>(bit)], start, pulse.level + symbol(bit) * pulse.cursor[0], chance(0, bit));
    prune(state[static_cast<std::size_t>(bit)], window, rest[0]);
  }

  // One older bit a slot
  for (long k = 0; k < slots; ++k) {
    const double cursor = pulse.cursor[static_cast<std::size_t>(k + 1)];
    const double asymmetry = pulse.asymmetry[static_cast<std::size_t>(k)];
    std::array<Distribution, 2> next;
    for (int older = 0; older < 2; ++older) {
      Distribution& into = next[static_cast<std::size_t>(older)];
      into.step = start.step;
      const double weight = chance(k + 1, older);
      if (weight == 0)
        continue;
      add_moved(into, state[static_cast<std::size_t>(older)], symbol(older) * cursor, weight);
      add_moved(into, state[static_cast<std::size_t>(1 - older)], symbol(older) * cursor + asymmetry, weight);
      prune(into, window, rest[static_cast<std::size_t>(k + 1)]);
    }
    state = std::move(next);
  }

  Distribution sum;
  sum.step = start.step;
  add_moved(sum, state[0], 0.0, 1.0);
  add_moved(sum, state[1], 0.0, 1.0);
  prune(sum, window, later);
  return sum;
}

Window decision_window(double threshold, double noise_rms, double step)
{
  if (!(noise_rms >= 0) || !(step > 0))
    throw Error("the decision window needs a noise of 0 or more and a positive grid step");
  const double half = negligible_sigmas * noise_rms + 2 * step;
  return Window{threshold - half, threshold + half};
}

double error_probability(const Distribution& distribution, double threshold, int bit, double noise_rms)
{
  if (bit != 0 && bit != 1)
    throw Error("a sent bit is 0 or 1");
  const double total = distribution.total();
  if (!(std::fabs(total - 1) < 1e-9))
    throw Error("a distribution sums to " + std::to_string(total) + ", not 1");
  double sum = bit ? distribution.below : distribution.above;
  for (std::size_t i = 0; i < distribution.p.size(); ++i)
    if (distribution.p[i] > 0) {
      const double margin = (bit ? 1.0 : -1.0) * (distribution.voltage(i) - threshold);
      sum += distribution.p[i] * decision_error(margin, 0, noise_rms, 0);
    }
  return std::min(sum, 1.0);
}

Bathtub shift_mixture(const Bathtub& error, const std::vector<double>& shift, const std::vector<double>& weight)
{
  check_curve(error);
  if (shift.empty() || shift.size() != weight.size())
    throw Error("a timing mixture needs one weight for each of one or more shifts");
  const std::size_t points = error.offset.size();
  const double grid = (error.offset.back() - error.offset.front()) / static_cast<double>(points - 1);
  for (std::size_t i = 1; i < points; ++i)
    if (std::fabs(error.offset[i] - error.offset[i - 1] - grid) > 1e-6 * grid)
      throw Error("a timing mixture needs a uniform grid");
  double sum = 0;
  for (double w : weight) {
    if (!(w >= 0))
      throw Error("a timing mixture has a negative weight");
    sum += w;
  }
  if (!(std::fabs(sum - 1) < 1e-9))
    throw Error("the weights of a timing mixture sum to " + std::to_string(sum) + ", not 1");

  const auto [least, most] = std::minmax_element(shift.begin(), shift.end());
  const long skip_low = static_cast<long>(std::ceil(-std::min(*least, 0.0) / grid));
  const long skip_high = static_cast<long>(std::ceil(std::max(*most, 0.0) / grid)) + 1;
  const long kept = static_cast<long>(points) - skip_low - skip_high;
  if (kept < 2)
    throw Error("the timing shifts reach beyond the error-ratio curve");

  Bathtub mixed;
  mixed.offset.assign(error.offset.begin() + skip_low, error.offset.begin() + skip_low + kept);
  mixed.ber.assign(static_cast<std::size_t>(kept), 0.0);
  for (std::size_t s = 0; s < shift.size(); ++s) {
    if (weight[s] == 0)
      continue;
    const double moved = shift[s] / grid;
    const long whole = static_cast<long>(std::floor(moved));
    const double fraction = moved - static_cast<double>(whole);
    for (long i = 0; i < kept; ++i) {
      const std::size_t at = static_cast<std::size_t>(i + skip_low + whole);
      mixed.ber[static_cast<std::size_t>(i)] +=
          weight[s] * ((1 - fraction) * error.ber[at] + fraction * error.ber[std::min(at + 1, points - 1)]);
    }
  }
  return mixed;
}

double jitter_convolution(const Bathtub& error, double rj_rms, double offset)
{
  check_curve(error);
  if (!(rj_rms >= 0))
    throw Error("random jitter must be 0 or more");
  const auto& x = error.offset;
  const auto& p = error.ber;
  const double reach = negligible_sigmas * rj_rms;
  if (offset - reach < x.front() || offset + reach > x.back())
    throw Error("the error ratio at " + std::to_string(offset * 1e12) + " ps needs the curve " +
                std::to_string(reach * 1e12) + " ps further on each side");

  const std::size_t above = static_cast<std::size_t>(std::upper_bound(x.begin(), x.end(), offset) - x.begin());
  if (!(rj_rms > 0)) {
    if (above == x.size())
      return p.back();
    const double fraction = (offset - x[above - 1]) / (x[above] - x[above - 1]);
    return p[above - 1] + fraction * (p[above] - p[above - 1]);
  }

  // Each segment: (c + d u) over u = (x - offset) / rj, weighted by the unit Gaussian
  std::size_t i = static_cast<std::size_t>(std::lower_bound(x.begin(), x.end(), offset - reach) - x.begin());
  i = i > 0 ? i - 1 : 0;
  double sum = 0;
  for (; i + 1 < x.size() && x[i] < offset + reach; ++i) {
    const double width = x[i + 1] - x[i];
    const double u0 = (x[i] - offset) / rj_rms;
    const double u1 = (x[i + 1] - offset) / rj_rms;
    const double c = p[i] + (p[i + 1] - p[i]) * (offset - x[i]) / width;
    const double d = (p[i + 1] - p[i]) * rj_rms / width;
    sum += c * gaussian_between(u0, u1) + d * (gaussian_density(u0) - gaussian_density(u1));
  }
  return std::max(sum, 0.0);
}

}  // namespace model
