#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <set>

#include <gtest/gtest.h>
#include <unistd.h>

#include "characterise/cell.h"
#include "characterise/characterise.h"
#include "characterise/leakage.h"
#include "core/error.h"
#include "liberty/header.h"
#include "liberty/writer.h"
#include "measure/power.h"
#include "spice/kit.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::characterise;

namespace {

fs::path root() { return fs::path(PROJECT_ROOT); }

fs::path kit_liberty() { return spice::Kit::open("ihp-sg13g2").liberty("sg13g2_stdcell_typ_1p20V_25C.lib"); }

measure::Observations run_with(const std::vector<std::tuple<std::string, double, double, double, double>>& nodes) {
  measure::Observations run;
  for (auto& [name, start, final_value, minimum, maximum] : nodes) {
    measure::NodeObservation node;
    node.node = name;
    node.start_value = start;
    node.final_value = final_value;
    node.minimum = minimum;
    node.maximum = maximum;
    run.nodes.push_back(node);
  }
  return run;
}

// Levels of every input and state variable once a stored state's sequence has run, on the cell's own functions
std::map<std::string, int> simulate(const CellDescription& cell, const Sequence& sequence) {
  auto levels = sequence.start;
  bool flop = cell.group.kind == "ff";
  auto& attributes = cell.group.attributes;
  int stored = -1;  // unknown until written
  auto apply = [&](const std::map<std::string, int>& before, const std::map<std::string, int>& after) {
    auto with_state = [&](std::map<std::string, int> pins) {
      pins["IQ"] = stored == 1;
      pins["IQN"] = stored != 1;
      return pins;
    };
    if (attributes.count("clear") && evaluate(attributes.at("clear"), with_state(after), "clear")) stored = 0;
    if (flop) {
      bool rose = !evaluate(attributes.at("clocked_on"), with_state(before), "c") &&
                  evaluate(attributes.at("clocked_on"), with_state(after), "c");
      bool cleared = attributes.count("clear") && evaluate(attributes.at("clear"), with_state(after), "clear");
      if (rose && !cleared) stored = evaluate(attributes.at("next_state"), with_state(before), "n");
    } else {
      bool cleared = attributes.count("clear") && evaluate(attributes.at("clear"), with_state(after), "clear");
      if (evaluate(attributes.at("enable"), with_state(after), "e") && !cleared)
        stored = after.at(attributes.at("data_in"));
    }
  };
  apply(levels, levels);
  for (auto& step : sequence.steps) {
    auto next = levels;
    for (auto& [pin, level] : step.levels) next[pin] = level;
    apply(levels, next);
    levels = next;
  }
  levels["IQ"] = stored;
  return levels;
}

}  // namespace

// Energy: E = Q V - P_leak T - C V^2 of the charged loads, against a hand calculation at one set of numbers
TEST(InternalEnergy, HandCalculation) {
  // 10 fC at 1.2 V is 12 fJ; 1 nW over 2 ns is 2e-18 J; 5 fF charged to 1.2 V is 7.2 fJ
  EXPECT_NEAR(measure::internal_energy(10e-15, 1.2, 2e-9, 1e-9, 5e-15), 12e-15 - 2e-18 - 7.2e-15, 1e-21);
  EXPECT_NEAR(measure::internal_energy(10e-15, 1.2, 2e-9, 0, 0), 12e-15, 1e-21);
  EXPECT_THROW(measure::internal_energy(std::nan(""), 1.2, 2e-9, 0, 0), Error);
  EXPECT_THROW(measure::internal_energy(1e-15, 1.2, 0, 0, 0), Error);
  EXPECT_THROW(measure::internal_energy(1e-15, 1.2, 1e-9, -1e-9, 0), Error);
}

