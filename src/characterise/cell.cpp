#include "characterise/cell.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "characterise/leakage.h"
#include "core/error.h"
#include "core/text.h"
#include "core/toml_util.h"

namespace fs = std::filesystem;

namespace overdrive::characterise {

namespace {

std::map<std::string, int> read_levels(const toml::table& table, const std::string& where) {
  std::map<std::string, int> levels;
  for (auto& [key, node] : table) {
    auto value = node.value<int64_t>();
    if (!value || (*value != 0 && *value != 1)) fail(where + ": level of " + std::string(key.str()) + " must be 0 or 1");
    levels[std::string(key.str())] = static_cast<int>(*value);
  }
  return levels;
}

Step parse_step(const std::string& text, const std::string& where) {
  Step step;
  std::stringstream stream(text);
  std::string item;
  while (std::getline(stream, item, ',')) {
    item.erase(std::remove_if(item.begin(), item.end(), [](unsigned char c) { return std::isspace(c); }), item.end());
    auto equals = item.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 2 != item.size() || (item.back() != '0' && item.back() != '1'))
      fail(where + ": step \"" + text + "\" must read PIN=0 or PIN=1, separated by commas");
    step.levels[item.substr(0, equals)] = item.back() - '0';
  }
  if (step.levels.empty()) fail(where + ": empty step");
  return step;
}

Sequence read_sequence(const toml::table& table, const std::string& where, const CellDescription& cell, bool timed) {
  if (timed)
    reject_unknown_keys(table, {"start", "steps", "expect", "slowest"}, where);
  else
    reject_unknown_keys(table, {"start", "steps", "expect"}, where);
  Sequence sequence;
  if (table.contains("slowest")) {
    auto flag = table.get("slowest")->value<bool>();
    if (!flag) fail(where + ": slowest must be true or false");
    sequence.slowest = *flag;
  }
  sequence.start = read_levels(get_table(table, "start", where), where + " start");
  for (auto& input : cell.inputs)
    if (!sequence.start.count(input)) fail(where + ": start gives no level for input " + input);
  for (auto& [pin, level] : sequence.start)
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
      fail(where + ": start names " + pin + ", which is no input of " + cell.name);
  for (auto& text : get_strings(table, "steps", where)) {
    auto step = parse_step(text, where);
    for (auto& [pin, level] : step.levels)
      if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
        fail(where + ": step names " + pin + ", which is no input of " + cell.name);
    sequence.steps.push_back(step);
  }
  if (timed) {
    if (sequence.steps.empty()) fail(where + ": a sequence needs at least the timed step");
    if (sequence.steps.back().levels.size() != 1) fail(where + ": the timed step must move exactly one pin");
    if (!table.contains("expect")) fail(where + ": missing expect");
    for (auto& [key, node] : get_table(table, "expect", where)) {
      auto text = node.value<std::string>();
      std::string pin(key.str());
      if (std::find(cell.outputs.begin(), cell.outputs.end(), pin) == cell.outputs.end())
        fail(where + ": expect names " + pin + ", which is no output of " + cell.name);
      if (!text || (*text != "rise" && *text != "fall")) fail(where + ": expect." + pin + " must be rise or fall");
      sequence.expect[pin] = *text == "rise";
    }
    if (sequence.expect.empty()) fail(where + ": expect names no output");
    // the timed pin must really move
    std::map<std::string, int> levels = sequence.start;
    for (size_t k = 0; k + 1 < sequence.steps.size(); ++k)
      for (auto& [pin, level] : sequence.steps[k].levels) levels[pin] = level;
    auto& last = *sequence.steps.back().levels.begin();
    if (levels[last.first] == last.second) fail(where + ": the timed step leaves " + last.first + " where it was");
  }
  return sequence;
}

std::vector<measure::Watch> read_watches(const toml::table& bench, const std::string& where, const CellDescription& cell,
                                        measure::Rule rule) {
  if (!bench.contains("expect")) fail(where + ": missing expect");
  std::vector<measure::Watch> watches;
  for (auto& [key, node] : get_table(bench, "expect", where)) {
    std::string pin(key.str());
    if (std::find(cell.outputs.begin(), cell.outputs.end(), pin) == cell.outputs.end())
      fail(where + ": expect names " + pin + ", which is no output of " + cell.name);
    auto text = node.value<std::string>();
    if (!text) fail(where + ": expect." + pin + " must be a string");
    auto expect = measure::expect_named(*text, where + " expect." + pin);
    bool steady = expect == measure::Expect::low || expect == measure::Expect::high;
    bool pulse = expect == measure::Expect::pulse;
    if (measure::stays(rule) && !steady) fail(where + ": expect." + pin + " must stay low or high under this rule");
    if (rule == measure::Rule::gate_enable && !pulse) fail(where + ": expect." + pin + " must pulse under this rule");
    if (!measure::stays(rule) && rule != measure::Rule::gate_enable && rule != measure::Rule::pulse && (steady || pulse))
      fail(where + ": expect." + pin + " must rise or fall under this rule");
    if (rule == measure::Rule::pulse && steady) fail(where + ": expect." + pin + " must rise, fall or pulse under this rule");
    watches.push_back({pin, expect});
  }
  if (watches.empty()) fail(where + ": expect names no output");
  return watches;
}

StateRow parse_row(const std::string& text, size_t inputs, const std::string& where) {
  auto garbled = [&](const std::string& why) -> StateRow {
    fail(where + ": statetable row \"" + text + "\" " + why + " (such as \"L H - : - : N\")");
  };
  std::vector<std::string> parts;
  std::stringstream stream(text);
  std::string part;
  while (std::getline(stream, part, ':')) parts.push_back(part);
  if (parts.size() != 3) return garbled("needs inputs, current state and next state between two colons");
  auto letters = [](const std::string& field) {
    std::vector<char> out;
    std::stringstream words(field);
    std::string word;
    while (words >> word) out.push_back(word.size() == 1 ? word[0] : '?');
    return out;
  };
  StateRow row;
  row.inputs = letters(parts[0]);
  auto current = letters(parts[1]), next = letters(parts[2]);
  if (row.inputs.size() != inputs) return garbled("has " + std::to_string(row.inputs.size()) + " input levels, not " + std::to_string(inputs));
  for (char c : row.inputs)
    if (c != 'L' && c != 'H' && c != '-') return garbled("has an input level other than L, H or -");
  if (current.size() != 1 || (current[0] != 'L' && current[0] != 'H' && current[0] != '-'))
    return garbled("needs one current state, L, H or -");
  if (next.size() != 1 || (next[0] != 'L' && next[0] != 'H' && next[0] != 'N'))
    return garbled("needs one next state, L, H or N");
  row.current = current[0];
  row.next = next[0];
  return row;
}

void require_input(const CellDescription& cell, const std::string& pin, const std::string& where) {
  if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end()) fail(where + ": " + pin + " is no input");
}

