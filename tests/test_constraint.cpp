#include <algorithm>
#include <cmath>
#include <deque>
#include <memory>
#include <optional>
#include <random>
#include <functional>
#include <limits>
#include <map>
#include <set>

#include <gtest/gtest.h>

#include "characterise/constraint_table.h"
#include "characterise/search.h"
#include "core/error.h"
#include "measure/constraint.h"
#include "support.h"

using namespace overdrive;
using namespace overdrive::characterise;
using measure::Expect;
using measure::Rule;

namespace {

constexpr double ps = 1e-12;
constexpr double vdd = 1.2;

measure::Levels levels() {
  liberty::Thresholds pct{50, 50, 50, 50, 20, 20, 80, 80};
  return {vdd, pct};
}

using Waveform = std::vector<std::pair<double, double>>;  // (time, volts), piecewise linear

// Feeds the recorder one point a picosecond, so crossings come out as a real run would give them
measure::Observations record(const std::map<std::string, Waveform>& nodes, double stop = 2000 * ps) {
  measure::ObserveRequest request;
  request.window_start = 100 * ps;
  for (auto& [name, wave] : nodes) request.nodes.push_back(name);
  request.supplies = {"vdd_supply"};
  request.levels = levels().all();
  measure::Recorder recorder(request);
  auto value = [](const Waveform& wave, double t) {
    if (t <= wave.front().first) return wave.front().second;
    for (size_t k = 1; k < wave.size(); ++k)
      if (t <= wave[k].first)
        return wave[k - 1].second + (wave[k].second - wave[k - 1].second) * (t - wave[k - 1].first) / (wave[k].first - wave[k - 1].first);
    return wave.back().second;
  };
  for (double t = 0; t <= stop + ps / 2; t += ps) {
    std::vector<double> values;
    for (auto& [name, wave] : nodes) values.push_back(value(wave, t));
    recorder.add(t, values, {0.0});
  }
  return recorder.finish();
}

// A clock edge crossing 50 percent at 500 ps, and Q moving from one rail to the other after 'delay'
Waveform clock_edge() { return {{0, 0}, {490 * ps, 0}, {510 * ps, vdd}}; }
Waveform edge(double at, bool rising) {
  double from = rising ? 0 : vdd, to = rising ? vdd : 0;
  return {{0, from}, {at - 10 * ps, from}, {at + 10 * ps, to}};
}

measure::RuleBench bench(Rule rule, Expect expect, const std::string& from = "clk") {
  measure::RuleBench out;
  out.rule = rule;
  out.from_node = from;
  out.from_rising = true;
  out.outputs = {{"q", expect}};
  return out;
}

measure::Verdict judge(Rule rule, Expect expect, const std::map<std::string, Waveform>& nodes, double reference = 100 * ps,
                       const std::string& from = "clk") {
  std::vector<measure::Reference> references;
  if (!measure::stays(rule)) references.assign(1, {reference, 0});
  return measure::judge(record(nodes), bench(rule, expect, from), levels(), references, {1.10, 0.10});
}

}  // namespace

// Pass rules on recorded observations (Design review DR-1)

TEST(PassRule, FlopSetupPushoutJustInsideAndJustOutside) {
  EXPECT_TRUE(judge(Rule::flop_setup, Expect::rise, {{"clk", clock_edge()}, {"q", edge(609 * ps, true)}}).pass);
  auto late = judge(Rule::flop_setup, Expect::rise, {{"clk", clock_edge()}, {"q", edge(611 * ps, true)}});
  EXPECT_FALSE(late.pass);
  EXPECT_NE(late.reason.find("more than 1.1 times"), std::string::npos) << late.reason;
  EXPECT_NEAR(late.delays.at(0), 111 * ps, 0.5 * ps);
}

TEST(PassRule, FlopSetupWithoutAnOutputEdgeFails) {
  auto verdict = judge(Rule::flop_setup, Expect::rise, {{"clk", clock_edge()}, {"q", {{0, 0}}}});
  EXPECT_FALSE(verdict.pass);
  EXPECT_TRUE(std::isnan(verdict.delays.at(0)));
}

TEST(PassRule, FlopSetupThatEndsHalfWayFails) {
  Waveform stuck = {{0, 0}, {590 * ps, 0}, {620 * ps, 0.7}};
  EXPECT_FALSE(judge(Rule::flop_setup, Expect::rise, {{"clk", clock_edge()}, {"q", stuck}}).pass);
}

TEST(PassRule, FlopHoldThatTurnsBackFails) {
  EXPECT_TRUE(judge(Rule::flop_hold, Expect::fall, {{"clk", clock_edge()}, {"q", edge(605 * ps, false)}}).pass);
  EXPECT_FALSE(judge(Rule::flop_hold, Expect::fall, {{"clk", clock_edge()}, {"q", edge(611 * ps, false)}}).pass);
  // falls in time, then the new data pushes it up past 10 percent of VDD and back
  Waveform bounce = {{0, vdd}, {595 * ps, vdd}, {615 * ps, 0}, {700 * ps, 0}, {750 * ps, 0.13}, {800 * ps, 0}};
  auto verdict = judge(Rule::flop_hold, Expect::fall, {{"clk", clock_edge()}, {"q", bounce}});
  EXPECT_FALSE(verdict.pass);
  EXPECT_NE(verdict.reason.find("turned back"), std::string::npos) << verdict.reason;
  Waveform small = {{0, vdd}, {595 * ps, vdd}, {615 * ps, 0}, {700 * ps, 0}, {750 * ps, 0.11}, {800 * ps, 0}};
  EXPECT_TRUE(judge(Rule::flop_hold, Expect::fall, {{"clk", clock_edge()}, {"q", small}}).pass);
}

TEST(PassRule, FlopRemovalNeedsNoEdge) {
  EXPECT_TRUE(judge(Rule::flop_removal, Expect::low, {{"clk", clock_edge()}, {"q", {{0, 0}}}}).pass);
  Waveform glitch = {{0, 0}, {600 * ps, 0}, {650 * ps, 0.11}, {700 * ps, 0}};
  EXPECT_TRUE(judge(Rule::flop_removal, Expect::low, {{"clk", clock_edge()}, {"q", glitch}}).pass);
  glitch[2].second = 0.13;
  EXPECT_FALSE(judge(Rule::flop_removal, Expect::low, {{"clk", clock_edge()}, {"q", glitch}}).pass);
  EXPECT_FALSE(judge(Rule::flop_removal, Expect::low, {{"clk", clock_edge()}, {"q", edge(600 * ps, true)}}).pass);
}

TEST(PassRule, LatchSetupMeasuresFromTheDataEdge) {
  // D crosses at 500 ps; the closing edge is not what the delay is measured from
  auto data = clock_edge();
  EXPECT_TRUE(judge(Rule::latch_setup, Expect::rise, {{"d", data}, {"q", edge(609 * ps, true)}}, 100 * ps, "d").pass);
  EXPECT_FALSE(judge(Rule::latch_setup, Expect::rise, {{"d", data}, {"q", edge(611 * ps, true)}}, 100 * ps, "d").pass);
  EXPECT_FALSE(judge(Rule::latch_setup, Expect::rise, {{"d", data}, {"q", {{0, 0}}}}, 100 * ps, "d").pass);
}

TEST(PassRule, LatchHoldStaysWithinTheGlitchBound) {
  Waveform dip = {{0, vdd}, {600 * ps, vdd}, {650 * ps, 1.09}, {700 * ps, vdd}};
  EXPECT_TRUE(judge(Rule::latch_hold, Expect::high, {{"gate", clock_edge()}, {"q", dip}}, 0, "gate").pass);
  dip[2].second = 1.07;
  EXPECT_FALSE(judge(Rule::latch_hold, Expect::high, {{"gate", clock_edge()}, {"q", dip}}, 0, "gate").pass);
}

