#include "model/tails.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "model/tables.hpp"

namespace model {

double gaussian_tail(double x)
{
  return 0.5 * std::erfc(x / std::sqrt(2.0));
}

double inverse_gaussian_tail(double p)
{
  if (!(p > 0 && p < 1))
    throw Error("inverse Gaussian tail needs a probability between 0 and 1");

  // Rational start (Acklam), then Newton steps on erfc.
  static const double a[] = {-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02,
                             1.383577518672690e+02, -3.066479806614716e+01, 2.506628277459239e+00};
  static const double b[] = {-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02,
                             6.680131188771972e+01, -1.328068155288572e+01};
  static const double c[] = {-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00,
                             -2.549671010173524e+00, 4.374664141464968e+00, 2.938163982698783e+00};
  static const double d[] = {7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00,
                             3.754408661907416e+00};
  double q = std::min(p, 1 - p);
  double x;
  if (q < 0.02425) {
    double r = std::sqrt(-2 * std::log(q));
    x = (((((c[0] * r + c[1]) * r + c[2]) * r + c[3]) * r + c[4]) * r + c[5]) /
        ((((d[0] * r + d[1]) * r + d[2]) * r + d[3]) * r + 1);
  } else {
    double u = q - 0.5;
    double r = u * u;
    x = (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * u /
        (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1);
  }
  // x is now the lower quantile of q; the tail variable is its negative.
  x = -x;
  for (int i = 0; i < 3; ++i) {
    double density = std::exp(-0.5 * x * x) / std::sqrt(2 * M_PI);
    x += (gaussian_tail(x) - q) / density;
  }
  return p <= 0.5 ? x : -x;
}

double decision_error(double margin, double slope, double noise_rms, double rj_rms)
{
  double sigma = std::sqrt(noise_rms * noise_rms + slope * slope * rj_rms * rj_rms);
  if (!(sigma > 0))
    return margin > 0 ? 0.0 : margin < 0 ? 1.0 : 0.5;
  return gaussian_tail(margin / sigma);
}

double EyeEdges::distance() const
{
  if (!open)
    return 0.0;
  // A clamped side's edge lies somewhere beyond the scan's end.
  if ((left_clamped && -left <= right) || (right_clamped && right <= -left))
    throw Error("the nearer edge of an eye lies beyond the scan");
  return std::min(-left, right);
}

EyeEdges eye_edges(const Bathtub& bathtub, double target)
{
  const auto& x = bathtub.offset;
  const auto& ber = bathtub.ber;
  if (x.size() < 2 || x.size() != ber.size())
    throw Error("a bathtub needs two or more points, one BER each");

  std::size_t centre = 0;
  for (std::size_t i = 1; i < x.size(); ++i)
    if (std::fabs(x[i]) < std::fabs(x[centre]))
      centre = i;

  EyeEdges edges;
  if (!(ber[centre] <= target))
    return edges;
  edges.open = true;

  // Crossing between two points, interpolated in log BER
  auto crossing = [&](std::size_t inside, std::size_t outside) {
    double low = std::log10(std::max(ber[inside], 1e-300));
    double high = std::log10(std::max(ber[outside], 1e-300));
    double level = std::log10(target);
    double fraction = high == low ? 0.0 : (level - low) / (high - low);
    return x[inside] + fraction * (x[outside] - x[inside]);
  };

  edges.left = x.front();
  edges.left_clamped = true;
  for (std::size_t i = centre; i > 0; --i)
    if (ber[i - 1] > target) {
      edges.left = crossing(i, i - 1);
      edges.left_clamped = false;
      break;
    }
  edges.right = x.back();
  edges.right_clamped = true;
  for (std::size_t i = centre; i + 1 < x.size(); ++i)
    if (ber[i + 1] > target) {
      edges.right = crossing(i, i + 1);
      edges.right_clamped = false;
      break;
    }
  return edges;
}

DualDirac fit_dual_dirac(const Bathtub& bathtub, double ui, double transition_density, double ber_high,
                         double ber_low)
{
  const auto& x = bathtub.offset;
  const auto& ber = bathtub.ber;
  std::size_t bottom = 0;
  for (std::size_t i = 1; i < ber.size(); ++i)
    if (ber[i] < ber[bottom])
      bottom = i;

  // Straight line x = mu + sign * sigma * q through one tail
  const double weight = 0.5 * transition_density;
  auto fit = [&](std::size_t from, std::size_t to, double& mu, double& sigma, double sign) {
    double n = 0, sq = 0, sx = 0, sqq = 0, sqx = 0;
    for (std::size_t i = from; i < to; ++i) {
      if (!(ber[i] <= ber_high && ber[i] >= ber_low) || !(ber[i] < weight))
        continue;
      double q = inverse_gaussian_tail(ber[i] / weight);
      n += 1;
      sq += q;
      sx += x[i];
      sqq += q * q;
      sqx += q * x[i];
    }
    double spread = n * sqq - sq * sq;
    if (n < 3 || !(spread > 0))
      throw Error("a bathtub tail holds fewer than three points between BER " + std::to_string(ber_low) + " and " +
                  std::to_string(ber_high) + " to fit");
    double slope = (n * sqx - sq * sx) / spread;
    mu = (sx - slope * sq) / n;
    sigma = sign * slope;
    return static_cast<std::size_t>(n);
  };

  DualDirac result;
  result.points = fit(0, bottom + 1, result.mu_left, result.sigma_left, 1.0);
  result.points += fit(bottom, x.size(), result.mu_right, result.sigma_right, -1.0);
  result.dj = ui - (result.mu_right - result.mu_left);
  result.rj = 0.5 * (result.sigma_left + result.sigma_right);
  return result;
}

std::size_t worst_index(const std::vector<double>& values)
{
  if (values.empty())
    throw Error("no value to pick the worst from");
  std::size_t worst = 0;
  for (std::size_t i = 1; i < values.size(); ++i)
    if (values[i] < values[worst])
      worst = i;
  return worst;
}

double timing_margin(const std::vector<EyeEdges>& eyes)
{
  std::vector<double> distances;
  for (const auto& eye : eyes)
    distances.push_back(eye.distance());
  return 2 * distances[worst_index(distances)];
}

}  // namespace model
