#pragma once

#include <array>

namespace model {

// Select codes of one segment side.
enum Select { park = 0, main_cursor = 1, pre_cursor = 2, post_cursor = 3, held_high = 4, held_low = 5 };

// Segments on each cursor stream, a side counting half, and the static level of held segments in
// segments (a segment held high on P and low on N counts +1).
struct Cursors {
  double main = 0;
  double pre = 0;
  double post = 0;
  double held = 0;

  bool operator==(const Cursors& other) const
  {
    return main == other.main && pre == other.pre && post == other.post && held == other.held;
  }
  bool operator!=(const Cursors& other) const { return !(*this == other); }
};

// Data lane: sides 0..15 are the P sides of segments 0..15, sides 16..31 their N sides.
Cursors data_cursors(const std::array<int, 32>& sides);

// Forwarded clock: sides 0..3 P, 4..7 N; a clock segment has four legs, so it counts as four data segments.
Cursors clock_cursors(const std::array<int, 8>& sides);

}  // namespace model
