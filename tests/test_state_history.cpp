#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/cell.h"
#include "characterise/constraint_table.h"
#include "characterise/constraints.h"
#include "characterise/leakage.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "spice_support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace test_support;

namespace {

constexpr double ps = 1e-12;

// One constraint table of a committed library, in seconds
liberty::Table committed_table(const std::string& corner, const std::string& cell, const std::string& pin,
                               const std::string& timing_type, const std::string& when, bool rising) {
  auto path = root() / "lib" / corner / (cell + ".lib");
  auto library = liberty::read(path);
  auto* cell_group = library.find("cell", cell);
  if (!cell_group) fail(path.string() + " holds no cell " + cell);
  auto* pin_group = cell_group->find("pin", pin);
  if (!pin_group) fail(path.string() + " has no pin " + pin);
  for (auto& group : liberty::constraint_groups(*pin_group, liberty::header_of(library).time_unit))
    if (group.timing_type == timing_type && group.when == when) {
      auto& table = rising ? group.rise_constraint : group.fall_constraint;
      if (!table) break;
      return *table;
    }
  fail(path.string() + " has no " + timing_type + " table of " + pin + (when.empty() ? "" : " when " + when));
}

// A hand-written deck with its placeholders filled, run in the ngspice program
std::string direct_run(const std::string& deck, const std::map<std::string, double>& values, const fs::path& folder) {
  std::ifstream stream(root() / "tests/cases/history" / deck);
  if (!stream) fail("missing deck tests/cases/history/" + deck);
  std::stringstream text;
  text << stream.rdbuf();
  auto filled = text.str();
  for (auto& [name, value] : values) {
    auto at = filled.find("=" + name);
    if (at == std::string::npos) fail(deck + " has no " + name);
    char number[48];
    std::snprintf(number, sizeof number, "=%.6gp", value / ps);
    filled.replace(at, name.size() + 1, number);
  }
  auto path = folder / deck;
  std::ofstream(path) << filled;
  return run_ngspice(path, folder);
}

}  // namespace

// D held high through the open latch long enough for net9 and net7 to settle, as the DC operating point leaves
// them. At the committed setup the latch must still take the new D within 1.10 times its transparent D-to-Q, on a
// grid point and off it.
TEST(StateHistory, LatchSetupOfDlhq1FromTheSettledState) {
  auto folder = fresh("history_dlhq1");
  auto table = committed_table("ss_1p08V_125C", "sg13g2_dlhq_1", "D", "setup_falling", "", false);
  const char* deck = "dlhq1_setup_settled.sp";
  for (auto [d_slew, gate_slew] : {std::pair{516.36 * ps, 703.02 * ps}, std::pair{609.7 * ps, 796.4 * ps}}) {
    double margin = table.at(d_slew, gate_slew);
    auto far = direct_run(deck, {{"MARGIN", 3000 * ps}, {"DSLEW", d_slew}, {"GSLEW", gate_slew}}, folder);
    auto at = direct_run(deck, {{"MARGIN", margin}, {"DSLEW", d_slew}, {"GSLEW", gate_slew}}, folder);
    double ratio = measured(at, "d_to_q") / measured(far, "d_to_q");
    std::cout << "D " << d_slew / ps << " ps, GATE " << gate_slew / ps << " ps: table " << margin / ps << " ps, D-to-Q "
              << measured(at, "d_to_q") / ps << " ps against " << measured(far, "d_to_q") / ps << " ps transparent, "
              << ratio << " times\n";
    EXPECT_LT(measured(at, "q_end"), 0.108);
    EXPECT_LE(ratio, 1.10);
  }
}

// Q = 0 written by a clock edge through SCD with SCE high, two settle times before the timed edges. At the
// committed hold of SCE the flop must still capture D = 1 within 1.10 times its reference delays.
TEST(StateHistory, ScanEnableHoldOfSdfbbp1AfterAClockEdgeThroughScd) {
  auto folder = fresh("history_sdfbbp1");
  auto table = committed_table("tt_1p20V_25C", "sg13g2_sdfbbp_1", "SCE", "hold_rising", "D*!SCD", true);
  const char* deck = "sdfbbp1_sce_hold_after_scd.sp";
  double margin = table.at(18.6 * ps, 18.6 * ps);
  auto far = direct_run(deck, {{"MARGIN", 1000 * ps}}, folder);
  auto at = direct_run(deck, {{"MARGIN", margin}}, folder);
  std::cout << "table " << margin / ps << " ps: CLK-to-Q " << measured(at, "clk_to_q") / ps << " ps against "
            << measured(far, "clk_to_q") / ps << " ps, CLK-to-Q_N " << measured(at, "clk_to_qn") / ps << " ps against "
            << measured(far, "clk_to_qn") / ps << " ps\n";
  EXPECT_LT(measured(at, "q_before"), 0.12);
  EXPECT_GT(measured(at, "q_after_min"), 1.08);
  EXPECT_LT(measured(at, "qn_end"), 0.12);
  EXPECT_LE(measured(at, "clk_to_q"), 1.10 * measured(far, "clk_to_q"));
  EXPECT_LE(measured(at, "clk_to_qn"), 1.10 * measured(far, "clk_to_qn"));
}