// Only an output that rose through VDD/2 counts as charged, with its own load; one just short of it does not
TEST(InternalEnergy, ChargedLoadCountsRisingOutputsOnly) {
  auto run = run_with({{"q", 0.0, 1.2, 0.0, 1.2}, {"q_n", 1.2, 0.0, 0.0, 1.2}, {"x", 0.0, 0.599, 0.0, 0.599}});
  EXPECT_DOUBLE_EQ(measure::charged_load(run, {{"q", 3e-15}, {"q_n", 10e-15}, {"x", 20e-15}}, 1.2), 3e-15);
  auto both = run_with({{"q", 0.0, 1.2, 0.0, 1.2}, {"q_n", 0.0, 0.601, 0.0, 0.601}});
  EXPECT_DOUBLE_EQ(measure::charged_load(both, {{"q", 3e-15}, {"q_n", 3e-15}}, 1.2), 6e-15);
  EXPECT_THROW(measure::charged_load(run, {{"missing", 3e-15}}, 1.2), Error);
  EXPECT_THROW(measure::charged_load(run, {{"q", -1e-15}}, 1.2), Error);
  EXPECT_THROW(measure::charged_load(run, {{"q", std::nan("")}}, 1.2), Error);
}

// Unequal loads on the two outputs, each rising alone: the load counted is the one that rose, in both orders
TEST(InternalEnergy, ChargedLoadTakesTheRisingOutputsOwnLoad) {
  auto q_rises = run_with({{"q", 0.0, 1.2, 0.0, 1.2}, {"q_n", 1.2, 0.0, 0.0, 1.2}});
  auto q_n_rises = run_with({{"q", 1.2, 0.0, 0.0, 1.2}, {"q_n", 0.0, 1.2, 0.0, 1.2}});
  EXPECT_DOUBLE_EQ(measure::charged_load(q_rises, {{"q", 3e-15}, {"q_n", 10e-15}}, 1.2), 3e-15);
  EXPECT_DOUBLE_EQ(measure::charged_load(q_n_rises, {{"q", 3e-15}, {"q_n", 10e-15}}, 1.2), 10e-15);
  EXPECT_DOUBLE_EQ(measure::charged_load(q_rises, {{"q", 10e-15}, {"q_n", 3e-15}}, 1.2), 10e-15);
  EXPECT_DOUBLE_EQ(measure::charged_load(q_n_rises, {{"q", 10e-15}, {"q_n", 3e-15}}, 1.2), 3e-15);
}

// An output held within the glitch bound passes; one just past it fails, high and low
TEST(HeldOutputs, JustPastTheGlitchBound) {
  measure::Levels levels{1.2, {}};
  EXPECT_NO_THROW(measure::check_held(run_with({{"q", 0, 0, 0, 0.119}}), {{"q", 0}}, levels));
  EXPECT_THROW(measure::check_held(run_with({{"q", 0, 0, 0, 0.121}}), {{"q", 0}}, levels), Error);
  EXPECT_NO_THROW(measure::check_held(run_with({{"q", 1.2, 1.2, 1.081, 1.2}}), {{"q", 1}}, levels));
  EXPECT_THROW(measure::check_held(run_with({{"q", 1.2, 1.2, 1.079, 1.2}}), {{"q", 1}}, levels), Error);
  // a Q at the other level is the wrong state
  EXPECT_THROW(measure::check_held(run_with({{"q", 1.2, 1.2, 1.2, 1.2}}), {{"q", 0}}, levels), Error);
}

// Settled: two windows within 2 percent of the later one; just past it, or no power, or a garbled window fails
TEST(Leakage, SettledJustPastTheLimit) {
  double window = 5e-9;
  measure::LeakageWindows settled{101.9e-12 * window, 100e-12 * window, window};
  EXPECT_NEAR(measure::settled_leakage(settled, 2), 100e-12, 1e-18);
  measure::LeakageWindows early{102.1e-12 * window, 100e-12 * window, window};
  EXPECT_THROW(measure::settled_leakage(early, 2), Error);
  measure::LeakageWindows rising{97.9e-12 * window, 100e-12 * window, window};
  EXPECT_THROW(measure::settled_leakage(rising, 2), Error);
  EXPECT_THROW(measure::settled_leakage({0, 0, window}, 2), Error);
  EXPECT_THROW(measure::settled_leakage({1e-18, 1e-18, 0}, 2), Error);
  EXPECT_THROW(measure::settled_leakage({std::nan(""), 1e-18, window}, 2), Error);
}

// Each source's charge at its own level: a low input adds nothing, a high one its gate leakage; a source the run
// did not record fails
TEST(Leakage, EverySourceAtItsLevel) {
  measure::Observations run;
  run.charge = {{"vdd_supply", 2e-15}, {"v_d", 1e-16}, {"v_clk", 5e-16}};
  EXPECT_NEAR(measure::delivered_energy(run, {{"vdd_supply", 1.2}, {"v_d", 1.2}, {"v_clk", 0}}), 2.52e-15, 1e-24);
  EXPECT_THROW(measure::delivered_energy(run, {{"v_reset_b", 1.2}}), Error);
}

