#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "model/blocks.hpp"
#include "model/driver.hpp"

namespace model {

// Launch instants of a stream's bits on the ck1g grid.
struct Launch {
  double first = 0;                // bit 0, s
  Edge first_edge = rising_edge;   // ck1g source edge that launches bit 0
  double rising_shift = 0;         // TX duty error: launches on rising edges come this much later
  double falling_shift = 0;        // and those on falling edges this much

  Edge edge(long n) const;
  double time(long n) const;
};

// Bits of a stream in order, packed; bits before bit 0 read as `initial`.
class Bits {
public:
  Bits() : Bits(0) {}
  explicit Bits(int initial);

  void push(int bit);
  void reset(int initial);
  int at(long n) const;
  long size() const { return size_; }
  unsigned window(long low, int count) const;  // bit i of the result is bit low + i

  // As window(), for count up to 57, with low and low + count - 1 known to lie in -pad..size - 1
  unsigned window_unchecked(long low, int count) const
  {
    const long position = low + pad;
    const std::size_t word = static_cast<std::size_t>(position >> 6);
    const int shift = static_cast<int>(position & 63);
    std::uint64_t value = words_[word] >> shift;
    if (shift + count > 64)
      value |= words_[word + 1] << (64 - shift);
    return static_cast<unsigned>(value & ((std::uint64_t{1} << count) - 1));
  }
  long oldest() const { return -pad; }

private:
  static constexpr long pad = 1024;
  std::vector<std::uint64_t> words_;
  long size_ = 0;
  int initial_ = 0;
};

struct Stream {
  Launch launch;
  Cursors cursors;
  Bits bits;
  bool alternating = false;  // 1010..., bit n is 1 for even n (the forwarded clock)
};

// How a victim pair sees one stream: the segment step responses onto it and, on the stream's own
// pair, the differential level of one held segment.
struct Coupling {
  const PairSteps* steps = nullptr;
  double held_volts = 0;
  long span = 0;  // slots until its steps have settled, set by Link::settle_span
};

// EQUATIONS OF THE LINK

// Step response of one segment, by launching ck1g edge and direction, tau after the launching edge.
double step_response(const PairSteps& steps, Edge edge, Direction direction, double tau);

// Response at t to the stream's bit changing at n: the main cursor launched with bit n, the pre cursor
// (next bit inverted) one slot earlier and the post cursor (previous bit inverted) one slot later.
double transition_response(const PairSteps& steps, const Launch& launch, const Cursors& cursors, long n,
                           Direction direction, double t);
double transition_response(const PairSteps& steps, const Stream& stream, long n, Direction direction, double t);

// What is left of that change at t before it has settled: the response less its final value.
double transition_remainder(const PairSteps& steps, const Launch& launch, const Cursors& cursors, long n,
                            Direction direction, double t);

// Level of a stream that has long held `bit`, as one victim sees it.
double settled_level(const Coupling& coupling, const Cursors& cursors, int bit);

// Superposition at t: the settled level of the newest bit launched, less what every transition of the
// last `span` slots has still to move. Each step settles against its own final value, so unequal
// rising and falling finals in a table do not add up over a long stream.
double superposition(const Coupling& coupling, const Stream& stream, double t, long span);

// The streams of a ladder and how each victim pair sees each of them.
struct Link {
  std::vector<Stream> streams;
  std::vector<std::vector<Coupling>> coupling;  // [victim][stream]
  long span = 0;                                // slots until every step has settled

  void settle_span(double tolerance);
  double voltage(int victim, double t) const;
};

struct Sample {
  double value = 0;
  double slope = 0;      // V/s
  double curvature = 0;  // V/s^2

  double at(double shift) const { return value + shift * (slope + 0.5 * shift * curvature); }
};

// How one stream moves a victim's sample, for independent bits: its settled level by the newest bit and,
// slot by slot back from that bit, what a rising or a falling transition into the slot's bit has still to
// move. Slot k is bit newest - k in period 0 and bit 2m + newest - k in period m.
struct StreamTerms {
  int stream = 0;
  long newest = 0;
  std::array<double, 2> settled{};
  std::vector<std::array<double, 2>> transition;  // [slot][rise, fall], V
};

struct PatternTerms {
  double fixed = 0;  // alternating streams, V
  std::vector<StreamTerms> streams;
};

// Superposition at the instants m * 1 ns + phase of one victim, tabulated by bit pattern. build() takes
// the launches and the phase; reweigh() follows a change of the streams' cursors, refresh_levels() a
// change of held segments alone.
class PatternTable {
public:
  void build(const Link& link, int victim, double phase);
  void reweigh(const Link& link);
  void refresh_levels(const Link& link);
  Sample at(const Link& link, long m) const;
  PatternTerms terms(const Link& link) const;
  double phase() const { return phase_; }

private:
  static constexpr int chunk = 6;
  struct Entry {
    float value;
    float slope;
    float curvature;
  };
  struct Part {
    int stream = 0;
    long n0 = 0;
    long span = 0;   // slots before this one have settled
    std::vector<std::array<Sample, 2>> unit;  // one segment on the main cursor, slot j at index j + 3
    std::array<double, 2> settled;
    std::vector<std::array<Entry, 1 << (chunk + 1)>> chunks;
  };
  static std::vector<std::array<Sample, 2>> slot_sums(const Part& part, const Cursors& cursors);

  std::vector<Part> parts_;
  Sample fixed_;  // alternating streams, the same at every instant
  int victim_ = 0;
  double phase_ = 0;
};

}  // namespace model
