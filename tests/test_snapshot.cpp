#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/characterise.h"
#include "characterise/constraints.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "measure/observation.h"
#include "spice/snapshot.h"
#include "spice_support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::characterise;
using namespace test_support;

namespace {

constexpr double ps = 1e-12;

// A run that saw each node move between two values over the whole window
measure::Observations swings(const std::map<std::string, double>& moved) {
  measure::ObserveRequest request;
  for (auto& [node, swing] : moved) request.nodes.push_back(node);
  measure::Recorder recorder(request);
  std::vector<double> low, high;
  for (auto& [node, swing] : moved) {
    low.push_back(1.2);
    high.push_back(1.2 - swing);
  }
  recorder.add(0, low, {});
  recorder.add(1e-10, high, {});
  recorder.add(2e-10, low, {});
  return recorder.finish();
}

}  // namespace

TEST(Snapshot, AnOutputPastTheSettleBoundFailsIt) {
  EXPECT_EQ(spice::unsettled(swings({{"q", 0.9e-3}}), {"q"}, 1e-3), "");
  auto moved = spice::unsettled(swings({{"q", 1.1e-3}}), {"q"}, 1e-3);
  EXPECT_NE(moved.find("q moved 1.1 mV"), std::string::npos) << moved;
  // each output is judged on its own, whichever of them moves
  EXPECT_NE(spice::unsettled(swings({{"q", 1.1e-3}, {"q_n", 0.2e-3}}), {"q", "q_n"}, 1e-3), "");
  EXPECT_NE(spice::unsettled(swings({{"q", 0.2e-3}, {"q_n", 1.1e-3}}), {"q", "q_n"}, 1e-3), "");
}

TEST(Snapshot, AnInternalNodeStillDriftingDoesNotFailIt) {
  EXPECT_EQ(spice::unsettled(swings({{"q", 0.9e-3}, {"xdut.net9", 2e-3}}), {"q"}, 1e-3), "");
}

// A settled history holds every node, not the outputs alone, to the bound over the last stretch of its hold
TEST(Snapshot, EveryNodeOfASettledStateIsHeldToTheBound) {
  auto run = swings({{"q", 0.1e-3}});
  run.state = {{"q", 1.2}, {"xdut.net9", 0.05}};
  run.state_swing = {{"q", 0.1e-3}, {"xdut.net9", 0.9e-3}};
  EXPECT_EQ(spice::unsettled(run, {"q"}, 1e-3, true), "");
  run.state_swing["xdut.net9"] = 1.1e-3;
  auto moved = spice::unsettled(run, {"q"}, 1e-3, true);
  EXPECT_NE(moved.find("xdut.net9 moved 1.1 mV"), std::string::npos) << moved;
  EXPECT_EQ(spice::unsettled(run, {"q"}, 1e-3, false), "");
  // a node that has no swing recorded, or a run with no state, is never taken as settled
  run.state_swing.erase("xdut.net9");
  EXPECT_NE(spice::unsettled(run, {"q"}, 1e-3, true).find("no swing"), std::string::npos);
  run.state.clear();
  EXPECT_NE(spice::unsettled(run, {"q"}, 1e-3, true), "");
}

// Two snapshots are as far apart as their farthest node, whichever is given first, and a node that one lacks
// keeps them apart
TEST(Snapshot, StateDistanceIsTheFarthestNode) {
  std::map<std::string, double> first = {{"q", 1.2}, {"xdut.net9", 0.05}, {"xdut.net7", 0.9}};
  std::map<std::string, double> second = {{"q", 1.2004}, {"xdut.net9", -0.16}, {"xdut.net7", 0.91}};
  EXPECT_NEAR(spice::state_distance(first, second), 0.21, 1e-12);
  EXPECT_NEAR(spice::state_distance(second, first), 0.21, 1e-12);
  EXPECT_EQ(spice::state_distance(first, first), 0);
  auto fewer = first;
  fewer.erase("xdut.net7");
  EXPECT_TRUE(std::isinf(spice::state_distance(first, fewer)));
  EXPECT_TRUE(std::isinf(spice::state_distance(fewer, first)));
  fewer["xdut.net7"] = std::nan("");
  EXPECT_TRUE(std::isinf(spice::state_distance(first, fewer)));
}

