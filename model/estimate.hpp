#pragma once

#include <array>
#include <vector>

#include "model/byte_link.hpp"
#include "model/tails.hpp"

namespace model {

struct EstimateSettings {
  double target = 1e-12;
  double reach = 0.6 * unit_interval;  // scanned on each side of the sampling instant
  double step = 2e-12;                 // of the bathtub
  double eye_step = 0.5e-12;           // of the statistical eye before jitter
  double bin = 0.1e-3;                 // V, of its voltage distributions
  double fit_high = 1e-6;              // BER range of the dual-Dirac fit
  double fit_low = 1e-15;
  double density = 0.5;                // transition density of the data
};

struct SamplerEye {
  Bathtub bathtub;
  EyeEdges edges;
  DualDirac dirac;
  bool fitted = false;
  long latency = 0;       // period m decides bit 2m + latency
  double agreement = 0;   // noiseless decisions at the instant that match that bit
};

struct EyeEstimate {
  std::vector<int> lanes;
  std::vector<std::array<SamplerEye, 2>> eyes;  // one pair for each entry of lanes
  double margin_ui = 0;
  int worst_lane = -1;
  int worst_sampler = 0;
  long periods = 0;  // sampled by each sampler of each lane
};

// The eye of every lane on the ladder at the link's phase. Periods first..last (their line bits must be
// sent) give the bit that each sampler decides. The bathtubs are statistical eyes with independent bits:
// the distribution of each sample at offsets around its sampler's instant, decided with Gaussian noise
// against the sampler's offset, then averaged over the timing shifts of crosstalk on the clock pair and
// over random jitter.
EyeEstimate estimate_eyes(ByteLink& link, long first, long last, const EstimateSettings& settings);

}  // namespace model
