#include "model/harness.hpp"

#include <array>

#include "Vwphy_byte.h"
#include "Vwphy_byte___024root.h"
#include "model/tables.hpp"
#include "verilated.h"

namespace model {

namespace {

constexpr int lanes_of_logic = 8;
constexpr long decision_delay = 2;  // clk_word cycles from a window of decisions to its rx_word
constexpr double word_period = 8e-9;
constexpr int detector_window = 32;  // line bits a lane's detector average is judged on

unsigned field(const std::uint32_t* words, int position, int width)
{
  unsigned value = 0;
  for (int i = 0; i < width; ++i) {
    int bit = position + i;
    value |= ((words[bit / 32] >> (bit % 32)) & 1u) << i;
  }
  return value;
}

}  // namespace

Status decode_status(int value)
{
  Status status;
  status.step = value & 15;
  status.busy = (value >> 4) & 1;
  status.done = (value >> 5) & 1;
  status.fail = (value >> 6) & 15;
  status.loaded = (value >> 10) & 1;
  return status;
}

const char* fail_name(int code)
{
  static const char* names[] = {"none",           "pd_range_end",     "pu_range_end",   "zq_timeout",
                                "ffe_timeout",    "phase_timeout",    "no_error_free",  "no_overlap",
                                "duty_range_end", "duty_timeout",     "clock_trim_end", "clock_timeout"};
  return code >= 0 && code < 12 ? names[code] : "unknown";
}

std::array<int, 32> lane_sides(Mode mode, int pre, int post)
{
  if (mode != long_mode && mode != short_mode)
    throw Error("a trained lane follows the long or the short segment map");
  const int used = mode == short_mode ? 8 : 16;
  const int most_post = mode == short_mode ? 0 : 7;
  if (pre < 0 || pre > 3 || post < 0 || post > most_post)
    throw Error("taps pre " + std::to_string(pre) + ", post " + std::to_string(post) +
                " are outside pre 0 to 3, post 0 to " + std::to_string(most_post));
  std::array<int, 32> sides{};
  for (int s = 0; s < 16; ++s) {
    int code = main_cursor;
    if (s < pre)
      code = pre_cursor;
    else if (s >= used)
      code = park;
    else if (s >= used - post)
      code = post_cursor;
    sides[static_cast<std::size_t>(s)] = sides[static_cast<std::size_t>(s + 16)] = code;
  }
  return sides;
}

std::array<int, 8> clock_sides(Mode mode)
{
  if (mode != long_mode && mode != short_mode)
    throw Error("a trained clock follows the long or the short segment map");
  std::array<int, 8> sides{};
  for (int k = 0; k < 4; ++k)
    sides[static_cast<std::size_t>(k)] = sides[static_cast<std::size_t>(k + 4)] =
        mode == short_mode && k >= 2 ? park : main_cursor;
  return sides;
}

struct Harness::Top {
  VerilatedContext context;
  Vwphy_byte logic{&context, "wphy_byte"};
};

Harness::Harness(ByteLink* link, const ZqLoop& zq, const DutyPaths* duty)
    : top_(std::make_unique<Top>()), link_(link), zq_(zq), duty_(duty)
{
  if (link_ && link_->lanes() != lanes_of_logic)
    throw Error("the analog byte has " + std::to_string(link_->lanes()) + " lanes, the logic 8");
  if (duty_ && (!link_ || duty_->lanes() != lanes_of_logic))
    throw Error("the duty detectors need the analog byte and eight lanes");
  if (duty_)
    detectors_ = std::make_unique<Detectors>(duty_->table(), clock_path + 1);
  trims_.assign(clock_path + 1, -1);
  recent_.assign(lanes_of_logic, 0);
  last_even_.assign(lanes_of_logic, 0);
  last_odd_.assign(lanes_of_logic, 0);
  auto& logic = top_->logic;
  logic.clk_word = 0;
  logic.clk_ser = 0;
  logic.rst_n = 1;
  logic.reg_we = 0;
  logic.reg_addr = 0;
  logic.reg_wdata = 0;
  logic.zq_high = 0;
  for (int i = 0; i < 4; ++i) {
    logic.word[i] = 0;
    logic.rx_word[i] = 0;
  }
  logic.eval();
}

Harness::~Harness()
{
  top_->logic.final();
}

void Harness::reset()
{
  auto& logic = top_->logic;
  logic.rst_n = 0;
  logic.eval();
  cycle();
  cycle();
  logic.rst_n = 1;
  logic.eval();

  // The detectors have run since power-up on what the lines send, which is no clock pattern, so a lane's
  // detector starts at a rail.
  take_trims();
  if (detectors_)
    detectors_->settle(detector_duty());
}

void Harness::cycle()
{
  auto& logic = top_->logic;
  present_decisions();

  // SHARED RISING EDGE
  logic.clk_word = 1;
  logic.clk_ser = 1;
  logic.eval();
  take_line_bits();
  take_settings();

  logic.clk_ser = 0;
  logic.eval();

  // MIDDLE CLK_SER EDGE
  // The duty search alternates a pair of trims on the falling clk_word edge.
  logic.clk_ser = 1;
  logic.clk_word = 0;
  logic.eval();
  take_line_bits();
  run_detectors();
  take_trims();

  logic.clk_ser = 0;
  logic.eval();
  ++cycle_;
}

void Harness::write(int address, int data)
{
  auto& logic = top_->logic;
  logic.reg_addr = static_cast<CData>(address);
  logic.reg_wdata = static_cast<SData>(data);
  logic.reg_we = 1;
  logic.eval();
  cycle();
  logic.reg_we = 0;
  logic.eval();
}

int Harness::read(int address)
{
  auto& logic = top_->logic;
  logic.reg_addr = static_cast<CData>(address);
  logic.eval();
  cycle();
  cycle();
  return logic.reg_rdata;
}

// The harness's own records and the benches take STATUS, ERRORS_n and LATENCY_n at point boundaries and several
// in one cycle, which the port, registered twice, cannot give. They are read from the byte's own signals.
int Harness::peek(int address)
{
  const auto& root = *top_->logic.rootp;
  if (address == reg::status)
    return root.wphy_byte__DOT__status_word;
  if (address >= reg::errors && address < reg::errors + lanes_of_logic)
    return static_cast<int>(field(root.wphy_byte__DOT__errors.data(), 16 * (address - reg::errors), 16));
  if (address >= reg::latency && address < reg::latency + lanes_of_logic) {
    const std::uint64_t latency = root.wphy_byte__DOT__latency;
    return static_cast<int>((latency >> (6 * (address - reg::latency))) & 63u);
  }
  throw Error("the harness cannot peek at register " + std::to_string(address));
}

void Harness::set_word(int lane, unsigned word)
{
  auto& logic = top_->logic;
  const int position = lane * 16;
  std::uint32_t& target = logic.word[position / 32];
  const int shift = position % 32;
  target = (target & ~(0xffffu << shift)) | ((word & 0xffffu) << shift);
}

int Harness::pu() const
{
  return ~top_->logic.pun & 63;
}

int Harness::pd() const
{
  return top_->logic.pd & 63;
}

int Harness::trim_main(int lane) const
{
  if (lane < 0 || lane >= lanes_of_logic)
    throw Error("no lane " + std::to_string(lane));
  return static_cast<int>((top_->logic.trim_main >> (5 * lane)) & 31u);
}

int Harness::trim_clock() const
{
  return top_->logic.trim_clock & 31;
}

bool Harness::duty_on() const
{
  return top_->logic.duty_on != 0;
}

int Harness::duty_sel() const
{
  return top_->logic.duty_sel & 15;
}

double Harness::detector(int path) const
{
  if (!detectors_)
    throw Error("the model has no duty detectors");
  for (const auto& [held, volts] : held_)
    if (held == path)
      return volts;
  return detectors_->output(path);
}

void Harness::hold_detector(int path, double volts)
{
  detector(path);
  held_.emplace_back(path, volts);
}

int Harness::select(int lane, int side) const
{
  const auto& logic = top_->logic;
  if (lane == lanes_of_logic && side >= 0 && side < 8)
    return static_cast<int>((logic.clk_sel >> (3 * side)) & 7u);
  if (lane < 0 || lane >= lanes_of_logic || side < 0 || side >= 32)
    throw Error("no segment side " + std::to_string(side) + " on lane " + std::to_string(lane));
  return static_cast<int>(field(logic.sel.data(), (lane * 32 + side) * 3, 3));
}

// The 16 decisions of eight clock periods, even sampler in the even bits, two windows behind the edge,
// so every sample they hold depends only on bits already read from d.
void Harness::present_decisions()
{
  auto& logic = top_->logic;
  if (!link_ || !deciding_)
    return;
  const long first = lanes_of_logic * (cycle_ - decision_delay);
  std::array<std::uint32_t, 4> rx{};
  if (first >= 0)
    for (int lane = 0; lane < lanes_of_logic; ++lane) {
      if (!link_->on_ladder(lane))
        continue;
      unsigned word = 0;
      for (int sampler = 0; sampler < 2; ++sampler) {
        auto& last = sampler == even_sampler ? last_even_ : last_odd_;
        for (int k = 0; k < 8; ++k) {
          if (link_->clocked())
            last[static_cast<std::size_t>(lane)] = link_->decide(lane, sampler, first + k);
          word |= static_cast<unsigned>(last[static_cast<std::size_t>(lane)]) << (2 * k + sampler);
        }
      }
      rx[static_cast<std::size_t>(lane / 2)] |= word << (16 * (lane % 2));
    }
  for (int i = 0; i < 4; ++i)
    logic.rx_word[i] = rx[static_cast<std::size_t>(i)];
}

void Harness::take_line_bits()
{
  const auto d = top_->logic.d;
  if (link_) {
    for (int lane = 0; lane < lanes_of_logic; ++lane)
      for (int j = 0; j < 8; ++j)
        link_->push_bit(lane, static_cast<int>((d >> (8 * lane + j)) & 1));
  }
  for (int lane = 0; lane < lanes_of_logic; ++lane) {
    auto& recent = recent_[static_cast<std::size_t>(lane)];
    recent = (recent >> 8) | (static_cast<std::uint32_t>((d >> (8 * lane)) & 0xffu) << 24);
  }
  line_bits_ += 8;
  ++clk_ser_cycle_;
  if (link_)
    link_->extend_background(line_bits_);
}

void Harness::take_settings()
{
  auto& logic = top_->logic;

  // COMPARATOR
  // It evaluates while zq_strobe is high and its latch holds the decision until the next strobe. With duty_on
  // it reads the detector bus, which shows the detector of the path that duty_sel names.
  run_detectors();
  if (logic.zq_strobe) {
    if (logic.duty_on) {
      if (!detectors_)
        throw Error("the logic read the duty detectors, which this run does not model");
      zq_high_ = duty_high(detector(duty_sel()), logic.zq_swap, zq_.offset_v);
      ++duty_decisions_;
    } else {
      zq_high_ = zq_high(zq_, logic.zq_pd_on, logic.zq_pu_on, logic.zq_swap, pu(), pd());
    }
    logic.zq_high = static_cast<CData>(zq_high_);
    logic.eval();
  }
  take_trims();

  if (!link_)
    return;

  // SEGMENTS, CLOCK AND PHASE
  std::vector<std::uint32_t> now(logic.sel.data(), logic.sel.data() + 24);
  now.push_back(logic.clk_sel);
  now.push_back(logic.phase);

  // The clock step ends on the phase of its last point's successor, with no change of the link, so its end
  // opens a point of its own.
  int step = step_clock;
  if (recording_ && !points_.empty() && points_.back().cycles == 0 && points_.back().step == step_clock) {
    step = status().step;
  }
  if (step != step_clock && now == settings_) {
    end_point();
    Point point = points_.back();
    point.first_cycle = cycle_;
    point.cycles = 0;
    point.step = step;
    point.trim_clock = trim_clock();
    point.errors.clear();
    points_.push_back(point);
  }
  if (now != settings_) {
    end_point();
    settings_ = now;
    for (int lane = 0; lane < lanes_of_logic; ++lane) {
      std::array<int, 32> sides{};
      for (int s = 0; s < 32; ++s)
        sides[static_cast<std::size_t>(s)] =
            static_cast<int>(field(logic.sel.data(), (lane * 32 + s) * 3, 3));
      link_->set_lane(lane, data_cursors(sides));
    }
    std::array<int, 8> clock_sides{};
    for (int s = 0; s < 8; ++s)
      clock_sides[static_cast<std::size_t>(s)] = static_cast<int>((logic.clk_sel >> (3 * s)) & 7u);
    link_->set_clock(clock_cursors(clock_sides));
    link_->set_phase(logic.phase & 31);
    if (recording_) {
      Point point;
      point.first_cycle = cycle_;
      point.step = status().step;
      point.phase = link_->phase();
      point.trim_clock = trim_clock();
      for (int lane = 0; lane < lanes_of_logic; ++lane)
        point.lanes.push_back(link_->lane_cursors(lane));
      points_.push_back(point);
    }
  }

  // The segment responses hold only at the trim codes of the edges run.
  bool driving = false;
  for (int lane = 0; lane < lanes_of_logic; ++lane) {
    const Cursors& cursors = link_->lane_cursors(lane);
    driving = driving || (link_->on_ladder(lane) && cursors.main + cursors.pre + cursors.post > 0);
  }
  const Edges& edges = link_->blocks().edges;
  if (driving && (pu() != edges.pu_code || pd() != edges.pd_code)) {
    ++mismatch_cycles_;
    mismatch_pu_ = pu();
    mismatch_pd_ = pd();
  }
}

// A new trim code moves the duty of its path, on the line and at its detector.
void Harness::take_trims()
{
  for (int path = 0; path <= clock_path; ++path) {
    const int code = path == clock_path ? trim_clock() : trim_main(path);
    int& last = trims_[static_cast<std::size_t>(path)];
    if (code == last)
      continue;
    last = code;
    if (!duty_) {
      if (code != trim_centre)
        throw Error("the logic set a duty trim to " + std::to_string(code) + ", while this run models code 16 only");
      continue;
    }
    if (path == clock_path)
      link_->set_clock_duty(duty_->shift_pct(path, code));
    else
      link_->set_tx_duty(path, duty_->shift_pct(path, code));
  }
}

// Each detector follows its path for half a clk_word period. A lane's detector sees its path's duty only
// while the lane sends the clock pattern.
void Harness::run_detectors()
{
  if (!detectors_ || trims_.front() < 0)
    return;
  detectors_->advance(detector_duty(), word_period / 2);
}

std::vector<double> Harness::detector_duty() const
{
  const long first = line_bits_ - detector_window;
  const std::uint32_t rising = link_->launch_edge(first) == rising_edge ? 0x55555555u : 0xaaaaaaaau;
  std::vector<double> duty;
  for (int path = 0; path < lanes_of_logic; ++path) {
    const std::uint32_t bits = recent_[static_cast<std::size_t>(path)];
    duty.push_back(line_duty_pct(__builtin_popcount(bits & rising), __builtin_popcount(bits & ~rising),
                                 detector_window, duty_->duty_pct(path, trims_[static_cast<std::size_t>(path)])));
  }
  duty.push_back(duty_->duty_pct(clock_path, trims_[clock_path]));
  return duty;
}

void Harness::end_point()
{
  if (!recording_ || points_.empty() || points_.back().cycles != 0)
    return;
  Point& point = points_.back();
  point.cycles = cycle_ - point.first_cycle;
  for (int lane = 0; lane < lanes_of_logic; ++lane)
    point.errors.push_back(peek(reg::errors + lane));
}

}  // namespace model