ConstraintArc read_constraint(const toml::table& entry, const std::string& at, const CellDescription& cell) {
  reject_unknown_keys(entry, {"pin", "related_pin", "timing_type", "rule", "when", "rise", "fall"}, at);
  ConstraintArc arc;
  arc.pin = get_string(entry, "pin", at);
  arc.related_pin = get_string(entry, "related_pin", at);
  arc.timing_type = get_string(entry, "timing_type", at);
  auto where = at + " (" + arc.timing_type + " " + arc.pin + " to " + arc.related_pin + ")";
  require_input(cell, arc.pin, where);
  require_input(cell, arc.related_pin, where);
  if (arc.pin == arc.related_pin) fail(where + ": the constrained and related pins must differ");

  // timing_type and rule must agree
  auto underscore = arc.timing_type.rfind('_');
  std::string kind = underscore == std::string::npos ? "" : arc.timing_type.substr(0, underscore);
  std::string edge = underscore == std::string::npos ? "" : arc.timing_type.substr(underscore + 1);
  static const std::map<std::string, std::set<measure::Rule>> allowed = {
      {"setup", {measure::Rule::flop_setup, measure::Rule::latch_setup, measure::Rule::gate_enable, measure::Rule::gate_disable}},
      {"recovery", {measure::Rule::flop_setup, measure::Rule::latch_setup}},
      {"hold", {measure::Rule::flop_hold, measure::Rule::latch_hold, measure::Rule::gate_enable, measure::Rule::gate_disable}},
      {"removal", {measure::Rule::flop_removal, measure::Rule::latch_hold}},
      // the release order of clear and preset: the output follows the constrained pin's edge, or stays
      {"non_seq_setup", {measure::Rule::latch_setup}},
      {"non_seq_hold", {measure::Rule::latch_hold}}};
  auto rules = allowed.find(kind);
  if (rules == allowed.end() || (edge != "rising" && edge != "falling"))
    fail(where + ": unknown timing_type " + arc.timing_type +
         " (setup, hold, recovery, removal, non_seq_setup or non_seq_hold, then _rising or _falling)");
  arc.related_rising = edge == "rising";
  std::optional<measure::Rule> shared;
  if (entry.contains("rule")) shared = measure::rule_named(get_string(entry, "rule", where), where);
  if (entry.contains("when")) {
    arc.when = get_string(entry, "when", where);
    check_expression(arc.when, cell.inputs, where + " when");
  }

  for (bool rising : {true, false}) {
    auto key = rising ? "rise" : "fall";
    if (!entry.contains(key)) continue;
    auto here = where + " " + key;
    auto bench_table = get_table(entry, key, here);
    ConstraintBench bench;
    // a bench's own rule, where the two directions are judged apart (a clock gate enabling or disabling)
    if (bench_table.contains("rule")) {
      bench.rule = measure::rule_named(get_string(bench_table, "rule", here), here);
      bench_table.erase("rule");
    } else if (shared) {
      bench.rule = *shared;
    } else {
      fail(here + ": no rule, for the constraint or for this bench");
    }
    if (!rules->second.count(bench.rule))
      fail(here + ": rule " + measure::rule_name(bench.rule) + " does not judge a " + kind + " constraint");
    bench.sequence = read_sequence(bench_table, here, cell, false);
    bench.histories = state_histories(cell, bench.sequence, here);
    bench.outputs = read_watches(bench_table, here, cell, bench.rule);
    auto levels = levels_after(bench.sequence);
    if (levels.at(arc.pin) == (rising ? 1 : 0))
      fail(here + ": the steps leave " + arc.pin + " " + (rising ? "high" : "low") + ", so it cannot " + key);
    if (levels.at(arc.related_pin) == (arc.related_rising ? 1 : 0))
      fail(here + ": the steps leave " + arc.related_pin + " where its " + edge + " edge would take it");
    if ((kind == "setup" || kind == "hold") && !pin_matters(cell, levels, arc.pin)) {
      std::string at_levels;
      for (auto& [pin, level] : levels)
        if (pin != arc.pin && pin != arc.related_pin) at_levels += (at_levels.empty() ? "" : ", ") + pin + "=" + std::to_string(level);
      fail(here + ": " + arc.pin + " does not reach the stored value at " + at_levels + ", so its " + kind +
           " has nothing to measure");
    }
    if (!arc.when.empty()) {
      levels[arc.pin] = rising;
      levels[arc.related_pin] = arc.related_rising;
      if (!evaluate(arc.when, levels, here)) fail(here + ": the timed edges happen outside when \"" + arc.when + "\"");
    }
    (rising ? arc.rise : arc.fall) = bench;
  }
  if (!arc.rise && !arc.fall) fail(where + ": needs a rise or a fall bench");
  auto gate = [](const std::optional<ConstraintBench>& bench) {
    return bench && (bench->rule == measure::Rule::gate_enable || bench->rule == measure::Rule::gate_disable);
  };
  if ((arc.rise && arc.fall && gate(arc.rise) != gate(arc.fall)))
    fail(where + ": a clock-gate rule judges both benches of a constraint or neither, since its clock pulses");
  return arc;
}