// Histories of a bench

namespace {

using namespace overdrive::characterise;

std::vector<std::string> names_of(const std::vector<History>& histories) {
  std::vector<std::string> names;
  for (auto& history : histories) names.push_back(history.name);
  return names;
}

const ConstraintBench& bench_of(const CellDescription& cell, const std::string& timing_type, const std::string& pin, bool rising) {
  for (auto& arc : cell.constraints)
    if (arc.timing_type == timing_type && arc.pin == pin) return rising ? *arc.rise : *arc.fall;
  fail("no " + timing_type + " of " + pin);
}

}  // namespace

// D written through the open latch: the sequence, the same settled, and for D and GATE a short pulse after the
// settled state and the pin held at its other level until it settles, then returned
TEST(StateHistory, HistoriesOfALatchBench) {
  auto cell = read_cell(root() / "cells/sg13g2_dlhq_1.toml");
  auto& bench = bench_of(cell, "setup_falling", "D", false);
  EXPECT_EQ(names_of(bench.histories),
            (std::vector<std::string>{"as written", "settled", "settled, then D pulsed", "D held at its other level, then returned",
                                      "settled, then GATE pulsed", "GATE held at its other level, then returned"}));
  size_t written = bench.sequence.steps.size();
  EXPECT_FALSE(bench.histories.at(0).held_after);
  EXPECT_EQ(*bench.histories.at(1).held_after, written);
  auto& pulsed = bench.histories.at(4);
  auto& held = bench.histories.at(5);
  EXPECT_EQ(*pulsed.held_after, written);
  EXPECT_EQ(*held.held_after, written + 1);
  for (auto* history : {&pulsed, &held}) {
    ASSERT_EQ(history->sequence.steps.size(), written + 2);
    EXPECT_EQ(history->sequence.steps.at(written).levels, (std::map<std::string, int>{{"GATE", 0}}));
    EXPECT_EQ(history->sequence.steps.at(written + 1).levels, (std::map<std::string, int>{{"GATE", 1}}));
  }
}

// A pulse that would leave another stored value is no history of the state: with Q = 1 and D = 0 a clock pulse
// would capture 0 and a reset pulse clear it, while with Q = 0 both leave it where it was
TEST(StateHistory, APulseThatChangesTheStoredValueIsLeftOut) {
  auto cell = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  EXPECT_EQ(names_of(bench_of(cell, "hold_rising", "D", true).histories),
            (std::vector<std::string>{"as written", "settled", "settled, then D pulsed", "D held at its other level, then returned"}));
  auto held_zero = names_of(bench_of(cell, "setup_rising", "D", true).histories);
  for (auto* name : {"settled, then CLK pulsed", "settled, then RESET_B pulsed", "RESET_B held at its other level, then returned"})
    EXPECT_NE(std::find(held_zero.begin(), held_zero.end(), name), held_zero.end()) << name;
  // a state held from the start is the operating point already: no settled history, and its pulses need no hold
  auto& removal = bench_of(cell, "removal_rising", "RESET_B", true);
  EXPECT_EQ(names_of(removal.histories).at(1), "settled, then CLK pulsed");
  EXPECT_FALSE(removal.histories.at(1).held_after);
  EXPECT_EQ(removal.histories.size(), 7u);
}

TEST(StateHistory, AStartThatLeavesTheStoredValueFreeIsRefused) {
  auto cell = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  Sequence free_start;
  free_start.start = {{"CLK", 0}, {"D", 0}, {"RESET_B", 1}};
  try {
    state_histories(cell, free_start, "a bench");
    FAIL() << "a free start was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("leaves the stored value free"), std::string::npos) << error.what();
  }
}

// The hold of a settled history sits after its first steps, and the timed edges follow it
TEST(StateHistory, SettledHoldMovesTheStepsAfterIt) {
  Bench bench("sg13g2_dlhq_1");
  auto& history = bench_of(bench.cell, "setup_falling", "D", false).histories.at(4);
  ASSERT_EQ(history.name, "settled, then GATE pulsed");
  auto timing = pair_timing(history, bench.axis, bench.limits, 1e-15);
  double hold = bench.limits.history_hold_units * bench.axis.unit;
  EXPECT_DOUBLE_EQ(timing.timing.hold, hold);
  EXPECT_EQ(timing.timing.held_after, 1u);
  EXPECT_NEAR(timing.timing.timed_start, 4 * timing.timing.settle + hold, 1e-9 * hold);
  auto waves = setup_waveforms(bench.cell, history.sequence, history.sequence.steps.size(), timing.timing, bench.axis, 1.2);
  auto& gate = waves.at("GATE");
  ASSERT_EQ(gate.size(), 10u);
  EXPECT_NEAR(gate[2], 2 * timing.timing.settle + hold, 1e-9 * hold);
  EXPECT_NEAR(gate[6], 3 * timing.timing.settle + hold, 1e-9 * hold);
  // held at its other level, the hold comes between GATE's two edges
  auto& held = bench_of(bench.cell, "setup_falling", "D", false).histories.at(5);
  auto held_timing = pair_timing(held, bench.axis, bench.limits, 1e-15);
  auto held_waves = setup_waveforms(bench.cell, held.sequence, held.sequence.steps.size(), held_timing.timing, bench.axis, 1.2);
  EXPECT_NEAR(held_waves.at("GATE")[2], 2 * timing.timing.settle, 1e-18);
  EXPECT_NEAR(held_waves.at("GATE")[6], 3 * timing.timing.settle + hold, 1e-9 * hold);
  // D's write, the first step, comes before the hold
  EXPECT_NEAR(waves.at("D")[2], timing.timing.settle, 1e-18);
}

