#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <string>
#include <tuple>
#include <unistd.h>

#include <gtest/gtest.h>

#include "core/error.h"
#include "liberty/writer.h"
#include "measure/timing.h"
#include "paths/bench.h"
#include "paths/gate.h"
#include "paths/netlist.h"
#include "paths/paths.h"
#include "paths/sta_report.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::paths;

namespace {

fs::path root() { return PROJECT_ROOT; }

StaArrival arrival(const std::string& end, bool rising, double delay, bool launch_rising = true) {
  StaArrival value;
  value.end = end;
  value.rising = rising;
  value.launch_rising = launch_rising;
  value.launch = launch_rising ? 0 : 10e-9;
  value.arrival = value.launch + delay;
  value.slew = 30e-12;
  return value;
}

Measured crossing(const std::string& end, bool rising, double delay) { return {end, rising, 0, delay, 30e-12}; }

// A small library: a flop with setup on D, and a clock buffer cell whose output only clocks
const char* const small_library = R"(
library (small) {
  cell (ff) {
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () { related_pin : "CLK"; timing_type : setup_rising; }
    }
    pin (Q) { direction : output; timing () { related_pin : "CLK"; timing_type : rising_edge; } }
  }
  cell (buf) {
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) { direction : output; }
  }
}
)";

const char* const small_netlist = R"(
module top(clk, d, q, spare);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  output spare;
  wire spare;
  wire inner;
  wire gated;
  wire open;
  buf b (.A(clk), .Y(gated));
  ff first (.CLK(gated), .D(d), .Q(inner));
  ff second (.CLK(clk), .D(inner), .Q(q));
  ff third (.CLK(clk), .D(q), .Q(open));
  assign spare = 1'b0;
endmodule
)";

// A clock at 1 and 3 ns rising and 2 and 4 ns falling, with 1.2 V and the kit's 20, 50 and 80 percent levels
measure::Observations clocked_run() {
  measure::Observations run;
  run.levels = {0.24, 0.6, 0.96};
  measure::NodeObservation clock;
  clock.node = "n_clk";
  clock.crossings.resize(3);
  for (double t : {1e-9, 3e-9}) clock.crossings[1].push_back({t, true});
  for (double t : {2e-9, 4e-9}) clock.crossings[1].push_back({t, false});
  run.nodes.push_back(clock);
  return run;
}

// A node that rises through 20, 50 and 80 percent at the given 50 percent times, and falls likewise
measure::NodeObservation switching(const std::string& name, std::vector<double> rises, std::vector<double> falls) {
  measure::NodeObservation node;
  node.node = name;
  node.crossings.resize(3);
  for (double t : rises) {
    node.crossings[0].push_back({t - 20e-12, true});
    node.crossings[1].push_back({t, true});
    node.crossings[2].push_back({t + 30e-12, true});
  }
  for (double t : falls) {
    node.crossings[2].push_back({t - 10e-12, false});
    node.crossings[1].push_back({t, false});
    node.crossings[0].push_back({t + 15e-12, false});
  }
  return node;
}

measure::Levels kit_levels() {
  liberty::Thresholds pct;
  pct.input_rise = pct.input_fall = pct.output_rise = pct.output_fall = 50;
  pct.slew_lower_rise = pct.slew_lower_fall = 20;
  pct.slew_upper_rise = pct.slew_upper_fall = 80;
  return {1.2, pct};
}

std::string check_object(const std::string& endpoint, const std::string& edge, const std::string& launch,
                         const std::string& arrival) {
  return R"({
  "type": "check", "path_group": "clk", "path_type": "max",
  "startpoint": "a/Q", "endpoint": ")" + endpoint + R"(",
  "source_clock": "clk", "source_clock_edge": ")" + edge + R"(",
  "source_clock_path": [ {"instance": "", "cell": "top", "pin": "clk", "arrival": )" + launch + R"(, "slew": 8.000e-11} ],
  "source_path": [ {"instance": "a", "cell": "ff", "pin": "a/Q", "arrival": )" + arrival + R"(, "slew": 2.664e-11},
                   {"instance": "b", "cell": "ff", "pin": ")" + endpoint + R"(", "arrival": )" + arrival + R"(, "slew": 2.664e-11} ],
  "data_arrival_time": )" + arrival + R"(
})";
}

std::string check_json(const std::string& endpoint, const std::string& edge, const std::string& launch,
                       const std::string& arrival) {
  return "{\"checks\": [\n" + check_object(endpoint, edge, launch, arrival) + "\n]\n}\n";
}

