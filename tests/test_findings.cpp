#include <algorithm>
#include <cmath>
#include <string>

#include <gtest/gtest.h>

#include "core/error.h"
#include "liberty/parser.h"
#include "report/findings.h"
#include "report/report.h"
#include "support.h"

using namespace overdrive;
using namespace overdrive::report;

namespace {

std::filesystem::path root() { return PROJECT_ROOT; }

Bands bands() { return read_bands(root() / "grids/findings.toml"); }

// A library header in the kit's units (ns, pF, V, pW) around the given cells
std::string library(const std::string& name, const std::string& cells) {
  return "library (" + name + ") {" + liberty_units_text() + R"(
  lu_table_template (delay) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5"); index_2 ("0.001, 0.1"); }
  lu_table_template (constraint) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); }
  lu_table_template (flipped) { variable_1 : total_output_net_capacitance; variable_2 : input_net_transition;
    index_1 ("0.001, 0.1"); index_2 ("0.02, 0.5"); }
)" + cells + "}\n";
}

// Ours: a 3 x 3 CLK-to-Q rise whose corners all differ, on its own index; a setup table; leakage of two states
const char* const our_cell = R"lib(
  cell (ff) {
    cell_leakage_power : 110;
    leakage_power () { when : "D & !Q"; value : 100; }
    leakage_power () { when : "!D & !Q"; value : 120; }
    pin (CLK) { direction : input; capacitance : 0.0030; }
    pin (D) {
      direction : input; capacitance : 0.0020;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (constraint) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.050, 0.040", "0.080, 0.060"); } }
    }
    pin (Q) {
      direction : output;
      timing () { related_pin : "CLK"; timing_type : rising_edge;
        cell_rise (delay) { index_1 ("0.02, 0.1, 0.5"); index_2 ("0.001, 0.01, 0.1");
          values ("0.100, 0.120, 0.300", "0.110, 0.135, 0.330", "0.150, 0.190, 0.420"); }
        cell_fall (delay) { index_1 ("0.02, 0.5"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.3, 0.4"); } }
    }
  }
)lib";

// The kit's: CLK-to-Q rise on another index, written with the load first; no cell_fall; setup; one leakage state
const char* const kit_cell = R"lib(
  cell (ff) {
    cell_leakage_power : 100;
    leakage_power () { when : "(!Q * D)"; value : 91; }
    pin (CLK) { direction : input; capacitance : 0.0025; }
    pin (D) {
      direction : input; capacitance : 0.0021;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (constraint) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.030, 0.045", "0.080, 0.090"); } }
    }
    pin (Q) {
      direction : output;
      timing () { related_pin : "CLK"; timing_type : rising_edge;
        cell_rise (flipped) { index_1 ("0.06, 0.4"); index_2 ("0.0055, 0.08, 0.2");
          values ("0.1, 0.3, 0.5", "0.2, 0.4, 0.6"); }
        rise_transition (delay) { index_1 ("0.02, 0.5"); index_2 ("0.001, 0.1"); values ("0.01, 0.02", "0.03, 0.04"); } }
      timing () { related_pin : "CLK"; timing_type : rising_edge; when : "D";
        cell_rise (delay) { index_1 ("0.08, 0.2"); index_2 ("0.06, 0.09"); values ("0.3, 0.31", "0.4, 0.41"); } }
    }
  }
)lib";

std::vector<Finding> compared() {
  auto kit = liberty::parse(library("kit", kit_cell), "kit.lib");
  auto ours = liberty::parse(library("ours", our_cell), "ours.lib");
  return compare_cell(kit, *kit.find("cell", "ff"), ours, *ours.find("cell", "ff"), "tt_1p20V_25C", bands());
}

const Finding* find(const std::vector<Finding>& list, const std::string& table, double x1, double x2) {
  for (auto& item : list)
    if (item.table == table && item.index1 && std::abs(*item.index1 - x1) < 1e-15 && item.index2 &&
        std::abs(*item.index2 - x2) < 1e-18)
      return &item;
  return nullptr;
}

}  // namespace

// ---- action bands, each edge from both sides