TEST(PassRule, PulseMeasuresFromItsNamedEdge) {
  // a low pulse: falls at 300 ps, rises at 500 ps, and Q follows the rising edge
  Waveform pulse = {{0, vdd}, {290 * ps, vdd}, {310 * ps, 0}, {490 * ps, 0}, {510 * ps, vdd}};
  EXPECT_TRUE(judge(Rule::pulse, Expect::rise, {{"clk", pulse}, {"q", edge(609 * ps, true)}}).pass);
  EXPECT_FALSE(judge(Rule::pulse, Expect::rise, {{"clk", pulse}, {"q", edge(611 * ps, true)}}).pass);
}

TEST(PassRule, WrongStartOrGarbledInputThrows) {
  // Q already high when the timed edges begin: the bench is broken, not the cell
  EXPECT_NE(message_of([] { judge(Rule::flop_setup, Expect::rise, {{"clk", clock_edge()}, {"q", {{0, vdd}}}}); }).find("bench did not write"),
            std::string::npos);
  EXPECT_THROW(judge(Rule::flop_removal, Expect::high, {{"clk", clock_edge()}, {"q", {{0, 0}}}}), Error);
  // no reference, or a node the run did not observe
  auto run = record({{"clk", clock_edge()}, {"q", edge(600 * ps, true)}});
  EXPECT_THROW(measure::judge(run, bench(Rule::flop_setup, Expect::rise), levels(), {}, {1.10, 0.10}), Error);
  EXPECT_THROW(measure::judge(run, bench(Rule::flop_setup, Expect::rise, "d"), levels(), {{100 * ps, 0}}, {1.10, 0.10}), Error);
  EXPECT_THROW(measure::judge(run, bench(Rule::flop_setup, Expect::rise), levels(), {{-1 * ps, 0}}, {1.10, 0.10}), Error);
}

TEST(PassRule, ReferenceWithoutAnEdgeThrows) {
  auto good = record({{"clk", clock_edge()}, {"q", edge(600 * ps, true)}});
  EXPECT_NEAR(measure::reference_delays(good, bench(Rule::flop_setup, Expect::rise), levels()).at(0).delay, 100 * ps, 0.5 * ps);
  auto flat = record({{"clk", clock_edge()}, {"q", {{0, 0}}}});
  EXPECT_THROW(measure::reference_delays(flat, bench(Rule::flop_setup, Expect::rise), levels()), Error);
}

TEST(PassRule, NamesAndSides) {
  EXPECT_EQ(measure::rule_named("latch_hold", "here"), Rule::latch_hold);
  EXPECT_NE(message_of([] { measure::rule_named("latch_sideways", "cells/x.toml"); }).find("cells/x.toml"), std::string::npos);
  EXPECT_EQ(measure::rule_named("gate_disable", "here"), Rule::gate_disable);
  EXPECT_TRUE(measure::stays(Rule::flop_removal));
  EXPECT_TRUE(measure::stays(Rule::gate_disable));
  EXPECT_FALSE(measure::stays(Rule::pulse));
  EXPECT_FALSE(measure::stays(Rule::gate_enable));
}

// Searches (R3-7)

namespace {

struct Outcome {
  double value;
  long runs;
  double width;
};

// A cell that passes at margins of 'boundary' and more
Outcome run_search(double boundary, std::optional<double> guess, SearchLimits limits = {}, double cold = 2000 * ps) {
  Search search(-cold, cold, guess, limits);
  double last_fail = -cold;
  while (auto margin = search.next()) {
    bool pass = *margin >= boundary;
    if (!pass) last_fail = std::max(last_fail, *margin);
    search.supply(*margin, pass);
  }
  double value = search.value();
  return {value, search.runs(), value - last_fail};
}

}  // namespace

TEST(Search, NearZeroEndsAtAQuarterOfTheFloor) {
  auto result = run_search(0.3 * ps, std::nullopt);
  EXPECT_GE(result.value, 0.3 * ps);
  EXPECT_LE(result.width, 0.5 * ps + 1e-18);
  EXPECT_GT(result.width, 0.25 * ps);
}

TEST(Search, LargeValueEndsAtAQuarterOfFivePercent) {
  auto result = run_search(400 * ps, std::nullopt);
  // the band at 400 ps is 20 ps, so the search may stop once 5 ps wide, but not at the 0.5 ps of the floor
  EXPECT_GE(result.value, 400 * ps);
  EXPECT_LE(result.width, 0.25 * 0.05 * result.value + 1e-18);
  EXPECT_GT(result.width, 2.5 * ps);
}

TEST(Search, NegativeValuesUseTheirMagnitude) {
  auto result = run_search(-300 * ps, std::nullopt);
  EXPECT_GE(result.value, -300 * ps);
  EXPECT_LE(result.width, 0.25 * 0.05 * 300 * ps + 1e-18);
  EXPECT_GT(result.width, 1 * ps);
}

TEST(Search, WarmStartWidensTowardAFarValue) {
  auto near = run_search(120 * ps, 118 * ps);
  auto cold = run_search(120 * ps, std::nullopt);
  EXPECT_LT(near.runs, cold.runs);
  EXPECT_GE(near.value, 120 * ps);
  // a guess 700 ps off on either side still ends at the boundary
  for (double guess : {-580 * ps, 820 * ps}) {
    auto far = run_search(120 * ps, guess);
    EXPECT_GE(far.value, 120 * ps);
    EXPECT_LE(far.value - 120 * ps, 1.5 * ps);
  }
}

TEST(Search, EveryStartEndsOnTheSameValue) {
  // a cell whose verdicts are monotonic gives one value however the search starts, so a table searched again at its
  // own index reproduces it exactly
  for (double boundary : {0.3 * ps, -17.25 * ps, 120 * ps, -300 * ps, 1234.5 * ps}) {
    double cold = run_search(boundary, std::nullopt).value;
    for (double guess : {boundary, boundary + 0.4 * ps, boundary - 3 * ps, boundary + 60 * ps, -1900 * ps, 1900 * ps}) {
      auto warm = run_search(boundary, guess);
      EXPECT_EQ(warm.value, cold) << "boundary " << boundary / ps << " ps, guess " << guess / ps << " ps";
    }
  }
}

TEST(Search, NoSignChangeFails) {
  for (double boundary : {5000 * ps, -5000 * ps}) {
    Search search(-2000 * ps, 2000 * ps, std::nullopt, {});
    while (auto margin = search.next()) search.supply(*margin, *margin >= boundary);
    EXPECT_TRUE(search.failed());
    EXPECT_NE(search.error().find("no sign change"), std::string::npos) << search.error();
    EXPECT_THROW(search.value(), Error);
  }
}

TEST(Search, HittingTheRunCountFails) {
  SearchLimits limits;
  limits.max_runs = 8;
  Search search(-2000 * ps, 2000 * ps, std::nullopt, limits);
  while (auto margin = search.next()) search.supply(*margin, *margin >= 0.3 * ps);
  EXPECT_TRUE(search.failed());
  EXPECT_EQ(search.runs(), 8);
  EXPECT_NE(search.error().find("limit of 8 runs"), std::string::npos) << search.error();
}

TEST(Search, RefusesAMarginItDidNotAskFor) {
  Search search(-2000 * ps, 2000 * ps, std::nullopt, {});
  EXPECT_THROW(search.supply(1 * ps, true), Error);
  EXPECT_THROW(Search(10 * ps, -10 * ps, std::nullopt, {}), Error);
}

TEST(Band, JustPastEachLimit) {
  Band band{5, 2 * ps};
  // 5 percent of 100 ps is 5 ps
  EXPECT_FALSE(band.misses(100 * ps, 104.99 * ps));
  EXPECT_TRUE(band.misses(100 * ps, 105.01 * ps));
  EXPECT_TRUE(band.misses(100 * ps, 94.99 * ps));
  // near zero the 2 ps floor holds
  EXPECT_FALSE(band.misses(10 * ps, 11.99 * ps));
  EXPECT_TRUE(band.misses(10 * ps, 12.01 * ps));
  EXPECT_TRUE(band.misses(-10 * ps, -12.01 * ps));
  EXPECT_TRUE(band.misses(std::nan(""), 0));
}

