#include <cmath>
#include <cstdio>
#include <string>

#include "tests/meas/check.hpp"
#include "model/blocks.hpp"
#include "model/tables.hpp"

using namespace model;

namespace {

// Four-pair edges table of a first-order channel, 1 ps grid, with one line replaced on request.
std::string edges_table(double stop, long bad_row = -1, const std::string& bad_text = "")
{
  const char* offsets[] = {"m1", "0", "p1", "p2"};
  std::string text = "# synthetic\ntime_s";
  for (auto* o : offsets)
    for (auto* kind : {"rise_even_", "fall_even_", "rise_odd_", "fall_odd_"})
      text += std::string(" ") + kind + o;
  text += "\n";
  const long rows = std::lround(stop / 1e-12) + 1;
  char line[64];
  for (long i = 0; i < rows; ++i) {
    double t = i * 1e-12;
    if (i == bad_row) {
      text += bad_text + "\n";
      continue;
    }
    std::snprintf(line, sizeof line, "%.6e", t);
    text += line;
    double own = t > 1e-9 ? 0.05 * (1 - std::exp(-(t - 1e-9) / 150e-12)) : 0.0;
    double couple = t > 1e-9 ? 0.002 * std::exp(-(t - 1e-9) / 150e-12) * (t - 1e-9) / 150e-12 : 0.0;
    for (int o = 0; o < 4; ++o)
      for (int k = 0; k < 4; ++k) {
        double v = (o == 1 ? own : couple) * (k % 2 == 0 ? 1 : -1);
        std::snprintf(line, sizeof line, " %.6e", v);
        text += line;
      }
    text += "\n";
  }
  return text;
}

const char* edges_keys = "launch_s = 2.5e-9\npu_code = 20\npd_code = 21\npairs = 4\nown_pair = 2\n"
                         "level_per_segment_v = 0.025\n";

}  // namespace