TEST(FindingBands, DelayBandsAndTheirFloors) {
  auto b = bands();
  EXPECT_EQ(suggest(Quantity::delay, 100e-12, 110.01e-12, b), "shipped optimistic");
  EXPECT_EQ(suggest(Quantity::delay, 100e-12, 109.99e-12, b), "keep");
  EXPECT_EQ(suggest(Quantity::delay, 100e-12, 74.99e-12, b), "shipped pessimistic");
  EXPECT_EQ(suggest(Quantity::delay, 100e-12, 75.01e-12, b), "keep");
  // a short delay is held by the 5 ps floor, not by the percentage
  EXPECT_EQ(suggest(Quantity::slew, 20e-12, 25.01e-12, b), "shipped optimistic");
  EXPECT_EQ(suggest(Quantity::slew, 20e-12, 24.99e-12, b), "keep");
  EXPECT_EQ(suggest(Quantity::slew, 10e-12, 4.99e-12, b), "shipped pessimistic");
  EXPECT_EQ(suggest(Quantity::slew, 10e-12, 5.01e-12, b), "keep");
}

TEST(FindingBands, ConstraintBandsInPicoseconds) {
  auto b = bands();
  EXPECT_EQ(suggest(Quantity::constraint, 0, 10.01e-12, b), "shipped optimistic");
  EXPECT_EQ(suggest(Quantity::constraint, 0, 9.99e-12, b), "keep");
  EXPECT_EQ(suggest(Quantity::constraint, 0, -25.01e-12, b), "shipped pessimistic");
  EXPECT_EQ(suggest(Quantity::constraint, 0, -24.99e-12, b), "keep");
  EXPECT_EQ(suggest(Quantity::constraint, -10.01e-12, 10.01e-12, b), "sign differs");
  EXPECT_EQ(suggest(Quantity::constraint, 10.01e-12, -10.01e-12, b), "sign differs");
  EXPECT_EQ(suggest(Quantity::constraint, -9.99e-12, 10.01e-12, b), "shipped optimistic");
  EXPECT_EQ(suggest(Quantity::constraint, 9.99e-12, -10.01e-12, b), "keep");
}

TEST(FindingBands, CapacitanceEnergyAndLeakage) {
  auto b = bands();
  EXPECT_EQ(suggest(Quantity::capacitance, 2e-15, 2.21e-15, b), "shipped optimistic");
  EXPECT_EQ(suggest(Quantity::capacitance, 2e-15, 2.19e-15, b), "keep");
  EXPECT_EQ(suggest(Quantity::capacitance, 0.2e-15, 0.29e-15, b), "keep");  // 45 percent, under the 0.1 fF floor
  EXPECT_EQ(suggest(Quantity::energy, 10e-15, 7.49e-15, b), "shipped pessimistic");
  EXPECT_EQ(suggest(Quantity::energy, 10e-15, 7.51e-15, b), "keep");
  EXPECT_EQ(suggest(Quantity::leakage, 500e-12, 550.1e-12, b), "shipped optimistic");
  EXPECT_EQ(suggest(Quantity::leakage, 50e-12, 59e-12, b), "keep");  // 18 percent, under the 10 pW floor

  // the edges that the lines above leave, each from both sides
  EXPECT_EQ(suggest(Quantity::capacitance, 2e-15, 1.49e-15, b), "shipped pessimistic");
  EXPECT_EQ(suggest(Quantity::capacitance, 2e-15, 1.51e-15, b), "keep");
  EXPECT_EQ(suggest(Quantity::capacitance, 0.2e-15, 0.11e-15, b), "keep");  // 45 percent, under the floor
  EXPECT_EQ(suggest(Quantity::capacitance, 0.2e-15, 0.09e-15, b), "shipped pessimistic");
  EXPECT_EQ(suggest(Quantity::energy, 10e-15, 11.01e-15, b), "shipped optimistic");
  EXPECT_EQ(suggest(Quantity::energy, 10e-15, 10.99e-15, b), "keep");
  EXPECT_EQ(suggest(Quantity::energy, 5e-15, 5.99e-15, b), "keep");  // 20 percent, under the 1 fJ floor
  EXPECT_EQ(suggest(Quantity::energy, 5e-15, 6.01e-15, b), "shipped optimistic");
  EXPECT_EQ(suggest(Quantity::leakage, 500e-12, 549.9e-12, b), "keep");
  EXPECT_EQ(suggest(Quantity::leakage, 500e-12, 374.9e-12, b), "shipped pessimistic");
  EXPECT_EQ(suggest(Quantity::leakage, 500e-12, 375.1e-12, b), "keep");
  EXPECT_EQ(suggest(Quantity::leakage, 30e-12, 20.1e-12, b), "keep");  // 33 percent, under the floor
  EXPECT_EQ(suggest(Quantity::leakage, 30e-12, 19.9e-12, b), "shipped pessimistic");
}

