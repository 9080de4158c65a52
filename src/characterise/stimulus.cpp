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

std::string ports_line(const DeckContext& context) {
  std::string line;
  for (auto& port : context.ports) line += (line.empty() ? "" : " ") + port;
  return line;
}

std::string load_name(const std::string& output) { return "c_" + lower(output); }

void alter_loads(spice::Point& point, const CellDescription& cell, double load, const std::string& measured,
                 std::optional<double> other) {
  for (auto& [output, farads] : output_loads(cell, load, measured, other))
    point.alters["@" + load_name(output) + "[capacitance]"].assign(1, farads);
}

void add_edge(Waveform& wave, double start, double ramp, bool rising, double vdd) {
  wave.insert(wave.end(), {start, rising ? 0 : vdd, start + ramp, rising ? vdd : 0});
}

std::vector<double> levels_of(const DeckContext& context) {
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  return levels.all();
}

}  // namespace

std::string loads_of(const CellDescription& cell, const std::string& value) {
  std::string lines;
  for (auto& output : cell.outputs) lines += load_name(output) + " " + output + " 0 " + value + "\n";
  return lines;
}

std::map<std::string, double> output_loads(const CellDescription& cell, double load, const std::string& measured,
                                           std::optional<double> other) {
  if (!measured.empty() && std::find(cell.outputs.begin(), cell.outputs.end(), measured) == cell.outputs.end())
    fail(cell.name + " has no output " + measured + " to time");
  if (other && (measured.empty() || !cell.other_output_load))
    fail(cell.name + ": another output's load is given where no output is timed alone");
  std::map<std::string, double> loads;
  for (auto& output : cell.outputs)
    loads[output] = measured.empty() || output == measured || !cell.other_output_load ? load : other.value_or(*cell.other_output_load);
  return loads;
}

std::map<std::string, std::string> common_fields(const DeckContext& context) {
  return {{"cell", context.cell->name},
          {"section", context.corner->section},
          {"temperature", spice::spice_number(context.corner->temperature)},
          {"options", context.limits->options},
          {"vdd", spice::spice_number(context.corner->vdd)},
          {"ports", ports_line(context)}};
}

std::string node_name(const std::string& pin) { return lower(pin); }
std::string source_name(const std::string& pin) { return "v_" + lower(pin); }

BenchTiming bench_timing(const Sequence& sequence, const TimeAxis& axis, const Limits& limits, double heaviest_load) {
  BenchTiming timing;
  timing.settle = limits.settle_units * axis.unit + limits.settle_rc * axis.load_slope * heaviest_load + axis.quick;
  timing.timed_start = timing.settle * static_cast<double>(sequence.steps.size());
  return timing;
}

std::map<std::string, Waveform> setup_waveforms(const CellDescription& cell, const Sequence& sequence, size_t steps,
                                                const BenchTiming& timing, const TimeAxis& axis, double vdd) {
  if (steps > sequence.steps.size()) fail("internal: more set-up steps than the sequence has");
  std::map<std::string, Waveform> waves;
  for (auto& pin : cell.inputs) {
    int level = sequence.start.at(pin);
    Waveform wave = {0, level ? vdd : 0};
    for (size_t k = 0; k < steps; ++k) {
      auto found = sequence.steps[k].levels.find(pin);
      if (found == sequence.steps[k].levels.end() || found->second == level) continue;
      double held = timing.hold > 0 && k >= timing.held_after ? timing.hold : 0;
      add_edge(wave, timing.settle * static_cast<double>(k + 1) + held, axis.quick, found->second == 1, vdd);
      level = found->second;
    }
    waves[pin] = wave;
  }
  return waves;
}