PulseArc read_pulse(const toml::table& entry, const std::string& at, const CellDescription& cell) {
  reject_unknown_keys(entry, {"pin", "high", "low"}, at);
  PulseArc arc;
  arc.pin = get_string(entry, "pin", at);
  auto where = at + " (" + arc.pin + ")";
  require_input(cell, arc.pin, where);
  for (bool high : {true, false}) {
    auto key = high ? "high" : "low";
    if (!entry.contains(key)) continue;
    auto here = where + " " + key;
    auto bench_table = get_table(entry, key, here);
    PulseBench bench;
    auto from = get_string(bench_table, "from", here);
    if (from != "rise" && from != "fall") fail(here + ": from must be rise or fall, the pulse edge the outputs follow");
    bench.from_rising = from == "rise";
    bench_table.erase("from");
    bench.sequence = read_sequence(bench_table, here, cell, false);
    bench.histories = state_histories(cell, bench.sequence, here);
    bench.outputs = read_watches(bench_table, here, cell, measure::Rule::pulse);
    if (levels_after(bench.sequence).at(arc.pin) == (high ? 1 : 0))
      fail(here + ": the steps must leave " + arc.pin + (high ? " low" : " high") + " before the pulse");
    (high ? arc.high : arc.low) = bench;
  }
  if (!arc.high && !arc.low) fail(where + ": needs a high or a low pulse");
  return arc;
}

}  // namespace

