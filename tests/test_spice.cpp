#include <array>
#include <chrono>
#include <iostream>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/cell.h"
#include "characterise/characterise.h"
#include "characterise/corner.h"
#include "characterise/pin_capacitance.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "liberty/header.h"
#include "spice/deck.h"
#include "spice/pool.h"
#include "spice/session.h"
#include "spice/simulator.h"
#include "spice_support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace overdrive::characterise;
using namespace test_support;

namespace {

nlohmann::json point(const std::map<std::string, double>& params, double stop, double max_step, long max_points,
                     std::vector<std::string> nodes, std::vector<double> levels, double window = 0) {
  return {{"params", params},
          {"tran", {{"step", max_step / 10}, {"stop", stop}, {"max_step", max_step}}},
          {"observe", {{"window_start", window}, {"nodes", nodes}, {"supplies", {"vdd_supply"}}, {"levels", levels}}},
          {"max_points", max_points}};
}

// a run that passes every check, for the failure cases to spoil one at a time
spice::RunEnd good_end() {
  spice::RunEnd end;
  end.mapped = true;
  end.status = "--ready--";
  end.end_time = 10e-9;
  end.stop = 10e-9;
  end.max_points = 1000;
  return end;
}

}  // namespace

TEST(RunFailure, GoodRunPasses) { EXPECT_EQ(spice::run_failure(good_end()), ""); }

TEST(RunFailure, StatusMustReportTheTransient) {
  auto end = good_end();
  end.status = "op";
  auto text = spice::run_failure(end);
  EXPECT_NE(text.find("did not report the transient"), std::string::npos) << text;
  EXPECT_NE(text.find("'op'"), std::string::npos) << text;
  end.status.clear();
  EXPECT_NE(spice::run_failure(end), "");
}

TEST(RunFailure, ProgressWithoutReadyDependsOnTheStopTime) {
  // ngspice can end a complete run on its last progress report instead of --ready--
  auto end = good_end();
  end.status = "tran: 99.4%";
  EXPECT_EQ(spice::run_failure(end), "");
  end.end_time = end.stop * 0.994;
  auto text = spice::run_failure(end);
  EXPECT_NE(text.find("short of"), std::string::npos) << text;
}

TEST(RunFailure, OverThePointLimitFails) {
  auto end = good_end();
  end.over_limit = true;
  auto text = spice::run_failure(end);
  EXPECT_NE(text.find("passed 1000 accepted time points"), std::string::npos) << text;
}

TEST(RunFailure, ErrorTextFails) {
  auto end = good_end();
  end.error_seen = true;
  end.error_text = "stderr Error: timestep too small";
  EXPECT_EQ(spice::run_failure(end), "stderr Error: timestep too small");
}

TEST(RunFailure, EndShortOfStopFails) {
  auto end = good_end();
  end.end_time = 4e-9;
  auto text = spice::run_failure(end);
  EXPECT_NE(text.find("short of"), std::string::npos) << text;

  // a last time point a rounding step below the stop time still counts as complete
  end.end_time = end.stop * (1 - 1e-12);
  EXPECT_EQ(spice::run_failure(end), "");
}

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

TEST(Pool, RepliesComeBackAsWorkersFinishAndAFailureStaysWithItsJob) {
  auto folder = fresh("pool_order");
  spice::Pool pool(2, folder, spice::Kit::open("ihp-sg13g2"));
  std::string bad = "* bad deck\n.lib cornerMOSlv.lib mos_tt\nvdd_supply a 0 1.2\nxm a a 0 0 sg13g2_nosuchdevice w=1u l=1u\n.end\n";
  std::string good = "* good deck\nvdd_supply a 0 1.2\nr1 a 0 1k\n.end\n";
  auto job = [&](const std::string& deck) {
    return nlohmann::json{{"deck", deck}, {"points", {point({}, 1e-9, 1e-10, 1000, {"a"}, {0.6})}}};
  };
  std::map<long, bool> expect_ok;
  for (auto* deck : {&good, &bad, &good, &good, &bad, &good}) expect_ok[pool.submit(job(*deck))] = deck == &good;
  EXPECT_EQ(pool.owed(), 6);
  std::set<long> seen;
  while (pool.owed() > 0) {
    auto [id, reply] = pool.next();
    EXPECT_TRUE(seen.insert(id).second) << id;
    ASSERT_EQ(reply["results"].size(), 1u);
    EXPECT_EQ(reply["results"][0]["ok"].get<bool>(), expect_ok.at(id)) << reply.dump();
  }
  EXPECT_EQ(seen.size(), 6u);
  EXPECT_GE(pool.loads(), 2);
  EXPECT_THROW(pool.next(), Error);
  // a batch after the stream still comes back in job order
  auto replies = pool.run({job(bad), job(good)});
  EXPECT_FALSE(replies[0]["results"][0]["ok"].get<bool>());
  EXPECT_TRUE(replies[1]["results"][0]["ok"].get<bool>());
}

