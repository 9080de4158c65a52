#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/cell.h"
#include "characterise/constraints.h"
#include "characterise/corner.h"
#include "characterise/search.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "liberty/header.h"
#include "spice/simulator.h"
#include "spice_support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::characterise;
using namespace test_support;

namespace {

constexpr double ps = 1e-12;

struct Setting : Bench {
  using Bench::Bench;
  ConstraintCell constraints() { return {&cell, &context, &axis, {}, false, nullptr, false, {}, {}}; }
};

// The first index point, where every constraint is small enough for its resolution to lie well inside 2 percent of
// the time unit
Coordinate corner_point(const Setting& setting, bool pulse) {
  return {setting.header.constraint_slews(0).front(), pulse ? 0.0 : setting.header.constraint_slews(1).front()};
}

// Every bench here runs its sequence as written, the history that the hand-written decks repeat; the other histories
// are tested in test_state_history.cpp.
//
// The product's search at one point; a direct run 2 percent of the time unit past the value passes and one 2 percent
// short of it fails; then the search again with half the maximum time step moves by less than its resolution (R3-4).
// The second search starts warm from the first one's value, which saves runs and cannot move its result, because
// every search of a cell with monotonic verdicts ends on the same node of its bisection tree.
void check_kind(const std::string& folder_name, Setting& setting, const TableChoice& choice) {
  auto folder = fresh(folder_name);
  spice::Simulator simulator(setting.kit, folder, 1, setting.limits.max_points);
  auto cell = setting.constraints();
  auto point = corner_point(setting, choice.pulse != nullptr);
  auto found = search_point(simulator, cell, choice, point);
  double step = 0.02 * setting.axis.unit;
  Band band{setting.limits.band_pct, setting.limits.band_seconds};
  double resolution = setting.limits.resolution * band.at(found.margin);
  ASSERT_LT(resolution, step);

  auto past = verdict_at(simulator, cell, choice, point, found.margin + step, found.references);
  auto short_of = verdict_at(simulator, cell, choice, point, found.margin - step, found.references);
  EXPECT_TRUE(past.pass) << past.reason;
  EXPECT_FALSE(short_of.pass);

  Limits halved = setting.limits;
  halved.constraint_step_units /= 2;
  DeckContext context = setting.context;
  context.limits = &halved;
  ConstraintCell finer{&setting.cell, &context, &setting.axis, {}, false, nullptr, false, {}, {}};
  auto again = search_point(simulator, finer, choice, point, found.margin);
  std::cout << folder_name << ": " << found.margin / ps << " ps in " << found.runs << " runs, " << again.margin / ps
            << " ps with half the time step, resolution " << resolution / ps << " ps\n";
  EXPECT_LT(std::abs(again.margin - found.margin), resolution);
}

// A copy of a hand-written deck with its margin filled in, run in the ngspice program
std::string direct_run(const std::string& deck, double margin, const fs::path& folder) {
  std::ifstream stream(root() / "tests/cases" / deck);
  std::stringstream text;
  text << stream.rdbuf();
  auto filled = text.str();
  auto at = filled.find("=MARGIN");
  if (at == std::string::npos) fail(deck + " has no MARGIN");
  char value[48];
  std::snprintf(value, sizeof value, "=%.6gp", margin / ps);
  filled.replace(at, 7, value);
  auto path = folder / deck;
  std::ofstream(path) << filled;
  return run_ngspice(path, folder);
}

bool has(const std::string& output, const std::string& name) {
  try {
    measured(output, name);
    return true;
  } catch (const Error&) {
    return false;
  }
}

// A delay that exists and is at most 1.1 times its value in the far run
bool within(const std::string& output, const std::string& far, const std::string& name) {
  return has(output, name) && measured(output, name) <= 1.1 * measured(far, name);
}

}  // namespace

TEST(ConstraintBench, SetupOfDfrbp2) {
  Setting setting("sg13g2_dfrbp_2");
  check_kind("setup_dfrbp2", setting, {&setting.arc("setup_rising", "D"), nullptr, true, 0});
}