// The recorded slowest state stands within the tolerance of the slowest; just past it, in either order, it fails
TEST(SideState, MarkedStateUnlessAnotherIsSlowerPastTheTolerance) {
  Tolerance tolerance{2.5, 1e-12};
  EXPECT_EQ(power_side_state({300e-12, 200e-12}, 0, tolerance), 0u);
  EXPECT_EQ(power_side_state({200e-12, 300e-12}, 1, tolerance), 1u);
  EXPECT_EQ(power_side_state({300e-12, 200e-12}, 1, tolerance), 0u);
  EXPECT_EQ(power_side_state({200e-12, 300e-12}, 0, tolerance), 1u);
  // 2.5 percent of 300 ps is 7.5 ps, so a near tie keeps the mark in both orders
  EXPECT_EQ(power_side_state({300e-12, 292.6e-12}, 1, tolerance), 1u);
  EXPECT_EQ(power_side_state({292.6e-12, 300e-12}, 0, tolerance), 0u);
  EXPECT_EQ(power_side_state({300e-12, 292.4e-12}, 1, tolerance), 0u);
  EXPECT_EQ(power_side_state({292.4e-12, 300e-12}, 0, tolerance), 1u);
  // below 40 ps the 1 ps floor holds
  EXPECT_EQ(power_side_state({20e-12, 19.1e-12}, 1, tolerance), 1u);
  EXPECT_EQ(power_side_state({20e-12, 18.9e-12}, 1, tolerance), 0u);
  // the slowest of three, whichever place it has
  EXPECT_EQ(power_side_state({100e-12, 200e-12, 150e-12}, 2, tolerance), 1u);
  EXPECT_EQ(power_side_state({200e-12, 100e-12, 150e-12}, 2, tolerance), 0u);
  EXPECT_THROW(power_side_state({300e-12, 292.4e-12}, 2, tolerance), Error);
  EXPECT_THROW(power_side_state({300e-12, NAN}, 0, tolerance), Error);
  EXPECT_THROW(power_side_state({}, 0, tolerance), Error);
}

// Every state the inputs allow, each written from reset to the level it claims, two per free input combination
TEST(StoredStates, FlopWithClearWritesEveryState) {
  auto cell = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  auto states = stored_states(cell);
  // 4 combinations in reset with Q = 0, 4 out of it with Q = 0 or 1
  ASSERT_EQ(states.size(), 12u);
  std::set<std::string> whens;
  for (auto& state : states) {
    whens.insert(state.when);
    auto levels = simulate(cell, state.sequence);
    for (auto& [pin, level] : state.inputs) EXPECT_EQ(levels.at(pin), level) << state.when << " " << pin;
    EXPECT_EQ(levels.at("IQ"), state.outputs.at("Q")) << state.when;
    EXPECT_EQ(state.outputs.at("Q_N"), 1 - state.outputs.at("Q")) << state.when;
    EXPECT_EQ(state.sequence.start.at("RESET_B"), 0) << "starts in reset: " << state.when;
  }
  EXPECT_EQ(whens.size(), states.size());
  EXPECT_TRUE(whens.count("!CLK & !D & RESET_B & Q & !Q_N"));
  EXPECT_TRUE(whens.count("!CLK & !D & RESET_B & !Q & Q_N"));
  EXPECT_TRUE(whens.count("CLK & D & !RESET_B & !Q & Q_N"));
}

TEST(StoredStates, LatchWithoutClearStartsOpen) {
  auto cell = read_cell(root() / "cells/sg13g2_dlhq_1.toml");
  auto states = stored_states(cell);
  // open: Q follows D (2); closed: Q either way for each D (4)
  ASSERT_EQ(states.size(), 6u);
  for (auto& state : states) {
    auto levels = simulate(cell, state.sequence);
    for (auto& [pin, level] : state.inputs) EXPECT_EQ(levels.at(pin), level) << state.when << " " << pin;
    EXPECT_EQ(levels.at("IQ"), state.outputs.at("Q")) << state.when;
    EXPECT_FALSE(state.sequence.steps.empty()) << "a data edge writes the state: " << state.when;
  }
}

