#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace overdrive::paths {

// OpenSTA's worst path to one end and edge; times in seconds
struct StaArrival {
  std::string end;
  bool rising = false;
  std::string startpoint;
  bool launch_rising = false;  // the clock edge that launches the path
  double launch = 0;           // that edge's time at the clock's source
  double arrival = 0;          // data arrival time at the end
  double slew = 0;             // at the end

  double delay() const { return arrival - launch; }
};

// One `report_checks -format json` of a single end and edge; anything else in it, or a field missing, is an error.
// The clock's source is ideal, so its edge launches at 0 or at half the period.
StaArrival parse_sta_check(const std::string& text, const std::string& source, const std::string& end, bool rising,
                           const std::string& clock, double period);

// arrivals.txt: "INDEX rise|fall ARRIVAL SLEW" a line, in the library's time unit, exactly one line for each of
// 'ends' ends and both edges. Gives seconds by (index, rising).
std::map<std::pair<size_t, bool>, std::pair<double, double>> parse_arrivals(const std::string& text, const std::string& source,
                                                                             size_t ends, double time_unit);

// The JSON report's times have four digits. Its arrival and slew are replaced by the driver pin's, which must agree
// with them to those digits.
void take_precise(StaArrival& arrival, double precise_arrival, double precise_slew, const std::string& source);

// A non-sequential check arc as sta/read_sdf.tcl lists it after reading the SDF back
struct StaReleaseCheck {
  std::string related;  // "scan_second/RESET_B"
  bool related_rising = false;
  std::string constrained;
  bool constrained_rising = false;
  std::string kind;  // "setup" or "hold"
  bool annotated = false;
  double value = 0;  // seconds
};

// The lines of the log that begin "release_check:", each
// "release_check: FROM rise|fall TO rise|fall setup|hold annotated|unannotated SECONDS"
std::vector<StaReleaseCheck> parse_release_checks(const std::string& text, const std::string& source);

}  // namespace overdrive::paths
