#include "characterise/characterise.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <set>
#include <sstream>

#include "characterise/constraints.h"
#include "characterise/leakage.h"
#include "characterise/pin_capacitance.h"
#include "characterise/refine.h"
#include "characterise/transition_window.h"
#include "core/error.h"
#include "liberty/parser.h"
#include "measure/power.h"
#include "spice/cache.h"

namespace fs = std::filesystem;

namespace overdrive::characterise {

namespace {

// What one run drew from VDD over its window, and the output loads it charged
struct SupplyCharge {
  double charge = 0;
  double window = 0;
  double charged_load = 0;

  double energy(double vdd, double leakage_power) const {
    return measure::internal_energy(charge, vdd, window, leakage_power, charged_load);
  }
};

// The run's outputs are loaded as output_loads gives for `measured`
SupplyCharge charge_of(const measure::Observations& run, const DeckContext& context, double window_start, double load,
                       const std::string& measured) {
  std::map<std::string, double> loads;
  for (auto& [output, farads] : output_loads(*context.cell, load, measured)) loads[node_name(output)] = farads;
  return {run.charge.at("vdd_supply"), run.end_time - window_start, measure::charged_load(run, loads, context.corner->vdd)};
}

// How the other outputs are loaded in one run of a table set whose output is timed alone: the cell's fixed
// other-output load, another fixed load, or the table's own load
struct OtherLoad {
  std::optional<double> farads;
  bool alike = false;
  std::optional<double> at(double load) const { return alike ? std::optional<double>(load) : farads; }
};

// One table set of an arc: the side states that give the same output edges, run at every point, which give each
// output the slowest state's delay and the largest transition at that point
struct SequenceWork {
  size_t arc = 0;
  std::vector<size_t> indices;
  // The output whose tables these runs make, at the table's load, with every other output at the cell's
  // other-output load; empty where the cell sets none, and then every expected output's tables come from the same
  // runs with every output at the table's load
  std::string measured;
  std::vector<std::unique_ptr<spice::SnapshotDeck>> decks;
  std::vector<BenchTiming> timings;
  std::unique_ptr<Refinement> refinement;
  std::string failure;
  std::vector<bool> active;  // side states still run
  std::vector<bool> round_active;  // those the round in flight runs
  // Every side state runs under each of these. The first gives the delay and the energy. Where there are more, the
  // last loads the other output alike, and the transition is the middle of their window (transition_window).
  std::vector<OtherLoad> conditions{OtherLoad{}};
  // With more than one condition, the same decks at the converged options, for the points of a round where a
  // transition's window is narrow: each such point with the quantities its first condition gave, and the outcomes
  // of its runs again, indexed as `outcomes`
  std::vector<std::unique_ptr<spice::SnapshotDeck>> converged_decks;
  struct Converging {
    size_t point = 0;  // in `round`
    Quantities chosen;
  };
  std::vector<Converging> converging;
  std::vector<bool> converged_states;  // the side states those runs take
  std::vector<std::vector<spice::Outcome>> converged_outcomes;
  bool pruned = false;
  bool absent = false;  // the committed library has no table for it

  // the refinement round in flight: its points, and each run's outcome at each of them, by condition, then side state
  std::vector<Coordinate> round;
  std::vector<std::vector<spice::Outcome>> outcomes;
  long owed = 0;

  // Supply charge of every state at every point, for the energy once the leakage is known, and each state's
  // largest delay at the kit grid's middle point, where the recorded slowest state is checked
  std::map<Coordinate, std::vector<std::optional<SupplyCharge>>> charges;
  std::vector<double> middle_delays;
};

// An input's own rise and fall in one stored state in which neither edge moves an output
struct InputPowerWork {
  std::string pin;
  StoredState state;
  Sequence rise, fall;
  BenchTiming rise_timing, fall_timing;
  std::vector<std::optional<SupplyCharge>> rise_charge, fall_charge;  // per slew
  std::string failure;
};

struct CellWork {
  const CellDescription* cell = nullptr;
  DeckContext context;
  TimeAxis axis;
  std::vector<double> table_loads;  // farads, where the delay tables start
  std::string failure;
  std::vector<SequenceWork> sequences;
  std::map<std::string, std::pair<double, double>> capacitance;
  std::vector<std::string> misses;
  std::vector<std::string> notes;  // for the library's header
  std::vector<std::string> decks;

  std::vector<StoredState> states;
  std::vector<double> leakage;  // watts, per state
  std::string leakage_failure;
  std::vector<InputPowerWork> input_power;
  const liberty::Group* committed = nullptr;  // the cell in a committed library, proved again at its index
  long absent = 0;  // of the misses, tables the committed library lacks, which were left out and listed before
  std::set<std::string> constraints_left_out;  // selectors of the other constraint tables among the misses
  long constraint_tables_left_out = 0;

