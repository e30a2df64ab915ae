#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace meas {

// ngspice wrdata with wr_singlescale and wr_vecnames
struct Waveform {
  std::string source;
  std::vector<double> time;
  std::vector<std::string> names;  // as asked for, in that order
  std::vector<std::vector<double>> columns;

  const std::vector<double>& column(const std::string& name) const;
};

Waveform read_wrdata(const std::string& path, const std::vector<std::string>& names, std::size_t min_rows = 2);

class Trace {
public:
  Trace(const Waveform& wave, const std::string& name);

  double at(double t) const;
  double start() const { return time_->front(); }
  double end() const { return time_->back(); }
  const std::string& name() const { return name_; }

private:
  const std::vector<double>* time_;
  const std::vector<double>* value_;
  std::string name_;
  std::string source_;
};

}  // namespace meas
