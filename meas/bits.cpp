#include "meas/bits.hpp"

#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "meas/error.hpp"

namespace meas {

Prbs7::Prbs7(unsigned seed) : state_(seed)
{
  if (seed == 0 || seed > 0x7f)
    throw Error("PRBS7 seed must be 1 to 127, got " + std::to_string(seed));
}

int Prbs7::next()
{
  int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
  state_ = ((state_ << 1) | static_cast<unsigned>(bit)) & 0x7f;
  return bit;
}

std::vector<int> prbs7_bits(unsigned seed, std::size_t count)
{
  Prbs7 generator(seed);
  std::vector<int> bits(count);
  for (auto& bit : bits)
    bit = generator.next();
  return bits;
}

std::vector<int> read_bit_file(const std::string& path)
{
  std::ifstream file(path);
  if (!file)
    throw Error("cannot open bit record '" + path + "'");
  std::stringstream buffer;
  buffer << file.rdbuf();
  const std::string text = buffer.str();

  std::size_t first = 0;
  std::size_t last = text.size();
  while (first < last && std::isspace(static_cast<unsigned char>(text[first])))
    ++first;
  while (last > first && std::isspace(static_cast<unsigned char>(text[last - 1])))
    --last;
  if (first == last)
    throw Error("bit record '" + path + "' holds no bits");

  std::vector<int> bits;
  bits.reserve(last - first);
  for (std::size_t i = first; i < last; ++i) {
    char c = text[i];
    if (c != '0' && c != '1') {
      char shown[8];
      std::snprintf(shown, sizeof shown, std::isprint(static_cast<unsigned char>(c)) ? "%c" : "\\x%02x", c & 0xff);
      throw Error("bit record '" + path + "': character '" + std::string(shown) + "' at position " + std::to_string(i - first) +
                  " is not 0 or 1");
    }
    bits.push_back(c - '0');
  }
  return bits;
}

std::string bit_string(const std::vector<int>& bits)
{
  std::string text;
  text.reserve(bits.size());
  for (int bit : bits)
    text.push_back(bit ? '1' : '0');
  return text;
}

}  // namespace meas
