#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>

#include <gtest/gtest.h>

#include "characterise/cell.h"
#include "characterise/characterise.h"
#include "characterise/corner.h"
#include "characterise/leakage.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "liberty/header.h"
#include "measure/power.h"
#include "measure/timing.h"
#include "spice/simulator.h"
#include "spice_support.h"

using namespace overdrive;
using namespace overdrive::characterise;
using namespace test_support;

namespace {

const StoredState& state_named(const std::vector<StoredState>& states, const std::string& when) {
  for (auto& state : states)
    if (state.when == when) return state;
  fail("no stored state " + when);
}

// Both windows of one stored state, then its leakage power
double leakage_of(spice::Simulator& simulator, const Bench& bench, const StoredState& state) {
  spice::Batch batch;
  batch.deck = leakage_deck(bench.context, state, bench.axis);
  for (int window : {0, 1}) batch.points.push_back(leakage_point(bench.context, state, bench.axis, window));
  auto outcomes = simulator.run(batch);
  for (auto& outcome : outcomes)
    if (!outcome.ok) fail(state.when + ": " + outcome.error);
  return state_leakage(outcomes[0].observations, outcomes[1].observations, state, bench.context, bench.axis);
}

struct EdgeRun {
  BenchTiming timing;
  double stop = 0;
  measure::Observations observations;
};

// One point of the product's delay bench for a sequence
EdgeRun delay_run(spice::Simulator& simulator, const Bench& bench, const Sequence& sequence, double slew, double load) {
  EdgeRun run;
  run.timing = bench_timing(sequence, bench.axis, bench.limits, bench.header.delay_loads().back());
  spice::Batch batch;
  batch.deck = delay_deck(bench.context, sequence, run.timing, bench.axis, 1e-10, load);
  batch.points.push_back(delay_point(bench.context, sequence, run.timing, bench.axis, slew, load));
  run.stop = batch.points.front().stop;
  auto outcome = simulator.run(batch).front();
  if (!outcome.ok) fail(outcome.error);
  run.observations = outcome.observations;
  return run;
}

// One slew of the product's bench for an input's own edge: timed at the lightest load, which is also every output's
// load, and the outputs held
EdgeRun input_run(spice::Simulator& simulator, const Bench& bench, const Sequence& sequence, const StoredState& state,
                  double slew) {
  auto& header = bench.header;
  double load = header.delay_loads().front();
  EdgeRun run;
  run.timing = bench_timing(sequence, bench.axis, bench.limits, load);
  double first_ramp = measure::full_ramp(header.delay_slews().front(), header.thresholds, sequence.timed_rising(),
                                         header.slew_derate);
  spice::Batch batch;
  batch.deck = delay_deck(bench.context, sequence, run.timing, bench.axis, first_ramp, load);
  batch.points.push_back(delay_point(bench.context, sequence, run.timing, bench.axis, slew, load));
  run.stop = batch.points.front().stop;
  auto outcome = simulator.run(batch).front();
  if (!outcome.ok) fail(outcome.error);
  run.observations = outcome.observations;

  std::map<std::string, int> held;
  for (auto& [output, level] : state.outputs) held[node_name(output)] = level;
  measure::check_held(run.observations, held, measure::Levels{bench.corner.vdd, header.thresholds});
  return run;
}

}  // namespace

// The two stored values under the same inputs leak through different paths, and a state whose outputs disagree
// with what its sequence wrote must be refused rather than measured
TEST(LeakageBench, StoredStatesOfOnePairDifferAndAWrongStateIsRejected) {
  auto folder = fresh("leakage_pair");
  Bench bench;
  spice::Simulator simulator(bench.kit, folder / "product", 1, bench.limits.max_points);
  auto states = stored_states(bench.cell);
  auto& high = state_named(states, "!CLK & !D & RESET_B & Q & !Q_N");
  auto& low = state_named(states, "!CLK & !D & RESET_B & !Q & Q_N");
  ASSERT_EQ(high.inputs, low.inputs);

  double high_power = leakage_of(simulator, bench, high);
  double low_power = leakage_of(simulator, bench, low);
  std::cout << "leakage with Q high " << high_power * 1e12 << " pW, with Q low " << low_power * 1e12 << " pW\n";
  EXPECT_GT(high_power, 0);
  EXPECT_GT(low_power, 0);

  // Each value has settled to within 1 percent over its two windows, and the pair measured 722 and 596 pW (17
  // percent of the larger apart), so we ask for 10 percent. Equal values would mean both runs held one state.
  double larger = std::max(high_power, low_power);
  EXPECT_GT(std::abs(high_power - low_power), 0.10 * larger)
      << "Q high " << high_power << " W, Q low " << low_power << " W";

  // Outputs of Q high, sequence of Q low. It gets its own cache so that ngspice runs it, because its deck and
  // points are those of the Q low runs.
  StoredState wrong = high;
  wrong.sequence = low.sequence;
  spice::Simulator unshared(bench.kit, folder / "wrong", 1, bench.limits.max_points);
  try {
    double power = leakage_of(unshared, bench, wrong);
    ADD_FAILURE() << "a state written as Q low but claiming Q high gave " << power << " W";
  } catch (const Error& error) {
    std::string text = error.what();
    std::cout << "wrong state: " << text << "\n";
    EXPECT_NE(text.find("not the one written"), std::string::npos) << text;
  }
}

