#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure/observation.h"
#include "measure/timing.h"
#include "paths/sta_report.h"

namespace overdrive::paths {

// One crossing of a path end in ngspice, timed from its launching clock edge at the clock port; seconds
struct Measured {
  std::string end;
  bool rising = false;
  double time = 0;
  double delay = 0;
  double slew = 0;
};

// Every crossing of every end's output threshold in the run. An end whose net switches more than once between two
// clock edges, or that never switches in the direction OpenSTA timed, is an error.
std::vector<Measured> measure_ends(const measure::Observations& run, const std::string& clock_node,
                                   const std::vector<StaArrival>& sta, const std::map<std::string, std::string>& nodes,
                                   const measure::Levels& levels, double slew_derate);

// OpenSTA's path delay against the crossing of that end and edge that it misses most
struct PathRow {
  StaArrival sta;
  size_t crossings = 0;
  double spice_delay = 0;
  double spice_slew = 0;
  double error_pct = 0;  // (STA - ngspice) / ngspice
};

struct PathVerdict {
  std::vector<PathRow> rows;
  size_t worst = 0;
  double limit_pct = 0;
  bool passed() const { return std::abs(rows.at(worst).error_pct) <= limit_pct; }
};

// An end and edge of OpenSTA's with no crossing, or a crossing of an end OpenSTA did not time, is an error
PathVerdict judge(const std::vector<StaArrival>& sta, const std::vector<Measured>& measured, double limit_pct);

}  // namespace overdrive::paths