TEST(FindingBands, GarbledBandsFail) {
  auto folder = std::filesystem::temp_directory_path();
  auto read = [](const std::filesystem::path& path) { read_bands(path); };
  EXPECT_NE(edited_error(root() / "grids/findings.toml", folder, "floor_ps = 5", "floor = 5", read).find("unknown key"),
            std::string::npos);
  EXPECT_NE(edited_error(root() / "grids/findings.toml", folder, "sign_ps = 10", "sign_ps = -10", read).find("negative"),
            std::string::npos);
}

// ---- one cell against the kit

TEST(FindingCompare, OneFindingAgainstTheTablesWorkedOut) {
  auto list = compared();
  // kit point: slew 0.08 ns, load 0.06 pF (the kit writes the load first), shipped 0.3 ns. Ours between slews 0.02
  // and 0.1 (three quarters) and loads 0.01 and 0.1 (five ninths).
  auto* item = find(list, "cell_rise", 0.08e-9, 0.06e-12);
  ASSERT_TRUE(item);
  double low = 0.120 + 0.75 * (0.135 - 0.120), high = 0.300 + 0.75 * (0.330 - 0.300);
  double ours = (low + 5.0 / 9.0 * (high - low)) * 1e-9;
  EXPECT_NEAR(*item->measured, ours, 1e-18);
  EXPECT_NEAR(*item->shipped, 0.3e-9, 1e-18);
  EXPECT_NEAR(item->error, 100 * (ours - 0.3e-9) / 0.3e-9, 1e-9);
  EXPECT_EQ(item->action, "keep");  // 20.8 percent faster, inside the 25 percent band
  EXPECT_EQ(item->arc_class, "clock to output");
}

TEST(FindingCompare, OurTableOfEveryStateAnswersTheKitsTableOfOneState) {
  auto list = compared();
  const Finding* conditional = nullptr;
  for (auto& item : list)
    if (item.when == "D" && item.table == "cell_rise" && item.index1 && std::abs(*item.index1 - 0.08e-9) < 1e-15 &&
        std::abs(*item.index2 - 0.06e-12) < 1e-18)
      conditional = &item;
  ASSERT_TRUE(conditional);
  ASSERT_TRUE(conditional->measured);
  EXPECT_NEAR(*conditional->measured, *find(list, "cell_rise", 0.08e-9, 0.06e-12)->measured, 1e-18);
}

TEST(FindingCompare, InterpolatedOffTheGridInBothAxesAndInTheLastInterval) {
  auto list = compared();
  // slew 0.2 ns lies in our last slew interval (0.1 to 0.5), load 0.06 pF in our last load interval
  auto* item = find(list, "cell_rise", 0.2e-9, 0.06e-12);
  ASSERT_TRUE(item);
  double low = 0.135 + 0.25 * (0.190 - 0.135), high = 0.330 + 0.25 * (0.420 - 0.330);
  EXPECT_NEAR(*item->measured, (low + 5.0 / 9.0 * (high - low)) * 1e-9, 1e-18);
}

TEST(FindingCompare, PointsPastOurIndexAndTablesOnOneSideAreMissing) {
  auto list = compared();
  // load 0.4 pF lies past our last load of 0.1 pF
  auto* past = find(list, "cell_rise", 0.08e-9, 0.4e-12);
  ASSERT_TRUE(past);
  EXPECT_EQ(past->action, "missing from ours");
  EXPECT_FALSE(past->measured);
  auto count = [&](const std::string& table, const std::string& action) {
    return std::count_if(list.begin(), list.end(), [&](const Finding& item) { return item.table == table && item.action == action; });
  };
  EXPECT_EQ(count("rise_transition", "missing from ours"), 4);
  EXPECT_EQ(count("cell_fall", "missing from the kit"), 1);
}