std::string source_lines(const CellDescription& cell, const std::map<std::string, Waveform>& waves, const std::string& held_pin) {
  std::string lines;
  for (auto& pin : cell.inputs) {
    auto& wave = waves.at(pin);
    for (size_t k = 2; k < wave.size(); k += 2)
      if (!(wave[k] > wave[k - 2])) fail("internal: the waveform of " + pin + " does not move forward in time");
    std::string points;
    for (double value : wave) points += (points.empty() ? "" : " ") + spice::spice_number(value);
    lines += (pin == held_pin ? std::string("v_target target") : source_name(pin) + " " + pin) + " 0 pwl(" + points + ")\n";
  }
  return lines;
}

std::string waveform_parameter(const std::string& pin) { return "@" + source_name(pin) + "[pwl]"; }

namespace {

// A bench deck from its whole-sequence waveforms. With a snapshot, the set-up runs to half a time unit
// (lead_in_units) before the earliest timed edge, and each point's deck holds the state it leaves. A settled
// history's set-up lets its step grow through the hold; where the hold comes last, every node must have settled over
// its last stretch.
std::unique_ptr<spice::SnapshotDeck> bench_of(const DeckContext& context, const spice::DeckTemplate& deck,
                                              std::map<std::string, std::string> fields,
                                              const std::map<std::string, Waveform>& waves, const BenchTiming& timing,
                                              size_t steps, double max_step, const TimeAxis& axis,
                                              spice::SnapshotDeck* base = nullptr) {
  auto& cell = *context.cell;
  auto& limits = *context.limits;
  double timed_start = timing.timed_start;
  bool held = timing.hold > 0;
  if (held && timing.held_after < steps && !base) fail("internal: steps after a hold need the snapshot of the hold as a base");
  if (context.whole_sequence && !held) {
    fields["sources"] = source_lines(cell, waves);
    fields["state"] = "";
    return spice::SnapshotDeck::whole(deck.fill(fields));
  }

  // Steps after a hold start from the held state's own snapshot, taken half a time unit before the first of them,
  // because a transient cannot resolve picosecond edges a tenth of a second in
  spice::SnapshotPlan plan;
  plan.start = timed_start - limits.lead_in_units * axis.unit;
  double from = 0;
  if (held && timing.held_after < steps) {
    from = timing.settle * static_cast<double>(timing.held_after + 1) + timing.hold - limits.lead_in_units * axis.unit;
    plan.base = base;
  }
  std::map<std::string, Waveform> setup, moved;
  for (auto& [pin, wave] : waves) {
    setup[pin] = from > 0 ? spice::waveform_until(spice::shifted_waveform(wave, from), plan.start - from)
                          : spice::waveform_until(wave, plan.start);
    moved[pin] = spice::shifted_waveform(wave, plan.start);
  }
  fields["sources"] = source_lines(cell, setup);
  fields["state"] = "";
  plan.setup_deck = deck.fill(fields);
  if (plan.base)
    plan.setup_from = [deck, fields](const std::string& state) {
      auto filled = fields;
      filled["state"] = state;
      return deck.fill(filled);
    };

  bool long_setup = held && !plan.base;
  plan.setup.stop = plan.start - from;
  plan.setup.max_step = long_setup ? std::max(max_step, timing.hold / 50) : max_step;
  plan.setup.step = max_step / 10;
  plan.setup.observe.window_start = std::max(0.0, plan.setup.stop - limits.snapshot_window_units * axis.unit);
  plan.setup.observe.state = true;
  if (long_setup) {
    plan.setup.observe.window_start = plan.start - limits.history_window * timing.hold;
    plan.setup.observe.state_swing = true;
    plan.every_node = true;
  }
  for (auto& output : cell.outputs) {
    plan.setup.observe.nodes.push_back(node_name(output));
    plan.outputs.push_back(node_name(output));
  }
  plan.settle_bound = plan.every_node ? limits.history_settled : limits.snapshot_settled;
  plan.driven = {"vdd", "vss"};
  for (auto& pin : cell.inputs) plan.driven.push_back(node_name(pin));

  fields["sources"] = source_lines(cell, moved);
  plan.deck = [deck, fields](const std::string& state) {
    auto filled = fields;
    filled["state"] = state;
    return deck.fill(filled);
  };
  return spice::SnapshotDeck::snapshot(std::move(plan));
}

// The timed pin's waveform in a delay bench: the set-up steps, then the timed edge lasting 'ramp'
Waveform timed_waveform(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing, const TimeAxis& axis,
                        double ramp) {
  double vdd = context.corner->vdd;
  auto waves = setup_waveforms(*context.cell, sequence, sequence.steps.size() - 1, timing, axis, vdd);
  auto wave = waves.at(sequence.timed_pin());
  add_edge(wave, timing.timed_start, ramp, sequence.timed_rising(), vdd);
  return wave;
}

}  // namespace

