#include "model/superposition.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "model/tables.hpp"

namespace model {

Edge Launch::edge(long n) const
{
  bool same = (n & 1) == 0;
  return same == (first_edge == rising_edge) ? rising_edge : falling_edge;
}

double Launch::time(long n) const
{
  return first + static_cast<double>(n) * unit_interval + (edge(n) == falling_edge ? falling_shift : rising_shift);
}

Bits::Bits(int initial)
{
  reset(initial);
}

void Bits::reset(int initial)
{
  initial_ = initial ? 1 : 0;
  size_ = 0;
  words_.assign(static_cast<std::size_t>(pad / 64), initial_ ? ~std::uint64_t{0} : 0);
}

void Bits::push(int bit)
{
  long position = size_ + pad;
  std::size_t word = static_cast<std::size_t>(position >> 6);
  if (word >= words_.size())
    words_.push_back(0);
  std::uint64_t mask = std::uint64_t{1} << (position & 63);
  if (bit)
    words_[word] |= mask;
  else
    words_[word] &= ~mask;
  ++size_;
}

int Bits::at(long n) const
{
  if (n >= size_)
    throw Error("bit " + std::to_string(n) + " is asked for before it was sent (" + std::to_string(size_) + " known)");
  if (n < -pad)
    return initial_;
  long position = n + pad;
  return static_cast<int>((words_[static_cast<std::size_t>(position >> 6)] >> (position & 63)) & 1);
}

unsigned Bits::window(long low, int count) const
{
  if (low + count > size_)
    throw Error("bits up to " + std::to_string(low + count - 1) + " are asked for before they were sent (" +
                std::to_string(size_) + " known)");
  if (low < -pad)
    return initial_ ? (1u << count) - 1 : 0u;
  long position = low + pad;
  std::size_t word = static_cast<std::size_t>(position >> 6);
  int shift = static_cast<int>(position & 63);
  std::uint64_t value = words_[word] >> shift;
  if (shift + count > 64)
    value |= words_[word + 1] << (64 - shift);
  return static_cast<unsigned>(value & ((std::uint64_t{1} << count) - 1));
}

// EQUATIONS OF THE LINK

double step_response(const PairSteps& steps, Edge edge, Direction direction, double tau)
{
  return steps.step[edge][direction].at(tau);
}

double transition_response(const PairSteps& steps, const Launch& launch, const Cursors& cursors, long n,
                           Direction direction, double t)
{
  const Direction inverted = direction == rise ? fall : rise;
  double v = 0;
  if (cursors.main != 0)
    v += cursors.main * step_response(steps, launch.edge(n), direction, t - launch.time(n));
  if (cursors.pre != 0)
    v += cursors.pre * step_response(steps, launch.edge(n - 1), inverted, t - launch.time(n - 1));
  if (cursors.post != 0)
    v += cursors.post * step_response(steps, launch.edge(n + 1), inverted, t - launch.time(n + 1));
  return v;
}

double transition_response(const PairSteps& steps, const Stream& stream, long n, Direction direction, double t)
{
  return transition_response(steps, stream.launch, stream.cursors, n, direction, t);
}

double transition_remainder(const PairSteps& steps, const Launch& launch, const Cursors& cursors, long n,
                            Direction direction, double t)
{
  constexpr double long_after = 1.0;  // s, past the end of every table
  return transition_response(steps, launch, cursors, n, direction, t) -
         transition_response(steps, launch, cursors, n, direction, launch.time(n) + long_after);
}

double settled_level(const Coupling& coupling, const Cursors& cursors, int bit)
{
  double level = cursors.held * coupling.held_volts;
  if (coupling.steps) {
    const auto& step = coupling.steps->step;
    double swing = 0.25 * (step[rising_edge][rise].settled() + step[falling_edge][rise].settled() -
                           step[rising_edge][fall].settled() - step[falling_edge][fall].settled());
    level += (bit ? 0.5 : -0.5) * swing * (cursors.main - cursors.pre - cursors.post);
  }
  return level;
}

double superposition(const Coupling& coupling, const Stream& stream, double t, long span)
{
  if (!coupling.steps)
    return settled_level(coupling, stream.cursors, 0);
  const Bits& bits = stream.bits;
  const long newest = static_cast<long>(std::floor((t - stream.launch.first) / unit_interval)) + 2;
  const long oldest = newest - 2 - span;
  double v = settled_level(coupling, stream.cursors, bits.at(newest));
  int before = bits.at(oldest);
  for (long n = oldest + 1; n <= newest; ++n) {
    int bit = bits.at(n);
    if (bit != before)
      v += transition_remainder(*coupling.steps, stream.launch, stream.cursors, n, bit ? rise : fall, t);
    before = bit;
  }
  return v;
}

void Link::settle_span(double tolerance)
{
  span = 0;
  for (auto& victim : coupling)
    for (auto& c : victim) {
      double longest = 0;
      if (c.steps)
        for (const auto& edge : c.steps->step)
          for (const auto& step : edge)
            longest = std::max(longest, step.last_moving(tolerance));
      c.span = static_cast<long>(std::ceil(longest / unit_interval)) + 3;
      span = std::max(span, c.span);
    }
}

double Link::voltage(int victim, double t) const
{
  double v = 0;
  const auto& seen = coupling.at(static_cast<std::size_t>(victim));
  for (std::size_t s = 0; s < streams.size(); ++s)
    v += superposition(seen[s], streams[s], t, span);
  return v;
}

// PATTERN TABLES

void PatternTable::build(const Link& link, int victim, double phase)
{
  constexpr double h = 2e-12;
  phase_ = phase;
  victim_ = victim;
  parts_.clear();
  const auto& seen = link.coupling.at(static_cast<std::size_t>(victim));

  for (std::size_t s = 0; s < link.streams.size(); ++s) {
    const Coupling& coupling = seen[s];
    if (!coupling.steps && coupling.held_volts == 0)
      continue;
    Part part;
    part.stream = static_cast<int>(s);
    part.settled = {0, 0};
    part.n0 = static_cast<long>(std::floor((phase - link.streams[s].launch.first) / unit_interval));
    part.span = coupling.span;
    part.unit.resize(static_cast<std::size_t>(part.span + 4));

    // One segment on the main cursor, by transition slot. The pre cursor of slot j is the main cursor
    // of slot j + 1 going the other way, and the post cursor that of slot j - 1.
    if (coupling.steps) {
      const Launch& launch = link.streams[s].launch;
      const Cursors alone{1, 0, 0, 0};
      for (long j = -3; j <= part.span; ++j)
        for (int d = 0; d < 2; ++d) {
          auto f = [&](double t) {
            return transition_remainder(*coupling.steps, launch, alone, part.n0 - j, Direction(d), t);
          };
          const double before = f(phase - h);
          const double now = f(phase);
          const double after = f(phase + h);
          part.unit[static_cast<std::size_t>(j + 3)][static_cast<std::size_t>(d)] =
              Sample{now, (after - before) / (2 * h), (after - 2 * now + before) / (h * h)};
        }
    }
    parts_.push_back(std::move(part));
  }
  reweigh(link);
}

// Slot j + 2 holds transitions into bit n0 - j, for j from -2 to span - 1.
std::vector<std::array<Sample, 2>> PatternTable::slot_sums(const Part& part, const Cursors& cursors)
{
  std::vector<std::array<Sample, 2>> slot(static_cast<std::size_t>(part.span + 2));
  for (long j = -2; j < part.span; ++j)
    for (int d = 0; d < 2; ++d) {
      const std::size_t other = static_cast<std::size_t>(1 - d);
      const Sample& main = part.unit[static_cast<std::size_t>(j + 3)][static_cast<std::size_t>(d)];
      const Sample& pre = part.unit[static_cast<std::size_t>(j + 4)][other];
      const Sample& post = part.unit[static_cast<std::size_t>(j + 2)][other];
      slot[static_cast<std::size_t>(j + 2)][static_cast<std::size_t>(d)] =
          Sample{cursors.main * main.value + cursors.pre * pre.value + cursors.post * post.value,
                 cursors.main * main.slope + cursors.pre * pre.slope + cursors.post * post.slope,
                 cursors.main * main.curvature + cursors.pre * pre.curvature + cursors.post * post.curvature};
    }
  return slot;
}

void PatternTable::reweigh(const Link& link)
{
  constexpr double negligible = 2e-5;  // V, a stream that moves the victim less than this is left out
  constexpr double largest_shift = 30e-12;
  const auto& seen = link.coupling.at(static_cast<std::size_t>(victim_));
  fixed_ = Sample{};

  for (auto& part : parts_) {
    const Coupling& coupling = seen[static_cast<std::size_t>(part.stream)];
    const Stream& stream = link.streams[static_cast<std::size_t>(part.stream)];
    const Cursors& cursors = stream.cursors;
    for (int bit = 0; bit < 2; ++bit)
      part.settled[static_cast<std::size_t>(bit)] = settled_level(coupling, cursors, bit);
    part.chunks.clear();

    // Slots of the stream's own cursor weights
    const std::vector<std::array<Sample, 2>> slot = slot_sums(part, cursors);
    double reach = std::fabs(part.settled[1] - part.settled[0]);
    for (const auto& sums : slot)
      reach += std::max(std::fabs(sums[0].value) + std::fabs(sums[0].slope) * largest_shift,
                        std::fabs(sums[1].value) + std::fabs(sums[1].slope) * largest_shift);
    if (reach < negligible && coupling.held_volts == 0)
      continue;

    // Each table adds one slot at a time to the table of the slots before it.
    const long chunks = (part.span + 2 + chunk - 1) / chunk;
    std::vector<std::array<Sample, 1 << (chunk + 1)>> tables(static_cast<std::size_t>(chunks));
    for (long c = 0; c < chunks; ++c) {
      auto& table = tables[static_cast<std::size_t>(c)];
      table[0] = table[1] = Sample{};
      for (int i = 1; i <= chunk; ++i) {
        const long j = -2 + chunk * c + chunk - i;
        const unsigned size = 1u << i;
        for (unsigned index = 2 * size; index-- > 0;) {
          Sample sum = table[index & (size - 1)];
          const int bit = (index >> i) & 1;
          const int previous = (index >> (i - 1)) & 1;
          if (bit != previous && j < part.span) {
            const Sample& add = slot[static_cast<std::size_t>(j + 2)][bit ? rise : fall];
            sum.value += add.value;
            sum.slope += add.slope;
            sum.curvature += add.curvature;
          }
          table[index] = sum;
        }
      }
    }

    // An alternating stream shows every instant the same pattern.
    if (stream.alternating) {
      const bool newest_even = (part.n0 & 1) == 0;
      const unsigned pattern = (newest_even ? 0x155u : 0x0aau) & ((1u << (chunk + 1)) - 1);
      fixed_.value += part.settled[newest_even ? 1 : 0];
      for (const auto& table : tables) {
        fixed_.value += table[pattern].value;
        fixed_.slope += table[pattern].slope;
        fixed_.curvature += table[pattern].curvature;
      }
      continue;
    }

    part.chunks.resize(tables.size());
    for (std::size_t c = 0; c < tables.size(); ++c)
      for (std::size_t index = 0; index < tables[c].size(); ++index) {
        const Sample& sum = tables[c][index];
        part.chunks[c][index] = Entry{static_cast<float>(sum.value), static_cast<float>(sum.slope),
                                      static_cast<float>(sum.curvature)};
      }
  }
}

void PatternTable::refresh_levels(const Link& link)
{
  const auto& seen = link.coupling.at(static_cast<std::size_t>(victim_));
  for (auto& part : parts_) {
    if (part.chunks.empty())
      continue;
    const Stream& stream = link.streams[static_cast<std::size_t>(part.stream)];
    for (int bit = 0; bit < 2; ++bit)
      part.settled[static_cast<std::size_t>(bit)] =
          settled_level(seen[static_cast<std::size_t>(part.stream)], stream.cursors, bit);
  }
}

Sample PatternTable::at(const Link& link, long m) const
{
  Sample total = fixed_;
  for (const auto& part : parts_) {
    if (part.chunks.empty())
      continue;
    const Bits& bits = link.streams[static_cast<std::size_t>(part.stream)].bits;
    const long newest = 2 * m + part.n0 + 2;
    const long oldest = 2 * m + part.n0 - part.span;
    if (newest >= bits.size() || oldest - chunk < bits.oldest())
      throw Error("bit " + std::to_string(newest) + " of a stream is asked for before it was sent (" +
                  std::to_string(bits.size()) + " known)");
    total.value += part.settled[bits.window_unchecked(newest, 1)];
    long low = newest - chunk;
    for (const auto& table : part.chunks) {
      const Entry& add = table[bits.window_unchecked(low, chunk + 1)];
      total.value += add.value;
      total.slope += add.slope;
      total.curvature += add.curvature;
      low -= chunk;
    }
  }
  return total;
}

PatternTerms PatternTable::terms(const Link& link) const
{
  PatternTerms terms;
  terms.fixed = fixed_.value;
  for (const auto& part : parts_) {
    if (part.chunks.empty())
      continue;
    StreamTerms stream;
    stream.stream = part.stream;
    stream.newest = part.n0 + 2;
    stream.settled = part.settled;
    for (const auto& sums : slot_sums(part, link.streams[static_cast<std::size_t>(part.stream)].cursors))
      stream.transition.push_back({sums[rise].value, sums[fall].value});
    terms.streams.push_back(std::move(stream));
  }
  return terms;
}

}  // namespace model