// The product's energy of one CLK to Q rise against the supply charge that ngspice integrates in a hand-written
// deck, with the leakage and the C VDD^2 of Q's load taken out in the test's own arithmetic
TEST(EnergyBench, ClockToQRiseAgainstIntegratedSupplyCurrent) {
  auto folder = fresh("energy_clk_to_q");
  Bench bench;
  auto& rise = bench.cell.arcs[0].sequences[0];
  auto& fall = bench.cell.arcs[0].sequences[1];
  ASSERT_TRUE(rise.expect.at("Q"));
  ASSERT_FALSE(rise.expect.at("Q_N"));
  ASSERT_FALSE(fall.expect.at("Q"));
  double slew = 0.174e-9, load = 0.039e-12, leakage = 0.7e-9;
  spice::Simulator simulator(bench.kit, folder / "product", 1, bench.limits.max_points);

  // product
  auto product = delay_run(simulator, bench, rise, slew, load);
  double energy = run_energy(product.observations, bench.context, product.timing.timed_start, load, leakage);

  // The deck states its edge and window as numbers, so we stop here if the product's bench has moved away from them.
  constexpr double vdd = 1.2, ramp = 0.29e-9, edge_start = 12.062e-9, run_stop = 15.22e-9;
  ASSERT_NEAR(measure::full_ramp(slew, bench.header.thresholds, true, bench.header.slew_derate), ramp, 1e-15);
  ASSERT_NEAR(product.timing.timed_start, edge_start, 1e-15) << "direct_energy.sp needs the new edge start";
  ASSERT_NEAR(product.stop, run_stop, 1e-15) << "direct_energy.sp needs the new stop";
  ASSERT_NEAR(product.observations.end_time, run_stop, 1e-15);

  // direct deck
  double charge = direct_measure(root() / "tests/cases/direct_energy.sp", "charge", folder);
  double window = run_stop - edge_start;
  double direct = -charge * vdd - leakage * window - load * vdd * vdd;

  // swapped edge, in its own window
  auto swapped = delay_run(simulator, bench, fall, slew, load);
  double swapped_energy = run_energy(swapped.observations, bench.context, swapped.timing.timed_start, load, leakage);

  std::cout << "CLK to Q rise energy: product " << energy * 1e15 << " fJ from "
            << product.observations.charge.at("vdd_supply") * 1e15 << " fC, direct deck " << direct * 1e15
            << " fJ from " << -charge * 1e15 << " fC over " << window * 1e9 << " ns; CLK to Q fall "
            << swapped_energy * 1e15 << " fJ\n";

  // The two agreed within 0.1 percent. A 1 percent bound fails a factor of 2 and any error in the loads taken
  // out (one load is 56 fJ against about 31 fJ), and also the fall edge, whose energy is only about 3 percent
  // above the rise's because Q_N's load is charged and taken out there instead of Q's.
  constexpr double bound = 0.01;
  EXPECT_NEAR(energy / direct, 1.0, bound) << "product " << energy << " J, direct deck " << direct << " J";
  EXPECT_GT(std::abs(swapped_energy / direct - 1.0), bound) << "fall " << swapped_energy << " J, rise " << direct << " J";
}