std::string delay_deck(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                       const TimeAxis& axis, double first_ramp, double first_load) {
  auto deck = spice::DeckTemplate::read(context.decks / "arc_delay.sp");
  auto fields = common_fields(context);
  auto waves = setup_waveforms(*context.cell, sequence, sequence.steps.size() - 1, timing, axis, context.corner->vdd);
  waves[sequence.timed_pin()] = timed_waveform(context, sequence, timing, axis, first_ramp);
  fields["sources"] = source_lines(*context.cell, waves);
  fields["loads"] = loads_of(*context.cell, spice::spice_number(first_load));
  fields["timed"] = source_name(sequence.timed_pin());
  fields["state"] = "";
  return deck.fill(fields);
}

std::unique_ptr<spice::SnapshotDeck> delay_bench(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                                                 const TimeAxis& axis, double first_ramp, double first_load,
                                                 const std::string& measured, const std::optional<std::string>& options) {
  auto deck = spice::DeckTemplate::read(context.decks / "arc_delay.sp");
  auto fields = common_fields(context);
  if (options) fields["options"] = *options;
  auto waves = setup_waveforms(*context.cell, sequence, sequence.steps.size() - 1, timing, axis, context.corner->vdd);
  waves[sequence.timed_pin()] = timed_waveform(context, sequence, timing, axis, first_ramp);
  auto farads = output_loads(*context.cell, first_load, measured);
  std::string loads;
  for (auto& output : context.cell->outputs)
    loads += load_name(output) + " " + output + " 0 " + spice::spice_number(farads.at(output)) + "\n";
  fields["loads"] = loads;
  fields["timed"] = source_name(sequence.timed_pin());
  return bench_of(context, deck, fields, waves, timing, sequence.steps.size(), axis.unit * context.limits->step_units, axis);
}

spice::Point delay_point(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                         const TimeAxis& axis, double slew, double load, const std::string& measured,
                         std::optional<double> other) {
  auto& header = *context.header;
  double ramp = measure::full_ramp(slew, header.thresholds, sequence.timed_rising(), header.slew_derate);
  spice::Point point;
  point.alters[waveform_parameter(sequence.timed_pin())] = timed_waveform(context, sequence, timing, axis, ramp);
  alter_loads(point, *context.cell, load, measured, other);
  auto& limits = *context.limits;
  double tail = limits.settle_units * axis.unit + limits.settle_rc * axis.load_slope * load;
  point.stop = timing.timed_start + ramp + tail;
  point.max_step = axis.unit * limits.step_units;
  point.step = point.max_step / 10;
  point.observe.window_start = timing.timed_start;
  // every output, because the energy takes out the load of each one the edge charges
  point.observe.nodes.push_back(node_name(sequence.timed_pin()));
  for (auto& output : context.cell->outputs) point.observe.nodes.push_back(node_name(output));
  point.observe.supplies = {"vdd_supply"};
  point.observe.levels = levels_of(context);
  return point;
}

