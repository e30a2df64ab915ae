#include "model/estimate.hpp"

#include <cmath>

#include "model/tables.hpp"

namespace model {

namespace {

// Q(38) is below the smallest double, so a sample that far from the threshold adds nothing.
constexpr double far_tail = 38;

}  // namespace

EyeEstimate estimate_eyes(ByteLink& link, long first, long last, const EstimateSettings& settings)
{
  if (last <= first)
    throw Error("the eye estimate needs at least two clock periods of sent bits");
  if (last > link.latest_period())
    throw Error("the eye estimate asks for period " + std::to_string(last) + " beyond the bits sent");

  EyeEstimate estimate;
  estimate.periods = last - first + 1;
  for (int lane = 0; lane < link.lanes(); ++lane)
    if (link.on_ladder(lane))
      estimate.lanes.push_back(lane);
  estimate.eyes.resize(estimate.lanes.size());

  const Assumptions& assumptions = link.assumptions();
  const long periods = estimate.periods;

  // BIT DECIDED IN EACH PERIOD
  // The bit that best matches the noiseless decisions at the instant, among those in reach of it.
  for (std::size_t i = 0; i < estimate.lanes.size(); ++i) {
    const int lane = estimate.lanes[i];
    for (int sampler = 0; sampler < 2; ++sampler) {
      std::vector<int> decided(static_cast<std::size_t>(periods));
      for (long m = first; m <= last; ++m)
        decided[static_cast<std::size_t>(m - first)] =
            link.probe(lane, sampler, m).value - link.sampler_offset(lane) > 0 ? 1 : 0;
      const double instant = link.sample_instant(lane, sampler, 0) - link.blocks().edges.launch_s;
      const long newest = static_cast<long>(std::floor(instant / unit_interval));
      SamplerEye& eye = estimate.eyes[i][static_cast<std::size_t>(sampler)];
      long best = 0;
      long best_matches = -1;
      for (long k = newest - link.span(); k <= newest; ++k) {
        long matches = 0;
        for (long m = first; m <= last; ++m)
          matches += decided[static_cast<std::size_t>(m - first)] == link.line_bit(lane, 2 * m + k);
        if (matches > best_matches) {
          best_matches = matches;
          best = k;
        }
      }
      eye.latency = best;
      eye.agreement = static_cast<double>(best_matches) / static_cast<double>(periods);
    }
  }

  // BATHTUBS
  const long reach = static_cast<long>(std::floor(settings.reach / settings.step + 1e-9));
  for (long j = -reach; j <= reach; ++j) {
    const double offset = static_cast<double>(j) * settings.step;
    for (std::size_t i = 0; i < estimate.lanes.size(); ++i) {
      const int lane = estimate.lanes[i];
      const double threshold = link.sampler_offset(lane);
      for (int sampler = 0; sampler < 2; ++sampler) {
        SamplerEye& eye = estimate.eyes[i][static_cast<std::size_t>(sampler)];
        double sum = 0;
        for (long m = first; m <= last; ++m) {
          const Sample sample = link.probe(lane, sampler, m, offset);
          const int bit = link.line_bit(lane, 2 * m + eye.latency);
          const double margin = (bit ? 1.0 : -1.0) * (sample.value - threshold);
          const double sigma = std::sqrt(assumptions.noise_rms * assumptions.noise_rms +
                                         sample.slope * sample.slope * assumptions.rj_rms * assumptions.rj_rms);
          if (margin < far_tail * sigma)
            sum += decision_error(margin, sample.slope, assumptions.noise_rms, assumptions.rj_rms);
        }
        eye.bathtub.offset.push_back(offset);
        eye.bathtub.ber.push_back(sum / static_cast<double>(periods));
      }
    }
  }

  // EDGES, SPLIT AND MARGIN
  std::vector<EyeEdges> all;
  for (auto& pair : estimate.eyes)
    for (auto& eye : pair) {
      eye.edges = eye_edges(eye.bathtub, settings.target);
      try {
        eye.dirac = fit_dual_dirac(eye.bathtub, unit_interval, settings.density, settings.fit_high, settings.fit_low);
        eye.fitted = true;
      } catch (const Error&) {
        eye.fitted = false;
      }
      all.push_back(eye.edges);
    }
  std::vector<double> distances;
  for (const auto& edges : all)
    distances.push_back(edges.distance());
  const std::size_t worst = worst_index(distances);
  estimate.worst_lane = estimate.lanes[worst / 2];
  estimate.worst_sampler = static_cast<int>(worst % 2);
  estimate.margin_ui = timing_margin(all) / unit_interval;
  return estimate;
}

}  // namespace model