fs::path scratch(const std::string& name) {
  auto folder = fs::temp_directory_path() / ("overdrive_paths_" + name + "_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// The committed libraries at tt merged, as make libs merges them
fs::path merged_tt(const fs::path& folder) {
  std::vector<fs::path> files;
  for (auto& entry : fs::directory_iterator(root() / "lib/tt_1p20V_25C")) files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  auto path = folder / "overdrive_tt_1p20V_25C.lib";
  std::ofstream(path) << liberty::merge_libraries(files, "overdrive_tt_1p20V_25C");
  return path;
}

// The committed tt libraries under a scratch build folder, with the committed bench
PathsOptions tt_options(const fs::path& folder, const fs::path& project = root()) {
  PathsOptions options;
  options.corner = "tt_1p20V_25C";
  options.library = merged_tt(folder);
  options.bench = root() / "tests/cases/paths/bench.toml";
  options.root = project;
  options.build = folder / "build";
  return options;
}

const liberty::Group* clock_arc(const liberty::Group& pin, const std::string& related) {
  for (auto* timing : pin.all("timing"))
    if (timing->text("related_pin") == related && timing->all("cell_rise").size() == 1) return timing;
  return nullptr;
}

}  // namespace

// ---- the gate's comparison

TEST(PathGate, JustPastTenPercentFailsAndJustInsidePasses) {
  for (double sign : {1.0, -1.0}) {
    auto outside = judge({arrival("q", true, 100e-12 * (1 + sign * 0.1001))}, {crossing("q", true, 100e-12)}, 10);
    EXPECT_FALSE(outside.passed()) << sign;
    EXPECT_NEAR(outside.rows[0].error_pct, sign * 10.01, 1e-9);
    auto inside = judge({arrival("q", true, 100e-12 * (1 + sign * 0.0999))}, {crossing("q", true, 100e-12)}, 10);
    EXPECT_TRUE(inside.passed()) << sign;
  }
}

TEST(PathGate, ErrorIsTakenAgainstNgspice) {
  // 110 ps from OpenSTA against 100 ps in ngspice is +10 percent, not the 9.1 percent of the other quotient
  auto verdict = judge({arrival("q", true, 110e-12)}, {crossing("q", true, 100e-12)}, 20);
  EXPECT_NEAR(verdict.rows[0].error_pct, 10.0, 1e-9);
}

TEST(PathGate, WorseOfTwoUnequalEndsInBothOrders) {
  std::vector<StaArrival> sta = {arrival("a", true, 103e-12), arrival("b", false, 93e-12)};
  std::vector<Measured> spice = {crossing("a", true, 100e-12), crossing("b", false, 100e-12)};
  auto forward = judge(sta, spice, 10);
  EXPECT_EQ(forward.rows[forward.worst].sta.end, "b");
  std::swap(sta[0], sta[1]);
  std::swap(spice[0], spice[1]);
  auto backward = judge(sta, spice, 10);
  EXPECT_EQ(backward.rows[backward.worst].sta.end, "b");
  EXPECT_NEAR(backward.rows[backward.worst].error_pct, -7.0, 1e-9);
}

TEST(PathGate, WorseOfTwoCrossingsOfOneEndInBothOrders) {
  auto sta = std::vector<StaArrival>{arrival("q", true, 100e-12)};
  auto forward = judge(sta, {crossing("q", true, 98e-12), crossing("q", true, 104e-12)}, 10);
  auto backward = judge(sta, {crossing("q", true, 104e-12), crossing("q", true, 98e-12)}, 10);
  EXPECT_NEAR(forward.rows[0].spice_delay, 104e-12, 1e-18);
  EXPECT_NEAR(backward.rows[0].spice_delay, 104e-12, 1e-18);
  EXPECT_EQ(forward.rows[0].crossings, 2u);
}

TEST(PathGate, EndWithoutCrossingFails) {
  auto message = message_of([] { judge({arrival("q", true, 1e-10), arrival("q", false, 1e-10)}, {crossing("q", true, 1e-10)}, 10); });
  EXPECT_NE(message.find("no ngspice crossing for path end q fall"), std::string::npos) << message;
}

TEST(PathGate, CrossingThatOpenStaDidNotTimeFails) {
  auto message = message_of([] { judge({arrival("q", true, 1e-10)}, {crossing("q", true, 1e-10), crossing("r", true, 1e-10)}, 10); });
  EXPECT_NE(message.find("has no OpenSTA arrival"), std::string::npos) << message;
}

// ---- crossings in the ngspice run

TEST(PathCrossings, DelayRunsFromTheLatestLaunchingEdgeOfItsSense) {
  auto run = clocked_run();
  run.nodes.push_back(switching("n_q", {1.3e-9}, {3.25e-9}));
  run.nodes.push_back(switching("n_l", {2.2e-9}, {4.15e-9}));
  std::vector<StaArrival> sta = {arrival("q", true, 0), arrival("q", false, 0), arrival("l", true, 0, false),
                                 arrival("l", false, 0, false)};
  auto measured = measure_ends(run, "n_clk", sta, {{"q", "n_q"}, {"l", "n_l"}}, kit_levels(), 0.5);
  ASSERT_EQ(measured.size(), 4u);
  EXPECT_NEAR(measured[0].delay, 0.3e-9, 1e-18);   // q rise from the 1 ns rise
  EXPECT_NEAR(measured[1].delay, 0.25e-9, 1e-18);  // q fall from the 3 ns rise, not the 2 ns fall
  EXPECT_NEAR(measured[2].delay, 0.2e-9, 1e-18);   // l rise from the 2 ns fall, not the 1 ns rise
  EXPECT_NEAR(measured[3].delay, 0.15e-9, 1e-18);  // l fall from the 4 ns fall
  // 20 to 80 percent over the derate of 0.5
  EXPECT_NEAR(measured[0].slew, 100e-12, 1e-18);
  EXPECT_NEAR(measured[1].slew, 50e-12, 1e-18);
}

TEST(PathCrossings, SwitchingTwiceBetweenClockEdgesFails) {
  auto run = clocked_run();
  run.nodes.push_back(switching("n_q", {1.3e-9}, {1.6e-9}));
  auto message = message_of([&] {
    measure_ends(run, "n_clk", {arrival("q", true, 0), arrival("q", false, 0)}, {{"q", "n_q"}}, kit_levels(), 1);
  });
  EXPECT_NE(message.find("switched twice between two clock edges"), std::string::npos) << message;
}

TEST(PathCrossings, EndThatNeverFallsFails) {
  auto run = clocked_run();
  run.nodes.push_back(switching("n_q", {1.3e-9}, {}));
  auto message = message_of([&] {
    measure_ends(run, "n_clk", {arrival("q", true, 0), arrival("q", false, 0)}, {{"q", "n_q"}}, kit_levels(), 1);
  });
  EXPECT_NE(message.find("never made a fall"), std::string::npos) << message;
}

TEST(PathCrossings, SwitchBeforeAnyLaunchingEdgeFails) {
  auto run = clocked_run();
  run.nodes.push_back(switching("n_l", {1.5e-9}, {2.5e-9}));
  auto message = message_of([&] {
    measure_ends(run, "n_clk", {arrival("l", true, 0, false), arrival("l", false, 0, false)}, {{"l", "n_l"}}, kit_levels(), 1);
  });
  EXPECT_NE(message.find("before any launching clock fall"), std::string::npos) << message;
}

TEST(PathCrossings, MissingSlewThresholdFails) {
  auto run = clocked_run();
  auto node = switching("n_q", {1.3e-9}, {3.3e-9});
  node.crossings[2].clear();
  run.nodes.push_back(node);
  auto message = message_of([&] { measure_ends(run, "n_clk", {arrival("q", true, 0)}, {{"q", "n_q"}}, kit_levels(), 1); });
  EXPECT_NE(message.find("no whole rise between the slew thresholds"), std::string::npos) << message;
}

// ---- OpenSTA's reports

TEST(StaReport, ReadsOneCheck) {
  auto value = parse_sta_check(check_json("b/D", "rise", "0.000e+00", "2.504e-10"), "r.json", "b/D", true, "clk", 20e-9);
  EXPECT_TRUE(value.launch_rising);
  EXPECT_EQ(value.launch, 0);
  EXPECT_NEAR(value.delay(), 2.504e-10, 1e-18);
  EXPECT_NEAR(value.slew, 2.664e-11, 1e-18);
  EXPECT_EQ(value.startpoint, "a/Q");
}

TEST(StaReport, FallLaunchIsHalfThePeriod) {
  auto value = parse_sta_check(check_json("q", "fall", "1.000e-08", "1.025e-08"), "r.json", "q", true, "clk", 20e-9);
  EXPECT_FALSE(value.launch_rising);
  EXPECT_DOUBLE_EQ(value.launch, 10e-9);
  auto message = message_of([] { parse_sta_check(check_json("q", "fall", "5.000e-09", "5.25e-09"), "r.json", "q", true, "clk", 20e-9); });
  EXPECT_NE(message.find("not at 1e-08 s"), std::string::npos) << message;
}

TEST(StaReport, GarbledOrMissingReportsFail) {
  auto parse = [](const std::string& text, const std::string& end = "b/D") {
    return message_of([&] { parse_sta_check(text, "r.json", end, true, "clk", 20e-9); });
  };
  EXPECT_NE(parse("No paths found.\n").find("reported no path in JSON"), std::string::npos);
  EXPECT_NE(parse(check_json("b/D", "rise", "0.000e+00", "2.504e-10"), "c/D").find("not at c/D"), std::string::npos);
  EXPECT_NE(parse(check_json("b/D", "up", "0.000e+00", "2.504e-10")).find("unknown launching edge"), std::string::npos);
  auto text = check_json("b/D", "rise", "0.000e+00", "2.504e-10");
  auto at = text.find("\"data_arrival_time\"");
  EXPECT_NE(parse(text.substr(0, at) + "\"data_time\"" + text.substr(at + 19)).find("no data_arrival_time"), std::string::npos);
  auto one = check_object("b/D", "rise", "0.000e+00", "2.504e-10");
  EXPECT_NE(parse("{\"checks\": [" + one + ", " + one + "]}").find("expected one path"), std::string::npos);
}

TEST(StaReport, ArrivalLines) {
  auto values = parse_arrivals("0 rise 0.250427 0.026640\n0 fall 0.217192 0.021518\n", "a.txt", 1, 1e-9);
  EXPECT_NEAR(values.at({0, true}).first, 0.250427e-9, 1e-18);
  EXPECT_NEAR(values.at({0, false}).second, 0.021518e-9, 1e-18);
  auto parse = [](const std::string& text) { return message_of([&] { parse_arrivals(text, "a.txt", 1, 1e-9); }); };
  EXPECT_NE(parse("0 rise 0.25 0.02\n").find("no arrival for end 0 fall"), std::string::npos);
  EXPECT_NE(parse("0 rise 0.25x 0.02\n0 fall 0.2 0.02\n").find("does not parse"), std::string::npos);
  EXPECT_NE(parse("0 rise 0.25 0.02 9\n0 fall 0.2 0.02\n").find("expected 'INDEX"), std::string::npos);
  EXPECT_NE(parse("0 up 0.25 0.02\n0 fall 0.2 0.02\n").find("unknown edge"), std::string::npos);
  EXPECT_NE(parse("0 rise 0.25 0.02\n0 rise 0.2 0.02\n").find("given twice"), std::string::npos);
  EXPECT_NE(parse("1 rise 0.25 0.02\n").find("past the 1 ends"), std::string::npos);
}

TEST(StaReport, PreciseArrivalMustAgreeToFourDigits) {
  auto value = arrival("q", true, 250.4e-12);
  take_precise(value, 250.427e-12, 30.004e-12, "r.json");
  EXPECT_DOUBLE_EQ(value.arrival, 250.427e-12);
  auto message = message_of([&] { take_precise(value, 250.427e-12 * 1.001, 30e-12, "r.json"); });
  EXPECT_NE(message.find("differs from the path's"), std::string::npos) << message;
}

// ---- bench, ends and SDC

TEST(PathBench, EndsAreDataPinsAndPortsThatACellDrives) {
  auto library = liberty::parse(small_library, "small.lib");
  auto netlist = parse_netlist(small_netlist, "top.v", "top");
  auto ends = path_ends(netlist, library);
  // inner by second's D, q by its port; gated only clocks, open drives nothing, spare is a constant
  ASSERT_EQ(ends.size(), 2u);
  EXPECT_EQ(ends[0].name, "second/D");
  EXPECT_FALSE(ends[0].port);
  EXPECT_EQ(ends[1].name, "q");
  EXPECT_TRUE(ends[1].port);
}

TEST(PathBench, TwoDriversOnOneNetFail) {
  auto library = liberty::parse(small_library, "small.lib");
  std::string text = small_netlist;
  text.replace(text.find(".Q(open)"), 8, ".Q(inner)");
  auto netlist = parse_netlist(text, "top.v", "top");
  auto message = message_of([&] { drivers(netlist, library); });
  EXPECT_NE(message.find("net inner has two drivers"), std::string::npos) << message;
}

TEST(PathBench, EveryInputNeedsAStimulusAndEveryOutputALoad) {
  auto netlist = parse_netlist(small_netlist, "top.v", "top");
  PathBench bench;
  bench.source = "bench.toml";
  bench.clock = "clk";
  bench.toggle = {{"d", 1}};
  bench.loads = {{"q", 1e-14}, {"spare", 0}};
  bench.sdf_check = "q";
  EXPECT_EQ(message_of([&] { check_bench(bench, netlist); }), "");
  auto broken = bench;
  broken.toggle.clear();
  EXPECT_NE(message_of([&] { check_bench(broken, netlist); }).find("input d of top has no stimulus"), std::string::npos);
  broken = bench;
  broken.loads.erase("spare");
  EXPECT_NE(message_of([&] { check_bench(broken, netlist); }).find("output spare of top has no load"), std::string::npos);
  broken = bench;
  broken.held = {{"d", 0}};
  EXPECT_NE(message_of([&] { check_bench(broken, netlist); }).find("both held and toggled"), std::string::npos);
  broken = bench;
  broken.loads["nothing"] = 0;
  EXPECT_NE(message_of([&] { check_bench(broken, netlist); }).find("not an output"), std::string::npos);
}

TEST(PathBench, CommittedBenchReadsAndBadKeysFail) {
  auto bench = read_bench(root() / "tests/cases/paths/bench.toml");
  EXPECT_NEAR(bench.clock_slew, 80e-12, 1e-20);
  EXPECT_NEAR(bench.loads.at("q_open"), 47e-15, 1e-22);
  auto folder = scratch("bench");
  auto read = [](const fs::path& path) { read_bench(path); };
  EXPECT_NE(edited_error(root() / "tests/cases/paths/bench.toml", folder, "cycles = 6", "cycle = 6", read).find("unknown key"),
            std::string::npos);
  EXPECT_NE(edited_error(root() / "tests/cases/paths/bench.toml", folder, "cycles = 6", "cycles = 2", read).find("at least 3"),
            std::string::npos);
  EXPECT_NE(edited_error(root() / "tests/cases/paths/bench.toml", folder, "en = 1", "en = 2", read).find("must be 0 or 1"),
            std::string::npos);
  fs::remove_all(folder);
}

TEST(PathBench, SdcStatesTheClockSlewsLoadsAndCases) {
  auto netlist = parse_netlist(small_netlist, "top.v", "top");
  PathBench bench;
  bench.source = "bench.toml";
  bench.clock = "clk";
  bench.clock_slew = 80e-12;
  bench.input_slew = 60e-12;
  bench.sta_period = 20e-9;
  bench.held = {{"d", 1}};
  bench.loads = {{"q", 47e-15}, {"spare", 0}};
  liberty::KitHeader units;
  units.time_unit = 1e-9;
  units.load_unit = 1e-12;
  auto text = sdc_text(bench, netlist, units);
  EXPECT_NE(text.find("create_clock -name clk -period 20 [get_ports {clk}]"), std::string::npos) << text;
  EXPECT_NE(text.find("set_propagated_clock [all_clocks]"), std::string::npos);
  EXPECT_NE(text.find("set_input_transition 0.08 [get_ports {clk}]"), std::string::npos);
  EXPECT_NE(text.find("set_input_transition 0.06 [get_ports {d}]"), std::string::npos);
  EXPECT_NE(text.find("set_case_analysis 1 [get_ports {d}]"), std::string::npos);
  EXPECT_NE(text.find("set_load 0.047 [get_ports {q}]"), std::string::npos);
  EXPECT_EQ(text.find("set_input_delay"), std::string::npos);
}

// ---- a library table read for the SDF check

TEST(PathTable, ReadsEitherAxisOrderOffTheGridAndInTheLastInterval) {
  // loads on the first axis here, so the reader must swap; every corner differs
  auto library = liberty::parse(R"(
library (t) {
  cell (c) { pin (Q) { direction : output; timing () { related_pin : "CLK"; timing_type : rising_edge;
    cell_rise (swapped) { index_1 ("0.001, 0.01, 0.1"); index_2 ("0.02, 0.2"); values ("0.10, 0.30", "0.14, 0.37", "0.50, 0.90"); }
    cell_fall (plain) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.01, 0.1"); values ("0.10, 0.14, 0.50", "0.30, 0.37, 0.90"); }
  } } }
})", "t.lib");
  liberty::KitHeader units;
  units.time_unit = 1e-9;
  units.load_unit = 1e-12;
  units.templates = {{"lu_table_template", "swapped", {"total_output_net_capacitance", "input_net_transition"}, {{}, {}}},
                     {"lu_table_template", "plain", {"input_net_transition", "total_output_net_capacitance"}, {{}, {}}}};
  auto& timing = *library.find("cell", "c")->find("pin", "Q")->all("timing").front();
  auto rise = timing_table(timing, "cell_rise", library, units);
  auto fall = timing_table(timing, "cell_fall", library, units);
  // slew 0.065 ns is a quarter of the way, load 0.0775 pF three quarters into the last interval
  double low = 0.14 + 0.75 * (0.50 - 0.14), high = 0.37 + 0.75 * (0.90 - 0.37);
  double expected = (low + 0.25 * (high - low)) * 1e-9;
  EXPECT_NEAR(rise.at(0.065e-9, 0.0775e-12), expected, 1e-18);
  EXPECT_NEAR(fall.at(0.065e-9, 0.0775e-12), expected, 1e-18);
  auto message = message_of([&] { timing_table(timing, "rise_transition", library, units); });
  EXPECT_NE(message.find("expected one rise_transition"), std::string::npos) << message;
}

// ---- release-order checks

namespace {

// Setup on the constrained pin's axis first, hold with the related pin's first, so both axis orders are read
const char* const release_library = R"(
library (release) {
  cell (bb) {
    pin (RESET_B) { direction : input; capacitance : 0.002; }
    pin (SET_B) {
      direction : input;
      capacitance : 0.002;
      timing () { related_pin : "RESET_B"; timing_type : non_seq_setup_rising;
        rise_constraint (constrained_first) {
          index_1 ("0.02, 0.2"); index_2 ("0.0, 0.16"); values ("0.10, 0.20", "0.30, 0.60"); } }
      timing () { related_pin : "RESET_B"; timing_type : non_seq_hold_rising;
        rise_constraint (related_first) {
          index_1 ("0.0, 0.16"); index_2 ("0.02, 0.2"); values ("-0.05, -0.08", "-0.07, -0.14"); } }
    }
    pin (Q) { direction : output; }
  }
  cell (inv) {
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; }
  }
}
)";