std::string leakage_deck(const DeckContext& context, const StoredState& state, const TimeAxis& axis) {
  auto deck = spice::DeckTemplate::read(context.decks / "leakage.sp");
  auto fields = common_fields(context);
  fields["sources"] = source_lines(*context.cell, leakage_waveforms(context, state, axis));
  fields["loads"] = loads_of(*context.cell, spice::spice_number(context.header->delay_loads().front()));
  return deck.fill(fields);
}

std::map<std::string, Waveform> leakage_waveforms(const DeckContext& context, const StoredState& state, const TimeAxis& axis) {
  BenchTiming timing;
  timing.settle = context.limits->settle_units * axis.unit + axis.quick;
  return setup_waveforms(*context.cell, state.sequence, state.sequence.steps.size(), timing, axis, context.corner->vdd);
}

spice::Point leakage_point(const DeckContext& context, const StoredState& state, const TimeAxis& axis, int window) {
  auto& limits = *context.limits;
  spice::Point point;
  double settle = limits.settle_units * axis.unit + axis.quick;
  double written = settle * static_cast<double>(state.sequence.steps.size() + 1);
  double length = limits.leakage_window_units * axis.unit;
  point.observe.window_start = written + limits.leakage_hold_units * axis.unit + window * length;
  point.stop = point.observe.window_start + length;
  // Internal nodes that the state leaves floating settle through leakage over tens of microseconds at 1.2 V, so
  // the hold is long and the step may grow to a tenth of a window once the edges are past.
  point.max_step = length / 10;
  point.step = axis.unit * limits.step_units / 10;
  for (auto& output : context.cell->outputs) point.observe.nodes.push_back(node_name(output));
  point.observe.supplies = {"vdd_supply"};
  for (auto& pin : context.cell->inputs) point.observe.supplies.push_back(source_name(pin));
  point.observe.levels = levels_of(context);
  return point;
}

CapacitanceSetup capacitance_setup(const DeckContext& context, const CapacitanceBench& bench, bool rising,
                                   const TimeAxis& axis) {
  auto& limits = *context.limits;
  auto& corner = *context.corner;
  auto& sequence = rising ? bench.rise : bench.fall;
  CapacitanceSetup setup;
  if (corner.slow_ramp(context.cell->name, bench.pin)) {
    setup.slew = limits.cap_slow_units * axis.unit;
  } else {
    if (!(corner.pin_slew > 0))
      fail("corner " + corner.name + " states no pin_slew_ps in grids/corners.toml, so no pin capacitance can be measured there");
    setup.slew = corner.pin_slew;
  }
  auto& pct = context.header->thresholds;
  double window = corner.vdd * (pct.slew_upper_rise - pct.slew_lower_rise) / 100;
  setup.current = limits.cap_guess * window / setup.slew;
  double settle = limits.settle_units * axis.unit + axis.quick;
  setup.start = settle * static_cast<double>(sequence.steps.size() + 1);
  // a whole swing of twenty times the guessed capacitance
  setup.stop = setup.start + 20 * setup.slew * corner.vdd / window;
  return setup;
}

std::string capacitance_deck(const DeckContext& context, const CapacitanceBench& bench, bool rising,
                             const CapacitanceSetup& setup, const TimeAxis& axis) {
  auto& sequence = rising ? bench.rise : bench.fall;
  auto deck = spice::DeckTemplate::read(context.decks / "pin_cap.sp");
  auto fields = common_fields(context);
  BenchTiming timing;
  timing.settle = context.limits->settle_units * axis.unit + axis.quick;
  auto waves = setup_waveforms(*context.cell, sequence, sequence.steps.size(), timing, axis, context.corner->vdd);
  fields["sources"] = source_lines(*context.cell, waves, bench.pin);
  fields["loads"] = loads_of(*context.cell, "'cload'");
  fields["cload"] = spice::spice_number(context.header->delay_loads().front());
  fields["iramp"] = spice::spice_number(setup.current);
  fields["pin"] = bench.pin;
  // The hold lets go and the current turns on within a tenth of the stated slew, before the lower threshold
  double edge = setup.slew / 10;
  fields["hold"] = "0 1 " + spice::spice_number(setup.start - edge) + " 1 " + spice::spice_number(setup.start) + " 0";
  fields["ramp"] = "0 0 " + spice::spice_number(setup.start) + " 0 " + spice::spice_number(setup.start + edge) + " 1";
  double vdd = context.corner->vdd;
  std::string node = "v(" + bench.pin + ")";
  std::string soft = spice::spice_number(0.01 * vdd);
  if (rising) {
    fields["limiter"] = "0.5*(1-tanh((" + node + "-" + spice::spice_number(0.95 * vdd) + ")/" + soft + "))";
    fields["sign"] = "1";
  } else {
    fields["limiter"] = "0.5*(1+tanh((" + node + "-" + spice::spice_number(0.05 * vdd) + ")/" + soft + "))";
    fields["sign"] = "-1";
  }
  return deck.fill(fields);
}

