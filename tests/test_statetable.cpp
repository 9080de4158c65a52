#include <filesystem>
#include <fstream>
#include <set>

#include <gtest/gtest.h>
#include <unistd.h>

#include "characterise/cell.h"
#include "characterise/leakage.h"
#include "core/error.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "spice/kit.h"
#include "spice_support.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::characterise;

namespace {

fs::path root() { return fs::path(PROJECT_ROOT); }

CellDescription gate_cell() { return read_cell(root() / "cells/sg13g2_slgcp_1.toml"); }
CellDescription scan_cell() { return read_cell(root() / "cells/sg13g2_sdfbbp_1.toml"); }

std::set<std::string> whens(const std::vector<StoredState>& states) {
  std::set<std::string> out;
  for (auto& state : states) out.insert(state.when);
  return out;
}

fs::path scratch() {
  auto folder = fs::temp_directory_path() / ("overdrive_statetable_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  return folder;
}

}  // namespace

TEST(Statetable, EnableLatchOpenWhileTheClockIsLow) {
  auto cell = gate_cell();
  EXPECT_EQ(cell.group.kind, "statetable");
  EXPECT_EQ(cell.clock_gating, "latch_posedge_precontrol");
  auto where = std::string("test");
  for (int current : {0, 1}) {
    EXPECT_EQ(statetable_next(cell.group, {{"CLK", 0}, {"GATE", 0}, {"SCE", 0}}, current, where), 0);
    EXPECT_EQ(statetable_next(cell.group, {{"CLK", 0}, {"GATE", 1}, {"SCE", 0}}, current, where), 1);
    EXPECT_EQ(statetable_next(cell.group, {{"CLK", 0}, {"GATE", 0}, {"SCE", 1}}, current, where), 1);
    EXPECT_EQ(statetable_next(cell.group, {{"CLK", 1}, {"GATE", 1}, {"SCE", 1}}, current, where), current);
    EXPECT_EQ(statetable_next(cell.group, {{"CLK", 1}, {"GATE", 0}, {"SCE", 0}}, current, where), current);
  }
  EXPECT_THROW(statetable_next(cell.group, {{"CLK", 0}, {"GATE", 1}}, 0, where), Error);
  EXPECT_EQ(cell.pin("GCLK").logic(), "CLK * int_GATE");
  EXPECT_EQ(cell.pin("SCE").clock_gate, "test");
}

TEST(Statetable, NoRowMatchingIsAnError) {
  StateGroup group;
  group.table_inputs = {"A"};
  group.rows = {{{'L'}, '-', 'H'}};
  EXPECT_EQ(statetable_next(group, {{"A", 0}}, 0, "t"), 1);
  EXPECT_NE(message_of([&] { statetable_next(group, {{"A", 1}}, 0, "t"); }).find("no statetable row"), std::string::npos);
}

TEST(Statetable, GarbledRowsAndRolesNameTheFile) {
  auto folder = scratch();
  auto garbled = [&](const std::string& from, const std::string& to) {
    return edited_error(root() / "cells/sg13g2_slgcp_1.toml", folder, from, to, [](const fs::path& path) { read_cell(path); });
  };
  struct Case {
    std::string from, to, says;
  };
  std::vector<Case> cases = {
      {"\"L L L : - : L\"", "\"L L : - : L\"", "input levels"},
      {"\"L L L : - : L\"", "\"L L L : L\"", "between two colons"},
      {"\"L L L : - : L\"", "\"L L X : - : L\"", "other than L, H or -"},
      {"\"H - - : - : N\"", "\"H - - : - : X\"", "next state"},
      {"table = [", "table = []\nrows = [", "unknown"},
      {"clock_gate = \"test\"", "clock_gate = \"sideways\"", "clock_gate must be"},
      {"[pin.GATE]\nclock_gate = \"enable\"", "[pin.GATE]\nclock_gate = \"out\"", "only the output"},
      {"state_function = \"CLK * int_GATE\"", "state_function = \"CLK * int_GAT\"", "no pin or state"},
      {"internal_node = \"int_GATE\"", "internal_node = \"GCLK\"", "a pin's name"},
  };
  for (auto& item : cases) {
    auto text = garbled(item.from, item.to);
    EXPECT_NE(text.find(item.says), std::string::npos) << item.says << ": " << text;
    EXPECT_NE(text.find("sg13g2_slgcp_1.toml"), std::string::npos) << text;
  }
  fs::remove_all(folder);
}

TEST(Statetable, StoredStatesOfTheClockGate) {
  auto cell = gate_cell();
  auto states = stored_states(cell);
  // four input levels with CLK low decide the latch; with CLK high it holds either value
  EXPECT_EQ(states.size(), 12u);
  auto all = whens(states);
  EXPECT_TRUE(all.count("!CLK & GATE & !SCE & !GCLK"));
  EXPECT_TRUE(all.count("CLK & !GATE & !SCE & GCLK"));
  EXPECT_TRUE(all.count("CLK & !GATE & !SCE & !GCLK"));
  for (auto& state : states) {
    // replaying the written sequence through the table gives the stored value at the final levels
    auto levels = state.sequence.start;
    int stored = statetable_next(cell.group, levels, 0, "t");
    EXPECT_EQ(stored, statetable_next(cell.group, levels, 1, "t")) << state.when << ": the start does not force the state";
    for (auto& step : state.sequence.steps) {
      EXPECT_EQ(step.levels.size(), 1u) << state.when;
      auto before = levels;
      for (auto& [pin, level] : step.levels) levels[pin] = level;
      stored = stored_after(cell, before, levels, stored);
    }
    EXPECT_EQ(levels, state.inputs) << state.when;
    EXPECT_EQ(stored, state.stored) << state.when;
    EXPECT_EQ(state.outputs.at("GCLK"), levels.at("CLK") && stored) << state.when;
  }
}

TEST(Statetable, PassiveStatesOfTheClockMoveNoOutput) {
  auto cell = gate_cell();
  // CLK rising moves GCLK wherever the latch holds 1, so only the disabled states are the clock's own
  EXPECT_EQ(whens(passive_states(cell, "CLK")), (std::set<std::string>{"!CLK & !GATE & !SCE & !GCLK"}));
  // GATE moves nothing while the latch is closed, or while SCE already enables it
  auto gate = whens(passive_states(cell, "GATE"));
  EXPECT_TRUE(gate.count("CLK & !GATE & !SCE & GCLK"));
  EXPECT_TRUE(gate.count("!CLK & !GATE & SCE & !GCLK"));
  EXPECT_FALSE(gate.count("!CLK & !GATE & !SCE & !GCLK"));
}

TEST(ClearPreset, BothAssertedIsAStateWithTheDescribedLevels) {
  auto cell = scan_cell();
  auto states = stored_states(cell);
  size_t both = 0;
  for (auto& state : states) {
    if (!state.clear_and_preset) continue;
    ++both;
    EXPECT_EQ(state.inputs.at("RESET_B"), 0);
    EXPECT_EQ(state.inputs.at("SET_B"), 0);
    EXPECT_EQ(state.outputs.at("Q"), 1) << state.when;
    EXPECT_EQ(state.outputs.at("Q_N"), 0) << state.when;
    // the sequence never releases both at once
    EXPECT_EQ(state.sequence.start.at("SET_B"), 1) << state.when;
  }
  EXPECT_EQ(both, 16u);  // every level of CLK, D, SCD and SCE
  std::map<std::string, int> before = {{"CLK", 0}, {"D", 0}, {"RESET_B", 0}, {"SCD", 0}, {"SCE", 0}, {"SET_B", 1}};
  auto after = before;
  after["SET_B"] = 0;
  EXPECT_EQ(stored_after(cell, before, after, 0), 1);
}

TEST(ClearPreset, VariablesMustBeGivenAndDiffer) {
  auto folder = scratch();
  auto garbled = [&](const std::string& from, const std::string& to) {
    return edited_error(root() / "cells/sg13g2_sdfbbp_1.toml", folder, from, to, [](const fs::path& path) { read_cell(path); });
  };
  EXPECT_NE(garbled("clear_preset_var2 = \"L\"", "").find("needs clear_preset_var1 and clear_preset_var2"), std::string::npos);
  EXPECT_NE(garbled("clear_preset_var2 = \"L\"", "clear_preset_var2 = \"H\"").find("must differ"), std::string::npos);
  EXPECT_NE(garbled("clear_preset_var2 = \"L\"", "clear_preset_var2 = \"X\"").find("must be H or L"), std::string::npos);
  fs::remove_all(folder);
}

// SCD reaches the flop only while SCE is high, so a search of SCD with SCE low is refused
TEST(ScanWhen, ConstraintOfAPinThatCannotMatterIsRefused) {
  auto folder = scratch();
  auto text = edited_error(
      root() / "cells/sg13g2_sdfbbp_1.toml", folder,
      "when = \"SCE\"\nrise = { start = { CLK = 0, D = 0, RESET_B = 0, SCD = 0, SCE = 1, SET_B = 1 }",
      "rise = { start = { CLK = 0, D = 0, RESET_B = 0, SCD = 0, SCE = 0, SET_B = 1 }", [](const fs::path& path) { read_cell(path); });
  EXPECT_NE(text.find("SCD does not reach the stored value"), std::string::npos) << text;
  EXPECT_NE(text.find("SCE=0"), std::string::npos) << text;
  // the clock gate's SCE does not matter while GATE already enables it
  text = edited_error(root() / "cells/sg13g2_slgcp_1.toml", folder,
                      "rise = { rule = \"gate_enable\", start = { CLK = 0, GATE = 0, SCE = 0 }, steps = [], expect = { GCLK = \"pulse\" } }\n"
                      "fall = { rule = \"gate_disable\", start = { CLK = 0, GATE = 0, SCE = 1 }",
                      "rise = { rule = \"gate_enable\", start = { CLK = 0, GATE = 1, SCE = 0 }, steps = [], expect = { GCLK = \"pulse\" } }\n"
                      "fall = { rule = \"gate_disable\", start = { CLK = 0, GATE = 0, SCE = 1 }",
                      [](const fs::path& path) { read_cell(path); });
  EXPECT_NE(text.find("SCE does not reach the stored value"), std::string::npos) << text;
  auto cell = scan_cell();
  std::map<std::string, int> levels = {{"CLK", 0}, {"D", 1}, {"RESET_B", 1}, {"SCD", 0}, {"SCE", 0}, {"SET_B", 1}};
  EXPECT_FALSE(pin_matters(cell, levels, "SCD"));
  EXPECT_TRUE(pin_matters(cell, levels, "D"));
  EXPECT_TRUE(pin_matters(cell, levels, "SCE"));
  levels["SCD"] = 1;
  EXPECT_FALSE(pin_matters(cell, levels, "SCE"));
  fs::remove_all(folder);
}

TEST(ClockGateRules, BenchesTakeTheirOwnRule) {
  auto cell = gate_cell();
  ASSERT_EQ(cell.constraints.size(), 4u);
  auto& setup = cell.constraints[0];
  EXPECT_EQ(setup.rise->rule, measure::Rule::gate_enable);
  EXPECT_EQ(setup.fall->rule, measure::Rule::gate_disable);
  EXPECT_TRUE(setup.related_pulses());
  EXPECT_TRUE(setup.leads());
  auto& hold = cell.constraints[1];
  EXPECT_EQ(hold.rise->rule, measure::Rule::gate_disable);
  EXPECT_EQ(hold.fall->rule, measure::Rule::gate_enable);
  EXPECT_FALSE(hold.leads());
  EXPECT_FALSE(scan_cell().constraints[0].related_pulses());
  auto folder = scratch();
  auto text = edited_error(root() / "cells/sg13g2_slgcp_1.toml", folder, "fall = { rule = \"gate_disable\", start = { CLK = 0, GATE = 1",
                           "fall = { rule = \"flop_setup\", start = { CLK = 0, GATE = 1", [](const fs::path& path) { read_cell(path); });
  EXPECT_NE(text.find("rise or fall"), std::string::npos) << text;
  text = edited_error(root() / "cells/sg13g2_slgcp_1.toml", folder, "rise = { rule = \"gate_enable\", start = { CLK = 0, GATE = 0, SCE = 0 }, steps = [], expect = { GCLK = \"pulse\" } }\nfall",
                      "rise = { rule = \"gate_enable\", start = { CLK = 0, GATE = 0, SCE = 0 }, steps = [], expect = { GCLK = \"rise\" } }\nfall",
                      [](const fs::path& path) { read_cell(path); });
  EXPECT_NE(text.find("must pulse"), std::string::npos) << text;
  fs::remove_all(folder);
}

TEST(LibertyWriter, WritesTheClockGateStatetable) {
  auto header = liberty::read_header(spice::Kit::open("ihp-sg13g2").liberty("sg13g2_stdcell_typ_1p20V_25C.lib"));
  liberty::CellModel cell;
  cell.name = "sg13g2_slgcp_1";
  cell.area = 30.8;
  cell.clock_gating = "latch_posedge_precontrol";
  cell.state.kind = "statetable";
  cell.state.variables = {"int_GATE"};
  cell.state.table_inputs = {"CLK", "GATE", "SCE"};
  cell.state.rows = {"L L L : - : L", "L H - : - : H", "H - - : - : N"};
  liberty::PinModel out;
  out.name = "GCLK";
  out.direction = "output";
  out.state_function = "CLK * int_GATE";
  out.clock_gate = "out";
  liberty::PinModel clock;
  clock.name = "CLK";
  clock.direction = "input";
  clock.clock = true;
  clock.clock_gate = "clock";
  clock.rise_capacitance = clock.fall_capacitance = 5e-15;
  cell.pins = {out, clock};
  liberty::LibraryModel library;
  library.name = "gate";
  library.conditions = {"tt", 1, 1.2, 25};
  library.cells = {cell};
  auto text = liberty::write_library(library, header);
  auto path = scratch() / "gate.lib";
  std::ofstream(path) << text;
  auto read = liberty::read(path);
  auto* group = read.find("cell", "sg13g2_slgcp_1");
  ASSERT_NE(group, nullptr);
  EXPECT_EQ(group->text("clock_gating_integrated_cell"), "latch_posedge_precontrol");
  auto tables = group->all("statetable");
  ASSERT_EQ(tables.size(), 1u);
  EXPECT_EQ(tables[0]->names, (std::vector<std::string>{"CLK GATE SCE", "int_GATE"}));
  EXPECT_NE(text.find("table : \"L L L : - : L, \\\n"), std::string::npos) << text;
  auto* internal = group->find("pin", "int_GATE");
  ASSERT_NE(internal, nullptr);
  EXPECT_EQ(internal->text("direction"), "internal");
  EXPECT_EQ(group->find("pin", "GCLK")->text("state_function"), "CLK * int_GATE");
  EXPECT_EQ(group->find("pin", "GCLK")->text("clock_gate_out_pin"), "true");
  EXPECT_EQ(group->find("pin", "CLK")->text("clock_gate_clock_pin"), "true");

  // the merged library keeps the table whole
  auto merged_path = path.parent_path() / "merged.lib";
  std::ofstream(merged_path) << liberty::merge_libraries({path}, "merged");
  auto merged = liberty::read(merged_path);
  auto* again = merged.find("cell", "sg13g2_slgcp_1");
  ASSERT_NE(again, nullptr);
  ASSERT_EQ(again->all("statetable").size(), 1u);
  EXPECT_EQ(liberty::write_group(*again->all("statetable")[0]), liberty::write_group(*tables[0]));
  fs::remove_all(path.parent_path());
}

// A second simulation, outside the product, of RESET_B and SET_B both low: the levels Q and Q_N take there are
// the clear_preset_var1 and clear_preset_var2 of the committed library
TEST(ClearPreset, DirectRunShowsTheCommittedLevels) {
  auto folder = test_support::fresh("clear_preset");
  auto output = test_support::run_ngspice(root() / "tests/cases/direct_clear_preset.sp", folder);
  double vdd = 1.2;
  auto level = [&](const std::string& name) {
    double value = test_support::measured(output, name);
    if (value > 0.9 * vdd) return std::string("H");
    if (value < 0.1 * vdd) return std::string("L");
    return std::string("neither rail: ") + std::to_string(value);
  };
  // reset alone holds Q low, so the levels below are set by the preset's arrival
  EXPECT_EQ(level("q_before"), "L");
  EXPECT_EQ(level("qn_before"), "H");
  EXPECT_EQ(level("q_both"), level("q_end"));
  EXPECT_EQ(level("qn_both"), level("qn_end"));

  auto library = liberty::read(root() / "lib/tt_1p20V_25C/sg13g2_sdfbbp_1.lib");
  auto* cell = library.find("cell", "sg13g2_sdfbbp_1");
  ASSERT_NE(cell, nullptr);
  auto groups = cell->all("ff");
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0]->text("clear_preset_var1"), level("q_both"));
  EXPECT_EQ(groups[0]->text("clear_preset_var2"), level("qn_both"));
}

