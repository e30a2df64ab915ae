#include <string>
#include <vector>

#include "check.hpp"
#include "meas/bits.hpp"
#include "meas/waveform.hpp"

namespace {

using check::case_path;

void test_read_good()
{
  meas::Waveform wave = meas::read_wrdata(case_path("meas/wave_good.txt"), {"clk", "q_even", "vdd#branch"});
  CHECK(wave.time.size() == 5);
  CHECK(wave.names.size() == 3);
  CHECK_NEAR(wave.time[4], 4e-10, 1e-22);
  CHECK_NEAR(wave.column("clk")[1], 0.9, 1e-12);
  CHECK_NEAR(wave.column("q_even")[0], 1.8, 1e-12);
  CHECK_NEAR(wave.column("vdd#branch")[4], -5e-3, 1e-15);
  CHECK_ERROR(wave.column("q_odd"), "was not read");

  // NAME FORMS
  meas::Waveform same = meas::read_wrdata(case_path("meas/wave_good.txt"), {"V(CLK)", "v(q_even)", "i(vdd)"});
  CHECK(same.column("V(CLK)") == wave.column("clk"));
  CHECK(same.column("i(vdd)") == wave.column("vdd#branch"));
}

void test_interpolation()
{
  meas::Waveform wave = meas::read_wrdata(case_path("meas/wave_good.txt"), {"clk", "i(vdd)"});
  meas::Trace clock(wave, "clk");
  CHECK_NEAR(clock.at(0), 0.0, 1e-12);
  CHECK_NEAR(clock.at(0.5e-10), 0.45, 1e-12);
  CHECK_NEAR(clock.at(1.5e-10), 1.35, 1e-12);
  CHECK_NEAR(clock.at(3e-10), 0.9, 1e-12);
  CHECK_NEAR(clock.at(4e-10), 0.0, 1e-12);
  CHECK_ERROR(clock.at(-1e-12), "outside");
  CHECK_ERROR(clock.at(4.01e-10), "outside");

  // A repeated time point must not divide by zero.
  meas::Trace current(wave, "i(vdd)");
  CHECK_NEAR(current.at(2e-10), -3e-3, 1e-15);
  CHECK_NEAR(current.at(3e-10), -4e-3, 1e-15);
}

void test_bad_waveforms()
{
  const std::vector<std::string> columns{"clk", "q_even"};
  CHECK_ERROR(meas::read_wrdata("tests/cases/meas/no_such_wave.txt", columns), "cannot open waveform");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_empty.txt"), columns), "is empty");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_no_header.txt"), columns), "vector names");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_short_row.txt"), columns), "line 3: 2 values where the header names 3");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_truncated.txt"), columns), "line 4: 2 values");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_garbled.txt"), columns), "line 3: '9.0000000ee-01' is not a number");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_nan.txt"), columns), "'nan' is not a number");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_backwards.txt"), columns), "line 4: time 1e-10 s is before");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_header_only.txt"), columns), "holds 0 rows");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_good.txt"), {"clk", "q_odd"}), "no column 'q_odd'");
  CHECK_ERROR(meas::read_wrdata(case_path("meas/wave_good.txt"), {"clk"}, 6), "holds 5 rows, fewer than the 6 needed");

  std::string doubled = check::temp_path("wave_doubled.txt");
  check::write_text(doubled, " time clk v(clk)\n 0 0 0\n 1e-9 1 1\n");
  meas::Waveform exact = meas::read_wrdata(doubled, {"v(clk)"});
  CHECK(exact.column("v(clk)").size() == 2);
  check::write_text(doubled, " time clk CLK\n 0 0 0\n 1e-9 1 1\n");
  CHECK_ERROR(meas::read_wrdata(doubled, {"clk"}), "more than one column");

  std::string gap = check::temp_path("wave_gap.txt");
  check::write_text(gap, " time clk\n 0 0\n\n 1e-9 1\n");
  CHECK_ERROR(meas::read_wrdata(gap, {"clk"}), "data after a blank line");
}

void test_bit_files()
{
  std::vector<int> bits = meas::read_bit_file(case_path("meas/bits_good.txt"));
  CHECK(meas::bit_string(bits) == "0110100111");
  CHECK_ERROR(meas::read_bit_file("tests/cases/meas/no_such_bits.txt"), "cannot open bit record");
  CHECK_ERROR(meas::read_bit_file(case_path("meas/bits_empty.txt")), "holds no bits");
  CHECK_ERROR(meas::read_bit_file(case_path("meas/bits_garbled.txt")), "character 'x' at position 5");
  CHECK_ERROR(meas::read_bit_file(case_path("meas/bits_split.txt")), "character ' ' at position 4");
}

}  // namespace

int main()
{
  check::run("read a wrdata file", test_read_good);
  check::run("linear interpolation", test_interpolation);
  check::run("missing, truncated and garbled waveforms", test_bad_waveforms);
  check::run("bit records", test_bit_files);
  return check::finish("test_meas_waveform");
}