// A worker that has loaded its share of decks is started afresh, and the next job of its deck loads it again
TEST(Pool, AWorkerStartsAfreshAfterItsShareOfLoads) {
  auto folder = fresh("pool_restart");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"), 2);
  std::string first = "* first\nvdd_supply a 0 1.2\nr1 a 0 1k\n.end\n";
  std::string second = "* second\nvdd_supply a 0 1.2\nr1 a 0 2k\n.end\n";
  auto job = [&](const std::string& deck) {
    return nlohmann::json{{"deck", deck}, {"points", {point({}, 1e-9, 1e-10, 1000, {"a"}, {0.6})}}};
  };
  auto replies = pool.run({job(first), job(second), job(second), job(first), job(second)});
  for (auto& reply : replies) EXPECT_TRUE(reply["results"][0]["ok"].get<bool>()) << reply.dump();
  // the worker keeps its deck where a job of it waits: first is loaded and serves both its jobs, second is loaded
  // and spends the worker's share, and the fresh worker loads second again for its other two jobs
  EXPECT_EQ(pool.loads(), 3);
  EXPECT_EQ(pool.restarts(), 1);
  EXPECT_THROW(spice::Pool(1, folder, spice::Kit::open("ihp-sg13g2"), 0), Error);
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

// Waveforms and loads altered in place, with no reset, must give each point its own run: A, B, then A again
TEST(Session, AlteredWaveformsRepeatWithoutReset) {
  auto folder = fresh("alter_in_place");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"));
  std::string deck = "* rc\nvdd_supply s 0 1\nv_a a 0 pwl(0 0 1n 0 1.1n 1)\nr1 a b 1k\nc_b b 0 1p\n.end\n";
  auto at = [](double edge, double load) {
    auto value = point({}, 10e-9, 5e-11, 100000, {"b"}, {0.5});
    value["alters"] = {{"@v_a[pwl]", {0.0, 0.0, edge, 0.0, edge + 1e-10, 1.0}}, {"@c_b[capacitance]", {load}}};
    return value;
  };
  auto replies = pool.run({{{"deck", deck}, {"points", {at(2e-9, 1e-12), at(3e-9, 2e-12), at(2e-9, 1e-12)}}}});
  auto crossing = [&](int k) {
    auto& result = replies[0]["results"][k];
    if (!result["ok"].get<bool>()) fail(result["error"].get<std::string>());
    return result["observations"]["nodes"][0]["crossings"][0][0][0].get<double>();
  };
  // an RC of 1 ns crosses half way 0.69 ns after the edge's middle, and 2 ns of RC takes twice as long
  EXPECT_NEAR(crossing(0) - 2.05e-9, 0.693e-9, 0.02e-9);
  EXPECT_NEAR(crossing(1) - 3.05e-9, 1.386e-9, 0.04e-9);
  EXPECT_DOUBLE_EQ(crossing(2), crossing(0));

  // a device that the deck does not hold is an error, not a silent run
  auto wrong = at(2e-9, 1e-12);
  wrong["alters"] = {{"@v_nosuch[pwl]", {0.0, 0.0, 1e-9, 1.0}}};
  replies = pool.run({{{"deck", deck}, {"points", {wrong}}}});
  EXPECT_FALSE(replies[0]["results"][0]["ok"].get<bool>()) << replies[0].dump();
}

// An altered edge meant to fall with an edge of the deck text must reach ngspice at the same time. Sent 1e-19 s
// apart (12 digits against the deck's 9), the two breakpoints stopped this run with a time step too small.
TEST(Session, AlteredEdgeMeetsAnEdgeOfTheDeckText) {
  EXPECT_EQ(spice::spice_number(1.13258221001e-08), "1.13258221e-08");
  auto folder = fresh("coincident_edges");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"));
  std::ifstream stream(root() / "tests/cases/coincident_edges.sp");
  std::stringstream deck;
  deck << stream.rdbuf();
  ASSERT_NE(deck.str().find("v_set_b SET_B 0 pwl(0 1.32 1.13258221e-08"), std::string::npos);
  auto run = point({}, 1.9e-8, 1.853e-10, 40000, {"q", "q_n"}, {0.66});
  run["alters"] = {{"@v_reset_b[pwl]", {0.0, 0.0, 2.26516442e-09, 0.0, 2.29616442e-09, 1.32, 1.13258221001e-08, 1.32,
                                        1.13568221e-08, 0.0, 1.35909865e-08, 0.0, 1.36219865e-08, 1.32, 1.58561509e-08,
                                        1.32, 1.58871509e-08, 0.0}}};
  auto replies = pool.run({{{"deck", deck.str()}, {"points", {run}}}});
  EXPECT_TRUE(replies[0]["results"][0]["ok"].get<bool>()) << replies[0].dump();
}

// A snapshot's run reports every node's last value beside its observations, and none of a device's own nodes
TEST(Session, StateHoldsEveryNodeAtTheEnd) {
  auto folder = fresh("state_at_end");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"));
  std::string deck = "* rc into an inverter\n.lib cornerMOSlv.lib mos_tt\nvdd_supply s 0 1.2\nv_a a 0 pwl(0 0 1n 0 1.1n 1.2)\n"
                     "r1 a b 1k\nc_b b 0 1p\nxn c b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\nxp c b s s sg13_lv_pmos w=1u l=0.13u ng=1\n.end\n";
  auto run = point({}, 6e-9, 5e-11, 100000, {"b"}, {0.6});
  run["observe"]["state"] = true;
  auto replies = pool.run({{{"deck", deck}, {"points", {run}}}});
  auto& result = replies[0]["results"][0];
  ASSERT_TRUE(result["ok"].get<bool>()) << result.dump();
  auto observations = measure::observations_from_json(result["observations"]);
  ASSERT_EQ(observations.state.count("b"), 1u);
  EXPECT_DOUBLE_EQ(observations.state.at("b"), observations.node("b").final_value);
  EXPECT_NEAR(observations.state.at("a"), 1.2, 1e-9);
  EXPECT_LT(observations.state.at("c"), 0.01);
  for (auto& [node, volts] : observations.state) EXPECT_EQ(node.find('#'), std::string::npos) << node;

  // and a run that does not ask for it reports none
  auto plain = point({}, 6e-9, 5e-11, 100000, {"b"}, {0.6});
  replies = pool.run({{{"deck", deck}, {"points", {plain}}}});
  EXPECT_FALSE(replies[0]["results"][0]["observations"].contains("state"));
}

// With a swing asked for, each node's highest less lowest voltage from the window start on: a node held still has
// none, and the RC node still charging has the rise it made in the window
TEST(Session, StateSwingCoversTheWindowAlone) {
  auto folder = fresh("state_swing");
  spice::Pool pool(1, folder, spice::Kit::open("ihp-sg13g2"));
  std::string deck = "* rc\nvdd_supply s 0 1.2\nv_a a 0 pwl(0 0 1n 0 1.001n 1.2)\nr1 a b 1k\nc_b b 0 1p\n.end\n";
  auto run = point({}, 3e-9, 1e-11, 100000, {"b"}, {0.6});
  run["observe"]["window_start"] = 2e-9;
  run["observe"]["state"] = true;
  run["observe"]["state_swing"] = true;
  auto replies = pool.run({{{"deck", deck}, {"points", {run}}}});
  auto& result = replies[0]["results"][0];
  ASSERT_TRUE(result["ok"].get<bool>()) << result.dump();
  auto observations = measure::observations_from_json(result["observations"]);
  ASSERT_EQ(observations.state_swing.count("a"), 1u);
  ASSERT_EQ(observations.state_swing.count("b"), 1u);
  EXPECT_LT(observations.state_swing.at("a"), 1e-9);
  // 1.2 V (exp(-1) - exp(-2)) from 2 ns to 3 ns with a 1 ns time constant
  EXPECT_NEAR(observations.state_swing.at("b"), 1.2 * (std::exp(-1.0) - std::exp(-2.0)), 0.01);
}

// The workers' CPU is counted for runs simulated, and none for a run from the cache. One worker on one thread
// can't spend more CPU on a run than the time it took.
TEST(Simulator, WorkerCpuIsCountedForSimulatedRunsAlone) {
  auto folder = fresh("worker_cpu");
  std::string deck = "* rc\nvdd_supply a 0 pwl(0 0 1n 0 1.1n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n";
  spice::Point run;
  run.stop = 200e-9;
  run.max_step = 1e-12;
  run.step = 1e-13;
  run.observe.nodes = {"b"};
  run.observe.levels = {0.5};
  spice::Tally tally;
  {
    spice::Simulator simulator(spice::Kit::open("ihp-sg13g2"), folder, 1, 1000000);
    auto started = std::chrono::steady_clock::now();
    simulator.submit(deck, run, [](const spice::Outcome& outcome) { ASSERT_TRUE(outcome.ok) << outcome.error; }, &tally);
    simulator.drain();
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    EXPECT_GT(tally.cpu, 0.0);
    EXPECT_LE(tally.cpu, wall);
    EXPECT_DOUBLE_EQ(simulator.cpu(), tally.cpu);
  }
  spice::Simulator again(spice::Kit::open("ihp-sg13g2"), folder, 1, 1000000);
  double before = tally.cpu;
  again.submit(deck, run, [](const spice::Outcome& outcome) { EXPECT_TRUE(outcome.cached); }, &tally);
  again.drain();
  EXPECT_EQ(tally.cached, 1);
  EXPECT_DOUBLE_EQ(tally.cpu, before);
  EXPECT_EQ(again.cpu(), 0.0);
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

// The timed output takes the point's load and the other output the description's 10 fF, in both orders, in the
// points' alters and in the deck's first loads
TEST(Characterise, DelayRunsLoadTheOtherOutputWithItsOwnLoad) {
  Bench bench;
  auto& sequence = bench.cell.arcs[0].sequences[0];
  auto timing = bench_timing(sequence, bench.axis, bench.limits, bench.header.delay_loads().back());
  double load = 46.8e-15;
  auto q = delay_point(bench.context, sequence, timing, bench.axis, 96.6e-12, load, "Q");
  EXPECT_DOUBLE_EQ(q.alters.at("@c_q[capacitance]").at(0), load);
  EXPECT_DOUBLE_EQ(q.alters.at("@c_q_n[capacitance]").at(0), 10e-15);
  auto q_n = delay_point(bench.context, sequence, timing, bench.axis, 96.6e-12, load, "Q_N");
  EXPECT_DOUBLE_EQ(q_n.alters.at("@c_q[capacitance]").at(0), 10e-15);
  EXPECT_DOUBLE_EQ(q_n.alters.at("@c_q_n[capacitance]").at(0), load);
  auto alike = delay_point(bench.context, sequence, timing, bench.axis, 96.6e-12, load);
  EXPECT_DOUBLE_EQ(alike.alters.at("@c_q_n[capacitance]").at(0), load);
  auto text = delay_bench(bench.context, sequence, timing, bench.axis, 1e-10, 1e-15, "Q")->text();
  EXPECT_NE(text.find("c_q Q 0 1e-15\n"), std::string::npos) << text;
  EXPECT_NE(text.find("c_q_n Q_N 0 1e-14\n"), std::string::npos) << text;
}

TEST(Characterise, PinCapacitanceAgainstIntegratedCharge) {
  // the same 40 ps between the slew thresholds as the constant current, by a voltage ramp in a hand-written deck
  auto folder = fresh("pin_charge");
  Bench bench;
  ASSERT_NEAR(bench.corner.pin_slew, 40e-12, 1e-15) << "tests/cases/direct_pin_charge.sp ramps D in 40 ps";
  const CapacitanceBench* pin = nullptr;
  for (auto& item : bench.cell.capacitance)
    if (item.pin == "D") pin = &item;
  ASSERT_NE(pin, nullptr);
  spice::Simulator simulator(bench.kit, folder, 1, bench.limits.max_points);
  PinCapacitance ramp;
  submit_pin_capacitance(simulator, bench.context, *pin, true, bench.axis, [&](const PinCapacitance& done) { ramp = done; });
  simulator.drain();
  ASSERT_TRUE(ramp.error.empty()) << ramp.error;
  double charge = direct_measure(root() / "tests/cases/direct_pin_charge.sp", "cap_d", folder);
  std::cout << "D rise capacitance: constant current " << ramp.farads * 1e15 << " fF, integrated charge " << charge * 1e15
            << " fF\n";
  EXPECT_NEAR(ramp.farads / charge, 1.0, 0.10) << "constant current " << ramp.farads << " F, integrated charge " << charge << " F";
}
