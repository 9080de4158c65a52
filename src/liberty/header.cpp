#include "liberty/header.h"

#include <cstdlib>
#include <map>

#include "core/error.h"

namespace overdrive::liberty {

namespace {

double scale_of(const std::string& unit, const std::string& base, const std::string& where) {
  static const std::map<std::string, double> prefixes = {{"", 1.0}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12},
                                                         {"f", 1e-15}, {"k", 1e3}};
  if (unit.size() < base.size() || unit.compare(unit.size() - base.size(), base.size(), base) != 0)
    fail(where + ": unit " + unit + " is not a unit of " + base);
  auto prefix = unit.substr(0, unit.size() - base.size());
  auto found = prefixes.find(prefix);
  if (found == prefixes.end()) fail(where + ": unknown prefix in unit " + unit);
  return found->second;
}

}  // namespace

double parse_time_unit(const std::string& text, const std::string& where) {
  char* end = nullptr;
  double count = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || count <= 0) fail(where + ": time_unit " + text + " has no count");
  return count * scale_of(end, "s", where);
}

double parse_unit(const std::string& text, const std::string& base, const std::string& name, const std::string& where) {
  char* end = nullptr;
  double count = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || count <= 0) fail(where + ": " + name + " " + text + " has no count");
  std::string unit = end;
  for (auto& c : unit) c = static_cast<char>(std::tolower(c));
  return count * scale_of(unit, base, where);
}

double parse_load_unit(const std::vector<std::string>& values, const std::string& where) {
  if (values.size() != 2) fail(where + ": capacitive_load_unit needs a count and a unit");
  char* end = nullptr;
  double count = std::strtod(values[0].c_str(), &end);
  if (end == values[0].c_str() || *end != '\0' || count <= 0) fail(where + ": capacitive_load_unit has no count");
  std::string unit = values[1];
  for (auto& c : unit) c = static_cast<char>(std::tolower(c));
  return count * scale_of(unit, "f", where);
}

const Template& KitHeader::find(const std::string& name) const {
  for (auto& item : templates)
    if (item.name == name) return item;
  fail(source + ": no template named " + name);
}

const Template& KitHeader::power_template() const {
  for (auto& item : templates)
    if (item.kind == "power_lut_template" && item.variables.size() == 2 && item.variables[0] == "input_transition_time" &&
        item.variables[1] == "total_output_net_capacitance")
      return item;
  fail(source + ": no power_lut_template of input_transition_time and total_output_net_capacitance");
}

const Template& KitHeader::passive_power_template() const {
  for (auto& item : templates)
    if (item.kind == "power_lut_template" && item.variables.size() == 1 && item.variables[0] == "input_transition_time")
      return item;
  fail(source + ": no power_lut_template of input_transition_time alone");
}

const Template& KitHeader::delay_template() const {
  for (auto& item : templates)
    if (item.kind == "lu_table_template" && item.variables.size() == 2 && item.variables[0] == "input_net_transition" &&
        item.variables[1] == "total_output_net_capacitance")
      return item;
  fail(source + ": no lu_table_template of input_net_transition and total_output_net_capacitance");
}

const Template& KitHeader::constraint_template() const {
  for (auto& item : templates)
    if (item.kind == "lu_table_template" && item.variables.size() == 2 && item.variables[0] == "constrained_pin_transition" &&
        item.variables[1] == "related_pin_transition")
      return item;
  fail(source + ": no lu_table_template of constrained_pin_transition and related_pin_transition");
}

const Template& KitHeader::pulse_template() const {
  for (auto& item : templates)
    if (item.kind == "lu_table_template" && item.variables.size() == 1 && item.variables[0] == "constrained_pin_transition")
      return item;
  fail(source + ": no lu_table_template of constrained_pin_transition alone");
}

std::vector<double> KitHeader::constraint_slews(size_t axis) const {
  auto values = constraint_template().indices.at(axis);
  for (auto& value : values) value *= time_unit;
  return values;
}

std::vector<double> KitHeader::pulse_slews() const {
  auto values = pulse_template().indices.at(0);
  for (auto& value : values) value *= time_unit;
  return values;
}