// A snapshot within the same-state bound of an earlier kept one repeats it, and is compared with kept ones alone
TEST(Snapshot, ASnapshotWithinTheBoundRepeatsAnEarlierOne) {
  std::map<std::string, double> base = {{"q", 1.2}, {"xdut.net9", 0.05}};
  auto near = base, far = base, farther = base;
  near["xdut.net9"] += 0.9e-3;
  far["xdut.net9"] += 1.1e-3;
  farther["xdut.net9"] += 2.0e-3;
  auto found = spice::repeats({&base, &near, &far, &farther}, 1e-3);
  EXPECT_FALSE(found[0]);
  EXPECT_EQ(found[1], 0u);
  EXPECT_FALSE(found[2]);
  // 0.9 mV from the kept 'far' and 2 mV from 'base': it repeats the one it lies within the bound of
  EXPECT_EQ(found[3], 2u);
  // in the other order the first is kept and the second repeats it
  found = spice::repeats({&far, &base}, 1e-3);
  EXPECT_FALSE(found[0]);
  EXPECT_FALSE(found[1]);
  found = spice::repeats({&near, &base}, 1e-3);
  EXPECT_EQ(found[1], 0u);
  // a deck without a snapshot never repeats and is never repeated
  found = spice::repeats({nullptr, nullptr, &base}, 1e-3);
  EXPECT_FALSE(found[0]);
  EXPECT_FALSE(found[1]);
  EXPECT_FALSE(found[2]);
}

TEST(Snapshot, AMissingOutputOrAStateWithoutFiniteValuesFails) {
  EXPECT_THROW(spice::unsettled(swings({{"q_n", 0.1e-3}}), {"q"}, 1e-3), Error);
  auto undecided = swings({{"q", 0.1e-3}});
  undecided.nodes[0].maximum = std::nan("");
  EXPECT_NE(spice::unsettled(undecided, {"q"}, 1e-3), "");
  EXPECT_THROW(spice::state_lines({{"xdut.net9", std::nan("")}}, {}), Error);
  EXPECT_THROW(spice::state_lines({{"clk", 0.0}, {"vdd", 1.2}}, {"CLK", "vdd"}), Error);
}

TEST(Snapshot, StateLinesLeaveOutDrivenNodes) {
  auto lines = spice::state_lines({{"clk", 0.0}, {"q", 1.2}, {"xdut.net9", -0.2}, {"vdd", 1.2}}, {"CLK", "VDD"});
  EXPECT_EQ(lines, ".ic v(q)=1.2\n.ic v(xdut.net9)=-0.2\n");
}

TEST(Snapshot, WaveformsAreSplitAtTheSnapshotTime) {
  std::vector<double> wave = {0, 0, 1e-9, 0, 1.1e-9, 1.2, 5e-9, 1.2, 5.2e-9, 0};
  EXPECT_EQ(spice::waveform_until(wave, 4e-9), (std::vector<double>{0, 0, 1e-9, 0, 1.1e-9, 1.2}));
  auto moved = spice::shifted_waveform(wave, 4e-9);
  ASSERT_EQ(moved.size(), 6u);
  EXPECT_EQ(moved[1], 1.2);
  EXPECT_NEAR(moved[2], 1e-9, 1e-21);
  EXPECT_NEAR(moved[4], 1.2e-9, 1e-21);
  EXPECT_EQ(moved[5], 0);
  // a snapshot taken while an input still moves is refused
  EXPECT_THROW(spice::shifted_waveform(wave, 1.05e-9), Error);
  EXPECT_THROW(spice::waveform_until(wave, 5.1e-9), Error);
}