TEST(Band, AroundAnInterpolatedValueIsTakenAtTheDirectValue) {
  Band band{5, 2 * ps};
  // 100 ps lies within 5 percent of every value from 95.238 to 105.263 ps, and so does -100 ps of their negatives
  for (double sign : {1.0, -1.0}) {
    auto [low, high] = band.around(sign * 100 * ps);
    EXPECT_NEAR(sign > 0 ? low : -high, 100 / 1.05 * ps, 1e-6 * ps);
    EXPECT_NEAR(sign > 0 ? high : -low, 100 / 0.95 * ps, 1e-6 * ps);
    for (double end : {low, high}) {
      double outward = end < sign * 100 * ps ? -1 : 1;
      EXPECT_FALSE(band.misses(end - outward * 0.01 * ps, sign * 100 * ps));
      EXPECT_TRUE(band.misses(end + outward * 0.01 * ps, sign * 100 * ps));
    }
  }
  // near zero the floor gives the ends
  auto [low, high] = band.around(10 * ps);
  EXPECT_NEAR(low, 8 * ps, 1e-6 * ps);
  EXPECT_NEAR(high, 12 * ps, 1e-6 * ps);
  EXPECT_THROW(band.around(std::nan("")), Error);
}

// Constraint tables: probes on the index lines, and the gate (R2-1, R3-5, R3-6)

namespace {

using Truth = std::function<double(const Coordinate&)>;

// Runs a grid against a cell whose least passing margin is truth(point); counts every run
struct Driven {
  long runs = 0;
};
Driven drive(ConstraintGrid& grid, const Truth& truth) {
  Driven driven;
  while (true) {
    auto trials = grid.wanted();
    if (trials.empty()) break;
    for (auto& trial : trials) {
      ++driven.runs;
      grid.supply(trial, trial.margin >= truth(trial.point));
    }
  }
  return driven;
}

std::vector<double> axis() { return {20 * ps, 500 * ps, 1300 * ps, 2500 * ps}; }

ConstraintGrid grid(long probe_rounds = 3, long gate_rounds = 0) {
  return ConstraintGrid(axis(), axis(), [](const Coordinate&) { return std::make_pair(-3000 * ps, 3000 * ps); }, {},
                        {probe_rounds, gate_rounds});
}

// Every entry differs, and the surface is bilinear in each cell, so interpolation is exact
double plane(const Coordinate& point) { return 40 * ps + 0.12 * point.first - 0.05 * point.second + 1.6e-5 * point.first * point.second / ps; }

}  // namespace

TEST(ConstraintGrid, BilinearCellNeedsNoPointAndPassesTheGate) {
  auto table = grid();
  drive(table, [](const Coordinate& point) { return plane(point) / 1; });
  ASSERT_TRUE(table.done());
  EXPECT_TRUE(table.passed_gate()) << table.error();
  EXPECT_EQ(table.first().size(), 4u);
  EXPECT_EQ(table.second().size(), 4u);
  EXPECT_EQ(table.stats().searches, 16);
  EXPECT_EQ(table.stats().probe_points, 24);
  // 48 on the index lines and three in each of the 9 cells, one of them its centre
  EXPECT_EQ(table.stats().gate_points, 75);
  EXPECT_EQ(table.stats().centre_points, 9);
  EXPECT_EQ(table.stats().centre_runs, 18);
  EXPECT_EQ(table.stats().gate_rounds, 0);
}

TEST(ConstraintGrid, ConcaveAndConvexAxesCancelAtTheCentreButNotOnTheEdge) {
  // convex in the constrained slew and concave in the related one, with equal curvature, so a cell centre
  // interpolates exactly while the midpoint of an interval on an index line misses
  auto curve = [](double x) { return 60 * ps * std::pow(x / (1000 * ps), 2); };
  Truth truth = [&](const Coordinate& point) { return 100 * ps + curve(point.first) - curve(point.second); };
  Coordinate centre{(500 * ps + 1300 * ps) / 2, (500 * ps + 1300 * ps) / 2};
  double corners = (truth({500 * ps, 500 * ps}) + truth({1300 * ps, 500 * ps}) + truth({500 * ps, 1300 * ps}) +
                    truth({1300 * ps, 1300 * ps})) / 4;
  ASSERT_NEAR(truth(centre), corners, 1e-16);
  Coordinate edge{(500 * ps + 1300 * ps) / 2, 500 * ps};
  double along = (truth({500 * ps, 500 * ps}) + truth({1300 * ps, 500 * ps})) / 2;
  ASSERT_GT(std::abs(truth(edge) - along), (Band{5, 2 * ps}.at(truth(edge))));

  auto table = grid();
  drive(table, truth);
  ASSERT_TRUE(table.done()) << table.error();
  auto& first = table.first();
  EXPECT_NE(std::find(first.begin(), first.end(), edge.first), first.end()) << "the probe on the index line added no point";
  auto& second = table.second();
  EXPECT_NE(std::find(second.begin(), second.end(), edge.first), second.end());
  EXPECT_TRUE(table.passed_gate()) << (table.misses().empty() ? table.error() : table.misses().front());
}

namespace {

// The table a scaled plane gives; its searches end a little above the plane, so the gate's limits are set from it
ConstraintGrid learned(double scale) {
  auto table = grid(0);
  drive(table, [scale](const Coordinate& point) { return scale * plane(point); });
  return table;
}

// The same cell but for unseen points, where it needs the margin given
ConstraintGrid gate_with(const std::map<Coordinate, double>& needs, double scale) {
  auto table = grid(0);
  drive(table, [&](const Coordinate& point) {
    auto found = needs.find(point);
    return found == needs.end() ? scale * plane(point) : found->second;
  });
  return table;
}

}  // namespace

TEST(ConstraintGrid, GateJustPastFivePercentFails) {
  // the last interval of the first axis, where the band is 5 percent
  auto reference = learned(4);
  auto point = reference.gate_points().at(5);
  ASSERT_GT(point.first, 1300 * ps);
  double value = reference.table().at(point.first, point.second);
  double band = (Band{5, 2 * ps}).at(value);
  ASSERT_GT(band, 2 * ps);
  // a cell that needs d, with |d - value| the given share of 5 percent of d, above and below the table
  auto needing = [&](double share, double sign) { return value / (1 - sign * share * 0.05); };
  for (double sign : {1.0, -1.0}) {
    EXPECT_TRUE(gate_with({{point, needing(0.99, sign)}}, 4).passed_gate());
    auto missed = gate_with({{point, needing(1.01, sign)}}, 4);
    EXPECT_FALSE(missed.passed_gate());
    ASSERT_EQ(missed.misses().size(), 1u);
    EXPECT_NEAR(missed.worst_miss(), 1.01 * band, 0.3 * band);
  }
}

TEST(ConstraintGrid, GateJustPastTwoPicosecondsFails) {
  // a cell near zero, where the 2 ps floor is the band
  auto reference = learned(0.01);
  auto point = reference.gate_points().at(0);
  double value = reference.table().at(point.first, point.second);
  ASSERT_LT(0.05 * std::abs(value), 2 * ps);
  for (double sign : {1.0, -1.0}) {
    EXPECT_TRUE(gate_with({{point, value + sign * 1.98 * ps}}, 0.01).passed_gate());
    EXPECT_FALSE(gate_with({{point, value + sign * 2.02 * ps}}, 0.01).passed_gate());
  }
}

TEST(ConstraintGrid, WorstOfTwoMissesInBothOrders) {
  auto reference = learned(4);
  auto a = reference.gate_points().at(3), b = reference.gate_points().at(40);
  auto at = [&](const Coordinate& point) { return reference.table().at(point.first, point.second); };
  for (auto [small, large] : {std::pair{a, b}, std::pair{b, a}}) {
    auto table = gate_with({{small, at(small) + 150 * ps}, {large, at(large) + 300 * ps}}, 4);
    EXPECT_FALSE(table.passed_gate());
    ASSERT_EQ(table.misses().size(), 2u);
    EXPECT_NEAR(table.worst_miss(), 300 * ps, 20 * ps);
    // the first miss listed is the worst
    auto text = table.misses().front();
    auto apart = text.find(" apart");
    ASSERT_NE(apart, std::string::npos) << text;
    double listed = std::stod(text.substr(text.rfind(", ", apart) + 2, apart - text.rfind(", ", apart) - 2));
    EXPECT_NEAR(listed * ps, table.worst_miss(), 0.1 * ps) << text;
  }
}

