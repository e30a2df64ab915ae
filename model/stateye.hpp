#pragma once

#include <cstddef>
#include <utility>
#include <vector>

#include "model/superposition.hpp"
#include "model/tails.hpp"

namespace model {

// Gaussian tails beyond this many sigmas (Q(9) = 1.1e-19) are left out.
constexpr double negligible_sigmas = 9;

// Probability distribution of a voltage: p[i] at (first + i) step, with the mass already known to end
// below or above the window of interest.
struct Distribution {
  double step = 0;  // V
  long first = 0;
  std::vector<double> p;
  double below = 0;
  double above = 0;

  double voltage(std::size_t i) const;
  double total() const;
};

Distribution point_mass(double voltage, double step);

// Least and most that some voltages can add
struct Reach {
  double low = 0;
  double high = 0;
};

// Final voltages that matter; mass that can no longer end inside goes to below or above.
struct Window {
  double low = 0;
  double high = 0;
};

Reach stream_reach(const StreamTerms& terms);

// The same sample by pulse cursors: level + sum of x_j cursor_j over symbols x_j = +-1 of bits newest - j,
// + asymmetry_k wherever bits newest - k and newest - k - 1 differ. The cursors are the mean of the
// rising and falling responses, and the asymmetry what a transition adds beyond them. Their sums stay
// near the eye's own size, where the remainders of a lossy channel's steps add up to volts.
struct PulseTerms {
  double level = 0;
  std::vector<double> cursor;      // one a bit, newest first
  std::vector<double> asymmetry;   // one a slot
};
PulseTerms pulse_terms(const StreamTerms& terms);

// Bits held at a value, by slot (bit newest - slot)
using HeldBits = std::vector<std::pair<long, int>>;

// ISI distribution of one stream by its double-edge response, with every bit independent and
// equiprobable, convolved with `start`. `later` bounds what the streams still to come can add. Held
// bits make the result conditional on them.
Distribution add_stream(const Distribution& start, const StreamTerms& terms, const Window& window, const Reach& later,
                        const HeldBits& held = {});

// Voltages around a threshold where Gaussian noise can still turn a decision
Window decision_window(double threshold, double noise_rms, double step);

// Probability of deciding against `bit` for a sample of this distribution plus Gaussian noise
double error_probability(const Distribution& distribution, double threshold, int bit, double noise_rms);

// Error ratio averaged over timing shifts of the sampling instant, error(x + shift) with the ratio taken as
// linear between points of a uniform grid. The result keeps the points where every shift stays on the grid.
Bathtub shift_mixture(const Bathtub& error, const std::vector<double>& shift, const std::vector<double>& weight);

// Error ratio at `offset` under Gaussian random jitter: error(offset + t) averaged over t, the ratio taken
// as linear between its points.
double jitter_convolution(const Bathtub& error, double rj_rms, double offset);

}  // namespace model
