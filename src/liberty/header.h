#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/parser.h"

namespace overdrive::liberty {

struct Thresholds {
  double input_rise = 0, input_fall = 0;
  double output_rise = 0, output_fall = 0;
  double slew_lower_rise = 0, slew_lower_fall = 0;
  double slew_upper_rise = 0, slew_upper_fall = 0;
};

struct Template {
  std::string kind;
  std::string name;
  std::vector<std::string> variables;
  std::vector<std::vector<double>> indices;
};

// What we take from the kit's own Liberty: units, thresholds, derate and index templates, never a table value
struct KitHeader {
  std::string source;
  std::string library_name;
  std::string time_unit_text;
  double time_unit = 0;  // seconds
  std::string load_unit_text;
  double load_unit = 0;  // farads
  std::string voltage_unit_text;
  std::string current_unit_text;
  std::string leakage_power_unit_text;
  double leakage_power_unit = 0;  // watts
  double voltage_unit = 0;        // volts
  std::string pulling_resistance_unit_text;
  Thresholds thresholds;
  double slew_derate = 0;
  double nom_voltage = 0;
  double nom_temperature = 0;
  std::vector<Template> templates;

  const Template& find(const std::string& name) const;
  const Template& delay_template() const;
  const Template& constraint_template() const;
  const Template& pulse_template() const;  // one axis, constrained_pin_transition
  const Template& power_template() const;  // input_transition_time by total_output_net_capacitance
  const Template& passive_power_template() const;  // input_transition_time alone
  std::vector<double> constraint_slews(size_t axis) const;  // seconds
  std::vector<double> pulse_slews() const;                  // seconds
  std::vector<double> delay_slews() const;  // seconds
  std::vector<double> delay_loads() const;  // farads
};

KitHeader read_header(const std::filesystem::path& liberty);
KitHeader header_of(const Group& library);
double parse_time_unit(const std::string& text, const std::string& where);
double parse_unit(const std::string& text, const std::string& base, const std::string& name, const std::string& where);
double parse_load_unit(const std::vector<std::string>& values, const std::string& where);

}  // namespace overdrive::liberty
