#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>

#include "characterise/pin_capacitance.h"
#include "core/error.h"
#include "spice_support.h"
#include "support.h"

using namespace overdrive;
using namespace overdrive::characterise;
using namespace test_support;

namespace {

const CapacitanceBench& bench_of(const CellDescription& cell, const std::string& pin) {
  for (auto& bench : cell.capacitance)
    if (bench.pin == pin) return bench;
  fail("no capacitance bench of " + pin);
}

PinCapacitance measure_pin(Bench& bench, const std::string& pin, bool rising, const std::string& folder) {
  spice::Simulator simulator(bench.kit, fresh(folder), 1, bench.limits.max_points);
  PinCapacitance result;
  submit_pin_capacitance(simulator, bench.context, bench_of(bench.cell, pin), rising, bench.axis,
                         [&](const PinCapacitance& done) { result = done; });
  simulator.drain();
  return result;
}

// Runs the sizing on a pin model whose time between thresholds at a current is time_of(current)
std::vector<double> sized_times(const std::function<double(double)>& time_of, double first, double slew, int runs) {
  std::vector<double> currents{first}, times;
  for (int k = 0; k < runs; ++k) {
    times.push_back(time_of(currents.back()));
    auto next = next_current(currents, times, slew, 5);
    if (!next) break;
    currents.push_back(*next);
  }
  return times;
}

}  // namespace

TEST(PinCapacitanceSizing, WithinTheBoundNeedsNoRepeat) {
  double slew = 40e-12;
  EXPECT_FALSE(next_current({10e-6}, {slew}, slew, 5));
  EXPECT_FALSE(next_current({10e-6}, {1.0499 * slew}, slew, 5));
  EXPECT_FALSE(next_current({10e-6}, {0.9501 * slew}, slew, 5));
  // just past the bound, on both sides
  auto slow = next_current({10e-6}, {1.0501 * slew}, slew, 5);
  auto fast = next_current({10e-6}, {0.9499 * slew}, slew, 5);
  ASSERT_TRUE(slow && fast);
  EXPECT_NEAR(*slow, 10.501e-6, 1e-12);
  EXPECT_NEAR(*fast, 9.499e-6, 1e-12);
}

TEST(PinCapacitanceSizing, TwiceTheGuessTakesTheStatedSlewAfterOneRepeat) {
  double slew = 40e-12, volts = 0.72, guess = 3e-15;
  double first = guess * volts / slew;
  auto linear = [&](double current) { return 2 * guess * volts / current; };
  auto times = sized_times(linear, first, slew, 4);
  ASSERT_EQ(times.size(), 2u);
  EXPECT_NEAR(times[0], 2 * slew, 1e-18);
  EXPECT_NEAR(times[1], slew, 1e-18);

  // half the guess, the other side
  auto small = [&](double current) { return 0.5 * guess * volts / current; };
  times = sized_times(small, first, slew, 4);
  ASSERT_EQ(times.size(), 2u);
  EXPECT_NEAR(times.back(), slew, 1e-18);
}

TEST(PinCapacitanceSizing, MillerChargeThatGrowsWithTimeConverges) {
  // 2 fF plus up to 2 fF more of an inner stage's charge as the pin slows, which a single rescale overshoots
  double slew = 40e-12, volts = 0.72;
  auto miller = [&](double current) {
    double time = 0;
    for (int k = 0; k < 200; ++k) {
      double farads = 2e-15 + 2e-15 * time / (time + 60e-12);
      time = farads * volts / current;
    }
    return time;
  };
  auto times = sized_times(miller, 3e-15 * volts / slew, slew, 4);
  EXPECT_GE(times.size(), 2u);
  EXPECT_LE(std::abs(times.back() - slew), 0.05 * slew) << times.back();
}

TEST(PinCapacitanceSizing, GarbledInputsFail) {
  EXPECT_THROW(next_current({}, {}, 40e-12, 5), Error);
  EXPECT_THROW(next_current({1e-6}, {}, 40e-12, 5), Error);
  EXPECT_THROW(next_current({0}, {40e-12}, 40e-12, 5), Error);
  EXPECT_THROW(next_current({1e-6}, {-1e-12}, 40e-12, 5), Error);
  EXPECT_THROW(next_current({1e-6}, {std::nan("")}, 40e-12, 5), Error);
  EXPECT_THROW(next_current({1e-6}, {40e-12}, 0, 5), Error);
}