std::vector<double> KitHeader::delay_slews() const {
  auto values = delay_template().indices.at(0);
  for (auto& value : values) value *= time_unit;
  return values;
}

std::vector<double> KitHeader::delay_loads() const {
  auto values = delay_template().indices.at(1);
  for (auto& value : values) value *= load_unit;
  return values;
}

KitHeader header_of(const Group& library) {
  if (library.kind != "library") fail(library.where() + ": top group is " + library.kind + ", not library");
  KitHeader header;
  header.source = library.source;
  header.library_name = library.names.empty() ? "" : library.names[0];
  header.time_unit_text = library.text("time_unit");
  header.time_unit = parse_time_unit(header.time_unit_text, library.where());
  auto load = library.attribute("capacitive_load_unit");
  if (!load) fail(library.where() + ": library has no capacitive_load_unit");
  header.load_unit = parse_load_unit(load->values, library.where());
  header.load_unit_text = load->values[0] + "," + load->values[1];
  header.voltage_unit_text = library.text("voltage_unit");
  header.current_unit_text = library.text("current_unit");
  header.leakage_power_unit_text = library.text("leakage_power_unit");
  header.pulling_resistance_unit_text = library.text("pulling_resistance_unit");
  header.leakage_power_unit = parse_unit(header.leakage_power_unit_text, "w", "leakage_power_unit", library.where());
  header.voltage_unit = parse_unit(header.voltage_unit_text, "v", "voltage_unit", library.where());

  auto& t = header.thresholds;
  t.input_rise = library.number("input_threshold_pct_rise");
  t.input_fall = library.number("input_threshold_pct_fall");
  t.output_rise = library.number("output_threshold_pct_rise");
  t.output_fall = library.number("output_threshold_pct_fall");
  t.slew_lower_rise = library.number("slew_lower_threshold_pct_rise");
  t.slew_lower_fall = library.number("slew_lower_threshold_pct_fall");
  t.slew_upper_rise = library.number("slew_upper_threshold_pct_rise");
  t.slew_upper_fall = library.number("slew_upper_threshold_pct_fall");
  for (double pct : {t.input_rise, t.input_fall, t.output_rise, t.output_fall, t.slew_lower_rise, t.slew_lower_fall,
                     t.slew_upper_rise, t.slew_upper_fall})
    if (!(pct > 0 && pct < 100)) fail(library.where() + ": a threshold lies outside 0 to 100 percent");
  if (!(t.slew_lower_rise < t.slew_upper_rise && t.slew_lower_fall < t.slew_upper_fall))
    fail(library.where() + ": slew lower thresholds must lie below the upper ones");
  header.slew_derate = library.number("slew_derate_from_library");
  if (!(header.slew_derate > 0 && header.slew_derate <= 1)) fail(library.where() + ": slew_derate_from_library out of range");
  header.nom_voltage = library.number("nom_voltage");
  header.nom_temperature = library.number("nom_temperature");

  for (auto& group : library.groups) {
    if (group.kind != "lu_table_template" && group.kind != "power_lut_template") continue;
    Template item;
    item.kind = group.kind;
    if (group.names.size() != 1) fail(group.where() + ": template without a name");
    item.name = group.names[0];
    for (int k = 1; k <= 3; ++k) {
      auto variable = group.attribute("variable_" + std::to_string(k));
      auto index = group.attribute("index_" + std::to_string(k));
      if (!variable) break;
      if (!index || index->values.size() != 1) fail(group.where() + ": template " + item.name + " lacks index_" + std::to_string(k));
      item.variables.push_back(variable->values.at(0));
      item.indices.push_back(numbers(index->values[0], group.where()));
    }
    if (item.variables.empty() && item.name != "scalar") fail(group.where() + ": template " + item.name + " has no variable");
    header.templates.push_back(item);
  }
  header.delay_template();
  return header;
}

KitHeader read_header(const std::filesystem::path& liberty) { return header_of(read(liberty)); }

}  // namespace overdrive::liberty
