#include "measure/constraint.h"

#include <cmath>
#include <limits>
#include <map>

#include "core/error.h"

namespace overdrive::measure {

namespace {

const std::map<std::string, Rule>& rule_names() {
  static const std::map<std::string, Rule> names = {{"flop_setup", Rule::flop_setup},     {"flop_hold", Rule::flop_hold},
                                                    {"flop_removal", Rule::flop_removal}, {"latch_setup", Rule::latch_setup},
                                                    {"latch_hold", Rule::latch_hold},     {"pulse", Rule::pulse},
                                                    {"gate_enable", Rule::gate_enable},   {"gate_disable", Rule::gate_disable}};
  return names;
}

std::string volts(double value) { return format_number(value, 4) + " V"; }

bool has_crossing(const Observations& run, const std::string& node, double level, bool rising) {
  for (auto& crossing : run.node(node).crossings.at(run.level(level)))
    if (crossing.rising == rising) return true;
  return false;
}

// Throws when an output did not start where the bench put it
void check_start(const Observations& run, const Watch& watch, const Levels& levels) {
  auto& node = run.node(watch.node);
  bool starts_low = watch.expect == Expect::rise || watch.expect == Expect::low || watch.expect == Expect::pulse;
  bool good = starts_low ? node.start_value <= levels.glitch_low() : node.start_value >= levels.glitch_high();
  if (!good)
    fail(watch.node + " was at " + volts(node.start_value) + " when the timed edges began, not " +
         (starts_low ? "low" : "high") + ", so the bench did not write the state it meant to");
}

}  // namespace

Rule rule_named(const std::string& name, const std::string& where) {
  auto found = rule_names().find(name);
  if (found == rule_names().end())
    fail(where + ": unknown rule " + name +
         " (flop_setup, flop_hold, flop_removal, latch_setup, latch_hold, pulse, gate_enable or gate_disable)");
  return found->second;
}

std::string rule_name(Rule rule) {
  for (auto& [name, value] : rule_names())
    if (value == rule) return name;
  fail("internal: rule without a name");
}

bool stays(Rule rule) { return rule == Rule::flop_removal || rule == Rule::latch_hold || rule == Rule::gate_disable; }

Expect expect_named(const std::string& name, const std::string& where) {
  if (name == "rise") return Expect::rise;
  if (name == "fall") return Expect::fall;
  if (name == "low") return Expect::low;
  if (name == "high") return Expect::high;
  if (name == "pulse") return Expect::pulse;
  fail(where + ": an output must rise, fall, stay low, stay high or pulse, not \"" + name + "\"");
}

namespace {

// A whole pulse: the output's last rise before its last fall, both at the output thresholds
struct PulseShape {
  bool whole = false;
  double rise = 0, fall = 0;
  std::string why;
};

PulseShape pulse_shape(const Observations& run, const std::string& node_name, const Levels& levels) {
  PulseShape shape;
  auto& node = run.node(node_name);
  if (node.maximum < levels.glitch_high()) {
    shape.why = node_name + " peaked at " + volts(node.maximum) + ", short of the glitch bound of " + volts(levels.glitch_high());
    return shape;
  }
  if (node.final_value > levels.glitch_low()) {
    shape.why = node_name + " ended at " + volts(node.final_value) + ", not back low";
    return shape;
  }
  auto& falls = node.crossings.at(run.level(levels.output(false)));
  auto& rises = node.crossings.at(run.level(levels.output(true)));
  bool found_fall = false;
  for (auto& crossing : falls)
    if (!crossing.rising) {
      shape.fall = crossing.time;
      found_fall = true;
    }
  bool found_rise = false;
  for (auto& crossing : rises)
    if (crossing.rising && (!found_fall || crossing.time < shape.fall)) {
      shape.rise = crossing.time;
      found_rise = true;
    }
  if (!found_rise || !found_fall) {
    shape.why = node_name + " has no rising edge followed by a falling one";
    return shape;
  }
  shape.whole = true;
  return shape;
}

}  // namespace

std::vector<Reference> reference_delays(const Observations& run, const RuleBench& bench, const Levels& levels) {
  std::vector<Reference> references;
  if (stays(bench.rule)) return references;
  double from = first_crossing(run, bench.from_node, levels.input(bench.from_rising), bench.from_rising);
  for (auto& watch : bench.outputs) {
    check_start(run, watch, levels);
    if (watch.expect == Expect::pulse) {
      auto shape = pulse_shape(run, watch.node, levels);
      if (!shape.whole) fail("the reference run, far on the passing side, has no whole pulse: " + shape.why);
      if (!(shape.rise - from > 0)) fail("the reference delay to " + watch.node + " is not positive");
      references.push_back({shape.rise - from, shape.fall - shape.rise});
      continue;
    }
    bool rising = watch.expect == Expect::rise;
    auto& node = run.node(watch.node);
    double rail = rising ? levels.vdd : 0;
    if (std::abs(node.final_value - rail) > levels.glitch_low())
      fail("the reference run, far on the passing side, left " + watch.node + " at " + volts(node.final_value));
    double delay = last_crossing(run, watch.node, levels.output(rising), rising) - from;
    if (!(delay > 0)) fail("the reference delay to " + watch.node + " is not positive");
    references.push_back({delay, 0});
  }
  return references;
}

Verdict judge(const Observations& run, const RuleBench& bench, const Levels& levels, const std::vector<Reference>& reference,
              const RuleLimits& limits) {
  Verdict verdict;
  verdict.pass = true;
  if (!stays(bench.rule) && reference.size() != bench.outputs.size())
    fail("a " + rule_name(bench.rule) + " verdict needs one reference delay per watched output");
  auto failing = [&](const std::string& reason) {
    if (verdict.pass) verdict.reason = reason;
    verdict.pass = false;
  };
  auto pushed_out = [&](const Watch& watch, double delay, double limit) {
    if (!(limit > 0)) fail("the reference delay to " + watch.node + " is not positive");
    if (delay > limits.pushout * limit)
      failing(watch.node + " took " + format_number(delay * 1e12, 4) + " ps, more than " + format_number(limits.pushout, 3) +
              " times its reference of " + format_number(limit * 1e12, 4) + " ps");
  };

  // a clock gate's outputs are judged until the clock falls, which every run must show
  double until = 0;
  if (bench.rule == Rule::gate_disable) {
    if (bench.until_node.empty()) fail("a gate_disable verdict needs the clock edge that ends it");
    until = first_crossing(run, bench.until_node, levels.input(bench.until_rising), bench.until_rising);
  }

  for (size_t k = 0; k < bench.outputs.size(); ++k) {
    auto& watch = bench.outputs[k];
    check_start(run, watch, levels);
    auto& node = run.node(watch.node);
    verdict.delays.push_back(std::numeric_limits<double>::quiet_NaN());

    // a blocked clock: no crossing of the glitch bound before the clock falls
    if (bench.rule == Rule::gate_disable) {
      if (watch.expect != Expect::low) fail("a gate_disable verdict watches outputs that stay low");
      for (auto& crossing : node.crossings.at(run.level(levels.glitch_low())))
        if (crossing.rising && crossing.time < until) {
          failing(watch.node + " rose past the glitch bound of " + volts(levels.glitch_low()) + " before the clock fell");
          break;
        }
      continue;
    }

    // stay rules
    if (stays(bench.rule)) {
      if (watch.expect == Expect::low && node.maximum > levels.glitch_low())
        failing(watch.node + " rose to " + volts(node.maximum) + ", past the glitch bound of " + volts(levels.glitch_low()));
      if (watch.expect == Expect::high && node.minimum < levels.glitch_high())
        failing(watch.node + " fell to " + volts(node.minimum) + ", past the glitch bound of " + volts(levels.glitch_high()));
      continue;
    }

    // a whole pulse, within the pushout and, for a clock gate, at the reference width
    double from = first_crossing(run, bench.from_node, levels.input(bench.from_rising), bench.from_rising);
    if (watch.expect == Expect::pulse) {
      auto shape = pulse_shape(run, watch.node, levels);
      if (!shape.whole) {
        failing(shape.why);
        continue;
      }
      verdict.delays.back() = shape.rise - from;
      pushed_out(watch, shape.rise - from, reference[k].delay);
      if (bench.rule == Rule::gate_enable) {
        double width = shape.fall - shape.rise, expected = reference[k].width;
        if (!(expected > 0)) fail("the reference width of " + watch.node + " is not positive");
        if (std::abs(width - expected) > limits.gate_width * expected)
          failing(watch.node + " pulsed for " + format_number(width * 1e12, 4) + " ps, more than " +
                  format_number(limits.gate_width * 100, 3) + " percent from its reference of " +
                  format_number(expected * 1e12, 4) + " ps");
      }
      continue;
    }

    // change rules: end state, edge, pushout
    bool rising = watch.expect == Expect::rise;
    double rail = rising ? levels.vdd : 0;
    if (std::abs(node.final_value - rail) > levels.glitch_low()) {
      failing(watch.node + " ended at " + volts(node.final_value) + ", not at the new level");
      continue;
    }
    if (!has_crossing(run, watch.node, levels.output(rising), rising)) {
      failing(watch.node + " has no " + std::string(rising ? "rising" : "falling") + " edge");
      continue;
    }
    double delay = last_crossing(run, watch.node, levels.output(rising), rising) - from;
    verdict.delays.back() = delay;
    pushed_out(watch, delay, reference[k].delay);

    // a hold that lets the new data through turns Q back across the glitch bound
    if (bench.rule == Rule::flop_hold) {
      double bound = rising ? levels.glitch_high() : levels.glitch_low();
      if (has_crossing(run, watch.node, bound, !rising))
        failing(watch.node + " turned back across the glitch bound of " + volts(bound) + " toward the new data");
    }
  }
  return verdict;
}

double liberty_value(Rule rule, double margin) { return margin; }

}  // namespace overdrive::measure
