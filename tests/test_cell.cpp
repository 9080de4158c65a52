#include <filesystem>
#include <fstream>
#include <set>

#include <gtest/gtest.h>
#include <unistd.h>

#include "characterise/cell.h"
#include "characterise/characterise.h"
#include "characterise/constraints.h"
#include "characterise/corner.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "support.h"
#include "spice/kit.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::characterise;

namespace {

fs::path root() { return fs::path(PROJECT_ROOT); }

}  // namespace

TEST(CellDescription, ReadsTheCommittedCells) {
  auto flop = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  EXPECT_EQ(flop.group.kind, "ff");
  EXPECT_EQ(flop.group.attributes.at("clear"), "!RESET_B");
  ASSERT_EQ(flop.arcs.size(), 3u);
  EXPECT_EQ(flop.arcs[0].sequences[1].timed_pin(), "CLK");
  EXPECT_TRUE(flop.arcs[0].sequences[1].timed_rising());
  EXPECT_FALSE(flop.arcs[0].sequences[1].expect.at("Q"));
  auto latch = read_cell(root() / "cells/sg13g2_dlhq_1.toml");
  EXPECT_EQ(latch.group.attributes.at("enable"), "GATE");
  EXPECT_EQ(latch.capacitance.size(), 2u);
  ASSERT_TRUE(flop.other_output_load.has_value());
  EXPECT_DOUBLE_EQ(*flop.other_output_load, 10e-15);
  EXPECT_FALSE(latch.other_output_load.has_value());
  EXPECT_EQ(flop.moved_by_other_load, (std::set<std::string>{"Q"}));
  EXPECT_TRUE(latch.moved_by_other_load.empty());
  ASSERT_EQ(flop.transition_other_loads.size(), 2u);
  EXPECT_DOUBLE_EQ(flop.transition_other_loads[0], 6.8e-15);
  EXPECT_DOUBLE_EQ(flop.transition_other_loads[1], 600e-15);
  EXPECT_TRUE(latch.transition_other_loads.empty());
}

// The timed output takes the table's load and the other output the description's, in both orders; without the key,
// or with no output named, every output takes the table's load
TEST(CellDescription, OtherOutputLoadGoesToTheOutputNotTimed) {
  auto flop = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  auto q = output_loads(flop, 46.8e-15, "Q");
  EXPECT_DOUBLE_EQ(q.at("Q"), 46.8e-15);
  EXPECT_DOUBLE_EQ(q.at("Q_N"), 10e-15);
  auto q_n = output_loads(flop, 46.8e-15, "Q_N");
  EXPECT_DOUBLE_EQ(q_n.at("Q"), 10e-15);
  EXPECT_DOUBLE_EQ(q_n.at("Q_N"), 46.8e-15);
  auto alike = output_loads(flop, 46.8e-15, "");
  EXPECT_DOUBLE_EQ(alike.at("Q"), 46.8e-15);
  EXPECT_DOUBLE_EQ(alike.at("Q_N"), 46.8e-15);
  auto plain = read_cell(root() / "cells/sg13g2_sdfbbp_1.toml");
  auto same = output_loads(plain, 46.8e-15, "Q");
  EXPECT_DOUBLE_EQ(same.at("Q"), 46.8e-15);
  EXPECT_DOUBLE_EQ(same.at("Q_N"), 46.8e-15);
  auto text = message_of([&] { output_loads(flop, 46.8e-15, "X"); });
  EXPECT_NE(text.find("no output X"), std::string::npos) << text;

  // another load for the output not timed, in both orders, and none where every output takes the table's load
  auto peak = output_loads(flop, 1e-15, "Q", 6.8e-15);
  EXPECT_DOUBLE_EQ(peak.at("Q"), 1e-15);
  EXPECT_DOUBLE_EQ(peak.at("Q_N"), 6.8e-15);
  auto other_way = output_loads(flop, 6.8e-15, "Q_N", 1e-15);
  EXPECT_DOUBLE_EQ(other_way.at("Q"), 1e-15);
  EXPECT_DOUBLE_EQ(other_way.at("Q_N"), 6.8e-15);
  text = message_of([&] { output_loads(flop, 1e-15, "", 6.8e-15); });
  EXPECT_NE(text.find("no output is timed alone"), std::string::npos) << text;
  text = message_of([&] { output_loads(plain, 1e-15, "Q", 6.8e-15); });
  EXPECT_NE(text.find("no output is timed alone"), std::string::npos) << text;
}

