#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "meas/bits.hpp"
#include "meas/options.hpp"
#include "model/byte_link.hpp"
#include "model/harness.hpp"
#include "model/logic_reference.hpp"
#include "model/tables.hpp"
#include "model/zq.hpp"

using namespace model;

namespace {

const char* usage = "usage: logic_bench --cases DIR [--log FILE]\n";

constexpr int lanes = 8;
constexpr int all_lanes = 0xff;
constexpr long training_limit = 2000000;  // clk_word cycles; a healthy training ends near 200,000

// Cycles of a training point beyond SETTLE and the counted words: the start, the latency search and the
// checker's pipeline, and the trainer's step to the next point
constexpr int point_overhead = 73;

constexpr int search_settings = 3 * 6;
constexpr int search_offsets = 9;
constexpr int search_points = search_settings * phase_codes * search_offsets;

// Reset seeds, 16 bits apart in lane 0's sequence
const int reset_seeds[lanes] = {0x01, 0x14, 0x16, 0x3e, 0x12, 0x6f, 0x4b, 0x15};

double cpu_seconds()
{
  return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

std::string text(const char* format, ...) __attribute__((format(printf, 1, 2)));

std::string text(const char* format, ...)
{
  char buffer[400];
  va_list arguments;
  va_start(arguments, format);
  std::vsnprintf(buffer, sizeof buffer, format, arguments);
  va_end(arguments);
  return buffer;
}

void figure(const std::string& name, double value)
{
  std::cout << name << " = " << text("%.10g", value) << "\n";
}

// INPUTS

struct Inputs {
  Blocks centred;  // eye in the middle of the phase codes
  Blocks wrapped;  // the same eye across code 0
  Blocks skewed;   // clkb two phase codes late at the samplers
  Blocks far;      // clkb eight phase codes late, beyond the clock trim
  Blocks half;     // the eye half a code later, its run of error-free codes even
  Legs legs;
  DutyTable duty;
  DutyTable duty_ss;  // steps of the ss detector block run
};

// The cases keep fixed duty spreads of the size earlier mismatch runs gave at tt, so the synthetic tables and the
// cases' expectations do not move with the circuits.
Assumptions case_assumptions()
{
  Assumptions assumptions;
  assumptions.rx_duty_measured_pct = 1.18;
  assumptions.tx_duty_sigma_pct = 1.37;
  return assumptions;
}

// Duty of every path with the model's own mismatch draws
DutyPaths nominal_duty(const Inputs& inputs)
{
  const Assumptions assumptions = case_assumptions();
  return DutyPaths(inputs.duty, lanes, assumptions.tx_duty_sigma_pct, assumptions.duty_seed, false);
}

Blocks read_case_blocks(const std::string& folder, const std::string& clock)
{
  Blocks blocks;
  blocks.edges = read_edges(folder + "/edges.txt", folder + "/edges.keys");
  blocks.clock = read_clock(folder + "/" + clock);
  blocks.sampler = read_sampler(folder + "/sampler.keys");
  return blocks;
}

ZqLoop nominal_loop(const Legs& legs)
{
  ZqLoop loop;
  loop.legs = legs;
  return loop;
}

// CASES

class Case {
public:
  void expect(bool ok, const std::string& what)
  {
    if (!ok)
      problems_.push_back(what);
  }
  void note(const std::string& what) { notes_.push_back(what); }
  const std::vector<std::string>& problems() const { return problems_; }
  const std::vector<std::string>& notes() const { return notes_; }

private:
  std::vector<std::string> problems_;
  std::vector<std::string> notes_;
};

class Book {
public:
  static constexpr std::size_t shown_problems = 8;

  explicit Book(std::ostream* log) : log_(log) {}

  void run(const std::string& name, const std::function<void(Case&)>& body)
  {
    Case result;
    try {
      body(result);
    } catch (const std::exception& error) {
      result.expect(false, std::string("stopped: ") + error.what());
    }
    ++cases_;
    std::string line = "case " + name + ": ";
    const auto& problems = result.problems();
    if (problems.empty()) {
      line += "pass";
    } else {
      ++failures_;
      line += "FAIL";
      for (std::size_t i = 0; i < problems.size() && i < shown_problems; ++i)
        line += "; " + problems[i];
      if (problems.size() > shown_problems)
        line += text("; and %zu more", problems.size() - shown_problems);
    }
    for (const auto& note : result.notes())
      line += "; " + note;
    std::cerr << line << "\n";
    if (log_)
      *log_ << line << "\n";
  }

  int cases() const { return cases_; }
  int failures() const { return failures_; }

private:
  std::ostream* log_;
  int cases_ = 0;
  int failures_ = 0;
};

// DRIVING THE LOGIC

using Hook = std::function<void()>;

// Cycles of the harness with a hook after each, which is where a case forces the link.
class Driver {
public:
  Driver(Harness& harness, Hook hook = {}) : harness_(harness), hook_(std::move(hook)) {}

  void cycle()
  {
    harness_.cycle();
    after();
  }
  void cycles(long count)
  {
    for (long i = 0; i < count; ++i)
      cycle();
  }
  void write(int address, int data)
  {
    harness_.write(address, data);
    after();
  }
  void set_watch(Hook watch) { watch_ = std::move(watch); }

private:
  void after()
  {
    if (hook_)
      hook_();
    if (watch_)
      watch_();
  }

  Harness& harness_;
  Hook hook_;
  Hook watch_;
};

struct Run {
  Status status;
  bool finished = false;
  long cycles = 0;                // from the CTRL write to done
  std::map<int, long> step_cycles;  // cycles spent in each step
  std::map<int, long> step_first;   // first cycle of each step, from the CTRL write
};

Run train(Harness& harness, Driver& driver, int control)
{
  Run run;
  const long begin = harness.cycles();
  driver.write(reg::ctrl, control);
  while (harness.cycles() - begin < training_limit) {
    const Status status = harness.status();
    const long now = harness.cycles() - begin;
    ++run.step_cycles[status.step];
    if (!run.step_first.count(status.step))
      run.step_first[status.step] = now;
    if (status.done && !status.busy) {
      run.finished = true;
      break;
    }
    driver.cycle();
  }
  run.status = harness.status();
  run.cycles = harness.cycles() - begin;
  return run;
}

// Every data and clock segment side on a park code (0, 6 or 7)
int driven_sides(const Harness& harness)
{
  int driven = 0;
  for (int lane = 0; lane <= lanes; ++lane)
    for (int side = 0; side < (lane == lanes ? 8 : 32); ++side) {
      const int code = harness.select(lane, side);
      if (code != 0 && code != 6 && code != 7)
        ++driven;
    }
  return driven;
}

void expect_parked(Case& c, const Harness& harness)
{
  const int driven = driven_sides(harness);
  c.expect(driven == 0, text("%d segment sides not parked", driven));
}

void expect_status(Case& c, const Run& run, int fail, bool loaded)
{
  c.expect(run.finished, text("training not done after %ld cycles", run.cycles));
  c.expect(run.status.fail == fail,
           text("fail code %d (%s), expected %d (%s)", run.status.fail, fail_name(run.status.fail), fail,
                fail_name(fail)));
  c.expect(run.status.loaded == loaded, loaded ? "codes not loaded" : "codes loaded after a failed training");
}

// POINTS OF A TRAINING
// The harness opens a point at every change of the link settings. A real point lasts SETTLE + words +
// point_overhead cycles; the one-cycle stretches between settings and the run finder's wait carry the previous errors.

struct Points {
  std::vector<Point> search;
  std::vector<Point> compare;
  std::vector<Point> scan;
  int length = 0;
};

Points real_points(const Harness& harness, int settle, int bits)
{
  Points points;
  points.length = settle + (bits + 15) / 16 + point_overhead;
  std::vector<Point> real;
  for (const auto& point : harness.points())
    if (point.step >= step_search && point.step <= step_centre && !point.errors.empty() &&
        (point.cycles == points.length || point.cycles == points.length + 1))
      real.push_back(point);
  const std::size_t search_end = std::min<std::size_t>(real.size(), search_points);
  const std::size_t compare_end = std::min<std::size_t>(real.size(), search_end + 3 * phase_codes);
  const std::size_t scan_end = std::min<std::size_t>(real.size(), compare_end + phase_codes);
  points.search.assign(real.begin(), real.begin() + static_cast<long>(search_end));
  points.compare.assign(real.begin() + static_cast<long>(search_end), real.begin() + static_cast<long>(compare_end));
  points.scan.assign(real.begin() + static_cast<long>(compare_end), real.begin() + static_cast<long>(scan_end));
  return points;
}

// What the logic must choose from its own error counts, by its documented rules
struct Expected {
  bool complete = false;
  std::vector<int> pre;   // 16-segment taps
  std::vector<int> post;
  std::vector<std::uint32_t> free;  // error-free codes of each lane in the scan
  std::vector<Arc> ranges;
  std::uint32_t overlap = 0;
  Arc byte;
  std::vector<std::vector<Score>> search;  // [lane][setting]
};

Expected expected_choice(Case& c, const Points& points)
{
  Expected expected;
  expected.search.assign(lanes, std::vector<Score>(search_settings));

  // FFE SEARCH
  c.expect(points.search.size() == static_cast<std::size_t>(search_points),
           text("%zu search points, expected %d", points.search.size(), search_points));
  c.expect(points.compare.size() == static_cast<std::size_t>(3 * phase_codes),
           text("%zu comparison points, expected %d", points.compare.size(), 3 * phase_codes));
  c.expect(points.scan.size() == static_cast<std::size_t>(phase_codes),
           text("%zu scan points, expected %d", points.scan.size(), phase_codes));
  if (points.search.size() != static_cast<std::size_t>(search_points) ||
      points.compare.size() != static_cast<std::size_t>(3 * phase_codes) ||
      points.scan.size() != static_cast<std::size_t>(phase_codes))
    return expected;

  int out_of_order = 0;
  for (int i = 0; i < search_points; ++i) {
    const Point& point = points.search[static_cast<std::size_t>(i)];
    const int setting = i / (phase_codes * search_offsets);
    const int phase = i / search_offsets % phase_codes;
    const int offset = i % search_offsets - 4;
    const int pre = setting / 6, post = setting % 6;
    for (int lane = 0; lane < lanes; ++lane) {
      const Cursors& cursors = point.lanes[static_cast<std::size_t>(lane)];
      const double main = 12 - pre - post + (offset % 2 != 0 ? 1 : 0);
      if (point.step != step_search || point.phase != phase || cursors.pre != pre || cursors.post != post ||
          cursors.main != main || cursors.held != offset)
        ++out_of_order;
      expected.search[static_cast<std::size_t>(lane)][static_cast<std::size_t>(setting)].add(
          point.errors[static_cast<std::size_t>(lane)]);
    }
  }
  c.expect(out_of_order == 0, text("%d lane points of the search off the order pre, post, phase, offset", out_of_order));

  std::vector<int> mapped(lanes);
  for (int lane = 0; lane < lanes; ++lane) {
    const int winner = search_winner(expected.search[static_cast<std::size_t>(lane)]);
    if (winner < 0)
      return expected;
    expected.pre.push_back(long_tap(winner / 6));
    mapped[static_cast<std::size_t>(lane)] = long_tap(winner % 6);
  }

  // LONG-MODE COMPARISON
  out_of_order = 0;
  for (int lane = 0; lane < lanes; ++lane) {
    const int centre = mapped[static_cast<std::size_t>(lane)];
    const int posts[3] = {centre, std::max(centre - 1, 0), std::min(centre + 1, 7)};
    const std::vector<bool> legal{true, centre > 0, centre < 7};
    std::vector<Score> scores(3);
    for (int i = 0; i < 3 * phase_codes; ++i) {
      const Point& point = points.compare[static_cast<std::size_t>(i)];
      const int candidate = i / phase_codes;
      const Cursors& cursors = point.lanes[static_cast<std::size_t>(lane)];
      const int pre = expected.pre[static_cast<std::size_t>(lane)];
      if (point.phase != i % phase_codes || cursors.pre != pre || cursors.post != posts[candidate] ||
          cursors.main != 16 - pre - posts[candidate] || cursors.held != 0)
        ++out_of_order;
      scores[static_cast<std::size_t>(candidate)].add(point.errors[static_cast<std::size_t>(lane)]);
    }
    const int winner = compare_winner(scores, legal);
    if (scores[static_cast<std::size_t>(winner)].error_free == 0)
      return expected;
    expected.post.push_back(posts[winner]);
  }
  c.expect(out_of_order == 0, text("%d lane points of the comparison off their candidate order", out_of_order));

  // PHASE SCAN AND CENTRING
  out_of_order = 0;
  expected.free.assign(lanes, 0);
  expected.overlap = 0xffffffffu;
  for (int i = 0; i < phase_codes; ++i) {
    const Point& point = points.scan[static_cast<std::size_t>(i)];
    for (int lane = 0; lane < lanes; ++lane) {
      const Cursors& cursors = point.lanes[static_cast<std::size_t>(lane)];
      if (point.phase != i || cursors.pre != expected.pre[static_cast<std::size_t>(lane)] ||
          cursors.post != expected.post[static_cast<std::size_t>(lane)])
        ++out_of_order;
      if (point.errors[static_cast<std::size_t>(lane)] == 0)
        expected.free[static_cast<std::size_t>(lane)] |= 1u << i;
    }
  }
  c.expect(out_of_order == 0, text("%d lane points of the scan off the order of codes or taps", out_of_order));
  for (int lane = 0; lane < lanes; ++lane) {
    expected.ranges.push_back(longest_arc(expected.free[static_cast<std::size_t>(lane)]));
    expected.overlap &= expected.ranges.back().run;
  }
  expected.byte = longest_arc(expected.overlap);
  expected.complete = true;
  return expected;
}

std::string mask_text(std::uint32_t mask)
{
  std::string codes;
  for (int i = 0; i < phase_codes; ++i)
    codes += ((mask >> i) & 1u) ? '1' : '.';
  return codes;
}

// Loop delay of the trained byte from the link's timing
int predicted_delay(ByteLink& link)
{
  const Edges& edges = link.blocks().edges;
  const double crossing = edges.by_offset.at(0).step[rising_edge][rise].first_crossing(edges.level_per_segment_v);
  return loop_delay(link.sample_instant(0, even_sampler, 0), edges.launch_s, crossing);
}

// A TRAINED BYTE

struct Trained {
  Run run;
  Points points;
  Expected expected;
  int phase = 0;
  int pu = 0;
  int pd = 0;
  int table_pu = 0;
  int table_pd = 0;
  std::vector<int> pre, post, errors, delay;
  int predicted = 0;
  long mismatch_cycles = 0;
  int settle = 0, bits = 0, timeout_ffe = 0;
  int neighbour_checks = 0;
  std::vector<std::string> neighbour_problems;
  std::vector<int> trim_main;
  int trim_clock = 0;
  int clock_skew = 0;
  int duty_trim_clock = 0;       // clock trim as the duty step left it
  int scan_trim_clock = -1;      // clock trim of the phase scan, as the clock step left it
  int half_trim = 0;             // SETTLE[15:12]
  std::vector<int> expected_trims;  // of the duty walk on the settled detectors, lanes then the clock path
  std::vector<int> paths;           // detector bus in order while duty_on
  long duty_cycles = 0;
  long duty_driven = 0;             // segment sides not parked while duty_on
  long duty_no_pattern = 0;         // lane cycles without 1010 on the line while duty_on
  double duty_worst_pct = 0;        // residual duty of the worst lane after its trim
};

// Fraction of differing bits between two lanes over the last `count` line bits
double difference(const ByteLink& link, int a, int b, long count)
{
  const long last = std::min(link.bits_sent(a), link.bits_sent(b));
  long differ = 0;
  for (long n = last - count; n < last; ++n)
    differ += link.line_bit(a, n) != link.line_bit(b, n);
  return static_cast<double>(differ) / static_cast<double>(count);
}

// Settled detector of a path at every code, as the comparator sees it
std::vector<double> detector_volts(const DutyPaths& paths, int path)
{
  std::vector<double> volts;
  for (int code = 0; code < trim_codes; ++code)
    volts.push_back(paths.table().detector_v(path, paths.duty_pct(path, code)));
  return volts;
}

// Watches the duty step: the bus order, parked segments and the clock pattern on every lane's line, from the
// fourth cycle of duty_on, which leaves the word register and the gearbox time to pass the pattern on.
class DutyWatch {
public:
  DutyWatch(const Harness& harness, const ByteLink& link, Trained& trained)
      : harness_(harness), link_(link), trained_(trained)
  {
  }

  void operator()()
  {
    if (!harness_.duty_on()) {
      on_ = 0;
      return;
    }
    ++on_;
    ++trained_.duty_cycles;
    if (trained_.paths.empty() || trained_.paths.back() != harness_.duty_sel())
      trained_.paths.push_back(harness_.duty_sel());
    trained_.duty_driven += driven_sides(harness_);
    trained_.duty_trim_clock = harness_.trim_clock();
    if (on_ < 4)
      return;
    for (int lane = 0; lane < lanes; ++lane) {
      const long last = link_.bits_sent(lane);
      for (long n = last - 8; n < last; ++n)
        if (link_.line_bit(lane, n) != (link_.launch_edge(n) == rising_edge ? 1 : 0)) {
          ++trained_.duty_no_pattern;
          break;
        }
    }
  }

private:
  const Harness& harness_;
  const ByteLink& link_;
  Trained& trained_;
  long on_ = 0;
};

void read_codes(Harness& harness, Trained& trained)
{
  const int trim = harness.read(reg::trim);
  trained.pu = trim & 63;
  trained.pd = (trim >> 8) & 63;
  trained.phase = harness.read(reg::phase) & 31;
  for (int lane = 0; lane < lanes; ++lane) {
    const int taps = harness.read(reg::taps + lane);
    trained.pre.push_back(taps & 3);
    trained.post.push_back((taps >> 4) & 7);
    trained.errors.push_back(harness.peek(reg::errors + lane));
    trained.delay.push_back(16 + 2 * (harness.peek(reg::latency + lane) & 63));
    trained.trim_main.push_back(harness.read(reg::trim_main + lane) & 31);
  }
  trained.trim_clock = harness.read(reg::trim_clock) & 31;
  trained.half_trim = (harness.read(reg::settle) >> reg::half_trim_shift) & 15;
  const int skew = harness.read(reg::clock_skew) & 0xffff;
  trained.clock_skew = skew >= 0x8000 ? skew - 0x10000 : skew;
}

Trained train_byte(const Blocks& blocks, const Inputs& inputs)
{
  Trained trained;
  trained.table_pu = blocks.edges.pu_code;
  trained.table_pd = blocks.edges.pd_code;
  const DutyPaths paths = nominal_duty(inputs);
  const ZqLoop loop = nominal_loop(inputs.legs);
  for (int path = 0; path <= clock_path; ++path)
    trained.expected_trims.push_back(duty_walk(detector_volts(paths, path), loop.offset_v));
  ByteLink link(blocks, byte_ladder(), case_assumptions());
  Harness harness(&link, loop, &paths);
  harness.set_recording(true);
  harness.reset();
  harness.write(reg::lanes, all_lanes);
  trained.settle = harness.read(reg::settle) & 0xff;
  trained.bits = harness.read(reg::bits);
  trained.timeout_ffe = harness.read(reg::timeout_ffe);

  // Neighbouring lanes must send different streams all through training.
  Driver driver(harness);
  long next_look = 0;
  DutyWatch duty_watch(harness, link, trained);
  driver.set_watch([&] {
    // Every lane sends the clock pattern for the duty detectors, so neighbours are alike until the last 254
    // bits hold none of it.
    duty_watch();
    if (harness.duty_on())
      next_look = harness.cycles() + 32;
    if (harness.cycles() < next_look)
      return;
    next_look = harness.cycles() + 4096;
    if (link.bits_sent(0) < 254)
      return;
    for (int lane = 0; lane + 1 < lanes; ++lane) {
      ++trained.neighbour_checks;
      const double share = difference(link, lane, lane + 1, 254);
      if (share < 0.25)
        trained.neighbour_problems.push_back(
            text("lanes %d and %d differ in %.0f %% of 254 bits at cycle %ld", lane, lane + 1, 100 * share,
                 harness.cycles()));
    }
  });

  trained.run = train(harness, driver, reg::start | reg::mode_long);
  harness.close_point();
  trained.mismatch_cycles = harness.code_mismatch_cycles();
  read_codes(harness, trained);
  for (int lane = 0; lane < lanes; ++lane) {
    const double residual = paths.duty_pct(lane, trained.trim_main[static_cast<std::size_t>(lane)]);
    if (std::fabs(residual) > std::fabs(trained.duty_worst_pct))
      trained.duty_worst_pct = residual;
  }
  trained.predicted = predicted_delay(link);
  trained.points = real_points(harness, trained.settle, trained.bits);
  if (!trained.points.scan.empty())
    trained.scan_trim_clock = trained.points.scan.front().trim_clock;
  return trained;
}

void expect_trained(Case& c, const Trained& trained, Expected& expected)
{
  expect_status(c, trained.run, fail_none, true);
  expected = expected_choice(c, trained.points);
  c.expect(expected.complete, "the recorded points do not give a training that passes");
  c.expect(trained.pu == trained.table_pu && trained.pd == trained.table_pd,
           text("trim pu %d, pd %d, while the edges table holds pu %d, pd %d", trained.pu, trained.pd,
                trained.table_pu, trained.table_pd));
  c.expect(trained.mismatch_cycles == 0, text("segments driven at other trim codes for %ld cycles", trained.mismatch_cycles));
  if (!expected.complete)
    return;
  for (int lane = 0; lane < lanes; ++lane) {
    const auto l = static_cast<std::size_t>(lane);
    c.expect(trained.pre[l] == expected.pre[l] && trained.post[l] == expected.post[l],
             text("lane %d taps pre %d post %d, its points give pre %d post %d", lane, trained.pre[l], trained.post[l],
                  expected.pre[l], expected.post[l]));
    c.expect((expected.ranges[l].run >> trained.phase) & 1u,
             text("phase %d outside lane %d's range %s", trained.phase, lane, mask_text(expected.ranges[l].run).c_str()));
    c.expect(trained.errors[l] == 0, text("lane %d counts %d errors at the trained codes", lane, trained.errors[l]));
    c.expect(trained.delay[l] == trained.predicted,
             text("lane %d aligned at %d line bits, the link's timing gives %d", lane, trained.delay[l],
                  trained.predicted));
  }
  c.expect(expected.byte.length > 0, "the lanes' ranges do not overlap");
  c.expect((expected.overlap >> trained.phase) & 1u,
           text("phase %d outside the overlap %s", trained.phase, mask_text(expected.overlap).c_str()));
  int scan_trims = 0;
  for (const auto& point : trained.points.scan)
    scan_trims += point.trim_clock != trained.scan_trim_clock;
  c.expect(scan_trims == 0, text("the clock trim changed within the phase scan at %d points", scan_trims));
  const Centring centred = centring(expected.byte, trained.scan_trim_clock, trained.half_trim);
  c.expect(trained.phase == centred.phase && trained.trim_clock == centred.trim,
           text("phase %d and clock trim %d, the overlap's centre %d of %d codes at trim %d gives %d and %d",
                trained.phase, trained.trim_clock, expected.byte.centre, expected.byte.length,
                trained.scan_trim_clock, centred.phase, centred.trim));
}

std::string taps_text(const Trained& trained)
{
  std::string taps;
  for (int lane = 0; lane < lanes; ++lane)
    taps += text("%s%d/%d", lane ? " " : "", trained.pre[static_cast<std::size_t>(lane)],
                 trained.post[static_cast<std::size_t>(lane)]);
  return taps;
}

// ZQ CASES

void zq_case(Case& c, const Inputs& inputs, const ZqLoop& loop, const std::string& premise)
{
  ByteLink link(inputs.centred, byte_ladder(), case_assumptions());
  Harness harness(&link, loop);
  harness.reset();
  Driver driver(harness);
  driver.write(reg::duty, harness.read(reg::duty) | reg::skip_duty);
  const Run run = train(harness, driver, reg::start | reg::mode_long);
  expect_status(c, run, fail_pd_end, false);
  c.expect(run.step_cycles.count(step_search) == 0, "training went on past the failed ZQ step");
  const int trim = harness.read(reg::trim);
  c.expect((trim & 63) == 32, text("pu changed to %d by a failed pull-down step", trim & 63));
  expect_parked(c, harness);
  c.note(premise + text(", pd %d after %ld cycles", harness.pd(), run.cycles));
}

// A BYTE WITH NO EYE
// Every point of every step must count errors in every lane, and training ends with no error-free point.

void no_eye_case(Case& c, const Inputs& inputs, const std::function<Hook(ByteLink&, Harness&)>& make_hook,
                 const std::function<void(ByteLink&, Harness&, Driver&)>& prepare = {})
{
  ByteLink link(inputs.centred, byte_ladder(), case_assumptions());
  const DutyPaths paths = nominal_duty(inputs);
  Harness harness(&link, nominal_loop(inputs.legs), &paths);
  harness.reset();
  Driver driver(harness, make_hook(link, harness));
  if (prepare)
    prepare(link, harness, driver);
  harness.set_recording(true);
  const Run run = train(harness, driver, reg::start | reg::mode_long);
  harness.close_point();
  expect_status(c, run, fail_no_error_free, false);
  long points = 0, error_free = 0;
  for (const auto& point : harness.points()) {
    if (point.step < step_search || point.errors.empty())
      continue;
    ++points;
    for (int errors : point.errors)
      error_free += errors == 0;
  }
  const Points real = real_points(harness, harness.read(reg::settle) & 0xff, harness.read(reg::bits));
  c.expect(real.search.size() == static_cast<std::size_t>(search_points),
           text("%zu search points before failing, expected the whole search of %d", real.search.size(),
                search_points));
  c.expect(error_free == 0, text("%ld lane points error-free", error_free));
  c.expect(points > 0, "no point recorded");
  expect_parked(c, harness);
  c.note(text("%ld points, %ld cycles", points, run.cycles));
}

// Forces every lane's segments to hold one level, so the samplers see a constant line.
std::function<Hook(ByteLink&, Harness&)> held_line(double level)
{
  return [level](ByteLink& link, Harness&) -> Hook {
    Cursors held;
    held.held = level;
    return [&link, held] {
      for (int lane = 0; lane < lanes; ++lane)
        if (link.lane_cursors(lane) != held)
          link.set_lane(lane, held);
    };
  };
}

// DUTY AND CLOCK TRIM FAILURES
// A training spoiled by a case. It must end with the named fail, codes not loaded and every segment parked.

struct Spoiled {
  Run run;
  int duty_path = 0;
  std::vector<int> trim_main;
  int trim_clock = 0;
  int pu = 0;
  int pd = 0;
  int driven = 0;  // segment sides not parked at the end
};

Spoiled spoiled_training(const Blocks& blocks, const DutyPaths& paths, const ZqLoop& loop, int control,
                         const std::function<void(Harness&, Driver&)>& prepare)
{
  ByteLink link(blocks, byte_ladder(), case_assumptions());
  Harness harness(&link, loop, &paths);
  harness.reset();
  Driver driver(harness);
  if (prepare)
    prepare(harness, driver);
  Spoiled spoiled;
  spoiled.run = train(harness, driver, control);
  spoiled.duty_path = harness.read(reg::duty_path) & 15;
  for (int lane = 0; lane < lanes; ++lane)
    spoiled.trim_main.push_back(harness.read(reg::trim_main + lane) & 31);
  spoiled.trim_clock = harness.read(reg::trim_clock) & 31;
  const int trim = harness.read(reg::trim);
  spoiled.pu = trim & 63;
  spoiled.pd = (trim >> 8) & 63;
  spoiled.driven = driven_sides(harness);
  return spoiled;
}

void expect_spoiled(Case& c, const Spoiled& spoiled, int fail)
{
  expect_status(c, spoiled.run, fail, false);
  c.expect(spoiled.driven == 0, text("%d segment sides not parked", spoiled.driven));
}

// The duty step must stop on `path` and leave ZQ and the codes alone.
void expect_duty_stop(Case& c, const Spoiled& spoiled, int fail, int path)
{
  expect_spoiled(c, spoiled, fail);
  c.expect(spoiled.duty_path == path, text("DUTY_PATH reads %d, the path that fails is %d", spoiled.duty_path, path));
  c.expect(spoiled.run.step_cycles.count(step_zq_pd) == 0 && spoiled.run.step_cycles.count(step_search) == 0,
           "training went on past the failed duty step");
  c.expect(spoiled.pu == 32 && spoiled.pd == 32, text("pu %d, pd %d after a failed duty step", spoiled.pu, spoiled.pd));
}

// Cycles of each step of a training, in the order the steps run
std::string steps_text(const Run& run)
{
  const std::pair<int, const char*> steps[] = {{step_duty, "duty"},       {step_zq_pd, "ZQ pull-down"},
                                               {step_zq_pu, "ZQ pull-up"}, {step_search, "search"},
                                               {step_compare, "comparison"}, {step_clock, "clock"},
                                               {step_scan, "scan"},          {step_centre, "centring"}};
  std::string line = text("%ld in all", run.cycles);
  for (const auto& [step, name] : steps)
    if (run.step_cycles.count(step))
      line += text(", %s %ld", name, run.step_cycles.at(step));
  return line;
}

// OVERRIDE RUNS: the byte's codes set by hand, PRBS7 checked point after point

struct Override {
  std::vector<int> errors;
  std::vector<int> delay;
  int predicted = 0;
};

Override point_at(Harness& harness, ByteLink& link, Driver& driver, int phase)
{
  driver.write(reg::phase, phase);
  // The point running when the code changes straddles it, so the second complete point is the one read.
  const int length = (harness.read(reg::settle) & 0xff) + 16 + point_overhead;
  driver.cycles(3 * length);
  Override result;
  for (int lane = 0; lane < lanes; ++lane) {
    result.errors.push_back(harness.peek(reg::errors + lane));
    result.delay.push_back(16 + 2 * (harness.peek(reg::latency + lane) & 63));
  }
  result.predicted = predicted_delay(link);
  return result;
}

void set_override(Driver& driver, int pre, int post)
{
  driver.write(reg::ctrl, reg::override_codes | reg::prbs | reg::mode_long);
  driver.write(reg::trim, 31 | (31 << 8));
  for (int lane = 0; lane < lanes; ++lane)
    driver.write(reg::taps + lane, pre | (post << 4));
}

}  // namespace

int main(int argc, char** argv)
{
  try {
    std::vector<std::string> args(argv + 1, argv + argc);
    meas::Options options(args, {"--cases", "--log"});
    const std::string folder = options.text("--cases");
    const double start = cpu_seconds();

    // INPUTS
    Inputs inputs;
    inputs.centred = read_case_blocks(folder, "clock.keys");
    inputs.wrapped = read_case_blocks(folder, "clock_wrap.keys");
    inputs.skewed = read_case_blocks(folder, "clock_skew.keys");
    inputs.far = read_case_blocks(folder, "clock_far.keys");
    inputs.half = read_case_blocks(folder, "clock_half.keys");
    inputs.legs = read_legs(folder + "/legs.txt");
    inputs.duty = read_duty(folder + "/duty.txt", folder + "/duty.keys");
    inputs.duty_ss = read_duty(folder + "/duty_ss.txt", folder + "/duty_ss.keys");

    std::ofstream log_file;
    if (options.has("--log")) {
      log_file.open(options.text("--log"));
      if (!log_file)
        throw Error(options.text("--log") + ": cannot write the log");
    }
    Book book(options.has("--log") ? &log_file : nullptr);

    // NOMINAL BYTE: CASES 1, 5, 9 AND 10
    Trained nominal;
    std::string nominal_error;
    try {
      nominal = train_byte(inputs.centred, inputs);
    } catch (const std::exception& error) {
      nominal_error = error.what();
    }
    auto need_nominal = [&] {
      if (!nominal_error.empty())
        throw Error("the nominal training stopped: " + nominal_error);
    };
    Expected nominal_expected;

    book.run("trained_byte", [&](Case& c) {
      need_nominal();
      expect_trained(c, nominal, nominal_expected);
      c.note(text("phase %d, taps %s, loop delay %d bits", nominal.phase, taps_text(nominal).c_str(),
                  nominal.delay[0]));
      if (nominal_expected.complete)
        c.note("overlap " + mask_text(nominal_expected.overlap));
      c.note("cycles " + steps_text(nominal.run));
    });

    book.run("zq_open", [&](Case& c) {
      ZqLoop loop = nominal_loop(inputs.legs);
      loop.external_ohm = 1e12;
      zq_case(c, inputs, loop, "ZQ resistor open");
    });

    book.run("zq_short", [&](Case& c) {
      ZqLoop loop = nominal_loop(inputs.legs);
      loop.external_ohm = 1e-3;
      zq_case(c, inputs, loop, "ZQ resistor shorted");
    });

    // An offset far beyond the supply holds the comparator's output whatever the chop.
    book.run("comparator_stuck_low", [&](Case& c) {
      ZqLoop loop = nominal_loop(inputs.legs);
      loop.offset_v = -10;
      zq_case(c, inputs, loop, "zq_high held 0");
    });

    book.run("comparator_stuck_high", [&](Case& c) {
      ZqLoop loop = nominal_loop(inputs.legs);
      loop.offset_v = 10;
      zq_case(c, inputs, loop, "zq_high held 1");
    });

    book.run("pre_zero_optimum", [&](Case& c) {
      need_nominal();
      expect_status(c, nominal.run, fail_none, true);
      for (int lane = 0; lane < lanes; ++lane)
        c.expect(nominal.pre[static_cast<std::size_t>(lane)] == 0,
                 text("lane %d trained pre %d", lane, nominal.pre[static_cast<std::size_t>(lane)]));
      // The channel has no precursor, so pre 0 must score above every pre 1 and pre 2 setting.
      if (!nominal_expected.complete) {
        c.expect(false, "no search scores to judge the channel by");
        return;
      }
      for (int lane = 0; lane < lanes; ++lane) {
        const auto& scores = nominal_expected.search[static_cast<std::size_t>(lane)];
        int best_zero = 0, best_other = 0;
        for (int setting = 0; setting < search_settings; ++setting)
          (setting < 6 ? best_zero : best_other) =
              std::max(setting < 6 ? best_zero : best_other, scores[static_cast<std::size_t>(setting)].error_free);
        c.expect(best_zero > best_other,
                 text("lane %d scores %d error-free points with pre 0 and %d with pre 1 or 2", lane, best_zero,
                      best_other));
      }
      c.note(text("taps %s", taps_text(nominal).c_str()));
    });

    book.run("eye_across_code_0", [&](Case& c) {
      const Trained wrapped = train_byte(inputs.wrapped, inputs);
      Expected expected;
      expect_trained(c, wrapped, expected);
      if (expected.complete) {
        c.expect((expected.overlap & 1u) && (expected.overlap >> 31),
                 "the overlap " + mask_text(expected.overlap) + " does not straddle code 0");
        c.note("overlap " + mask_text(expected.overlap));
      }
      c.note(text("phase %d", wrapped.phase));
    });

    // An overlap of an even number of codes: the later middle code with the clock trim moved towards 16 by
    // SETTLE[15:12] steps, which expect_trained checks against the reference, and no error at those codes.
    book.run("half_code_centring", [&](Case& c) {
      const Trained half = train_byte(inputs.half, inputs);
      Expected expected;
      expect_trained(c, half, expected);
      c.expect(half.half_trim == 4, text("SETTLE[15:12] resets to %d, not 4", half.half_trim));
      if (expected.complete) {
        c.expect(expected.byte.length % 2 == 0 && expected.byte.length < 32,
                 text("the overlap holds %d codes, not an even number below 32", expected.byte.length));
        c.expect(half.trim_clock != half.scan_trim_clock,
                 text("the clock trim stayed at %d through the centring", half.trim_clock));
        c.note("overlap " + mask_text(expected.overlap));
      }
      c.note(text("phase %d, clock trim %d -> %d", half.phase, half.scan_trim_clock, half.trim_clock));
    });

    book.run("no_eye_stuck_low", [&](Case& c) { no_eye_case(c, inputs, held_line(-16)); });
    book.run("no_eye_stuck_high", [&](Case& c) { no_eye_case(c, inputs, held_line(16)); });

    // The samplers run under override first, so each holds whatever it took last when the clock dies.
    book.run("no_eye_dead_clock", [&](Case& c) {
      bool dead = false;
      auto kill = [&dead](ByteLink& link, Harness&) -> Hook {
        return [&link, &dead] {
          if (dead && link.clocked())
            link.set_clock(Cursors{});
        };
      };
      no_eye_case(c, inputs, kill, [&](ByteLink& link, Harness& harness, Driver& driver) {
        set_override(driver, 0, 4);
        point_at(harness, link, driver, 8);
        dead = true;
        driver.write(reg::ctrl, reg::mode_long);
      });
    });

    // Sixteen codes on, the samplers sit at the same place in the next bit, so the even sampler takes the odd
    // bits. The returned stream is then a one-bit slip of the sent one, which the checker must refuse.
    book.run("one_bit_slip", [&](Case& c) {
      ByteLink link(inputs.centred, byte_ladder(), case_assumptions());
      Harness harness(&link, nominal_loop(inputs.legs));
      harness.reset();
      Driver driver(harness);
      set_override(driver, 0, 4);
      std::vector<Override> codes;
      for (int phase = 0; phase < phase_codes; ++phase)
        codes.push_back(point_at(harness, link, driver, phase));
      int clean = 0, fewest = 65535;
      std::string clean_codes;
      for (int phase = 0; phase < phase_codes; ++phase) {
        const auto& here = codes[static_cast<std::size_t>(phase)];
        if (*std::max_element(here.errors.begin(), here.errors.end()) != 0)
          continue;
        ++clean;
        clean_codes += text(" %d", phase);
        for (int lane = 0; lane < lanes; ++lane)
          c.expect(here.delay[static_cast<std::size_t>(lane)] == here.predicted,
                   text("lane %d aligned at %d line bits at code %d, the link's timing gives %d", lane,
                        here.delay[static_cast<std::size_t>(lane)], phase, here.predicted));
        const int later = (phase + 16) % phase_codes;
        const auto& slipped = codes[static_cast<std::size_t>(later)];
        for (int lane = 0; lane < lanes; ++lane) {
          const int errors = slipped.errors[static_cast<std::size_t>(lane)];
          fewest = std::min(fewest, errors);
          c.expect(errors > 0, text("lane %d error-free at code %d, one bit after its clean code %d", lane, later,
                                    phase));
        }
      }
      c.expect(clean > 0, "no code is error-free in every lane, so the slip is not tested");
      c.note("clean codes" + clean_codes + text(", at least %d errors a lane one bit later", fewest));
    });

    // Reset seeds send lane 0's sequence 16 bits later per lane; training must keep neighbours apart too.
    book.run("lane_streams", [&](Case& c) {
      ByteLink link(inputs.centred, byte_ladder(), case_assumptions());
      Harness harness(&link, nominal_loop(inputs.legs));
      harness.reset();
      for (int lane = 0; lane < lanes; ++lane) {
        const int seed = harness.read(reg::seed + lane);
        c.expect(seed == reset_seeds[lane], text("lane %d resets to seed 0x%02x", lane, seed));
      }
      Driver driver(harness);
      driver.write(reg::ctrl, reg::prbs);
      driver.cycles(64);

      // The first PRBS bit on lane 0's line, then every lane against its own seed from there
      const std::vector<int> first = meas::prbs7_bits(reset_seeds[0], 254);
      long begin = -1;
      for (long n = 0; n + 254 <= link.bits_sent(0) && begin < 0; ++n) {
        bool same = true;
        for (long k = 0; k < 254 && same; ++k)
          same = link.line_bit(0, n + k) == first[static_cast<std::size_t>(k)];
        if (same)
          begin = n;
      }
      c.expect(begin >= 0, "lane 0 never sends PRBS7 from seed 0x01");
      if (begin >= 0)
        for (int lane = 0; lane < lanes; ++lane) {
          const std::vector<int> bits = meas::prbs7_bits(reset_seeds[lane], 254);
          int wrong = 0;
          for (long k = 0; k < 254; ++k)
            wrong += link.line_bit(lane, begin + k) != bits[static_cast<std::size_t>(k)];
          c.expect(wrong == 0, text("lane %d differs from PRBS7 of its seed in %d of 254 bits", lane, wrong));
        }
      for (int lane = 0; lane + 1 < lanes; ++lane) {
        const double share = difference(link, lane, lane + 1, 254);
        c.expect(share >= 0.25, text("after reset lanes %d and %d differ in %.0f %% of 254 bits", lane, lane + 1,
                                     100 * share));
      }

      need_nominal();
      c.expect(nominal.neighbour_checks > 0, "no look at the lines during training");
      for (const auto& problem : nominal.neighbour_problems)
        c.expect(false, problem);
      c.note(text("%d looks at neighbours during training", nominal.neighbour_checks));
    });

    book.run("full_search_time", [&](Case& c) {
      need_nominal();
      const long limit = 256L * nominal.timeout_ffe;
      const long cycles = nominal.run.step_cycles[step_search] + nominal.run.step_cycles[step_compare];
      c.expect(nominal.bits >= 254, text("BITS_PER_POINT %d", nominal.bits));
      c.expect(nominal.timeout_ffe == 4096, text("TIMEOUT_FFE resets to %d", nominal.timeout_ffe));
      c.expect(nominal.points.search.size() == static_cast<std::size_t>(search_points),
               text("%zu search points of %d", nominal.points.search.size(), search_points));
      c.expect(nominal.run.status.fail != fail_ffe_timeout, "the FFE steps timed out");
      c.expect(cycles < limit, text("steps 3 and 4 took %ld cycles, the time-out is %ld", cycles, limit));
      c.note(text("search and comparison %ld cycles of %ld, training %ld cycles", cycles, limit, nominal.run.cycles));
    });

    book.run("ffe_timeout", [&](Case& c) {
      ByteLink link(inputs.centred, byte_ladder(), case_assumptions());
      const DutyPaths paths = nominal_duty(inputs);
      Harness harness(&link, nominal_loop(inputs.legs), &paths);
      harness.reset();
      Driver driver(harness);
      const int units = 2;
      driver.write(reg::timeout_ffe, units);
      const Run run = train(harness, driver, reg::start | reg::mode_long);
      expect_status(c, run, fail_ffe_timeout, false);
      const long searched = run.step_cycles.count(step_search) ? run.step_cycles.at(step_search) : 0;
      c.expect(searched >= 256L * units && searched <= 256L * units + 2,
               text("the search ran %ld cycles under a time-out of %d units of 256", searched, units));
      c.expect(run.step_cycles.count(step_compare) == 0 && run.step_cycles.count(step_scan) == 0 &&
                   run.step_cycles.count(step_centre) == 0,
               "training went past the search");
      expect_parked(c, harness);
      c.note(text("search stopped after %ld cycles", searched));
    });

    // DUTY STEP OF THE NOMINAL TRAINING
    // Every path's trim must be what the walk gives on its settled detector, so the wait before the first search
    // and the settle time are long enough. The worst lane's duty is then within half a trim step, the ripple of an
    // alternated pair at the strobe and the comparator's offset, each over the detector's gain.
    book.run("duty_trims", [&](Case& c) {
      need_nominal();
      expect_status(c, nominal.run, fail_none, true);
      std::vector<int> order;
      for (int path = 0; path <= clock_path; ++path)
        order.push_back(path);
      std::string seen;
      for (int path : nominal.paths)
        seen += text(" %d", path);
      c.expect(nominal.paths == order, "detector bus order" + seen + ", expected lanes 0 to 7 and then 8");
      c.expect(nominal.run.step_first.count(step_duty) && nominal.run.step_first.count(step_zq_pd) &&
                   nominal.run.step_first[step_duty] < nominal.run.step_first[step_zq_pd],
               "the duty step did not come before ZQ");
      c.expect(nominal.duty_driven == 0, text("%ld segment sides driven while duty_on", nominal.duty_driven));
      c.expect(nominal.duty_no_pattern == 0,
               text("%ld lane cycles without the clock pattern while duty_on", nominal.duty_no_pattern));
      std::string trims;
      for (int lane = 0; lane < lanes; ++lane) {
        const int wanted = nominal.expected_trims[static_cast<std::size_t>(lane)];
        const int got = nominal.trim_main[static_cast<std::size_t>(lane)];
        c.expect(got == wanted, text("lane %d trimmed to %d, its detector gives %d", lane, got, wanted));
        trims += text("%s%d", lane ? " " : "", got);
      }
      c.expect(nominal.duty_trim_clock == nominal.expected_trims[clock_path],
               text("clock path trimmed to %d, its detector gives %d", nominal.duty_trim_clock,
                    nominal.expected_trims[clock_path]));
      const double step = inputs.duty.main_pct[1] - inputs.duty.main_pct[0];
      const double ripple = pair_ripple_v(step * inputs.duty.det_v_per_pct, inputs.duty.det_tau_s, 8e-9, 4e-9);
      const double bound = step / 2 + (std::fabs(ripple) + std::fabs(nominal_loop(inputs.legs).offset_v)) /
                                          inputs.duty.det_v_per_pct;
      c.expect(std::fabs(nominal.duty_worst_pct) <= bound,
               text("worst lane left at %.3f %% of duty, the bound is %.3f %%", nominal.duty_worst_pct, bound));
      c.note(text("main trims %s, clock %d, worst lane %.3f %%, %ld cycles", trims.c_str(), nominal.duty_trim_clock,
                  nominal.duty_worst_pct, nominal.duty_cycles));
    });

    // Lane 0's detector starts from a rail, as the lane sent no clock pattern before the duty step, and its
    // duty at code 16 is 0.275 % high. After one settle time alone the detector would still read 0.3 % low and
    // turn the walk the wrong way, up to the pair of 16 and 17, which keeps 16. The settled walk goes down to
    // the pair of 15 and 16, whose mean is 0.025 % high, so the trim must be code 15.
    book.run("duty_detector_from_rail", [&](Case& c) {
      DutyPaths paths = nominal_duty(inputs);
      paths.set_mismatch(0, 0.275 - inputs.duty.main_pct[trim_centre]);
      const ZqLoop loop = nominal_loop(inputs.legs);
      const int wanted = duty_walk(detector_volts(paths, 0), loop.offset_v);
      const Spoiled run = spoiled_training(inputs.centred, paths, loop, reg::start | reg::mode_calibrate, {});
      expect_status(c, run.run, fail_none, false);
      c.expect(wanted == 15, text("the settled detector gives code %d, the case needs 15", wanted));
      c.expect(run.trim_main[0] == wanted, text("lane 0 trimmed to %d, its settled detector gives %d", run.trim_main[0],
                                                wanted));
      c.note(text("lane 0 at code %d", run.trim_main[0]));
    });

    // Each path is shifted on the ss steps so that its walk ends between two neighbouring codes, with the
    // nearer one above in some paths and below in others. Lane 4 is 0.80 % low at code 16 and 0.71 % high at
    // 17, and the search must keep the nearer code on every path, where rounding down keeps the lower one.
    book.run("duty_nearer_code_ss", [&](Case& c) {
      const Assumptions assumptions;
      DutyPaths paths(inputs.duty_ss, lanes, 0, assumptions.duty_seed, true);
      const double at_16[] = {-0.95, -0.556, 0.40, 0.62, -0.80, -0.30, 1.20, 0.029, -0.95};
      const int nearer[] = {17, 16, 16, 15, 17, 16, 15, 16, 17};
      for (int path = 0; path <= clock_path; ++path)
        paths.set_mismatch(path, at_16[path] - inputs.duty_ss.main_pct[trim_centre]);
      const ZqLoop loop = nominal_loop(inputs.legs);
      const Spoiled run = spoiled_training(inputs.centred, paths, loop, reg::start | reg::mode_calibrate, {});
      expect_status(c, run.run, fail_none, false);
      std::string trims;
      double worst = 0;
      for (int path = 0; path <= clock_path; ++path) {
        const int got = path == clock_path ? run.trim_clock : run.trim_main[static_cast<std::size_t>(path)];
        const int wanted = duty_walk(detector_volts(paths, path), loop.offset_v);
        c.expect(wanted == nearer[path], text("path %d: the settled detector gives code %d, the nearer code is %d",
                                              path, wanted, nearer[path]));
        c.expect(got == nearer[path], text("path %d trimmed to %d, the nearer code is %d", path, got, nearer[path]));
        const double left = paths.duty_pct(path, got);
        for (int other : {got - 1, got + 1})
          c.expect(std::fabs(left) <= std::fabs(paths.duty_pct(path, other)),
                   text("path %d left at %.3f %%, code %d gives %.3f %%", path, left, other,
                        paths.duty_pct(path, other)));
        if (std::fabs(left) > std::fabs(worst))
          worst = left;
        trims += text("%s%d", path ? " " : "", got);
      }
      c.note(text("trims %s (clock path last), worst path %.3f %%, %ld cycles", trims.c_str(), worst,
                  run.run.cycles));
    });

    // Lane 5 sits 9 % high, beyond what code 0 takes out, and so walks down past code 0. Then the clock path
    // 9 % low walks up past 31.
    book.run("duty_trim_end", [&](Case& c) {
      DutyPaths high = nominal_duty(inputs);
      high.set_mismatch(5, 9.0);
      const Spoiled down =
          spoiled_training(inputs.centred, high, nominal_loop(inputs.legs), reg::start | reg::mode_long, {});
      expect_duty_stop(c, down, fail_duty_end, 5);
      c.expect(down.trim_main[5] == 0, text("lane 5 left at code %d, the walk ends at 0", down.trim_main[5]));
      DutyPaths low = nominal_duty(inputs);
      low.set_mismatch(clock_path, -9.0);
      const Spoiled up =
          spoiled_training(inputs.centred, low, nominal_loop(inputs.legs), reg::start | reg::mode_long, {});
      expect_duty_stop(c, up, fail_duty_end, clock_path);
      c.expect(up.trim_clock == 31, text("clock path left at code %d, the walk ends at 31", up.trim_clock));
      c.note(text("lane 5 stopped after %ld cycles, the clock path after %ld", down.run.cycles, up.run.cycles));
    });

    // Lane 3's detector reads 0.9 V whatever its duty, as with its averages shorted to the rails.
    book.run("duty_detector_stuck", [&](Case& c) {
      const DutyPaths paths = nominal_duty(inputs);
      const Spoiled spoiled = spoiled_training(inputs.centred, paths, nominal_loop(inputs.legs),
                                               reg::start | reg::mode_long,
                                               [](Harness& harness, Driver&) { harness.hold_detector(3, 0.9); });
      expect_duty_stop(c, spoiled, fail_duty_end, 3);
      c.note(text("stopped after %ld cycles", spoiled.run.cycles));
    });

    // A comparator held high ties every chopped decision, so the first path walks down to its end.
    book.run("duty_comparator_stuck", [&](Case& c) {
      const DutyPaths paths = nominal_duty(inputs);
      ZqLoop loop = nominal_loop(inputs.legs);
      loop.offset_v = 10;
      const Spoiled spoiled =
          spoiled_training(inputs.centred, paths, loop, reg::start | reg::mode_long, {});
      expect_duty_stop(c, spoiled, fail_duty_end, 0);
      c.note(text("stopped after %ld cycles", spoiled.run.cycles));
    });

    // One unit of 256 cycles against a search that needs at least two compares of 257 cycles
    book.run("duty_timeout", [&](Case& c) {
      const DutyPaths paths = nominal_duty(inputs);
      const Spoiled spoiled = spoiled_training(inputs.centred, paths, nominal_loop(inputs.legs), reg::start | reg::mode_long,
          [](Harness& harness, Driver& driver) {
            driver.write(reg::duty, (harness.read(reg::duty) & ~reg::duty_settle_mask) | 255);
            driver.write(reg::timeout_duty, 1);
          });
      expect_duty_stop(c, spoiled, fail_duty_timeout, 0);
      // The first search waits four settle times first, 1,020 cycles, and then gets 256.
      const long duty = spoiled.run.step_cycles.count(step_duty) ? spoiled.run.step_cycles.at(step_duty) : 0;
      c.expect(duty >= 1020 + 256 && duty <= 1020 + 256 + 8,
               text("the duty step ran %ld cycles under a time-out of one unit", duty));
      c.note(text("duty step %ld cycles", duty));
    });

    // At settle 12 a code takes 30 cycles, and lane 0, 1.7 % high at code 16, walks down five codes to the pair
    // of 12 and 13. The pair is the sixth trial, and the time-out of one unit falls inside it, so the trim must
    // stop alternating with the fail.
    book.run("duty_timeout_in_pair", [&](Case& c) {
      DutyPaths paths = nominal_duty(inputs);
      paths.set_mismatch(0, 1.7 - inputs.duty.main_pct[trim_centre]);
      ByteLink link(inputs.centred, byte_ladder(), Assumptions{});
      Harness harness(&link, nominal_loop(inputs.legs), &paths);
      harness.reset();
      Driver driver(harness);
      driver.write(reg::duty, (harness.read(reg::duty) & ~reg::duty_settle_mask) | 12);
      driver.write(reg::timeout_duty, 1);
      long paired = 0;
      int last = -1;
      driver.set_watch([&] {
        const int now = harness.trim_main(0);
        if (harness.duty_on() && ((now == 12 && last == 13) || (now == 13 && last == 12)))
          ++paired;
        last = now;
      });
      const Run run = train(harness, driver, reg::start | reg::mode_calibrate);
      expect_status(c, run, fail_duty_timeout, false);
      // The walk's own step from 13 to 12 is one change.
      c.expect(paired >= 4, text("lane 0's trim changed between 12 and 13 only %ld times before the time-out", paired));
      const int held = harness.trim_main(0);
      int changes = 0;
      for (int k = 0; k < 16; ++k) {
        driver.cycle();
        changes += harness.trim_main(0) != held;
      }
      c.expect(changes == 0, text("lane 0's trim changed in %d of 16 cycles after the time-out", changes));
      c.note(text("lane 0 left at %d after %ld cycles, %ld alternations seen", held, run.cycles, paired));
    });

    // CLOCK TRIM IN TRAINING
    // clkb two phase codes late: the odd samplers' range sits two codes below the even ones', and the clock
    // trim must take the centres together, moving by about 62.5 ps over the trim's effect a step at the
    // samplers, within one step and half a phase code.
    book.run("clock_skew", [&](Case& c) {
      const Trained skewed = train_byte(inputs.skewed, inputs);
      Expected expected;
      expect_trained(c, skewed, expected);
      c.expect(skewed.run.step_cycles.count(step_clock) > 0, "no clock step ran");
      c.expect(skewed.clock_skew == 0,
               text("CLOCK_SKEW reads %d half codes after the clock step", skewed.clock_skew));
      const ByteLink link(inputs.skewed, byte_ladder(), case_assumptions());
      const double gain = link.clock_crossing_gain(false) - link.clock_crossing_gain(true);
      const double step = (inputs.duty.clock_pct[17] - inputs.duty.clock_pct[16]) / 100 * clock_period * gain;
      const double moved = (skewed.scan_trim_clock - skewed.duty_trim_clock) * step;
      const double skew = 2 * phase_step;
      c.expect(std::fabs(moved + skew) <= 0.5 * phase_step + step,
               text("the clock trim moved the odd samplers by %.1f ps against a skew of %.1f ps", moved * 1e12,
                    skew * 1e12));
      need_nominal();
      const int nominal_moved = nominal.scan_trim_clock - nominal.duty_trim_clock;
      c.expect(std::abs(nominal_moved) * step <= 0.5 * phase_step + step,
               text("without a skew the clock trim moved %d steps", nominal_moved));
      c.note(text("clock trim %d -> %d (%.1f ps at the samplers), without the skew %d -> %d; %d and %d after the centring",
                  skewed.duty_trim_clock, skewed.scan_trim_clock, moved * 1e12, nominal.duty_trim_clock,
                  nominal.scan_trim_clock, skewed.trim_clock, nominal.trim_clock));
    });

    // clkb eight phase codes late, 250 ps, more than the whole trim moves it
    book.run("clock_trim_end", [&](Case& c) {
      const DutyPaths paths = nominal_duty(inputs);
      const Spoiled spoiled =
          spoiled_training(inputs.far, paths, nominal_loop(inputs.legs), reg::start | reg::mode_short, {});
      expect_spoiled(c, spoiled, fail_clock_end);
      c.expect(spoiled.run.step_cycles.count(step_clock) > 0, "no clock step ran");
      c.expect(spoiled.run.step_cycles.count(step_scan) == 0, "training went on past the failed clock step");
      c.note(text("clock trim left at %d after %ld cycles", spoiled.trim_clock, spoiled.run.cycles));
    });

    book.run("clock_timeout", [&](Case& c) {
      const DutyPaths paths = nominal_duty(inputs);
      const Spoiled spoiled = spoiled_training(inputs.centred, paths, nominal_loop(inputs.legs), reg::start | reg::mode_short,
          [](Harness&, Driver& driver) { driver.write(reg::timeout_clock, 1); });
      expect_spoiled(c, spoiled, fail_clock_timeout);
      const long clock = spoiled.run.step_cycles.count(step_clock) ? spoiled.run.step_cycles.at(step_clock) : 0;
      c.expect(clock >= 256 && clock <= 258, text("the clock step ran %ld cycles under a time-out of one unit", clock));
      c.expect(spoiled.run.step_cycles.count(step_scan) == 0, "training went on past the clock step");
      c.note(text("clock step %ld cycles", clock));
    });

    // FIGURES
    figure("failures", book.failures());
    figure("cases", book.cases());
    if (nominal_error.empty()) {
      figure("training_cycles", static_cast<double>(nominal.run.cycles));
      figure("ffe_search_cycles",
             static_cast<double>(nominal.run.step_cycles[step_search] + nominal.run.step_cycles[step_compare]));
      figure("trained_phase_code", nominal.phase);
      figure("duty_step_cycles", static_cast<double>(nominal.run.step_cycles[step_duty]));
      figure("clock_step_cycles", static_cast<double>(nominal.run.step_cycles[step_clock]));
      figure("worst_duty_left_pct", nominal.duty_worst_pct);
    }
    figure("cpu_bench_s", cpu_seconds() - start);
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "logic_bench: " << error.what() << "\n" << usage;
    return 2;
  }
}