const char* const release_netlist = R"(
module top(rst_n, set_n, q);
  input rst_n;
  wire rst_n;
  input set_n;
  wire set_n;
  output q;
  wire q;
  bb flop (.RESET_B(rst_n), .SET_B(set_n), .Q(q));
endmodule
)";

liberty::KitHeader release_units() {
  liberty::KitHeader units;
  units.time_unit = 1e-9;
  units.load_unit = 1e-12;
  units.templates = {
      {"lu_table_template", "constrained_first", {"constrained_pin_transition", "related_pin_transition"}, {{}, {}}},
      {"lu_table_template", "related_first", {"related_pin_transition", "constrained_pin_transition"}, {{}, {}}}};
  return units;
}

PathBench release_bench() {
  PathBench bench;
  bench.clock = "clk";
  bench.clock_slew = 30e-12;
  bench.input_slew = 80e-12;
  return bench;
}

// 80 ps is a third of the way along the constrained pin's axis and half way along the related pin's
constexpr double release_setup = 0.25e-9;
constexpr double release_hold = (-0.06 - 0.05 / 3) * 1e-9;

}  // namespace

TEST(SdfReleaseOrder, SetupAndHoldFromTheirTablesAtThePortSlews) {
  auto library = liberty::parse(release_library, "release.lib");
  auto netlist = parse_netlist(release_netlist, "top.v", "top");
  auto checks = release_order_checks(netlist, library, release_units(), release_bench());
  ASSERT_EQ(checks.size(), 2u);
  for (auto& check : checks) {
    EXPECT_EQ(check.instance, "flop");
    EXPECT_EQ(check.cell, "bb");
    EXPECT_EQ(check.data_edge + " " + check.data, "posedge SET_B");
    EXPECT_EQ(check.reference_edge + " " + check.reference, "posedge RESET_B");
    ASSERT_EQ(check.values.size(), 1u);
  }
  EXPECT_EQ(checks[0].kind, "SETUP");
  EXPECT_NEAR(*checks[0].values[0].max, release_setup, 1e-18);
  EXPECT_EQ(checks[1].kind, "HOLD");
  EXPECT_NEAR(*checks[1].values[0].max, release_hold, 1e-18);
}

