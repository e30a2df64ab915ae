#pragma once

#include <string>
#include <vector>

namespace meas {

struct PwlPoint {
  double time;
  int level;
};

// An edge is centred on its change time and crosses half amplitude there.
std::vector<PwlPoint> nrz_points(int initial, const std::vector<double>& times, const std::vector<int>& bits, double edge);

std::string amplitude_text(const std::string& amplitude);
std::string pwl_source(const std::string& element, const std::string& node, const std::vector<PwlPoint>& points,
                       const std::string& high);

struct WordTiming {
  double period;
  double early;  // even words
  double late;   // odd words
  double edge;
};

std::string word_sources(const std::vector<int>& stream, std::size_t words, const WordTiming& timing,
                         const std::string& prefix, const std::string& amplitude);

struct SerialTiming {
  double ui;
  double edge;
  double delay;
};

std::string serial_sources(const std::vector<int>& stream, const SerialTiming& timing, const std::string& name,
                           const std::string& amplitude);

}  // namespace meas