TEST(ConstraintGrid, FailedRunFailsTheTable) {
  auto table = grid();
  auto trials = table.wanted();
  ASSERT_FALSE(trials.empty());
  table.abandon("run at margin 0 failed: timestep too small");
  EXPECT_TRUE(table.done());
  EXPECT_TRUE(table.failed());
  EXPECT_FALSE(table.passed_gate());
  EXPECT_TRUE(table.wanted().empty());
  EXPECT_THROW(table.table(), Error);
}

TEST(ConstraintGrid, CellThatNeverPassesFailsTheTable) {
  auto table = grid();
  drive(table, [](const Coordinate&) { return 1.0; });
  EXPECT_TRUE(table.failed());
  EXPECT_NE(table.error().find("no sign change"), std::string::npos) << table.error();
}

TEST(ConstraintGrid, OneAxisTableForPulseWidths) {
  ConstraintGrid table(axis(), {0.0}, [](const Coordinate&) { return std::make_pair(1 * ps, 6000 * ps); }, {}, {3, 2});
  Truth truth = [](const Coordinate& point) { return 100 * ps + 1.65 * point.first; };
  drive(table, truth);
  ASSERT_TRUE(table.passed_gate()) << table.error();
  EXPECT_EQ(table.stats().probe_points, 3);
  EXPECT_EQ(table.stats().gate_points, 6);
  auto values = table.table();
  EXPECT_EQ(values.values.cols(), 1);
  EXPECT_NEAR(values.values(3, 0), truth({2500 * ps, 0}), 0.25 * 0.05 * truth({2500 * ps, 0}) + 1e-18);
}

// Centre gate points and refinement after a gate miss (R7-5)

namespace {

// One cell, 1000 ps on a side, whose corners all need 9.999 ps. The cold bracket is 8192 ps wide, so a search there
// ends on a multiple of 0.5 ps, and the table's corners read 10 ps. The band there is the 2 ps floor.
ConstraintGrid one_cell(GridRounds rounds) {
  return ConstraintGrid({0, 1000 * ps}, {0, 1000 * ps}, [](const Coordinate&) { return std::make_pair(-4096 * ps, 4096 * ps); }, {},
                        rounds);
}

// Bent along each axis by bow(s) = k s (1 - s), with the signs given: bilinear error is k/4 at an edge midpoint,
// 2k/9 at an edge third, k/2 at the centre when both bend the same way (3k/8 at the quarter points), and 0 at the
// centre and quarter points when they bend opposite ways
Truth bent(double k, double sign_first, double sign_second) {
  return [=](const Coordinate& point) {
    double s = point.first / (1000 * ps), t = point.second / (1000 * ps);
    return 9.999 * ps - sign_first * k * s * (1 - s) - sign_second * k * t * (1 - t);
  };
}

}  // namespace

TEST(ConstraintGrid, SameBendInBothSlewsMissesAtTheCentreOnly) {
  // k = 4.6 ps: the centre is 2.3 ps off against 2 ps, the quarter points 1.725 ps and the edges at most 1.15 ps
  auto table = one_cell({3, 0});
  drive(table, bent(4.6 * ps, 1, 1));
  ASSERT_TRUE(table.done()) << table.error();
  EXPECT_EQ(table.first().size(), 2u) << "a probe on an index line added a point";
  EXPECT_FALSE(table.passed_gate());
  ASSERT_EQ(table.misses().size(), 1u);
  EXPECT_NE(table.misses().front().find("constrained slew 500 ps, related slew 500 ps"), std::string::npos) << table.misses().front();
  EXPECT_EQ(table.stats().centre_points, 1);
}

TEST(ConstraintGrid, OppositeBendsAreCaughtOnTheIndexLines) {
  // k = 10 ps: the centre and the quarter points interpolate exactly, and the edge thirds are 2.22 ps off
  auto table = one_cell({0, 0});
  drive(table, bent(10 * ps, 1, -1));
  ASSERT_TRUE(table.done()) << table.error();
  EXPECT_FALSE(table.passed_gate());
  EXPECT_EQ(table.misses().size(), 8u);
  for (auto& miss : table.misses()) EXPECT_EQ(miss.find("constrained slew 500 ps, related slew 500 ps"), std::string::npos) << miss;
}

TEST(ConstraintGrid, MissPassesAfterARoundWithTheAddedLines) {
  auto table = one_cell({3, 2});
  drive(table, bent(4.6 * ps, 1, 1));
  ASSERT_TRUE(table.done()) << table.error();
  EXPECT_TRUE(table.passed_gate()) << (table.misses().empty() ? table.error() : table.misses().front());
  EXPECT_EQ(table.stats().gate_rounds, 1);
  EXPECT_GT(table.stats().round_runs, 0);
  EXPECT_EQ(table.first(), (std::vector<double>{0, 500 * ps, 1000 * ps}));
  EXPECT_EQ(table.second(), (std::vector<double>{0, 500 * ps, 1000 * ps}));
  double centre = bent(4.6 * ps, 1, 1)({500 * ps, 500 * ps});
  EXPECT_GE(table.table().at(500 * ps, 500 * ps), centre);
  EXPECT_LT(table.table().at(500 * ps, 500 * ps), centre + 0.5 * ps);
}

TEST(ConstraintGrid, SurfaceThatKeepsMissingIsLeftOutAfterTwoRounds) {
  // a 40 ps step between 600 and 601 ps of the constrained slew, which no added line reaches
  Truth step = [](const Coordinate& point) { return point.first > 600.5 * ps ? 50 * ps : 10 * ps; };
  auto table = one_cell({0, 2});
  drive(table, step);
  ASSERT_TRUE(table.done()) << table.error();
  EXPECT_FALSE(table.failed());
  EXPECT_FALSE(table.passed_gate());
  EXPECT_EQ(table.stats().gate_rounds, 2);
  ASSERT_FALSE(table.misses().empty());
  EXPECT_GT(table.worst_miss(), 2 * ps);
  EXPECT_NE(table.misses().front().find("a direct search"), std::string::npos) << table.misses().front();
  EXPECT_NE(table.misses().front().find("against a band of"), std::string::npos) << table.misses().front();
}

TEST(ConstraintGrid, BandAtAGatePointIsTakenAtTheDirectValue) {
  // the centre of a cell whose corners read 100 ps: a cell that needs 95.1 ps there is 5.15 percent of it away, and
  // one that needs 105.2 ps 4.94 percent, so the first misses and the second passes, the other way round from a
  // band taken at the table's 100 ps
  auto needing = [](double centre) {
    return Truth([centre](const Coordinate& point) {
      return point.first == 500 * ps && point.second == 500 * ps ? centre : 100 * ps;
    });
  };
  auto pessimistic = one_cell({0, 0});
  drive(pessimistic, needing(95.1 * ps));
  ASSERT_FALSE(pessimistic.passed_gate());
  ASSERT_EQ(pessimistic.misses().size(), 1u);
  EXPECT_NE(pessimistic.misses().front().find("at the direct value"), std::string::npos) << pessimistic.misses().front();

  auto optimistic = one_cell({0, 0});
  drive(optimistic, needing(105.2 * ps));
  EXPECT_TRUE(optimistic.passed_gate()) << (optimistic.misses().empty() ? optimistic.error() : optimistic.misses().front());
}

// Re-proving a committed table (R7-4)

namespace {

liberty::Table built_plane() {
  auto table = grid(3, 2);
  drive(table, plane);
  EXPECT_TRUE(table.passed_gate());
  return table.table();
}

ConstraintGrid reproved(const liberty::Table& committed) {
  return ConstraintGrid::reprove(committed, [](const Coordinate&) { return std::make_pair(-3000 * ps, 3000 * ps); }, {});
}

}  // namespace

