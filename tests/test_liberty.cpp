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
  cell.state = {"ff", {"IQ", "IQN"}, {{"clocked_on", "CLK"}, {"next_state", "D"}}};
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
  auto timing = written->find("pin", "Q")->all("timing");
  ASSERT_EQ(timing.size(), 1u);
  auto rise = timing[0]->all("cell_rise");
  ASSERT_EQ(rise.size(), 1u);
  auto values = rise[0]->attribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->values[2], "0.5, 0.6");
  EXPECT_EQ(rise[0]->attribute("index_1")->values[0], "0.01, 0.1, 1");
}

TEST(LibertyWriter, InputWithoutCapacitanceFails) {
  auto header = liberty::read_header(kit_liberty());
  liberty::LibraryModel library;
  library.name = "unit";
  library.conditions = {"tt", 1, 1.2, 25};
  liberty::CellModel cell;
  cell.name = "c";
  cell.state = {"latch", {"IQ", "IQN"}, {{"enable", "G"}, {"data_in", "D"}}};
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