TEST(Snapshot, ObservationsComeBackInWholeSequenceTime) {
  spice::Point point;
  point.stop = 10e-9;
  point.observe.window_start = 6e-9;
  point.alters["@v_d[pwl]"] = {0, 0, 6e-9, 0, 6.1e-9, 1.2};
  point.alters["@c_q[capacitance]"] = {3e-15};
  auto moved = spice::shifted_point(point, 5e-9);
  EXPECT_NEAR(moved.stop, 5e-9, 1e-21);
  EXPECT_NEAR(moved.observe.window_start, 1e-9, 1e-21);
  EXPECT_EQ(moved.alters.at("@c_q[capacitance]"), std::vector<double>{3e-15});
  EXPECT_NEAR(moved.alters.at("@v_d[pwl]")[2], 1e-9, 1e-21);

  measure::Observations run = swings({{"q", 1.2}});
  run.nodes[0].crossings = {{{1.5e-9, true}}};
  run.end_time = 5e-9;
  spice::shift_back(run, 5e-9);
  EXPECT_NEAR(run.nodes[0].crossings[0][0].time, 6.5e-9, 1e-21);
  EXPECT_NEAR(run.end_time, 10e-9, 1e-21);

  // a point that would observe from before the snapshot can't be moved
  point.observe.window_start = 4e-9;
  EXPECT_THROW(spice::shifted_point(point, 5e-9), Error);
}

namespace {

struct SnapshotBench : Bench {
  using Bench::Bench;
  ConstraintCell constraints(const DeckContext& deck_context) {
    return {&cell, &deck_context, &axis, {}, false, nullptr, false, {}, {}};
  }
};

// The boundary at the first index point, searched from the snapshot and with the whole set-up sequence to about
// 0.01 ps, and the output delays just past it, must agree within 0.1 ps. The product's resolution (a quarter of the
// band, 0.5 to 1.6 ps here) is too coarse for this: two boundaries 0.035 ps apart can end one bisection step apart
// when a trial falls between them, as setup of sg13g2_dfrbp_2 does (124.475 and 125.707 ps).
void compare(const std::string& folder_name, const std::string& cell_name, bool rising, const std::string& timing_type,
             const std::string& pin) {
  SnapshotBench bench(cell_name);
  auto folder = fresh(folder_name);
  spice::Simulator simulator(bench.kit, folder, 2, bench.limits.max_points);
  Limits fine = bench.limits;
  fine.resolution = 0.002;
  fine.search_runs = 60;
  DeckContext snapshot = bench.context, whole = bench.context;
  snapshot.limits = whole.limits = &fine;
  whole.whole_sequence = true;
  auto snapshot_cell = bench.constraints(snapshot);
  auto whole_cell = bench.constraints(whole);
  // the bench's sequence as written, which a whole-sequence run can repeat
  TableChoice choice{&bench.arc(timing_type, pin), nullptr, rising, 0};
  Coordinate point{bench.header.constraint_slews(0).front(), bench.header.constraint_slews(1).front()};

  auto from_snapshot = search_point(simulator, snapshot_cell, choice, point);
  auto from_whole = search_point(simulator, whole_cell, choice, point);
  double past = from_whole.margin + 0.02 * bench.axis.unit;
  auto verdict_snapshot = verdict_at(simulator, snapshot_cell, choice, point, past, from_snapshot.references);
  auto verdict_whole = verdict_at(simulator, whole_cell, choice, point, past, from_whole.references);
  std::cout << folder_name << ": " << from_snapshot.margin / ps << " ps from the snapshot, " << from_whole.margin / ps
            << " ps whole\n";
  EXPECT_NEAR(from_snapshot.margin, from_whole.margin, 0.1 * ps);
  ASSERT_EQ(from_snapshot.references.size(), 1u);
  ASSERT_EQ(from_whole.references.size(), 1u);
  auto& snapshot_reference = from_snapshot.references.front();
  auto& whole_reference = from_whole.references.front();
  ASSERT_EQ(snapshot_reference.size(), whole_reference.size());
  for (size_t k = 0; k < whole_reference.size(); ++k) {
    std::cout << "  reference " << k << ": " << snapshot_reference[k].delay / ps << " ps and "
              << whole_reference[k].delay / ps << " ps\n";
    EXPECT_NEAR(snapshot_reference[k].delay, whole_reference[k].delay, 0.1 * ps);
    EXPECT_NEAR(snapshot_reference[k].width, whole_reference[k].width, 0.1 * ps);
  }
  ASSERT_EQ(verdict_snapshot.delays.size(), verdict_whole.delays.size());
  EXPECT_TRUE(verdict_snapshot.pass);
  EXPECT_TRUE(verdict_whole.pass);
  for (size_t k = 0; k < verdict_whole.delays.size(); ++k) {
    std::cout << "  at " << past / ps << " ps, output " << k << ": " << verdict_snapshot.delays[k] / ps << " ps and "
              << verdict_whole.delays[k] / ps << " ps\n";
    EXPECT_NEAR(verdict_snapshot.delays[k], verdict_whole.delays[k], 0.1 * ps);
  }
}

}  // namespace