TEST(SdfReleaseOrder, MissingTableOrUnstatedSlewFails) {
  auto netlist = parse_netlist(release_netlist, "top.v", "top");
  std::string text = release_library;
  auto table = text.find("rise_constraint (related_first)");
  text.erase(table, text.find('}', table) + 1 - table);
  auto message = message_of([&] {
    release_order_checks(netlist, liberty::parse(text, "release.lib"), release_units(), release_bench());
  });
  EXPECT_NE(message.find("non_seq_hold_rising of bb SET_B has no constraint table"), std::string::npos) << message;

  std::string inverted = release_netlist;
  inverted.replace(inverted.find(".SET_B(set_n)"), 13, ".SET_B(set_b)");
  inverted.replace(inverted.find("  bb flop"), 0, "  wire set_b;\n  inv driver (.A(set_n), .Y(set_b));\n");
  auto library = liberty::parse(release_library, "release.lib");
  message = message_of([&] {
    release_order_checks(parse_netlist(inverted, "top.v", "top"), library, release_units(), release_bench());
  });
  EXPECT_NE(message.find("flop/SET_B is not on an input port"), std::string::npos) << message;
}

TEST(SdfReleaseOrder, OpenStaMustAnnotateTheSdfValues) {
  auto library = liberty::parse(release_library, "release.lib");
  auto netlist = parse_netlist(release_netlist, "top.v", "top");
  auto checks = release_order_checks(netlist, library, release_units(), release_bench());
  auto sdf = parse_sdf(R"((DELAYFILE (TIMESCALE 1ns) (CELL (CELLTYPE "bb") (INSTANCE flop) (TIMINGCHECK
    (SETUP (posedge SET_B) (posedge RESET_B) (0.25::0.25))
    (HOLD (posedge SET_B) (posedge RESET_B) (-0.0766666667::-0.0766666667))))))", "paths.sdf");
  std::string log = "read_sdf: done\n"
                    "release_check: flop/RESET_B rise flop/SET_B rise hold annotated -7.666666e-11\n"
                    "release_check: flop/RESET_B rise flop/SET_B rise setup annotated 2.5e-10\n";
  auto annotated = parse_release_checks(log, "read_sdf.log");
  ASSERT_EQ(annotated.size(), 2u);
  EXPECT_EQ(annotated[1].kind, "setup");
  EXPECT_TRUE(annotated[1].annotated);
  EXPECT_NEAR(annotated[1].value, 2.5e-10, 1e-20);
  auto error = [&](const std::string& text) {
    return message_of([&] { check_release_annotation(parse_release_checks(text, "read_sdf.log"), checks, sdf, "read_sdf.log"); });
  };
  EXPECT_EQ(error(log), "");

  auto left = log;
  left.replace(left.find("setup annotated"), 15, "setup unannotated");
  auto message = error(left);
  EXPECT_NE(message.find("read_sdf.log: OpenSTA left the non-sequential setup of flop/SET_B against flop/RESET_B unannotated"),
            std::string::npos)
      << message;

  auto swapped = log;
  swapped.replace(swapped.find("-7.666666e-11"), 13, "2.5e-10");
  message = error(swapped);
  EXPECT_NE(message.find("OpenSTA annotated 250 ps on HOLD flop (posedge SET_B) (posedge RESET_B)"), std::string::npos) << message;

  message = error(log.substr(0, log.rfind("release_check:")));
  EXPECT_NE(message.find("OpenSTA lists 0 non-sequential arcs for the SDF's SETUP flop"), std::string::npos) << message;

  for (auto& [from, to, said] : std::vector<std::tuple<std::string, std::string, std::string>>{
           {"2.5e-10", "2.5e-1O", "value '2.5e-1O' is not a number"},
           {"hold annotated", "hold", "expected 'release_check: FROM"},
           {"rise setup", "high setup", "unknown edge 'high'"},
           {"setup annotated", "recovery annotated", "unknown check 'recovery'"}}) {
    auto garbled = log;
    garbled.replace(garbled.find(from), from.size(), to);
    message = message_of([&] { parse_release_checks(garbled, "read_sdf.log"); });
    EXPECT_NE(message.find("read_sdf.log:"), std::string::npos) << message;
    EXPECT_NE(message.find(said), std::string::npos) << message;
  }
}