TEST(ClearPreset, ReleaseOrderConstraints) {
  auto cell = scan_cell();
  const ConstraintArc* setup = nullptr;
  const ConstraintArc* hold = nullptr;
  for (auto& arc : cell.constraints) {
    if (arc.timing_type == "non_seq_setup_rising") setup = &arc;
    if (arc.timing_type == "non_seq_hold_rising") hold = &arc;
  }
  ASSERT_TRUE(setup && hold);
  EXPECT_EQ(setup->related_pin, "RESET_B");
  EXPECT_TRUE(setup->leads());
  EXPECT_FALSE(hold->leads());
  EXPECT_EQ(setup->rise->rule, measure::Rule::latch_setup);
  EXPECT_EQ(hold->rise->rule, measure::Rule::latch_hold);
  EXPECT_TRUE(liberty::constraint_timing_type("non_seq_hold_rising"));
  EXPECT_FALSE(liberty::constraint_timing_type("non_seq_sideways_rising"));
  auto folder = scratch();
  auto text = edited_error(root() / "cells/sg13g2_sdfbbp_1.toml", folder, "timing_type = \"non_seq_hold_rising\"\nrule = \"latch_hold\"",
                           "timing_type = \"non_seq_hold_rising\"\nrule = \"flop_hold\"", [](const fs::path& path) { read_cell(path); });
  EXPECT_NE(text.find("does not judge a non_seq_hold"), std::string::npos) << text;
  fs::remove_all(folder);
}