// A load that is not a positive number, or one on a cell with a single output, is a clear error
TEST(CellDescription, GarbledOtherOutputLoadIsAClearError) {
  auto folder = fs::temp_directory_path() / ("overdrive_other_load_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  auto read = [](const fs::path& path) { read_cell(path); };
  for (auto* value : {"0", "-1", "nan"}) {
    auto text = edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, "other_output_load_ff = 10",
                             std::string("other_output_load_ff = ") + value, read);
    EXPECT_NE(text.find("must be a positive number"), std::string::npos) << value << ": " << text;
  }
  auto text = edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, "other_output_load_ff = 10",
                           "other_output_load_ff = \"ten\"", read);
  EXPECT_NE(text.find("other_output_load_ff"), std::string::npos) << text;
  text = edited_error(root() / "cells/sg13g2_dlhq_1.toml", folder, "outputs = [\"Q\"]",
                      "outputs = [\"Q\"]\nother_output_load_ff = 10", read);
  EXPECT_NE(text.find("needs a second output"), std::string::npos) << text;
  text = edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, "moved_by_other_load = [\"Q\"]",
                      "moved_by_other_load = [\"QX\"]", read);
  EXPECT_NE(text.find("names QX, which is not an output"), std::string::npos) << text;
  text = edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, "other_output_load_ff = 10\n", "", read);
  EXPECT_NE(text.find("needs other_output_load_ff"), std::string::npos) << text;

  // further transition loads: positive numbers, at least one, and only for an output named as moved
  for (auto* value : {"[6.8, 0]", "[-1]", "[nan]"}) {
    text = edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, "transition_other_loads_ff = [6.8, 600]",
                        std::string("transition_other_loads_ff = ") + value, read);
    EXPECT_NE(text.find("must hold positive numbers"), std::string::npos) << value << ": " << text;
  }
  text = edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, "transition_other_loads_ff = [6.8, 600]",
                      "transition_other_loads_ff = []", read);
  EXPECT_NE(text.find("transition_other_loads_ff is empty"), std::string::npos) << text;
  text = edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, "transition_other_loads_ff = [6.8, 600]",
                      "transition_other_loads_ff = [\"six\"]", read);
  EXPECT_NE(text.find("transition_other_loads_ff"), std::string::npos) << text;
  text = edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, "moved_by_other_load = [\"Q\"]\n", "", read);
  EXPECT_NE(text.find("transition_other_loads_ff needs moved_by_other_load"), std::string::npos) << text;
  fs::remove_all(folder);
}

TEST(CellDescription, ReadsConstraintsAndPulses) {
  auto flop = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  ASSERT_EQ(flop.constraints.size(), 4u);
  auto& setup = flop.constraints[0];
  EXPECT_EQ(setup.name(), "setup_rising D to CLK");
  EXPECT_EQ(setup.rise->rule, measure::Rule::flop_setup);
  EXPECT_EQ(setup.fall->rule, measure::Rule::flop_setup);
  EXPECT_TRUE(setup.leads());
  EXPECT_TRUE(setup.related_rising);
  ASSERT_TRUE(setup.rise && setup.fall);
  EXPECT_EQ(setup.rise->outputs.size(), 2u);
  EXPECT_EQ(flop.constraints[3].rise->rule, measure::Rule::flop_removal);
  EXPECT_FALSE(flop.constraints[3].leads());
  EXPECT_FALSE(flop.constraints[3].fall.has_value());
  ASSERT_EQ(flop.pulses.size(), 2u);
  EXPECT_TRUE(flop.pulses[0].high && flop.pulses[0].low);
  EXPECT_FALSE(flop.pulses[1].high.has_value());
  EXPECT_FALSE(flop.pulses[1].low->from_rising);
  auto latch = read_cell(root() / "cells/sg13g2_dlhq_1.toml");
  EXPECT_EQ(latch.constraints[0].rise->rule, measure::Rule::latch_setup);
  EXPECT_FALSE(latch.constraints[0].related_rising);
}

