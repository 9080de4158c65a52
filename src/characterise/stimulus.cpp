#include "characterise/stimulus.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

#include "core/error.h"
#include "core/text.h"
#include "measure/timing.h"

namespace overdrive::characterise {

namespace {

std::string number(double value) {
  char text[48];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string ports_line(const DeckContext& context) {
  std::string line;
  for (auto& port : context.ports) line += (line.empty() ? "" : " ") + port;
  return line;
}

std::string loads_of(const CellDescription& cell) {
  std::string lines;
  for (auto& output : cell.outputs) lines += "c_" + lower(output) + " " + output + " 0 'cload'\n";
  return lines;
}

std::map<std::string, std::string> common_fields(const DeckContext& context) {
  return {{"cell", context.cell->name},
          {"section", context.corner->section},
          {"temperature", number(context.corner->temperature)},
          {"options", context.limits->options},
          {"vdd", number(context.corner->vdd)},
          {"ports", ports_line(context)}};
}

std::vector<double> levels_of(const DeckContext& context) {
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  return levels.all();
}

}  // namespace

std::string node_name(const std::string& pin) { return lower(pin); }
std::string source_name(const std::string& pin) { return "v_" + lower(pin); }

BenchTiming bench_timing(const Sequence& sequence, const TimeAxis& axis, const Limits& limits, double heaviest_load) {
  BenchTiming timing;
  timing.settle = limits.settle_units * axis.unit + limits.settle_rc * axis.load_slope * heaviest_load + axis.quick;
  timing.timed_start = timing.settle * static_cast<double>(sequence.steps.size());
  return timing;
}

std::string input_sources(const CellDescription& cell, const Sequence& sequence, const BenchTiming& timing,
                          const TimeAxis& axis, bool last_edge_is_param, const std::string& held_pin) {
  std::string lines;
  for (auto& pin : cell.inputs) {
    int level = sequence.start.at(pin);
    std::string points = "0 " + std::string(level ? "'vdd'" : "0");
    for (size_t k = 0; k < sequence.steps.size(); ++k) {
      auto found = sequence.steps[k].levels.find(pin);
      if (found == sequence.steps[k].levels.end() || found->second == level) continue;
      double start = timing.settle * static_cast<double>(k + 1);
      std::string from = level ? "'vdd'" : "0";
      std::string to = found->second ? "'vdd'" : "0";
      bool timed = last_edge_is_param && k + 1 == sequence.steps.size();
      std::string end = timed ? "'" + number(start) + "+ramp'" : number(start + axis.quick);
      points += " " + number(start) + " " + from + " " + end + " " + to;
      level = found->second;
    }
    if (pin == held_pin)
      lines += "v_target target 0 pwl(" + points + ")\n";
    else
      lines += source_name(pin) + " " + pin + " 0 pwl(" + points + ")\n";
  }
  return lines;
}

std::string delay_deck(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                       const TimeAxis& axis, double first_ramp, double first_load) {
  auto deck = spice::DeckTemplate::read(context.decks / "arc_delay.sp");
  auto fields = common_fields(context);
  fields["ramp"] = number(first_ramp);
  fields["cload"] = number(first_load);
  fields["sources"] = input_sources(*context.cell, sequence, timing, axis, true);
  fields["loads"] = loads_of(*context.cell);
  return deck.fill(fields);
}

spice::Point delay_point(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                         const TimeAxis& axis, double slew, double load) {
  auto& header = *context.header;
  double ramp = measure::full_ramp(slew, header.thresholds, sequence.timed_rising(), header.slew_derate);
  spice::Point point;
  point.params = {{"ramp", ramp}, {"cload", load}};
  auto& limits = *context.limits;
  double tail = limits.settle_units * axis.unit + limits.settle_rc * axis.load_slope * load;
  point.stop = timing.timed_start + ramp + tail;
  point.max_step = axis.unit * limits.step_units;
  point.step = point.max_step / 10;
  point.observe.window_start = timing.timed_start;
  point.observe.nodes.push_back(node_name(sequence.timed_pin()));
  for (auto& [output, rising] : sequence.expect) point.observe.nodes.push_back(node_name(output));
  point.observe.supplies = {"vdd_supply"};
  point.observe.levels = levels_of(context);
  return point;
}

CapacitanceSetup capacitance_setup(const DeckContext& context, const Sequence& sequence, const TimeAxis& axis) {
  auto& limits = *context.limits;
  CapacitanceSetup setup;
  auto& pct = context.header->thresholds;
  double window = context.corner->vdd * (pct.slew_upper_rise - pct.slew_lower_rise) / 100;
  setup.current = limits.cap_guess * window / (limits.cap_ramp_units * axis.unit);
  double settle = limits.settle_units * axis.unit + axis.quick;
  setup.start = settle * static_cast<double>(sequence.steps.size() + 1);
  // long enough for twenty times the guessed capacitance
  setup.stop = setup.start + 20 * limits.cap_ramp_units * axis.unit;
  return setup;
}

std::string capacitance_deck(const DeckContext& context, const CapacitanceBench& bench, bool rising,
                             const CapacitanceSetup& setup, const TimeAxis& axis) {
  auto& sequence = rising ? bench.rise : bench.fall;
  auto deck = spice::DeckTemplate::read(context.decks / "pin_cap.sp");
  auto fields = common_fields(context);
  BenchTiming timing;
  timing.settle = context.limits->settle_units * axis.unit + axis.quick;
  fields["sources"] = input_sources(*context.cell, sequence, timing, axis, false, bench.pin);
  fields["loads"] = loads_of(*context.cell);
  fields["cload"] = number(context.header->delay_loads().front());
  fields["iramp"] = number(setup.current);
  fields["pin"] = bench.pin;
  double edge = axis.unit / 20;
  fields["hold"] = "0 1 " + number(setup.start - edge) + " 1 " + number(setup.start) + " 0";
  fields["ramp"] = "0 0 " + number(setup.start) + " 0 " + number(setup.start + edge) + " 1";
  double vdd = context.corner->vdd;
  std::string node = "v(" + bench.pin + ")";
  std::string soft = number(0.01 * vdd);
  if (rising) {
    fields["limiter"] = "0.5*(1-tanh((" + node + "-" + number(0.95 * vdd) + ")/" + soft + "))";
    fields["sign"] = "1";
  } else {
    fields["limiter"] = "0.5*(1+tanh((" + node + "-" + number(0.05 * vdd) + ")/" + soft + "))";
    fields["sign"] = "-1";
  }
  return deck.fill(fields);
}

spice::Point capacitance_point(const DeckContext& context, const CapacitanceBench& bench, const CapacitanceSetup& setup,
                               const TimeAxis& axis) {
  spice::Point point;
  point.params = {{"iramp", setup.current}};
  point.stop = setup.stop;
  point.max_step = axis.unit * context.limits->step_units;
  point.step = point.max_step / 10;
  point.observe.window_start = setup.start;
  point.observe.nodes = {node_name(bench.pin)};
  point.observe.supplies = {"vdd_supply"};
  point.observe.levels = levels_of(context);
  return point;
}

}  // namespace overdrive::characterise
