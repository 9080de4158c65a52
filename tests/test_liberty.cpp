#include <filesystem>
#include <fstream>

#include <gtest/gtest.h>

#include "core/error.h"
#include "support.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "spice/kit.h"

namespace fs = std::filesystem;
using namespace overdrive;

namespace {

fs::path cases() { return fs::path(PROJECT_ROOT) / "tests/cases"; }

fs::path kit_liberty() {
  return spice::Kit::open("ihp-sg13g2").liberty("sg13g2_stdcell_typ_1p20V_25C.lib");
}

}  // namespace

TEST(LibertyParser, ReadsGroupsAndAttributes) {
  auto library = liberty::parse(
      "library (x) {\n time_unit : \"1ns\";\n capacitive_load_unit (1,pf);\n cell (a) { area : 2.5; pin (Y) { direction : output; } }\n}\n",
      "inline");
  EXPECT_EQ(library.kind, "library");
  EXPECT_EQ(library.text("time_unit"), "1ns");
  ASSERT_NE(library.attribute("capacitive_load_unit"), nullptr);
  EXPECT_EQ(library.attribute("capacitive_load_unit")->values.size(), 2u);
  auto cell = library.find("cell", "a");
  ASSERT_NE(cell, nullptr);
  EXPECT_DOUBLE_EQ(cell->number("area"), 2.5);
}

TEST(LibertyParser, GarbledTextFailsWithItsLine) {
  auto text = message_of([] { liberty::parse("library (x) {\n  area : ;\n}\n", "garbled.lib"); });
  EXPECT_NE(text.find("garbled.lib:2"), std::string::npos) << text;
  EXPECT_NE(message_of([] { liberty::parse("library (x) {\n cell (a) {\n", "open.lib"); }), "");
}

TEST(KitHeader, ReadsTheKitTypicalHeader) {
  auto header = liberty::read_header(kit_liberty());
  EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(header.load_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.thresholds.input_rise, 50);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_fall, 20);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_upper_rise, 80);
  EXPECT_DOUBLE_EQ(header.slew_derate, 1);
  auto slews = header.delay_slews();
  ASSERT_EQ(slews.size(), 7u);
  EXPECT_NEAR(slews.back(), 2.5074e-9, 1e-15);
  EXPECT_NEAR(header.delay_loads().back(), 0.3e-12, 1e-18);
  EXPECT_EQ(header.constraint_template().indices[0].size(), 4u);
}

TEST(KitHeader, GarbledHeaderIsAClearError) {
  auto text = message_of([] { liberty::read_header(cases() / "garbled_header.lib"); });
  EXPECT_NE(text.find("time_unit"), std::string::npos) << text;
  text = message_of([] { liberty::read_header(cases() / "header_bad_threshold.lib"); });
  EXPECT_NE(text.find("threshold"), std::string::npos) << text;
}

TEST(KitHeader, MissingFileIsAClearError) {
  auto text = message_of([] { liberty::read_header(cases() / "no_such_header.lib"); });
  EXPECT_NE(text.find("missing file"), std::string::npos) << text;
  EXPECT_NE(text.find("no_such_header.lib"), std::string::npos) << text;
}

TEST(KitHeader, UnknownKitIsAClearError) {
  auto text = message_of([] { spice::Kit::open("nokit"); });
  EXPECT_NE(text.find("unknown kit nokit"), std::string::npos) << text;
}

TEST(LibertyWriter, WritesWhatTheParserReadsBack) {
  auto header = liberty::read_header(kit_liberty());
  liberty::LibraryModel library;
  library.name = "unit";
  library.conditions = {"tt", 1, 1.2, 25};
  liberty::CellModel cell;
  cell.name = "c";
  cell.area = 3;
  cell.state = {"ff", {"IQ", "IQN"}, {{"clocked_on", "CLK"}, {"next_state", "D"}}, {}, {}};
  liberty::PinModel clock;
  clock.name = "CLK";
  clock.direction = "input";
  clock.clock = true;
  clock.rise_capacitance = 2e-15;
  clock.fall_capacitance = 3e-15;
  liberty::PinModel output;
  output.name = "Q";
  output.direction = "output";
  output.function = "IQ";
  liberty::TimingGroup group;
  group.related_pin = "CLK";
  group.timing_type = "rising_edge";
  group.timing_sense = "non_unate";
  liberty::Table table;
  table.index1 = {1e-11, 1e-10, 1e-9};
  table.index2 = {1e-15, 1e-14};
  table.values.resize(3, 2);
  table.values << 1e-10, 2e-10, 3e-10, 4e-10, 5e-10, 6e-10;
  group.cell_rise = table;
  output.timing.push_back(group);
  cell.pins = {clock, output};
  library.cells.push_back(cell);

  auto parsed = liberty::parse(liberty::write_library(library, header), "written");
  auto written = parsed.find("cell", "c");
  ASSERT_NE(written, nullptr);
  auto pin = written->find("pin", "CLK");
  ASSERT_NE(pin, nullptr);
  EXPECT_DOUBLE_EQ(pin->number("rise_capacitance"), 0.002);
  EXPECT_DOUBLE_EQ(pin->number("capacitance"), 0.003);
  // OpenSTA 3.1 takes a range's maximum in place of rise_capacitance in its late analysis
  EXPECT_EQ(pin->attribute("rise_capacitance_range"), nullptr);
  EXPECT_EQ(pin->attribute("fall_capacitance_range"), nullptr);
  auto timing = written->find("pin", "Q")->all("timing");
  ASSERT_EQ(timing.size(), 1u);
  auto rise = timing[0]->all("cell_rise");
  ASSERT_EQ(rise.size(), 1u);
  auto values = rise[0]->attribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->values[2], "0.5, 0.6");
  EXPECT_EQ(rise[0]->attribute("index_1")->values[0], "0.01, 0.1, 1");
}

