#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure/observation.h"
#include "measure/timing.h"

namespace overdrive::measure {

// Energy of one timed edge, joules: the supply's charge over the window times VDD, less the cell's leakage over
// the window and less C VDD^2 for every output load that the edge charges
double internal_energy(double charge, double vdd, double window, double leakage_power, double charged_load);

// The loads one run charged: each output's own load (node name to farads) where the output rose from below VDD/2
// to above it
double charged_load(const Observations& run, const std::map<std::string, double>& loads, double vdd);

// Every output held its level (within the glitch bound of its rail) through the run's window
void check_held(const Observations& run, const std::map<std::string, int>& levels, const Levels& bounds);

// Energy that every named source delivered over a run's window, each at its own level in volts
double delivered_energy(const Observations& run, const std::map<std::string, double>& volts);

// The settled leakage power of one stored state from two consecutive windows of equal length: the later window's
// mean power, once the two windows' mean powers agree within 'settled_pct' percent
struct LeakageWindows {
  double first_energy = 0;
  double second_energy = 0;
  double window = 0;  // seconds, each
};
double settled_leakage(const LeakageWindows& windows, double settled_pct);

}  // namespace overdrive::measure