spice::Point capacitance_point(const DeckContext& context, const CapacitanceBench& bench, const CapacitanceSetup& setup,
                               double current) {
  spice::Point point;
  point.params = {{"iramp", current}};
  point.stop = setup.stop;
  point.max_step = setup.slew / 20;
  point.step = point.max_step / 10;
  point.observe.window_start = setup.start;
  point.observe.nodes = {node_name(bench.pin)};
  point.observe.supplies = {"vdd_supply"};
  point.observe.levels = levels_of(context);
  return point;
}

namespace {

// Share of a full ramp after which an edge crosses the input threshold
double crossing_share(const liberty::Thresholds& pct, bool rising) {
  return rising ? pct.input_rise / 100 : 1 - pct.input_fall / 100;
}

// Every input of a constraint bench at one point: the set-up steps, then the constrained and related edges with
// the earliest of them starting at timed_start. Returns the time the later edge ends.
double constraint_waves(const DeckContext& context, const ConstraintArc& arc, bool rising, const History& history,
                        const PairTiming& timing, const TimeAxis& axis, double constrained_slew, double related_slew,
                        double margin, std::map<std::string, Waveform>& waves) {
  auto& sequence = history.sequence;
  auto& header = *context.header;
  auto& pct = header.thresholds;
  double vdd = context.corner->vdd;
  double constrained_ramp = measure::full_ramp(constrained_slew, pct, rising, header.slew_derate);
  double related_ramp = measure::full_ramp(related_slew, pct, arc.related_rising, header.slew_derate);
  double constrained_share = crossing_share(pct, rising), related_share = crossing_share(pct, arc.related_rising);
  double lead = arc.leads() ? margin : -margin;

  double related_at = timing.timing.timed_start + std::max(related_share * related_ramp, lead + constrained_share * constrained_ramp);
  double constrained_at = related_at - lead;
  waves = setup_waveforms(*context.cell, sequence, sequence.steps.size(), timing.timing, axis, vdd);
  add_edge(waves.at(arc.pin), constrained_at - constrained_share * constrained_ramp, constrained_ramp, rising, vdd);
  double related_start = related_at - related_share * related_ramp;
  add_edge(waves.at(arc.related_pin), related_start, related_ramp, arc.related_rising, vdd);
  double end = std::max(related_at + (1 - related_share) * related_ramp, constrained_at + (1 - constrained_share) * constrained_ramp);

  // A clock gate's clock returns after a high time that depends on its own slew alone, so that a gated pulse
  // has the reference run's width to be compared with. The high time outlasts the slowest constrained ramp at
  // the far end of a search bracket, and then one settle time.
  if (arc.related_pulses()) {
    double slowest = 0;
    for (bool edge : {true, false})
      slowest = std::max(slowest, measure::full_ramp(header.constraint_slews(0).back(), pct, edge, header.slew_derate));
    double back = related_start + related_ramp + slowest + context.limits->reach_units * axis.unit + timing.timing.settle;
    add_edge(waves.at(arc.related_pin), back, related_ramp, !arc.related_rising, vdd);
    if (constrained_at - constrained_share * constrained_ramp >= back)
      fail("the constrained edge of " + arc.name() + " starts after the clock has returned");
    end = std::max(end, back + related_ramp);
  }
  return end;
}

// The pulsed pin at one point. A pulse narrower than its ramp is a triangle whose peak lies where the two ramps
// meet. Returns the time the pulse ends.
double pulse_wave(const DeckContext& context, const PulseArc& arc, bool high, const History& history, const PairTiming& timing,
                  const TimeAxis& axis, double slew, double width, std::map<std::string, Waveform>& waves) {
  auto& sequence = history.sequence;
  auto& header = *context.header;
  auto& pct = header.thresholds;
  double vdd = context.corner->vdd;
  double ramp = measure::full_ramp(slew, pct, high, header.slew_derate);
  if (!(width > 0)) fail("a pulse needs a positive width");

  double first = timing.timing.timed_start;
  double second = first + crossing_share(pct, high) * ramp + width - crossing_share(pct, !high) * ramp;
  double meet = (first + second + ramp) / 2;
  double swing = vdd * std::min(1.0, (second - first + ramp) / (2 * ramp));
  double rest = high ? 0 : vdd, peak = high ? swing : vdd - swing;
  double top_start = std::min(first + ramp, meet), top_end = std::max(second, top_start + 1e-3 * ramp);
  waves = setup_waveforms(*context.cell, sequence, sequence.steps.size(), timing.timing, axis, vdd);
  waves.at(arc.pin).insert(waves.at(arc.pin).end(), {first, rest, top_start, peak, top_end, peak, top_end + (top_start - first), rest});
  return top_end + (top_start - first);
}

spice::Point pair_point(const DeckContext& context, const PairTiming& timing, double end,
                        const std::map<std::string, Waveform>& waves, const std::vector<std::string>& moving,
                        std::vector<std::string> nodes) {
  spice::Point point;
  for (auto& pin : moving) point.alters[waveform_parameter(pin)] = waves.at(pin);
  alter_loads(point, *context.cell, timing.load, "", std::nullopt);
  point.stop = end + timing.timing.settle;
  point.max_step = timing.max_step;
  point.step = point.max_step / 10;
  point.observe.window_start = timing.timing.timed_start;
  point.observe.nodes = std::move(nodes);
  point.observe.supplies = {"vdd_supply"};
  point.observe.levels = levels_of(context);
  return point;
}

}  // namespace

