#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/cell.h"
#include "characterise/corner.h"
#include "liberty/header.h"
#include "spice/deck.h"
#include "spice/simulator.h"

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
};

BenchTiming bench_timing(const Sequence& sequence, const TimeAxis& axis, const Limits& limits, double heaviest_load);

// PWL sources of every input; the timed pin's last edge lasts 'ramp', a deck parameter. A held pin's source
// drives the node 'target' instead, which the capacitance bench follows until its ramp begins.
std::string input_sources(const CellDescription& cell, const Sequence& sequence, const BenchTiming& timing,
                          const TimeAxis& axis, bool last_edge_is_param, const std::string& held_pin = "");

std::string node_name(const std::string& pin);
std::string source_name(const std::string& pin);

struct DeckContext {
  const CellDescription* cell = nullptr;
  std::vector<std::string> ports;
  const Corner* corner = nullptr;
  const liberty::KitHeader* header = nullptr;
  const Limits* limits = nullptr;
  std::filesystem::path decks;
};

// arc_delay.sp filled for one sequence; ramp and cload are parameters
std::string delay_deck(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                       const TimeAxis& axis, double first_ramp, double first_load);

// One point of a delay deck
spice::Point delay_point(const DeckContext& context, const Sequence& sequence, const BenchTiming& timing,
                         const TimeAxis& axis, double slew, double load);

// pin_cap.sp filled for one pin and direction
struct CapacitanceSetup {
  double current = 0;
  double start = 0;  // the ramp current turns on here
  double stop = 0;
};
CapacitanceSetup capacitance_setup(const DeckContext& context, const Sequence& sequence, const TimeAxis& axis);
std::string capacitance_deck(const DeckContext& context, const CapacitanceBench& bench, bool rising,
                             const CapacitanceSetup& setup, const TimeAxis& axis);
spice::Point capacitance_point(const DeckContext& context, const CapacitanceBench& bench, const CapacitanceSetup& setup,
                               const TimeAxis& axis);

}  // namespace overdrive::characterise