TEST(PinCapacitanceSizing, APinThatNeverCrossesFailsClearly) {
  measure::ObserveRequest request;
  request.nodes = {"d"};
  request.levels = {0.24, 0.6, 0.96};
  measure::Observations run;
  run.levels = request.levels;
  measure::NodeObservation node;
  node.node = "d";
  node.final_value = node.maximum = 0.5;
  node.crossings.resize(3);
  node.crossings[0].push_back({1e-9, true});
  run.nodes.push_back(node);
  run.end_time = 2e-9;
  liberty::Thresholds pct;
  pct.input_rise = pct.input_fall = pct.output_rise = pct.output_fall = 50;
  pct.slew_lower_rise = pct.slew_lower_fall = 20;
  pct.slew_upper_rise = pct.slew_upper_fall = 80;
  measure::Levels levels{1.2, pct};
  auto message = message_of([&] { threshold_time(run, "d", true, levels); });
  EXPECT_NE(message.find("never crossed both slew thresholds"), std::string::npos) << message;
  EXPECT_NE(message.find("0.96 V"), std::string::npos) << message;
}

TEST(PinCapacitanceBench, TwiceTheGuessStillTakesTheStatedSlew) {
  // CLK of sg13g2_dfrbp_2 is near 3 fF at 40 ps, so a 1.5 fF guess makes it twice the guess
  Bench bench;
  auto aimed = measure_pin(bench, "CLK", true, "pin_cap_aimed");
  ASSERT_TRUE(aimed.error.empty()) << aimed.error;
  bench.limits.cap_guess = 0.5 * aimed.farads;
  auto halved = measure_pin(bench, "CLK", true, "pin_cap_halved_guess");
  ASSERT_TRUE(halved.error.empty()) << halved.error;
  std::cout << "CLK rise: " << aimed.farads * 1e15 << " fF in " << aimed.runs << " runs (" << aimed.time * 1e12 << " ps), "
            << halved.farads * 1e15 << " fF in " << halved.runs << " runs (" << halved.time * 1e12 << " ps) from a guess of "
            << bench.limits.cap_guess * 1e15 << " fF\n";
  EXPECT_GE(halved.runs, 2);
  EXPECT_LE(std::abs(halved.time - bench.corner.pin_slew), 0.05 * bench.corner.pin_slew);
  EXPECT_LE(std::abs(aimed.time - bench.corner.pin_slew), 0.05 * bench.corner.pin_slew);
  EXPECT_NEAR(halved.farads / aimed.farads, 1.0, 0.02);
}

TEST(PinCapacitanceBench, APinStillOffItsSlewAfterTheLastRunFails) {
  Bench bench;
  bench.limits.cap_guess = 1e-15;
  bench.limits.cap_runs = 2;
  bench.limits.cap_slew_pct = 0.01;
  auto result = measure_pin(bench, "CLK", false, "pin_cap_off_slew");
  EXPECT_EQ(result.runs, 2);
  EXPECT_NE(result.error.find("after 2 runs"), std::string::npos) << result.error;
  EXPECT_EQ(result.farads, 0);
}

TEST(PinCapacitanceBench, ACornerWithNoStatedSlewFails) {
  Bench bench;
  bench.corner.pin_slew = 0;
  auto message = message_of([&] { capacitance_setup(bench.context, bench_of(bench.cell, "D"), true, bench.axis); });
  EXPECT_NE(message.find("states no pin_slew_ps"), std::string::npos) << message;
}

TEST(PinCapacitanceBench, ASlowRampPinTakesTenTimeUnits) {
  Bench bench;
  bench.corner.slow_ramp_pins = {"sg13g2_dfrbp_2/D"};
  auto setup = capacitance_setup(bench.context, bench_of(bench.cell, "D"), true, bench.axis);
  EXPECT_NEAR(setup.slew, bench.limits.cap_slow_units * bench.axis.unit, 1e-18);
  auto other = capacitance_setup(bench.context, bench_of(bench.cell, "CLK"), true, bench.axis);
  EXPECT_NEAR(other.slew, bench.corner.pin_slew, 1e-18);
}
