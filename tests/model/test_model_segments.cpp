#include <array>
#include <string>

#include "tests/meas/check.hpp"
#include "model/driver.hpp"
#include "model/harness.hpp"

using namespace model;

namespace {

// Select codes that the logic drives with the codes written by hand.
void expect_logic_map(Harness& harness, Mode mode, int pre, int post)
{
  harness.write(reg::ctrl, reg::override_codes | (static_cast<int>(mode) << 1));
  harness.write(reg::taps, pre | (post << 4));
  const std::string codes = " at pre " + std::to_string(pre) + ", post " + std::to_string(post);
  const std::array<int, 32> sides = lane_sides(mode, pre, post);
  for (int s = 0; s < 32; ++s)
    check::expect(harness.select(0, s) == sides[static_cast<std::size_t>(s)],
                  "lane side " + std::to_string(s) + codes, __FILE__, __LINE__);
  const std::array<int, 8> clock = clock_sides(mode);
  for (int s = 0; s < 8; ++s)
    check::expect(harness.select(8, s) == clock[static_cast<std::size_t>(s)], "clock side " + std::to_string(s) + codes,
                  __FILE__, __LINE__);
}

}  // namespace

int main()
{
  check::run("short map: pre first, main up to segment 7, the rest parked", [] {
    const std::array<int, 32> sides = lane_sides(short_mode, 1, 0);
    CHECK(sides[0] == pre_cursor && sides[16] == pre_cursor);
    CHECK(sides[1] == main_cursor && sides[7] == main_cursor && sides[23] == main_cursor);
    CHECK(sides[8] == park && sides[15] == park && sides[24] == park && sides[31] == park);
    const Cursors cursors = data_cursors(sides);
    CHECK_NEAR(cursors.main, 7, 1e-12);
    CHECK_NEAR(cursors.pre, 1, 1e-12);
    CHECK_NEAR(cursors.post, 0, 1e-12);
  });

  check::run("long map: pre from segment 0, post down from segment 15", [] {
    const std::array<int, 32> sides = lane_sides(long_mode, 2, 4);
    CHECK(sides[1] == pre_cursor && sides[2] == main_cursor);
    CHECK(sides[11] == main_cursor && sides[12] == post_cursor && sides[31] == post_cursor);
    const Cursors cursors = data_cursors(sides);
    CHECK_NEAR(cursors.main, 10, 1e-12);
    CHECK_NEAR(cursors.pre, 2, 1e-12);
    CHECK_NEAR(cursors.post, 4, 1e-12);
  });

  check::run("short mode drives half the clock segments", [] {
    CHECK_NEAR(clock_cursors(clock_sides(short_mode)).main, 8, 1e-12);
    CHECK_NEAR(clock_cursors(clock_sides(long_mode)).main, 16, 1e-12);
    const std::array<int, 8> sides = clock_sides(short_mode);
    CHECK(sides[1] == main_cursor && sides[2] == park && sides[5] == main_cursor && sides[7] == park);
  });

  check::run("maps agree with the logic's own", [] {
    Harness harness(nullptr, ZqLoop{});
    harness.reset();
    for (int pre = 0; pre <= 3; ++pre) {
      expect_logic_map(harness, short_mode, pre, 0);
      for (int post : {0, 3, 7})
        expect_logic_map(harness, long_mode, pre, post);
    }
  });

  check::run("codes and modes outside the maps fail", [] {
    CHECK_ERROR(lane_sides(short_mode, 0, 1), "post 0 to 0");
    CHECK_ERROR(lane_sides(long_mode, 4, 0), "pre 0 to 3");
    CHECK_ERROR(lane_sides(long_mode, 0, 8), "post 0 to 7");
    CHECK_ERROR(lane_sides(margin_mode, 0, 0), "long or the short");
    CHECK_ERROR(clock_sides(calibrate_mode), "long or the short");
  });

  return check::finish("test_model_segments");
}
