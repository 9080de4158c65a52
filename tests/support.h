#pragma once

#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <string>

#include "core/error.h"

// The text of the error an action throws, or empty when it throws none
inline std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const overdrive::Error& error) {
    return error.what();
  }
  return "";
}

// The error that reading a copy of a description throws once 'from' is replaced by 'to', or a note that the case's
// text is missing, so a stale case fails instead of passing silently
inline std::string edited_error(const std::filesystem::path& original, const std::filesystem::path& folder,
                                const std::string& from, const std::string& to,
                                const std::function<void(const std::filesystem::path&)>& read) {
  std::ifstream stream(original);
  std::string text((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
  auto at = text.find(from);
  if (at == std::string::npos) return "the case's text is not in the description: " + from;
  text.replace(at, from.size(), to);
  auto copy = folder / original.filename();
  std::ofstream(copy) << text;
  return message_of([&] { read(copy); });
}

// The units, thresholds and derate of a Liberty header as the kit writes them (ns, pF, V, pW), without templates
inline const char* liberty_units_text() {
  return R"lib(
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1uA"; leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm"; capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50; output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50; slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80; slew_derate_from_library : 1;
  nom_voltage : 1.2; nom_temperature : 25;
)lib";
}