TEST(ConstraintGrid, ReprovedTableReproducesItsCommittedValues) {
  auto committed = built_plane();
  auto table = reproved(committed);
  drive(table, plane);
  ASSERT_TRUE(table.passed_gate()) << (table.misses().empty() ? table.error() : table.misses().front());
  EXPECT_EQ(table.stats().probe_points, 0);
  EXPECT_EQ(table.stats().gate_rounds, 0);
  EXPECT_EQ(table.stats().gate_points, 75);
  auto fresh = table.table();
  EXPECT_EQ(fresh.index1, committed.index1);
  EXPECT_EQ(fresh.index2, committed.index2);
  EXPECT_EQ((fresh.values - committed.values).cwiseAbs().maxCoeff(), 0.0);
}

TEST(ConstraintGrid, ReprovedPointJustPastTheResolutionFails) {
  auto committed = built_plane();
  double value = committed.values(2, 1);
  ASSERT_GT(0.05 * value, 2 * ps);
  // the committed value lies 'factor' resolutions from the fresh one, the resolution being taken at the larger of
  // the two
  auto shift = [&](double factor, double sign) {
    double share = factor * 0.25 * 0.05;
    return sign > 0 ? share * value / (1 - share) : -share * value;
  };
  for (double sign : {1.0, -1.0}) {
    auto near = committed;
    near.values(2, 1) += shift(0.99, sign);
    auto inside = reproved(near);
    drive(inside, plane);
    EXPECT_TRUE(inside.passed_gate()) << sign << " " << (inside.misses().empty() ? inside.error() : inside.misses().front());

    auto far = committed;
    far.values(2, 1) += shift(1.01, sign);
    auto outside = reproved(far);
    drive(outside, plane);
    EXPECT_FALSE(outside.passed_gate()) << sign;
    ASSERT_EQ(outside.misses().size(), 1u) << sign;
    EXPECT_NE(outside.misses().front().find("at grid point constrained slew 1300 ps, related slew 500 ps the committed table gives"),
              std::string::npos)
        << outside.misses().front();
  }
}

TEST(ConstraintGrid, ReprovedValueTakesTheLargerResolution) {
  // a committed 231.45 ps that a search of its own cell ends at 234.375 ps, the top of a node 2.93 ps wide: 2.925 ps
  // apart, past the 2.893 ps resolution at the committed value but within the 2.930 ps at the fresh one
  double boundary = 231.45 * ps;
  liberty::Table committed;
  committed.index1 = {20 * ps, 2500 * ps};
  committed.index2 = {0.0};
  committed.values.resize(2, 1);
  committed.values(0, 0) = committed.values(1, 0) = boundary;
  auto table = ConstraintGrid::reprove(committed, [](const Coordinate&) { return std::make_pair(-3000 * ps, 3000 * ps); }, {});
  drive(table, [&](const Coordinate&) { return boundary; });
  EXPECT_TRUE(table.passed_gate()) << (table.misses().empty() ? table.error() : table.misses().front());
  EXPECT_NEAR(table.table().values(0, 0), 234.375 * ps, 1e-6 * ps);
}

TEST(ConstraintGrid, ReprovedTableThatMissesTheGateFails) {
  // the committed table reproduces at its grid, but the cell has changed between two grid points
  auto committed = built_plane();
  auto table = reproved(committed);
  auto probe = table.gate_points().at(7);
  drive(table, [&](const Coordinate& point) { return point == probe ? plane(point) + 40 * ps : plane(point); });
  EXPECT_FALSE(table.passed_gate());
  ASSERT_EQ(table.misses().size(), 1u);
  EXPECT_EQ(table.stats().gate_rounds, 0);
}

TEST(ConstraintGrid, IndexReadBackIsTheOneSearched) {
  // a kit line keeps the kit's own double, and a line added by refinement comes back as index_line rounded it
  std::vector<double> kit{0.0186 * 1e-9, 0.2675 * 1e-9, 2.5074 * 1e-9};
  double added = index_line((0.0186 * 1e-9 + 0.2675 * 1e-9) / 3);
  std::vector<double> read;
  for (const char* text : {"0.0186", "0.0953667", "0.2675", "2.5074"}) read.push_back(std::strtod(text, nullptr) * 1e-9);
  auto searched = searched_index(read, kit);
  ASSERT_EQ(searched.size(), 4u);
  EXPECT_EQ(searched[0], kit[0]);
  EXPECT_EQ(searched[1], added);
  EXPECT_EQ(searched[2], kit[1]);
  EXPECT_EQ(searched[3], kit[2]);
}

// Kept tables: a verdict pair at each index point

namespace {

liberty::Table kept_plane(double shift) {
  liberty::Table table;
  table.index1 = axis();
  table.index2 = axis();
  table.values.resize(4, 4);
  for (size_t i = 0; i < 4; ++i)
    for (size_t j = 0; j < 4; ++j) table.values(static_cast<long>(i), static_cast<long>(j)) = plane({axis()[i], axis()[j]});
  table.values(3, 3) += shift;
  return table;
}

long drive_check(KeptCheck& check, const Truth& truth) {
  long runs = 0;
  while (true) {
    auto trials = check.wanted();
    if (trials.empty()) break;
    for (auto& trial : trials) {
      ++runs;
      check.supply(trial, trial.margin >= truth(trial.point));
    }
  }
  return runs;
}

}  // namespace

TEST(KeptCheck, ReproducedTableIsKeptWithTwoRunsAPoint) {
  KeptCheck check(kept_plane(0), {});
  EXPECT_EQ(drive_check(check, plane), 32);
  ASSERT_TRUE(check.done());
  EXPECT_FALSE(check.failed());
  EXPECT_TRUE(check.misses().empty());
  EXPECT_EQ(check.points(), 16);
}

TEST(KeptCheck, KeptValueJustPastTheResolutionFailsInBothDirections) {
  // at the last corner the plane is about 315 ps, so the resolution is a quarter of its 15.8 ps band; the cell is
  // the plane itself, so a kept value passes while it lies within one resolution of it on either side
  double value = plane({2500 * ps, 2500 * ps});
  // the kept value v lies 'factor' resolutions from the cell, the resolution being taken at v itself
  auto shift = [&](double factor, double sign) {
    double share = factor * 0.25 * 0.05;
    return sign * share * value / (1 - sign * share);
  };
  for (double sign : {1.0, -1.0}) {
    KeptCheck inside(kept_plane(shift(0.99, sign)), {});
    drive_check(inside, plane);
    EXPECT_TRUE(inside.misses().empty()) << sign;

    KeptCheck outside(kept_plane(shift(1.01, sign)), {});
    drive_check(outside, plane);
    ASSERT_EQ(outside.misses().size(), 1u) << sign;
    EXPECT_NE(outside.misses()[0].find("the kept table gives"), std::string::npos);
    EXPECT_NE(outside.misses()[0].find(sign > 0 ? "passes" : "fails"), std::string::npos) << outside.misses()[0];
  }
}

TEST(KeptCheck, FailedRunFailsTheCheck) {
  KeptCheck check(kept_plane(0), {});
  ASSERT_FALSE(check.wanted().empty());
  check.abandon("run failed: timestep too small");
  EXPECT_TRUE(check.done());
  EXPECT_TRUE(check.failed());
  EXPECT_TRUE(check.wanted().empty());
}

TEST(KeptCheck, GarbledTableIsRefused) {
  auto table = kept_plane(0);
  table.values(1, 2) = std::nan("");
  EXPECT_THROW(KeptCheck(table, {}), Error);
}

// Clock-gate rules on recorded observations: CLK high from 500 ps to 1500 ps at its 50 percent crossings

namespace {

Waveform clock_pulse() { return {{0, 0}, {490 * ps, 0}, {510 * ps, vdd}, {1490 * ps, vdd}, {1510 * ps, 0}}; }

// GCLK crossing 50 percent rising at 'rise' and falling 'width' later, peaking at 'peak'
Waveform gated(double rise, double width, double peak = vdd) {
  double share = 0.5 * vdd / peak;  // the 50 percent crossing lies this far up each 20 ps ramp
  double start = rise - share * 20 * ps, fall = rise + width - share * 20 * ps;
  return {{0, 0}, {start, 0}, {start + 20 * ps, peak}, {fall, peak}, {fall + 20 * ps, 0}};
}

measure::RuleBench gate_bench(Rule rule, Expect expect) {
  measure::RuleBench out;
  out.rule = rule;
  out.from_node = "clk";
  out.from_rising = true;
  out.outputs = {{"gclk", expect}};
  out.until_node = "clk";
  out.until_rising = false;
  return out;
}

measure::Verdict judge_gate(Rule rule, Expect expect, const Waveform& gclk, std::vector<measure::Reference> reference) {
  return measure::judge(record({{"clk", clock_pulse()}, {"gclk", gclk}}), gate_bench(rule, expect), levels(), reference,
                        {1.10, 0.10});
}

}  // namespace