TEST(FindingCompare, ConstraintsLeakageAndCapacitance) {
  auto list = compared();
  auto* setup = find(list, "rise_constraint", 0.02e-9, 0.2e-9);
  ASSERT_TRUE(setup);
  EXPECT_NEAR(setup->error, -5e-12, 1e-18);  // 40 ps against 45 ps
  EXPECT_EQ(setup->action, "keep");
  bool leakage_seen = false, state_left = false, clock_pin = false;
  for (auto& item : list) {
    if (item.group == "leakage_power" && item.when == "!Q & D" && item.measured) {
      leakage_seen = true;
      EXPECT_NEAR(*item.measured, 100e-12, 1e-20);
      EXPECT_EQ(item.action, "keep");  // 9.9 percent and 9 pW
    }
    if (item.group == "leakage_power" && item.when == "!D & !Q") state_left = item.action == "missing from the kit";
    if (item.pin == "CLK" && item.table == "capacitance") {
      clock_pin = true;
      EXPECT_NEAR(item.error, 20.0, 1e-9);
      EXPECT_EQ(item.action, "shipped optimistic");
    }
  }
  EXPECT_TRUE(leakage_seen);
  EXPECT_TRUE(state_left);
  EXPECT_TRUE(clock_pin);
}

// The kit's one SCE setup table of every state against ours split by condition: the larger of ours at each kit
// point, which changes sides between the two points, in both orders of our groups
TEST(FindingCompare, KitTableOfEveryStateMeetsTheLargerOfOursSplitByCondition) {
  std::string first = R"lib(
      timing () { related_pin : "CLK"; timing_type : setup_rising; when : "D & !SCD";
        rise_constraint (constraint) { index_1 ("0.02, 0.1, 0.5"); index_2 ("0.02, 0.2");
          values ("0.070, 0.040", "0.060, 0.030", "0.090, 0.020"); } })lib";
  std::string second = R"lib(
      timing () { related_pin : "CLK"; timing_type : setup_rising; when : "!D & SCD";
        rise_constraint (constraint) { index_1 ("0.02, 0.1, 0.5"); index_2 ("0.02, 0.2");
          values ("0.045, 0.055", "0.070, 0.025", "0.080, 0.035"); } })lib";
  std::string kit_scan = R"lib(
  cell (scan) { pin (SCE) { direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (constraint) { index_1 ("0.06, 0.3"); index_2 ("0.11, 0.7"); values ("0.04, 0.04", "0.04, 0.04"); } } } }
)lib";
  auto kit = liberty::parse(library("kit", kit_scan), "kit.lib");
  for (auto order : {first + second, second + first}) {
    auto ours = liberty::parse(library("ours", "cell (scan) { pin (SCE) { direction : input;" + order + " } }"), "ours.lib");
    auto list = compare_cell(kit, *kit.find("cell", "scan"), ours, *ours.find("cell", "scan"), "tt_1p20V_25C", bands());
    // CLK slew 0.11 lies half way along our second axis; SCE slew 0.06 half way along the first interval, 0.3 half
    // way along the last
    auto* early = find(list, "rise_constraint", 0.06e-9, 0.11e-9);
    auto* late = find(list, "rise_constraint", 0.3e-9, 0.11e-9);
    ASSERT_TRUE(early && late);
    EXPECT_NEAR(*early->measured, 0.050e-9, 1e-18);  // D & !SCD: 0.050 against 0.04875
    EXPECT_NEAR(*late->measured, 0.0525e-9, 1e-18);  // !D & SCD: 0.0525 against 0.050
    EXPECT_NEAR(late->error, 12.5e-12, 1e-18);
    EXPECT_EQ(late->action, "shipped optimistic");
    auto* past = find(list, "rise_constraint", 0.06e-9, 0.7e-9);
    ASSERT_TRUE(past);
    EXPECT_EQ(past->action, "missing from ours");
    EXPECT_EQ(std::count_if(list.begin(), list.end(), [](const Finding& item) { return item.action == "missing from the kit"; }), 0);
  }
}