TEST(StoredStates, WhenNamesEveryPinInOrder) {
  EXPECT_EQ(when_of({"A", "B", "Q"}, {{"A", 1}, {"B", 0}, {"Q", 1}}), "A & !B & Q");
  EXPECT_EQ(when_of({"A", "B"}, {{"B", 0}}), "!B");
}

// A description that leaves side states without a recorded choice, or marks a lone state, says which arc
TEST(CellDescription, SlowestChoiceMustBeRecorded) {
  auto folder = fs::temp_directory_path() / ("overdrive_slowest_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  auto edited = [&](const std::string& from, const std::string& to) {
    return edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, from, to, [](const fs::path& path) { read_cell(path); });
  };
  auto text = edited("expect = { Q = \"fall\" }\nslowest = true", "expect = { Q = \"fall\" }");
  EXPECT_NE(text.find("exactly one of them must say slowest = true"), std::string::npos) << text;
  EXPECT_NE(text.find("arc 2 (RESET_B)"), std::string::npos) << text;
  text = edited("expect = { Q = \"rise\", Q_N = \"fall\" }", "expect = { Q = \"rise\", Q_N = \"fall\" }\nslowest = true");
  EXPECT_NE(text.find("no other side state"), std::string::npos) << text;
  text = edited("expect = { Q = \"fall\" }\nslowest = true", "expect = { Q = \"fall\" }\nslowest = \"yes\"");
  EXPECT_NE(text.find("slowest must be true or false"), std::string::npos) << text;
  fs::remove_all(folder);
}

// A garbled, empty or wrong when ends with an error that names the cell's file and the arc
TEST(CellDescription, GarbledOrMissingWhenNamesTheCellAndArc) {
  auto folder = fs::temp_directory_path() / ("overdrive_when_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  auto edited = [&](const std::string& from, const std::string& to) {
    return edited_error(root() / "cells/sg13g2_dfrbp_2.toml", folder, from, to, [](const fs::path& path) { read_cell(path); });
  };
  std::string text;
  text = edited("timing_type = \"clear\"", "timing_type = \"clear\"\nwhen = \"CLK & (D\"");
  EXPECT_NE(text.find("garbled expression"), std::string::npos) << text;
  EXPECT_NE(text.find("sg13g2_dfrbp_2.toml arc 2 (RESET_B)"), std::string::npos) << text;
  text = edited("timing_type = \"clear\"", "timing_type = \"clear\"\nwhen = \"\"");
  EXPECT_NE(text.find("empty expression"), std::string::npos) << text;
  EXPECT_NE(text.find("arc 2 (RESET_B)"), std::string::npos) << text;
  text = edited("timing_type = \"clear\"", "timing_type = \"clear\"\nwhen = \"CLK & SCE\"");
  EXPECT_NE(text.find("SCE is no pin"), std::string::npos) << text;
  text = edited("timing_type = \"clear\"", "timing_type = \"clear\"\nwhen = \"CLK\"");
  EXPECT_NE(text.find("outside when"), std::string::npos) << text;

  // a scan constraint whose when says the other mux state, or that lost its closing parenthesis
  auto scan = root() / "cells/sg13g2_sdfrbpq_1.toml";
  auto read = [](const fs::path& path) { read_cell(path); };
  text = edited_error(scan, folder, "timing_type = \"setup_rising\"\nrule = \"flop_setup\"\nwhen = \"SCE\"",
                      "timing_type = \"setup_rising\"\nrule = \"flop_setup\"\nwhen = \"!SCE\"", read);
  EXPECT_NE(text.find("outside when"), std::string::npos) << text;
  EXPECT_NE(text.find("sg13g2_sdfrbpq_1.toml constraint 3 (setup_rising SCD to CLK)"), std::string::npos) << text;
  text = edited_error(scan, folder, "when = \"D*!SCD\"", "when = \"(D*!SCD\"", read);
  EXPECT_NE(text.find("garbled expression"), std::string::npos) << text;
  EXPECT_NE(text.find("SCE to CLK"), std::string::npos) << text;
  fs::remove_all(folder);
}