namespace {

liberty::LibraryModel unit_library(const std::vector<liberty::PinModel>& pins) {
  liberty::LibraryModel library;
  library.name = "unit";
  library.conditions = {"tt", 1, 1.2, 25};
  liberty::CellModel cell;
  cell.name = "c";
  cell.state = {"ff", {"IQ", "IQN"}, {{"clocked_on", "CLK"}, {"next_state", "D"}}, {}, {}};
  cell.pins = pins;
  library.cells.push_back(cell);
  return library;
}

liberty::PinModel input(const std::string& name) {
  liberty::PinModel pin;
  pin.name = name;
  pin.direction = "input";
  pin.rise_capacitance = pin.fall_capacitance = 1e-15;
  return pin;
}

}  // namespace

// Constraint tables take a slew on both axes, so both indices are in time units; a one-axis min_pulse_width table has
// index_1 only; the kit's template name is used where the index is the kit's own
TEST(LibertyWriter, WritesConstraintAndPulseTables) {
  auto header = liberty::read_header(kit_liberty());
  auto data = input("D");
  liberty::TimingGroup setup;
  setup.related_pin = "CLK";
  setup.timing_type = "setup_rising";
  liberty::Table own;
  own.index1 = {2e-11, 3e-10};
  own.index2 = {2e-11, 1e-10, 4e-10};
  own.values.resize(2, 3);
  own.values << 1e-11, -2e-11, 3e-11, 4e-11, 5e-11, 6e-11;
  setup.rise_constraint = own;
  auto kit_index = header.constraint_slews(0);
  liberty::Table kit = own;
  kit.index1 = kit_index;
  kit.index2 = header.constraint_slews(1);
  kit.values = Eigen::MatrixXd::Constant(4, 4, 5e-11);
  setup.fall_constraint = kit;
  data.timing.push_back(setup);
  auto clock = input("CLK");
  clock.clock = true;
  liberty::TimingGroup pulse;
  pulse.related_pin = "CLK";
  pulse.timing_type = "min_pulse_width";
  liberty::Table width;
  width.index1 = {2e-11, 5e-10, 1.3e-9};
  width.index2 = {0};
  width.values.resize(3, 1);
  width.values << 1.4e-10, 8.5e-10, 2.1e-9;
  pulse.rise_constraint = width;
  clock.timing.push_back(pulse);

  auto text = liberty::write_library(unit_library({clock, data}), header);
  auto parsed = liberty::parse(text, "written");
  auto written = parsed.find("cell", "c");
  ASSERT_NE(written, nullptr);
  auto groups = written->find("pin", "D")->all("timing");
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0]->attribute("timing_sense"), nullptr);
  auto rise = groups[0]->all("rise_constraint");
  ASSERT_EQ(rise.size(), 1u);
  EXPECT_EQ(rise[0]->names[0], "overdrive_constraint_2x3");
  EXPECT_EQ(rise[0]->attribute("index_2")->values[0], "0.02, 0.1, 0.4");
  EXPECT_EQ(rise[0]->attribute("values")->values[0], "0.01, -0.02, 0.03");
  EXPECT_EQ(groups[0]->all("fall_constraint")[0]->names[0], header.constraint_template().name);
  auto own_template = parsed.find("lu_table_template", "overdrive_constraint_2x3");
  ASSERT_NE(own_template, nullptr);
  EXPECT_EQ(own_template->text("variable_2"), "related_pin_transition");

  auto widths = written->find("pin", "CLK")->all("timing")[0]->all("rise_constraint");
  ASSERT_EQ(widths.size(), 1u);
  EXPECT_EQ(widths[0]->names[0], "overdrive_mpw_3");
  EXPECT_EQ(widths[0]->attribute("index_2"), nullptr);
  EXPECT_EQ(widths[0]->attribute("values")->values[0], "0.14, 0.85, 2.1");
  auto mpw = parsed.find("lu_table_template", "overdrive_mpw_3");
  ASSERT_NE(mpw, nullptr);
  EXPECT_EQ(mpw->attribute("variable_2"), nullptr);
}

