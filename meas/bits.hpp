#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace meas {

// Polynomial x^7 + x^6 + 1, giving bit n = bit n-7 xor bit n-6. The seed is the seven bits before bit 0,
// the newest in its bit 0.
class Prbs7 {
public:
  explicit Prbs7(unsigned seed);
  int next();

private:
  unsigned state_;
};

std::vector<int> prbs7_bits(unsigned seed, std::size_t count);

std::vector<int> read_bit_file(const std::string& path);
std::string bit_string(const std::vector<int>& bits);

}  // namespace meas
