#include "model/wave.hpp"

#include <cmath>
#include <cstdio>
#include <memory>
#include <utility>
#include <vector>

#include "model/tables.hpp"

namespace model {

namespace {

constexpr double clock_edge = 50e-12;     // 0 to vdd
constexpr double decision_edge = 30e-12;

// A logic level that moves in straight ramps centred on its change times.
class Ramps {
public:
  Ramps(int initial, double edge) : level_(initial), edge_(edge) {}

  void change(double time, int level) { changes_.emplace_back(time, level); }

  double at(double t)
  {
    while (next_ < changes_.size() && t >= changes_[next_].first + 0.5 * edge_) {
      level_ = changes_[next_].second;
      ++next_;
    }
    if (next_ < changes_.size() && t > changes_[next_].first - 0.5 * edge_) {
      double fraction = (t - (changes_[next_].first - 0.5 * edge_)) / edge_;
      return level_ + fraction * (changes_[next_].second - level_);
    }
    return level_;
  }

private:
  std::vector<std::pair<double, int>> changes_;
  std::size_t next_ = 0;
  int level_;
  double edge_;
};

double wrap(double t)
{
  double r = std::fmod(t, clock_period);
  return r < 0 ? r + clock_period : r;
}

}  // namespace

void write_waveform(ByteLink& link, int lane, double stop, double step, double vdd, const std::string& path)
{
  const ClockTiming& clock = link.blocks().clock;
  const Sampler& sampler = link.blocks().sampler;
  const double phase = link.phase() * phase_step;

  // CLOCK EDGES AND DECISIONS
  // The first clk edge comes once the first forwarded edge has crossed the channel and the clock receiver.
  const double arrival = link.clock_far_rise() + wrap(clock.clk_rise_s - link.clock_far_rise());
  const long first = std::lround((arrival - clock.clk_rise_s) / clock_period);
  const long last = link.latest_period();
  Ramps clk(0, clock_edge);
  Ramps even(0, decision_edge);
  Ramps odd(0, decision_edge);
  for (long m = first; m <= last; ++m) {
    const double base = static_cast<double>(m) * clock_period + clock.clk_rise_s + phase;
    // The clock path's duty shift moves the rising and falling crossings by their own gains.
    const double rise = base + link.clock_shift(even_sampler, m) + link.clock_duty_move(even_sampler);
    const double late = link.clock_shift(odd_sampler, m) + link.clock_duty_move(odd_sampler);
    const double fall = base + wrap(clock.clk_fall_s - clock.clk_rise_s) + late;
    const double clkb = base + wrap(clock.clkb_rise_s - clock.clk_rise_s) + late;
    clk.change(rise, 1);
    clk.change(fall, 0);
    even.change(rise + sampler.decision_s, link.decide(lane, even_sampler, m));
    odd.change(clkb + sampler.decision_s, link.decide(lane, odd_sampler, m));
  }

  // ROWS
  std::unique_ptr<std::FILE, int (*)(std::FILE*)> file(std::fopen(path.c_str(), "w"), &std::fclose);
  if (!file)
    throw Error(path + ": cannot write the waveform");
  std::fprintf(file.get(), " time vdiff clk q_even q_odd\n");
  const long rows = static_cast<long>(std::floor(stop / step + 1e-9)) + 1;
  for (long k = 0; k < rows; ++k) {
    const double t = static_cast<double>(k) * step;
    std::fprintf(file.get(), " %.9e %.9e %.6e %.6e %.6e\n", t, link.far_end(lane, t), vdd * clk.at(t),
                 vdd * even.at(t), vdd * odd.at(t));
  }
  if (std::ferror(file.get()))
    throw Error(path + ": writing the waveform failed");
}

}  // namespace model
