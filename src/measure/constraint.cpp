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
                                                    {"latch_hold", Rule::latch_hold},     {"pulse", Rule::pulse}};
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
  bool starts_low = watch.expect == Expect::rise || watch.expect == Expect::low;
  bool good = starts_low ? node.start_value <= levels.glitch_low() : node.start_value >= levels.glitch_high();
  if (!good)
    fail(watch.node + " was at " + volts(node.start_value) + " when the timed edges began, not " +
         (starts_low ? "low" : "high") + ", so the bench did not write the state it meant to");
}

}  // namespace

Rule rule_named(const std::string& name, const std::string& where) {
  auto found = rule_names().find(name);
  if (found == rule_names().end())
    fail(where + ": unknown rule " + name + " (flop_setup, flop_hold, flop_removal, latch_setup, latch_hold or pulse)");
  return found->second;
}

std::string rule_name(Rule rule) {
  for (auto& [name, value] : rule_names())
    if (value == rule) return name;
  fail("internal: rule without a name");
}

bool stays(Rule rule) { return rule == Rule::flop_removal || rule == Rule::latch_hold; }

bool constrained_edge_leads(Rule rule) { return rule == Rule::flop_setup || rule == Rule::latch_setup; }

Expect expect_named(const std::string& name, const std::string& where) {
  if (name == "rise") return Expect::rise;
  if (name == "fall") return Expect::fall;
  if (name == "low") return Expect::low;
  if (name == "high") return Expect::high;
  fail(where + ": an output must rise, fall, stay low or stay high, not \"" + name + "\"");
}

std::vector<double> reference_delays(const Observations& run, const RuleBench& bench, const Levels& levels) {
  std::vector<double> delays;
  if (stays(bench.rule)) return delays;
  double from = first_crossing(run, bench.from_node, levels.input(bench.from_rising), bench.from_rising);
  for (auto& watch : bench.outputs) {
    check_start(run, watch, levels);
    bool rising = watch.expect == Expect::rise;
    auto& node = run.node(watch.node);
    double rail = rising ? levels.vdd : 0;
    if (std::abs(node.final_value - rail) > levels.glitch_low())
      fail("the reference run, far on the passing side, left " + watch.node + " at " + volts(node.final_value));
    double delay = last_crossing(run, watch.node, levels.output(rising), rising) - from;
    if (!(delay > 0)) fail("the reference delay to " + watch.node + " is not positive");
    delays.push_back(delay);
  }
  return delays;
}

Verdict judge(const Observations& run, const RuleBench& bench, const Levels& levels, const std::vector<double>& reference,
              const RuleLimits& limits) {
  Verdict verdict;
  verdict.pass = true;
  if (!stays(bench.rule) && reference.size() != bench.outputs.size())
    fail("a " + rule_name(bench.rule) + " verdict needs one reference delay per watched output");
  auto failing = [&](const std::string& reason) {
    if (verdict.pass) verdict.reason = reason;
    verdict.pass = false;
  };

  for (size_t k = 0; k < bench.outputs.size(); ++k) {
    auto& watch = bench.outputs[k];
    check_start(run, watch, levels);
    auto& node = run.node(watch.node);
    verdict.delays.push_back(std::numeric_limits<double>::quiet_NaN());

    // stay rules
    if (stays(bench.rule)) {
      if (watch.expect == Expect::low && node.maximum > levels.glitch_low())
        failing(watch.node + " rose to " + volts(node.maximum) + ", past the glitch bound of " + volts(levels.glitch_low()));
      if (watch.expect == Expect::high && node.minimum < levels.glitch_high())
        failing(watch.node + " fell to " + volts(node.minimum) + ", past the glitch bound of " + volts(levels.glitch_high()));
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
    double from = first_crossing(run, bench.from_node, levels.input(bench.from_rising), bench.from_rising);
    double delay = last_crossing(run, watch.node, levels.output(rising), rising) - from;
    verdict.delays.back() = delay;
    if (!(reference[k] > 0)) fail("the reference delay to " + watch.node + " is not positive");
    if (delay > limits.pushout * reference[k])
      failing(watch.node + " took " + format_number(delay * 1e12, 4) + " ps, more than " + format_number(limits.pushout, 3) +
              " times its reference of " + format_number(reference[k] * 1e12, 4) + " ps");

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