// Between grid points the histories near the table at a corner of the cell run, most often near first, whatever
// order the checks give them in
TEST(StateHistory, HistoriesBetweenGridPointsAreThoseNearAtTheCellCorners) {
  std::vector<size_t> running = {0, 1, 2, 3};
  std::map<Coordinate, std::vector<size_t>> near_at = {
      {{0, 0}, {0}}, {{0, 10}, {0, 2}}, {{10, 0}, {0}}, {{10, 10}, {0}},
      {{20, 0}, {1}}, {{20, 10}, {1, 3}}, {{30, 0}, {1}}, {{30, 10}, {1}}};
  EXPECT_EQ(histories_between(near_at, {5, 5}, running), (std::vector<size_t>{0, 2}));
  EXPECT_EQ(histories_between(near_at, {25, 5}, running), (std::vector<size_t>{1, 3}));
  // the cell between, and an index line, where only its two ends count
  EXPECT_EQ(histories_between(near_at, {15, 5}, running), (std::vector<size_t>{0, 1, 3}));
  EXPECT_EQ(histories_between(near_at, {15, 0}, running), (std::vector<size_t>{0, 1}));
  // near at more grid points goes first, whichever place it has in the list or in the checks
  near_at[{30, 0}] = {1, 3};
  near_at[{30, 10}] = {3, 1};
  EXPECT_EQ(histories_between(near_at, {25, 5}, running), (std::vector<size_t>{1, 3}));
  EXPECT_EQ(histories_between(near_at, {25, 5}, {3, 2, 1, 0}), (std::vector<size_t>{1, 3}));
  near_at[{20, 0}] = {3};
  near_at[{20, 10}] = {3};
  EXPECT_EQ(histories_between(near_at, {25, 5}, running), (std::vector<size_t>{3, 1}));
  EXPECT_EQ(histories_between(near_at, {25, 5}, {3, 2, 1, 0}), (std::vector<size_t>{3, 1}));
  // nothing near at any corner: every history runs
  std::map<Coordinate, std::vector<size_t>> none = {{{0, 0}, {}}, {{10, 10}, {}}, {{0, 10}, {}}, {{10, 0}, {}}};
  EXPECT_EQ(histories_between(none, {5, 5}, running), running);
  EXPECT_THROW(histories_between({}, {5, 5}, running), Error);
}

// The search over every history lands on the largest of the values each history gives alone. At both points the
// largest is listed between smaller ones, so it is taken whether a smaller value comes before it or after it.
TEST(StateHistory, SearchIsTheWorstOfItsHistories) {
  auto folder = fresh("history_worst");
  Bench bench("sg13g2_dlhq_1");
  spice::Simulator simulator(bench.kit, folder, 2, bench.limits.max_points);
  ConstraintCell cell{&bench.cell, &bench.context, &bench.axis, {}, false, nullptr, false, {}, {}};
  const ConstraintArc* arc = nullptr;
  for (auto& item : bench.cell.constraints)
    if (item.timing_type == "setup_falling") arc = &item;
  ASSERT_NE(arc, nullptr);
  auto slews = bench.header.constraint_slews(0);
  for (Coordinate point : {Coordinate{slews.front(), slews.front()}, Coordinate{slews.back(), slews.front()}}) {
    auto all = search_point(simulator, cell, {arc, nullptr, false}, point);
    std::vector<double> alone;
    for (size_t history = 0; history < arc->fall->histories.size(); ++history) {
      // a history whose state repeats an earlier one's is not run with the others
      auto& name = arc->fall->histories[history].name;
      if (std::find(all.histories.begin(), all.histories.end(), name) == all.histories.end()) continue;
      alone.push_back(search_point(simulator, cell, {arc, nullptr, false, history}, point).margin);
      std::cout << name << ": " << alone.back() / ps << " ps\n";
    }
    std::cout << "every history: " << all.margin / ps << " ps\n";
    auto worst = std::max_element(alone.begin(), alone.end());
    EXPECT_DOUBLE_EQ(all.margin, *worst);
    ASSERT_NE(worst, alone.begin());
    ASSERT_NE(worst + 1, alone.end());
    EXPECT_LT(*std::min_element(alone.begin(), worst), *worst);
    EXPECT_LT(*std::min_element(worst + 1, alone.end()), *worst);
  }
}
