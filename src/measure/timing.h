#pragma once

#include <string>

#include "liberty/header.h"
#include "measure/observation.h"

namespace overdrive::measure {

// Threshold voltages of one supply, from the library's percentages
struct Levels {
  double vdd = 0;
  liberty::Thresholds pct;

  double input(bool rising) const { return vdd * (rising ? pct.input_rise : pct.input_fall) / 100; }
  double output(bool rising) const { return vdd * (rising ? pct.output_rise : pct.output_fall) / 100; }
  double slew_lower(bool rising) const { return vdd * (rising ? pct.slew_lower_rise : pct.slew_lower_fall) / 100; }
  double slew_upper(bool rising) const { return vdd * (rising ? pct.slew_upper_rise : pct.slew_upper_fall) / 100; }
  double glitch_low() const { return 0.1 * vdd; }
  double glitch_high() const { return 0.9 * vdd; }
  std::vector<double> all() const;
};

double first_crossing(const Observations& run, const std::string& node, double volts, bool rising);
double last_crossing(const Observations& run, const std::string& node, double volts, bool rising);

struct EdgeTiming {
  double delay = 0;       // seconds, input threshold to output threshold
  double transition = 0;  // seconds, slew thresholds, divided by the library's derate
};

struct EdgeSpec {
  std::string input;
  bool input_rising = false;
  std::string output;
  bool output_rising = false;
};

// The output's last crossing in its expected direction counts, so a glitch before it can't shorten the delay
EdgeTiming measure_edge(const Observations& run, const EdgeSpec& edge, const Levels& levels, double slew_derate);

// C = I t / V on a constant-current ramp between the slew thresholds; times in seconds
double ramp_capacitance(double current, double time_lower, double time_upper, double volts_lower, double volts_upper);

// The straight input ramp whose 20 to 80 (or the library's) time is the slew index times the derate
double full_ramp(double slew, const liberty::Thresholds& pct, bool rising, double slew_derate);

}  // namespace overdrive::measure
