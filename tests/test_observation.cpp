#include <gtest/gtest.h>

#include "core/error.h"
#include "measure/observation.h"
#include "measure/timing.h"

using namespace overdrive;
using namespace overdrive::measure;

namespace {

liberty::Thresholds kit_thresholds() {
  liberty::Thresholds t;
  t.input_rise = t.input_fall = t.output_rise = t.output_fall = 50;
  t.slew_lower_rise = t.slew_lower_fall = 20;
  t.slew_upper_rise = t.slew_upper_fall = 80;
  return t;
}

ObserveRequest request_for(std::vector<std::string> nodes, double start = 0) {
  ObserveRequest request;
  request.window_start = start;
  request.nodes = std::move(nodes);
  request.supplies = {"vdd_supply"};
  request.levels = Levels{1.0, kit_thresholds()}.all();
  return request;
}

}  // namespace

TEST(Recorder, CrossingsAreInterpolatedBetweenTimePoints) {
  Recorder recorder(request_for({"a"}));
  recorder.add(0, {0.0}, {0});
  recorder.add(1e-9, {0.4}, {0});
  recorder.add(2e-9, {1.0}, {0});
  auto run = recorder.finish();
  // 0.5 lies a sixth of the way from 0.4 to 1.0
  EXPECT_NEAR(first_crossing(run, "a", 0.5, true), 1e-9 + 1e-9 / 6, 1e-18);
  EXPECT_NEAR(first_crossing(run, "a", 0.2, true), 0.5e-9, 1e-18);
  EXPECT_DOUBLE_EQ(run.node("a").final_value, 1.0);
}

TEST(Recorder, MissingCrossingFails) {
  Recorder recorder(request_for({"a"}));
  recorder.add(0, {0.0}, {0});
  recorder.add(1e-9, {0.45}, {0});
  auto run = recorder.finish();
  EXPECT_THROW(first_crossing(run, "a", 0.5, true), Error);
  EXPECT_THROW(last_crossing(run, "a", 0.2, false), Error);
  EXPECT_THROW(run.node("b"), Error);
  EXPECT_THROW(run.level(0.33), Error);
}

TEST(Recorder, CrossingsBeforeTheWindowAreLeftOut) {
  Recorder recorder(request_for({"a"}, 1.5e-9));
  recorder.add(0, {0.0}, {0});
  recorder.add(1e-9, {1.0}, {0});
  recorder.add(3e-9, {0.0}, {0});
  auto run = recorder.finish();
  EXPECT_THROW(first_crossing(run, "a", 0.5, true), Error);
  EXPECT_NEAR(first_crossing(run, "a", 0.5, false), 2e-9, 1e-18);
  EXPECT_NEAR(run.node("a").start_value, 0.75, 1e-12);
  EXPECT_NEAR(run.node("a").maximum, 0.75, 1e-12);
}

TEST(Recorder, SupplyChargeFromTheWindowStart) {
  Recorder recorder(request_for({"a"}, 1e-9));
  recorder.add(0, {0}, {-2e-3});
  recorder.add(2e-9, {0}, {-2e-3});
  recorder.add(3e-9, {0}, {0});
  auto run = recorder.finish();
  // 1 ns at 2 mA, then 1 ns ramping down to 0: 2 pC + 1 pC
  EXPECT_NEAR(run.charge.at("vdd_supply"), 3e-12, 1e-20);
}

TEST(Recorder, JsonRoundTripAndGarbledRecord) {
  Recorder recorder(request_for({"a"}));
  recorder.add(0, {0.0}, {0});
  recorder.add(1e-9, {1.0}, {-1e-3});
  auto run = recorder.finish();
  auto back = observations_from_json(to_json(run));
  EXPECT_DOUBLE_EQ(first_crossing(back, "a", 0.5, true), first_crossing(run, "a", 0.5, true));
  EXPECT_THROW(observations_from_json(nlohmann::json{{"levels", {0.5}}}), Error);
}

TEST(EdgeTiming, DelayAndSlewOfAnOutputEdge) {
  Recorder recorder(request_for({"in", "out"}));
  recorder.add(0, {0.0, 1.0}, {0});
  recorder.add(1e-9, {1.0, 1.0}, {0});
  recorder.add(2e-9, {1.0, 1.0}, {0});
  recorder.add(3e-9, {1.0, 0.0}, {0});
  auto run = recorder.finish();
  auto timing = measure_edge(run, {"in", true, "out", false}, Levels{1.0, kit_thresholds()}, 1.0);
  EXPECT_NEAR(timing.delay, 2.5e-9 - 0.5e-9, 1e-18);
  EXPECT_NEAR(timing.transition, 0.6e-9, 1e-18);
  auto derated = measure_edge(run, {"in", true, "out", false}, Levels{1.0, kit_thresholds()}, 0.5);
  EXPECT_NEAR(derated.transition, 1.2e-9, 1e-18);
  // the wrong sense finds no edge
  EXPECT_THROW(measure_edge(run, {"in", true, "out", true}, Levels{1.0, kit_thresholds()}, 1.0), Error);
}

TEST(RampCapacitance, HandCalculation) {
  // 10 uA for 100 ps over 0.72 V (20 to 80 percent of 1.2 V)
  EXPECT_NEAR(ramp_capacitance(10e-6, 1e-9, 1.1e-9, 0.24, 0.96), 10e-6 * 1e-10 / 0.72, 1e-21);
  EXPECT_THROW(ramp_capacitance(0, 1e-9, 1.1e-9, 0.24, 0.96), Error);
  EXPECT_THROW(ramp_capacitance(10e-6, 1.1e-9, 1e-9, 0.24, 0.96), Error);
  EXPECT_THROW(ramp_capacitance(10e-6, 1e-9, 1.1e-9, 0.96, 0.24), Error);
}

TEST(InputRamp, FullRampFromTheSlewIndex) {
  EXPECT_NEAR(full_ramp(60e-12, kit_thresholds(), true, 1.0), 100e-12, 1e-24);
  EXPECT_NEAR(full_ramp(60e-12, kit_thresholds(), false, 0.5), 50e-12, 1e-24);
  EXPECT_THROW(full_ramp(0, kit_thresholds(), true, 1.0), Error);
}
