#include "measure/timing.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"

namespace overdrive::measure {

std::vector<double> Levels::all() const {
  std::vector<double> values;
  for (bool rising : {true, false})
    for (double volts : {input(rising), output(rising), slew_lower(rising), slew_upper(rising)}) values.push_back(volts);
  values.push_back(glitch_low());
  values.push_back(glitch_high());
  std::sort(values.begin(), values.end());
  values.erase(std::unique(values.begin(), values.end(), [](double a, double b) { return std::abs(a - b) < 1e-12; }),
               values.end());
  return values;
}

namespace {

const std::vector<Crossing>& crossings_of(const Observations& run, const std::string& node, double volts) {
  return run.node(node).crossings.at(run.level(volts));
}

[[noreturn]] void missing(const std::string& node, double volts, bool rising, const Observations& run) {
  auto& observed = run.node(node);
  fail("no " + std::string(rising ? "rising" : "falling") + " crossing of " + node + " through " + format_number(volts, 4) +
       " V (the node went from " + format_number(observed.start_value, 4) + " V to " + format_number(observed.final_value, 4) +
       " V, " + format_number(observed.minimum, 4) + " to " + format_number(observed.maximum, 4) + " V, before " +
       format_number(run.end_time, 4) + " s)");
}

}  // namespace

double first_crossing(const Observations& run, const std::string& node, double volts, bool rising) {
  for (auto& crossing : crossings_of(run, node, volts))
    if (crossing.rising == rising) return crossing.time;
  missing(node, volts, rising, run);
}

double last_crossing(const Observations& run, const std::string& node, double volts, bool rising) {
  auto& list = crossings_of(run, node, volts);
  for (auto it = list.rbegin(); it != list.rend(); ++it)
    if (it->rising == rising) return it->time;
  missing(node, volts, rising, run);
}

EdgeTiming measure_edge(const Observations& run, const EdgeSpec& edge, const Levels& levels, double slew_derate) {
  double input = first_crossing(run, edge.input, levels.input(edge.input_rising), edge.input_rising);
  double output = last_crossing(run, edge.output, levels.output(edge.output_rising), edge.output_rising);
  double lower = last_crossing(run, edge.output, levels.slew_lower(edge.output_rising), edge.output_rising);
  double upper = last_crossing(run, edge.output, levels.slew_upper(edge.output_rising), edge.output_rising);
  EdgeTiming timing;
  timing.delay = output - input;
  timing.transition = std::abs(upper - lower) / slew_derate;
  return timing;
}

double ramp_capacitance(double current, double time_lower, double time_upper, double volts_lower, double volts_upper) {
  double volts = volts_upper - volts_lower;
  double time = time_upper - time_lower;
  if (!(current > 0) || !std::isfinite(current)) fail("capacitance ramp needs a positive current");
  if (!(volts > 0)) fail("capacitance ramp needs the upper threshold above the lower");
  if (!(time > 0)) fail("capacitance ramp crossed its thresholds out of order");
  return current * time / volts;
}

double full_ramp(double slew, const liberty::Thresholds& pct, bool rising, double slew_derate) {
  double share = rising ? pct.slew_upper_rise - pct.slew_lower_rise : pct.slew_upper_fall - pct.slew_lower_fall;
  if (!(slew > 0)) fail("input slew must be positive");
  return slew * slew_derate / (share / 100);
}

}  // namespace overdrive::measure
