#include "model/logic_reference.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <stdexcept>
#include <string>

#include "model/blocks.hpp"

namespace model {

namespace {

constexpr long total_limit = 0xffffff;
constexpr long point_limit = 0xffff;

}  // namespace

Arc longest_arc(std::uint32_t mask)
{
  Arc arc;
  if (mask == 0xffffffffu) {
    arc.length = phase_codes;
    arc.centre = phase_codes / 2;
    arc.run = mask;
    return arc;
  }

  // TWO LAPS, SO A RUN ACROSS CODE 0 IS COUNTED WHOLE
  int count = 0;
  int end = 0;
  for (int index = 0; index < 2 * phase_codes; ++index) {
    count = ((mask >> (index % phase_codes)) & 1u) ? count + 1 : 0;
    if (count > arc.length) {
      arc.length = count;
      end = index % phase_codes;
    }
  }
  if (arc.length == 0)
    return arc;

  arc.first = (end - arc.length + 1 + phase_codes) % phase_codes;
  arc.centre = (arc.first + (arc.length - 1) / 2) % phase_codes;
  for (int k = 0; k < arc.length; ++k)
    arc.run |= 1u << ((arc.first + k) % phase_codes);
  return arc;
}

void Score::add(int errors)
{
  if (errors < 0 || errors > point_limit)
    throw std::invalid_argument("an error count of " + std::to_string(errors) + " is outside 0 to 65535");
  if (errors == 0)
    ++error_free;
  total = total > total_limit - point_limit ? total_limit : total + errors;
}

int search_winner(const std::vector<Score>& settings)
{
  int best = -1;
  for (std::size_t i = 0; i < settings.size(); ++i) {
    const Score& score = settings[i];
    if (score.error_free == 0)
      continue;
    if (best < 0 || score.error_free > settings[static_cast<std::size_t>(best)].error_free ||
        (score.error_free == settings[static_cast<std::size_t>(best)].error_free &&
         score.total > settings[static_cast<std::size_t>(best)].total))
      best = static_cast<int>(i);
  }
  return best;
}

int compare_winner(const std::vector<Score>& candidates, const std::vector<bool>& legal)
{
  if (candidates.empty() || candidates.size() != legal.size())
    throw std::invalid_argument("the comparison needs one legality flag a candidate and at least one candidate");
  int best = 0;
  for (std::size_t i = 1; i < candidates.size(); ++i) {
    const Score& score = candidates[i];
    const Score& standing = candidates[static_cast<std::size_t>(best)];
    if (legal[i] && (score.error_free > standing.error_free ||
                     (score.error_free == standing.error_free && score.total > standing.total)))
      best = static_cast<int>(i);
  }
  return best;
}

int long_tap(int code)
{
  if (code < 0 || code > 5)
    throw std::invalid_argument("tap code " + std::to_string(code) + " is outside the 12-segment set");
  return (16 * code + 6) / 12;
}

int loop_delay(double instant, double launch, double crossing)
{
  if (!std::isfinite(instant) || !std::isfinite(launch) || !std::isfinite(crossing))
    throw std::invalid_argument("the loop delay needs finite instants");
  const long slot = static_cast<long>(std::floor((instant - launch - crossing) / unit_interval));
  return static_cast<int>(32 - slot);
}

int duty_walk(const std::vector<double>& volts, double offset_v)
{
  if (volts.size() != 32)
    throw std::invalid_argument("a duty walk needs the detector at all 32 codes");
  auto chopped = [&](double v) {
    const bool first = v + offset_v > 0;     // zq_high with swap 0
    const bool second = !(-v + offset_v > 0); // zq_high with swap 1, inverted
    return first && second ? 1 : (!first && !second ? -1 : 0);
  };
  auto decide = [&](int code) { return chopped(volts[static_cast<std::size_t>(code)]); };
  int below = -1, above = -1;
  for (int code = 16; code >= 0 && below < 0; --code) {
    const int decision = decide(code);
    if (decision < 0)
      below = code;
    else if (decision > 0)
      above = code;
  }
  if (below < 0)
    return -1;
  for (int code = 17; code < 32 && above < 0; ++code) {
    const int decision = decide(code);
    if (decision < 0)
      below = code;
    else if (decision > 0)
      above = code;
  }
  if (above < 0)
    return -1;

  // NEIGHBOURS: ONE MORE DECISION ON THE MEAN OF THEIR DETECTOR READINGS
  int result = (below + above) / 2;
  if (above == below + 1) {
    const double mean = 0.5 * (volts[static_cast<std::size_t>(below)] + volts[static_cast<std::size_t>(above)]);
    result = chopped(mean) < 0 ? above : below;
  }
  return result == 0 || result == 31 ? -1 : result;
}

int clock_correction(int skew_half_codes, int gain, bool damped)
{
  const int product = skew_half_codes * gain;
  const int size = damped ? (std::abs(product) + 2) / 4 : (std::abs(product) + 1) / 2;
  return product < 0 ? -size : size;
}

Centring centring(const Arc& overlap, int trim, int half_trim)
{
  Centring result;
  result.phase = overlap.centre;
  result.trim = trim;
  if (half_trim <= 0 || overlap.length % 2 != 0 || overlap.length == 32)
    return result;
  if (trim == 16) {
    result.trim = std::min(16 + half_trim, 31);
    return result;
  }
  result.phase = (overlap.centre + 1) % 32;
  result.trim = trim > 16 ? std::max(trim - half_trim, 16) : std::min(trim + half_trim, 16);
  return result;
}

}  // namespace model