TEST(ConstraintBench, HoldOfDfrbp2) {
  Setting setting("sg13g2_dfrbp_2");
  check_kind("hold_dfrbp2", setting, {&setting.arc("hold_rising", "D"), nullptr, true, 0});
}

TEST(ConstraintBench, RecoveryOfDfrbp2) {
  Setting setting("sg13g2_dfrbp_2");
  check_kind("recovery_dfrbp2", setting, {&setting.arc("recovery_rising", "RESET_B"), nullptr, true, 0});
}

TEST(ConstraintBench, RemovalOfDfrbp2) {
  Setting setting("sg13g2_dfrbp_2");
  check_kind("removal_dfrbp2", setting, {&setting.arc("removal_rising", "RESET_B"), nullptr, true, 0});
}

TEST(ConstraintBench, ClockPulseOfDfrbp2) {
  Setting setting("sg13g2_dfrbp_2");
  check_kind("pulse_dfrbp2", setting, {nullptr, &setting.cell.pulses.at(0), false, 0});
}

TEST(ConstraintBench, LatchSetupOfDlhq1) {
  Setting setting("sg13g2_dlhq_1");
  check_kind("setup_dlhq1", setting, {&setting.arc("setup_falling", "D"), nullptr, true, 0});
}

TEST(ConstraintBench, LatchHoldOfDlhq1) {
  Setting setting("sg13g2_dlhq_1");
  check_kind("hold_dlhq1", setting, {&setting.arc("hold_falling", "D"), nullptr, false, 0});
}

TEST(ConstraintBench, ClockGateEnablingOfSlgcp1) {
  Setting setting("sg13g2_slgcp_1");
  check_kind("gate_enable_slgcp1", setting, {&setting.arc("setup_rising", "GATE"), nullptr, true, 0});
}

TEST(ConstraintBench, ClockGateDisablingOfSlgcp1) {
  Setting setting("sg13g2_slgcp_1");
  check_kind("gate_disable_slgcp1", setting, {&setting.arc("hold_rising", "GATE"), nullptr, true, 0});
}

TEST(ConstraintBench, GatedClockPulseOfSlgcp1) {
  Setting setting("sg13g2_slgcp_1");
  check_kind("pulse_slgcp1", setting, {nullptr, &setting.cell.pulses.at(0), true, 0});
}

TEST(ConstraintBench, ReleaseOrderOfSdfbbp1) {
  Setting setting("sg13g2_sdfbbp_1");
  check_kind("non_seq_setup_sdfbbp1", setting, {&setting.arc("non_seq_setup_rising", "SET_B"), nullptr, true, 0});
  check_kind("non_seq_hold_sdfbbp1", setting, {&setting.arc("non_seq_hold_rising", "SET_B"), nullptr, true, 0});
}