TEST(GateRule, ReferenceGivesDelayAndWidth) {
  auto run = record({{"clk", clock_pulse()}, {"gclk", gated(600 * ps, 1000 * ps)}});
  auto reference = measure::reference_delays(run, gate_bench(Rule::gate_enable, Expect::pulse), levels());
  ASSERT_EQ(reference.size(), 1u);
  EXPECT_NEAR(reference[0].delay, 100 * ps, 0.5 * ps);
  EXPECT_NEAR(reference[0].width, 1000 * ps, 0.5 * ps);
  auto runt = record({{"clk", clock_pulse()}, {"gclk", gated(600 * ps, 1000 * ps, 0.7)}});
  EXPECT_THROW(measure::reference_delays(runt, gate_bench(Rule::gate_enable, Expect::pulse), levels()), Error);
}

TEST(GateRule, EnablingWidthJustInsideAndJustOutsideTenPercent) {
  std::vector<measure::Reference> reference = {{100 * ps, 1000 * ps}};
  EXPECT_TRUE(judge_gate(Rule::gate_enable, Expect::pulse, gated(600 * ps, 905 * ps), reference).pass);
  auto narrow = judge_gate(Rule::gate_enable, Expect::pulse, gated(600 * ps, 895 * ps), reference);
  EXPECT_FALSE(narrow.pass);
  EXPECT_NE(narrow.reason.find("pulsed for"), std::string::npos) << narrow.reason;
  EXPECT_TRUE(judge_gate(Rule::gate_enable, Expect::pulse, gated(600 * ps, 1095 * ps), reference).pass);
  EXPECT_FALSE(judge_gate(Rule::gate_enable, Expect::pulse, gated(600 * ps, 1105 * ps), reference).pass);
}

TEST(GateRule, EnablingDelayPushoutAndRunt) {
  std::vector<measure::Reference> reference = {{100 * ps, 1000 * ps}};
  EXPECT_TRUE(judge_gate(Rule::gate_enable, Expect::pulse, gated(609 * ps, 1000 * ps), reference).pass);
  EXPECT_FALSE(judge_gate(Rule::gate_enable, Expect::pulse, gated(611 * ps, 1000 * ps), reference).pass);
  // a pulse that stops short of 90 percent of VDD is a runt, whatever its width
  EXPECT_TRUE(judge_gate(Rule::gate_enable, Expect::pulse, gated(600 * ps, 1000 * ps, 1.09), reference).pass);
  auto runt = judge_gate(Rule::gate_enable, Expect::pulse, gated(600 * ps, 1000 * ps, 1.07), reference);
  EXPECT_FALSE(runt.pass);
  EXPECT_NE(runt.reason.find("peaked at"), std::string::npos) << runt.reason;
  EXPECT_FALSE(judge_gate(Rule::gate_enable, Expect::pulse, {{0, 0}}, reference).pass);
  // GCLK left high is no pulse
  EXPECT_FALSE(judge_gate(Rule::gate_enable, Expect::pulse, {{0, 0}, {590 * ps, 0}, {610 * ps, vdd}}, reference).pass);
}

TEST(GateRule, DisablingGlitchJustUnderAndJustOverTenPercent) {
  Waveform glitch = {{0, 0}, {800 * ps, 0}, {850 * ps, 0.119}, {900 * ps, 0}};
  EXPECT_TRUE(judge_gate(Rule::gate_disable, Expect::low, glitch, {}).pass);
  glitch[2].second = 0.121;
  auto verdict = judge_gate(Rule::gate_disable, Expect::low, glitch, {});
  EXPECT_FALSE(verdict.pass);
  EXPECT_NE(verdict.reason.find("before the clock fell"), std::string::npos) << verdict.reason;
  // what GCLK does after CLK has fallen is not judged
  Waveform late = {{0, 0}, {1600 * ps, 0}, {1650 * ps, 0.6}, {1700 * ps, 0}};
  EXPECT_TRUE(judge_gate(Rule::gate_disable, Expect::low, late, {}).pass);
  EXPECT_FALSE(judge_gate(Rule::gate_disable, Expect::low, gated(600 * ps, 1000 * ps), {}).pass);
}

TEST(GateRule, MissingClockFallOrWrongStartThrows) {
  auto rising_only = record({{"clk", clock_edge()}, {"gclk", {{0, 0}}}});
  EXPECT_THROW(measure::judge(rising_only, gate_bench(Rule::gate_disable, Expect::low), levels(), {}, {1.10, 0.10}), Error);
  EXPECT_THROW(judge_gate(Rule::gate_disable, Expect::low, {{0, vdd}}, {}), Error);
  auto no_until = gate_bench(Rule::gate_disable, Expect::low);
  no_until.until_node.clear();
  auto run = record({{"clk", clock_pulse()}, {"gclk", {{0, 0}}}});
  EXPECT_THROW(measure::judge(run, no_until, levels(), {}, {1.10, 0.10}), Error);
  // a pulse verdict without a reference width
  EXPECT_THROW(judge_gate(Rule::gate_enable, Expect::pulse, gated(600 * ps, 1000 * ps), {{100 * ps, 0}}), Error);
}

TEST(GateRule, HighPulseOfAGatedClockMustBeWhole) {
  // the pulse-width rule takes a pulse at any width, but not a runt
  std::vector<measure::Reference> reference = {{100 * ps, 1000 * ps}};
  auto pulse_judge = [&](const Waveform& gclk) {
    auto bench = gate_bench(Rule::pulse, Expect::pulse);
    bench.until_node.clear();
    return measure::judge(record({{"clk", clock_pulse()}, {"gclk", gclk}}), bench, levels(), reference, {1.10, 0.10});
  };
  EXPECT_TRUE(pulse_judge(gated(600 * ps, 300 * ps)).pass);
  EXPECT_TRUE(pulse_judge(gated(600 * ps, 300 * ps, 1.09)).pass);
  EXPECT_FALSE(pulse_judge(gated(600 * ps, 300 * ps, 1.07)).pass);
}

// Searches that start from a prediction, and tables whose runs come back in any order (issue 19)

namespace {

Outcome run_from(double boundary, SearchStart start, double cold = 2000 * ps) {
  Search search(-cold, cold, start, {});
  double last_fail = -cold;
  while (auto margin = search.next()) {
    bool pass = *margin >= boundary;
    if (!pass) last_fail = std::max(last_fail, *margin);
    search.supply(*margin, pass);
  }
  EXPECT_FALSE(search.failed()) << search.error();
  double value = search.value();
  return {value, search.runs(), value - last_fail};
}

}  // namespace

TEST(Search, PredictionInsideThePairEndsInTwoRuns) {
  for (double boundary : {0.3 * ps, -17.25 * ps, 120 * ps, -300 * ps, 1234.5 * ps}) {
    auto cold = run_search(boundary, std::nullopt);
    // the passing end itself, as a committed value gives it, and the middle of the last node
    for (double prediction : {cold.value, cold.value - 0.5 * cold.width}) {
      auto predicted = run_from(boundary, SearchStart::predicted(prediction));
      EXPECT_EQ(predicted.runs, 2) << "boundary " << boundary / ps << " ps, prediction " << prediction / ps << " ps";
      EXPECT_EQ(predicted.value, cold.value);
    }
  }
}