std::map<std::string, int> levels_after(const Sequence& sequence) {
  auto levels = sequence.start;
  for (auto& step : sequence.steps)
    for (auto& [pin, level] : step.levels) levels[pin] = level;
  return levels;
}

int statetable_next(const StateGroup& group, const std::map<std::string, int>& levels, int current, const std::string& where) {
  auto matches = [](char letter, int level) { return letter == '-' || (letter == 'H') == (level != 0); };
  for (auto& row : group.rows) {
    bool found = matches(row.current, current);
    for (size_t k = 0; k < row.inputs.size() && found; ++k) {
      auto level = levels.find(group.table_inputs[k]);
      if (level == levels.end()) fail(where + ": no level for " + group.table_inputs[k]);
      found = matches(row.inputs[k], level->second);
    }
    if (!found) continue;
    return row.next == 'N' ? current : row.next == 'H';
  }
  std::string list;
  for (auto& pin : group.table_inputs) list += (list.empty() ? "" : ", ") + pin + "=" + std::to_string(levels.count(pin) ? levels.at(pin) : -1);
  fail(where + ": no statetable row matches " + list + " with the state at " + std::to_string(current));
}

bool pin_matters(const CellDescription& cell, const std::map<std::string, int>& levels, const std::string& pin) {
  auto& group = cell.group;
  auto where = cell.source + " group";
  auto with = [&](int level) {
    auto copy = levels;
    copy[pin] = level;
    return copy;
  };
  if (group.kind == "statetable") {
    for (int current : {0, 1})
      if (statetable_next(group, with(0), current, where) != statetable_next(group, with(1), current, where)) return true;
    return false;
  }
  if (group.kind == "latch") return group.attributes.count("data_in") && group.attributes.at("data_in") == pin;
  if (!group.attributes.count("next_state")) fail(where + ": a flop needs next_state");
  auto state = [&](int level) {
    auto copy = with(level);
    copy[group.variables.at(0)] = 0;
    copy[group.variables.at(1)] = 1;
    return evaluate(group.attributes.at("next_state"), copy, where + ".next_state");
  };
  return state(0) != state(1);
}

std::string ConstraintArc::name() const { return timing_type + " " + pin + " to " + related_pin; }

bool ConstraintArc::leads() const {
  for (auto* kind : {"setup_", "recovery_", "non_seq_setup_"})
    if (timing_type.rfind(kind, 0) == 0) return true;
  return false;
}

bool ConstraintArc::related_pulses() const {
  auto& bench = rise ? *rise : *fall;
  return bench.rule == measure::Rule::gate_enable || bench.rule == measure::Rule::gate_disable;
}

std::string Sequence::timed_pin() const { return steps.back().levels.begin()->first; }

bool Sequence::timed_rising() const { return steps.back().levels.begin()->second == 1; }

const PinInfo& CellDescription::pin(const std::string& name) const {
  for (auto& item : pins)
    if (item.name == name) return item;
  fail(source + ": no pin " + name);
}

