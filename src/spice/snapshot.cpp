#include "spice/snapshot.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"
#include "core/text.h"
#include "spice/deck.h"

namespace overdrive::spice {

namespace {

bool is_waveform(const std::string& parameter) {
  return parameter.size() > 5 && parameter.compare(parameter.size() - 5, 5, "[pwl]") == 0;
}

// The level at 'start' of a waveform that must not be moving there
double level_at(const std::vector<double>& pwl, double start) {
  if (pwl.size() < 2 || pwl.size() % 2 != 0) fail("internal: a waveform needs time and value pairs");
  double level = pwl[1];
  for (size_t k = 0; k + 1 < pwl.size(); k += 2) {
    if (pwl[k] > start) {
      if (k >= 2 && pwl[k + 1] != level && pwl[k - 2] < start)
        fail("internal: a waveform is moving at the snapshot time " + format_number(start) + " s");
      break;
    }
    level = pwl[k + 1];
  }
  return level;
}

}  // namespace

std::vector<double> shifted_waveform(const std::vector<double>& pwl, double start) {
  std::vector<double> moved = {0, level_at(pwl, start)};
  for (size_t k = 0; k + 1 < pwl.size(); k += 2)
    if (pwl[k] > start) moved.insert(moved.end(), {pwl[k] - start, pwl[k + 1]});
  return moved;
}

std::vector<double> waveform_until(const std::vector<double>& pwl, double start) {
  level_at(pwl, start);
  std::vector<double> kept;
  for (size_t k = 0; k + 1 < pwl.size(); k += 2)
    if (pwl[k] <= start) kept.insert(kept.end(), {pwl[k], pwl[k + 1]});
  return kept;
}

Point shifted_point(const Point& point, double start) {
  if (!(start > 0)) fail("internal: a snapshot needs a positive start time");
  if (!(point.stop > start)) fail("internal: a point stops before its snapshot time");
  if (point.observe.window_start < start) fail("internal: a point observes from before its snapshot time");
  if (!point.params.empty()) fail("internal: a point from a snapshot can't change deck parameters, which reset the circuit");
  Point moved = point;
  for (auto& [parameter, values] : moved.alters)
    if (is_waveform(parameter)) values = shifted_waveform(values, start);
  moved.stop -= start;
  moved.observe.window_start -= start;
  return moved;
}

void shift_back(measure::Observations& observations, double start) {
  for (auto& node : observations.nodes)
    for (auto& level : node.crossings)
      for (auto& crossing : level) crossing.time += start;
  observations.end_time += start;
}

std::string unsettled(const measure::Observations& run, const std::vector<std::string>& outputs, double bound,
                      bool every_node) {
  std::string moved;
  for (auto& output : outputs) {
    auto& node = run.node(output);
    double swing = node.maximum - node.minimum;
    if (swing <= bound && std::isfinite(node.final_value)) continue;
    moved += (moved.empty() ? "" : ", ") + output + " moved " + format_number(swing * 1e3) + " mV";
  }
  if (every_node) {
    if (run.state.empty()) return "the set-up recorded no node voltages";
    for (auto& [node, volts] : run.state) {
      auto found = run.state_swing.find(node);
      if (found == run.state_swing.end()) {
        moved += (moved.empty() ? "" : ", ") + node + " has no swing recorded";
        continue;
      }
      if (!(found->second <= bound)) moved += (moved.empty() ? "" : ", ") + node + " moved " + format_number(found->second * 1e3) + " mV";
    }
  }
  if (moved.empty()) return "";
  return moved + " over the snapshot's settle window, more than " + format_number(bound * 1e3) + " mV";
}

double state_distance(const std::map<std::string, double>& first, const std::map<std::string, double>& second) {
  double largest = 0;
  for (auto& [node, volts] : first) {
    auto found = second.find(node);
    if (found == second.end() || !std::isfinite(volts) || !std::isfinite(found->second)) return INFINITY;
    largest = std::max(largest, std::abs(volts - found->second));
  }
  for (auto& [node, volts] : second)
    if (!first.count(node)) return INFINITY;
  return largest;
}

std::string state_lines(const std::map<std::string, double>& state, const std::vector<std::string>& driven) {
  std::string lines;
  for (auto& [node, volts] : state) {
    bool held = node == "0";
    for (auto& name : driven) held = held || lower(name) == lower(node);
    if (held) continue;
    if (!std::isfinite(volts)) fail("the snapshot holds no finite voltage for node " + node);
    lines += ".ic v(" + node + ")=" + spice_number(volts) + "\n";
  }
  if (lines.empty()) fail("the snapshot holds no node that a source leaves free");
  return lines;
}

std::vector<std::optional<size_t>> repeats(const std::vector<const std::map<std::string, double>*>& states, double same) {
  std::vector<std::optional<size_t>> result(states.size());
  std::vector<size_t> kept;
  for (size_t k = 0; k < states.size(); ++k) {
    if (states[k])
      for (size_t earlier : kept)
        if (states[earlier] && state_distance(*states[k], *states[earlier]) <= same) {
          result[k] = earlier;
          break;
        }
    if (!result[k]) kept.push_back(k);
  }
  return result;
}

Outcome run_point(Simulator& simulator, SnapshotDeck& deck, const Point& point) {
  Outcome result;
  deck.submit(simulator, point, [&result](const Outcome& outcome) { result = outcome; });
  simulator.drain();
  return result;
}

std::unique_ptr<SnapshotDeck> SnapshotDeck::whole(std::string deck) {
  auto result = std::unique_ptr<SnapshotDeck>(new SnapshotDeck);
  result->deck_ = std::move(deck);
  result->stage_ = Stage::ready;
  return result;
}

std::unique_ptr<SnapshotDeck> SnapshotDeck::snapshot(SnapshotPlan plan) {
  if (!plan.deck) fail("internal: a snapshot plan without its points' deck");
  if (!plan.setup.observe.state) fail("internal: a snapshot's set-up run must record the state");
  if (plan.base && !plan.setup_from) fail("internal: a snapshot plan with a base but no set-up deck to fill");
  if (!plan.base && plan.setup.stop != plan.start) fail("internal: a snapshot's set-up run must end at its start time");
  auto result = std::unique_ptr<SnapshotDeck>(new SnapshotDeck);
  result->snapshot_ = true;
  result->plan_ = std::move(plan);
  return result;
}

const std::string& SnapshotDeck::text() const { return snapshot_ ? plan_.setup_deck : deck_; }

void SnapshotDeck::submit(Simulator& simulator, const Point& point, Simulator::Done done, Tally* tally) {
  switch (stage_) {
    case Stage::ready:
      send(simulator, point, std::move(done), tally);
      return;
    case Stage::failed:
      simulator.refuse(failure_, std::move(done));
      return;
    case Stage::idle:
      stage_ = Stage::running;
      start_setup(simulator, tally);
      break;
    case Stage::running:
      break;
  }
  held_.push_back({point, std::move(done), tally, nullptr});
}

// A set-up from a base waits for the base's snapshot and starts with its state held
void SnapshotDeck::start_setup(Simulator& simulator, Tally* tally) {
  if (!plan_.base) {
    simulator.submit(plan_.setup_deck, plan_.setup, [this, &simulator](const Outcome& outcome) { setup_back(simulator, outcome); },
                     tally);
    return;
  }
  plan_.base->prepare(simulator, [this, &simulator, tally]() {
    if (plan_.base->failed()) {
      Outcome outcome;
      outcome.error = "its base: " + plan_.base->failure();
      setup_back(simulator, outcome);
      return;
    }
    std::string deck;
    try {
      deck = plan_.setup_from(state_lines(plan_.base->state(), plan_.driven));
    } catch (const Error& error) {
      Outcome outcome;
      outcome.error = error.what();
      setup_back(simulator, outcome);
      return;
    }
    simulator.submit(deck, plan_.setup, [this, &simulator](const Outcome& outcome) { setup_back(simulator, outcome); }, tally);
  }, tally);
}

void SnapshotDeck::prepare(Simulator& simulator, std::function<void()> ready, Tally* tally) {
  if (stage_ == Stage::ready || stage_ == Stage::failed) {
    // handed back in turn, as a refused point is, so the caller never re-enters itself
    simulator.refuse("", [ready = std::move(ready)](const Outcome&) { ready(); });
    return;
  }
  if (stage_ == Stage::idle) {
    stage_ = Stage::running;
    start_setup(simulator, tally);
  }
  held_.push_back({Point{}, nullptr, tally, std::move(ready)});
}

void SnapshotDeck::setup_back(Simulator& simulator, const Outcome& outcome) {
  try {
    if (!outcome.ok) fail(outcome.error);
    auto moved = unsettled(outcome.observations, plan_.outputs, plan_.settle_bound, plan_.every_node);
    if (!moved.empty()) fail(moved);
    deck_ = plan_.deck(state_lines(outcome.observations.state, plan_.driven));
    state_ = outcome.observations.state;
    stage_ = Stage::ready;
  } catch (const Error& error) {
    failure_ = std::string("the snapshot of the set-up sequence failed: ") + error.what();
    stage_ = Stage::failed;
  }
  auto held = std::move(held_);
  held_.clear();
  for (auto& item : held) {
    if (item.ready)
      item.ready();
    else if (stage_ == Stage::ready)
      send(simulator, item.point, std::move(item.done), item.tally);
    else
      simulator.refuse(failure_, std::move(item.done));
  }
}

void SnapshotDeck::send(Simulator& simulator, const Point& point, Simulator::Done done, Tally* tally) {
  if (!snapshot_) {
    simulator.submit(deck_, point, std::move(done), tally);
    return;
  }
  double start = plan_.start;
  simulator.submit(deck_, shifted_point(point, start),
                   [done = std::move(done), start](const Outcome& outcome) {
                     if (!outcome.ok) {
                       done(outcome);
                       return;
                     }
                     Outcome moved = outcome;
                     shift_back(moved.observations, start);
                     done(moved);
                   },
                   tally);
}

}  // namespace overdrive::spice
