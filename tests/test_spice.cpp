#include <array>
#include <iostream>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>

#include <gtest/gtest.h>

#include "characterise/cell.h"
#include "characterise/characterise.h"
#include "characterise/corner.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "liberty/header.h"
#include "spice/pool.h"
#include "spice/simulator.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::characterise;

namespace {

fs::path root() { return fs::path(PROJECT_ROOT); }

fs::path fresh(const std::string& name) {
  auto path = root() / "build/tests" / name;
  fs::remove_all(path);
  fs::create_directories(path);
  return path;
}

nlohmann::json point(const std::map<std::string, double>& params, double stop, double max_step, long max_points,
                     std::vector<std::string> nodes, std::vector<double> levels, double window = 0) {
  return {{"params", params},
          {"tran", {{"step", max_step / 10}, {"stop", stop}, {"max_step", max_step}}},
          {"observe", {{"window_start", window}, {"nodes", nodes}, {"supplies", {"vdd_supply"}}, {"levels", levels}}},
          {"max_points", max_points}};
}

// Runs a hand-written deck in the ngspice program and returns one .meas value
double direct_measure(const fs::path& deck, const std::string& name, const fs::path& folder) {
  auto kit = spice::Kit::open("ihp-sg13g2");
  fs::copy_file(kit.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);
  auto command = "cd '" + folder.string() + "' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b '" + deck.string() + "' 2>&1";
  std::string output;
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe) fail("cannot run ngspice");
  std::array<char, 4096> buffer;
  while (std::fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  if (::pclose(pipe) != 0) fail("ngspice failed on " + deck.string() + ":\n" + output);
  std::smatch match;
  std::regex pattern("\\n" + name + "\\s*=\\s*([-+0-9.eE]+)");
  if (!std::regex_search(output, match, pattern)) fail("ngspice printed no " + name + ":\n" + output);
  return std::stod(match[1].str());
}

struct Bench {
  spice::Kit kit = spice::Kit::open("ihp-sg13g2");
  Corners corners = read_corners(root() / "grids/corners.toml");
  Corner corner = corners.find("tt_1p20V_25C");
  liberty::KitHeader header = liberty::read_header(kit.liberty(corners.header_liberty));
  Limits limits = read_limits(root() / "grids/limits.toml");
  CellDescription cell = read_cell(root() / "cells/sg13g2_dfrbp_2.toml");
  std::vector<std::string> ports = subckt_ports(kit.cell_netlist, cell.name);
  DeckContext context{&cell, ports, &corner, &header, &limits, root() / "decks"};
  // a fixed time axis near the one the probe finds for this cell
  TimeAxis axis{200e-12, 2e-9 / 1e-12, 31e-12};
};

}  // namespace

TEST(Session, DeckWithAnErrorFailsWithNgspiceText) {
  auto folder = fresh("error_deck");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"));
  std::string bad = "* bad deck\n.lib cornerMOSlv.lib mos_tt\nvdd_supply a 0 1.2\nxm a a 0 0 sg13g2_nosuchdevice w=1u l=1u\n.end\n";
  std::string good = "* good deck\nvdd_supply a 0 1.2\nr1 a 0 1k\n.end\n";
  auto replies = pool.run({{{"deck", bad}, {"points", {point({}, 1e-9, 1e-10, 1000, {"a"}, {0.6})}}},
                           {{"deck", good}, {"points", {point({}, 1e-9, 1e-10, 1000, {"a"}, {0.6})}}}});
  auto& failed = replies[0]["results"][0];
  EXPECT_FALSE(failed["ok"].get<bool>());
  auto text = failed["error"].get<std::string>();
  EXPECT_NE(text.find("Error"), std::string::npos) << text;
  EXPECT_NE(text.find("sg13g2_nosuchdevice"), std::string::npos) << text;
  // the next deck is not mistaken for the failed one
  EXPECT_TRUE(replies[1]["results"][0]["ok"].get<bool>()) << replies[1].dump();
}

TEST(Session, UnrecoverableDeckRestartsTheWorker) {
  auto folder = fresh("exit_deck");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"));
  std::string bad = "* bad parameter\nvdd_supply a 0 1\nr1 a 0 {undefined_parameter}\n.end\n";
  std::string good = "* good deck\nvdd_supply a 0 1.2\nr1 a 0 1k\n.end\n";
  auto replies = pool.run({{{"deck", bad}, {"points", {point({}, 1e-9, 1e-10, 1000, {"a"}, {0.6})}}},
                           {{"deck", good}, {"points", {point({}, 1e-9, 1e-10, 1000, {"a"}, {0.6})}}}});
  EXPECT_FALSE(replies[0]["results"][0]["ok"].get<bool>());
  EXPECT_TRUE(replies[1]["results"][0]["ok"].get<bool>()) << replies[1].dump();
}

