#include "meas/tools.hpp"

#include <cstdio>
#include <ostream>
#include <sstream>

#include "meas/bits.hpp"
#include "meas/error.hpp"
#include "meas/lane.hpp"
#include "meas/options.hpp"
#include "meas/pwl.hpp"
#include "meas/waveform.hpp"

namespace meas {

namespace {

const char* prbs_pwl_usage =
    "usage: prbs_pwl words  --seed S --words W --period T --early T --late T --edge T --prefix NAME --amplitude A\n"
    "       prbs_pwl serial --seed S --bits N --ui T --edge T --delay T --name NAME --amplitude A\n"
    "       prbs_pwl bits   --seed S --bits N\n";

const char* lane_measure_usage =
    "usage: lane_measure --wave FILE --bits FILE [--current NAME ...] [--instant-ps T]\n"
    "                    [--aggressor NAME ...] [--aggressor-phase-ps T ...]\n"
    "                    [--clk clk] [--q-even q_even] [--q-odd q_odd] [--vdiff vdiff]\n"
    "                    [--vdd 1.8] [--bitrate 2e9] [--skip-ns 0] [--min-bits 254]\n"
    "                    [--latency-min 0] [--latency-max 62]\n";

unsigned read_seed(const Options& options)
{
  long seed = options.integer("--seed");
  if (seed < 1 || seed > 127)
    throw Error("--seed must be 1 to 127 (0x01 to 0x7f)");
  return static_cast<unsigned>(seed);
}

std::size_t read_count(const Options& options, const std::string& name)
{
  long count = options.integer(name);
  if (count < 1)
    throw Error(name + " must be at least 1");
  return static_cast<std::size_t>(count);
}

bool wants_help(const std::vector<std::string>& args)
{
  for (const auto& arg : args)
    if (arg == "-h" || arg == "--help")
      return true;
  return false;
}

}  // namespace

int prbs_pwl_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
  if (wants_help(args)) {
    out << prbs_pwl_usage;
    return 0;
  }
  if (args.empty()) {
    err << prbs_pwl_usage;
    return 2;
  }

  try {
    const std::string mode = args.front();
    const std::vector<std::string> rest(args.begin() + 1, args.end());
    std::string text;

    if (mode == "words") {
      Options options(rest, {"--seed", "--words", "--period", "--early", "--late", "--edge", "--prefix", "--amplitude"});
      std::size_t words = read_count(options, "--words");
      WordTiming timing{options.number("--period"), options.number("--early"), options.number("--late"),
                        options.number("--edge")};
      text = word_sources(prbs7_bits(read_seed(options), 8 * words), words, timing, options.text("--prefix"),
                          options.text("--amplitude"));
    } else if (mode == "serial") {
      Options options(rest, {"--seed", "--bits", "--ui", "--edge", "--delay", "--name", "--amplitude"});
      SerialTiming timing{options.number("--ui"), options.number("--edge"), options.number("--delay")};
      text = serial_sources(prbs7_bits(read_seed(options), read_count(options, "--bits")), timing,
                            options.text("--name"), options.text("--amplitude"));
    } else if (mode == "bits") {
      Options options(rest, {"--seed", "--bits"});
      text = bit_string(prbs7_bits(read_seed(options), read_count(options, "--bits"))) + "\n";
    } else {
      throw Error("unknown mode '" + mode + "' (words, serial or bits)");
    }

    out << text;
    return 0;
  } catch (const std::exception& error) {
    err << "prbs_pwl: " << error.what() << "\n";
    return 1;
  }
}

int lane_measure_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
  if (wants_help(args)) {
    out << lane_measure_usage;
    return 0;
  }
  if (args.empty()) {
    err << lane_measure_usage;
    return 2;
  }

  try {
    Options options(args,
                    {"--wave", "--bits", "--clk", "--q-even", "--q-odd", "--vdiff", "--current", "--vdd", "--bitrate",
                     "--skip-ns", "--min-bits", "--latency-min", "--latency-max", "--instant-ps", "--aggressor",
                     "--aggressor-phase-ps"},
                    {"--current", "--aggressor", "--aggressor-phase-ps"});

    LaneSettings settings;
    settings.clock = options.text("--clk", settings.clock);
    settings.even = options.text("--q-even", settings.even);
    settings.odd = options.text("--q-odd", settings.odd);
    settings.vdiff = options.text("--vdiff", settings.vdiff);
    settings.currents = options.all("--current");
    settings.aggressors = options.all("--aggressor");
    for (const auto& text : options.all("--aggressor-phase-ps"))
      settings.aggressor_phases.push_back(parse_number(text, "--aggressor-phase-ps") * 1e-12);
    settings.vdd = options.number("--vdd", settings.vdd);
    settings.bitrate = options.number("--bitrate", settings.bitrate);
    settings.skip = options.number("--skip-ns", 0) * 1e-9;
    settings.min_bits = options.integer("--min-bits", settings.min_bits);
    settings.latency_min = options.integer("--latency-min", settings.latency_min);
    settings.latency_max = options.integer("--latency-max", settings.latency_max);
    if (options.has("--instant-ps")) {
      settings.at_instant = true;
      settings.instant = options.number("--instant-ps") * 1e-12;
    }
    if (!(settings.vdd > 0) || !(settings.bitrate > 0))
      throw Error("--vdd and --bitrate must be positive");
    if (settings.min_bits < 2)
      throw Error("--min-bits must be at least 2");

    std::vector<std::string> columns{settings.clock, settings.even, settings.odd, settings.vdiff};
    columns.insert(columns.end(), settings.currents.begin(), settings.currents.end());
    columns.insert(columns.end(), settings.aggressors.begin(), settings.aggressors.end());
    const std::vector<int> record = read_bit_file(options.text("--bits"));
    const Waveform wave = read_wrdata(options.text("--wave"), columns);
    const LaneResult result = measure_lane(wave, record, settings);

    // Every figure is printed only after the whole measurement has passed.
    std::ostringstream figures;
    print_lane_figures(result, figures);
    out << figures.str();

    const std::size_t shown = 10;
    const auto& errors = result.alignment.error_list;
    for (std::size_t i = 0; i < errors.size() && i < shown; ++i) {
      char line[160];
      std::snprintf(line, sizeof line, "lane_measure: cycle %zu on %s read %d, bit %ld was %d\n", errors[i].cycle,
                    errors[i].odd ? settings.odd.c_str() : settings.even.c_str(), errors[i].got, errors[i].bit,
                    record[static_cast<std::size_t>(errors[i].bit)]);
      err << line;
    }
    if (errors.size() > shown)
      err << "lane_measure: " << errors.size() - shown << " more errors\n";
    return 0;
  } catch (const std::exception& error) {
    err << "lane_measure: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace meas