// The product's energy of CLK's own rise and fall with Q held at 1, against the supply charge over the same two
// windows of a hand-written deck, with the leakage taken out in the test's own arithmetic
TEST(EnergyBench, InputPinRiseAndFallAgainstIntegratedSupplyCurrent) {
  auto folder = fresh("energy_clk_input");
  Bench bench;
  auto states = passive_states(bench.cell, "CLK");
  auto& state = state_named(states, "!CLK & D & RESET_B & Q & !Q_N");
  double slew = bench.header.delay_slews().front(), load = bench.header.delay_loads().front(), leakage = 0.7e-9;
  ASSERT_NEAR(slew, 18.6e-12, 1e-18);
  ASSERT_NEAR(load, 1e-15, 1e-21);
  spice::Simulator simulator(bench.kit, folder / "product", 1, bench.limits.max_points);

  // rise and fall sequences, as the product builds them
  Sequence rise = own_edge(state, "CLK", true);
  Sequence fall = own_edge(state, "CLK", false);

  // product
  auto product_rise = input_run(simulator, bench, rise, state, slew);
  auto product_fall = input_run(simulator, bench, fall, state, slew);
  double rise_energy =
      run_energy(product_rise.observations, bench.context, product_rise.timing.timed_start, load, leakage);
  double fall_energy =
      run_energy(product_fall.observations, bench.context, product_fall.timing.timed_start, load, leakage);

  // The deck states both windows as numbers, so we stop here if the product's bench has moved away from them.
  constexpr double vdd = 1.2, ramp = 31e-12, rise_start = 12.215e-9, fall_start = 14.658e-9, rise_stop = 14.658e-9,
                   fall_stop = 17.101e-9;
  const char* moved = "direct_input_energy.sp needs the product's new timing";
  ASSERT_NEAR(measure::full_ramp(slew, bench.header.thresholds, true, bench.header.slew_derate), ramp, 1e-15);
  ASSERT_NEAR(measure::full_ramp(slew, bench.header.thresholds, false, bench.header.slew_derate), ramp, 1e-15);
  ASSERT_NEAR(product_rise.timing.timed_start, rise_start, 1e-15) << moved;
  ASSERT_NEAR(product_rise.stop, rise_stop, 1e-15) << moved;
  ASSERT_NEAR(product_rise.observations.end_time, rise_stop, 1e-15) << moved;
  ASSERT_NEAR(product_fall.timing.timed_start, fall_start, 1e-15) << moved;
  ASSERT_NEAR(product_fall.stop, fall_stop, 1e-15) << moved;
  ASSERT_NEAR(product_fall.observations.end_time, fall_stop, 1e-15) << moved;

  // One deck holds both edges only while the fall run's set-up rise of CLK is the rise run's timed edge.
  auto setup = setup_waveforms(bench.cell, fall, fall.steps.size() - 1, product_fall.timing, bench.axis, vdd).at("CLK");
  ASSERT_GE(setup.size(), 4u);
  ASSERT_NEAR(setup[setup.size() - 4], rise_start, 1e-15) << moved;
  ASSERT_NEAR(setup[setup.size() - 2], rise_start + ramp, 1e-15) << moved;
  ASSERT_DOUBLE_EQ(setup.back(), vdd);

  // direct deck
  auto output = run_ngspice(root() / "tests/cases/direct_input_energy.sp", folder);
  double rise_charge = measured(output, "rise_charge"), fall_charge = measured(output, "fall_charge");
  ASSERT_GT(measured(output, "q_lowest"), 0.9 * vdd) << "the hand deck did not hold Q high";
  ASSERT_LT(measured(output, "q_n_highest"), 0.1 * vdd) << "the hand deck did not hold Q_N low";
  double direct_rise = -rise_charge * vdd - leakage * (rise_stop - rise_start);
  double direct_fall = -fall_charge * vdd - leakage * (fall_stop - fall_start);

  std::cout << "CLK rise energy with Q held high: product " << rise_energy * 1e15 << " fJ from "
            << product_rise.observations.charge.at("vdd_supply") * 1e15 << " fC, direct deck " << direct_rise * 1e15
            << " fJ from " << -rise_charge * 1e15 << " fC\n"
            << "CLK fall energy with Q held high: product " << fall_energy * 1e15 << " fJ from "
            << product_fall.observations.charge.at("vdd_supply") * 1e15 << " fC, direct deck " << direct_fall * 1e15
            << " fJ from " << -fall_charge * 1e15 << " fC\n"
            << "leakage taken out " << leakage * 1e12 << " pW over " << (rise_stop - rise_start) * 1e9 << " ns each\n";

  // Both edges agreed within 0.12 percent, so we ask for 1 percent. That fails a factor of 2 and also a swapped
  // edge, because the fall draws about 63 percent more than the rise here (12.3 against 7.6 fJ). The leakage
  // taken out is under 0.03 percent of the rise, so this test does not tell which leakage the product uses.
  constexpr double bound = 0.01;
  EXPECT_NEAR(rise_energy / direct_rise, 1.0, bound)
      << "rise: product " << rise_energy << " J, direct deck " << direct_rise << " J";
  EXPECT_NEAR(fall_energy / direct_fall, 1.0, bound)
      << "fall: product " << fall_energy << " J, direct deck " << direct_fall << " J";
  EXPECT_GT(std::abs(rise_energy / direct_fall - 1.0), bound)
      << "product rise " << rise_energy << " J, direct fall " << direct_fall << " J";
  EXPECT_GT(std::abs(fall_energy / direct_rise - 1.0), bound)
      << "product fall " << fall_energy << " J, direct rise " << direct_rise << " J";
}

// A held state's currents are picoamperes near threshold, below ngspice's default abstol of 1 pA, so every leakage
// deck lowers it to 1 fA after the common options (Design review R10-2)
TEST(LeakageBench, DeckLowersTheCurrentFloorToOneFemtoampere) {
  Bench bench;
  auto states = stored_states(bench.cell);
  auto deck = leakage_deck(bench.context, states.front(), bench.axis);
  auto common = deck.find(".option " + bench.limits.options);
  auto lowered = deck.find(".option abstol=1e-15");
  ASSERT_NE(common, std::string::npos);
  ASSERT_NE(lowered, std::string::npos);
  EXPECT_GT(lowered, common);
  EXPECT_EQ(bench.limits.options.find("abstol"), std::string::npos);
}
