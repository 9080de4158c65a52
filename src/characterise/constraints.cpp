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

struct TableWork {
  ConstraintCell* cell = nullptr;
  size_t result = 0;
  const ConstraintArc* arc = nullptr;
  const PulseArc* pulse = nullptr;
  bool rising = true;
  std::unique_ptr<spice::SnapshotDeck> deck;
  PairTiming timing;
  measure::RuleBench bench;
  std::unique_ptr<TrialSource> source;
  ConstraintGrid* grid = nullptr;  // a table built afresh
  KeptCheck* check = nullptr;      // or a kept one, checked
  Coordinate origin;               // the first index point
  bool pushout_from_first = false;  // the pushout's edge is the first axis's pin
  std::map<double, std::vector<measure::Reference>> references;
  long reference_runs = 0;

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
  spice::Point point(const Trial& trial) const {
    if (pulse) return pulse_point(*cell->context, *pulse, rising, timing, *cell->axis, trial.point.first, trial.margin);
    return constraint_point(*cell->context, *arc, rising, timing, *cell->axis, trial.point.first, trial.point.second,
                            trial.margin);
  }
  std::string where(const Trial& trial) const {
    std::string text = pulse ? "slew " + picoseconds(trial.point.first) + ", width "
                             : "constrained slew " + picoseconds(trial.point.first) + ", related slew " + picoseconds(trial.point.second) + ", margin ";
    return text + picoseconds(trial.margin);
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
                                      Mode mode = Mode::fresh) {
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
  const Sequence* sequence = nullptr;
  if (pulse) {
    result.pin = result.related_pin = pulse->pin;
    result.timing_type = "min_pulse_width";
    result.rule = measure::Rule::pulse;
    first = header.pulse_slews();
    second = {0.0};
    work->bench = rule_bench(*pulse, rising);
    work->pushout_from_first = true;
    sequence = &(rising ? *pulse->high : *pulse->low).sequence;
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
    sequence = &(rising ? *arc->rise : *arc->fall).sequence;
  }
  cell.results.push_back(result);
  work->result = cell.results.size() - 1;

  SearchLimits search{{limits.band_pct, limits.band_seconds}, limits.resolution, limits.search_runs};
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

  // the deck starts at the first point's passing end; every run alters the timed waveforms
  work->timing = pair_timing(*sequence, *cell.axis, limits, header.delay_loads().front());
  Coordinate start{first.front(), second.front()};
  double far = work->cold(start).second;
  if (pulse)
    work->deck = pulse_bench(context, *pulse, rising, work->timing, *cell.axis, start.first, far);
  else
    work->deck = constraint_bench(context, *arc, rising, work->timing, *cell.axis, start.first, start.second, far);
  cell.decks.push_back(work->deck->text());
  return work;
}

void finish_table(TableWork& work) {
  auto& result = work.out();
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

std::string ConstraintResult::name() const {
  if (timing_type == "min_pulse_width") return "min_pulse_width of " + pin + (rising ? " high" : " low");
  return timing_type + " " + pin + " to " + related_pin + (when.empty() ? "" : " when " + when) + ", " +
         (rising ? "rise_constraint" : "fall_constraint");
}

struct ConstraintRuns::Table {
  std::unique_ptr<TableWork> work;
  std::unique_ptr<TrialFeed> feed;
  std::set<double> references_out;
  std::map<double, std::vector<Trial>> waiting;  // trials held until their reference run is back
};

ConstraintRuns::ConstraintRuns(spice::Simulator& simulator, std::vector<ConstraintCell>& cells, spice::Tally* tally)
    : simulator_(simulator), tally_(tally) {
  for (auto& cell : cells) {
    // a type names both of its tables, and type/rise or type/fall one of them
    auto chosen = [&](const std::string& type, bool rising) {
      if (cell.keep_all) return false;
      if (cell.only.empty()) return true;
      for (auto& entry : cell.only)
        if (entry == type || entry == type + (rising ? "/rise" : "/fall")) return true;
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

  for (auto& table : tables_) {
    if (!table->work->source) continue;
    auto* raw = table.get();
    table->feed = std::make_unique<TrialFeed>(*table->work->source, [this, raw](const Trial& trial) { send(*raw, trial); });
  }
  for (auto& table : tables_)
    if (table->feed) table->feed->pump();
}

ConstraintRuns::~ConstraintRuns() = default;

// A trial that needs reference delays waits for the reference run of its slew, far on the passing side
void ConstraintRuns::send(Table& table, const Trial& trial) {
  auto& work = *table.work;
  if (!measure::stays(work.bench.rule)) {
    double slew = work.pushout_from_first ? trial.point.first : trial.point.second;
    if (!work.references.count(slew)) {
      table.waiting[slew].push_back(trial);
      if (table.references_out.insert(slew).second) {
        auto point = work.reference_point(slew);
        ++work.reference_runs;
        work.deck->submit(simulator_, work.point({point, work.cold(point).second}),
                          [this, &table, slew](const spice::Outcome& outcome) { reference_back(table, slew, outcome); }, tally_);
      }
      return;
    }
  }
  work.deck->submit(simulator_, work.point(trial), [this, &table, trial](const spice::Outcome& outcome) { trial_back(table, trial, outcome); },
                    tally_);
}

void ConstraintRuns::reference_back(Table& table, double slew, const spice::Outcome& outcome) {
  auto& work = *table.work;
  auto held = std::move(table.waiting[slew]);
  table.waiting.erase(slew);
  table.references_out.erase(slew);
  if (work.source->done()) {
    for (auto& trial : held) table.feed->fail_run(trial, "");
    return;
  }
  auto& context = *work.cell->context;
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  try {
    if (!outcome.ok) fail(outcome.error);
    work.references[slew] = measure::reference_delays(outcome.observations, work.bench, levels);
  } catch (const Error& error) {
    std::string text = "reference run at slew " + picoseconds(slew) + " failed: " + error.what();
    for (auto& trial : held) table.feed->fail_run(trial, text);
    return;
  }
  for (auto& trial : held) send(table, trial);
  progress();
}

void ConstraintRuns::trial_back(Table& table, const Trial& trial, const spice::Outcome& outcome) {
  auto& work = *table.work;
  if (work.source->done()) {
    table.feed->fail_run(trial, "");
    return;
  }
  auto& context = *work.cell->context;
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  bool pass = false;
  try {
    if (!outcome.ok) fail(outcome.error);
    std::vector<measure::Reference> reference;
    if (!measure::stays(work.bench.rule)) reference = work.references.at(work.pushout_from_first ? trial.point.first : trial.point.second);
    pass = measure::judge(outcome.observations, work.bench, levels, reference, rule_limits(*context.limits)).pass;
  } catch (const Error& error) {
    table.feed->fail_run(trial, "run at " + work.where(trial) + " failed: " + error.what());
    return;
  }
  table.feed->receive(trial, pass);
  progress();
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

PointSearch search_point(spice::Simulator& simulator, const ConstraintCell& cell, const TableChoice& choice,
                         const Coordinate& point, std::optional<double> guess) {
  ConstraintCell scratch{cell.cell, cell.context, cell.axis, {}, false, nullptr, false, {}, {}};
  auto work = table_work(scratch, choice.arc, choice.pulse, choice.rising);
  auto& context = *cell.context;
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  auto run = [&](const Trial& trial) {
    auto outcome = spice::run_point(simulator, *work->deck, work->point(trial));
    if (!outcome.ok) fail("run at " + work->where(trial) + " failed: " + outcome.error);
    return outcome.observations;
  };

  PointSearch result;
  auto [cold_fail, cold_pass] = work->cold(point);
  if (!measure::stays(work->bench.rule)) result.reference = measure::reference_delays(run({point, cold_pass}), work->bench, levels);
  auto& limits = *context.limits;
  Search search(cold_fail, cold_pass, guess, {{limits.band_pct, limits.band_seconds}, limits.resolution, limits.search_runs});
  while (auto margin = search.next()) {
    auto verdict = measure::judge(run({point, *margin}), work->bench, levels, result.reference, rule_limits(limits));
    search.supply(*margin, verdict.pass);
  }
  result.margin = search.value();
  result.runs = search.runs();
  return result;
}

measure::Verdict verdict_at(spice::Simulator& simulator, const ConstraintCell& cell, const TableChoice& choice,
                            const Coordinate& point, double margin, const std::vector<measure::Reference>& reference) {
  ConstraintCell scratch{cell.cell, cell.context, cell.axis, {}, false, nullptr, false, {}, {}};
  auto work = table_work(scratch, choice.arc, choice.pulse, choice.rising);
  Trial trial{point, margin};
  auto outcome = spice::run_point(simulator, *work->deck, work->point(trial));
  if (!outcome.ok) fail("run at " + work->where(trial) + " failed: " + outcome.error);
  auto& context = *cell.context;
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  return measure::judge(outcome.observations, work->bench, levels, reference, rule_limits(*context.limits));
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
  out << "# Constraint gate at " << corner << "\n\nEvery gate point must pass at the interpolated value plus the band of 5 "
      << "percent or 2 ps, taken at the interpolated value, and fail at it less the band. A gate point that misses joins "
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

  out << "\n| Table | Index | Search runs | Verdict runs | Reference runs | Gate rounds | Result |\n|---|---|---|---|---|---|---|\n";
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
      out << "| " << cell.cell->name << " " << result.name() << " | " << stats.index << " | " << stats.search_runs << " | "
          << stats.verdict_runs << " | " << stats.reference_runs << " | " << stats.gate_rounds << " | " << outcome << " |\n";
      total += stats.search_runs + stats.verdict_runs + stats.reference_runs;
    }
  out << "\n" << total << " constraint runs in all.\n";
  return out.str();
}

}  // namespace overdrive::characterise
