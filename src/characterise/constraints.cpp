#include "characterise/constraints.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <memory>
#include <set>
#include <iostream>
#include <sstream>

#include "core/error.h"
#include "liberty/writer.h"
#include "measure/constraint.h"

namespace overdrive::characterise {

namespace {

measure::RuleLimits rule_limits(const Limits& limits) { return {limits.pushout, limits.gate_width}; }

}  // namespace

// One history of a table: its deck, timing and reference delays, and whether it runs
struct HistoryWork {
  const History* history = nullptr;
  PairTiming timing;
  std::unique_ptr<spice::SnapshotDeck> deck;
  std::map<double, std::vector<measure::Reference>> references;
  std::set<double> references_out;
  // runs held until the reference of their slew is back, each called with the reference run's error or none
  std::map<double, std::vector<std::function<void(const std::string*)>>> waiting;
  std::string repeats;  // the earlier history whose state it repeats, so it is not run
  long near = 0;        // grid points where it fails a band below the table
  long failed = 0;      // margins that it failed first
};

struct TableWork {
  ConstraintCell* cell = nullptr;
  size_t result = 0;
  const ConstraintArc* arc = nullptr;
  const PulseArc* pulse = nullptr;
  bool rising = true;
  std::vector<HistoryWork> histories;
  std::vector<std::unique_ptr<History>> bases;  // held states that some history starts from and that run no point
  std::vector<std::unique_ptr<spice::SnapshotDeck>> base_decks;
  std::vector<size_t> running;  // histories that run, in turn
  std::map<std::pair<Trial, size_t>, bool> verdicts;  // of one history
  measure::RuleBench bench;
  SearchLimits limits;
  std::unique_ptr<TrialSource> source;
  ConstraintGrid* grid = nullptr;  // a table built afresh
  KeptCheck* check = nullptr;      // or a kept one, checked
  Coordinate origin;               // the first index point
  bool pushout_from_first = false;  // the pushout's edge is the first axis's pin
  long reference_runs = 0;
  long check_runs = 0;
  std::optional<size_t> only;  // one history run alone