// Energy in the load unit times the voltage unit squared (pJ here), leakage in leakage_power_unit (pW), and the
// kit's power templates where the index is the kit's own
TEST(LibertyWriter, WritesPowerAndLeakage) {
  auto header = liberty::read_header(kit_liberty());
  liberty::LibraryModel library;
  library.name = "unit";
  library.conditions = {"tt", 1, 1.2, 25};
  liberty::CellModel cell;
  cell.name = "c";
  cell.state = {"ff", {"IQ", "IQN"}, {{"clocked_on", "CLK"}, {"next_state", "D"}}, {}, {}};
  cell.leakage = {{"!CLK & Q", 100e-12}, {"CLK & Q", 300e-12}};
  liberty::PinModel clock;
  clock.name = "CLK";
  clock.direction = "input";
  clock.rise_capacitance = clock.fall_capacitance = 1e-15;
  liberty::PowerGroup passive;
  passive.when = "Q";
  liberty::Table slews;
  slews.index1 = header.delay_slews();
  slews.index2.assign(1, 0.0);
  slews.values.resize(static_cast<long>(slews.index1.size()), 1);
  for (long k = 0; k < slews.values.rows(); ++k) slews.values(k, 0) = (k + 1) * 1e-15;
  passive.rise_power = slews;
  clock.power.push_back(passive);
  liberty::PinModel output;
  output.name = "Q";
  output.direction = "output";
  output.function = "IQ";
  liberty::PowerGroup arc;
  arc.related_pin = "CLK";
  liberty::Table energy;
  energy.index1 = {1e-11, 1e-10};
  energy.index2 = {1e-15, 1e-14};
  energy.values.resize(2, 2);
  energy.values << 1e-15, 2e-15, 3e-15, -4e-15;
  arc.fall_power = energy;
  output.power.push_back(arc);
  cell.pins = {clock, output};
  library.cells.push_back(cell);

  auto text = liberty::write_library(library, header);
  auto parsed = liberty::parse(text, "written");
  auto written = parsed.find("cell", "c");
  ASSERT_NE(written, nullptr);
  EXPECT_DOUBLE_EQ(written->number("cell_leakage_power"), 200);
  auto leakage = written->all("leakage_power");
  ASSERT_EQ(leakage.size(), 2u);
  EXPECT_EQ(leakage[1]->text("when"), "CLK & Q");
  EXPECT_DOUBLE_EQ(leakage[1]->number("value"), 300);
  auto input_power = written->find("pin", "CLK")->all("internal_power");
  ASSERT_EQ(input_power.size(), 1u);
  EXPECT_EQ(input_power[0]->text("when"), "Q");
  auto rise = input_power[0]->all("rise_power");
  ASSERT_EQ(rise.size(), 1u);
  EXPECT_EQ(rise[0]->names.at(0), header.passive_power_template().name);
  EXPECT_EQ(rise[0]->attribute("values")->values[0], "0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007");
  EXPECT_EQ(rise[0]->attribute("index_2"), nullptr);
  auto output_power = written->find("pin", "Q")->all("internal_power");
  ASSERT_EQ(output_power.size(), 1u);
  EXPECT_EQ(output_power[0]->text("related_pin"), "CLK");
  auto fall = output_power[0]->all("fall_power");
  ASSERT_EQ(fall.size(), 1u);
  EXPECT_EQ(fall[0]->attribute("values")->values[1], "0.003, -0.004");
  EXPECT_EQ(fall[0]->attribute("index_2")->values[0], "0.001, 0.01");
  EXPECT_NE(text.find("power_lut_template (overdrive_power_2x2)"), std::string::npos) << text;
  EXPECT_TRUE(output_power[0]->all("rise_power").empty());
}