TEST(Snapshot, SetupOfDfrbp2AgainstTheWholeSequence) {
  compare("snapshot_setup_dfrbp2", "sg13g2_dfrbp_2", true, "setup_rising", "D");
}

TEST(Snapshot, HoldOfDfrbp2AgainstTheWholeSequence) {
  compare("snapshot_hold_dfrbp2", "sg13g2_dfrbp_2", true, "hold_rising", "D");
}

// the latch is left transparent by its set-up, so D reaches Q through it while the snapshot is taken
TEST(Snapshot, TransparentLatchOfDlhq1AgainstTheWholeSequence) {
  compare("snapshot_setup_dlhq1", "sg13g2_dlhq_1", true, "setup_falling", "D");
}

TEST(Snapshot, EnableLatchOfSlgcp1AgainstTheWholeSequence) {
  compare("snapshot_gate_slgcp1", "sg13g2_slgcp_1", true, "setup_rising", "GATE");
}

// A set-up that ngspice rejects leaves every point of its deck out with that error, and runs nothing else
TEST(Snapshot, AFailedSnapshotFailsEveryPointOfItsDeck) {
  auto folder = fresh("snapshot_failed");
  Bench bench;
  spice::Simulator simulator(bench.kit, folder, 1, bench.limits.max_points);
  spice::SnapshotPlan plan;
  plan.setup_deck = "* a cell that the deck never defines\nx1 a 0 nokit_cell\n.end\n";
  plan.start = 1e-9;
  plan.setup.stop = 1e-9;
  plan.setup.step = 1e-12;
  plan.setup.max_step = 1e-11;
  plan.setup.observe.state = true;
  plan.setup.observe.nodes = {"a"};
  plan.outputs = {"a"};
  plan.settle_bound = 1e-3;
  plan.deck = [](const std::string& state) { return "* never run\n" + state + ".end\n"; };
  auto deck = spice::SnapshotDeck::snapshot(plan);
  std::vector<spice::Outcome> outcomes(3);
  for (size_t k = 0; k < outcomes.size(); ++k) {
    spice::Point point;
    point.stop = 2e-9 + static_cast<double>(k) * 1e-10;
    point.step = 1e-12;
    point.max_step = 1e-11;
    point.observe.window_start = 1.5e-9;
    deck->submit(simulator, point, [&outcomes, k](const spice::Outcome& outcome) { outcomes[k] = outcome; });
  }
  simulator.drain();
  for (auto& outcome : outcomes) {
    EXPECT_FALSE(outcome.ok);
    EXPECT_NE(outcome.error.find("the snapshot of the set-up sequence failed"), std::string::npos) << outcome.error;
  }
  EXPECT_EQ(simulator.simulated(), 1);
  // a point asked for after the failure gets the same error
  spice::Point late;
  late.stop = 3e-9;
  late.observe.window_start = 2e-9;
  EXPECT_FALSE(spice::run_point(simulator, *deck, late).ok);
  EXPECT_EQ(simulator.simulated(), 1);
}

