#include <filesystem>
#include <fstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "characterise/cell.h"
#include "characterise/corner.h"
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
  ASSERT_EQ(flop.arcs.size(), 1u);
  EXPECT_EQ(flop.arcs[0].sequences[1].timed_pin(), "CLK");
  EXPECT_TRUE(flop.arcs[0].sequences[1].timed_rising());
  EXPECT_FALSE(flop.arcs[0].sequences[1].expect.at("Q"));
  auto latch = read_cell(root() / "cells/sg13g2_dlhq_1.toml");
  EXPECT_EQ(latch.group.attributes.at("enable"), "GATE");
  EXPECT_EQ(latch.capacitance.size(), 2u);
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

TEST(Corners, EveryCornerAndAnUnknownOne) {
  auto corners = read_corners(root() / "grids/corners.toml");
  EXPECT_EQ(corners.corners.size(), 6u);
  EXPECT_EQ(corners.find("tt_0p60V_m40C").temperature, -40);
  EXPECT_EQ(corners.find("ss_1p08V_125C").section, "mos_ss");
  EXPECT_THROW(corners.find("tt_9p99V_25C"), Error);
  auto limits = read_limits(root() / "grids/limits.toml");
  EXPECT_GT(limits.max_points, 0);
}