CellDescription read_cell(const fs::path& path) {
  auto table = read_toml(path);
  auto where = path.string();
  reject_unknown_keys(table, {"name", "inputs", "outputs", "pin", "group", "arc", "capacitance", "constraint", "pulse",
                              "clock_gating_integrated_cell", "other_output_load_ff",
                              "moved_by_other_load", "transition_other_loads_ff"},
                      where);
  CellDescription cell;
  cell.source = where;
  cell.name = get_string(table, "name", where);
  if (table.contains("clock_gating_integrated_cell"))
    cell.clock_gating = get_string(table, "clock_gating_integrated_cell", where);
  if (path.stem().string() != cell.name) fail(where + ": file name and cell name " + cell.name + " differ");
  cell.inputs = get_strings(table, "inputs", where);
  cell.outputs = get_strings(table, "outputs", where);
  if (cell.inputs.empty() || cell.outputs.empty()) fail(where + ": a cell needs inputs and outputs");
  std::vector<std::string> all = cell.inputs;
  all.insert(all.end(), cell.outputs.begin(), cell.outputs.end());
  if (std::set<std::string>(all.begin(), all.end()).size() != all.size()) fail(where + ": a pin is listed twice");
  if (table.contains("other_output_load_ff")) {
    double femtofarads = get_number(table, "other_output_load_ff", where);
    if (!(femtofarads > 0) || !std::isfinite(femtofarads))
      fail(where + ": other_output_load_ff must be a positive number of femtofarads");
    if (cell.outputs.size() < 2) fail(where + ": other_output_load_ff needs a second output to load");
    cell.other_output_load = femtofarads * 1e-15;
  }
  if (table.contains("moved_by_other_load")) {
    if (!cell.other_output_load) fail(where + ": moved_by_other_load needs other_output_load_ff");
    for (auto& output : get_strings(table, "moved_by_other_load", where)) {
      if (std::find(cell.outputs.begin(), cell.outputs.end(), output) == cell.outputs.end())
        fail(where + ": moved_by_other_load names " + output + ", which is not an output");
      cell.moved_by_other_load.insert(output);
    }
  }
  if (table.contains("transition_other_loads_ff")) {
    if (cell.moved_by_other_load.empty()) fail(where + ": transition_other_loads_ff needs moved_by_other_load");
    for (double femtofarads : get_numbers(table, "transition_other_loads_ff", where)) {
      if (!(femtofarads > 0) || !std::isfinite(femtofarads))
        fail(where + ": transition_other_loads_ff must hold positive numbers of femtofarads");
      cell.transition_other_loads.push_back(femtofarads * 1e-15);
    }
    if (cell.transition_other_loads.empty()) fail(where + ": transition_other_loads_ff is empty");
  }

  // pins
  auto& pins = get_table(table, "pin", where);
  for (auto& name : all) {
    PinInfo info;
    info.name = name;
    bool output = std::find(cell.outputs.begin(), cell.outputs.end(), name) != cell.outputs.end();
    info.direction = output ? "output" : "input";
    if (auto entry = pins[name].as_table()) {
      auto at = where + " pin." + name;
      reject_unknown_keys(*entry, {"function", "state_function", "clock", "nextstate_type", "clock_gate"}, at);
      if (entry->contains("function")) info.function = get_string(*entry, "function", at);
      if (entry->contains("state_function")) info.state_function = get_string(*entry, "state_function", at);
      if (entry->contains("clock")) info.clock = entry->get("clock")->value<bool>().value_or(false);
      if (entry->contains("nextstate_type")) info.nextstate_type = get_string(*entry, "nextstate_type", at);
      if (entry->contains("clock_gate")) {
        info.clock_gate = get_string(*entry, "clock_gate", at);
        static const std::set<std::string> roles = {"clock", "enable", "test", "out"};
        if (!roles.count(info.clock_gate)) fail(at + ": clock_gate must be clock, enable, test or out");
        if ((info.clock_gate == "out") != output) fail(at + ": clock_gate out is the output's role, and only the output's");
      }
    }
    if (output && info.function.empty() == info.state_function.empty())
      fail(where + ": output " + name + " needs a function or a state_function, and not both");
    if (!output && !(info.function.empty() && info.state_function.empty()))
      fail(where + ": input " + name + " can't have a function");
    cell.pins.push_back(info);
  }
  for (auto& [key, node] : pins)
    if (std::find(all.begin(), all.end(), std::string(key.str())) == all.end())
      fail(where + ": pin." + std::string(key.str()) + " is no input or output");

  // state group
  auto& group = get_table(table, "group", where);
  cell.group.kind = get_string(group, "kind", where + " group");
  if (cell.group.kind != "ff" && cell.group.kind != "latch" && cell.group.kind != "statetable")
    fail(where + ": group kind must be ff, latch or statetable");
  if (cell.group.kind == "statetable") {
    reject_unknown_keys(group, {"kind", "inputs", "internal_node", "table"}, where + " group");
    cell.group.table_inputs = get_strings(group, "inputs", where + " group");
    for (auto& pin : cell.group.table_inputs) require_input(cell, pin, where + " group.inputs");
    cell.group.variables = {get_string(group, "internal_node", where + " group")};
    if (std::find(all.begin(), all.end(), cell.group.variables[0]) != all.end())
      fail(where + ": the internal node " + cell.group.variables[0] + " has a pin's name");
    cell.group.row_text = get_strings(group, "table", where + " group");
    if (cell.group.row_text.empty()) fail(where + ": the statetable has no row");
    for (auto& text : cell.group.row_text) cell.group.rows.push_back(parse_row(text, cell.group.table_inputs.size(), where));
  } else {
    cell.group.variables = get_strings(group, "variables", where + " group");
    if (cell.group.variables.size() != 2) fail(where + ": group needs two state variables");
  }
  std::vector<std::string> names = cell.inputs;
  names.insert(names.end(), cell.group.variables.begin(), cell.group.variables.end());
  for (auto& [key, node] : group) {
    std::string name(key.str());
    if (name == "kind" || name == "variables" || cell.group.kind == "statetable") continue;
    static const std::set<std::string> known = {"clocked_on", "next_state", "clear", "preset", "enable", "data_in",
                                                "clear_preset_var1", "clear_preset_var2"};
    if (!known.count(name)) fail(where + ": unknown group attribute " + name);
    auto value = get_string(group, name, where + " group");
    if (name.rfind("clear_preset", 0) == 0 && value != "H" && value != "L")
      fail(where + ": group." + name + " must be H or L, the level the run with clear and preset asserted shows");
    if (name.rfind("clear_preset", 0) != 0) check_expression(value, names, where + " group." + name);
    cell.group.attributes[name] = value;
  }
  auto& attributes = cell.group.attributes;
  bool both = attributes.count("clear") && attributes.count("preset");
  if (both != (attributes.count("clear_preset_var1") && attributes.count("clear_preset_var2")))
    fail(where + ": a group with clear and preset needs clear_preset_var1 and clear_preset_var2, and no other group may have them");
  if (both && attributes.at("clear_preset_var1") == attributes.at("clear_preset_var2"))
    fail(where + ": clear_preset_var1 and clear_preset_var2 must differ; equal levels are not supported");
  for (auto& pin : cell.pins) {
    if (pin.direction != "output") continue;
    if (!pin.state_function.empty() && cell.group.kind != "statetable")
      fail(where + ": pin." + pin.name + " has a state_function, which only a statetable's internal node can serve");
    check_expression(pin.logic(), names, where + " pin." + pin.name + (pin.function.empty() ? ".state_function" : ".function"));
  }

  // arcs
  auto arcs = table["arc"].as_array();
  if (!arcs || arcs->empty()) fail(where + ": no [[arc]]");
  int count = 0;
  for (auto& node : *arcs) {
    auto entry = node.as_table();
    auto at = where + " arc " + std::to_string(++count);
    if (!entry) fail(at + " must be a table");
    reject_unknown_keys(*entry, {"related_pin", "timing_type", "sense", "when", "sequence"}, at);
    Arc arc;
    arc.related_pin = get_string(*entry, "related_pin", at);
    at += " (" + arc.related_pin + ")";
    if (std::find(cell.inputs.begin(), cell.inputs.end(), arc.related_pin) == cell.inputs.end())
      fail(at + ": related_pin is no input");
    arc.timing_type = get_string(*entry, "timing_type", at);
    static const std::set<std::string> types = {"combinational", "rising_edge", "falling_edge", "clear", "preset"};
    if (!types.count(arc.timing_type)) fail(at + ": unknown timing_type " + arc.timing_type);
    for (auto& [key, value] : get_table(*entry, "sense", at)) {
      std::string output(key.str());
      auto text = value.value<std::string>();
      if (std::find(cell.outputs.begin(), cell.outputs.end(), output) == cell.outputs.end())
        fail(at + ": sense names " + output + ", which is no output");
      if (!text || (*text != "positive_unate" && *text != "negative_unate" && *text != "non_unate"))
        fail(at + ": sense of " + output + " must be positive_unate, negative_unate or non_unate");
      arc.sense[output] = *text;
    }
    if (entry->contains("when")) {
      arc.when = get_string(*entry, "when", at);
      check_expression(arc.when, cell.inputs, at + " when");
    }
    auto sequences = (*entry)["sequence"].as_array();
    if (!sequences || sequences->empty()) fail(at + ": no [[arc.sequence]]");
    int index = 0;
    for (auto& item : *sequences) {
      auto sequence_table = item.as_table();
      auto here = at + " sequence " + std::to_string(++index);
      if (!sequence_table) fail(here + " must be a table");
      auto sequence = read_sequence(*sequence_table, here, cell, true);
      if (sequence.timed_pin() != arc.related_pin) fail(here + ": the timed step must move " + arc.related_pin);
      for (auto& [output, rising] : sequence.expect)
        if (!arc.sense.count(output)) fail(here + ": expects " + output + ", which the arc gives no sense");
      if (!arc.when.empty()) {
        std::map<std::string, int> levels = sequence.start;
        for (auto& step : sequence.steps)
          for (auto& [pin, level] : step.levels) levels[pin] = level;
        if (!evaluate(arc.when, levels, here)) fail(here + ": the timed edge happens outside when \"" + arc.when + "\"");
      }
      arc.sequences.push_back(sequence);
    }

    // side states with the same edges: the description records which one was slowest at the index point
    std::map<std::map<std::string, bool>, std::vector<size_t>> groups;
    for (size_t s = 0; s < arc.sequences.size(); ++s) groups[arc.sequences[s].expect].push_back(s);
    for (auto& [expect, members] : groups) {
      size_t marked = 0;
      for (size_t s : members) marked += arc.sequences[s].slowest;
      std::string list;
      for (size_t s : members) list += (list.empty() ? "" : ", ") + std::to_string(s + 1);
      if (members.size() > 1 && marked != 1)
        fail(at + ": sequences " + list + " give the same output edges, so exactly one of them must say slowest = true "
             "(the state whose delay is largest at the kit grid's middle slew and load), not " + std::to_string(marked));
      if (members.size() == 1 && marked)
        fail(at + ": sequence " + list + " says slowest = true but has no other side state to be compared with");
    }
    for (auto& [output, sense] : arc.sense)
      for (bool rising : {true, false}) {
        bool found = false;
        for (auto& sequence : arc.sequences) {
          auto it = sequence.expect.find(output);
          found = found || (it != sequence.expect.end() && it->second == rising);
        }
        bool needed = !(arc.timing_type == "clear" && rising) && !(arc.timing_type == "preset" && !rising);
        if (needed && !found) fail(at + ": no sequence makes " + output + (rising ? " rise" : " fall"));
      }
    cell.arcs.push_back(arc);
  }

  // capacitance benches
  auto benches = table["capacitance"].as_array();
  if (!benches) fail(where + ": no [[capacitance]]");
  for (auto& node : *benches) {
    auto entry = node.as_table();
    if (!entry) fail(where + ": [[capacitance]] must be a table");
    CapacitanceBench bench;
    bench.pin = get_string(*entry, "pin", where + " capacitance");
    auto at = where + " capacitance " + bench.pin;
    reject_unknown_keys(*entry, {"pin", "rise", "fall"}, at);
    if (std::find(cell.inputs.begin(), cell.inputs.end(), bench.pin) == cell.inputs.end()) fail(at + ": not an input");
    bench.rise = read_sequence(get_table(*entry, "rise", at), at + " rise", cell, false);
    bench.fall = read_sequence(get_table(*entry, "fall", at), at + " fall", cell, false);
    for (auto* sequence : {&bench.rise, &bench.fall}) {
      int level = sequence->start.at(bench.pin);
      for (auto& step : sequence->steps)
        if (step.levels.count(bench.pin)) level = step.levels.at(bench.pin);
      if (level != (sequence == &bench.rise ? 0 : 1))
        fail(at + ": the rise bench must leave the pin low and the fall bench high before the ramp");
    }
    cell.capacitance.push_back(bench);
  }
  for (auto& input : cell.inputs) {
    int found = 0;
    for (auto& bench : cell.capacitance) found += bench.pin == input;
    if (found != 1) fail(where + ": input " + input + " needs exactly one [[capacitance]] bench");
  }

  // constraints and pulse widths
  if (table.contains("constraint")) {
    auto list = table["constraint"].as_array();
    if (!list) fail(where + ": constraint must be an array of tables");
    int index = 0;
    for (auto& node : *list) {
      auto entry = node.as_table();
      auto at = where + " constraint " + std::to_string(++index);
      if (!entry) fail(at + " must be a table");
      cell.constraints.push_back(read_constraint(*entry, at, cell));
    }
  }
  if (table.contains("pulse")) {
    auto list = table["pulse"].as_array();
    if (!list) fail(where + ": pulse must be an array of tables");
    int index = 0;
    for (auto& node : *list) {
      auto entry = node.as_table();
      auto at = where + " pulse " + std::to_string(++index);
      if (!entry) fail(at + " must be a table");
      cell.pulses.push_back(read_pulse(*entry, at, cell));
    }
  }
  return cell;
}