int main()
{
  check::run("leg table reads 64 codes", [] {
    Legs legs = read_legs(check::case_path("model/legs_good.txt"));
    CHECK(legs.pu_ohm.size() == 64);
    CHECK_NEAR(legs.pu_ohm[0], 1100, 1e-3);
    CHECK(legs.pd_ohm[63] < legs.pd_ohm[0]);
  });

  check::run("missing, truncated and garbled leg tables fail", [] {
    CHECK_ERROR(read_legs("tests/cases/model/no_such_legs.txt"), "no_such_legs.txt: cannot open");
    CHECK_ERROR(read_legs(check::case_path("model/legs_truncated.txt")), "40 rows, the trim has 64 codes");
    CHECK_ERROR(read_legs(check::case_path("model/legs_garbled.txt")), "legs_garbled.txt:12: '8o1.2'");
    CHECK_ERROR(read_legs(check::case_path("model/legs_short_row.txt")), "legs_short_row.txt:23: short row");
    CHECK_ERROR(read_legs(check::case_path("model/legs_header_only.txt")), "empty table");
    CHECK_ERROR(read_legs(check::case_path("model/legs_no_pd.txt")), "missing column 'pd_ohm'");
  });

  check::run("clock keys read, and missing or garbled keys fail", [] {
    ClockTiming clock = read_clock(check::case_path("model/clock_good.keys"));
    CHECK_NEAR(clock.clk_rise_s, 3.1e-10, 1e-15);
    CHECK_NEAR(clock.clkb_rise_s, 8.05e-10, 1e-15);
    CHECK_NEAR(clock.clk_far_rise_s, 1.2e-11, 1e-15);
    CHECK_NEAR(clock.clk_far_fall_s, 5.1e-10, 1e-15);
    CHECK_ERROR(read_clock(check::case_path("model/clock_missing_key.keys")), "missing key 'clkb_rise_s'");
    CHECK_ERROR(read_clock(check::case_path("model/clock_garbled.keys")), "clock_garbled.keys:3: expected 'name = number'");
    CHECK_ERROR(read_clock(check::case_path("model/clock_not_number.keys")), "clock_not_number.keys:2: '0.81n'");
    CHECK_ERROR(read_sampler("tests/cases/model/missing.keys"), "missing.keys: cannot open");
  });

  check::run("edges table reads its offsets", [] {
    const std::string table = check::temp_path("edges.txt");
    const std::string keys = check::temp_path("edges.keys");
    check::write_text(table, edges_table(12e-9));
    check::write_text(keys, edges_keys);
    Edges edges = read_edges(table, keys);
    CHECK(edges.by_offset.size() == 4);
    CHECK(edges.find(-1) != nullptr && edges.find(2) != nullptr && edges.find(3) == nullptr);
    CHECK_NEAR(edges.find(0)->step[rising_edge][rise].at(3e-9), 0.05 * (1 - std::exp(-2e-9 / 150e-12)), 1e-6);
    CHECK_NEAR(edges.find(0)->step[falling_edge][fall].settled(), -0.05, 1e-6);
    CHECK_NEAR(edges.launch_s, 2.5e-9, 1e-18);
  });

  check::run("truncated and garbled edges tables fail", [] {
    const std::string keys = check::temp_path("edges.keys");
    check::write_text(keys, edges_keys);
    const std::string shorter = check::temp_path("short.txt");
    check::write_text(shorter, edges_table(5e-9));
    CHECK_ERROR(read_edges(shorter, keys), "ends at 5 ns, before the 12 ns");

    const std::string garbled = check::temp_path("garbled.txt");
    check::write_text(garbled, edges_table(12e-9, 100, "9.9e-11 0.1 0.2 nan?"));
    CHECK_ERROR(read_edges(garbled, keys), "garbled.txt:103: short row");

    const std::string word = check::temp_path("word.txt");
    std::string text = edges_table(12e-9);
    text.replace(text.find("\n1.000000e-12 ") + 1, 12, "1.000000e-1x");
    check::write_text(word, text);
    CHECK_ERROR(read_edges(word, keys), "word.txt:4: '1.000000e-1x' in column 'time_s' is not a number");

    const std::string backwards = check::temp_path("backwards.txt");
    text = edges_table(12e-9);
    text.replace(text.find("\n3.000000e-12 ") + 1, 12, "1.000000e-12");
    check::write_text(backwards, text);
    CHECK_ERROR(read_edges(backwards, keys), "backwards.txt:6: time_s 1.000000e-12 does not increase");

    CHECK_ERROR(read_edges(check::temp_path("none.txt"), keys), "none.txt: cannot open");
    const std::string bad_keys = check::temp_path("bad.keys");
    check::write_text(bad_keys, "launch_s = 2.5e-9\npu_code = 20\npd_code = 21\npairs = 4\nown_pair = 2\n");
    CHECK_ERROR(read_edges(garbled, bad_keys), "missing key 'level_per_segment_v'");
    check::write_text(bad_keys, std::string(edges_keys) + "pairs = 9\n");
    CHECK_ERROR(read_edges(garbled, bad_keys), "bad.keys:7: key 'pairs' is given twice");
  });

  check::run("edges level that disagrees with the table fails", [] {
    const std::string table = check::temp_path("edges.txt");
    const std::string keys = check::temp_path("double.keys");
    check::write_text(table, edges_table(12e-9));
    check::write_text(keys, "launch_s = 2.5e-9\npu_code = 20\npd_code = 21\npairs = 4\nown_pair = 2\n"
                            "level_per_segment_v = 0.05\n");
    CHECK_ERROR(read_edges(table, keys), "not near twice level_per_segment_v");
  });

  check::run("aggressor table reads, and a missing column or key fails", [] {
    std::string text = "time_s agg_rise_m1 agg_rise_p1\n";
    char line[64];
    for (int i = 0; i <= 9000; i += 10) {
      std::snprintf(line, sizeof line, "%.6e %.3f 0\n", i * 1e-12, i > 700 ? 0.01 : 0.0);
      text += line;
    }
    const std::string table = check::temp_path("aggressor.txt");
    const std::string keys = check::temp_path("aggressor.keys");
    check::write_text(table, text);
    check::write_text(keys, "agg_far_cross_s = 6.9e-10\ndq_far_cross_s = 1.17e-9\n");
    Aggressors aggressors = read_aggressors(table, keys);
    CHECK_NEAR(aggressors.rise_m1.at(5e-9), 0.01, 1e-12);
    CHECK_NEAR(aggressors.rise_m1.at(0.5e-9), 0.0, 1e-12);
    CHECK_NEAR(aggressors.dq_far_cross_s - aggressors.agg_far_cross_s, 0.48e-9, 1e-18);

    check::write_text(table, "time_s agg_rise_m1\n0 0\n1e-9 0\n");
    CHECK_ERROR(read_aggressors(table, keys), "aggressor.txt:1: missing column 'agg_rise_p1'");
    check::write_text(keys, "agg_far_cross_s = 6.9e-10\n");
    CHECK_ERROR(read_aggressors(table, keys), "missing key 'dq_far_cross_s'");
  });

  return check::finish("test_model_tables");
}