// The groups a partial rebuild keeps come back in seconds, exactly as written
TEST(LibertyWriter, ConstraintGroupsReadBack) {
  auto header = liberty::read_header(kit_liberty());
  auto data = input("D");
  liberty::TimingGroup hold;
  hold.related_pin = "CLK";
  hold.timing_type = "hold_rising";
  hold.when = "RESET_B";
  liberty::Table table;
  table.index1 = {2e-11, 3e-10};
  table.index2 = {2e-11, 1e-10, 4e-10};
  table.values.resize(2, 3);
  table.values << -1e-11, 2e-11, 3e-11, 4e-11, 5e-11, 6e-11;
  hold.fall_constraint = table;
  data.timing.push_back(hold);
  liberty::TimingGroup pulse;
  pulse.related_pin = "D";
  pulse.timing_type = "min_pulse_width";
  liberty::Table width;
  width.index1 = {2e-11, 5e-10, 1.3e-9};
  width.index2 = {0};
  width.values.resize(3, 1);
  width.values << 1.4e-10, 8.5e-10, 2.1e-9;
  pulse.rise_constraint = width;
  data.timing.push_back(pulse);

  auto parsed = liberty::parse(liberty::write_library(unit_library({data}), header), "written");
  auto groups = liberty::constraint_groups(*parsed.find("cell", "c")->find("pin", "D"), header.time_unit);
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_EQ(groups[0].timing_type, "hold_rising");
  EXPECT_EQ(groups[0].when, "RESET_B");
  EXPECT_FALSE(groups[0].rise_constraint.has_value());
  ASSERT_TRUE(groups[0].fall_constraint.has_value());
  EXPECT_NEAR(groups[0].fall_constraint->values(1, 2), 6e-11, 1e-18);
  EXPECT_NEAR(groups[0].fall_constraint->index2[2], 4e-10, 1e-18);
  ASSERT_TRUE(groups[1].rise_constraint.has_value());
  EXPECT_NEAR(groups[1].rise_constraint->values(2, 0), 2.1e-9, 1e-18);
  EXPECT_EQ(groups[1].rise_constraint->values.cols(), 1);

  // values that do not fit their index are refused
  auto garbled = liberty::parse(
      "library (x) { cell (c) { pin (D) { timing () { related_pin : \"CLK\"; timing_type : setup_rising; "
      "rise_constraint (t) { index_1 (\"0.1, 0.2\"); index_2 (\"0.1, 0.2\"); values (\"1, 2\"); } } } } }",
      "garbled");
  EXPECT_THROW(liberty::constraint_groups(*garbled.find("cell", "c")->find("pin", "D"), 1e-9), Error);
}

TEST(LibertyWriter, InputWithoutCapacitanceFails) {
  auto header = liberty::read_header(kit_liberty());
  liberty::LibraryModel library;
  library.name = "unit";
  library.conditions = {"tt", 1, 1.2, 25};
  liberty::CellModel cell;
  cell.name = "c";
  cell.state = {"latch", {"IQ", "IQN"}, {{"enable", "G"}, {"data_in", "D"}}, {}, {}};
  liberty::PinModel pin;
  pin.name = "D";
  pin.direction = "input";
  cell.pins = {pin};
  library.cells = {cell};
  EXPECT_THROW(liberty::write_library(library, header), Error);
}

TEST(LibertyMerge, MergesCellsAndRefusesDifferentHeaders) {
  auto folder = fs::temp_directory_path() / ("overdrive_merge_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  auto write = [&](const std::string& name, const std::string& text) {
    std::ofstream(folder / name) << text;
    return folder / name;
  };
  auto a = write("a.lib", "library (a) {\n time_unit : \"1ns\";\n cell (x) { area : 1; }\n}\n");
  auto b = write("b.lib", "library (b) {\n time_unit : \"1ns\";\n cell (y) { area : 2; }\n}\n");
  auto c = write("c.lib", "library (c) {\n time_unit : \"1ps\";\n cell (z) { area : 2; }\n}\n");
  auto merged = liberty::parse(liberty::merge_libraries({a, b}, "both"), "merged");
  EXPECT_EQ(merged.names[0], "both");
  EXPECT_EQ(merged.all("cell").size(), 2u);
  EXPECT_EQ(merged.text("time_unit"), "1ns");
  EXPECT_THROW(liberty::merge_libraries({a, c}, "mixed"), Error);
  EXPECT_THROW(liberty::merge_libraries({a, a}, "twice"), Error);
  fs::remove_all(folder);
}
