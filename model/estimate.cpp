#include "model/estimate.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "model/stateye.hpp"
#include "model/tables.hpp"

namespace model {

namespace {

// Bits of the clock pair's neighbour that move the crossing by more than this are taken pattern by
// pattern, at most `most_drivers` of them, so that a lane's own eye sees the clock shift its bits cause.
constexpr double driver_shift = 2e-12;
constexpr std::size_t most_drivers = 4;

// Bits of one stream by their index in period 0 (bit 2m + index in period m)
struct StreamBits {
  int stream = -1;
  std::vector<long> bits;
};

HeldBits held_slots(const StreamTerms& terms, const StreamBits& drivers, unsigned pattern)
{
  HeldBits held;
  for (std::size_t b = 0; b < drivers.bits.size(); ++b) {
    const long slot = terms.newest - drivers.bits[b];
    if (slot >= 0 && slot <= static_cast<long>(terms.transition.size()))
      held.push_back({slot, static_cast<int>((pattern >> b) & 1u)});
  }
  return held;
}

// Error ratio of one sample given its sent bit, for each pattern of the driver bits, with every other bit
// independent: the distribution of the sample decided against the threshold with Gaussian noise. The lane's
// own stream goes first, so that its main cursor lets the decision window drop most of the mass early, and
// the drivers' stream last, so that the streams before it are added once for every pattern.
std::vector<double> sample_errors(const PatternTerms& terms, int lane, long latency, int bit, const StreamBits& drivers,
                                  double threshold, double noise_rms, double bin)
{
  const StreamTerms* own = nullptr;
  const StreamTerms* driving = nullptr;
  std::vector<const StreamTerms*> order;
  for (const auto& stream : terms.streams) {
    if (stream.stream == lane)
      own = &stream;
    if (stream.stream == drivers.stream)
      driving = &stream;
    else if (stream.stream != lane)
      order.push_back(&stream);
  }
  if (!own)
    throw Error("lane " + std::to_string(lane) + " has no terms of its own at its sampler");
  if (own != driving)
    order.insert(order.begin(), own);
  if (driving)
    order.push_back(driving);

  std::vector<Reach> later(order.size());
  for (std::size_t k = order.size() - 1; k > 0; --k) {
    const Reach next = stream_reach(*order[k]);
    later[k - 1] = Reach{later[k].low + next.low, later[k].high + next.high};
  }

  // A sent bit outside the window of the sample leaves it unconditional, and the error ratio near one half.
  HeldBits sent;
  const long slot = own->newest - latency;
  if (slot >= 0 && slot <= static_cast<long>(own->transition.size()))
    sent.push_back({slot, bit});

  const Window window = decision_window(threshold, noise_rms, bin);
  Distribution sample = point_mass(terms.fixed, bin);
  const std::size_t shared = driving ? order.size() - 1 : order.size();
  for (std::size_t k = 0; k < shared; ++k)
    sample = add_stream(sample, *order[k], window, later[k], order[k] == own ? sent : HeldBits{});

  const unsigned patterns = 1u << drivers.bits.size();
  std::vector<double> errors(patterns, 0.0);
  for (unsigned pattern = 0; pattern < patterns; ++pattern) {
    if (!driving) {
      errors[pattern] = error_probability(sample, threshold, bit, noise_rms);
      continue;
    }
    HeldBits held = held_slots(*driving, drivers, pattern);
    if (driving == own) {
      bool clash = false;
      for (std::size_t b = 0; b < drivers.bits.size(); ++b)
        clash = clash || (drivers.bits[b] == latency && static_cast<int>((pattern >> b) & 1u) != bit);
      if (clash) {
        errors[pattern] = std::numeric_limits<double>::quiet_NaN();
        continue;
      }
      held.insert(held.end(), sent.begin(), sent.end());
    }
    errors[pattern] = error_probability(add_stream(sample, *driving, window, later.back(), held), threshold, bit,
                                        noise_rms);
  }
  return errors;
}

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