TEST(Session, TemperatureHoldsAcrossReset) {
  auto folder = fresh("reset_temperature");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"));
  auto deck = [](int temperature) {
    return "* leakage of one off transistor\n.lib cornerMOSlv.lib mos_tt\n.temp " + std::to_string(temperature) +
           "\n.param vdd=1.2 width=1u\nvdd_supply d 0 'vdd'\nxn d 0 0 0 sg13_lv_nmos w='width' l=0.13u ng=1\n.end\n";
  };
  auto leak = point({{"width", 1e-6}}, 1e-9, 1e-10, 10000, {"d"}, {0.6});
  auto replies = pool.run({{{"deck", deck(125)}, {"points", {leak, leak}}}, {{"deck", deck(-40)}, {"points", {leak}}}});
  double first = replies[0]["results"][0]["observations"]["charge"]["vdd_supply"].get<double>();
  double second = replies[0]["results"][1]["observations"]["charge"]["vdd_supply"].get<double>();
  double cold = replies[1]["results"][0]["observations"]["charge"]["vdd_supply"].get<double>();
  ASSERT_GT(first, 0);
  EXPECT_NEAR(second / first, 1.0, 1e-6);
  // a reset that fell back to another temperature would move the leakage by orders of magnitude
  EXPECT_GT(first / cold, 20.0);
}

TEST(Session, TransientStopsAtItsPointLimit) {
  auto folder = fresh("point_limit");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"));
  std::string deck = "* rc\nvdd_supply a 0 pwl(0 0 1n 0 1.1n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n";
  auto replies = pool.run({{{"deck", deck}, {"points", {point({}, 10e-9, 5e-11, 100000, {"b"}, {0.5})}}}});
  ASSERT_TRUE(replies[0]["results"][0]["ok"].get<bool>());
  long needed = replies[0]["results"][0]["observations"]["points"].get<long>();
  ASSERT_GT(needed, 50);
  replies = pool.run({{{"deck", deck}, {"points", {point({}, 10e-9, 5e-11, needed, {"b"}, {0.5}),
                                                  point({}, 10e-9, 5e-11, needed - 1, {"b"}, {0.5})}}}});
  EXPECT_TRUE(replies[0]["results"][0]["ok"].get<bool>());
  EXPECT_FALSE(replies[0]["results"][1]["ok"].get<bool>());
  EXPECT_NE(replies[0]["results"][1]["error"].get<std::string>().find("accepted time points"), std::string::npos);
}

TEST(Characterise, ClockToQAgainstADirectDeck) {
  auto folder = fresh("clock_to_q");
  Bench bench;
  auto& sequence = bench.cell.arcs[0].sequences[0];
  ASSERT_TRUE(sequence.expect.at("Q"));
  double slew = 0.174e-9, load = 0.039e-12;
  auto timing = bench_timing(sequence, bench.axis, bench.limits, bench.header.delay_loads().back());
  spice::Simulator simulator(bench.kit, folder, 1, bench.limits.max_points);
  spice::Batch batch;
  batch.deck = delay_deck(bench.context, sequence, timing, bench.axis, 1e-10, load);
  batch.points.push_back(delay_point(bench.context, sequence, timing, bench.axis, slew, load));
  auto outcome = simulator.run(batch).front();
  ASSERT_TRUE(outcome.ok) << outcome.error;
  measure::Levels levels{bench.corner.vdd, bench.header.thresholds};
  auto values = sequence_quantities(outcome.observations, sequence, levels, bench.header.slew_derate);
  double direct = direct_measure(root() / "tests/cases/direct_clk_to_q.sp", "clk_to_q", folder);
  std::cout << "CLK to Q rise: product " << values[0] * 1e12 << " ps, direct deck " << direct * 1e12 << " ps\n";
  EXPECT_NEAR(values[0] / direct, 1.0, 0.01) << "product " << values[0] << " s, direct deck " << direct << " s";
}

TEST(Characterise, PinCapacitanceAgainstIntegratedCharge) {
  auto folder = fresh("pin_charge");
  Bench bench;
  const CapacitanceBench* pin = nullptr;
  for (auto& item : bench.cell.capacitance)
    if (item.pin == "D") pin = &item;
  ASSERT_NE(pin, nullptr);
  auto setup = capacitance_setup(bench.context, pin->rise, bench.axis);
  spice::Simulator simulator(bench.kit, folder, 1, bench.limits.max_points);
  spice::Batch batch;
  batch.deck = capacitance_deck(bench.context, *pin, true, setup, bench.axis);
  batch.points.push_back(capacitance_point(bench.context, *pin, setup, bench.axis));
  auto outcome = simulator.run(batch).front();
  ASSERT_TRUE(outcome.ok) << outcome.error;
  measure::Levels levels{bench.corner.vdd, bench.header.thresholds};
  double ramp = capacitance_of(outcome.observations, "d", true, setup.current, levels);
  double charge = direct_measure(root() / "tests/cases/direct_pin_charge.sp", "cap_d", folder);
  std::cout << "D rise capacitance: constant current " << ramp * 1e15 << " fF, integrated charge " << charge * 1e15 << " fF\n";
  EXPECT_NEAR(ramp / charge, 1.0, 0.10) << "constant current " << ramp << " F, integrated charge " << charge << " F";
}