// The states of an input's own power: every stored state with the pin low whose rise and fall move no output
TEST(StoredStates, PassiveStatesMoveNoOutput) {
  auto flop = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  auto whens = [](const std::vector<StoredState>& states) {
    std::set<std::string> names;
    for (auto& state : states) names.insert(state.when);
    return names;
  };
  // CLK: in reset, or out of it with D equal to Q
  auto clock = whens(passive_states(flop, "CLK"));
  EXPECT_EQ(clock.size(), 4u);
  EXPECT_TRUE(clock.count("!CLK & D & RESET_B & Q & !Q_N"));
  EXPECT_TRUE(clock.count("!CLK & !D & RESET_B & !Q & Q_N"));
  EXPECT_FALSE(clock.count("!CLK & D & RESET_B & !Q & Q_N"));
  // D never moves Q of a flop; RESET_B only while Q is 0
  EXPECT_EQ(passive_states(flop, "D").size(), 6u);
  auto reset = whens(passive_states(flop, "RESET_B"));
  EXPECT_EQ(reset.size(), 4u);
  for (auto& when : reset) EXPECT_NE(when.find("!Q & Q_N"), std::string::npos) << when;
  EXPECT_THROW(passive_states(flop, "SCE"), Error);

  // a transparent latch passes D, so D's states are the closed ones, and GATE's those with D equal to Q
  auto latch = read_cell(root() / "cells/sg13g2_dlhq_1.toml");
  EXPECT_EQ(whens(passive_states(latch, "D")), (std::set<std::string>{"!D & !GATE & !Q", "!D & !GATE & Q"}));
  EXPECT_EQ(whens(passive_states(latch, "GATE")), (std::set<std::string>{"!D & !GATE & !Q", "D & !GATE & Q"}));
}

// The state group's next value, on unequal cases in both directions
TEST(StoredStates, StoredAfterFollowsTheGroup) {
  auto flop = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  std::map<std::string, int> low = {{"CLK", 0}, {"D", 1}, {"RESET_B", 1}}, high = {{"CLK", 1}, {"D", 1}, {"RESET_B", 1}};
  EXPECT_EQ(stored_after(flop, low, high, 0), 1);
  EXPECT_EQ(stored_after(flop, high, low, 0), 0);
  high["RESET_B"] = 0;
  EXPECT_EQ(stored_after(flop, low, high, 1), 0);
  auto latch = read_cell(root() / "cells/sg13g2_dlhq_1.toml");
  EXPECT_EQ(stored_after(latch, {{"D", 1}, {"GATE", 0}}, {{"D", 1}, {"GATE", 1}}, 0), 1);
  EXPECT_EQ(stored_after(latch, {{"D", 0}, {"GATE", 0}}, {{"D", 1}, {"GATE", 0}}, 0), 0);
}

// A latch with clear (clear decides before the open latch) and the scan flop, each state reached by its sequence
TEST(StoredStates, LatchWithClearAndScanFlop) {
  struct Case {
    const char* cell;
    size_t states;
  };
  for (auto& item : {Case{"sg13g2_dllrq_1", 10}, Case{"sg13g2_sdfrbpq_1", 48}}) {
    auto cell = read_cell(root() / "cells" / (std::string(item.cell) + ".toml"));
    auto states = stored_states(cell);
    EXPECT_EQ(states.size(), item.states) << item.cell;
    std::set<std::string> whens;
    for (auto& state : states) {
      whens.insert(state.when);
      auto levels = simulate(cell, state.sequence);
      for (auto& [pin, level] : state.inputs) EXPECT_EQ(levels.at(pin), level) << item.cell << " " << state.when;
      EXPECT_EQ(levels.at("IQ"), state.outputs.at("Q")) << item.cell << " " << state.when;
    }
    EXPECT_EQ(whens.size(), states.size()) << item.cell;
  }
  // with the latch open and the clear asserted, Q is 0 whatever D is
  auto latch = read_cell(root() / "cells/sg13g2_dllrq_1.toml");
  for (auto& state : stored_states(latch)) {
    if (state.inputs.at("RESET_B") == 0) {
      EXPECT_EQ(state.outputs.at("Q"), 0) << state.when;
    }
  }
}

// An input's own edge: the state written, then the pin's rise as the timed step, or its rise then its fall
TEST(StoredStates, OwnEdgeSequences) {
  auto flop = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  auto states = passive_states(flop, "D");
  ASSERT_FALSE(states.empty());
  auto rise = own_edge(states.front(), "D", true), fall = own_edge(states.front(), "D", false);
  EXPECT_EQ(rise.steps.size(), states.front().sequence.steps.size() + 1);
  EXPECT_EQ(fall.steps.size(), states.front().sequence.steps.size() + 2);
  EXPECT_EQ(rise.timed_pin(), "D");
  EXPECT_TRUE(rise.timed_rising());
  EXPECT_EQ(fall.timed_pin(), "D");
  EXPECT_FALSE(fall.timed_rising());
  EXPECT_EQ(levels_after(fall).at("D"), 0);
}