PairTiming pair_timing(const History& history, const TimeAxis& axis, const Limits& limits, double load) {
  auto& sequence = history.sequence;
  PairTiming timing;
  timing.load = load;
  timing.timing = bench_timing(sequence, axis, limits, load);
  if (history.held_after) {
    if (*history.held_after > sequence.steps.size()) fail("internal: a history's hold follows more steps than it has");
    timing.timing.hold = limits.history_hold_units * axis.unit;
    timing.timing.held_after = *history.held_after;
  }
  timing.timing.timed_start = timing.timing.settle * static_cast<double>(sequence.steps.size() + 1) + timing.timing.hold;
  timing.max_step = axis.unit * limits.constraint_step_units;
  return timing;
}

std::unique_ptr<spice::SnapshotDeck> constraint_bench(const DeckContext& context, const ConstraintArc& arc, bool rising,
                                                      const History& history, const PairTiming& timing, const TimeAxis& axis,
                                                      double constrained_slew, double related_slew, double margin,
                                                      spice::SnapshotDeck* base, bool state_only) {
  std::map<std::string, Waveform> waves;
  if (state_only)
    waves = setup_waveforms(*context.cell, history.sequence, history.sequence.steps.size(), timing.timing, axis, context.corner->vdd);
  else
    constraint_waves(context, arc, rising, history, timing, axis, constrained_slew, related_slew, margin, waves);
  auto deck = spice::DeckTemplate::read(context.decks / "constraint.sp");
  auto fields = common_fields(context);
  fields["loads"] = loads_of(*context.cell, spice::spice_number(timing.load));
  fields["pin"] = arc.pin;
  fields["related_pin"] = arc.related_pin;
  return bench_of(context, deck, fields, waves, timing.timing, history.sequence.steps.size(), timing.max_step, axis, base);
}