// The state is in each point's deck, so a point is never taken from the cache of another snapshot: with one node
// of the cached snapshot moved by 1 mV, the point runs again while the set-up comes from the cache
TEST(Snapshot, APointIsNeverRunFromAStaleSnapshot) {
  auto folder = fresh("snapshot_stale");
  SnapshotBench bench;
  auto cell = bench.constraints(bench.context);
  // removal needs no reference run; the bench's sequence as written alone
  TableChoice choice{&bench.arc("removal_rising", "RESET_B"), nullptr, true, 0};
  Coordinate point{bench.header.constraint_slews(0).front(), bench.header.constraint_slews(1).front()};
  double far = 200 * ps;
  {
    spice::Simulator simulator(bench.kit, folder, 1, bench.limits.max_points);
    verdict_at(simulator, cell, choice, point, far, {});
    EXPECT_EQ(simulator.simulated(), 2);
  }
  {
    spice::Simulator simulator(bench.kit, folder, 1, bench.limits.max_points);
    verdict_at(simulator, cell, choice, point, far, {});
    EXPECT_EQ(simulator.simulated(), 0);
    EXPECT_EQ(simulator.cached(), 2);
  }

  long edited = 0;
  for (auto& entry : fs::recursive_directory_iterator(folder / "cache")) {
    if (!entry.is_regular_file()) continue;
    std::ifstream stream(entry.path());
    auto value = nlohmann::json::parse(stream);
    if (!value.contains("state")) continue;
    auto& state = value.at("state");
    ASSERT_TRUE(state.contains("q"));
    state["q"] = state["q"].get<double>() + 1e-3;
    std::ofstream(entry.path()) << value.dump();
    ++edited;
  }
  ASSERT_EQ(edited, 1);

  spice::Simulator simulator(bench.kit, folder, 1, bench.limits.max_points);
  verdict_at(simulator, cell, choice, point, far, {});
  EXPECT_EQ(simulator.cached(), 1);
  EXPECT_EQ(simulator.simulated(), 1);
}

// Delay and transition of the preset arc of sg13g2_dllrq_1, where a re-proof at tt_1p20V_25C moved a transition
// by 0.59 percent, from the snapshot and with the whole sequence. Both lie about 1 percent from a run at reltol 1e-6
// and a twentieth of the time step, so the two benches differ by the integration's own error at the committed
// tolerances, and the bound here is the 0.5 percent that a re-proof is held to.
TEST(Snapshot, DelayAndTransitionAgainstTheWholeSequence) {
  Bench bench("sg13g2_dllrq_1");
  auto folder = fresh("snapshot_delay_dllrq1");
  spice::Simulator simulator(bench.kit, folder, 2, bench.limits.max_points);
  const Arc* preset = nullptr;
  for (auto& arc : bench.cell.arcs)
    if (arc.related_pin == "RESET_B" && arc.timing_type == "preset") preset = &arc;
  ASSERT_NE(preset, nullptr);
  auto& sequence = preset->sequences.front();
  double slew = 640.8 * ps, load = 3.8e-15;
  measure::Levels levels{bench.corner.vdd, bench.header.thresholds};
  std::vector<std::vector<double>> quantities;
  for (bool whole : {false, true}) {
    DeckContext context = bench.context;
    context.whole_sequence = whole;
    auto timing = bench_timing(sequence, bench.axis, bench.limits, bench.header.delay_loads().back());
    auto deck = delay_bench(context, sequence, timing, bench.axis, 100 * ps, load);
    EXPECT_EQ(deck->from_snapshot(), !whole);
    auto outcome = spice::run_point(simulator, *deck, delay_point(context, sequence, timing, bench.axis, slew, load));
    ASSERT_TRUE(outcome.ok) << outcome.error;
    quantities.push_back(sequence_quantities(outcome.observations, sequence, levels, bench.header.slew_derate));
  }
  ASSERT_EQ(quantities[0].size(), quantities[1].size());
  for (size_t k = 0; k < quantities[0].size(); ++k) {
    std::cout << "quantity " << k << ": " << quantities[0][k] / ps << " ps from the snapshot, " << quantities[1][k] / ps
              << " ps whole\n";
    EXPECT_NEAR(quantities[0][k] / quantities[1][k], 1.0, 0.005);
  }
}
