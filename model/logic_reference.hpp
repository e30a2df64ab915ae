#pragma once

#include <cstdint>
#include <vector>

namespace model {

// Longest circular run of set codes in a mask of the 32 phase codes, as the logic's run finder takes it.
// A run across code 0 is seen whole, and of equal runs the one that ends first counting from code 0 wins,
// a run across code 0 ending in the second lap.
struct Arc {
  int length = 0;
  int first = 0;
  int centre = 0;         // first + (length - 1) / 2 modulo 32, and 16 when every code is set
  std::uint32_t run = 0;  // codes of the run
};

Arc longest_arc(std::uint32_t mask);

// Error-free points and total errors of one tap setting, the total saturating at 24 bits as in the logic
struct Score {
  int error_free = 0;
  long total = 0;

  void add(int errors);
};

// Most error-free points, then the highest total; a full tie keeps the earlier setting. -1 if none is error-free.
int search_winner(const std::vector<Score>& settings);

// The first candidate stands, and a later legal one replaces it with more error-free points, or as many and a
// higher total.
int compare_winner(const std::vector<Score>& candidates, const std::vector<bool>& legal);

// Tap code of the 12-segment data set on 16 segments, round(code x 16 / 12) half up
int long_tap(int code);

// Result of the logic's duty walk on a path whose detector reads volts[code] (det_p less det_n, settled) through a
// comparator with offset_v at its + input: from code 16, down until a code is below half on both chopped
// decisions, then up from 17 until one is above on both, and the floor of the mean of the highest code below and
// the lowest above. Neighbouring bounds get one more chopped decision on the mean of their two readings, which
// keeps the upper code when it reads below half and the lower one otherwise, ties included. -1 when the walk
// must leave 0 to 31 or ends on 0 or 31.
int duty_walk(const std::vector<double>& volts, double offset_v);

// Clock trim step of the logic for an odd less even centre difference in half phase codes: gain trim steps a
// phase code, the product halved, or quartered once the skew has changed sign, and rounded away from zero.
int clock_correction(int skew_half_codes, int gain, bool damped);

// Phase code and clock trim after the centring. An overlap of an odd number of codes, or of all 32, keeps its centre
// and the trim. An even one, with half_trim above 0, takes the later of its two middle codes with the trim moved
// towards 16 by half_trim steps, stopping at 16, or, at a trim of 16, the earlier code with the trim half_trim
// higher.
struct Centring {
  int phase = 0;
  int trim = 16;
};

Centring centring(const Arc& overlap, int trim, int half_trim);

// Loop delay in line bits that the checker must find. Returned bit m of clock period p is 2p + 32 + s (rx_word
// of clk_word edge w holds periods 8(w - 2) to 8(w - 2) + 7), and the even sampler of period p, at `instant`
// into the period, takes line bit 2p + floor((instant - launch - crossing) / UI).
int loop_delay(double instant, double launch, double crossing);

}  // namespace model
