#include "characterise/characterise.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <memory>
#include <set>
#include <sstream>

#include "characterise/constraints.h"
#include "characterise/refine.h"
#include "core/error.h"
#include "liberty/parser.h"
#include "spice/cache.h"

namespace fs = std::filesystem;

namespace overdrive::characterise {

namespace {

std::string ps(double seconds) { return format_number(seconds * 1e12, 4) + " ps"; }
std::string ff(double farads) { return format_number(farads * 1e15, 4) + " fF"; }

// One table set of an arc: the side states that give the same output edges, run at every point, which give each
// output the slowest state's delay and the largest transition at that point
struct SequenceWork {
  size_t arc = 0;
  std::vector<size_t> indices;
  std::vector<std::string> decks;
  std::vector<BenchTiming> timings;
  std::unique_ptr<Refinement> refinement;
  std::string failure;
  std::vector<bool> active;  // side states still run
  bool pruned = false;
};

struct CellWork {
  const CellDescription* cell = nullptr;
  DeckContext context;
  TimeAxis axis;
  std::string failure;
  std::vector<SequenceWork> sequences;
  std::map<std::string, std::pair<double, double>> capacitance;
  std::vector<std::string> misses;
  std::vector<std::string> decks;
};

std::vector<double> quantities_or_throw(const spice::Outcome& outcome, const Sequence& sequence, const DeckContext& context) {
  if (!outcome.ok) fail(outcome.error);
  measure::Levels levels{context.corner->vdd, context.header->thresholds};
  return sequence_quantities(outcome.observations, sequence, levels, context.header->slew_derate);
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
        if (!(light[0] > 0)) fail("reference delay is not positive: " + ps(light[0]));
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
                        " time units, the last " + ps(guess[c] / 10) + ": " + last_error[c];
}

void characterise_tables(spice::Simulator& simulator, std::vector<CellWork>& work, const Limits& limits) {
  Tolerance tolerance{limits.refine_pct, limits.refine_seconds};
  for (auto& item : work) {
    if (!item.failure.empty()) continue;
    auto slews = item.context.header->delay_slews();
    auto loads = item.context.header->delay_loads();
    for (size_t a = 0; a < item.cell->arcs.size(); ++a) {
      // side states of one arc give the same output edges
      std::map<std::map<std::string, bool>, std::vector<size_t>> groups;
      auto& arc = item.cell->arcs[a];
      for (size_t s = 0; s < arc.sequences.size(); ++s) groups[arc.sequences[s].expect].push_back(s);
      for (auto& [expect, indices] : groups) {
        SequenceWork sequence_work;
        sequence_work.arc = a;
        sequence_work.indices = indices;
        for (size_t s : indices) {
          auto& sequence = arc.sequences[s];
          auto timing = bench_timing(sequence, item.axis, limits, loads.back());
          double ramp = measure::full_ramp(slews.front(), item.context.header->thresholds, sequence.timed_rising(),
                                           item.context.header->slew_derate);
          sequence_work.timings.push_back(timing);
          sequence_work.decks.push_back(delay_deck(item.context, sequence, timing, item.axis, ramp, loads.front()));
          item.decks.push_back(sequence_work.decks.back());
        }
        sequence_work.refinement =
            std::make_unique<Refinement>(slews, loads, 2 * expect.size(), tolerance, limits.refine_rounds);
        sequence_work.active.assign(indices.size(), true);
        item.sequences.push_back(std::move(sequence_work));
      }
    }
  }

  while (true) {
    std::vector<spice::Batch> batches;
    struct Owner {
      CellWork* cell;
      SequenceWork* sequence;
      std::vector<Coordinate> points;
      size_t first_batch;
    };
    std::vector<Owner> owners;
    for (auto& item : work)
      for (auto& sequence_work : item.sequences) {
        if (!sequence_work.failure.empty()) continue;
        auto wanted = sequence_work.refinement->wanted();
        if (wanted.empty()) continue;
        owners.push_back({&item, &sequence_work, wanted, batches.size()});
        for (size_t k = 0; k < sequence_work.indices.size(); ++k) {
          auto& sequence = item.cell->arcs[sequence_work.arc].sequences[sequence_work.indices[k]];
          spice::Batch batch;
          batch.deck = sequence_work.decks[k];
          if (sequence_work.active[k])
            for (auto& [slew, load] : wanted)
              batch.points.push_back(delay_point(item.context, sequence, sequence_work.timings[k], item.axis, slew, load));
          batches.push_back(batch);
        }
      }
    if (batches.empty()) break;
    auto outcomes = simulator.run(batches);
    for (auto& owner : owners) {
      auto& sequence_work = *owner.sequence;
      auto& arc = owner.cell->cell->arcs[sequence_work.arc];
      size_t outputs = arc.sequences[sequence_work.indices.front()].expect.size();
      std::vector<std::vector<std::vector<double>>> round(owner.points.size());  // point, side state, quantity
      for (size_t p = 0; p < owner.points.size(); ++p) {
        try {
          // every side state still run at this point, then the slowest of them for each output
          std::vector<SideCandidate> failed;
          for (size_t k = 0; k < sequence_work.indices.size(); ++k) {
            round[p].push_back({});
            if (!sequence_work.active[k]) continue;
            auto& sequence = arc.sequences[sequence_work.indices[k]];
            try {
              round[p][k] = quantities_or_throw(outcomes[owner.first_batch + k][p], sequence, owner.cell->context);
            } catch (const Error& error) {
              failed.push_back({sequence_work.indices[k], false, 0.0, error.what()});
            }
          }
          // The delay is the slowest state's, and the transition the largest of any state's. Taking the slowest
          // state's transition instead would step where the slowest state changes, which no index can interpolate.
          Quantities chosen(2 * outputs);
          for (size_t q = 0; q < 2 * outputs; ++q) {
            std::vector<SideCandidate> edge = failed;
            std::vector<size_t> states;
            if (edge.empty())
              for (size_t k = 0; k < round[p].size(); ++k)
                if (!round[p][k].empty()) {
                  edge.push_back({states.size(), true, round[p][k][q], ""});
                  states.push_back(k);
                }
            chosen[q] = round[p][states.at(slowest_side_state(edge))][q];
          }
          sequence_work.refinement->supply(owner.points[p], chosen);
        } catch (const Error& error) {
          sequence_work.failure = "at slew " + ps(owner.points[p].first) + ", load " + ff(owner.points[p].second) + ": " +
                                  error.what();
          break;
        }
      }

      // After the grid, a side state well below the largest delay and transition at every point (by 10 percent or
      // 5 ps, four times the refinement's band) is not run between the points, to save runs. We take it that
      // curvature between points does not close a gap that wide; signoff's check of the slowest side state would
      // show it if it did.
      if (sequence_work.pruned || !sequence_work.failure.empty()) continue;
      sequence_work.pruned = true;
      for (size_t k = 0; k < sequence_work.indices.size(); ++k) {
        bool below = true;
        for (size_t p = 0; p < round.size() && below; ++p)
          for (size_t q = 0; q < 2 * outputs && below; ++q) {
            double largest = 0;
            for (auto& state : round[p]) largest = std::max(largest, state[q]);
            below = largest - round[p][k][q] > std::max(0.10 * largest, 5e-12);
          }
        if (below) sequence_work.active[k] = false;
      }
    }
  }
}

void characterise_capacitance(spice::Simulator& simulator, std::vector<CellWork>& work) {
  std::vector<spice::Batch> batches;
  struct Owner {
    CellWork* cell;
    const CapacitanceBench* bench;
    bool rising;
    double current;
  };
  std::vector<Owner> owners;
  for (auto& item : work) {
    if (!item.failure.empty()) continue;
    for (auto& bench : item.cell->capacitance)
      for (bool rising : {true, false}) {
        auto setup = capacitance_setup(item.context, rising ? bench.rise : bench.fall, item.axis);
        spice::Batch batch;
        batch.deck = capacitance_deck(item.context, bench, rising, setup, item.axis);
        item.decks.push_back(batch.deck);
        batch.points.push_back(capacitance_point(item.context, bench, setup, item.axis));
        batches.push_back(batch);
        owners.push_back({&item, &bench, rising, setup.current});
      }
  }
  if (batches.empty()) return;
  auto outcomes = simulator.run(batches);
  for (size_t b = 0; b < batches.size(); ++b) {
    auto& owner = owners[b];
    auto& item = *owner.cell;
    try {
      if (!outcomes[b][0].ok) fail(outcomes[b][0].error);
      measure::Levels levels{item.context.corner->vdd, item.context.header->thresholds};
      double farads = capacitance_of(outcomes[b][0].observations, node_name(owner.bench->pin), owner.rising, owner.current, levels);
      auto& pair = item.capacitance[owner.bench->pin];
      (owner.rising ? pair.first : pair.second) = farads;
    } catch (const Error& error) {
      item.failure = "capacitance of " + owner.bench->pin + (owner.rising ? " (rise)" : " (fall)") + ": " + error.what();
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

liberty::CellModel model_of(CellWork& item, const ConstraintCell* constraints, double area) {
  auto& cell = *item.cell;
  liberty::CellModel model;
  model.name = cell.name;
  model.area = area;
  model.state.kind = cell.group.kind;
  model.state.variables = cell.group.variables;
  for (auto& [key, value] : cell.group.attributes) model.state.attributes.push_back({key, value});
  auto slews = item.context.header->delay_slews();
  auto loads = item.context.header->delay_loads();

  for (auto& info : cell.pins) {
    liberty::PinModel pin;
    pin.name = info.name;
    pin.direction = info.direction;
    pin.function = info.function;
    pin.clock = info.clock;
    pin.nextstate_type = info.nextstate_type;
    if (info.direction == "input") {
      auto& pair = item.capacitance.at(info.name);
      pin.rise_capacitance = pair.first;
      pin.fall_capacitance = pair.second;
      pin.max_transition = slews.back();
      if (constraints)
        for (auto& result : constraints->results) {
          if (result.pin != info.name) continue;
          if (!result.table) {
            std::string why = result.failure;
            if (why.empty() && result.kept)
              why = "the kept table no longer reproduces at " + std::to_string(result.misses.size()) +
                    " of the kit's index points; " + result.misses.front();
            else if (why.empty())
              why = "between grid points, " + std::to_string(result.misses.size()) + " gate points miss the band; the worst is " +
                    ps(result.worst_miss) + ", " + result.misses.front();
            item.misses.push_back(cell.name + " " + result.name() + " left out: " + why);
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
      pin.max_capacitance = loads.back();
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
          for (auto& sequence_work : item.sequences) {
            if (sequence_work.arc != a) continue;
            auto& expect = arc.sequences[sequence_work.indices.front()].expect;
            auto edge = expect.find(info.name);
            if (edge != expect.end() && edge->second == rising) found = &sequence_work;
          }
          if (!found) continue;
          if (!found->failure.empty()) {
            problem = found->failure;
            break;
          }
          if (!found->refinement->misses().empty()) {
            problem = "interpolation still misses after refinement, " + found->refinement->misses().front();
            break;
          }
          auto& sequence = arc.sequences[found->indices.front()];
          size_t q = 0;
          for (auto& [output, edge] : sequence.expect) {
            if (output == info.name) break;
            q += 2;
          }
          (rising ? group.cell_rise : group.cell_fall) = table_of(*found->refinement, q);
          (rising ? group.rise_transition : group.fall_transition) = table_of(*found->refinement, q + 1);
        }
        if (!problem.empty()) {
          item.misses.push_back(describe(cell, arc, info.name) + " left out: " + problem);
          continue;
        }
        pin.timing.push_back(group);
      }
    }
    model.pins.push_back(pin);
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

// The pass rules of every constraint, stated once in each library
std::string constraint_criterion(const Limits& limits) {
  auto pushout = format_number((limits.pushout - 1) * 100, 3) + " percent";
  return "Constraints are the least passing margin, found by bisection to a quarter of " + format_number(limits.band_pct) +
         " percent or " + ps(limits.band_seconds) + ". Setup and recovery pass when the clock edge captures the new level "
         "with CLK-to-Q at most " + pushout + " over its value with the data far ahead; hold passes when Q takes the old "
         "level within the same pushout and never turns back across the glitch bound (10 percent of VDD from the rail); "
         "removal and latch hold pass when Q stays within the glitch bound; latch setup passes when Q takes the new D with "
         "D-to-Q at most " + pushout + " over its transparent value; a pulse passes when the output changes within the "
         "same pushout and stays changed. Setup is searched with hold generous and hold with setup generous.";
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

double capacitance_of(const measure::Observations& run, const std::string& node, bool rising, double current,
                      const measure::Levels& levels) {
  double lower = measure::first_crossing(run, node, levels.slew_lower(rising), rising);
  double upper = measure::first_crossing(run, node, levels.slew_upper(rising), rising);
  if (rising) return measure::ramp_capacitance(current, lower, upper, levels.slew_lower(true), levels.slew_upper(true));
  return measure::ramp_capacitance(current, upper, lower, levels.slew_lower(false), levels.slew_upper(false));
}

AuditInputs prepare(const AuditOptions& options) {
  auto kit = spice::Kit::open(options.kit);
  auto corners = read_corners(options.root / "grids/corners.toml");
  auto corner = corners.find(options.corner);
  auto header = liberty::read_header(kit.liberty(corners.header_liberty));
  auto limits = read_limits(options.root / "grids/limits.toml");
  for (auto* deck : {"arc_delay.sp", "pin_cap.sp", "constraint.sp", "pulse_width.sp"})
    spice::DeckTemplate::read(options.root / "decks" / deck);
  AuditInputs inputs{kit, corner, header, limits, {}, {}, {}, {}};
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
    inputs.cells.push_back(cell);
    inputs.ports.push_back(ports);
    if (!options.constraints.empty()) {
      auto kept = (options.keep_from.empty() ? options.out : options.keep_from) / corner.name / (name + ".lib");
      if (!fs::exists(kept))
        fail("only some constraint tables are to be characterised, so the others must come from " + kept.string() +
             ", which does not exist");
      auto library = liberty::read(kept);
      auto kept_header = liberty::header_of(library);
      if (std::abs(kept_header.time_unit - header.time_unit) > 1e-6 * header.time_unit)
        fail(kept.string() + " has another time_unit than the kit's header");
      if (!library.find("cell", name)) fail(kept.string() + " holds no cell " + name);
      inputs.kept.push_back(library);
    }
  }
  return inputs;
}

std::vector<CellResult> audit(const AuditOptions& options) {
  auto inputs = prepare(options);
  spice::Simulator simulator(inputs.kit, options.build, options.jobs, inputs.limits.max_points);

  std::vector<CellWork> work(inputs.cells.size());
  for (size_t c = 0; c < work.size(); ++c) {
    work[c].cell = &inputs.cells[c];
    work[c].context = DeckContext{&inputs.cells[c], inputs.ports[c], &inputs.corner, &inputs.header, &inputs.limits,
                                  options.root / "decks"};
  }
  probe(simulator, work, inputs.limits);
  characterise_tables(simulator, work, inputs.limits);
  characterise_capacitance(simulator, work);

  std::vector<ConstraintCell> constraints;
  std::vector<long> constraint_of(work.size(), -1);
  for (size_t c = 0; c < work.size(); ++c) {
    if (!work[c].failure.empty()) continue;
    constraint_of[c] = static_cast<long>(constraints.size());
    const liberty::Group* kept = options.constraints.empty() ? nullptr : inputs.kept[c].find("cell", work[c].cell->name);
    constraints.push_back({work[c].cell, &work[c].context, &work[c].axis, options.constraints, kept, {}, {}});
  }
  characterise_constraints(simulator, constraints);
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
    if (cell_constraints) {
      item.decks.insert(item.decks.end(), cell_constraints->decks.begin(), cell_constraints->decks.end());
      for (auto& constraint : cell_constraints->results) result.gate_missed = result.gate_missed || !constraint.misses.empty();
    }
    auto model = model_of(item, cell_constraints, inputs.areas[c]);
    std::vector<std::string> kept_names;
    if (cell_constraints)
      for (auto& constraint : cell_constraints->results)
        if (constraint.kept && constraint.table) kept_names.push_back(constraint.name());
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
        "Reference delay " + ps(item.axis.unit) + "; tables refined to " + format_number(inputs.limits.refine_pct) +
            " percent or " + ps(inputs.limits.refine_seconds) + " between index points.",
        constraint_criterion(inputs.limits)};
    for (auto& miss : item.misses) library.comments.push_back("Left out: " + miss);
    if (!kept_names.empty()) {
      std::string list;
      for (auto& name : kept_names) list += (list.empty() ? "" : ", ") + name;
      library.comments.push_back("Kept from " + inputs.kept[c].source + " after a search at each of the kit's index points "
                                 "reproduced it within the search resolution, without refinement or gate: " + list + ".");
    }
    library.conditions = {inputs.corner.name, 1.0, inputs.corner.vdd, inputs.corner.temperature};
    library.cells.push_back(model);
    result.library = options.out / inputs.corner.name / (item.cell->name + ".lib");
    files.push_back({result.library, liberty::write_library(library, inputs.header)});
    results.push_back(result);
  }
  for (auto& [path, text] : files) write_file(path, text);
  std::cerr << "overdrive-audit: " << simulator.simulated() << " runs simulated, " << simulator.cached()
            << " taken from the cache\n";
  return results;
}

}  // namespace overdrive::characterise
