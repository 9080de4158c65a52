#include "characterise/corner.h"

#include "core/error.h"
#include "core/toml_util.h"

namespace overdrive::characterise {

const Corner& Corners::find(const std::string& name) const {
  for (auto& corner : corners)
    if (corner.name == name) return corner;
  std::string known;
  for (auto& corner : corners) known += " " + corner.name;
  fail("unknown corner " + name + "; the corners are" + known);
}

bool Corner::slow_ramp(const std::string& cell, const std::string& pin) const {
  for (auto& entry : slow_ramp_pins)
    if (entry == cell + "/" + pin) return true;
  return false;
}

const std::string& Corners::header_of(const Corner& corner) const {
  return corner.kit_tables.empty() ? header_liberty : corner.kit_tables;
}

Corners read_corners(const std::filesystem::path& path) {
  auto table = read_toml(path);
  auto where = path.string();
  reject_unknown_keys(table, {"header_liberty", "corner"}, where);
  Corners result;
  result.header_liberty = get_string(table, "header_liberty", where);
  auto list = table["corner"].as_array();
  if (!list || list->empty()) fail(where + ": no [[corner]]");
  for (auto& node : *list) {
    auto entry = node.as_table();
    if (!entry) fail(where + ": [[corner]] must be a table");
    Corner corner;
    corner.name = get_string(*entry, "name", where);
    auto at = where + " corner " + corner.name;
    reject_unknown_keys(*entry, {"name", "section", "process", "vdd", "temperature", "kit_tables", "pin_slew_ps", "slow_ramp_pins"}, at);
    corner.section = get_string(*entry, "section", at);
    corner.process = get_string(*entry, "process", at);
    corner.vdd = get_number(*entry, "vdd", at);
    corner.temperature = get_number(*entry, "temperature", at);
    if (entry->contains("kit_tables")) corner.kit_tables = get_string(*entry, "kit_tables", at);
    if (entry->contains("pin_slew_ps")) {
      corner.pin_slew = get_number(*entry, "pin_slew_ps", at) * 1e-12;
      if (!(corner.pin_slew > 0 && corner.pin_slew < 1e-9)) fail(at + ": pin_slew_ps must lie between 0 and 1000");
    }
    if (entry->contains("slow_ramp_pins")) {
      auto pins = (*entry)["slow_ramp_pins"].as_array();
      if (!pins) fail(at + ": slow_ramp_pins must be a list of \"CELL/PIN\"");
      for (auto& pin : *pins) {
        auto text = pin.value<std::string>();
        if (!text || text->find('/') == std::string::npos || text->front() == '/' || text->back() == '/')
          fail(at + ": slow_ramp_pins must be a list of \"CELL/PIN\"");
        corner.slow_ramp_pins.push_back(*text);
      }
    }
    if (!(corner.vdd > 0 && corner.vdd < 2)) fail(at + ": vdd out of range");
    if (corner.section.rfind("mos_", 0) != 0) fail(at + ": section must be a cornerMOSlv.lib section such as mos_tt");
    result.corners.push_back(corner);
  }
  return result;
}

Limits read_limits(const std::filesystem::path& path) {
  auto table = read_toml(path);
  auto where = path.string();
  reject_unknown_keys(table, {"transient", "probe", "refine", "bench", "snapshot", "history", "capacitance", "simulator", "constraint",
                            "leakage", "paths", "other_output"},
                     where);
  Limits limits;
  auto& transient = get_table(table, "transient", where);
  limits.max_points = get_integer(transient, "max_points", where + " [transient]");
  auto& probe = get_table(table, "probe", where);
  limits.probe_tries = get_integer(probe, "tries", where + " [probe]");
  limits.first_guess = get_number(probe, "first_guess_ps", where + " [probe]") * 1e-12;
  auto& refine = get_table(table, "refine", where);
  limits.refine_rounds = get_integer(refine, "rounds", where + " [refine]");
  limits.refine_pct = get_number(refine, "tolerance_pct", where + " [refine]");
  limits.refine_seconds = get_number(refine, "tolerance_ps", where + " [refine]") * 1e-12;
  limits.refine_other_pct = get_number(refine, "other_output_tolerance_pct", where + " [refine]");
  if (!(limits.refine_other_pct > 0 && limits.refine_other_pct <= limits.refine_pct))
    fail(where + " [refine]: other_output_tolerance_pct must be positive and no more than tolerance_pct");
  auto& bench = get_table(table, "bench", where);
  limits.settle_units = get_number(bench, "settle_units", where + " [bench]");
  limits.settle_rc = get_number(bench, "settle_load_constants", where + " [bench]");
  limits.step_units = get_number(bench, "max_step_units", where + " [bench]");
  auto& snapshot = get_table(table, "snapshot", where);
  auto inside = where + " [snapshot]";
  reject_unknown_keys(snapshot, {"lead_in_units", "window_units", "settled_mv"}, inside);
  limits.lead_in_units = get_number(snapshot, "lead_in_units", inside);
  limits.snapshot_window_units = get_number(snapshot, "window_units", inside);
  limits.snapshot_settled = get_number(snapshot, "settled_mv", inside) * 1e-3;
  if (!(limits.lead_in_units > 0) || !(limits.snapshot_window_units > 0) || !(limits.snapshot_settled > 0))
    fail(inside + ": a limit is out of range");
  // the window must lie after the last set-up edge, which comes a settle time before the timed edges
  if (!(limits.lead_in_units + limits.snapshot_window_units < limits.settle_units))
    fail(inside + ": lead_in_units and window_units together must be shorter than [bench] settle_units");
  auto& history = get_table(table, "history", where);
  auto held = where + " [history]";
  reject_unknown_keys(history, {"settled_units", "settled_window", "settled_mv", "same_state_mv"}, held);
  limits.history_hold_units = get_number(history, "settled_units", held);
  limits.history_window = get_number(history, "settled_window", held);
  limits.history_settled = get_number(history, "settled_mv", held) * 1e-3;
  limits.history_same = get_number(history, "same_state_mv", held) * 1e-3;
  if (!(limits.history_hold_units > limits.settle_units) || !(limits.history_window > 0) || !(limits.history_window < 1) ||
      !(limits.history_settled > 0) || !(limits.history_same > 0))
    fail(held + ": a limit is out of range");
  auto& capacitance = get_table(table, "capacitance", where);
  reject_unknown_keys(capacitance, {"guess_ff", "slew_pct", "runs", "slow_ramp_units"}, where + " [capacitance]");
  limits.cap_guess = get_number(capacitance, "guess_ff", where + " [capacitance]") * 1e-15;
  limits.cap_slew_pct = get_number(capacitance, "slew_pct", where + " [capacitance]");
  limits.cap_runs = get_integer(capacitance, "runs", where + " [capacitance]");
  limits.cap_slow_units = get_number(capacitance, "slow_ramp_units", where + " [capacitance]");
  if (!(limits.cap_slow_units > 0)) fail(where + " [capacitance]: slow_ramp_units must be positive");
  if (limits.cap_runs < 2) fail(where + " [capacitance]: runs must be at least 2, so that a pin can be run again");
  if (!(limits.cap_guess > 0)) fail(where + " [capacitance]: guess_ff must be positive");
  if (!(limits.cap_slew_pct > 0 && limits.cap_slew_pct < 50)) fail(where + " [capacitance]: slew_pct must lie between 0 and 50");
  auto& simulator = get_table(table, "simulator", where);
  limits.options = get_string(simulator, "options", where + " [simulator]");
  auto& constraint = get_table(table, "constraint", where);
  auto at = where + " [constraint]";
  reject_unknown_keys(constraint, {"pushout", "band_pct", "band_ps", "resolution", "search_runs", "reach_units", "probe_rounds",
                                   "gate_rounds", "max_step_units", "gate_width_pct"},
                      at);
  limits.pushout = get_number(constraint, "pushout", at);
  limits.band_pct = get_number(constraint, "band_pct", at);
  limits.band_seconds = get_number(constraint, "band_ps", at) * 1e-12;
  limits.resolution = get_number(constraint, "resolution", at);
  limits.search_runs = get_integer(constraint, "search_runs", at);
  limits.reach_units = get_number(constraint, "reach_units", at);
  limits.probe_rounds = get_integer(constraint, "probe_rounds", at);
  limits.gate_rounds = get_integer(constraint, "gate_rounds", at);
  limits.constraint_step_units = get_number(constraint, "max_step_units", at);
  limits.gate_width = get_number(constraint, "gate_width_pct", at) / 100;
  if (!(limits.gate_width > 0) || !(limits.gate_width < 1) || !(limits.pushout > 1) || !(limits.band_pct > 0) ||
      !(limits.band_seconds > 0) || !(limits.resolution > 0) ||
      !(limits.resolution < 1) || limits.search_runs < 3 || !(limits.reach_units > 0) || limits.probe_rounds < 0 || limits.gate_rounds < 0 ||
      !(limits.constraint_step_units > 0))
    fail(at + ": a limit is out of range");
  auto& leakage = get_table(table, "leakage", where);
  auto here = where + " [leakage]";
  reject_unknown_keys(leakage, {"hold_units", "window_units", "settled_pct"}, here);
  limits.leakage_hold_units = get_number(leakage, "hold_units", here);
  limits.leakage_window_units = get_number(leakage, "window_units", here);
  limits.leakage_settled_pct = get_number(leakage, "settled_pct", here);
  if (!(limits.leakage_hold_units > 0) || !(limits.leakage_window_units > 0) || !(limits.leakage_settled_pct > 0))
    fail(here + ": a limit is out of range");
  auto& paths = get_table(table, "paths", where);
  auto there = where + " [paths]";
  reject_unknown_keys(paths, {"error_pct", "sdf_pct"}, there);
  limits.path_error_pct = get_number(paths, "error_pct", there);
  limits.sdf_pct = get_number(paths, "sdf_pct", there);
  if (!(limits.path_error_pct > 0) || !(limits.sdf_pct > 0)) fail(there + ": a limit is out of range");
  auto& other = get_table(table, "other_output", where);
  auto beside = where + " [other_output]";
  reject_unknown_keys(other,
                      {"transition_class_pct", "transition_class_ps", "alike_pct", "alike_ps", "converge_below_ps",
                       "converged_options"},
                      beside);
  limits.transition_class_pct = get_number(other, "transition_class_pct", beside);
  limits.transition_class_seconds = get_number(other, "transition_class_ps", beside) * 1e-12;
  limits.alike_pct = get_number(other, "alike_pct", beside);
  limits.alike_seconds = get_number(other, "alike_ps", beside) * 1e-12;
  if (!(limits.alike_pct > 0) || !(limits.alike_seconds > 0) || !(limits.transition_class_pct >= limits.alike_pct) ||
      !(limits.transition_class_seconds >= limits.alike_seconds))
    fail(beside + ": the bounds must be positive, and the class's no tighter than the bound with outputs alike");
  if (limits.transition_class_pct > 2 * limits.alike_pct || limits.transition_class_seconds > 2 * limits.alike_seconds)
    fail(beside + ": a class's bound may be at most twice the bound with outputs alike");
  limits.converge_window_seconds = get_number(other, "converge_below_ps", beside) * 1e-12;
  limits.converged_options = get_string(other, "converged_options", beside);
  if (!(limits.converge_window_seconds > 0)) fail(beside + ": converge_below_ps must be positive");
  if (limits.converged_options.find_first_not_of(" \t") == std::string::npos)
    fail(beside + ": converged_options must name the options of the converged runs");
  if (limits.max_points < 100 || limits.probe_tries < 1 || limits.refine_rounds < 0 || limits.first_guess <= 0 ||
      limits.refine_pct <= 0 || limits.settle_units <= 0 || limits.step_units <= 0 || limits.cap_guess <= 0)
    fail(where + ": a limit is out of range");
  return limits;
}

}  // namespace overdrive::characterise
