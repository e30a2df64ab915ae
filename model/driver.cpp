#include "model/driver.hpp"

namespace model {

namespace {

// Parked segments are left out. That ignores the rise in source impedance that parking causes,
// because the segment responses were taken with the other segments driving.
void add_side(Cursors& cursors, int code, bool p_side, double weight)
{
  const double half = 0.5 * weight;
  switch (code) {
  case main_cursor:
    cursors.main += half;
    break;
  case pre_cursor:
    cursors.pre += half;
    break;
  case post_cursor:
    cursors.post += half;
    break;
  case held_high:
    cursors.held += p_side ? half : -half;
    break;
  case held_low:
    cursors.held += p_side ? -half : half;
    break;
  default:
    break;
  }
}

}  // namespace

Cursors data_cursors(const std::array<int, 32>& sides)
{
  Cursors cursors;
  for (int s = 0; s < 32; ++s)
    add_side(cursors, sides[static_cast<std::size_t>(s)], s < 16, 1.0);
  return cursors;
}

Cursors clock_cursors(const std::array<int, 8>& sides)
{
  // The clock pattern path has no pre or post stream.
  Cursors cursors;
  for (int s = 0; s < 8; ++s) {
    int code = sides[static_cast<std::size_t>(s)];
    if (code == main_cursor || code == held_high || code == held_low)
      add_side(cursors, code, s < 4, 4.0);
  }
  return cursors;
}

}  // namespace model