// Each garbled constraint or pulse, written into a copy of the flop's description, ends with an error that names
// the file and the entry
TEST(CellDescription, GarbledConstraintIsAClearError) {
  auto folder = fs::temp_directory_path() / ("overdrive_cells_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  auto garbled = [&](const std::string& from, const std::string& to) {
    return edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, from, to, [](const fs::path& path) { read_cell(path); });
  };
  struct Case {
    std::string from, to, says;
  };
  std::vector<Case> cases = {
      {"timing_type = \"hold_rising\"\nrule = \"flop_hold\"", "timing_type = \"hold_rising\"\nrule = \"flop_setup\"",
       "does not judge a hold"},
      {"timing_type = \"setup_rising\"", "timing_type = \"setup_sideways\"", "unknown timing_type"},
      {"timing_type = \"removal_rising\"\nrule = \"flop_removal\"", "timing_type = \"removal_rising\"", "rule"},
      {"rule = \"flop_removal\"\nrise = { start = { CLK = 0, D = 1, RESET_B = 0 }, steps = [], expect = { Q = \"low\"",
       "rule = \"flop_removal\"\nrise = { start = { CLK = 0, D = 1, RESET_B = 0 }, steps = [], expect = { Q = \"rise\"",
       "must stay low or high"},
      {"rise = { start = { CLK = 0, D = 0, RESET_B = 0 }, steps = [\"RESET_B=1\"], expect = { Q = \"rise\"",
       "rise = { start = { CLK = 0, D = 1, RESET_B = 0 }, steps = [\"RESET_B=1\"], expect = { Q = \"rise\"", "cannot rise"},
      {"from = \"fall\"", "from = \"sideways\"", "from must be rise or fall"},
      {"timing_type = \"recovery_rising\"", "timing_type = \"recovery_rising\"\nwhen = \"D &\"", "garbled expression"},
      {"pin = \"RESET_B\"\nrelated_pin = \"CLK\"\ntiming_type = \"removal_rising\"",
       "pin = \"CLK\"\nrelated_pin = \"CLK\"\ntiming_type = \"removal_rising\"", "must differ"},
  };
  for (auto& item : cases) {
    auto text = garbled(item.from, item.to);
    EXPECT_NE(text.find(item.says), std::string::npos) << item.says << ": " << text;
    EXPECT_NE(text.find("sg13g2_dfrbp_2.toml"), std::string::npos) << text;
  }
  fs::remove_all(folder);
}

TEST(CellDescription, GarbledDescriptionNamesTheFile) {
  auto text = message_of([] { read_cell(root() / "tests/cases/sg13g2_garbled.toml"); });
  EXPECT_NE(text.find("sg13g2_garbled.toml"), std::string::npos) << text;
  text = message_of([] { read_cell(root() / "tests/cases/sg13g2_badstep.toml"); });
  EXPECT_NE(text.find("step"), std::string::npos) << text;
  text = message_of([] { read_cell(root() / "tests/cases/sg13g2_nosuch.toml"); });
  EXPECT_NE(text.find("missing file"), std::string::npos) << text;
}