std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell) {
  std::ifstream stream(netlist);
  if (!stream) fail("missing file " + netlist.string());
  std::string line;
  while (std::getline(stream, line)) {
    std::stringstream words(line);
    std::string card, name;
    words >> card >> name;
    if (lower(card) != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    std::string port;
    while (words >> port) ports.push_back(port);
    return ports;
  }
  fail("unknown cell " + cell + ": the kit's netlist " + netlist.string() + " has no such subcircuit");
}

double lef_area(const fs::path& lef, const std::string& cell) {
  std::ifstream stream(lef);
  if (!stream) fail("missing file " + lef.string());
  std::string line;
  bool inside = false;
  while (std::getline(stream, line)) {
    std::stringstream words(line);
    std::string first;
    words >> first;
    if (first == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cell;
    } else if (inside && first == "SIZE") {
      double width = 0, height = 0;
      std::string by;
      if (!(words >> width >> by >> height) || by != "BY" || width <= 0 || height <= 0)
        fail(lef.string() + ": garbled SIZE of " + cell);
      return width * height;
    }
  }
  fail(lef.string() + " has no MACRO " + cell + " with a SIZE");
}

namespace {

// Liberty Boolean syntax: ! and ' for not, * & and juxtaposition for and, + | for or, ^ for xor
class Expression {
 public:
  Expression(const std::string& text, const std::map<std::string, int>* levels, const std::vector<std::string>* names,
             std::string where)
      : text_(text), levels_(levels), names_(names), where_(std::move(where)) {}

  bool run() {
    bool value = disjunction();
    skip();
    if (at_ != text_.size()) error("unexpected '" + text_.substr(at_, 1) + "'");
    return value;
  }

 private:
  void skip() {
    while (at_ < text_.size() && text_[at_] == ' ') ++at_;
  }
  bool peek(char c) {
    skip();
    return at_ < text_.size() && text_[at_] == c;
  }
  [[noreturn]] void error(const std::string& message) {
    fail(where_ + ": garbled expression \"" + text_ + "\": " + message);
  }
  bool disjunction() {
    bool value = exclusive();
    while (peek('+') || peek('|')) {
      ++at_;
      value = exclusive() || value;
    }
    return value;
  }
  bool exclusive() {
    bool value = conjunction();
    while (peek('^')) {
      ++at_;
      value = conjunction() != value;
    }
    return value;
  }
  bool conjunction() {
    bool value = factor();
    while (true) {
      if (peek('*') || peek('&')) {
        ++at_;
        value = factor() && value;
      } else if (peek('!') || peek('(') || (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) ||
                                                                   text_[at_] == '_'))) {
        value = factor() && value;
      } else {
        return value;
      }
    }
  }
  bool factor() {
    bool value;
    if (peek('!')) {
      ++at_;
      value = !factor();
    } else if (peek('(')) {
      ++at_;
      value = disjunction();
      if (!peek(')')) error("missing )");
      ++at_;
    } else {
      skip();
      size_t start = at_;
      while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
      if (start == at_) error(at_ < text_.size() ? "unexpected '" + text_.substr(at_, 1) + "'" : "ends early");
      auto name = text_.substr(start, at_ - start);
      if (name == "0" || name == "1") {
        value = name == "1";
      } else if (levels_) {
        auto found = levels_->find(name);
        if (found == levels_->end()) error("no level for " + name);
        value = found->second != 0;
      } else {
        if (std::find(names_->begin(), names_->end(), name) == names_->end()) error(name + " is no pin or state");
        value = false;
      }
    }
    while (peek('\'')) {
      ++at_;
      value = !value;
    }
    return value;
  }

  std::string text_;
  const std::map<std::string, int>* levels_;
  const std::vector<std::string>* names_;
  std::string where_;
  size_t at_ = 0;
};

}  // namespace

bool evaluate(const std::string& expression, const std::map<std::string, int>& levels, const std::string& where) {
  return Expression(expression, &levels, nullptr, where).run();
}

void check_expression(const std::string& expression, const std::vector<std::string>& names, const std::string& where) {
  if (expression.empty()) fail(where + ": empty expression");
  Expression(expression, nullptr, &names, where).run();
}

}  // namespace overdrive::characterise