TEST(Search, PredictionJustPastEitherEndFallsBackToTheSameValue) {
  for (double boundary : {0.3 * ps, -17.25 * ps, 120 * ps, -300 * ps, 1234.5 * ps}) {
    auto cold = run_search(boundary, std::nullopt);
    for (double prediction : {cold.value + 0.05 * cold.width, cold.value - 1.05 * cold.width}) {
      auto predicted = run_from(boundary, SearchStart::predicted(prediction));
      EXPECT_GT(predicted.runs, 2) << "boundary " << boundary / ps << " ps, prediction " << prediction / ps << " ps";
      EXPECT_LE(predicted.runs, cold.runs + 3);
      EXPECT_EQ(predicted.value, cold.value);
    }
  }
}

TEST(Search, PredictionAcrossZeroStaysWithinTheRunLimit) {
  // zero is an end of a node at every depth of a bracket symmetric about it, so a miss across it climbs to the root;
  // climbing past an end whose verdict is known costs no run
  for (double sign : {1.0, -1.0}) {
    auto cold = run_search(-0.1 * ps * sign, std::nullopt, {}, 4400 * ps);
    auto predicted = run_from(-0.1 * ps * sign, SearchStart::predicted(0.1 * ps * sign), 4400 * ps);
    EXPECT_EQ(predicted.value, cold.value) << sign;
    EXPECT_LE(predicted.runs, cold.runs + 3) << sign;
    EXPECT_LE(predicted.runs, SearchLimits{}.max_runs) << sign;
  }
}

TEST(Search, InvertedPairOfACellThatIsNotMonotonicEndsAboveTheFailure) {
  // passes from -12.0 to -10.3 ps, fails from there to -8.0 ps and passes above
  auto passes = [](double margin) { return (margin >= -12.0 * ps && margin < -10.3 * ps) || margin >= -8.0 * ps; };
  for (double prediction : {-10.32 * ps, -10.3 * ps, -10.28 * ps}) {
    Search search(-2000 * ps, 2000 * ps, SearchStart::predicted(prediction), {});
    ASSERT_EQ(search.asked().size(), 2u);
    bool inverted = !passes(search.asked()[0]) && passes(search.asked()[1]);
    while (auto margin = search.next()) search.supply(*margin, passes(*margin));
    ASSERT_TRUE(search.done()) << search.error();
    EXPECT_TRUE(passes(search.value())) << prediction / ps;
    if (inverted) {
      EXPECT_GE(search.value(), -8.0 * ps) << prediction / ps;
    }
  }
}

TEST(Search, VerdictsAreTakenInTheOrderAsked) {
  Search search(-2000 * ps, 2000 * ps, SearchStart::cold(), {});
  ASSERT_EQ(search.asked().size(), 2u);
  EXPECT_GT(search.asked()[0], search.asked()[1]);
  EXPECT_THROW(search.supply(search.asked()[1], false), Error);
}

TEST(Prediction, LineAndParabolaThroughTheirNeighbours) {
  EXPECT_DOUBLE_EQ(predict_on_line({2, 1}, {20, 10}, 3), 30);
  auto parabola = [](double x) { return 2 * x * x - 3 * x + 1; };
  // unequal spacing, the nearest neighbour first
  EXPECT_NEAR(predict_on_line({5, 2, 0.5}, {parabola(5), parabola(2), parabola(0.5)}, 7), parabola(7), 1e-9);
  EXPECT_NEAR(predict_on_line({0.5, 2, 5}, {parabola(0.5), parabola(2), parabola(5)}, 7), parabola(7), 1e-9);
  EXPECT_THROW(predict_on_line({1}, {1}, 2), Error);
  EXPECT_THROW(predict_on_line({1, 2, 3, 4}, {1, 2, 3, 4}, 5), Error);
  EXPECT_THROW(predict_on_line({1, 1}, {1, 2}, 2), Error);
  EXPECT_THROW(predict_on_line({1, 2}, {1}, 2), Error);
}

TEST(Prediction, StartFromOneTwoOrThreeNeighbours) {
  SearchLimits limits;
  auto one = start_on_line({300 * ps}, {100 * ps}, 400 * ps, limits);
  EXPECT_EQ(one.kind, SearchStart::Kind::warm);
  EXPECT_EQ(one.value, 100 * ps);
  EXPECT_EQ(one.bands, 4);

  auto two = start_on_line({300 * ps, 200 * ps}, {100 * ps, 90 * ps}, 400 * ps, limits);
  EXPECT_EQ(two.kind, SearchStart::Kind::warm);
  EXPECT_NEAR(two.value, 110 * ps, 1e-6 * ps);
  EXPECT_EQ(two.bands, 2);

  // the line gives 110 ps, where the band is 5.5 ps and the resolution 1.375 ps; at 400 ps the third neighbour's
  // weight in the parabola is one, so its offset from the line moves the parabola by as much
  auto three = [&](double apart) {
    return start_on_line({300 * ps, 200 * ps, 100 * ps}, {100 * ps, 90 * ps, 80 * ps + apart}, 400 * ps, limits);
  };
  auto near = three(1.37 * ps);
  EXPECT_EQ(near.kind, SearchStart::Kind::predicted);
  EXPECT_NEAR(near.value, 111.37 * ps, 1e-6 * ps);
  auto below = three(-1.37 * ps);
  EXPECT_EQ(below.kind, SearchStart::Kind::predicted);
  auto past = three(1.38 * ps);
  EXPECT_EQ(past.kind, SearchStart::Kind::warm);
  EXPECT_NEAR(past.value, 111.38 * ps, 1e-6 * ps);
  EXPECT_EQ(past.bands, 2);
  auto within_band = three(-5.49 * ps);
  EXPECT_EQ(within_band.kind, SearchStart::Kind::warm);
  EXPECT_NEAR(within_band.value, 104.51 * ps, 1e-6 * ps);
  auto beyond_band = three(5.51 * ps);
  EXPECT_EQ(beyond_band.kind, SearchStart::Kind::warm);
  EXPECT_NEAR(beyond_band.value, 110 * ps, 1e-6 * ps);
}

namespace {

// A stand-in for the workers: at most 'workers' runs out at once, taken from a queue in order, and answered in
// submission order or in an order drawn from a seeded generator
struct StandIn {
  int workers = 1;
  std::optional<unsigned> seed;
  std::function<bool(size_t, const Trial&)> fails = [](size_t, const Trial&) { return false; };
};

struct Driven_table {
  std::unique_ptr<TrialSource> source;
  Truth truth;
  std::vector<Trial> sent;
  std::unique_ptr<TrialFeed> feed;
};

void run_tables(std::vector<Driven_table>& tables, const StandIn& stand_in) {
  std::deque<std::pair<size_t, Trial>> queue;
  std::vector<std::pair<size_t, Trial>> out;
  for (size_t t = 0; t < tables.size(); ++t)
    tables[t].feed = std::make_unique<TrialFeed>(*tables[t].source, [&queue, &tables, t](const Trial& trial) {
      tables[t].sent.push_back(trial);
      queue.push_back({t, trial});
    });
  for (auto& table : tables) table.feed->pump();
  std::mt19937 random(stand_in.seed.value_or(0));
  while (!queue.empty() || !out.empty()) {
    while (!queue.empty() && static_cast<int>(out.size()) < stand_in.workers) {
      out.push_back(queue.front());
      queue.pop_front();
    }
    size_t pick = stand_in.seed ? std::uniform_int_distribution<size_t>(0, out.size() - 1)(random) : 0;
    auto [t, trial] = out[pick];
    out.erase(out.begin() + static_cast<long>(pick));
    if (stand_in.fails(t, trial))
      tables[t].feed->fail_run(trial, "run at margin " + picoseconds(trial.margin) + " failed: timestep too small");
    else
      tables[t].feed->receive(trial, trial.margin >= tables[t].truth(trial.point));
  }
}

std::vector<Driven_table> three_tables() {
  std::vector<Driven_table> tables;
  tables.push_back({std::make_unique<ConstraintGrid>(grid(3, 2)), plane, {}, {}});
  tables.push_back({std::make_unique<ConstraintGrid>(one_cell({3, 2})), bent(4.6 * ps, 1, 1), {}, {}});
  tables.push_back({std::make_unique<KeptCheck>(kept_plane(0), SearchLimits{}), plane, {}, {}});
  return tables;
}

}  // namespace

