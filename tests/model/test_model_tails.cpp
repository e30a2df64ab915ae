#include <cmath>
#include <vector>

#include "tests/meas/check.hpp"
#include "model/tables.hpp"
#include "model/tails.hpp"

using namespace model;

namespace {

// Bathtub of a dual-Dirac jitter: each crossing two Diracs dj apart, each with its own Gaussian.
Bathtub dual_dirac_bathtub(double ui, double dj, double sigma_left, double sigma_right, double density)
{
  Bathtub bathtub;
  for (double x = -0.5 * ui; x <= 0.5 * ui + 1e-15; x += 0.5e-12) {
    double left = 0.5 * gaussian_tail((x - (-0.5 * ui + 0.5 * dj)) / sigma_left) +
                  0.5 * gaussian_tail((x - (-0.5 * ui - 0.5 * dj)) / sigma_left);
    double right = 0.5 * gaussian_tail(((0.5 * ui - 0.5 * dj) - x) / sigma_right) +
                   0.5 * gaussian_tail(((0.5 * ui + 0.5 * dj) - x) / sigma_right);
    bathtub.offset.push_back(x);
    bathtub.ber.push_back(density * (left + right));
  }
  return bathtub;
}

}  // namespace

int main()
{
  check::run("Gaussian tail against erfc and its table values", [] {
    for (double x : {-2.0, 0.0, 0.5, 1.0, 3.0, 7.0, 12.0})
      CHECK_NEAR(gaussian_tail(x) / (0.5 * std::erfc(x / std::sqrt(2.0))), 1.0, 1e-14);
    CHECK_NEAR(gaussian_tail(1.0), 0.158655253931457, 1e-14);
    CHECK_NEAR(gaussian_tail(3.0), 1.3498980316301e-3, 1e-15);
    CHECK_NEAR(inverse_gaussian_tail(1e-12), 7.03448383, 1e-7);
    CHECK_NEAR(inverse_gaussian_tail(0.5), 0.0, 1e-12);
    CHECK_NEAR(inverse_gaussian_tail(0.975), -1.95996398, 1e-7);
    for (double p : {1e-15, 1e-9, 3e-4, 0.2})
      CHECK_NEAR(gaussian_tail(inverse_gaussian_tail(p)) / p, 1.0, 1e-9);
    CHECK_ERROR(inverse_gaussian_tail(0), "between 0 and 1");
  });

  check::run("decision error adds noise and jitter through the slope", [] {
    // 3 mV of noise and 2 ps on 2 mV/ps make 5 mV, so 10 mV of margin is two sigma.
    CHECK_NEAR(decision_error(10e-3, 2e9, 3e-3, 2e-12), gaussian_tail(2.0), 1e-15);
    CHECK_NEAR(decision_error(-10e-3, 2e9, 3e-3, 2e-12), gaussian_tail(-2.0), 1e-15);
    CHECK_NEAR(decision_error(10e-3, 0, 0, 2e-12), 0.0, 0);
    // Without noise a sample on the threshold goes either way.
    CHECK_NEAR(decision_error(0, 0, 0, 0), 0.5, 0);
    CHECK_NEAR(decision_error(-1e-9, 0, 0, 0), 1.0, 0);
  });

  check::run("dual-Dirac fit of a known mixture", [] {
    const double ui = 500e-12;
    Bathtub bathtub = dual_dirac_bathtub(ui, 60e-12, 3e-12, 5e-12, 0.5);
    DualDirac fit = fit_dual_dirac(bathtub, ui, 0.5, 1e-6, 1e-15);
    CHECK_NEAR(fit.dj, 60e-12, 0.5e-12);
    CHECK_NEAR(fit.sigma_left, 3e-12, 0.05e-12);
    CHECK_NEAR(fit.sigma_right, 5e-12, 0.05e-12);
    CHECK_NEAR(fit.rj, 4e-12, 0.05e-12);
    CHECK_NEAR(fit.mu_left, -0.5 * ui + 30e-12, 0.3e-12);
    CHECK(fit.points > 20);

    // Twice the jitter halves nothing else: dj stays and rj doubles.
    DualDirac wider = fit_dual_dirac(dual_dirac_bathtub(ui, 60e-12, 6e-12, 10e-12, 0.5), ui, 0.5, 1e-6, 1e-15);
    CHECK_NEAR(wider.dj, 60e-12, 0.8e-12);
    CHECK_NEAR(wider.rj, 8e-12, 0.1e-12);

    Bathtub flat;
    flat.offset = {-1e-12, 0, 1e-12};
    flat.ber = {0.5, 0.5, 0.5};
    CHECK_ERROR(fit_dual_dirac(flat, ui, 0.5, 1e-6, 1e-15), "fewer than three points");
  });

  check::run("eye edges at the target and a closed eye", [] {
    const double ui = 500e-12;
    Bathtub bathtub = dual_dirac_bathtub(ui, 60e-12, 3e-12, 5e-12, 0.5);
    // Each tail reaches 1e-12 where its inner Dirac is Q^-1(4e-12) sigma away.
    const double q = inverse_gaussian_tail(1e-12 / 0.25);
    EyeEdges edges = eye_edges(bathtub, 1e-12);
    CHECK(edges.open);
    CHECK_NEAR(edges.left, -0.5 * ui + 30e-12 + q * 3e-12, 0.2e-12);
    CHECK_NEAR(edges.right, 0.5 * ui - 30e-12 - q * 5e-12, 0.2e-12);
    CHECK_NEAR(edges.distance(), edges.right, 0);

    Bathtub shifted = bathtub;
    for (auto& x : shifted.offset)
      x += 150e-12;  // the left inner Dirac now sits 70 ps before the instant
    EyeEdges late = eye_edges(shifted, 1e-12);
    CHECK_NEAR(late.distance(), -late.left, 0);
    CHECK_NEAR(late.left, -70e-12 + q * 3e-12, 0.2e-12);

    for (auto& x : shifted.offset)
      x += 150e-12;
    CHECK(!eye_edges(shifted, 1e-12).open);
    CHECK_NEAR(eye_edges(shifted, 1e-12).distance(), 0, 0);
  });

  check::run("an edge beyond the scan is flagged and never measured, on either side", [] {
    const double ui = 500e-12;
    const Bathtub whole = dual_dirac_bathtub(ui, 60e-12, 3e-12, 5e-12, 0.5);
    const double q = inverse_gaussian_tail(1e-12 / 0.25);
    const double left = -0.5 * ui + 30e-12 + q * 3e-12;
    const double right = 0.5 * ui - 30e-12 - q * 5e-12;
    auto cut = [&](double from, double to) {
      Bathtub part;
      for (std::size_t i = 0; i < whole.offset.size(); ++i)
        if (whole.offset[i] >= from - 1e-15 && whole.offset[i] <= to + 1e-15) {
          part.offset.push_back(whole.offset[i]);
          part.ber.push_back(whole.ber[i]);
        }
      return part;
    };

    // The scan's end is nearer than the edge found on the other side: no distance can be given.
    EyeEdges short_right = eye_edges(cut(-250e-12, 150e-12), 1e-12);
    CHECK(short_right.open && short_right.right_clamped && !short_right.left_clamped);
    CHECK_NEAR(short_right.left, left, 0.2e-12);
    CHECK_NEAR(short_right.right, 150e-12, 1e-15);
    CHECK_ERROR(short_right.distance(), "beyond the scan");
    EyeEdges short_left = eye_edges(cut(-150e-12, 250e-12), 1e-12);
    CHECK(short_left.open && short_left.left_clamped && !short_left.right_clamped);
    CHECK_NEAR(short_left.right, right, 0.2e-12);
    CHECK_ERROR(short_left.distance(), "beyond the scan");
    EyeEdges neither = eye_edges(cut(-100e-12, 100e-12), 1e-12);
    CHECK(neither.left_clamped && neither.right_clamped && neither.clamped());
    CHECK_ERROR(neither.distance(), "beyond the scan");
    CHECK_ERROR(timing_margin({eye_edges(whole, 1e-12), neither}), "beyond the scan");

    // The edge found is the nearer one, so it gives the distance.
    EyeEdges far_right = eye_edges(cut(-250e-12, 230e-12), 1e-12);
    CHECK(far_right.left_clamped == false && far_right.right_clamped == false);
    Bathtub late = whole;
    for (auto& x : late.offset)
      x += 150e-12;
    EyeEdges clipped = eye_edges(late, 1e-12);
    Bathtub cropped;
    for (std::size_t i = 0; i < late.offset.size(); ++i)
      if (late.offset[i] <= 200e-12) {
        cropped.offset.push_back(late.offset[i]);
        cropped.ber.push_back(late.ber[i]);
      }
    EyeEdges kept = eye_edges(cropped, 1e-12);
    CHECK(kept.right_clamped && !kept.left_clamped && !clipped.right_clamped);
    CHECK_NEAR(kept.distance(), -(left + 150e-12), 0.2e-12);
    CHECK_NEAR(kept.distance(), clipped.distance(), 0);
    Bathtub early = cropped;
    for (std::size_t i = 0; i < cropped.offset.size(); ++i) {
      early.offset[i] = -cropped.offset[cropped.offset.size() - 1 - i];
      early.ber[i] = cropped.ber[cropped.offset.size() - 1 - i];
    }
    EyeEdges mirrored = eye_edges(early, 1e-12);
    CHECK(mirrored.left_clamped && !mirrored.right_clamped);
    CHECK_NEAR(mirrored.distance(), kept.distance(), 1e-18);
  });

  check::run("worst lane picks in both orders", [] {
    CHECK(worst_index({0.30, 0.10, 0.20}) == 1);
    CHECK(worst_index({0.10, 0.30, 0.20}) == 0);
    CHECK(worst_index({0.20, 0.30, 0.10}) == 2);
    CHECK_ERROR(worst_index({}), "no value");

    EyeEdges wide;
    wide.open = true;
    wide.left = -100e-12;
    wide.right = 150e-12;
    EyeEdges narrow;
    narrow.open = true;
    narrow.left = -120e-12;
    narrow.right = 90e-12;
    CHECK_NEAR(timing_margin({wide, narrow}), 180e-12, 1e-18);
    CHECK_NEAR(timing_margin({narrow, wide}), 180e-12, 1e-18);
    EyeEdges closed;
    CHECK_NEAR(timing_margin({wide, closed}), 0, 0);
    CHECK_NEAR(timing_margin({closed, wide}), 0, 0);
  });

  return check::finish("test_model_tails");
}
