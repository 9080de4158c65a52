#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/cell.h"
#include "characterise/corner.h"
#include "characterise/leakage.h"
#include "liberty/header.h"
#include "spice/deck.h"
#include "spice/simulator.h"
#include "spice/snapshot.h"

namespace overdrive::characterise {

// The time axis of one cell at one corner, from its probe run
struct TimeAxis {
  double unit = 0;        // reference delay, seconds
  double load_slope = 0;  // seconds of delay per farad of load
  double quick = 0;       // full ramp of the edges that only set up a state
};

struct BenchTiming {
  double settle = 0;      // between set-up edges
  double timed_start = 0; // start of the timed edge
  double hold = 0;        // a settled history's hold, after the first 'held_after' steps
  size_t held_after = 0;
};

BenchTiming bench_timing(const Sequence& sequence, const TimeAxis& axis, const Limits& limits, double heaviest_load);

using Waveform = std::vector<double>;  // PWL time and value pairs

// Every input's waveform through the first 'steps' set-up steps, each edge 'axis.quick' long and 'timing.settle'
// after the last, and the hold of a settled history before the steps that follow it
std::map<std::string, Waveform> setup_waveforms(const CellDescription& cell, const Sequence& sequence, size_t steps,
                                                const BenchTiming& timing, const TimeAxis& axis, double vdd);

// PWL lines of every input. A held pin's source drives the node 'target' instead, which the capacitance bench
// follows until its ramp begins.
std::string source_lines(const CellDescription& cell, const std::map<std::string, Waveform>& waves,
                         const std::string& held_pin = "");

// The device parameter a point alters to give a pin a new waveform without reloading the deck
std::string waveform_parameter(const std::string& pin);

std::string node_name(const std::string& pin);
std::string source_name(const std::string& pin);

struct DeckContext {
  const CellDescription* cell = nullptr;
  std::vector<std::string> ports;
  const Corner* corner = nullptr;
  const liberty::KitHeader* header = nullptr;
  const Limits* limits = nullptr;
  std::filesystem::path decks;
  bool whole_sequence = false;  // every point runs its set-up itself instead of starting from a snapshot
};

// Fields every deck template takes: cell, section, temperature, options, vdd and ports
std::map<std::string, std::string> common_fields(const DeckContext& context);

// Every output into the same load: a number that points alter, or the deck parameter 'cload'
std::string loads_of(const CellDescription& cell, const std::string& value);

// Each output's load, in farads, in a delay run whose table output `measured` takes `load`: where the cell's
// description sets an other-output load, every other output takes `other` or, without it, that load, else every
// output takes `load`. An empty `measured` gives every output `load` (the probe and the input-power runs). A
// `measured` that is not an output of the cell fails, and so does an `other` where no output is timed alone.
std::map<std::string, double> output_loads(const CellDescription& cell, double load, const std::string& measured,
                                           std::optional<double> other = std::nullopt);

// arc_delay.sp filled for one sequence; each point alters the timed pin's waveform and the loads
std::string delay_deck(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                       const TimeAxis& axis, double first_ramp, double first_load);

// The same deck as a bench whose points start from the snapshot of its set-up (or run it whole, where the context
// says so), with the outputs loaded as output_loads gives for `measured`. The probe, whose time unit is only a
// guess, keeps the whole deck. Its .option line is the limits' options unless `options` names others.
std::unique_ptr<spice::SnapshotDeck> delay_bench(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                                                 const TimeAxis& axis, double first_ramp, double first_load,
                                                 const std::string& measured = "",
                                                 const std::optional<std::string>& options = std::nullopt);

// One point of a delay deck, with the outputs loaded as output_loads gives for `measured` and `other`
spice::Point delay_point(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                         const TimeAxis& axis, double slew, double load, const std::string& measured = "",
                         std::optional<double> other = std::nullopt);

// leakage.sp filled for one stored state, whose sources write the state and then hold their levels. A point
// integrates every source over window 0 or window 1 of leakage_window_units each, after leakage_hold_units.
std::string leakage_deck(const DeckContext& context, const StoredState& state, const TimeAxis& axis);
std::map<std::string, Waveform> leakage_waveforms(const DeckContext& context, const StoredState& state, const TimeAxis& axis);
spice::Point leakage_point(const DeckContext& context, const StoredState& state, const TimeAxis& axis, int window);

// pin_cap.sp filled for one pin and direction. The current is sized for the guessed capacitance to cross the slew
// thresholds in the corner's stated slew, or in the slow ramp's time for a pin the corner lists, and a point may carry
// another current.
struct CapacitanceSetup {
  double slew = 0;     // seconds between the slew thresholds
  double current = 0;  // first guess
  double start = 0;    // the ramp current turns on here
  double stop = 0;
};
CapacitanceSetup capacitance_setup(const DeckContext& context, const CapacitanceBench& bench, bool rising,
                                   const TimeAxis& axis);
std::string capacitance_deck(const DeckContext& context, const CapacitanceBench& bench, bool rising,
                             const CapacitanceSetup& setup, const TimeAxis& axis);
spice::Point capacitance_point(const DeckContext& context, const CapacitanceBench& bench, const CapacitanceSetup& setup,
                               double current);

// Times of a constraint or pulse deck under one history. The set-up steps, and a settled history's hold, end by
// 'timing.timed_start'. Each point then places the related edge, or a pulse's first edge, so that the earliest timed
// edge starts there, and stops once the outputs have had 'timing.settle' after the last one, so a run is no longer
// than its own slews and margin need.
struct PairTiming {
  BenchTiming timing;
  double load = 0;
  double max_step = 0;
};
PairTiming pair_timing(const History& history, const TimeAxis& axis, const Limits& limits, double load);

// constraint.sp for one direction of a constrained pin under one history, its sources at the given point; each point
// alters the waveforms of the constrained and related pins. A settled history always starts its points from a
// snapshot, because its timed edges lie past the hold, further out than nine digits can place them. Steps after the
// hold start from 'base', the snapshot of the steps before it held. With 'state_only' the deck has no timed edges,
// because it serves as such a base alone and runs no point.
std::unique_ptr<spice::SnapshotDeck> constraint_bench(const DeckContext& context, const ConstraintArc& arc, bool rising,
                                                      const History& history, const PairTiming& timing, const TimeAxis& axis,
                                                      double constrained_slew, double related_slew, double margin,
                                                      spice::SnapshotDeck* base = nullptr, bool state_only = false);
spice::Point constraint_point(const DeckContext& context, const ConstraintArc& arc, bool rising, const History& history,
                              const PairTiming& timing, const TimeAxis& axis, double constrained_slew, double related_slew,
                              double margin);

// pulse_width.sp for one pulse under one history, its sources at the given slew and width; each point alters the
// pulsed pin
std::unique_ptr<spice::SnapshotDeck> pulse_bench(const DeckContext& context, const PulseArc& arc, bool high,
                                                 const History& history, const PairTiming& timing, const TimeAxis& axis,
                                                 double slew, double width, spice::SnapshotDeck* base = nullptr,
                                                 bool state_only = false);
spice::Point pulse_point(const DeckContext& context, const PulseArc& arc, bool high, const History& history,
                         const PairTiming& timing, const TimeAxis& axis, double slew, double width);

// The edge a pushout is measured from and the watched outputs, as node names
measure::RuleBench rule_bench(const ConstraintArc& arc, bool rising);
measure::RuleBench rule_bench(const PulseArc& arc, bool high);

}  // namespace overdrive::characterise
