#pragma once

#include <cmath>
#include <cstdint>

namespace model {

// xoshiro256** seeded through splitmix64, with Box-Muller normals, so that a seed gives the same draws
// with any standard library.
class Random {
public:
  explicit Random(std::uint64_t seed)
  {
    for (auto& word : state_) {
      seed += 0x9e3779b97f4a7c15ull;
      std::uint64_t z = seed;
      z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
      z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
      word = z ^ (z >> 31);
    }
  }

  std::uint64_t next()
  {
    const std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
    const std::uint64_t t = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= t;
    state_[3] = rotate(state_[3], 45);
    return result;
  }

  double uniform() { return static_cast<double>(next() >> 11) * 0x1.0p-53; }

  double normal()
  {
    if (spare_ready_) {
      spare_ready_ = false;
      return spare_;
    }
    double u = 0;
    while (u <= 0)
      u = uniform();
    double radius = std::sqrt(-2 * std::log(u));
    double angle = 2 * M_PI * uniform();
    spare_ = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
  }

private:
  static std::uint64_t rotate(std::uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

  std::uint64_t state_[4] = {};
  double spare_ = 0;
  bool spare_ready_ = false;
};

}  // namespace model
