#pragma once

#include <cstddef>
#include <vector>

namespace model {

// Q(x): probability that a unit Gaussian exceeds x, and its inverse.
double gaussian_tail(double x);
double inverse_gaussian_tail(double p);

// Probability of a wrong decision on one sample that clears the threshold by `margin` (V, towards the
// sent bit), with Gaussian input noise and random jitter turned into voltage by the local slope.
double decision_error(double margin, double slope, double noise_rms, double rj_rms);

// Bit-error ratio against the sampling offset.
struct Bathtub {
  std::vector<double> offset;  // s, ascending
  std::vector<double> ber;
};

// Offsets where the bathtub rises through `target` on each side of the sampling instant (offset 0). A side
// that stays below target to the end of the scan is flagged as clamped and holds the scan's end, which is
// no edge and must not be reported as one.
struct EyeEdges {
  bool open = false;  // BER at the sampling instant is at most target
  double left = 0;
  double right = 0;
  bool left_clamped = false;
  bool right_clamped = false;
  bool clamped() const { return left_clamped || right_clamped; }
  double distance() const;  // from the sampling instant to the nearer edge, 0 when closed
};

EyeEdges eye_edges(const Bathtub& bathtub, double target);

// Dual-Dirac split of the bathtub tails: each tail follows (density / 2) Q(distance / sigma) from
// its inner Dirac.
struct DualDirac {
  double mu_left = 0;
  double mu_right = 0;
  double sigma_left = 0;
  double sigma_right = 0;
  double dj = 0;  // UI minus the distance between the inner Diracs, s
  double rj = 0;  // mean sigma, s
  std::size_t points = 0;
};

DualDirac fit_dual_dirac(const Bathtub& bathtub, double ui, double transition_density, double ber_high,
                         double ber_low);

// Index of the smallest value; the first one wins a tie.
std::size_t worst_index(const std::vector<double>& values);

// Twice the smallest distance from the shared sampling instant to any eye's edge.
double timing_margin(const std::vector<EyeEdges>& eyes);

}  // namespace model