// ---- the tools on the committed libraries

TEST(PathTools, ArrivalThroughTheClockGateFromTheTables) {
  auto folder = scratch("gate");
  auto design = time_design(tt_options(folder));
  auto& library = design.library;
  auto& netlist = design.netlist;

  // the clock gate's CLK to GCLK at the port slew into every clock pin on GCLK
  auto driven = drivers(netlist, library);
  auto& gate = netlist.instance("gate");
  std::string gclk;
  for (auto& connection : gate.connections)
    if (connection.pin == "GCLK") gclk = connection.net;
  double gclk_load = 0;
  for (auto& instance : netlist.instances)
    for (auto& connection : instance.connections)
      if (connection.net == gclk && instance.name != "gate")
        gclk_load += pin_load(library_pin(library_cell(library, instance.cell), connection.pin), true, design.units.load_unit);
  auto* first_arc = clock_arc(library_pin(library_cell(library, "sg13g2_slgcp_1"), "GCLK"), "CLK");
  ASSERT_TRUE(first_arc);
  double first = timing_table(*first_arc, "cell_rise", library, design.units).at(80e-12, gclk_load);
  double gclk_slew = timing_table(*first_arc, "rise_transition", library, design.units).at(80e-12, gclk_load);

  // then the second gated flop's CLK to Q at GCLK's slew into the port's 10 fF
  auto& flop = netlist.instance(driven.at(netlist.canonical("gated_q[1]")).instance);
  auto* second_arc = clock_arc(library_pin(library_cell(library, flop.cell), "Q"), "CLK");
  ASSERT_TRUE(second_arc);
  double second = timing_table(*second_arc, "cell_rise", library, design.units).at(gclk_slew, 10e-15);

  const StaArrival* sta = nullptr;
  for (auto& item : design.sta)
    if (item.end == "gated_q[1]" && item.rising) sta = &item;
  ASSERT_TRUE(sta);
  EXPECT_TRUE(sta->launch_rising);
  EXPECT_NEAR(sta->delay(), first + second, 1e-3 * (first + second)) << first << " + " << second;

  // the SDF entries agree with their tables as written, and a swap of rise and fall or a doubled value shows
  auto check = check_sdf(design.sdf, netlist, library, design.units, design.bench);
  ASSERT_EQ(check.entries.size(), 7u);
  EXPECT_LT(check.entries[check.worst].error_pct, 0.1) << check.entries[check.worst].what;
  EXPECT_EQ(check.entries[2].what.substr(0, 6), "IOPATH");
  EXPECT_NE(check.entries[2].what.find("RESET_B"), std::string::npos);
  EXPECT_EQ(check.entries[3].what.substr(0, 5), "SETUP");
  EXPECT_GT(std::abs(check.entries[0].table - check.entries[1].table) / check.entries[1].table, 0.05);
  // setup of D rising and falling differ by 0.12 percent here, just above the SDF check's 0.1 percent, so a swap of
  // the two shows, if only just
  auto swapped_setup = design.sdf;
  auto setup_instance = check.entries[3].what.substr(6, check.entries[3].what.find(' ', 6) - 6);
  std::vector<Check*> setups;
  for (auto& entry : swapped_setup.checks)
    if (entry.kind == "SETUP" && entry.instance == setup_instance && entry.data == "D") setups.push_back(&entry);
  ASSERT_EQ(setups.size(), 2u) << setup_instance;
  std::swap(setups[0]->values, setups[1]->values);
  auto swapped_setup_check = check_sdf(swapped_setup, netlist, library, design.units, design.bench);
  EXPECT_GT(swapped_setup_check.entries[swapped_setup_check.worst].error_pct, 0.1);
  auto instance = check.entries[0].what.substr(7, check.entries[0].what.find(' ', 7) - 7);
  auto swapped = design.sdf;
  for (auto& entry : swapped.iopaths)
    if (entry.instance == instance && entry.input == "CLK" && entry.output == "Q") std::swap(entry.values[0], entry.values[1]);
  auto swapped_check = check_sdf(swapped, netlist, library, design.units, design.bench);
  EXPECT_GT(swapped_check.entries[swapped_check.worst].error_pct, 5);
  auto doubled = design.sdf;
  for (auto& entry : doubled.checks)
    if (entry.kind == "SETUP" && entry.data_edge == "negedge") *entry.values[0].max *= 2;
  auto doubled_check = check_sdf(doubled, netlist, library, design.units, design.bench);
  EXPECT_NEAR(doubled_check.entries[4].error_pct, 100, 0.2);
  fs::remove_all(folder);
}

