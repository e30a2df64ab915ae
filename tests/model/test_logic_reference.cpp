#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <vector>

#include "tests/meas/check.hpp"
#include "model/logic_reference.hpp"

using namespace model;

namespace {

std::uint32_t codes(int first, int length)
{
  std::uint32_t mask = 0;
  for (int k = 0; k < length; ++k)
    mask |= 1u << ((first + k) % 32);
  return mask;
}

Score score(int error_free, long total)
{
  Score s;
  s.error_free = error_free;
  s.total = total;
  return s;
}

}  // namespace

int main()
{
  check::run("longest run and its centre", [] {
    const Arc arc = longest_arc(codes(3, 7) | codes(20, 2));
    CHECK(arc.length == 7);
    CHECK(arc.first == 3);
    CHECK(arc.centre == 6);
    CHECK(arc.run == codes(3, 7));
  });

  check::run("even run rounds its centre down", [] {
    const Arc arc = longest_arc(codes(4, 4));
    CHECK(arc.centre == 5);
  });

  check::run("run across code 0 is seen whole", [] {
    const Arc arc = longest_arc(codes(28, 8) | codes(10, 5));
    CHECK(arc.length == 8);
    CHECK(arc.first == 28);
    CHECK(arc.centre == 31);
    CHECK(arc.run == codes(28, 8));
  });

  check::run("equal runs go to the one that ends first", [] {
    CHECK(longest_arc(codes(2, 4) | codes(10, 4)).first == 2);
    CHECK(longest_arc(codes(10, 4) | codes(20, 4)).first == 10);
    // A run across code 0 ends in the second lap, after every other.
    CHECK(longest_arc(codes(30, 4) | codes(10, 4)).first == 10);
    CHECK(longest_arc(codes(30, 4) | codes(10, 3)).first == 30);
  });

  check::run("every code and no code", [] {
    const Arc all = longest_arc(0xffffffffu);
    CHECK(all.length == 32);
    CHECK(all.centre == 16);
    CHECK(longest_arc(0).length == 0);
    CHECK(longest_arc(1u << 31).centre == 31);
  });

  check::run("scores count error-free points and saturate", [] {
    Score s;
    for (int errors : {0, 5, 0, 12})
      s.add(errors);
    CHECK(s.error_free == 2);
    CHECK(s.total == 17);
    Score full;
    for (int i = 0; i < 300; ++i)
      full.add(65535);
    CHECK(full.total == 0xffffff);
    CHECK_ERROR(s.add(-1), "outside");
    CHECK_ERROR(s.add(70000), "outside");
  });

  check::run("search takes the most error-free points in either order", [] {
    CHECK(search_winner({score(3, 10), score(5, 900)}) == 1);
    CHECK(search_winner({score(5, 900), score(3, 10)}) == 0);
  });

  check::run("search ties break on the higher total, then keep the earlier", [] {
    CHECK(search_winner({score(4, 90), score(4, 30)}) == 0);
    CHECK(search_winner({score(4, 30), score(4, 90)}) == 1);
    CHECK(search_winner({score(4, 30), score(4, 30)}) == 0);
    CHECK(search_winner({score(0, 0), score(0, 5)}) == -1);
    CHECK(search_winner({score(0, 0), score(1, 5000)}) == 1);
  });

  check::run("comparison keeps the first candidate unless a legal one beats it", [] {
    CHECK(compare_winner({score(10, 5), score(12, 50), score(11, 0)}, {true, true, true}) == 1);
    CHECK(compare_winner({score(10, 5), score(12, 50), score(11, 0)}, {true, false, true}) == 2);
    CHECK(compare_winner({score(10, 5), score(10, 5), score(10, 6)}, {true, true, true}) == 2);
    CHECK(compare_winner({score(10, 6), score(10, 5), score(10, 4)}, {true, true, true}) == 0);
    CHECK(compare_winner({score(10, 5), score(10, 7), score(10, 6)}, {true, true, true}) == 1);
    CHECK(compare_winner({score(10, 5), score(10, 5), score(9, 0)}, {true, true, true}) == 0);
    CHECK_ERROR(compare_winner({score(1, 1)}, {true, false}), "legality");
  });

  check::run("taps of 12 segments on 16", [] {
    const int wanted[6] = {0, 1, 3, 4, 5, 7};
    for (int code = 0; code < 6; ++code)
      CHECK(long_tap(code) == wanted[code]);
    CHECK_ERROR(long_tap(6), "outside");
  });

  check::run("loop delay from the sampler instant", [] {
    // 0.3 ns into the eye of an even bit: slot -6, so 38 bits; half a UI later the odd bit, 37 bits
    CHECK(loop_delay(0.3e-9 + 0.08e-9, 2e-9, 1.08e-9) == 38);
    CHECK(loop_delay(0.8e-9 + 0.08e-9, 2e-9, 1.08e-9) == 37);
    CHECK(loop_delay(1.3e-9 + 0.08e-9, 2e-9, 1.08e-9) == 36);
    CHECK_ERROR(loop_delay(std::nan(""), 2e-9, 1e-9), "finite");
  });

  check::run("duty walk to the middle of the tie band", [] {
    // 18 mV a code, zero between codes 20 and 21 (20.4), no offset: 20 below, 21 above, result 20
    std::vector<double> volts;
    for (int code = 0; code < 32; ++code)
      volts.push_back(18e-3 * (code - 20.4));
    CHECK(duty_walk(volts, 0) == 20);
    // 40 mV of offset ties codes 19 to 22, so 18 is the highest below and 23 the lowest above
    CHECK(duty_walk(volts, 40e-3) == 20);
    CHECK(duty_walk(volts, -40e-3) == 20);
    // the mirror image below 16
    std::vector<double> low;
    for (int code = 0; code < 32; ++code)
      low.push_back(18e-3 * (code - 9.6));
    CHECK(duty_walk(low, 0) == 10);
    CHECK(duty_walk(low, 25e-3) == 9);
  });

  check::run("duty walk to the nearer of two neighbouring codes", [] {
    // 30 mV a code: zero at 16.4 is nearer 16, at 16.6 nearer 17, and the same two steps above 16
    auto ramp = [](double zero) {
      std::vector<double> volts;
      for (int code = 0; code < 32; ++code)
        volts.push_back(30e-3 * (code - zero));
      return volts;
    };
    CHECK(duty_walk(ramp(16.4), 0) == 16);
    CHECK(duty_walk(ramp(16.6), 0) == 17);
    CHECK(duty_walk(ramp(11.4), 0) == 11);
    CHECK(duty_walk(ramp(11.6), 0) == 12);

    // Steps of the ss detector block run (-0.995, 0.029, 1.535 % at codes 15 to 17) at 43 mV a per cent,
    // shifted so that code 16 is 0.95 % low and then 0.556 % low: the nearer code is 17, then 16.
    const double ss[] = {-0.995, 0.029, 1.535};
    for (const double start : {-0.95, -0.556}) {
      std::vector<double> volts;
      for (int code = 0; code < 32; ++code) {
        const double pct = code < 15 ? -5.0 : code > 17 ? 5.0 : ss[code - 15] - ss[1] + start;
        volts.push_back(43e-3 * pct);
      }
      CHECK(duty_walk(volts, 0) == (start < -0.7 ? 17 : 16));
      CHECK(duty_walk(volts, 5e-3) == (start < -0.7 ? 17 : 16));
    }

    // 10 mV of offset: codes 16 (-30 mV) and 17 (+20 mV) decide, their mean of -5 mV ties, so 16 stays
    std::vector<double> tie(32, 0.0);
    for (int code = 0; code < 32; ++code)
      tie[static_cast<std::size_t>(code)] = code <= 16 ? -30e-3 - 10e-3 * (16 - code) : 20e-3 + 10e-3 * (code - 17);
    CHECK(duty_walk(tie, 10e-3) == 16);
    CHECK(duty_walk(tie, -10e-3) == 16);
    CHECK(duty_walk(tie, 0) == 17);
  });

  check::run("duty walk fails at a range end and on a stuck comparison", [] {
    std::vector<double> high(32, 0.5), dead(32, 0.0);
    CHECK(duty_walk(high, 0) == -1);
    for (auto& v : high)
      v = -v;
    CHECK(duty_walk(high, 0) == -1);
    CHECK(duty_walk(dead, 1.0) == -1);
    // zero at 0.4 ends on code 0 and fails, at 0.6 it ends on code 1
    std::vector<double> edge, inside;
    for (int code = 0; code < 32; ++code) {
      edge.push_back(18e-3 * (code - 0.4));
      inside.push_back(18e-3 * (code - 0.6));
    }
    CHECK(duty_walk(edge, 0) == -1);
    CHECK(duty_walk(inside, 0) == 1);
    CHECK_ERROR(duty_walk(std::vector<double>(31, 0.0), 0), "32 codes");
  });

  check::run("clock correction rounds half the product away from zero, a quarter once damped", [] {
    CHECK(clock_correction(-4, 4, false) == -8);
    CHECK(clock_correction(3, 4, false) == 6);
    CHECK(clock_correction(1, 3, false) == 2);
    CHECK(clock_correction(-1, 3, false) == -2);
    CHECK(clock_correction(0, 15, false) == 0);
    CHECK(clock_correction(-31, 15, false) == -233);
    CHECK(clock_correction(-1, 4, true) == -1);
    CHECK(clock_correction(3, 4, true) == 3);
    CHECK(clock_correction(1, 2, true) == 1);
    CHECK(clock_correction(-1, 1, true) == 0);
    CHECK(clock_correction(5, 3, true) == 4);
  });

  check::run("centring takes the later middle code of an even overlap and moves the trim towards 16", [] {
    const Arc even = longest_arc(0x3ffu << 11);  // codes 11 to 20, centre 15
    CHECK(even.centre == 15);
    // {overlap, trim, half_trim, phase, trim after}
    struct Row {
      std::uint32_t mask;
      int trim, half, phase, centred;
    };
    const Row rows[] = {
        {0x3ffu << 11, 22, 4, 16, 18}, {0x3ffu << 11, 19, 4, 16, 16}, {0x3ffu << 11, 10, 4, 16, 14},
        {0x3ffu << 11, 14, 4, 16, 16}, {0x3ffu << 11, 16, 4, 15, 20}, {0x3ffu << 11, 16, 15, 15, 31},
        {0x3ffu << 11, 22, 0, 15, 22},
        // An odd overlap and the full circle keep the centre and the trim.
        {0x7ffu << 11, 22, 4, 16, 22}, {0xffffffffu, 22, 4, 16, 22},
        // A run across code 0 wraps its later code: codes 28 to 3, centre 31, later code 0.
        {0xf000000fu, 30, 4, 0, 26},
    };
    for (const Row& row : rows) {
      const Centring c = centring(longest_arc(row.mask), row.trim, row.half);
      CHECK(c.phase == row.phase && c.trim == row.centred);
    }
  });

  return check::finish("test_logic_reference");
}
