#pragma once

#include <array>
#include <vector>

#include "model/byte_link.hpp"
#include "model/tails.hpp"

namespace model {

struct EstimateSettings {
  double target = 1e-12;
  double reach = 0.6 * unit_interval;  // scanned on each side of the sampling instant
  double step = 2e-12;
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

// The eye of every lane on the ladder over periods first..last (their line bits must be sent), at the
// link's phase: the simulated samples of ones and zeros at offsets around each sampler's instant,
// each widened by Gaussian noise and random jitter through its slope.
EyeEstimate estimate_eyes(ByteLink& link, long first, long last, const EstimateSettings& settings);

}  // namespace model