TEST(PathTools, ReleaseOrderChecksOfTheScanFlopReachTheSdfAndOpenSta) {
  auto folder = scratch("release");
  auto design = time_design(tt_options(folder));

  // the tables at the 80 ps of set_n and rst_n, looked up here apart from the flow
  auto& set_b = library_pin(library_cell(design.library, "sg13g2_sdfbbp_1"), "SET_B");
  auto table = [&](const std::string& type) {
    for (auto* timing : set_b.all("timing"))
      if (timing->text("timing_type") == type && timing->text("related_pin") == "RESET_B")
        return timing_table(*timing, "rise_constraint", design.library, design.units, "constrained_pin_transition",
                            "related_pin_transition")
            .at(80e-12, 80e-12);
    ADD_FAILURE() << "no " << type;
    return 0.0;
  };
  double setup = table("non_seq_setup_rising"), hold = table("non_seq_hold_rising");
  ASSERT_GT(setup, 0);
  ASSERT_LT(hold, 0);
  auto value = [&](const Sdf& sdf, const std::string& kind) {
    return *sdf.check(kind, "scan_second", "posedge SET_B", "posedge RESET_B").values.at(0).max;
  };
  EXPECT_NEAR(value(design.sdf, "SETUP"), setup, 1e-3 * setup);
  EXPECT_NEAR(value(design.sdf, "HOLD"), hold, 1e-3 * std::abs(hold));

  // OpenSTA read both back onto the non-sequential arcs
  auto log = design.folder / "read_sdf.log";
  std::ifstream stream(log);
  std::string text((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
  auto annotated = parse_release_checks(text, log.string());
  ASSERT_EQ(annotated.size(), 2u) << text;
  for (auto& arc : annotated) {
    EXPECT_TRUE(arc.annotated);
    EXPECT_NEAR(arc.value, arc.kind == "setup" ? setup : hold, 1e-3 * std::abs(arc.value)) << arc.kind;
  }

  // check_sdf compares both; swapped, doubled, emptied or removed values show
  auto entry = [](const SdfCheck& check, const std::string& kind) {
    for (auto& item : check.entries)
      if (item.what == kind + " scan_second (posedge SET_B) (posedge RESET_B)") return item;
    ADD_FAILURE() << "no entry for " << kind;
    return SdfEntry{};
  };
  auto check = check_sdf(design.sdf, design.netlist, design.library, design.units, design.bench);
  EXPECT_LT(entry(check, "SETUP").error_pct, 0.1);
  EXPECT_LT(entry(check, "HOLD").error_pct, 0.1);
  EXPECT_NEAR(entry(check, "HOLD").table, hold, 1e-3 * std::abs(hold));

  auto edited = [&](const std::function<void(Check&)>& change) {
    auto sdf = design.sdf;
    for (auto& item : sdf.checks)
      if (item.instance == "scan_second" && item.reference == "RESET_B" && item.data == "SET_B") change(item);
    return sdf;
  };
  auto swapped = edited([&](Check& item) { *item.values[0].max = item.kind == "SETUP" ? hold : setup; });
  auto swapped_check = check_sdf(swapped, design.netlist, design.library, design.units, design.bench);
  EXPECT_GT(entry(swapped_check, "SETUP").error_pct, 100);
  EXPECT_GT(entry(swapped_check, "HOLD").error_pct, 100);
  auto doubled = edited([](Check& item) { *item.values[0].max *= 2; });
  auto doubled_check = check_sdf(doubled, design.netlist, design.library, design.units, design.bench);
  EXPECT_NEAR(entry(doubled_check, "SETUP").error_pct, 100, 0.2);
  EXPECT_NEAR(entry(doubled_check, "HOLD").error_pct, 100, 0.2);

  auto emptied = edited([](Check& item) {
    if (item.kind == "HOLD") item.values[0] = Triple{};
  });
  auto message = message_of([&] { check_sdf(emptied, design.netlist, design.library, design.units, design.bench); });
  EXPECT_NE(message.find("the SDF gives no value for HOLD scan_second (posedge SET_B) (posedge RESET_B)"), std::string::npos)
      << message;
  auto removed = design.sdf;
  removed.checks.erase(std::remove_if(removed.checks.begin(), removed.checks.end(),
                                      [](const Check& item) { return item.kind == "SETUP" && item.data == "SET_B"; }),
                       removed.checks.end());
  message = message_of([&] { check_sdf(removed, design.netlist, design.library, design.units, design.bench); });
  EXPECT_NE(message.find("no SETUP of posedge SET_B against posedge RESET_B of instance 'scan_second'"), std::string::npos)
      << message;

  // and a garbled value in the file names its line
  std::ifstream written(design.folder / "paths.sdf");
  std::string sdf_text((std::istreambuf_iterator<char>(written)), std::istreambuf_iterator<char>());
  auto line = sdf_text.find("(HOLD (posedge SET_B) (posedge RESET_B) (");
  ASSERT_NE(line, std::string::npos);
  sdf_text.replace(sdf_text.find('(', line + 40) + 1, 1, "x");
  message = message_of([&] { parse_sdf(sdf_text, "paths.sdf"); });
  EXPECT_NE(message.find("paths.sdf:"), std::string::npos) << message;
  EXPECT_NE(message.find("is not a number"), std::string::npos) << message;
  fs::remove_all(folder);
}

TEST(PathTools, FlopThatTheLibraryCannotMapFailsYosys) {
  auto folder = scratch("unmappable");
  auto options = tt_options(folder);
  options.bench = root() / "tests/cases/paths/unmappable.toml";
  auto message = message_of([&] { time_design(options); });
  EXPECT_NE(message.find("Yosys could not map every cell of tests/cases/paths/unmappable.v"), std::string::npos) << message;
  fs::remove_all(folder);
}

TEST(PathTools, FallingEdgeFlopFailsYosys) {
  auto folder = scratch("negedge");
  auto options = tt_options(folder);
  options.bench = root() / "tests/cases/paths/negedge.toml";
  auto message = message_of([&] { time_design(options); });
  EXPECT_NE(message.find("Yosys could not map every cell of tests/cases/paths/negedge.v"), std::string::npos) << message;
  EXPECT_NE(message.find("$_NOT_"), std::string::npos) << message;
  fs::remove_all(folder);
}

TEST(PathTools, ResetArcsLeftOutOfTheSdfFailTheCheck) {
  // a copy of the project whose OpenSTA script never enables reset arcs, so write_sdf writes them as zero
  auto folder = scratch("no_reset_arcs");
  auto copy = folder / "project";
  fs::create_directories(copy / "sta");
  for (auto* item : {"grids", "yosys", "tests", "decks"}) fs::create_directory_symlink(root() / item, copy / item);
  std::ifstream original(root() / "sta/timed_paths.tcl");
  std::string text((std::istreambuf_iterator<char>(original)), std::istreambuf_iterator<char>());
  auto line = text.find("set sta_preset_clear_arcs_enabled 1\n");
  ASSERT_NE(line, std::string::npos);
  text.erase(line, 36);
  std::ofstream(copy / "sta/timed_paths.tcl") << text;
  fs::copy_file(root() / "sta/read_sdf.tcl", copy / "sta/read_sdf.tcl");

  auto design = time_design(tt_options(folder, copy));
  auto check = check_sdf(design.sdf, design.netlist, design.library, design.units, design.bench);
  EXPECT_NE(check.entries[check.worst].what.find("RESET_B"), std::string::npos) << check.entries[check.worst].what;
  EXPECT_NEAR(check.entries[check.worst].error_pct, 100, 1e-6);
  fs::remove_all(folder);
}

TEST(PathTools, StatedSlewOutsideTheTablesFails) {
  auto folder = scratch("slew");
  auto options = tt_options(folder);
  auto message = edited_error(root() / "tests/cases/paths/bench.toml", folder, "clock_slew_ps = 80", "clock_slew_ps = 5",
                              [&](const fs::path& path) {
                                options.bench = path;
                                time_design(options);
                              });
  EXPECT_NE(message.find("the stated slew 5 ps lies outside the delay tables"), std::string::npos) << message;
  fs::remove_all(folder);
}

TEST(PathTools, MissingLibraryFails) {
  PathsOptions options;
  options.corner = "tt_1p20V_25C";
  options.library = "nowhere/overdrive_tt_1p20V_25C.lib";
  options.bench = root() / "tests/cases/paths/bench.toml";
  options.root = root();
  options.build = fs::temp_directory_path();
  auto message = message_of([&] { time_design(options); });
  EXPECT_NE(message.find("missing library nowhere/overdrive_tt_1p20V_25C.lib"), std::string::npos) << message;
}
