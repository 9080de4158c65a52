#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "characterise/stimulus.h"
#include "measure/timing.h"
#include "spice/simulator.h"

namespace overdrive::characterise {

// Seconds the pin takes between the slew thresholds on a constant-current run
double threshold_time(const measure::Observations& run, const std::string& node, bool rising, const measure::Levels& levels);

// Rise or fall capacitance from one constant-current run
double capacitance_of(const measure::Observations& run, const std::string& node, bool rising, double current,
                      const measure::Levels& levels);

// The current of the next run of a pin that took times[k] between the slew thresholds at currents[k], or none once
// the last run is within slew_pct percent of the stated slew. The first repeat scales the current by the time it
// took, and later ones follow the last two runs in log time against log current, because the Miller charge drawn
// through the pin grows as the pin slows.
std::optional<double> next_current(const std::vector<double>& currents, const std::vector<double>& times, double slew,
                                   double slew_pct);

struct PinCapacitance {
  double farads = 0;
  double current = 0;  // of the run that gave the value
  double time = 0;     // that run's time between the slew thresholds
  int runs = 0;
  std::string error;   // empty once measured
};

// Submits one pin's bench for one edge, and repeats it at a new current until the pin takes the stated slew, in at most
// cap_runs runs; 'done' gets the value or the reason there is none. Returns the deck.
std::string submit_pin_capacitance(spice::Simulator& simulator, const DeckContext& context, const CapacitanceBench& bench,
                                   bool rising, const TimeAxis& axis, std::function<void(const PinCapacitance&)> done,
                                   spice::Tally* tally = nullptr);

}  // namespace overdrive::characterise