  double mean_leakage() const {
    double total = 0;
    for (double value : leakage) total += value;
    return total / static_cast<double>(leakage.size());
  }
};

// The outcomes of one stage's batches, filled in as they come back while the simulator is drained
struct StageRuns {
  std::vector<std::vector<spice::Outcome>> outcomes;
};

std::unique_ptr<StageRuns> submit_batches(spice::Simulator& simulator, const std::vector<spice::Batch>& batches, spice::Tally* tally) {
  auto runs = std::make_unique<StageRuns>();
  runs->outcomes.resize(batches.size());
  for (size_t b = 0; b < batches.size(); ++b) runs->outcomes[b].resize(batches[b].points.size());
  auto* raw = runs.get();
  for (size_t b = 0; b < batches.size(); ++b)
    for (size_t p = 0; p < batches[b].points.size(); ++p)
      simulator.submit(batches[b].deck, batches[b].points[p], [raw, b, p](const spice::Outcome& outcome) { raw->outcomes[b][p] = outcome; },
                       tally);
  return runs;
}

std::unique_ptr<StageRuns> submit_benches(spice::Simulator& simulator, const std::vector<std::unique_ptr<spice::SnapshotDeck>>& decks,
                                          const std::vector<std::vector<spice::Point>>& points, spice::Tally* tally) {
  auto runs = std::make_unique<StageRuns>();
  runs->outcomes.resize(decks.size());
  for (size_t b = 0; b < decks.size(); ++b) runs->outcomes[b].resize(points[b].size());
  auto* raw = runs.get();
  for (size_t b = 0; b < decks.size(); ++b)
    for (size_t p = 0; p < points[b].size(); ++p)
      decks[b]->submit(simulator, points[b][p], [raw, b, p](const spice::Outcome& outcome) { raw->outcomes[b][p] = outcome; }, tally);
  return runs;
}

std::vector<double> quantities_or_throw(const spice::Outcome& outcome, const Sequence& sequence, const DeckContext& context) {
  if (!outcome.ok) fail(outcome.error);
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  return sequence_quantities(outcome.observations, sequence, levels, context.header->slew_derate);
}

// The outputs whose delay and transition a table set keeps from each run, in the order of its quantities
std::vector<std::string> kept_outputs(const SequenceWork& work, const Sequence& sequence) {
  if (!work.measured.empty()) return {work.measured};
  std::vector<std::string> outputs;
  for (auto& [output, rises] : sequence.expect) outputs.push_back(output);
  return outputs;
}

// Of a run's delay and transition of every expected output, those of the kept outputs
std::vector<double> kept_quantities(const std::vector<double>& all, const SequenceWork& work, const Sequence& sequence) {
  if (work.measured.empty()) return all;
  size_t q = 0;
  for (auto& [output, rises] : sequence.expect) {
    if (output == work.measured) return {all.at(q), all.at(q + 1)};
    q += 2;
  }
  fail("the sequence has no expected edge of " + work.measured);
}

// Whether a table set makes the tables of one output edge
bool makes(const SequenceWork& work, const Arc& arc, const std::string& output, bool rising) {
  auto& expect = arc.sequences[work.indices.front()].expect;
  auto edge = expect.find(output);
  return edge != expect.end() && edge->second == rising && (work.measured.empty() || work.measured == output);
}

// The tolerance of one output's tables
double refine_pct(const CellDescription& cell, const std::string& output, const Limits& limits) {
  return cell.moved_by_other_load.count(output) ? limits.refine_other_pct : limits.refine_pct;
}

std::string describe(const CellDescription& cell, const Arc& arc, const std::string& output) {
  return cell.name + " " + arc.related_pin + " to " + output + " (" + arc.timing_type + ")";
}

// Time unit of each cell: its reference delay, found by widening a guess tenfold until the probe edge shows
void probe(spice::Simulator& simulator, std::vector<CellWork>& work, const Limits& limits) {
  std::vector<double> guess(work.size(), limits.first_guess);
  std::vector<std::string> last_error(work.size());
  std::vector<bool> settled(work.size(), false);
  for (long attempt = 0; attempt < limits.probe_tries; ++attempt) {
    std::vector<spice::Batch> batches;
    std::vector<size_t> owners;
    for (size_t c = 0; c < work.size(); ++c) {
      if (settled[c] || !work[c].failure.empty()) continue;
      auto& context = work[c].context;
      auto& sequence = work[c].cell->arcs.front().sequences.front();
      auto slews = context.header->delay_slews();
      auto loads = context.header->delay_loads();
      TimeAxis axis;
      axis.unit = guess[c];
      axis.quick = std::max(measure::full_ramp(slews.front(), context.header->thresholds, true, context.header->slew_derate),
                            0.1 * guess[c]);
      // generous until the load slope is known: one time unit for every 10 fF
      axis.load_slope = guess[c] / 10e-15;
      auto timing = bench_timing(sequence, axis, limits, loads.back());
      double ramp = measure::full_ramp(slews.front(), context.header->thresholds, sequence.timed_rising(),
                                       context.header->slew_derate);
      spice::Batch batch;
      batch.deck = delay_deck(context, sequence, timing, axis, ramp, loads.front());
      batch.points.push_back(delay_point(context, sequence, timing, axis, slews.front(), loads.front()));
      batch.points.push_back(delay_point(context, sequence, timing, axis, slews.front(), loads.back()));
      batches.push_back(batch);
      owners.push_back(c);
    }
    if (batches.empty()) break;
    auto outcomes = simulator.run(batches);
    for (size_t b = 0; b < batches.size(); ++b) {
      size_t c = owners[b];
      auto& sequence = work[c].cell->arcs.front().sequences.front();
      try {
        auto light = quantities_or_throw(outcomes[b][0], sequence, work[c].context);
        auto heavy = quantities_or_throw(outcomes[b][1], sequence, work[c].context);
        auto loads = work[c].context.header->delay_loads();
        if (!(light[0] > 0)) fail("reference delay is not positive: " + picoseconds(light[0]));
        work[c].axis.unit = light[0];
        work[c].axis.load_slope = std::max(0.0, (heavy[0] - light[0]) / (loads.back() - loads.front()));
        auto slews = work[c].context.header->delay_slews();
        work[c].axis.quick = std::max(
            measure::full_ramp(slews.front(), work[c].context.header->thresholds, true, work[c].context.header->slew_derate),
            0.1 * light[0]);
        settled[c] = true;
      } catch (const Error& error) {
        last_error[c] = error.what();
        guess[c] *= 10;
      }
    }
  }
  for (size_t c = 0; c < work.size(); ++c)
    if (!settled[c] && work[c].failure.empty())
      work[c].failure = "the probe run found no reference delay after " + std::to_string(limits.probe_tries) +
                        " time units, the last " + picoseconds(guess[c] / 10) + ": " + last_error[c];
}

// The kit grid's middle slew and load, where the recorded slowest side state is checked
Coordinate middle_point(const CellWork& item) {
  auto slews = item.context.header->delay_slews();
  auto& loads = item.table_loads;
  return {slews[slews.size() / 2], loads[loads.size() / 2]};
}

// Every stored state written and held, its supply current read over two windows once settled
struct LeakageStage {
  std::vector<std::pair<CellWork*, size_t>> owners;
  std::unique_ptr<StageRuns> runs;
};

LeakageStage start_leakage(spice::Simulator& simulator, std::vector<CellWork>& work, spice::Tally* tally) {
  std::vector<spice::Batch> batches;
  LeakageStage stage;
  auto& owners = stage.owners;
  for (auto& item : work) {
    if (!item.failure.empty()) continue;
    item.states = stored_states(*item.cell);
    item.leakage.assign(item.states.size(), 0);
    for (size_t k = 0; k < item.states.size(); ++k) {
      spice::Batch batch;
      batch.deck = leakage_deck(item.context, item.states[k], item.axis);
      item.decks.push_back(batch.deck);
      for (int window : {0, 1}) batch.points.push_back(leakage_point(item.context, item.states[k], item.axis, window));
      batches.push_back(batch);
      owners.push_back({&item, k});
    }
  }
  stage.runs = submit_batches(simulator, batches, tally);
  return stage;
}

void finish_leakage(LeakageStage& stage, std::vector<CellWork>& work) {
  auto& outcomes = stage.runs->outcomes;
  for (size_t b = 0; b < stage.owners.size(); ++b) {
    auto& [item, k] = stage.owners[b];
    auto& state = item->states[k];
    // a state with clear and preset asserted is always judged, since it checks clear_preset_var
    if (!item->leakage_failure.empty() && !state.clear_and_preset) continue;
    try {
      for (auto& outcome : outcomes[b])
        if (!outcome.ok) fail(outcome.error);
      double power = state_leakage(outcomes[b][0].observations, outcomes[b][1].observations, state, item->context, item->axis);
      if (item->leakage_failure.empty()) item->leakage[k] = power;
    } catch (const Error& error) {
      // the levels that clear_preset_var claims are known only from this run, so the cell is left out without it
      if (state.clear_and_preset)
        item->failure = "the run with clear and preset asserted, " + state.when + ", did not show the levels of "
                        "clear_preset_var1 and clear_preset_var2: " + error.what();
      if (item->leakage_failure.empty()) item->leakage_failure = "state " + state.when + ": " + error.what();
    }
  }

  // every state with clear and preset asserted was judged, and one that failed has left the cell out
  for (auto& item : work) {
    if (!item.failure.empty()) continue;
    std::vector<const StoredState*> both;
    for (auto& state : item.states)
      if (state.clear_and_preset) both.push_back(&state);
    if (both.empty()) continue;
    std::string outputs;
    for (auto& [output, level] : both.front()->outputs) outputs += (outputs.empty() ? "" : " and ") + output + (level ? " high" : " low");
    auto& attributes = item.cell->group.attributes;
    item.notes.push_back("clear_preset_var1 " + attributes.at("clear_preset_var1") + " and clear_preset_var2 " +
                         attributes.at("clear_preset_var2") + ": " + outputs + " held through the leakage runs of all " +
                         std::to_string(both.size()) + " states with clear and preset asserted.");
  }
}

// Each input's own rise and fall at every slew of the delay grid, in every stored state where neither edge moves
// an output, so that a tool weighs each state's energy by how often the cell sits in it
struct InputPowerStage {
  struct Owner {
    CellWork* cell;
    size_t input;
    bool rising;
  };
  std::vector<Owner> owners;
  std::vector<std::unique_ptr<spice::SnapshotDeck>> decks;
  std::unique_ptr<StageRuns> runs;
};

InputPowerStage start_input_power(spice::Simulator& simulator, std::vector<CellWork>& work, const Limits& limits, spice::Tally* tally) {
  std::vector<std::vector<spice::Point>> batches;
  InputPowerStage stage;
  auto& owners = stage.owners;
  for (auto& item : work) {
    if (!item.failure.empty()) continue;
    auto slews = item.context.header->delay_slews();
    auto loads = item.context.header->delay_loads();
    for (auto& pin : item.cell->inputs)
      for (auto& state : passive_states(*item.cell, pin)) {
        InputPowerWork power;
        power.pin = pin;
        power.state = state;
        power.rise = own_edge(state, pin, true);
        power.fall = own_edge(state, pin, false);
        power.rise_timing = bench_timing(power.rise, item.axis, limits, loads.front());
        power.fall_timing = bench_timing(power.fall, item.axis, limits, loads.front());
        power.rise_charge.assign(slews.size(), std::nullopt);
        power.fall_charge.assign(slews.size(), std::nullopt);
        item.input_power.push_back(power);
      }
    for (size_t i = 0; i < item.input_power.size(); ++i)
      for (bool rising : {true, false}) {
        auto& sequence = rising ? item.input_power[i].rise : item.input_power[i].fall;
        auto& timing = rising ? item.input_power[i].rise_timing : item.input_power[i].fall_timing;
        double ramp = measure::full_ramp(slews.front(), item.context.header->thresholds, rising, item.context.header->slew_derate);
        stage.decks.push_back(delay_bench(item.context, sequence, timing, item.axis, ramp, loads.front()));
        item.decks.push_back(stage.decks.back()->text());
        std::vector<spice::Point> points;
        for (double slew : slews) points.push_back(delay_point(item.context, sequence, timing, item.axis, slew, loads.front()));
        batches.push_back(points);
        owners.push_back({&item, i, rising});
      }
  }
  stage.runs = submit_benches(simulator, stage.decks, batches, tally);
  return stage;
}

void finish_input_power(InputPowerStage& stage) {
  auto& outcomes = stage.runs->outcomes;
  for (size_t b = 0; b < stage.owners.size(); ++b) {
    auto& owner = stage.owners[b];
    auto& item = *owner.cell;
    auto& power = item.input_power[owner.input];
    if (!power.failure.empty()) continue;
    auto& timing = owner.rising ? power.rise_timing : power.fall_timing;
    measure::Levels levels{item.context.corner->vdd, item.context.header->thresholds};
    std::map<std::string, int> held;
    for (auto& [output, level] : power.state.outputs) held[node_name(output)] = level;
    try {
      for (size_t p = 0; p < outcomes[b].size(); ++p) {
        auto& outcome = outcomes[b][p];
        if (!outcome.ok) fail(outcome.error);
        measure::check_held(outcome.observations, held, levels);
        (owner.rising ? power.rise_charge : power.fall_charge)[p] =
            charge_of(outcome.observations, item.context, timing.timed_start, item.context.header->delay_loads().front(), "");
      }
    } catch (const Error& error) {
      power.failure = std::string(owner.rising ? "rise" : "fall") + ": " + error.what();
    }
  }
}

// A table that the committed library lacks, as against one that it holds in a form we cannot read
struct Absent : Error {
  using Error::Error;
};

// The index of the committed delay table of one table set, in seconds and farads: its measured output's, or where
// every expected output comes from the same runs, the first one's, which every output of the set shares
std::pair<std::vector<double>, std::vector<double>> committed_index(const CellWork& item, const Arc& arc,
                                                                    const std::map<std::string, bool>& expect,
                                                                    const std::string& measured) {
  auto& output = measured.empty() ? expect.begin()->first : measured;
  bool rising = expect.at(output);
  auto& header = *item.context.header;
  std::string what = (rising ? "cell_rise" : "cell_fall") + std::string(" of ") + arc.related_pin + " to " + output;
  auto* pin = item.committed->find("pin", output);
  if (!pin) throw Absent("the committed library has no pin " + output + " for the " + what);
  for (auto* timing : pin->all("timing")) {
    if (timing->text("related_pin") != arc.related_pin || timing->text("timing_type") != arc.timing_type) continue;
    if ((timing->attribute("when") ? timing->text("when") : std::string()) != arc.when) continue;
    auto tables = timing->all(rising ? "cell_rise" : "cell_fall");
    if (tables.empty()) break;
    auto& table = *tables.front();
    if (!table.attribute("index_1") || !table.attribute("index_2")) fail(table.where() + ": delay table without its index");
    auto first = liberty::numbers(table.attribute("index_1")->values.at(0), table.where());
    auto second = liberty::numbers(table.attribute("index_2")->values.at(0), table.where());
    for (auto& value : first) value *= header.time_unit;
    for (auto& value : second) value *= header.load_unit;
    return {first, second};
  }
  throw Absent("the committed library has no " + what);
}

// Under each condition at one point: every side state's quantities from its outcome, then for each output the
// slowest state's delay and the largest transition of any state. Each condition's states come back in `each`, by
// condition, state and quantity, and where `charged` the first condition's supply charges are kept for the energy.
std::vector<Quantities> condition_quantities(CellWork& item, SequenceWork& sequence_work, const Coordinate& point,
                                             const std::vector<spice::Outcome>& outcomes, bool charged,
                                             std::vector<std::vector<std::vector<double>>>& each) {
  auto& arc = item.cell->arcs[sequence_work.arc];
  size_t outputs = kept_outputs(sequence_work, arc.sequences[sequence_work.indices.front()]).size();
  size_t states = sequence_work.indices.size();
  std::vector<Quantities> by_condition;
  each.clear();
  for (size_t c = 0; c < sequence_work.conditions.size(); ++c) {
    std::vector<std::vector<double>> by_state(states);
    std::vector<SideCandidate> failed;
    for (size_t k = 0; k < states; ++k) {
      if (!sequence_work.round_active[k]) continue;
      auto& sequence = arc.sequences[sequence_work.indices[k]];
      try {
        auto& outcome = outcomes.at(c * states + k);
        by_state[k] = kept_quantities(quantities_or_throw(outcome, sequence, item.context), sequence_work, sequence);
        if (c > 0 || !charged) continue;
        auto& slot = sequence_work.charges[point];
        slot.resize(states);
        slot[k] = charge_of(outcome.observations, item.context, sequence_work.timings[k].timed_start, point.second,
                            sequence_work.measured);
      } catch (const Error& error) {
        failed.push_back({sequence_work.indices[k], false, 0.0, error.what()});
      }
    }
    // The delay is the slowest state's, and the transition the largest of any state's. Taking the slowest
    // state's transition instead would step where the slowest state changes, which no index can interpolate.
    Quantities chosen(2 * outputs);
    for (size_t q = 0; q < 2 * outputs; ++q) {
      std::vector<SideCandidate> edge = failed;
      std::vector<size_t> kept;
      if (edge.empty())
        for (size_t k = 0; k < states; ++k)
          if (!by_state[k].empty()) {
            edge.push_back({kept.size(), true, by_state[k][q], ""});
            kept.push_back(k);
          }
      chosen[q] = by_state[kept.at(slowest_side_state(edge))][q];
    }
    each.push_back(by_state);
    by_condition.push_back(chosen);
  }
  return by_condition;
}

// Each condition's transition of one output at a point, the run with the outputs alike last
std::vector<double> transitions_of(const std::vector<Quantities>& by_condition, size_t q) {
  std::vector<double> runs;
  for (auto& values : by_condition) runs.push_back(values.at(q));
  return runs;
}

void ask_round(spice::Simulator& simulator, CellWork& item, SequenceWork& sequence_work, const Limits& limits,
               spice::Tally* tally);
void ask_converged(spice::Simulator& simulator, CellWork& item, SequenceWork& sequence_work, const Limits& limits,
                   spice::Tally* tally);

// A round's runs are back: each point's quantities go to the refinement, except where a transition's window is
// narrower than the limits' converge_below_ps, whose point runs again at the converged options first
void take_round(spice::Simulator& simulator, CellWork& item, SequenceWork& sequence_work, const Limits& limits,
                spice::Tally* tally) {
  auto& arc = item.cell->arcs[sequence_work.arc];
  auto& points = sequence_work.round;
  size_t outputs = kept_outputs(sequence_work, arc.sequences[sequence_work.indices.front()]).size();
  size_t states = sequence_work.indices.size();
  Tolerance class_band{limits.transition_class_pct, limits.transition_class_seconds};
  Tolerance alike_band{limits.alike_pct, limits.alike_seconds};
  std::vector<std::vector<std::vector<double>>> round(points.size());  // point, side state, quantity
  sequence_work.converging.clear();
  sequence_work.converged_states.assign(states, false);
  for (size_t p = 0; p < points.size(); ++p) {
    try {
      std::vector<std::vector<std::vector<double>>> each;
      auto by_condition = condition_quantities(item, sequence_work, points[p], sequence_work.outcomes[p], true, each);
      round[p] = each.front();
      // a transition that moves with the other output's load takes the middle of its runs' window
      Quantities chosen = by_condition.front();
      bool narrow = false;
      if (by_condition.size() > 1)
        for (size_t q = 1; q < 2 * outputs; q += 2) {
          auto runs = transitions_of(by_condition, q);
          if (narrower_than(window_of(runs, runs.back(), class_band, alike_band), limits.converge_window_seconds))
            narrow = true;
          else
            chosen[q] = transition_window(runs, runs.back(), class_band, alike_band);
        }
      // The delays stay those of the first condition's runs. Of the side states, the converged runs take those whose
      // transition lies within converge_below_ps of the largest under some condition: the first runs read it long
      // by up to 0.49 ps (limits), too little for a state further below to become the largest.
      if (narrow) {
        sequence_work.converging.push_back({p, chosen});
        for (size_t c = 0; c < each.size(); ++c)
          for (size_t k = 0; k < states; ++k)
            for (size_t q = 1; q < 2 * outputs && !each[c][k].empty(); q += 2)
              if (each[c][k][q] >= by_condition[c][q] - limits.converge_window_seconds)
                sequence_work.converged_states[k] = true;
      } else
        sequence_work.refinement->supply(points[p], chosen);
      if (points[p] == middle_point(item)) {
        sequence_work.middle_delays.clear();
        for (auto& state : round[p]) {
          double largest = -1;
          for (size_t q = 0; q < state.size(); q += 2) largest = std::max(largest, state[q]);
          sequence_work.middle_delays.push_back(largest);
        }
      }
    } catch (const Error& error) {
      sequence_work.failure = "at slew " + picoseconds(points[p].first) + ", load " + femtofarads(points[p].second) + ": " +
                              error.what();
      break;
    }
  }
  sequence_work.outcomes.clear();
  if (!sequence_work.failure.empty()) return;

  // After the grid, a side state well below the largest delay and transition at every point (by 10 percent or
  // 5 ps, four times the refinement's band) is not run between the points, to save runs. We take it that
  // curvature between points does not close a gap that wide; signoff's check of the slowest side state would
  // show it if it did. The fixed other-output load's runs decide it for every condition.
  if (!sequence_work.pruned) {
    sequence_work.pruned = true;
    for (size_t k = 0; k < states; ++k) {
      bool below = true;
      for (size_t p = 0; p < round.size() && below; ++p)
        for (size_t q = 0; q < 2 * outputs && below; ++q) {
          double largest = 0;
          for (auto& state : round[p])
            if (!state.empty()) largest = std::max(largest, state[q]);
          below = largest - round[p][k][q] > std::max(0.10 * largest, 5e-12);
        }
      if (below) sequence_work.active[k] = false;
    }
  }
  if (sequence_work.converging.empty())
    ask_round(simulator, item, sequence_work, limits, tally);
  else
    ask_converged(simulator, item, sequence_work, limits, tally);
}

// The converged runs of a round's narrow points are back: the transition is the middle of their window
void take_converged(CellWork& item, SequenceWork& sequence_work, const Limits& limits) {
  Tolerance class_band{limits.transition_class_pct, limits.transition_class_seconds};
  Tolerance alike_band{limits.alike_pct, limits.alike_seconds};
  for (size_t i = 0; i < sequence_work.converging.size(); ++i) {
    auto& [p, chosen] = sequence_work.converging[i];
    auto& point = sequence_work.round.at(p);
    try {
      std::vector<std::vector<std::vector<double>>> each;
      auto by_condition = condition_quantities(item, sequence_work, point, sequence_work.converged_outcomes[i], false, each);
      Quantities values = chosen;
      for (size_t q = 1; q < values.size(); q += 2) {
        auto runs = transitions_of(by_condition, q);
        values[q] = transition_window(runs, runs.back(), class_band, alike_band);
      }
      sequence_work.refinement->supply(point, values);
    } catch (const Error& error) {
      sequence_work.failure = "at slew " + picoseconds(point.first) + ", load " + femtofarads(point.second) +
                              ", in the runs at the converged options: " + error.what();
      break;
    }
  }
  sequence_work.converging.clear();
  sequence_work.converged_outcomes.clear();
}

// Every condition and side state that the round runs, at each of `coordinates` on `decks`, each outcome into
// `outcomes` by point and then by condition and side state; `back` runs once the last is in
void submit_points(spice::Simulator& simulator, CellWork& item, SequenceWork& sequence_work,
                   std::vector<std::unique_ptr<spice::SnapshotDeck>>& decks, const std::vector<Coordinate>& coordinates,
                   std::vector<std::vector<spice::Outcome>>& outcomes, const std::function<void()>& back,
                   spice::Tally* tally) {
  size_t states = sequence_work.indices.size();
  size_t conditions = sequence_work.conditions.size();
  if (decks.size() != states) fail("internal: a table set without a deck for each side state");
  outcomes.assign(coordinates.size(), std::vector<spice::Outcome>(conditions * states));
  sequence_work.owed = 0;
  for (size_t k = 0; k < states; ++k)
    if (sequence_work.round_active[k]) sequence_work.owed += static_cast<long>(coordinates.size() * conditions);
  for (size_t c = 0; c < conditions; ++c)
    for (size_t k = 0; k < states; ++k) {
      if (!sequence_work.round_active[k]) continue;
      auto& sequence = item.cell->arcs[sequence_work.arc].sequences[sequence_work.indices[k]];
      for (size_t p = 0; p < coordinates.size(); ++p) {
        auto [slew, load] = coordinates[p];
        auto point = delay_point(item.context, sequence, sequence_work.timings[k], item.axis, slew, load,
                                 sequence_work.measured, sequence_work.conditions[c].at(load));
        decks[k]->submit(
            simulator, point,
            [&sequence_work, &outcomes, back, p, slot = c * states + k](const spice::Outcome& outcome) {
              outcomes[p][slot] = outcome;
              if (--sequence_work.owed > 0) return;
              back();
            },
            tally);
      }
    }
}

// Every condition of the round's narrow points, in the side states that converged_states names, again on the decks
// at the converged options
void ask_converged(spice::Simulator& simulator, CellWork& item, SequenceWork& sequence_work, const Limits& limits,
                   spice::Tally* tally) {
  sequence_work.round_active = sequence_work.converged_states;
  std::vector<Coordinate> coordinates;
  for (auto& narrow : sequence_work.converging) coordinates.push_back(sequence_work.round.at(narrow.point));
  submit_points(simulator, item, sequence_work, sequence_work.converged_decks, coordinates,
                sequence_work.converged_outcomes,
                [&simulator, &item, &sequence_work, &limits, tally] {
                  take_converged(item, sequence_work, limits);
                  ask_round(simulator, item, sequence_work, limits, tally);
                },
                tally);
}

// A table set asks for its next refinement round once every run of the round before is back
void ask_round(spice::Simulator& simulator, CellWork& item, SequenceWork& sequence_work, const Limits& limits,
               spice::Tally* tally) {
  if (!sequence_work.failure.empty()) return;
  auto wanted = sequence_work.refinement->wanted();
  if (wanted.empty()) return;
  sequence_work.round = wanted;
  sequence_work.round_active = sequence_work.active;
  submit_points(simulator, item, sequence_work, sequence_work.decks, wanted, sequence_work.outcomes,
                [&simulator, &item, &sequence_work, &limits, tally] {
                  take_round(simulator, item, sequence_work, limits, tally);
                },
                tally);
}

void start_tables(spice::Simulator& simulator, std::vector<CellWork>& work, const Limits& limits, spice::Tally* tally) {
  for (auto& item : work) {
    if (!item.failure.empty()) continue;
    auto slews = item.context.header->delay_slews();
    auto& loads = item.table_loads;
    for (size_t a = 0; a < item.cell->arcs.size(); ++a) {
      // side states of one arc give the same output edges
      std::map<std::map<std::string, bool>, std::vector<size_t>> groups;
      auto& arc = item.cell->arcs[a];
      for (size_t s = 0; s < arc.sequences.size(); ++s) groups[arc.sequences[s].expect].push_back(s);
      for (auto& [expect, indices] : groups) {
        // With an other-output load, each expected output's tables come from runs of their own
        std::vector<std::string> measured(1);
        if (item.cell->other_output_load) {
          measured.clear();
          for (auto& [output, rises] : expect) measured.push_back(output);
        }
        for (auto& output : measured) {
          SequenceWork sequence_work;
          sequence_work.arc = a;
          sequence_work.indices = indices;
          sequence_work.measured = output;
          size_t quantities = output.empty() ? 2 * expect.size() : 2;
          Tolerance tolerance{refine_pct(*item.cell, output, limits), limits.refine_seconds};
          for (size_t s : indices) {
            auto& sequence = arc.sequences[s];
            auto timing = bench_timing(sequence, item.axis, limits, loads.back());
            double ramp = measure::full_ramp(slews.front(), item.context.header->thresholds, sequence.timed_rising(),
                                             item.context.header->slew_derate);
            sequence_work.timings.push_back(timing);
            sequence_work.decks.push_back(delay_bench(item.context, sequence, timing, item.axis, ramp, loads.front(), output));
            item.decks.push_back(sequence_work.decks.back()->text());
          }
          if (item.committed) {
            // CI proves the committed table again at its own index, without refinement
            try {
              auto [first, second] = committed_index(item, arc, expect, output);
              sequence_work.refinement = std::make_unique<Refinement>(first, second, quantities, tolerance, 0, false);
            } catch (const Absent& error) {
              sequence_work.failure = error.what();
              sequence_work.absent = true;
              sequence_work.refinement = std::make_unique<Refinement>(slews, loads, quantities, tolerance, 0, false);
            }
          } else {
            sequence_work.refinement = std::make_unique<Refinement>(slews, loads, quantities, tolerance, limits.refine_rounds);
          }
          sequence_work.active.assign(indices.size(), true);
          if (item.cell->moved_by_other_load.count(output) && !item.cell->transition_other_loads.empty()) {
            for (double farads : item.cell->transition_other_loads) sequence_work.conditions.push_back(OtherLoad{farads, false});
            sequence_work.conditions.push_back(OtherLoad{std::nullopt, true});
            for (size_t k = 0; k < indices.size(); ++k) {
              auto& sequence = arc.sequences[indices[k]];
              double ramp = measure::full_ramp(slews.front(), item.context.header->thresholds, sequence.timed_rising(),
                                               item.context.header->slew_derate);
              sequence_work.converged_decks.push_back(delay_bench(item.context, sequence, sequence_work.timings[k],
                                                                  item.axis, ramp, loads.front(), output,
                                                                  limits.converged_options));
              item.decks.push_back(sequence_work.converged_decks.back()->text());
            }
          }
          item.sequences.push_back(std::move(sequence_work));
        }
      }
    }
  }

  for (auto& item : work)
    for (auto& sequence_work : item.sequences) ask_round(simulator, item, sequence_work, limits, tally);
}

// Each pin's rise and fall capacitance; a pin that cannot be measured leaves its cell out
void start_capacitance(spice::Simulator& simulator, std::vector<CellWork>& work, spice::Tally* tally) {
  for (auto& item : work) {
    if (!item.failure.empty()) continue;
    for (auto& bench : item.cell->capacitance)
      for (bool rising : {true, false}) {
        auto* cell = &item;
        auto* pin = &bench;
        auto deck = submit_pin_capacitance(
            simulator, item.context, bench, rising, item.axis,
            [cell, pin, rising](const PinCapacitance& result) {
              if (!result.error.empty()) {
                if (cell->failure.empty())
                  cell->failure = "capacitance of " + pin->pin + (rising ? " (rise)" : " (fall)") + ": " + result.error;
                return;
              }
              auto& pair = cell->capacitance[pin->pin];
              (rising ? pair.first : pair.second) = result.farads;
            },
            tally);
        item.decks.push_back(deck);
      }
  }
}

liberty::Table table_of(const Refinement& refinement, size_t quantity) {
  liberty::Table table;
  table.index1 = refinement.slews();
  table.index2 = refinement.loads();
  table.values = refinement.table(quantity);
  return table;
}

// Energy of one side-state group on its delay table's index, from the state that power_side_state picks. A pick
// other than the description's mark is noted in the library.
liberty::Table energy_table(const CellWork& item, const SequenceWork& work, const Arc& arc, const Limits& limits,
                            std::vector<std::string>& notes) {
  if (!item.leakage_failure.empty()) fail("the cell's leakage, which every energy takes out, was not measured");
  size_t marked = 0;
  for (size_t k = 0; k < work.indices.size(); ++k)
    if (arc.sequences[work.indices[k]].slowest) marked = k;
  size_t recorded = marked;
  if (work.indices.size() > 1) {
    if (work.middle_delays.size() != work.indices.size()) fail("the middle grid point has no delay of every side state");
    recorded = power_side_state(work.middle_delays, marked, Tolerance{limits.refine_pct, limits.refine_seconds});
    if (recorded != marked)
      notes.push_back("Internal power of sequence " + std::to_string(work.indices[recorded] + 1) + " of " + arc.related_pin +
                      " (" + arc.timing_type + "), the slowest at the kit grid's middle point (" +
                      picoseconds(work.middle_delays[recorded]) + "), because the marked sequence " +
                      std::to_string(work.indices[marked] + 1) + " is more than " + format_number(limits.refine_pct) +
                      " percent or " + picoseconds(limits.refine_seconds) + " faster there (" +
                      picoseconds(work.middle_delays[marked]) + ").");
  }
  liberty::Table table;
  table.index1 = work.refinement->slews();
  table.index2 = work.refinement->loads();
  table.values.resize(static_cast<long>(table.index1.size()), static_cast<long>(table.index2.size()));
  for (size_t i = 0; i < table.index1.size(); ++i)
    for (size_t j = 0; j < table.index2.size(); ++j) {
      auto found = work.charges.find({table.index1[i], table.index2[j]});
      if (found == work.charges.end() || found->second.size() <= recorded || !found->second[recorded])
        fail("no supply charge of the recorded state at slew " + picoseconds(table.index1[i]) + ", load " + femtofarads(table.index2[j]));
      table.values(static_cast<long>(i), static_cast<long>(j)) =
          found->second[recorded]->energy(item.context.corner->vdd, item.mean_leakage());
    }
  return table;
}

liberty::CellModel model_of(CellWork& item, const ConstraintCell* constraints, double area) {
  auto& cell = *item.cell;
  liberty::CellModel model;
  model.name = cell.name;
  model.area = area;
  model.clock_gating = cell.clock_gating;
  model.state.kind = cell.group.kind;
  model.state.variables = cell.group.variables;
  for (auto& [key, value] : cell.group.attributes) model.state.attributes.push_back({key, value});
  model.state.table_inputs = cell.group.table_inputs;
  model.state.rows = cell.group.row_text;
  auto slews = item.context.header->delay_slews();
  auto loads = item.context.header->delay_loads();

  for (auto& info : cell.pins) {
    liberty::PinModel pin;
    pin.name = info.name;
    pin.direction = info.direction;
    pin.function = info.function;
    pin.state_function = info.state_function;
    pin.clock_gate = info.clock_gate;
    pin.clock = info.clock;
    pin.nextstate_type = info.nextstate_type;
    if (info.direction == "input") {
      auto& pair = item.capacitance.at(info.name);
      pin.rise_capacitance = pair.first;
      pin.fall_capacitance = pair.second;
      pin.max_transition = slews.back();
      for (auto& power : item.input_power) {
        if (power.pin != info.name) continue;
        try {
          if (!power.failure.empty()) fail(power.failure);
          if (!item.leakage_failure.empty()) fail("the cell's leakage, which every energy takes out, was not measured");
          auto levels = power.state.inputs;
          levels.erase(info.name);
          levels.insert(power.state.outputs.begin(), power.state.outputs.end());
          std::vector<std::string> order = cell.inputs;
          order.insert(order.end(), cell.outputs.begin(), cell.outputs.end());
          liberty::PowerGroup group;
          group.when = when_of(order, levels);
          for (bool rising : {true, false}) {
            auto& charges = rising ? power.rise_charge : power.fall_charge;
            liberty::Table table;
            table.index1 = slews;
            table.index2.assign(1, 0.0);
            table.values.resize(static_cast<long>(slews.size()), 1);
            for (size_t k = 0; k < slews.size(); ++k) {
              if (!charges[k]) fail("no run at slew " + picoseconds(slews[k]));
              table.values(static_cast<long>(k), 0) = charges[k]->energy(item.context.corner->vdd, item.mean_leakage());
            }
            (rising ? group.rise_power : group.fall_power) = table;
          }
          pin.power.push_back(group);
        } catch (const Error& error) {
          item.misses.push_back(cell.name + " internal power of input " + info.name + " in state " + power.state.when +
                                " left out: " + error.what());
        }
      }
      if (constraints)
        for (auto& result : constraints->results) {
          if (result.pin != info.name) continue;
          if (!result.table) {
            auto count = [&](const std::string& one, const std::string& many) {
              return std::to_string(result.misses.size()) + " " + (result.misses.size() == 1 ? one : many);
            };
            std::string why = result.failure;
            if (why.empty() && result.kept)
              why = "the kept table no longer reproduces at " + std::to_string(result.misses.size()) +
                    " of its index points; " + result.misses.front();
            else if (why.empty() && result.reproved)
              why = "re-proved against the committed table, " + count("point misses", "points miss") + "; the worst is " +
                    picoseconds(result.worst_miss) + ", " + result.misses.front();
            else if (why.empty())
              why = "between grid points, " + count("gate point misses", "gate points miss") + " the band; the worst is " +
                    picoseconds(result.worst_miss) + ", " + result.misses.front();
            item.misses.push_back(cell.name + " " + result.name() + " left out: " + why);
            item.absent += result.absent;
            if (!result.absent) {
              item.constraints_left_out.insert(result.selector());
              ++item.constraint_tables_left_out;
            }
            continue;
          }
          auto group = std::find_if(pin.timing.begin(), pin.timing.end(), [&](const liberty::TimingGroup& candidate) {
            return candidate.related_pin == result.related_pin && candidate.timing_type == result.timing_type &&
                   candidate.when == result.when;
          });
          if (group == pin.timing.end()) {
            liberty::TimingGroup fresh;
            fresh.related_pin = result.related_pin;
            fresh.timing_type = result.timing_type;
            fresh.when = result.when;
            pin.timing.push_back(fresh);
            group = pin.timing.end() - 1;
          }
          (result.rising ? group->rise_constraint : group->fall_constraint) = result.table;
        }
    } else {
      pin.max_capacitance = item.table_loads.back();
      for (size_t a = 0; a < cell.arcs.size(); ++a) {
        auto& arc = cell.arcs[a];
        auto sense = arc.sense.find(info.name);
        if (sense == arc.sense.end()) continue;
        liberty::TimingGroup group;
        group.related_pin = arc.related_pin;
        group.timing_type = arc.timing_type;
        group.timing_sense = sense->second;
        group.when = arc.when;
        std::string problem;
        for (bool rising : {true, false}) {
          SequenceWork* found = nullptr;
          for (auto& sequence_work : item.sequences)
            if (sequence_work.arc == a && makes(sequence_work, arc, info.name, rising)) found = &sequence_work;
          if (!found) continue;
          if (!found->failure.empty()) {
            problem = found->failure;
            item.absent += found->absent;
            break;
          }
          if (!found->refinement->misses().empty()) {
            problem = "interpolation still misses after refinement, " + found->refinement->misses().front();
            break;
          }
          auto kept = kept_outputs(*found, arc.sequences[found->indices.front()]);
          size_t q = 2 * static_cast<size_t>(std::find(kept.begin(), kept.end(), info.name) - kept.begin());
          (rising ? group.cell_rise : group.cell_fall) = table_of(*found->refinement, q);
          (rising ? group.rise_transition : group.fall_transition) = table_of(*found->refinement, q + 1);
        }
        if (!problem.empty()) {
          item.misses.push_back(describe(cell, arc, info.name) + " left out: " + problem);
          continue;
        }
        pin.timing.push_back(group);

        // the side states at the middle point, as the marked choice was checked there
        for (auto& sequence_work : item.sequences) {
          if (sequence_work.arc != a || sequence_work.indices.size() < 2 ||
              !arc.sequences[sequence_work.indices.front()].expect.count(info.name) ||
              !(sequence_work.measured.empty() || sequence_work.measured == info.name))
            continue;
          std::string list;
          for (size_t k = 0; k < sequence_work.middle_delays.size(); ++k)
            list += std::string(list.empty() ? "" : ", ") + "sequence " + std::to_string(sequence_work.indices[k] + 1) + " " +
                    picoseconds(sequence_work.middle_delays[k]) + (arc.sequences[sequence_work.indices[k]].slowest ? " (marked slowest)" : "");
          auto middle = middle_point(item);
          bool rises = arc.sequences[sequence_work.indices.front()].expect.at(info.name);
          item.notes.push_back("Side states of " + arc.related_pin + " to " + info.name + (rises ? " rising" : " falling") + " (" +
                               arc.timing_type + ") at slew " +
                               picoseconds(middle.first) + ", load " + femtofarads(middle.second) + ": " + list + ".");
        }

        // internal power of the same runs
        liberty::PowerGroup power;
        power.related_pin = arc.related_pin;
        power.when = arc.when;
        try {
          for (bool rising : {true, false})
            for (auto& sequence_work : item.sequences)
              if (sequence_work.arc == a && makes(sequence_work, arc, info.name, rising))
                (rising ? power.rise_power : power.fall_power) =
                    energy_table(item, sequence_work, arc, *item.context.limits, item.notes);
          // Two arcs from one pin (clear and preset from RESET_B) share a group, so a tool that averages a group's
          // rise and fall sees both
          auto same = std::find_if(pin.power.begin(), pin.power.end(), [&](const liberty::PowerGroup& group) {
            return group.related_pin == power.related_pin && group.when == power.when &&
                   !(group.rise_power && power.rise_power) && !(group.fall_power && power.fall_power);
          });
          if (same == pin.power.end()) {
            pin.power.push_back(power);
          } else {
            if (power.rise_power) same->rise_power = power.rise_power;
            if (power.fall_power) same->fall_power = power.fall_power;
          }
        } catch (const Error& error) {
          item.misses.push_back(describe(cell, arc, info.name) + " internal power left out: " + error.what());
        }
      }
    }
    model.pins.push_back(pin);
  }

  if (item.leakage_failure.empty()) {
    for (size_t k = 0; k < item.states.size(); ++k) model.leakage.push_back({item.states[k].when, item.leakage[k]});
  } else {
    item.misses.push_back(cell.name + " leakage left out: " + item.leakage_failure);
  }
  return model;
}

std::string run_id(spice::Simulator& simulator, const CellWork& item) {
  std::vector<std::string> digests;
  for (auto& deck : item.decks) digests.push_back(simulator.digest(deck));
  std::sort(digests.begin(), digests.end());
  std::string joined;
  for (auto& digest : digests) joined += digest + "\n";
  return spice::sha256_hex(joined).substr(0, 12);
}

void write_file(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  auto temporary = path;
  temporary += ".part";
  {
    std::ofstream stream(temporary);
    if (!stream) fail("cannot write " + temporary.string());
    stream << text;
    if (!stream.flush()) fail("cannot write " + temporary.string());
  }
  fs::rename(temporary, path);
}

// The pass rules of every constraint, stated once in each library, with those of a clock gate and of the release
// order of clear and preset where the cell has them
std::string constraint_criterion(const Limits& limits, const CellDescription& cell) {
  auto pushout = format_number((limits.pushout - 1) * 100, 3) + " percent";
  std::string text = "Constraints are the least passing margin, found by bisection to a quarter of " + format_number(limits.band_pct) +
         " percent or " + picoseconds(limits.band_seconds) + ". Setup and recovery pass when the clock edge captures the new level "
         "with CLK-to-Q at most " + pushout + " over its value with the data far ahead; hold passes when Q takes the old "
         "level within the same pushout and never turns back across the glitch bound (10 percent of VDD from the rail); "
         "removal and latch hold pass when Q stays within the glitch bound; latch setup passes when Q takes the new D with "
         "D-to-Q at most " + pushout + " over its transparent value; a pulse passes when the output changes within the "
         "same pushout and stays changed. Setup is searched with hold generous and hold with setup generous. A margin "
         "passes only when it passes under every state history of its bench: the bench's sequence as written, the same "
         "held " + format_number(limits.history_hold_units, 3) + " time units so that nodes floating in the state settle, "
         "and either followed by a pulse of one input that leaves the stored value where it was; a history whose state "
         "lies within " + format_number(limits.history_same * 1e3, 3) + " mV of an earlier one's at every node is not run. "
         "Each value is therefore the worst of its histories, so it may be pessimistic for a cell whose state came "
         "about one particular way.";
  bool gate = false, release = false;
  for (auto& arc : cell.constraints) {
    gate = gate || arc.related_pulses();
    release = release || arc.timing_type.rfind("non_seq_", 0) == 0;
  }
  if (gate)
    text += " A clock gate's CLK pulses in every constraint run. An enabling margin passes when GCLK pulses whole (within "
            "the glitch bound of VDD) with CLK-to-GCLK at most " + pushout + " over its reference and a width within " +
            format_number(limits.gate_width * 100, 3) + " percent of the reference pulse's; a disabling margin passes when "
            "GCLK stays within the glitch bound until CLK falls. A high pulse of CLK passes when GCLK pulses whole within "
            "the pushout.";
  if (release)
    text += " The release order of preset before clear (non_seq_setup) passes when Q follows the clear within the "
            "pushout of its delay from the preset's release, and the other order (non_seq_hold) when Q stays within the "
            "glitch bound.";
  return text;
}

}  // namespace

size_t slowest_side_state(const std::vector<SideCandidate>& candidates) {
  // the slowest state can't be named while one of them has no value, so the arc is left out
  for (auto& candidate : candidates)
    if (!candidate.measured)
      fail("side state " + std::to_string(candidate.sequence + 1) + " failed to measure: " + candidate.error);
  std::vector<double> delays;
  for (auto& candidate : candidates) delays.push_back(candidate.delay);
  return candidates.at(slowest(delays)).sequence;
}

size_t power_side_state(const std::vector<double>& delays, size_t marked, const Tolerance& tolerance) {
  size_t found = slowest(delays);
  if (marked >= delays.size())
    fail("the marked side state " + std::to_string(marked + 1) + " is not among " + std::to_string(delays.size()));
  return delays[found] - delays[marked] > tolerance.at(delays[found]) ? found : marked;
}

double state_leakage(const measure::Observations& first, const measure::Observations& second, const StoredState& state,
                     const DeckContext& context, const TimeAxis& axis) {
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  std::map<std::string, int> held;
  for (auto& [output, level] : state.outputs) held[node_name(output)] = level;
  measure::check_held(first, held, levels);
  measure::check_held(second, held, levels);
  // every source counts, because an input held high feeds gate leakage into the cell
  auto& limits = *context.limits;
  std::map<std::string, double> volts = {{"vdd_supply", context.corner->vdd}};
  for (auto& [pin, level] : state.inputs) volts[source_name(pin)] = level * context.corner->vdd;
  measure::LeakageWindows windows{measure::delivered_energy(first, volts), measure::delivered_energy(second, volts),
                                  limits.leakage_window_units * axis.unit};
  return measure::settled_leakage(windows, limits.leakage_settled_pct);
}

double run_energy(const measure::Observations& run, const DeckContext& context, double window_start, double load,
                  double leakage_power) {
  return charge_of(run, context, window_start, load, "").energy(context.corner->vdd, leakage_power);
}

size_t slowest(const std::vector<double>& delays) {
  if (delays.empty()) fail("no side state to choose from");
  size_t best = 0;
  for (size_t k = 0; k < delays.size(); ++k) {
    if (!std::isfinite(delays[k])) fail("a side state has no finite delay");
    if (delays[k] > delays[best]) best = k;
  }
  return best;
}

std::vector<double> sequence_quantities(const measure::Observations& run, const Sequence& sequence,
                                        const measure::Levels& levels, double slew_derate) {
  std::vector<double> values;
  for (auto& [output, rising] : sequence.expect) {
    auto& node = run.node(node_name(output));
    double from = rising ? 0 : levels.vdd, to = rising ? levels.vdd : 0;
    double bound = 0.1 * levels.vdd;
    if (std::abs(node.start_value - from) > bound)
      fail(output + " was at " + format_number(node.start_value, 4) + " V when the timed edge began, not at " +
           format_number(from, 3) + " V, so the state before it was not the one written");
    if (std::abs(node.final_value - to) > bound)
      fail(output + " ended at " + format_number(node.final_value, 4) + " V, not within 10 percent of " +
           format_number(to, 3) + " V");
    auto timing = measure::measure_edge(run, {node_name(sequence.timed_pin()), sequence.timed_rising(), node_name(output), rising},
                                        levels, slew_derate);
    if (!(timing.transition > 0)) fail(output + " has no positive transition time");
    values.push_back(timing.delay);
    values.push_back(timing.transition);
  }
  return values;
}

std::vector<double> kit_table_loads(const liberty::Group& kit_library, const std::string& cell,
                                    const liberty::KitHeader& header) {
  auto* found = kit_library.find("cell", cell);
  if (!found) fail(kit_library.source + " has no cell " + cell);
  auto kit_header = liberty::header_of(kit_library);
  std::vector<double> loads;
  for (auto* pin : found->all("pin"))
    for (auto* timing : pin->all("timing"))
      for (auto* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        for (auto* table : timing->all(kind)) {
          auto* index = table->attribute("index_2");
          if (!index) continue;
          for (double value : liberty::numbers(index->values.at(0), table->where())) loads.push_back(value * kit_header.load_unit);
        }
  if (loads.empty()) return header.delay_loads();
  std::sort(loads.begin(), loads.end());
  std::vector<double> unique;
  for (double load : loads)
    if (unique.empty() || load > unique.back() * (1 + 1e-9)) unique.push_back(load);
  return unique;
}

liberty::KitHeader corner_header(const spice::Kit& kit, const Corners& corners, const Corner& corner) {
  auto header = liberty::read_header(kit.liberty(corners.header_of(corner)));
  if (corner.kit_tables.empty()) return header;
  if (std::abs(header.nom_voltage - corner.vdd) > 1e-6 || std::abs(header.nom_temperature - corner.temperature) > 1e-6)
    fail(header.source + " is at " + format_number(header.nom_voltage) + " V and " + format_number(header.nom_temperature) +
         " C, not at corner " + corner.name + "'s " + format_number(corner.vdd) + " V and " + format_number(corner.temperature) + " C");
  return header;
}

AuditInputs prepare(const AuditOptions& options) {
  auto kit = spice::Kit::open(options.kit);
  auto corners = read_corners(options.root / "grids/corners.toml");
  auto corner = corners.find(options.corner);
  auto header = corner_header(kit, corners, corner);
  auto limits = read_limits(options.root / "grids/limits.toml");
  for (auto* deck : {"arc_delay.sp", "pin_cap.sp", "constraint.sp", "pulse_width.sp", "leakage.sp"})
    spice::DeckTemplate::read(options.root / "decks" / deck);
  AuditInputs inputs{kit, corner, header, limits, {}, {}, {}, {}, {}};
  std::optional<liberty::Group> kit_tables;
  if (!corner.kit_tables.empty()) kit_tables = liberty::read(kit.liberty(corner.kit_tables));
  if (options.cells.empty()) fail("no cell to characterise");
  for (auto& entry : options.constraints) {
    auto slash = entry.find('/');
    auto type = entry.substr(0, slash);
    auto direction = slash == std::string::npos ? std::string("rise") : entry.substr(slash + 1);
    if (!liberty::constraint_timing_type(type) || (direction != "rise" && direction != "fall"))
      fail("unknown constraint type " + entry + " (such as setup_rising, or hold_rising/rise for its rise_constraint alone)");
  }
  for (auto& name : options.cells) {
    auto path = options.root / "cells" / (name + ".toml");
    if (!fs::exists(path)) fail("unknown cell " + name + ": there is no cell description " + path.string());
    auto cell = read_cell(path);
    auto ports = subckt_ports(kit.cell_netlist, name);
    std::set<std::string> expected(cell.inputs.begin(), cell.inputs.end());
    expected.insert(cell.outputs.begin(), cell.outputs.end());
    expected.insert("VDD");
    expected.insert("VSS");
    if (std::set<std::string>(ports.begin(), ports.end()) != expected)
      fail(path.string() + ": pins differ from the ports of " + name + " in " + kit.cell_netlist.string());
    inputs.areas.push_back(lef_area(kit.cell_lef, name));
    inputs.table_loads.push_back(kit_tables ? kit_table_loads(*kit_tables, name, header) : header.delay_loads());
    for (auto& bench : cell.capacitance)
      if (!(corner.pin_slew > 0) && !corner.slow_ramp(name, bench.pin))
        fail("grids/corners.toml: corner " + corner.name + " states no pin_slew_ps, so the capacitance of " + name + " " +
             bench.pin + " cannot be measured there");
    for (auto& entry : corner.slow_ramp_pins) {
      if (entry.rfind(name + "/", 0) != 0) continue;
      bool found = false;
      for (auto& bench : cell.capacitance) found = found || entry == name + "/" + bench.pin;
      if (!found) fail("grids/corners.toml: slow_ramp_pins of " + corner.name + " names " + entry + ", which has no capacitance bench");
    }
    inputs.cells.push_back(cell);
    inputs.ports.push_back(ports);
    if (!options.constraints.empty() || options.reprove || options.keep_constraints) {
      auto kept = (options.keep_from.empty() ? options.out : options.keep_from) / corner.name / (name + ".lib");
      if (!fs::exists(kept))
        fail(kept.string() + " does not exist, and " +
             (options.reprove          ? "it is the library to prove again"
              : options.keep_constraints ? "every constraint table is to be kept from it"
                                         : "only some constraint tables are to be characterised, so the others must come from it"));
      auto library = liberty::read(kept);
      auto kept_header = liberty::header_of(library);
      if (std::abs(kept_header.time_unit - header.time_unit) > 1e-6 * header.time_unit)
        fail(kept.string() + " has another time_unit than the kit's header");
      if (std::abs(kept_header.load_unit - header.load_unit) > 1e-6 * header.load_unit)
        fail(kept.string() + " has another capacitive_load_unit than the kit's header");
      if (!library.find("cell", name)) fail(kept.string() + " holds no cell " + name);
      inputs.kept.push_back(library);
    }
  }
  return inputs;
}

namespace {

std::string capacitance_note(const Corner& corner, const Limits& limits, const CellDescription& cell, const TimeAxis& axis) {
  std::string note = "Pin capacitance is C = I t / V with a constant current sized so that the pin takes the corner's stated "
                     "slew of " + picoseconds(corner.pin_slew) + " between the slew thresholds, within " +
                     format_number(limits.cap_slew_pct) + " percent, in the side state of its bench.";
  for (auto& bench : cell.capacitance)
    if (corner.slow_ramp(cell.name, bench.pin))
      note += " " + bench.pin + " keeps the slow ramp of " + format_number(limits.cap_slow_units) + " time units (" +
              picoseconds(limits.cap_slow_units * axis.unit) + "), because no stated slew passes both the buffer check and "
              "the charge over the whole swing there; it stands on signoff/pending.";
  return note + " No capacitance range is written.";
}

}  // namespace

std::vector<CellResult> audit(const AuditOptions& options) {
  auto inputs = prepare(options);
  spice::Simulator simulator(inputs.kit, options.build, options.jobs, inputs.limits.max_points);

  std::vector<CellWork> work(inputs.cells.size());
  for (size_t c = 0; c < work.size(); ++c) {
    work[c].cell = &inputs.cells[c];
    if (options.reprove) work[c].committed = inputs.kept[c].find("cell", inputs.cells[c].name);
    work[c].context = DeckContext{&inputs.cells[c], inputs.ports[c], &inputs.corner, &inputs.header, &inputs.limits,
                                  options.root / "decks", options.whole_sequence};
    work[c].table_loads = inputs.table_loads[c];
  }
  auto started = std::chrono::steady_clock::now();
  probe(simulator, work, inputs.limits);
  std::cerr << "overdrive-audit: probe: " << simulator.simulated() << " runs simulated, " << simulator.cached() << " from the cache, "
            << std::chrono::duration_cast<std::chrono::seconds>(std::chrono::steady_clock::now() - started).count() << " s\n";

  // Every other stage goes on the workers at once, and each part asks for its next runs as its own come back. A cell
  // that fails later than its probe is left out whole, so its other runs are only wasted.
  std::vector<ConstraintCell> constraints;
  std::vector<long> constraint_of(work.size(), -1);
  for (size_t c = 0; c < work.size(); ++c) {
    if (!work[c].failure.empty()) continue;
    constraint_of[c] = static_cast<long>(constraints.size());
    const liberty::Group* kept = inputs.kept.empty() ? nullptr : inputs.kept[c].find("cell", work[c].cell->name);
    constraints.push_back(
        {work[c].cell, &work[c].context, &work[c].axis, options.constraints, options.keep_constraints, kept, options.reprove, {}, {}});
  }
  std::map<std::string, spice::Tally> tallies;
  auto leakage = start_leakage(simulator, work, &tallies["leakage"]);
  start_tables(simulator, work, inputs.limits, &tallies["delay and transition"]);
  start_capacitance(simulator, work, &tallies["pin capacitance"]);
  auto input_power = start_input_power(simulator, work, inputs.limits, &tallies["input power"]);
  ConstraintRuns constraint_runs(simulator, constraints, &tallies["constraints"]);
  simulator.drain();
  finish_leakage(leakage, work);
  finish_input_power(input_power);
  constraint_runs.finish();
  // each stage's runs and the time its last run came back, on the terminal
  for (auto* stage : {"leakage", "delay and transition", "pin capacitance", "input power", "constraints"}) {
    auto& tally = tallies[stage];
    std::cerr << "overdrive-audit: " << stage << ": " << tally.simulated << " runs simulated, " << tally.cached
              << " from the cache, last back at " << static_cast<long>(tally.last) << " s, " << format_number(tally.cpu, 4)
              << " s of CPU (" << format_number(tally.simulated ? tally.cpu / static_cast<double>(tally.simulated) : 0.0, 3)
              << " s a run)\n";
  }
  std::cerr << "overdrive-audit: " << simulator.workers() << " workers loaded a deck " << simulator.loads() << " times\n";
  auto report = gate_report(constraints, inputs.corner.name) + "\nGenerated by `" + options.command_line + "` with " +
                simulator.ngspice_version() + "; each library's header gives its run.\n";
  write_file(options.build / "reports" / ("constraint_gate_" + inputs.corner.name + ".md"), report);
  std::cout << report << std::flush;

  std::vector<CellResult> results;
  std::vector<std::pair<fs::path, std::string>> files;
  for (size_t c = 0; c < work.size(); ++c) {
    auto& item = work[c];
    CellResult result;
    result.cell = item.cell->name;
    if (!item.failure.empty()) {
      result.misses.push_back(item.cell->name + " left out: " + item.failure);
      results.push_back(result);
      continue;
    }
    const ConstraintCell* cell_constraints = constraint_of[c] < 0 ? nullptr : &constraints[static_cast<size_t>(constraint_of[c])];
    if (cell_constraints)
      item.decks.insert(item.decks.end(), cell_constraints->decks.begin(), cell_constraints->decks.end());
    auto model = model_of(item, cell_constraints, inputs.areas[c]);
    result.left_out = static_cast<long>(item.misses.size()) - item.absent;
    result.constraints_left_out.assign(item.constraints_left_out.begin(), item.constraints_left_out.end());
    result.constraint_tables_left_out = item.constraint_tables_left_out;
    std::vector<std::string> kept_names, reproved_names;
    if (cell_constraints)
      for (auto& constraint : cell_constraints->results) {
        if (constraint.kept && constraint.table) kept_names.push_back(constraint.name());
        if (constraint.reproved && constraint.table) reproved_names.push_back(constraint.name());
      }
    result.misses = item.misses;
    result.run_id = run_id(simulator, item);
    liberty::LibraryModel library;
    library.name = "overdrive_" + inputs.corner.name + "_" + item.cell->name;
    library.comments = {
        "Generated by overdrive-audit " OVERDRIVE_VERSION " from the kit's netlist with " + simulator.ngspice_version() +
            "; every number is from our own runs. Do not edit.",
        "Command: " + options.command_line,
        "Run " + result.run_id + " (SHA-256 of its decks, model files and ngspice version); corner " + inputs.corner.name +
            ", " + inputs.corner.section + ", " + format_number(inputs.corner.vdd) + " V, " +
            format_number(inputs.corner.temperature) + " C.",
        "Reference delay " + picoseconds(item.axis.unit) + "; tables refined to " + format_number(inputs.limits.refine_pct) +
            " percent or " + picoseconds(inputs.limits.refine_seconds) + " between index points.",
        constraint_criterion(inputs.limits, *item.cell),
        capacitance_note(inputs.corner, inputs.limits, *item.cell, item.axis)};
    if (item.cell->other_output_load) {
      std::string moved;
      for (auto& output : item.cell->moved_by_other_load) moved += (moved.empty() ? "" : " and ") + output;
      library.comments.push_back(
          "Each output's delay, transition and internal power tables come from runs of their own, with every other "
          "output loaded with " + femtofarads(*item.cell->other_output_load) +
          ", because a table is indexed by its own output's load alone. The probe run, which sets the time unit, and "
          "the input-power runs load every output alike." +
          (moved.empty() ? std::string()
                         : " The tables of " + moved + ", whose delay moves with the other output's load, are refined to " +
                               format_number(inputs.limits.refine_other_pct) + " percent or " +
                               picoseconds(inputs.limits.refine_seconds) + "."));
      auto& further = item.cell->transition_other_loads;
      if (!further.empty()) {
        std::string loads;
        for (double farads : further) loads += (loads.empty() ? "" : ", ") + femtofarads(farads);
        library.comments.push_back(
            "The transition of " + moved + " is also run with the other output on " + loads +
            " and on the table's own load. Each value is the middle of the values that lie within " +
            format_number(inputs.limits.transition_class_pct) + " percent or " +
            picoseconds(inputs.limits.transition_class_seconds) + " of every such run and within " +
            format_number(inputs.limits.alike_pct) + " percent or " + picoseconds(inputs.limits.alike_seconds) +
            " of the run with the outputs loaded alike. Where those values span less than " +
            picoseconds(inputs.limits.converge_window_seconds) + ", every run of the point is made again with .option " +
            inputs.limits.converged_options + ", and the value is taken from those runs.");
      }
    }
    library.comments.insert(library.comments.end(), item.notes.begin(), item.notes.end());
    for (auto& miss : item.misses) library.comments.push_back("Left out: " + miss);
    auto joined = [](const std::vector<std::string>& names) {
      std::string list;
      for (auto& name : names) list += (list.empty() ? "" : ", ") + name;
      return list;
    };
    if (!kept_names.empty())
      library.comments.push_back("Kept from " + inputs.kept[c].source + " after the cell passed at the kept value plus the "
                                 "search resolution and failed at it less, at each of the table's index points, without "
                                 "refinement or gate: " + joined(kept_names) + ".");
    if (item.committed)
      library.comments.push_back("Delay, transition and power tables run at the index of " + inputs.kept[c].source +
                                 ", without refinement.");
    if (!reproved_names.empty())
      library.comments.push_back("Searched again at the index of " + inputs.kept[c].source + ", each point within the search "
                                 "resolution of it, and gated at the same gate points, without probes or rounds: " +
                                 joined(reproved_names) + ".");
    library.conditions = {inputs.corner.name, 1.0, inputs.corner.vdd, inputs.corner.temperature};
    library.cells.push_back(model);
    result.library = options.out / inputs.corner.name / (item.cell->name + ".lib");
    files.push_back({result.library, liberty::write_library(library, inputs.header)});
    results.push_back(result);
  }
  for (auto& [path, text] : files) write_file(path, text);
  std::cerr << "overdrive-audit: " << simulator.simulated() << " runs simulated, " << simulator.cached()
            << " taken from the cache\n";
  std::cerr << "overdrive-audit: the workers took " << format_number(simulator.cpu(), 5) << " s of CPU";
  if (simulator.simulated() > 0)
    std::cerr << ", " << format_number(simulator.cpu() / static_cast<double>(simulator.simulated()), 3) << " s a run simulated";
  std::cerr << "\n";
  return results;
}

}  // namespace overdrive::characterise