TEST(FindingCompare, GarbledOrMissingShippedTablesFail) {
  auto ours = liberty::parse(library("ours", our_cell), "ours.lib");
  std::string garbled = kit_cell;
  garbled.replace(garbled.find("\"0.1, 0.3, 0.5\""), 15, "\"0.1, x.3, 0.5\"");
  auto kit = liberty::parse(library("kit", garbled), "kit.lib");
  auto message = message_of([&] { compare_cell(kit, *kit.find("cell", "ff"), ours, *ours.find("cell", "ff"), "tt", bands()); });
  EXPECT_NE(message.find("kit.lib"), std::string::npos) << message;
  std::string short_row = kit_cell;
  short_row.replace(short_row.find("\"0.2, 0.4, 0.6\""), 15, "\"0.2, 0.4\"");
  kit = liberty::parse(library("kit", short_row), "kit.lib");
  message = message_of([&] { compare_cell(kit, *kit.find("cell", "ff"), ours, *ours.find("cell", "ff"), "tt", bands()); });
  EXPECT_NE(message.find("wrong length"), std::string::npos) << message;
  std::string no_template = kit_cell;
  no_template.replace(no_template.find("cell_rise (flipped)"), 19, "cell_rise (nothing)");
  kit = liberty::parse(library("kit", no_template), "kit.lib");
  message = message_of([&] { compare_cell(kit, *kit.find("cell", "ff"), ours, *ours.find("cell", "ff"), "tt", bands()); });
  EXPECT_NE(message.find("no template nothing"), std::string::npos) << message;
}

// ---- statistics and the summary

TEST(FindingSummary, MedianAndPercentile) {
  EXPECT_DOUBLE_EQ(median_of({3, -1, 2}), 2);
  EXPECT_DOUBLE_EQ(median_of({2, -1, 3}), 2);
  EXPECT_DOUBLE_EQ(median_of({4, 1, 3, 2}), 2.5);
  EXPECT_DOUBLE_EQ(percentile_of_magnitude({-10, 1, 2, 3, 4, 5, 6, 7, 8, 9}, 0.9), 9.1);
  EXPECT_DOUBLE_EQ(percentile_of_magnitude({9, 8, 7, 6, 5, 4, 3, 2, 1, -10}, 0.9), 9.1);
  EXPECT_NE(message_of([] { median_of({}); }), "");
}

TEST(FindingSummary, WorstFindingsComeFirstInBothOrders) {
  Finding small, large;
  for (auto* item : {&small, &large}) {
    item->corner = "tt";
    item->cell = "ff";
    item->arc_class = "clock to output";
    item->quantity = Quantity::delay;
    item->shipped = 100e-12;
    item->action = "shipped optimistic";
  }
  small.measured = 120e-12;
  small.error = 20;
  small.pin = "small";
  large.measured = 150e-12;
  large.error = 50;
  large.pin = "large";
  for (auto order : {std::vector<Finding>{small, large}, std::vector<Finding>{large, small}}) {
    auto text = summary_text(order, {"tt"}, {}, "a test");
    EXPECT_LT(text.find("| large"), text.find("| small")) << text;
  }
}

TEST(FindingSummary, EachCornerNamesTheCellsItCompared) {
  Finding first, second, other;
  first.corner = second.corner = "tt";
  other.corner = "ss";
  first.cell = "latch";
  second.cell = "flop";
  other.cell = "flop";
  for (auto* item : {&first, &second, &other}) {
    item->arc_class = "leakage";
    item->action = "keep";
  }
  auto text = summary_text({first, second, other}, {"tt", "ss"}, {"ff"}, "a test");
  EXPECT_NE(text.find("| tt | flop latch |"), std::string::npos) << text;
  EXPECT_NE(text.find("| ss | flop |"), std::string::npos) << text;
  EXPECT_NE(text.find("no libraries yet: ff."), std::string::npos) << text;
}