  ConstraintResult& out() { return cell->results[result]; }
  double ramp(double slew, bool rising_edge) const {
    auto& header = *cell->context->header;
    return measure::full_ramp(slew, header.thresholds, rising_edge, header.slew_derate);
  }
  std::pair<double, double> cold(const Coordinate& point) const {
    double unit = cell->axis->unit, reach_units = cell->context->limits->reach_units;
    if (pulse) {
      double ramp_time = ramp(point.first, rising);
      return {0.01 * unit, ramp_time + reach_units * unit};
    }
    double reach = ramp(point.first, rising) + ramp(point.second, arc->related_rising) + reach_units * unit;
    return {-reach, reach};
  }
  Coordinate reference_point(double slew) const {
    if (pushout_from_first) return {slew, origin.second};
    return {origin.first, slew};
  }
  double reference_slew(const Trial& trial) const { return pushout_from_first ? trial.point.first : trial.point.second; }
  spice::Point point(size_t history, const Trial& trial) const {
    auto& item = histories[history];
    if (pulse)
      return pulse_point(*cell->context, *pulse, rising, *item.history, item.timing, *cell->axis, trial.point.first, trial.margin);
    return constraint_point(*cell->context, *arc, rising, *item.history, item.timing, *cell->axis, trial.point.first,
                            trial.point.second, trial.margin);
  }
  std::string where(const Trial& trial) const {
    std::string text = pulse ? "slew " + picoseconds(trial.point.first) + ", width "
                             : "constrained slew " + picoseconds(trial.point.first) + ", related slew " + picoseconds(trial.point.second) + ", margin ";
    return text + picoseconds(trial.margin);
  }
  // Histories whose snapshot lies within 'same' volts of an earlier running one's repeat it and are not run. A deck
  // whose points run whole has no snapshot to compare, so every history of it runs.
  void drop_repeats(double same) {
    running.clear();
    if (only) {
      running = {*only};
      return;
    }
    std::vector<const std::map<std::string, double>*> states;
    for (auto& item : histories) states.push_back(item.deck->from_snapshot() ? &item.deck->state() : nullptr);
    auto repeated = spice::repeats(states, same);
    for (size_t h = 0; h < histories.size(); ++h) {
      histories[h].repeats = repeated[h] ? histories[*repeated[h]].history->name : "";
      if (!repeated[h]) running.push_back(h);
    }
  }
};

namespace {

// The committed table of the same constraint, in seconds, or nothing
std::optional<liberty::Table> kept_table(const ConstraintCell& cell, const ConstraintResult& result) {
  auto* pin = cell.kept->find("pin", result.pin);
  if (!pin) return std::nullopt;
  for (auto& group : liberty::constraint_groups(*pin, cell.context->header->time_unit))
    if (group.timing_type == result.timing_type && group.related_pin == result.related_pin && group.when == result.when)
      return result.rising ? group.rise_constraint : group.fall_constraint;
  return std::nullopt;
}

enum class Mode { fresh, reprove, keep };

std::unique_ptr<TableWork> table_work(ConstraintCell& cell, const ConstraintArc* arc, const PulseArc* pulse, bool rising,
                                      Mode mode = Mode::fresh, std::optional<size_t> only = std::nullopt) {
  auto work = std::make_unique<TableWork>();
  work->cell = &cell;
  work->arc = arc;
  work->pulse = pulse;
  work->rising = rising;
  auto& context = *cell.context;
  auto& limits = *context.limits;
  auto& header = *context.header;

  ConstraintResult result;
  result.rising = rising;
  std::vector<double> first, second;
  const std::vector<History>* histories = nullptr;
  if (pulse) {
    result.pin = result.related_pin = pulse->pin;
    result.timing_type = "min_pulse_width";
    result.rule = measure::Rule::pulse;
    first = header.pulse_slews();
    second = {0.0};
    work->bench = rule_bench(*pulse, rising);
    work->pushout_from_first = true;
    histories = &(rising ? *pulse->high : *pulse->low).histories;
  } else {
    result.pin = arc->pin;
    result.related_pin = arc->related_pin;
    result.timing_type = arc->timing_type;
    result.when = arc->when;
    result.rule = (rising ? *arc->rise : *arc->fall).rule;
    first = header.constraint_slews(0);
    second = header.constraint_slews(1);
    work->bench = rule_bench(*arc, rising);
    work->pushout_from_first = result.rule == measure::Rule::latch_setup;
    histories = &(rising ? *arc->rise : *arc->fall).histories;
  }
  cell.results.push_back(result);
  work->result = cell.results.size() - 1;

  SearchLimits search{{limits.band_pct, limits.band_seconds}, limits.resolution, limits.search_runs};
  work->limits = search;
  auto* raw = work.get();
  auto cold = [raw](const Coordinate& point) { return raw->cold(point); };
  work->origin = {first.front(), second.front()};
  if (mode == Mode::fresh) {
    auto grid = std::make_unique<ConstraintGrid>(first, second, cold, search, GridRounds{limits.probe_rounds, limits.gate_rounds});
    work->grid = grid.get();
    work->source = std::move(grid);
  } else {
    auto& out = cell.results.back();
    out.kept = mode == Mode::keep;
    out.reproved = mode == Mode::reprove;
    auto table = kept_table(cell, out);
    if (!table) {
      out.failure = "it is not in the committed library " + cell.kept->source;
      out.absent = true;
    } else if (mode == Mode::keep) {
      auto check = std::make_unique<KeptCheck>(*table, search);
      work->check = check.get();
      work->source = std::move(check);
    } else {
      table->index1 = searched_index(table->index1, first);
      if (!pulse) table->index2 = searched_index(table->index2, second);
      auto grid = std::make_unique<ConstraintGrid>(ConstraintGrid::reprove(*table, cold, search));
      work->grid = grid.get();
      work->source = std::move(grid);
    }
  }

  // a deck per history, starting at the first point's passing end; every run alters the timed waveforms
  if (histories->empty()) fail("internal: a constraint bench without histories");
  if (only && *only >= histories->size()) fail("no history " + std::to_string(*only + 1) + " of " + result.pin);
  Coordinate start{first.front(), second.front()};
  double far = work->cold(start).second;
  work->only = only;
  auto deck_of = [&](const History& history, const PairTiming& timing, spice::SnapshotDeck* base, bool state_only) {
    try {
      if (pulse) return pulse_bench(context, *pulse, rising, history, timing, *cell.axis, start.first, far, base, state_only);
      return constraint_bench(context, *arc, rising, history, timing, *cell.axis, start.first, start.second, far, base,
                              state_only);
    } catch (const Error& error) {
      fail(result.pin + " " + result.timing_type + " history \"" + history.name + "\": " + error.what());
    }
  };
  auto same_prefix = [](const History& settled, const History& later, size_t steps) {
    auto& first = settled.sequence.steps;
    return settled.held_after == first.size() && first.size() == steps && settled.sequence.start == later.sequence.start &&
           std::equal(first.begin(), first.end(), later.sequence.steps.begin(),
                      [](const Step& a, const Step& b) { return a.levels == b.levels; });
  };
  // Steps after a hold start from the snapshot of the steps before it, settled: a history of the bench where there
  // is one, or a base of its own (an input held at its other level), which takes its snapshot and runs no point
  auto base_of = [&](const History& history) -> spice::SnapshotDeck* {
    auto& held_after = history.held_after;
    if (!held_after || *held_after >= history.sequence.steps.size()) return nullptr;
    for (auto& earlier : work->histories)
      if (same_prefix(*earlier.history, history, *held_after)) return earlier.deck.get();
    for (size_t k = 0; k < work->bases.size(); ++k)
      if (same_prefix(*work->bases[k], history, *held_after)) return work->base_decks[k].get();
    auto prefix = std::make_unique<History>();
    prefix->name = history.name + ", its hold";
    prefix->sequence.start = history.sequence.start;
    prefix->sequence.steps.assign(history.sequence.steps.begin(), history.sequence.steps.begin() + static_cast<long>(*held_after));
    prefix->held_after = *held_after;
    auto timing = pair_timing(*prefix, *cell.axis, limits, header.delay_loads().front());
    work->base_decks.push_back(deck_of(*prefix, timing, nullptr, true));
    cell.decks.push_back(work->base_decks.back()->text());
    work->bases.push_back(std::move(prefix));
    return work->base_decks.back().get();
  };
  for (size_t h = 0; h < histories->size(); ++h) {
    HistoryWork item;
    item.history = &(*histories)[h];
    item.timing = pair_timing(*item.history, *cell.axis, limits, header.delay_loads().front());
    item.deck = deck_of(*item.history, item.timing, base_of(*item.history), false);
    cell.decks.push_back(item.deck->text());
    work->histories.push_back(std::move(item));
  }
  return work;
}

void finish_table(TableWork& work) {
  auto& result = work.out();
  for (auto& item : work.histories) {
    result.histories.push_back(item.history->name);
    if (!item.repeats.empty()) result.repeated.push_back(item.history->name + " (repeats " + item.repeats + ")");
    if (item.near > 0) result.near.push_back(item.history->name);
  }
  result.stats.reference_runs = work.reference_runs;
  if (work.check) {
    result.stats.verdict_runs = work.check->runs();
    result.stats.index = std::to_string(work.check->kept().index1.size()) + "x" + std::to_string(work.check->kept().index2.size());
    if (work.check->failed())
      result.failure = work.check->error();
    else if (!work.check->misses().empty())
      result.misses = work.check->misses();
    else
      result.table = work.check->kept();
    return;
  }
  if (!work.grid) return;
  result.stats = work.grid->stats();
  result.stats.reference_runs = work.reference_runs;
  result.stats.index = std::to_string(work.grid->first().size()) + "x" + std::to_string(work.grid->second().size());
  if (work.grid->failed()) {
    result.failure = work.grid->error();
    return;
  }
  if (!work.grid->passed_gate()) {
    result.misses = work.grid->misses();
    result.worst_miss = work.grid->worst_miss();
    return;
  }
  auto table = work.grid->table();
  for (long i = 0; i < table.values.rows(); ++i)
    for (long j = 0; j < table.values.cols(); ++j) table.values(i, j) = measure::liberty_value(result.rule, table.values(i, j));
  result.table = table;
}

}  // namespace

std::string ConstraintResult::kind() const {
  if (timing_type == "min_pulse_width") return "pulse width";
  return timing_type.substr(0, timing_type.rfind('_'));
}

std::string constraint_selector(const std::string& timing_type, bool rising) {
  return timing_type + (rising ? "/rise" : "/fall");
}

std::string ConstraintResult::selector() const { return constraint_selector(timing_type, rising); }

std::string ConstraintResult::name() const {
  if (timing_type == "min_pulse_width") return "min_pulse_width of " + pin + (rising ? " high" : " low");
  return timing_type + " " + pin + " to " + related_pin + (when.empty() ? "" : " when " + when) + ", " +
         (rising ? "rise_constraint" : "fall_constraint");
}

struct ConstraintRuns::Table {
  std::unique_ptr<TableWork> work;
  std::unique_ptr<TrialFeed> feed;
  size_t preparing = 0;          // histories whose snapshot is not back yet
  std::vector<Trial> held;       // probe and gate trials waiting for the check of the histories near the table
  std::map<Coordinate, double> check_margins;  // a band below the table at each checked grid point
  long checks_out = 0;
};

ConstraintRuns::ConstraintRuns(spice::Simulator& simulator, std::vector<ConstraintCell>& cells, spice::Tally* tally)
    : simulator_(simulator), tally_(tally) {
  for (auto& cell : cells) {
    // a type names both of its tables, and type/rise or type/fall one of them
    auto chosen = [&](const std::string& type, bool rising) {
      if (cell.keep_all) return false;
      if (cell.only.empty()) return true;
      for (auto& entry : cell.only)
        if (entry == type || entry == constraint_selector(type, rising)) return true;
      return false;
    };
    // a table not chosen is kept from the committed library, after a check, and a chosen one is built afresh or
    // re-proved from it
    auto mode_of = [&](bool chosen_table) {
      if (!chosen_table) return Mode::keep;
      return cell.reprove && cell.kept ? Mode::reprove : Mode::fresh;
    };
    auto add = [&](std::unique_ptr<TableWork> work) {
      auto table = std::make_unique<Table>();
      table->work = std::move(work);
      tables_.push_back(std::move(table));
    };
    for (auto& arc : cell.cell->constraints)
      for (bool rising : {true, false})
        if ((rising ? arc.rise.has_value() : arc.fall.has_value()) && (chosen(arc.timing_type, rising) || cell.kept))
          add(table_work(cell, &arc, nullptr, rising, mode_of(chosen(arc.timing_type, rising))));
    for (auto& pulse : cell.cell->pulses)
      for (bool high : {true, false})
        if ((high ? pulse.high.has_value() : pulse.low.has_value()) && (chosen("min_pulse_width", high) || cell.kept))
          add(table_work(cell, nullptr, &pulse, high, mode_of(chosen("min_pulse_width", high))));
  }

  // every history's snapshot first, because a history whose state repeats an earlier one's is not run
  for (auto& table : tables_) {
    if (!table->work->source) continue;
    auto* raw = table.get();
    table->feed = std::make_unique<TrialFeed>(*table->work->source, [this, raw](const Trial& trial) { send(*raw, trial); });
    table->preparing = table->work->histories.size();
    for (auto& item : table->work->histories)
      item.deck->prepare(simulator_, [this, raw]() {
        if (--raw->preparing == 0) start(*raw);
      }, tally_);
  }
}

ConstraintRuns::~ConstraintRuns() = default;

void ConstraintRuns::start(Table& table) {
  auto& work = *table.work;
  for (auto& item : work.histories)
    if (item.deck->failed()) {
      work.source->abandon("history \"" + item.history->name + "\": " + item.deck->failure());
      return;
    }
  work.drop_repeats(work.cell->context->limits->history_same);
  table.feed->pump();
}

// A search runs every history; a probe or gate pair runs those that came within a band of the table at a grid point
void ConstraintRuns::send(Table& table, const Trial& trial) {
  auto& work = *table.work;
  if (!work.source->between(trial)) {
    // the history that has failed the most margins of the table goes first; the order changes which runs are made,
    // never a verdict
    auto order = work.running;
    std::stable_sort(order.begin(), order.end(),
                     [&](size_t a, size_t b) { return work.histories[a].failed > work.histories[b].failed; });
    chain(table, trial, order, 0);
    return;
  }
  table.held.push_back(trial);
  check_near(table);
}

// The histories of one margin in turn: the first that fails ends the verdict
void ConstraintRuns::chain(Table& table, const Trial& trial, const std::vector<size_t>& order, size_t at) {
  if (at == order.size()) {
    table.feed->receive(trial, true);
    progress();
    return;
  }
  auto rest = order;
  size_t history = order[at];
  run_history(
      table, history, trial,
      [this, &table, trial, rest, at, history](bool pass) {
        if (!pass) {
          ++table.work->histories[history].failed;
          table.feed->receive(trial, false);
          progress();
          return;
        }
        chain(table, trial, rest, at + 1);
      },
      [&table, trial](const std::string& error) { table.feed->fail_run(trial, error); });
}

// One history's run at a margin, after the reference run of its slew where the rule needs one. A verdict known
// already comes back in turn, as a run would, so no handler calls itself.
void ConstraintRuns::run_history(Table& table, size_t history, const Trial& trial, Then then, Failed failed) {
  auto& work = *table.work;
  auto known = work.verdicts.find({trial, history});
  if (known != work.verdicts.end()) {
    bool pass = known->second;
    simulator_.refuse("", [then, pass](const spice::Outcome&) { then(pass); });
    return;
  }
  auto submit = [this, &table, history, trial, then, failed]() {
    auto& work = *table.work;
    ++work.out().runs;
    work.histories[history].deck->submit(
        simulator_, work.point(history, trial),
        [this, &table, history, trial, then, failed](const spice::Outcome& outcome) {
          auto& work = *table.work;
          auto& item = work.histories[history];
          if (work.source->done()) {
            failed("");
            return;
          }
          auto& context = *work.cell->context;
          measure::Levels levels{context.corner->vdd, context.header->thresholds};
          bool pass = false;
          try {
            if (!outcome.ok) fail(outcome.error);
            std::vector<measure::Reference> reference;
            if (!measure::stays(work.bench.rule)) reference = item.references.at(work.reference_slew(trial));
            pass = measure::judge(outcome.observations, work.bench, levels, reference, rule_limits(*context.limits)).pass;
          } catch (const Error& error) {
            failed("run of history \"" + item.history->name + "\" at " + work.where(trial) + " failed: " + error.what());
            return;
          }
          work.verdicts[{trial, history}] = pass;
          then(pass);
        },
        tally_);
  };
  if (measure::stays(work.bench.rule)) {
    submit();
    return;
  }

  // the reference run of this slew, far on the passing side, serves every run of the history at it
  auto& item = work.histories[history];
  double slew = work.reference_slew(trial);
  if (item.references.count(slew)) {
    submit();
    return;
  }
  item.waiting[slew].push_back([submit, failed](const std::string* error) {
    if (error)
      failed(*error);
    else
      submit();
  });
  if (!item.references_out.insert(slew).second) return;
  auto point = work.reference_point(slew);
  ++work.reference_runs;
  ++work.out().runs;
  item.deck->submit(
      simulator_, work.point(history, {point, work.cold(point).second}),
      [this, &table, history, slew](const spice::Outcome& outcome) {
        auto& work = *table.work;
        auto& item = work.histories[history];
        auto held = std::move(item.waiting[slew]);
        item.waiting.erase(slew);
        item.references_out.erase(slew);
        std::string text;
        if (work.source->done()) {
          for (auto& waiting : held) waiting(&text);
          return;
        }
        auto& context = *work.cell->context;
        measure::Levels levels{context.corner->vdd, context.header->thresholds};
        try {
          if (!outcome.ok) fail(outcome.error);
          item.references[slew] = measure::reference_delays(outcome.observations, work.bench, levels);
        } catch (const Error& error) {
          text = "reference run of history \"" + item.history->name + "\" at slew " + picoseconds(slew) + " failed: " + error.what();
          for (auto& waiting : held) waiting(&text);
          return;
        }
        for (auto& waiting : held) waiting(nullptr);
        progress();
      },
      tally_);
}

// Before the first probe or gate pair after a grid stage, every running history is tried a band below the table at
// each grid point not tried yet. One that passes there at the corners of a grid cell lies more than a band below the
// table around it, as a side state of a delay arc may, and is not run inside that cell.
void ConstraintRuns::check_near(Table& table) {
  auto& work = *table.work;
  auto& band = work.limits.band;
  for (auto& [point, value] : work.source->grid_values()) {
    if (table.check_margins.count(point)) continue;
    double below = band.around(value).first;
    table.check_margins[point] = below;
    for (size_t history : work.running) {
      ++table.checks_out;
      ++work.check_runs;
      run_history(
          table, history, {point, below},
          [this, &table](bool) {
            --table.checks_out;
            near_back(table);
          },
          [this, &table](const std::string& error) {
            --table.checks_out;
            if (!error.empty() && !table.work->source->done()) table.work->source->abandon(error);
            near_back(table);
          });
    }
  }
  near_back(table);
}

void ConstraintRuns::near_back(Table& table) {
  auto& work = *table.work;
  if (table.checks_out > 0) return;
  auto held = std::move(table.held);
  table.held.clear();
  if (work.source->done()) {
    for (auto& trial : held) table.feed->fail_run(trial, "");
    return;
  }

  // the grid points at which each history fails a band below the table
  std::map<Coordinate, std::vector<size_t>> near_at;
  for (size_t history : work.running) work.histories[history].near = 0;
  for (auto& [point, margin] : table.check_margins) {
    auto& near = near_at[point];
    for (size_t history : work.running)
      if (!work.verdicts.at({{point, margin}, history})) {
        near.push_back(history);
        ++work.histories[history].near;
      }
  }
  for (auto& trial : held) chain(table, trial, histories_between(near_at, trial.point, work.running), 0);
}

// progress, once every few hundred runs: cells and constraint tables done of all, the runs so far, and where the
// open tables stand
void ConstraintRuns::progress() {
  long runs = simulator_.simulated() + simulator_.cached();
  if (runs < next_report_) return;
  next_report_ = runs + 500;
  std::map<std::string, int> stages;
  std::map<const ConstraintCell*, bool> cells_done;
  long tables_done = 0;
  for (auto& table : tables_) {
    bool done = !table->work->source || table->work->source->done();
    if (!done) ++stages[table->work->source->stage()];
    tables_done += done;
    auto [slot, added] = cells_done.emplace(table->work->cell, done);
    if (!added) slot->second = slot->second && done;
  }
  long cells = std::count_if(cells_done.begin(), cells_done.end(), [](const auto& entry) { return entry.second; });
  std::string summary;
  for (auto& [stage, count] : stages) summary += " " + std::to_string(count) + " " + stage + ",";
  std::cerr << "overdrive-audit: progress: cells " << cells << " of " << cells_done.size() << ", constraint tables "
            << tables_done << " of " << tables_.size() << ", runs " << runs << " (" << simulator_.cached()
            << " from the cache)";
  if (!summary.empty()) std::cerr << "; open tables at" << summary.substr(0, summary.size() - 1);
  std::cerr << "\n";
}

void ConstraintRuns::finish() {
  for (auto& table : tables_) {
    if (table->feed && !table->feed->done()) fail("internal: a constraint table was finished before its runs came back");
    finish_table(*table->work);
  }
}

namespace {

// A table's histories for a search or verdict outside any grid: every snapshot taken, and repeats dropped
std::unique_ptr<TableWork> prepared_work(spice::Simulator& simulator, ConstraintCell& scratch, const TableChoice& choice) {
  auto work = table_work(scratch, choice.arc, choice.pulse, choice.rising, Mode::fresh, choice.history);
  // one history alone needs its own snapshot only, and its base's, which it takes itself
  for (size_t history = 0; history < work->histories.size(); ++history)
    if (!choice.history || history == *choice.history) work->histories[history].deck->prepare(simulator, [] {});
  simulator.drain();
  for (size_t history = 0; history < work->histories.size(); ++history) {
    auto& item = work->histories[history];
    if ((!choice.history || history == *choice.history) && item.deck->failed())
      fail("history \"" + item.history->name + "\": " + item.deck->failure());
  }
  work->drop_repeats(scratch.context->limits->history_same);
  return work;
}

// The verdict at one margin: each running history in turn, against its own references
measure::Verdict verdict_of(spice::Simulator& simulator, TableWork& work, const Trial& trial,
                            const std::vector<std::vector<measure::Reference>>& references) {
  auto& context = *work.cell->context;
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  bool pushout = !measure::stays(work.bench.rule);
  if (pushout && references.size() != work.running.size())
    fail("a verdict needs the reference delays of each of the " + std::to_string(work.running.size()) + " histories run");
  measure::Verdict verdict;
  for (size_t k = 0; k < work.running.size(); ++k) {
    size_t history = work.running[k];
    auto& item = work.histories[history];
    auto outcome = spice::run_point(simulator, *item.deck, work.point(history, trial));
    if (!outcome.ok) fail("run of history \"" + item.history->name + "\" at " + work.where(trial) + " failed: " + outcome.error);
    verdict = measure::judge(outcome.observations, work.bench, levels, pushout ? references[k] : std::vector<measure::Reference>{},
                             rule_limits(*context.limits));
    if (!verdict.pass) {
      verdict.reason = "history \"" + item.history->name + "\": " + verdict.reason;
      return verdict;
    }
  }
  return verdict;
}

}  // namespace

PointSearch search_point(spice::Simulator& simulator, const ConstraintCell& cell, const TableChoice& choice,
                         const Coordinate& point, std::optional<double> guess) {
  ConstraintCell scratch{cell.cell, cell.context, cell.axis, {}, false, nullptr, false, {}, {}};
  auto work = prepared_work(simulator, scratch, choice);
  auto& context = *cell.context;
  measure::Levels levels{context.corner->vdd, context.header->thresholds};

  PointSearch result;
  auto [cold_fail, cold_pass] = work->cold(point);
  for (size_t history : work->running) {
    auto& item = work->histories[history];
    result.histories.push_back(item.history->name);
    if (measure::stays(work->bench.rule)) continue;
    Trial far{point, cold_pass};
    auto outcome = spice::run_point(simulator, *item.deck, work->point(history, far));
    if (!outcome.ok) fail("reference run of history \"" + item.history->name + "\" at " + work->where(far) + " failed: " + outcome.error);
    result.references.push_back(measure::reference_delays(outcome.observations, work->bench, levels));
  }
  auto& limits = *context.limits;
  Search search(cold_fail, cold_pass, guess, {{limits.band_pct, limits.band_seconds}, limits.resolution, limits.search_runs});
  while (auto margin = search.next()) search.supply(*margin, verdict_of(simulator, *work, {point, *margin}, result.references).pass);
  result.margin = search.value();
  result.runs = search.runs();
  return result;
}

measure::Verdict verdict_at(spice::Simulator& simulator, const ConstraintCell& cell, const TableChoice& choice,
                            const Coordinate& point, double margin,
                            const std::vector<std::vector<measure::Reference>>& references) {
  ConstraintCell scratch{cell.cell, cell.context, cell.axis, {}, false, nullptr, false, {}, {}};
  auto work = prepared_work(simulator, scratch, choice);
  return verdict_of(simulator, *work, {point, margin}, references);
}

std::string gate_report(const std::vector<ConstraintCell>& cells, const std::string& corner) {
  struct Row {
    long tables = 0, left_out = 0, searches = 0, search_runs = 0, most = 0, probes = 0, gates = 0, centres = 0, verdicts = 0;
    long centre_runs = 0, refined = 0, rounds = 0, round_runs = 0;
    double worst = 0;
    std::string worst_where;
    double band = 0;
    std::string band_where;
  };
  std::map<std::string, Row> rows;
  for (auto& cell : cells)
    for (auto& result : cell.results) {
      auto& row = rows[result.kind()];
      auto& stats = result.stats;
      ++row.tables;
      row.left_out += !result.table;
      row.searches += stats.searches;
      row.search_runs += stats.search_runs;
      row.most = std::max(row.most, stats.most_search_runs);
      row.probes += stats.probe_points;
      row.gates += stats.gate_points;
      row.centres += stats.centre_points;
      row.verdicts += stats.verdict_runs;
      row.centre_runs += stats.centre_runs;
      row.refined += stats.gate_rounds > 0;
      row.rounds += stats.gate_rounds;
      row.round_runs += stats.round_runs;
      auto label = cell.cell->name + " " + result.name();
      if (!result.misses.empty() && result.worst_miss >= row.worst) {
        row.worst = result.worst_miss;
        row.worst_where = label + ", " + result.misses.front();
      }
      if (!result.failure.empty() && row.worst_where.empty()) row.worst_where = label + " failed: " + result.failure;
      if (stats.worst_gate_band > row.band) {
        row.band = stats.worst_gate_band;
        row.band_where = label + " at " + stats.worst_gate_where;
      }
    }

  std::ostringstream out;
  long rounds = cells.empty() ? 0 : cells.front().context->limits->gate_rounds;
  out << "# Constraint gate at " << corner << "\n\nEvery gate point must pass at the greatest margin that the interpolated "
      << "value lies within 5 percent or 2 ps of, and fail at the least, the band being taken at that margin, as an error "
      << "is taken against the direct value. A gate point that misses joins "
      << "the index, and the table is searched, probed and gated again, for at most " << rounds << " rounds.\n\n";
  out << "| Kind | Tables | Left out | Searches | Runs a search (mean, most) | Probe points | Gate points (centres) | "
         "Verdict runs (at centres) | Tables refined after a gate miss (rounds, runs) | Worst miss |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& [kind, row] : rows) {
    double mean = row.searches ? static_cast<double>(row.search_runs) / static_cast<double>(row.searches) : 0;
    out << "| " << kind << " | " << row.tables << " | " << row.left_out << " | " << row.searches << " | "
        << format_number(mean, 3) << ", " << row.most << " | " << row.probes << " | " << row.gates << " (" << row.centres
        << ") | " << row.verdicts << " (" << row.centre_runs << ") | " << row.refined << " (" << row.rounds << ", "
        << row.round_runs << ") | "
        << (row.worst_where.empty() ? std::string("none") : row.worst > 0 ? picoseconds(row.worst) + " (" + row.worst_where + ")" : row.worst_where)
        << " |\n";
  }
  out << "\nA passing gate point bounds the error by its band without measuring it. The widest band held, per kind:\n\n";
  for (auto& [kind, row] : rows)
    if (!row.band_where.empty()) out << "- " << kind << ": " << picoseconds(row.band) << " (" << row.band_where << ")\n";