spice::Point constraint_point(const DeckContext& context, const ConstraintArc& arc, bool rising, const History& history,
                              const PairTiming& timing, const TimeAxis& axis, double constrained_slew, double related_slew,
                              double margin) {
  std::map<std::string, Waveform> waves;
  double end = constraint_waves(context, arc, rising, history, timing, axis, constrained_slew, related_slew, margin, waves);
  std::vector<std::string> nodes = {node_name(arc.pin), node_name(arc.related_pin)};
  for (auto& watch : (rising ? *arc.rise : *arc.fall).outputs) nodes.push_back(node_name(watch.node));
  return pair_point(context, timing, end, waves, {arc.pin, arc.related_pin}, nodes);
}

std::unique_ptr<spice::SnapshotDeck> pulse_bench(const DeckContext& context, const PulseArc& arc, bool high,
                                                 const History& history, const PairTiming& timing, const TimeAxis& axis,
                                                 double slew, double width, spice::SnapshotDeck* base, bool state_only) {
  std::map<std::string, Waveform> waves;
  if (state_only)
    waves = setup_waveforms(*context.cell, history.sequence, history.sequence.steps.size(), timing.timing, axis, context.corner->vdd);
  else
    pulse_wave(context, arc, high, history, timing, axis, slew, width, waves);
  auto deck = spice::DeckTemplate::read(context.decks / "pulse_width.sp");
  auto fields = common_fields(context);
  fields["loads"] = loads_of(*context.cell, spice::spice_number(timing.load));
  fields["pin"] = arc.pin;
  return bench_of(context, deck, fields, waves, timing.timing, history.sequence.steps.size(), timing.max_step, axis, base);
}

spice::Point pulse_point(const DeckContext& context, const PulseArc& arc, bool high, const History& history,
                         const PairTiming& timing, const TimeAxis& axis, double slew, double width) {
  std::map<std::string, Waveform> waves;
  double end = pulse_wave(context, arc, high, history, timing, axis, slew, width, waves);
  std::vector<std::string> nodes = {node_name(arc.pin)};
  for (auto& watch : (high ? *arc.high : *arc.low).outputs) nodes.push_back(node_name(watch.node));
  return pair_point(context, timing, end, waves, {arc.pin}, nodes);
}

measure::RuleBench rule_bench(const ConstraintArc& arc, bool rising) {
  auto& constraint = rising ? *arc.rise : *arc.fall;
  measure::RuleBench bench;
  bench.rule = constraint.rule;
  bool from_constrained = constraint.rule == measure::Rule::latch_setup;
  bench.from_node = node_name(from_constrained ? arc.pin : arc.related_pin);
  bench.from_rising = from_constrained ? rising : arc.related_rising;
  for (auto& watch : constraint.outputs) bench.outputs.push_back({node_name(watch.node), watch.expect});
  if (arc.related_pulses()) {
    bench.until_node = node_name(arc.related_pin);
    bench.until_rising = !arc.related_rising;
  }
  return bench;
}

measure::RuleBench rule_bench(const PulseArc& arc, bool high) {
  auto& pulse = high ? *arc.high : *arc.low;
  measure::RuleBench bench;
  bench.rule = measure::Rule::pulse;
  bench.from_node = node_name(arc.pin);
  bench.from_rising = pulse.from_rising;
  for (auto& watch : pulse.outputs) bench.outputs.push_back({node_name(watch.node), watch.expect});
  return bench;
}

}  // namespace overdrive::characterise
