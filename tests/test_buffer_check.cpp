#include <cmath>
#include <iostream>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/buffer_check.h"
#include "characterise/cell.h"
#include "characterise/characterise.h"
#include "characterise/corner.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "core/toml_util.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "spice/simulator.h"
#include "spice_support.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::characterise;
using namespace test_support;

namespace {

constexpr const char* corner_name = "tt_1p20V_25C";
using Setting = test_support::Bench;

// rise_capacitance or fall_capacitance of the committed library, in farads
double written_capacitance(const std::string& cell, const std::string& pin, bool rising) {
  auto path = root() / "lib" / corner_name / (cell + ".lib");
  auto library = liberty::read(path);
  auto* group = library.find("cell", cell);
  if (!group) fail(path.string() + " holds no cell " + cell);
  auto* pin_group = group->find("pin", pin);
  if (!pin_group) fail(path.string() + " has no pin " + pin + " in " + cell);
  return pin_group->number(rising ? "rise_capacitance" : "fall_capacitance") * liberty::header_of(library).load_unit;
}

double slow_ramp_capacitance(const std::string& cell, const std::string& pin, bool rising) {
  auto path = root() / "tests/cases/pin_capacitance_slow_ramp.toml";
  auto table = read_toml(path);
  auto& cell_table = get_table(table, cell, path.string());
  auto& values = get_table(cell_table, pin, path.string() + " " + cell);
  return get_number(values, rising ? "rise_ff" : "fall_ff", path.string() + " " + cell + "." + pin) * 1e-15;
}

std::string report(const BufferCheck& check, const std::string& label) {
  std::ostringstream text;
  text << check.cell << " " << check.pin << (check.rising ? " rise" : " fall") << " at " << corner_name
       << ": input ramp " << picoseconds(check.input_ramp) << " (slew " << picoseconds(check.input_slew) << ") after "
       << check.runs << " runs, pin slew " << picoseconds(check.pin_slew) << " (stated "
       << picoseconds(check.stated_slew) << "), delay into the pin " << picoseconds(check.pin_delay) << "\n";
  for (auto& capacitor : check.capacitors)
    text << "  " << label << " " << femtofarads(capacitor.farads) << ": delay " << picoseconds(capacitor.delay)
         << ", slew " << picoseconds(capacitor.slew) << ", " << (capacitor.difference_pct >= 0 ? "+" : "")
         << format_number(capacitor.difference_pct, 3) << " %" << (capacitor.pass ? "" : " (outside the bound)") << "\n";
  return text.str();
}

struct PinEdge {
  const char* cell;
  const char* pin;
  bool rising;
};

void PrintTo(const PinEdge& edge, std::ostream* out) {
  *out << edge.cell << " " << edge.pin << (edge.rising ? " rise" : " fall");
}

std::string edge_name(const testing::TestParamInfo<PinEdge>& info) {
  return std::string(info.param.cell).substr(7) + "_" + info.param.pin + (info.param.rising ? "_rise" : "_fall");
}

class BufferCheckEdge : public testing::TestWithParam<PinEdge> {};

}  // namespace

// One search of the input ramp serves both capacitors: the written value must pass and the old slow-ramp value must
// miss, so the check is shown to fail
TEST_P(BufferCheckEdge, WrittenValuePassesAndSlowRampValueMisses) {
  auto& edge = GetParam();
  Setting setting(edge.cell);
  auto folder = fresh("buffer_check_" + edge_name({edge, 0}));
  spice::Simulator simulator(setting.kit, folder, 1, setting.limits.max_points);
  double written = written_capacitance(edge.cell, edge.pin, edge.rising);
  double slow = slow_ramp_capacitance(edge.cell, edge.pin, edge.rising);
  auto check = check_buffer(simulator, setting.context, setting.axis, edge.pin, edge.rising, setting.corner.pin_slew,
                            {written, slow});
  std::cout << report(check, "written, then slow ramp");
  ASSERT_EQ(check.capacitors.size(), 2u);
  EXPECT_NEAR(check.pin_slew, check.stated_slew, 0.01 * check.stated_slew);
  EXPECT_TRUE(check.capacitors[0].pass)
      << "the written value is " << format_number(check.capacitors[0].difference_pct, 3) << " % off the real pin";
  EXPECT_FALSE(check.capacitors[1].pass)
      << "the slow-ramp value is only " << format_number(check.capacitors[1].difference_pct, 3) << " % off the real pin";
}

INSTANTIATE_TEST_SUITE_P(BufferCheck, BufferCheckEdge,
                         testing::Values(PinEdge{"sg13g2_dfrbp_2", "CLK", true}, PinEdge{"sg13g2_dfrbp_2", "CLK", false},
                                         PinEdge{"sg13g2_dlhq_1", "D", true}, PinEdge{"sg13g2_dlhq_1", "D", false}),
                         edge_name);

TEST(BufferCheck, DelayDifferenceAgainstTheRealPin) {
  // just inside and just past 3 percent, both ways
  BufferLimits limits;
  EXPECT_LE(std::abs(delay_difference_pct(102.99e-12, 100e-12)), limits.delay_pct);
  EXPECT_GT(std::abs(delay_difference_pct(103.01e-12, 100e-12)), limits.delay_pct);
  EXPECT_LE(std::abs(delay_difference_pct(97.01e-12, 100e-12)), limits.delay_pct);
  EXPECT_GT(std::abs(delay_difference_pct(96.99e-12, 100e-12)), limits.delay_pct);
  EXPECT_NEAR(delay_difference_pct(110e-12, 100e-12), 10, 1e-9);
  EXPECT_THROW(delay_difference_pct(100e-12, 0), Error);
  EXPECT_THROW(delay_difference_pct(std::nan(""), 100e-12), Error);
}

namespace {

// The error of a check on a pin of sg13g2_dfrbp_2 that must fail, and the runs it took
std::pair<std::string, long> failed_check(const std::string& folder_name, const std::string& pin, double stated_slew) {
  Setting setting("sg13g2_dfrbp_2");
  spice::Simulator simulator(setting.kit, fresh(folder_name), 1, setting.limits.max_points);
  auto text = message_of([&] { check_buffer(simulator, setting.context, setting.axis, pin, true, stated_slew, {3e-15}); });
  std::cout << pin << " at " << picoseconds(stated_slew) << ": " << text << "\n";
  return {text, simulator.simulated()};
}

}  // namespace

TEST(BufferCheck, UnreachableSlewFails) {
  auto [text, runs] = failed_check("buffer_check_reach", "CLK", 2e-12);
  EXPECT_NE(text.find("out of reach"), std::string::npos) << text;
  EXPECT_EQ(runs, 1);
}

TEST(BufferCheck, UnknownPinFails) {
  auto [text, runs] = failed_check("buffer_check_pin", "GATE", 40e-12);
  EXPECT_NE(text.find("has no input pin GATE"), std::string::npos) << text;
  EXPECT_EQ(runs, 0);
}