  out << "\nA margin passes when every history of the bench passes: the sequence as written, the same held until the "
         "nodes floating in the state have settled, and either followed by a pulse of one input that leaves the stored "
         "value where it was. A history whose state lies within the same-state bound of an earlier one's is not run. At "
         "probe and gate points only the histories that fail a band below the table at some grid point run. Search, "
         "verdict and reference counts below are margins, each costing a run of every history that it reaches; the runs "
         "column counts every run of the table.\n";
  out << "\n| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Runs | Histories run of all | "
         "Near the table | Result |\n|---|---|---|---|---|---|---|---|---|---|\n";
  long total = 0;
  for (auto& cell : cells)
    for (auto& result : cell.results) {
      auto& stats = result.stats;
      std::string outcome;
      if (result.kept)
        outcome = result.table ? "kept, a verdict pair at each of its index points"
                  : !result.failure.empty() ? "left out: " + result.failure
                                            : std::to_string(result.misses.size()) + (result.misses.size() == 1 ? " index point moved" : " index points moved");
      else if (result.reproved)
        outcome = result.table ? "re-proved at the committed index and gate points"
                  : !result.failure.empty() ? "left out: " + result.failure
                                            : std::to_string(result.misses.size()) + (result.misses.size() == 1 ? " point missed" : " points missed");
      else
        outcome = result.table ? "written" : !result.failure.empty() ? "failed: " + result.failure
                                                                      : std::to_string(result.misses.size()) + (result.misses.size() == 1 ? " gate point missed" : " gate points missed");
      std::string near;
      for (auto& name : result.near) near += (near.empty() ? "" : "; ") + name;
      out << "| " << cell.cell->name << " " << result.name() << " | " << stats.index << " | " << stats.search_runs << " | "
          << stats.verdict_runs << " | " << stats.reference_runs << " | " << stats.gate_rounds << " | " << result.runs << " | "
          << (result.histories.size() - result.repeated.size()) << " of " << result.histories.size() << " | "
          << (near.empty() ? std::string("not checked") : near) << " | " << outcome << " |\n";
      total += result.runs;
    }
  out << "\n" << total << " constraint runs in all.\n";
  return out.str();
}

}  // namespace overdrive::characterise