// Setup and hold against hand-written decks, whose edges are placed without the product's bench, so a margin
// applied on the wrong side or a factor of 2 would show
TEST(ConstraintBench, SetupAndHoldAgainstHandWrittenDecks) {
  auto folder = fresh("direct_constraints");
  Setting setting("sg13g2_dfrbp_2");
  spice::Simulator simulator(setting.kit, folder / "product", 1, setting.limits.max_points);
  auto cell = setting.constraints();
  auto point = corner_point(setting, false);
  double step = 0.02 * setting.axis.unit;

  auto setup = search_point(simulator, cell, {&setting.arc("setup_rising", "D"), nullptr, true, 0}, point);
  auto setup_far = direct_run("direct_setup.sp", 1000 * ps, folder);
  auto setup_passes = [&](double margin) {
    auto output = direct_run("direct_setup.sp", margin, folder);
    return measured(output, "q_end") > 1.08 && measured(output, "qn_end") < 0.12 && within(output, setup_far, "clk_to_q") &&
           within(output, setup_far, "clk_to_qn");
  };
  std::cout << "setup " << setup.margin / ps << " ps; direct CLK-to-Q reference " << measured(setup_far, "clk_to_q") / ps
            << " ps, CLK-to-Q_N " << measured(setup_far, "clk_to_qn") / ps << " ps\n";
  EXPECT_TRUE(setup_passes(setup.margin + step));
  EXPECT_FALSE(setup_passes(setup.margin - step));

  auto hold = search_point(simulator, cell, {&setting.arc("hold_rising", "D"), nullptr, true, 0}, point);
  auto hold_far = direct_run("direct_hold.sp", 1000 * ps, folder);
  auto hold_passes = [&](double margin) {
    auto output = direct_run("direct_hold.sp", margin, folder);
    return measured(output, "q_end") < 0.12 && measured(output, "q_after") < 0.12 && measured(output, "qn_end") > 1.08 &&
           measured(output, "qn_after") > 1.08 && within(output, hold_far, "clk_to_q") && within(output, hold_far, "clk_to_qn");
  };
  std::cout << "hold " << hold.margin / ps << " ps; direct CLK-to-Q reference " << measured(hold_far, "clk_to_q") / ps
            << " ps, CLK-to-Q_N " << measured(hold_far, "clk_to_qn") / ps << " ps\n";
  EXPECT_TRUE(hold_passes(hold.margin + step));
  EXPECT_FALSE(hold_passes(hold.margin - step));
}

// The release order of sg13g2_sdfbbp_1 and the CLK high pulse of sg13g2_slgcp_1, which signoff does not simulate,
// against hand-written decks whose edges are placed without the product's bench
TEST(ConstraintBench, ReleaseOrderAndGatedPulseAgainstHandWrittenDecks) {
  auto folder = fresh("direct_release_and_pulse");
  double vdd = 1.2;

  Setting scan("sg13g2_sdfbbp_1");
  spice::Simulator scan_simulator(scan.kit, folder / "scan", 1, scan.limits.max_points);
  auto scan_cell = scan.constraints();
  double step = 0.02 * scan.axis.unit;
  auto release = search_point(scan_simulator, scan_cell, {&scan.arc("non_seq_setup_rising", "SET_B"), nullptr, true, 0},
                              corner_point(scan, false));
  auto release_far = direct_run("direct_release_order.sp", 1000 * ps, folder);
  auto release_passes = [&](double margin) {
    auto output = direct_run("direct_release_order.sp", margin, folder);
    return measured(output, "q_end") < 0.1 * vdd && measured(output, "qn_end") > 0.9 * vdd &&
           within(output, release_far, "set_to_q") && within(output, release_far, "set_to_qn");
  };
  std::cout << "release order " << release.margin / ps << " ps; direct SET_B-to-Q reference "
            << measured(release_far, "set_to_q") / ps << " ps\n";
  EXPECT_TRUE(release_passes(release.margin + step));
  EXPECT_FALSE(release_passes(release.margin - step));

  Setting gate("sg13g2_slgcp_1");
  spice::Simulator gate_simulator(gate.kit, folder / "gate", 1, gate.limits.max_points);
  auto gate_cell = gate.constraints();
  auto pulse = search_point(gate_simulator, gate_cell, {nullptr, &gate.cell.pulses.at(0), true, 0}, corner_point(gate, true));
  auto pulse_far = direct_run("direct_gated_pulse.sp", 1000 * ps, folder);
  auto pulse_passes = [&](double width) {
    auto output = direct_run("direct_gated_pulse.sp", width, folder);
    return measured(output, "gclk_peak") > 0.9 * vdd && measured(output, "gclk_end") < 0.1 * vdd &&
           within(output, pulse_far, "clk_to_gclk");
  };
  std::cout << "gated CLK high pulse " << pulse.margin / ps << " ps; direct CLK-to-GCLK reference "
            << measured(pulse_far, "clk_to_gclk") / ps << " ps\n";
  EXPECT_TRUE(pulse_passes(pulse.margin + step));
  EXPECT_FALSE(pulse_passes(pulse.margin - step));
}