TEST(CellDescription, UnknownCellInTheKitNetlist) {
  auto kit = spice::Kit::open("ihp-sg13g2");
  auto text = message_of([&] { subckt_ports(kit.cell_netlist, "sg13g2_nosuchcell_1"); });
  EXPECT_NE(text.find("unknown cell sg13g2_nosuchcell_1"), std::string::npos) << text;
  auto ports = subckt_ports(kit.cell_netlist, "sg13g2_dfrbp_2");
  EXPECT_EQ(ports, (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
}

TEST(CellDescription, AreaFromTheKitLef) {
  auto kit = spice::Kit::open("ihp-sg13g2");
  EXPECT_NEAR(lef_area(kit.cell_lef, "sg13g2_dfrbp_2"), 14.4 * 3.78, 1e-9);
  EXPECT_THROW(lef_area(kit.cell_lef, "sg13g2_nosuchcell_1"), Error);
}

TEST(Expressions, LibertyBooleanSyntax) {
  std::map<std::string, int> levels = {{"A", 1}, {"B", 0}, {"C", 1}};
  EXPECT_TRUE(evaluate("A*!B", levels, "t"));
  EXPECT_FALSE(evaluate("!A+B", levels, "t"));
  EXPECT_TRUE(evaluate("(A&B)|C", levels, "t"));
  EXPECT_TRUE(evaluate("A B'", levels, "t"));
  EXPECT_TRUE(evaluate("A^B", levels, "t"));
  EXPECT_THROW(evaluate("A*(B", levels, "t"), Error);
  EXPECT_THROW(evaluate("A*D", levels, "t"), Error);
  EXPECT_THROW(check_expression("", {"A"}, "t"), Error);
}

// Two tables of one pin and edge are told apart by their condition
TEST(ConstraintNames, ConditionAndEdgeAreNamed) {
  ConstraintResult table;
  table.pin = "SCE";
  table.related_pin = "CLK";
  table.timing_type = "setup_rising";
  table.when = "D*!SCD";
  EXPECT_EQ(table.name(), "setup_rising SCE to CLK when D*!SCD, rise_constraint");
  table.when.clear();
  table.rising = false;
  EXPECT_EQ(table.name(), "setup_rising SCE to CLK, fall_constraint");
  table.timing_type = "min_pulse_width";
  EXPECT_EQ(table.name(), "min_pulse_width of SCE low");
}

// the selector a left-out table is audited again with is the one --constraints takes for that table alone
TEST(ConstraintNames, SelectorOfEachEdgeAndPulse) {
  ConstraintResult table;
  table.timing_type = "hold_rising";
  EXPECT_EQ(table.selector(), "hold_rising/rise");
  table.rising = false;
  EXPECT_EQ(table.selector(), "hold_rising/fall");
  table.timing_type = "min_pulse_width";
  EXPECT_EQ(table.selector(), "min_pulse_width/fall");
  table.rising = true;
  EXPECT_EQ(table.selector(), "min_pulse_width/rise");
  EXPECT_EQ(table.selector(), constraint_selector("min_pulse_width", true));
}

TEST(Corners, EveryCornerAndAnUnknownOne) {
  auto corners = read_corners(root() / "grids/corners.toml");
  EXPECT_EQ(corners.corners.size(), 6u);
  EXPECT_EQ(corners.find("tt_0p60V_m40C").temperature, -40);
  EXPECT_EQ(corners.find("ss_1p08V_125C").section, "mos_ss");
  EXPECT_THROW(corners.find("tt_9p99V_25C"), Error);
  auto limits = read_limits(root() / "grids/limits.toml");
  EXPECT_GT(limits.max_points, 0);
  EXPECT_DOUBLE_EQ(limits.refine_other_pct, 0.5);
  EXPECT_DOUBLE_EQ(limits.transition_class_pct, 10);
  EXPECT_DOUBLE_EQ(limits.transition_class_seconds, 2e-12);
  EXPECT_DOUBLE_EQ(limits.alike_pct, 5);
  EXPECT_DOUBLE_EQ(limits.alike_seconds, 2e-12);
  EXPECT_DOUBLE_EQ(limits.converge_window_seconds, 1.5e-12);
  EXPECT_EQ(limits.converged_options, "method=gear reltol=1e-4 trtol=0.001 noinit");
}

// The width below which a window's runs are made again must be a positive time, and the converged runs must name
// their options
TEST(Corners, ConvergedRunsOutOfRangeIsAClearError) {
  auto folder = fs::temp_directory_path() / ("overdrive_converged_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  auto read = [](const fs::path& path) { read_limits(path); };
  auto limits = root() / "grids/limits.toml";
  for (auto* value : {"0", "-0.01", "\"two\""}) {
    auto text = edited_error(limits, folder, "converge_below_ps = 1.5", std::string("converge_below_ps = ") + value, read);
    EXPECT_NE(text.find("converge_below_ps"), std::string::npos) << value << ": " << text;
  }
  auto text = edited_error(limits, folder, "converge_below_ps = 1.5\n", "", read);
  EXPECT_NE(text.find("converge_below_ps"), std::string::npos) << text;
  text = edited_error(limits, folder, "converged_options = \"method=gear reltol=1e-4 trtol=0.001 noinit\"",
                      "converged_options = \" \"", read);
  EXPECT_NE(text.find("converged_options must name"), std::string::npos) << text;
  text = edited_error(limits, folder, "converged_options = \"method=gear reltol=1e-4 trtol=0.001 noinit\"\n", "", read);
  EXPECT_NE(text.find("converged_options"), std::string::npos) << text;
  fs::remove_all(folder);
}

// A class's bound no tighter than the bound with outputs alike and at most twice it, just past each end
TEST(Corners, TransitionClassBoundOutOfRangeIsAClearError) {
  auto folder = fs::temp_directory_path() / ("overdrive_class_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  auto read = [](const fs::path& path) { read_limits(path); };
  auto limits = root() / "grids/limits.toml";
  for (auto* value : {"4.99", "10.01"}) {
    auto text = edited_error(limits, folder, "transition_class_pct = 10", std::string("transition_class_pct = ") + value,
                             read);
    EXPECT_NE(text.find("[other_output]"), std::string::npos) << value << ": " << text;
  }
  for (auto* value : {"1.99", "4.01"}) {
    auto text = edited_error(limits, folder, "transition_class_ps = 2", std::string("transition_class_ps = ") + value,
                             read);
    EXPECT_NE(text.find("[other_output]"), std::string::npos) << value << ": " << text;
  }
  auto text = edited_error(limits, folder, "alike_pct = 5", "alike_pct = 0", read);
  EXPECT_NE(text.find("must be positive"), std::string::npos) << text;
  text = edited_error(limits, folder, "alike_ps = 2", "alike_ps = \"two\"", read);
  EXPECT_NE(text.find("alike_ps"), std::string::npos) << text;
  text = edited_error(limits, folder, "alike_ps = 2\n", "", read);
  EXPECT_NE(text.find("alike_ps"), std::string::npos) << text;
  fs::remove_all(folder);
}

// The other-output tolerance must be positive and no looser than the tables' own
TEST(Corners, OtherOutputToleranceOutOfRangeIsAClearError) {
  auto folder = fs::temp_directory_path() / ("overdrive_limits_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  auto read = [](const fs::path& path) { read_limits(path); };
  for (auto* value : {"0", "2.51"}) {
    auto text = edited_error(root() / "grids/limits.toml", folder, "other_output_tolerance_pct = 0.5",
                             std::string("other_output_tolerance_pct = ") + value, read);
    EXPECT_NE(text.find("other_output_tolerance_pct must be positive"), std::string::npos) << value << ": " << text;
  }
  auto text = edited_error(root() / "grids/limits.toml", folder, "other_output_tolerance_pct = 0.5", "", read);
  EXPECT_NE(text.find("other_output_tolerance_pct"), std::string::npos) << text;
  EXPECT_NO_THROW(read_limits(root() / "grids/limits.toml"));
  fs::remove_all(folder);
}

TEST(Corners, EachKitCornerTakesTheHeaderOfItsOwnLiberty) {
  auto kit = spice::Kit::open("ihp-sg13g2");
  auto corners = read_corners(root() / "grids/corners.toml");
  auto slow = corner_header(kit, corners, corners.find("ss_1p08V_125C"));
  EXPECT_NE(slow.source.find("slow_1p08V_125C"), std::string::npos);
  EXPECT_EQ(slow.nom_temperature, 125);
  auto fast = corner_header(kit, corners, corners.find("ff_1p32V_m40C"));
  EXPECT_NE(fast.source.find("fast_1p32V_m40C"), std::string::npos);
  EXPECT_NEAR(fast.nom_voltage, 1.32, 1e-9);
  auto low = corner_header(kit, corners, corners.find("tt_0p60V_m40C"));
  EXPECT_NE(low.source.find("typ_1p20V_25C"), std::string::npos);

  // a corner whose kit Liberty is of another voltage or temperature
  auto wrong = corners.find("ss_1p08V_125C");
  wrong.kit_tables = "sg13g2_stdcell_slow_1p35V_125C.lib";
  EXPECT_NE(message_of([&] { corner_header(kit, corners, wrong); }).find("not at corner ss_1p08V_125C"), std::string::npos);
  wrong.kit_tables = "sg13g2_stdcell_fast_1p32V_m40C.lib";
  EXPECT_NE(message_of([&] { corner_header(kit, corners, wrong); }).find("-40 C"), std::string::npos);
}

TEST(KitTableLoads, ACellsOwnLoadsReachPastTheHeader) {
  auto kit = liberty::parse(std::string("library (kit) {") + liberty_units_text() + R"lib(  lu_table_template (delay) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5"); index_2 ("0.001, 0.3"); }
  cell (wide) { pin (Q) { direction : output; timing () { related_pin : "CLK"; timing_type : rising_edge;
    cell_rise (delay) { index_1 ("0.02, 0.5"); index_2 ("0.001, 0.36, 0.6"); values ("1, 2, 3", "4, 5, 6"); }
    fall_transition (delay) { index_1 ("0.02, 0.5"); index_2 ("0.001, 0.0468"); values ("1, 2", "3, 4"); } } } }
  cell (bare) { pin (Q) { direction : output; } }
})lib", "kit.lib");
  auto header = liberty::header_of(kit);
  auto loads = kit_table_loads(kit, "wide", header);
  ASSERT_EQ(loads.size(), 4u);
  EXPECT_NEAR(loads.front(), 1e-15, 1e-24);
  EXPECT_NEAR(loads[1], 46.8e-15, 1e-24);
  EXPECT_NEAR(loads.back(), 0.6e-12, 1e-21);
  auto plain = kit_table_loads(kit, "bare", header);
  ASSERT_EQ(plain.size(), 2u);
  EXPECT_NEAR(plain.back(), 0.3e-12, 1e-21);
  EXPECT_NE(message_of([&] { kit_table_loads(kit, "none", header); }).find("has no cell none"), std::string::npos);
}