  // TIMING SHIFTS FROM CROSSTALK ON THE CLOCK PAIR
  // The bits that move the crossing most are taken pattern by pattern, and the rest of the shift for each
  // pattern as independent of the victim. Every pattern's shifts span the same range, so that their
  // mixtures share one grid.
  const double clock_slope = link.blocks().clock.clk_slope_v_per_s;
  const Window everything{-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
  std::array<StreamBits, 2> drivers;
  std::array<std::vector<std::vector<double>>, 2> shifts;
  std::array<std::vector<std::vector<double>>, 2> weights;
  double widest_shift = 0;
  for (int sampler = 0; sampler < 2; ++sampler) {
    const PatternTerms terms = link.crossing_terms(sampler);
    StreamBits& driver = drivers[static_cast<std::size_t>(sampler)];
    std::vector<std::pair<double, long>> moves;
    for (const auto& stream : terms.streams) {
      const PulseTerms pulse = pulse_terms(stream);
      for (std::size_t j = 0; j < pulse.cursor.size(); ++j) {
        const double move = std::fabs(pulse.cursor[j] / clock_slope);
        if (!std::isfinite(move))
          throw Error("the clock crossing's slope of " + std::to_string(clock_slope) + " V/s gives no timing shift");
        if (move >= driver_shift && (driver.stream < 0 || driver.stream == stream.stream)) {
          driver.stream = stream.stream;
          moves.push_back({move, stream.newest - static_cast<long>(j)});
        }
      }
    }
    std::sort(moves.begin(), moves.end(), [](const auto& a, const auto& b) { return a.first > b.first; });
    for (std::size_t b = 0; b < std::min(moves.size(), most_drivers); ++b)
      driver.bits.push_back(moves[b].second);

    for (unsigned pattern = 0; pattern < (1u << driver.bits.size()); ++pattern) {
      Distribution crosstalk = point_mass(terms.fixed, settings.bin);
      for (const auto& stream : terms.streams)
        crosstalk = add_stream(crosstalk, stream, everything, Reach{},
                               stream.stream == driver.stream ? held_slots(stream, driver, pattern) : HeldBits{});
      std::vector<double> shift;
      std::vector<double> weight;
      for (std::size_t i = 0; i < crosstalk.p.size(); ++i)
        if (crosstalk.p[i] > 0) {
          shift.push_back(crossing_shift(crosstalk.voltage(i), clock_slope, sampler == even_sampler));
          weight.push_back(crosstalk.p[i]);
          widest_shift = std::max(widest_shift, std::fabs(shift.back()));
        }
      shifts[static_cast<std::size_t>(sampler)].push_back(shift);
      weights[static_cast<std::size_t>(sampler)].push_back(weight);
    }
  }
  for (int sampler = 0; sampler < 2; ++sampler)
    for (std::size_t pattern = 0; pattern < shifts[static_cast<std::size_t>(sampler)].size(); ++pattern) {
      shifts[static_cast<std::size_t>(sampler)][pattern].insert(shifts[static_cast<std::size_t>(sampler)][pattern].end(),
                                                               {-widest_shift, widest_shift});
      weights[static_cast<std::size_t>(sampler)][pattern].insert(weights[static_cast<std::size_t>(sampler)][pattern].end(),
                                                                {0.0, 0.0});
    }

  // NOISE-ONLY ERROR RATIO ON A FINE GRID, BY SENT BIT AND DRIVER PATTERN
  const double pad = negligible_sigmas * assumptions.rj_rms + widest_shift + 2 * settings.eye_step;
  const long half = static_cast<long>(std::ceil((settings.reach + pad) / settings.eye_step));
  // [eye][bit][pattern]
  std::vector<std::array<std::array<std::vector<Bathtub>, 2>, 2>> noise_only(estimate.lanes.size());
  for (long j = -half; j <= half; ++j) {
    const double offset = static_cast<double>(j) * settings.eye_step;
    for (std::size_t i = 0; i < estimate.lanes.size(); ++i) {
      const int lane = estimate.lanes[i];
      for (int sampler = 0; sampler < 2; ++sampler) {
        const SamplerEye& eye = estimate.eyes[i][static_cast<std::size_t>(sampler)];
        const StreamBits& driver = drivers[static_cast<std::size_t>(sampler)];
        const PatternTerms terms = link.sample_terms(lane, sampler, offset);
        for (int bit = 0; bit < 2; ++bit) {
          const std::vector<double> errors = sample_errors(terms, lane, eye.latency, bit, driver,
                                                           link.sampler_offset(lane), assumptions.noise_rms,
                                                           settings.bin);
          auto& curves = noise_only[i][static_cast<std::size_t>(sampler)][static_cast<std::size_t>(bit)];
          curves.resize(errors.size());
          for (std::size_t pattern = 0; pattern < errors.size(); ++pattern) {
            curves[pattern].offset.push_back(offset);
            curves[pattern].ber.push_back(errors[pattern]);
          }
        }
      }
    }
  }

  // BATHTUBS WITH CLOCK SHIFTS AND RANDOM JITTER
  // A driver pattern that contradicts the sent bit has no chance given it; the others share it equally.
  const long reach = static_cast<long>(std::floor(settings.reach / settings.step + 1e-9));
  for (std::size_t i = 0; i < estimate.lanes.size(); ++i)
    for (int sampler = 0; sampler < 2; ++sampler) {
      SamplerEye& eye = estimate.eyes[i][static_cast<std::size_t>(sampler)];
      Bathtub mixed;
      for (int bit = 0; bit < 2; ++bit) {
        const auto& curves = noise_only[i][static_cast<std::size_t>(sampler)][static_cast<std::size_t>(bit)];
        std::size_t possible = 0;
        for (const auto& curve : curves)
          possible += std::isnan(curve.ber.front()) ? 0 : 1;
        for (std::size_t pattern = 0; pattern < curves.size(); ++pattern) {
          if (std::isnan(curves[pattern].ber.front()))
            continue;
          const Bathtub part = shift_mixture(curves[pattern], shifts[static_cast<std::size_t>(sampler)][pattern],
                                             weights[static_cast<std::size_t>(sampler)][pattern]);
          if (mixed.offset.empty()) {
            mixed.offset = part.offset;
            mixed.ber.assign(part.ber.size(), 0.0);
          }
          for (std::size_t k = 0; k < part.ber.size(); ++k)
            mixed.ber[k] += 0.5 * part.ber[k] / static_cast<double>(possible);
        }
      }
      for (long j = -reach; j <= reach; ++j) {
        const double offset = static_cast<double>(j) * settings.step;
        eye.bathtub.offset.push_back(offset);
        eye.bathtub.ber.push_back(jitter_convolution(mixed, assumptions.rj_rms, offset));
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