TEST(TrialFeed, TablesDoNotDependOnWorkersOrReturnOrder) {
  auto reference = three_tables();
  run_tables(reference, {1, std::nullopt});
  for (int workers : {1, 2, 8})
    for (std::optional<unsigned> seed : {std::optional<unsigned>(), std::optional<unsigned>(1), std::optional<unsigned>(2)}) {
      auto tables = three_tables();
      run_tables(tables, {workers, seed});
      for (size_t t = 0; t < tables.size(); ++t) {
        auto sent = tables[t].sent, expected = reference[t].sent;
        std::sort(sent.begin(), sent.end());
        std::sort(expected.begin(), expected.end());
        auto same = [](const Trial& a, const Trial& b) { return !(a < b) && !(b < a); };
        EXPECT_TRUE(sent.size() == expected.size() && std::equal(sent.begin(), sent.end(), expected.begin(), same)) << "table " << t << ", " << workers << " workers, seed " << seed.value_or(0);
        EXPECT_EQ(tables[t].feed->out(), 0u);
      }
      for (size_t t = 0; t < 2; ++t) {
        auto& grid = dynamic_cast<ConstraintGrid&>(*tables[t].source);
        auto& first = dynamic_cast<ConstraintGrid&>(*reference[t].source);
        ASSERT_TRUE(grid.passed_gate()) << t;
        EXPECT_EQ(grid.table().index1, first.table().index1);
        EXPECT_EQ(grid.table().index2, first.table().index2);
        EXPECT_EQ((grid.table().values - first.table().values).cwiseAbs().maxCoeff(), 0.0) << t;
        EXPECT_EQ(grid.stats().search_runs, first.stats().search_runs) << t;
        EXPECT_EQ(grid.stats().verdict_runs, first.stats().verdict_runs) << t;
        EXPECT_EQ(grid.stats().centre_runs, first.stats().centre_runs) << t;
        EXPECT_EQ(grid.stats().round_runs, first.stats().round_runs) << t;
      }
      auto& check = dynamic_cast<KeptCheck&>(*tables[2].source);
      EXPECT_EQ(check.runs(), 32);
      EXPECT_TRUE(check.misses().empty());
    }
  // the second table needed a round of added lines, so the comparison covers one
  EXPECT_EQ(dynamic_cast<ConstraintGrid&>(*reference[1].source).stats().gate_rounds, 1);
}

TEST(TrialFeed, RunThatFailsInFlightEndsItsOwnTableOnly) {
  auto reference = three_tables();
  run_tables(reference, {1, std::nullopt});
  for (int workers : {1, 8}) {
    auto tables = three_tables();
    // every run of the first table at one grid point fails, while runs of all three are out
    Coordinate broken{500 * ps, 20 * ps};
    StandIn stand_in{workers, 3u};
    stand_in.fails = [&](size_t table, const Trial& trial) { return table == 0 && trial.point == broken; };
    run_tables(tables, stand_in);
    auto& failed = dynamic_cast<ConstraintGrid&>(*tables[0].source);
    EXPECT_TRUE(failed.done());
    EXPECT_TRUE(failed.failed());
    EXPECT_NE(failed.error().find("timestep too small"), std::string::npos) << failed.error();
    EXPECT_THROW(failed.table(), Error);
    for (auto& table : tables) EXPECT_EQ(table.feed->out(), 0u);

    auto& other = dynamic_cast<ConstraintGrid&>(*tables[1].source);
    auto& expected = dynamic_cast<ConstraintGrid&>(*reference[1].source);
    ASSERT_TRUE(other.passed_gate()) << workers;
    EXPECT_EQ((other.table().values - expected.table().values).cwiseAbs().maxCoeff(), 0.0) << workers;
    EXPECT_TRUE(dynamic_cast<KeptCheck&>(*tables[2].source).misses().empty());
    EXPECT_FALSE(dynamic_cast<KeptCheck&>(*tables[2].source).failed());
  }
}

TEST(Prediction, AddedPointStartsFromTheThreeNearestLines) {
  auto parabola = [](double x) { return 50 * ps + 200 * ps * std::pow(x / (2000 * ps), 2); };
  std::vector<double> lines{0, 500 * ps, 1000 * ps, 2000 * ps}, values;
  for (double line : lines) values.push_back(parabola(line));
  auto start = start_between(lines, values, 750 * ps, {});
  EXPECT_EQ(start.kind, SearchStart::Kind::predicted);
  EXPECT_NEAR(start.value, parabola(750 * ps), 1e-6 * ps);
  // the same lines given in the other order pick the same three
  std::vector<double> reversed_lines(lines.rbegin(), lines.rend()), reversed_values(values.rbegin(), values.rend());
  EXPECT_NEAR(start_between(reversed_lines, reversed_values, 750 * ps, {}).value, start.value, 1e-9 * ps);
  // two lines give the straight line between them
  EXPECT_NEAR(start_between({0, 1000 * ps}, {10 * ps, 30 * ps}, 250 * ps, {}).value, 15 * ps, 1e-6 * ps);
  // at 750 ps the line through 500 and 1000 ps gives 100 ps, with a band of 5 ps, and the value at 0 moves the
  // parabola by an eighth of its own offset, the other way
  auto straying = [](double offset) { return start_between({0, 500 * ps, 1000 * ps}, {100 * ps + offset, 100 * ps, 100 * ps}, 750 * ps, {}); };
  auto within = straying(-159.9 * ps);
  EXPECT_EQ(within.kind, SearchStart::Kind::predicted);
  EXPECT_NEAR(within.value, 119.9875 * ps, 1e-6 * ps);
  auto beyond = straying(-160.1 * ps);
  EXPECT_EQ(beyond.kind, SearchStart::Kind::warm);
  EXPECT_NEAR(beyond.value, 100 * ps, 1e-6 * ps);
  EXPECT_EQ(beyond.bands, 4);
  EXPECT_EQ(straying(159.9 * ps).kind, SearchStart::Kind::predicted);
  EXPECT_EQ(straying(160.1 * ps).kind, SearchStart::Kind::warm);
  EXPECT_THROW(start_between({0}, {10 * ps}, 250 * ps, {}), Error);
  EXPECT_THROW(start_between({0, 1000 * ps}, {10 * ps}, 250 * ps, {}), Error);
}

TEST(ConstraintGrid, PointsAddedOnAParabolaStartWithAPairNextToTheCell) {
  // bent along the constrained slew alone, so a bilinear table misses between its lines and a parabola through
  // three of them is exact
  Truth truth = [](const Coordinate& point) { return 50 * ps + 200 * ps * std::pow(point.first / (2000 * ps), 2); };
  std::vector<double> first{0, 400 * ps, 1000 * ps, 2000 * ps}, second{0, 1000 * ps};
  ConstraintGrid table(first, second, [](const Coordinate&) { return std::make_pair(-3000 * ps, 3000 * ps); }, {}, {1, 0});
  long added = 0;
  while (true) {
    auto trials = table.wanted();
    if (trials.empty()) break;
    // the first ask of a round of added lines: every new point asks for a pair one resolution wide next to the cell
    if (table.first().size() > first.size() && added == 0) {
      std::map<Coordinate, std::vector<double>> asked;
      for (auto& trial : trials) asked[trial.point].push_back(trial.margin);
      for (auto& [point, margins] : asked) {
        if (std::find(first.begin(), first.end(), point.first) != first.end()) continue;
        ++added;
        // the table's values are passing ends, up to a resolution above the cell, and the parabola carries that over
        ASSERT_EQ(margins.size(), 2u);
        double resolution = 0.25 * std::max(0.05 * truth(point), 2 * ps);
        EXPECT_LE(std::abs((margins[0] + margins[1]) / 2 - truth(point)), 1.5 * resolution) << point.first / ps;
        EXPECT_LE(std::abs(margins[0] - margins[1]), resolution) << point.first / ps;
      }
    }
    for (auto& trial : trials) table.supply(trial, trial.margin >= truth(trial.point));
  }
  EXPECT_GT(added, 0);
  EXPECT_TRUE(table.done());
}
