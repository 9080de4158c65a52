#include "liberty/writer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "core/error.h"

namespace overdrive::liberty {

namespace {

std::string liberty_number(double value) {
  if (!std::isfinite(value)) fail("Liberty writer met a NaN or infinite value");
  char text[48];
  std::snprintf(text, sizeof text, "%.6g", value);
  std::string out = text;
  if (out == "-0") out = "0";
  return out;
}

std::string list(const std::vector<double>& values, double scale) {
  std::string out;
  for (auto value : values) out += (out.empty() ? "" : ", ") + liberty_number(value / scale);
  return out;
}

std::string format_pct(double value) { return liberty_number(value); }

struct TemplateName {
  std::string name;
  size_t rows, columns;
};

class Writer {
 public:
  Writer(const LibraryModel& library, const KitHeader& header) : library_(library), header_(header) {}

  std::string text() {
    collect_templates();
    line(0, "library (" + library_.name + ") {");
    for (auto& comment : library_.comments) {
      if (comment.find("*/") != std::string::npos) fail("comment may not hold */");
      line(1, "/* " + comment + " */");
    }
    line(1, "delay_model : table_lookup;");
    line(1, "time_unit : \"" + header_.time_unit_text + "\";");
    line(1, "voltage_unit : \"" + header_.voltage_unit_text + "\";");
    line(1, "current_unit : \"" + header_.current_unit_text + "\";");
    line(1, "leakage_power_unit : \"" + header_.leakage_power_unit_text + "\";");
    line(1, "pulling_resistance_unit : \"" + header_.pulling_resistance_unit_text + "\";");
    line(1, "capacitive_load_unit (" + header_.load_unit_text + ");");
    auto& t = header_.thresholds;
    line(1, "input_threshold_pct_rise : " + format_pct(t.input_rise) + ";");
    line(1, "input_threshold_pct_fall : " + format_pct(t.input_fall) + ";");
    line(1, "output_threshold_pct_rise : " + format_pct(t.output_rise) + ";");
    line(1, "output_threshold_pct_fall : " + format_pct(t.output_fall) + ";");
    line(1, "slew_lower_threshold_pct_rise : " + format_pct(t.slew_lower_rise) + ";");
    line(1, "slew_lower_threshold_pct_fall : " + format_pct(t.slew_lower_fall) + ";");
    line(1, "slew_upper_threshold_pct_rise : " + format_pct(t.slew_upper_rise) + ";");
    line(1, "slew_upper_threshold_pct_fall : " + format_pct(t.slew_upper_fall) + ";");
    line(1, "slew_derate_from_library : " + liberty_number(header_.slew_derate) + ";");
    auto& c = library_.conditions;
    line(1, "nom_process : " + liberty_number(c.process) + ";");
    line(1, "nom_temperature : " + liberty_number(c.temperature) + ";");
    line(1, "nom_voltage : " + liberty_number(c.voltage) + ";");
    line(1, "voltage_map (VDD, " + liberty_number(c.voltage) + ");");
    line(1, "voltage_map (VSS, 0);");
    line(1, "operating_conditions (" + c.name + ") {");
    line(2, "process : " + liberty_number(c.process) + ";");
    line(2, "temperature : " + liberty_number(c.temperature) + ";");
    line(2, "voltage : " + liberty_number(c.voltage) + ";");
    line(1, "}");
    line(1, "default_operating_conditions : " + c.name + ";");
    for (auto& item : header_.templates) {
      if (!used_kit_.count(item.name)) continue;
      write_template(item.kind, item.name, item.variables, item.indices);
    }
    for (auto& [shape, name] : own_) {
      auto kind = static_cast<Kind>(std::get<0>(shape));
      auto& kit = kit_template(kind);
      std::vector<std::vector<double>> indices;
      for (size_t size : {std::get<1>(shape), std::get<2>(shape)}) {
        if (indices.size() == kit.variables.size()) break;
        std::vector<double> axis(size);
        for (size_t k = 0; k < size; ++k) axis[k] = static_cast<double>(k + 1);
        indices.push_back(axis);
      }
      write_template(kit.kind, name, kit.variables, indices);
    }
    for (auto& cell : library_.cells) write_cell(cell);
    line(0, "}");
    return out_.str();
  }

 private:
  void line(int depth, const std::string& text) { out_ << std::string(static_cast<size_t>(2 * depth), ' ') << text << "\n"; }

  void write_template(const std::string& kind, const std::string& name, const std::vector<std::string>& variables,
                      const std::vector<std::vector<double>>& indices) {
    if (indices.size() != variables.size()) fail("template " + name + " has " + std::to_string(variables.size()) +
                                                 " variables and " + std::to_string(indices.size()) + " indices");
    line(1, kind + " (" + name + ") {");
    for (size_t k = 0; k < variables.size(); ++k) line(2, "variable_" + std::to_string(k + 1) + " : " + variables[k] + ";");
    for (size_t k = 0; k < indices.size(); ++k) line(2, "index_" + std::to_string(k + 1) + " (\"" + list(indices[k], 1) + "\");");
    line(1, "}");
  }

  enum class Kind { delay, constraint, pulse, power, passive };

  static bool one_axis(Kind kind) { return kind == Kind::pulse || kind == Kind::passive; }

  static Kind kind_of(const TimingGroup& group, const std::optional<Table>* table) {
    if (table != &group.rise_constraint && table != &group.fall_constraint) return Kind::delay;
    return group.timing_type == "min_pulse_width" ? Kind::pulse : Kind::constraint;
  }

  const Template& kit_template(Kind kind) const {
    if (kind == Kind::delay) return header_.delay_template();
    if (kind == Kind::constraint) return header_.constraint_template();
    if (kind == Kind::power) return header_.power_template();
    if (kind == Kind::passive) return header_.passive_power_template();
    return header_.pulse_template();
  }

  // index_2 of a delay or power table is a load, of a constraint table a slew
  double second_scale(Kind kind) const {
    return kind == Kind::delay || kind == Kind::power ? header_.load_unit : header_.time_unit;
  }

  // Energy is in the load unit times the voltage unit squared, as the kit's own library has it
  double value_scale(Kind kind) const {
    if (kind == Kind::power || kind == Kind::passive) return header_.load_unit * header_.voltage_unit * header_.voltage_unit;
    return header_.time_unit;
  }

  bool matches_kit(const Table& table, Kind kind) const {
    auto& kit = kit_template(kind);
    auto same = [](const std::vector<double>& ours, double scale, const std::vector<double>& theirs) {
      if (ours.size() != theirs.size()) return false;
      for (size_t k = 0; k < ours.size(); ++k)
        if (std::abs(ours[k] / scale - theirs[k]) > 1e-9 * std::abs(theirs[k]) + 1e-15) return false;
      return true;
    };
    if (!same(table.index1, header_.time_unit, kit.indices[0])) return false;
    if (one_axis(kind)) return true;
    return same(table.index2, second_scale(kind), kit.indices[1]);
  }

  std::string template_of(const Table& table, Kind kind) {
    if (matches_kit(table, kind)) {
      used_kit_.insert(kit_template(kind).name);
      return kit_template(kind).name;
    }
    size_t columns = one_axis(kind) ? 1 : table.index2.size();
    auto key = std::make_tuple(static_cast<int>(kind), table.index1.size(), columns);
    auto found = own_.find(key);
    if (found != own_.end()) return found->second;
    static const char* prefixes[] = {"overdrive_delay_", "overdrive_constraint_", "overdrive_mpw_", "overdrive_power_",
                                     "overdrive_passive_power_"};
    auto name = prefixes[static_cast<int>(kind)] + std::to_string(table.index1.size());
    if (!one_axis(kind)) name += "x" + std::to_string(columns);
    own_[key] = name;
    return name;
  }

  void collect_templates() {
    for (auto& cell : library_.cells)
      for (auto& pin : cell.pins)
        for (auto& group : pin.timing)
          for (auto* table : {&group.cell_rise, &group.rise_transition, &group.cell_fall, &group.fall_transition,
                              &group.rise_constraint, &group.fall_constraint})
            if (*table) template_of(**table, kind_of(group, table));
    for (auto& cell : library_.cells)
      for (auto& pin : cell.pins)
        for (auto& group : pin.power)
          for (auto* table : {&group.rise_power, &group.fall_power})
            if (*table) template_of(**table, power_kind(pin));
  }

  static Kind power_kind(const PinModel& pin) { return pin.direction == "input" ? Kind::passive : Kind::power; }

  void write_table(int depth, const std::string& name, const Table& table, Kind kind) {
    table.check();
    if (one_axis(kind) && table.index2.size() != 1) fail("a one-axis table has one column");
    line(depth, name + " (" + template_of(table, kind) + ") {");
    line(depth + 1, "index_1 (\"" + list(table.index1, header_.time_unit) + "\");");
    if (!one_axis(kind)) line(depth + 1, "index_2 (\"" + list(table.index2, second_scale(kind)) + "\");");
    line(depth + 1, "values ( \\");
    if (one_axis(kind)) {
      std::vector<double> row;
      for (long i = 0; i < table.values.rows(); ++i) row.push_back(table.values(i, 0));
      line(depth + 2, "\"" + list(row, value_scale(kind)) + "\" \\");
    } else {
      for (long i = 0; i < table.values.rows(); ++i) {
        std::vector<double> row;
        for (long j = 0; j < table.values.cols(); ++j) row.push_back(table.values(i, j));
        line(depth + 2, "\"" + list(row, value_scale(kind)) + "\"" + (i + 1 < table.values.rows() ? ", \\" : " \\"));
      }
    }
    line(depth + 1, ");");
    line(depth, "}");
  }

  void write_cell(const CellModel& cell) {
    line(1, "cell (" + cell.name + ") {");
    line(2, "area : " + liberty_number(cell.area) + ";");
    if (!cell.clock_gating.empty()) line(2, "clock_gating_integrated_cell : \"" + cell.clock_gating + "\";");
    if (!cell.leakage.empty()) {
      double total = 0;
      for (auto& state : cell.leakage) total += state.power;
      line(2, "cell_leakage_power : " + liberty_number(total / static_cast<double>(cell.leakage.size()) / header_.leakage_power_unit) + ";");
      for (auto& state : cell.leakage) {
        line(2, "leakage_power () {");
        line(3, "when : \"" + state.when + "\";");
        line(3, "value : " + liberty_number(state.power / header_.leakage_power_unit) + ";");
        line(2, "}");
      }
    }
    line(2, "pg_pin (VDD) {");
    line(3, "pg_type : primary_power;");
    line(3, "voltage_name : VDD;");
    line(2, "}");
    line(2, "pg_pin (VSS) {");
    line(3, "pg_type : primary_ground;");
    line(3, "voltage_name : VSS;");
    line(2, "}");
    auto& state = cell.state;
    if (state.kind == "statetable") {
      std::string inputs;
      for (auto& name : state.table_inputs) inputs += (inputs.empty() ? "" : " ") + name;
      if (state.variables.size() != 1 || state.rows.empty()) fail("a statetable needs one internal node and its rows");
      line(2, "statetable (\"" + inputs + "\", \"" + state.variables[0] + "\") {");
      for (size_t k = 0; k < state.rows.size(); ++k) {
        auto text = (k == 0 ? "table : \"" : "         ") + state.rows[k];
        line(3, text + (k + 1 < state.rows.size() ? ", \\" : "\";"));
      }
      line(2, "}");
      line(2, "pin (" + state.variables[0] + ") {");
      line(3, "direction : internal;");
      line(3, "internal_node : \"" + state.variables[0] + "\";");
      line(2, "}");
    } else {
      std::string variables;
      for (auto& name : state.variables) variables += (variables.empty() ? "" : ",") + name;
      line(2, state.kind + " (" + variables + ") {");
      for (auto& [key, value] : state.attributes) line(3, key + " : \"" + value + "\";");
      line(2, "}");
    }
    for (auto& pin : cell.pins) write_pin(pin);
    line(1, "}");
  }

  void write_pin(const PinModel& pin) {
    line(2, "pin (" + pin.name + ") {");
    line(3, "direction : " + pin.direction + ";");
    line(3, "related_power_pin : VDD;");
    line(3, "related_ground_pin : VSS;");
    if (pin.clock) line(3, "clock : true;");
    if (!pin.clock_gate.empty()) line(3, "clock_gate_" + pin.clock_gate + "_pin : true;");
    if (!pin.nextstate_type.empty()) line(3, "nextstate_type : " + pin.nextstate_type + ";");
    if (!pin.function.empty()) line(3, "function : \"" + pin.function + "\";");
    if (!pin.state_function.empty()) line(3, "state_function : \"" + pin.state_function + "\";");
    if (pin.rise_capacitance && pin.fall_capacitance) {
      double larger = std::max(*pin.rise_capacitance, *pin.fall_capacitance);
      line(3, "capacitance : " + liberty_number(larger / header_.load_unit) + ";");
      line(3, "rise_capacitance : " + liberty_number(*pin.rise_capacitance / header_.load_unit) + ";");
      line(3, "fall_capacitance : " + liberty_number(*pin.fall_capacitance / header_.load_unit) + ";");
    } else if (pin.direction == "input") {
      fail("input " + pin.name + " has no measured capacitance");
    }
    if (pin.max_transition) line(3, "max_transition : " + liberty_number(*pin.max_transition / header_.time_unit) + ";");
    if (pin.max_capacitance) line(3, "max_capacitance : " + liberty_number(*pin.max_capacitance / header_.load_unit) + ";");
    for (auto& group : pin.timing) {
      line(3, "timing () {");
      line(4, "related_pin : \"" + group.related_pin + "\";");
      line(4, "timing_type : " + group.timing_type + ";");
      if (!group.timing_sense.empty()) line(4, "timing_sense : " + group.timing_sense + ";");
      if (!group.when.empty()) line(4, "when : \"" + group.when + "\";");
      if (group.cell_rise) write_table(4, "cell_rise", *group.cell_rise, Kind::delay);
      if (group.rise_transition) write_table(4, "rise_transition", *group.rise_transition, Kind::delay);
      if (group.cell_fall) write_table(4, "cell_fall", *group.cell_fall, Kind::delay);
      if (group.fall_transition) write_table(4, "fall_transition", *group.fall_transition, Kind::delay);
      auto kind = kind_of(group, &group.rise_constraint);
      if (group.rise_constraint) write_table(4, "rise_constraint", *group.rise_constraint, kind);
      if (group.fall_constraint) write_table(4, "fall_constraint", *group.fall_constraint, kind);
      line(3, "}");
    }
    for (auto& group : pin.power) {
      line(3, "internal_power () {");
      if (!group.related_pin.empty()) line(4, "related_pin : \"" + group.related_pin + "\";");
      if (!group.when.empty()) line(4, "when : \"" + group.when + "\";");
      if (group.rise_power) write_table(4, "rise_power", *group.rise_power, power_kind(pin));
      if (group.fall_power) write_table(4, "fall_power", *group.fall_power, power_kind(pin));
      line(3, "}");
    }
    line(2, "}");
  }

  const LibraryModel& library_;
  const KitHeader& header_;
  std::ostringstream out_;
  std::set<std::string> used_kit_;
  std::map<std::tuple<int, size_t, size_t>, std::string> own_;
};

}  // namespace

std::string write_library(const LibraryModel& library, const KitHeader& header) { return Writer(library, header).text(); }

bool constraint_timing_type(const std::string& type) {
  if (type == "min_pulse_width") return true;
  for (auto* kind : {"setup_", "hold_", "recovery_", "removal_", "non_seq_setup_", "non_seq_hold_"})
    for (auto* edge : {"rising", "falling"})
      if (type == std::string(kind) + edge) return true;
  return false;
}

std::vector<TimingGroup> constraint_groups(const Group& pin, double time_unit) {
  std::vector<TimingGroup> groups;
  for (auto* timing : pin.all("timing")) {
    auto type = timing->text("timing_type");
    bool pulse = type == "min_pulse_width";
    if (!constraint_timing_type(type)) continue;
    TimingGroup group;
    group.related_pin = timing->text("related_pin");
    group.timing_type = type;
    if (timing->attribute("when")) group.when = timing->text("when");
    for (auto* slot : {&group.rise_constraint, &group.fall_constraint}) {
      auto found = timing->all(slot == &group.rise_constraint ? "rise_constraint" : "fall_constraint");
      if (found.empty()) continue;
      auto& table = *found.front();
      auto values = table.attribute("values");
      if (!values || !table.attribute("index_1")) fail(table.where() + ": constraint table without index_1 or values");
      Table read;
      read.index1 = numbers(table.attribute("index_1")->values.at(0), table.where());
      read.index2 = pulse ? std::vector<double>{0.0} : numbers(table.attribute("index_2") ? table.attribute("index_2")->values.at(0) : "", table.where());
      for (auto& value : read.index1) value *= time_unit;
      if (!pulse)
        for (auto& value : read.index2) value *= time_unit;
      std::vector<std::vector<double>> rows;
      for (auto& row : values->values) rows.push_back(numbers(row, table.where()));
      size_t columns = pulse ? read.index1.size() : read.index2.size();
      if ((pulse && rows.size() != 1) || (!pulse && rows.size() != read.index1.size()))
        fail(table.where() + ": values do not match the index");
      read.values.resize(static_cast<long>(read.index1.size()), static_cast<long>(read.index2.size()));
      for (size_t r = 0; r < rows.size(); ++r) {
        if (rows[r].size() != columns) fail(table.where() + ": values do not match the index");
        for (size_t c = 0; c < columns; ++c) {
          if (pulse)
            read.values(static_cast<long>(c), 0) = rows[r][c] * time_unit;
          else
            read.values(static_cast<long>(r), static_cast<long>(c)) = rows[r][c] * time_unit;
        }
      }
      read.check();
      *slot = read;
    }
    groups.push_back(group);
  }
  return groups;
}

namespace {

// A quoted string that spans lines keeps Liberty's backslash before each line break
std::string quote(const std::string& text, bool quoted) {
  if (!quoted) return text;
  std::string out = "\"";
  for (char c : text) {
    if (c == '\n') out += '\\';
    out += c;
  }
  return out + "\"";
}

// A group name with a space, such as a statetable's input list, must stay quoted
std::string group_name(const std::string& name) {
  bool plain = !name.empty() && std::all_of(name.begin(), name.end(), [](unsigned char c) {
    return std::isalnum(c) || c == '_' || c == '.' || c == '-' || c == '+' || c == '!';
  });
  return plain ? name : quote(name, true);
}

}  // namespace

std::string write_group(const Group& group, int depth) {
  std::string pad(static_cast<size_t>(2 * depth), ' ');
  std::string names;
  for (auto& name : group.names) names += (names.empty() ? "" : ", ") + group_name(name);
  std::string out = pad + group.kind + " (" + names + ") {\n";
  for (auto& attribute : group.attributes) {
    out += pad + "  " + attribute.name;
    std::string values;
    for (size_t k = 0; k < attribute.values.size(); ++k) {
      bool quoted = k < attribute.quoted.size() && attribute.quoted[k];
      values += (values.empty() ? "" : (attribute.complex ? ", " : " ")) + quote(attribute.values[k], quoted);
    }
    out += attribute.complex ? " (" + values + ");\n" : " : " + values + ";\n";
  }
  for (auto& child : group.groups) out += write_group(child, depth + 1);
  return out + pad + "}\n";
}

std::string merge_libraries(const std::vector<std::filesystem::path>& files, const std::string& name) {
  if (files.empty()) fail("no library to merge");
  Group merged;
  std::map<std::string, std::string> templates;
  std::set<std::string> cells;
  for (size_t k = 0; k < files.size(); ++k) {
    auto library = read(files[k]);
    if (library.kind != "library") fail(files[k].string() + " holds no library group");
    std::vector<Group> kept;
    for (auto& group : library.groups) {
      if (group.kind == "lu_table_template" || group.kind == "power_lut_template") {
        auto text = write_group(group);
        auto found = templates.find(group.names.at(0));
        if (found != templates.end() && found->second != text)
          fail(files[k].string() + ": template " + group.names.at(0) + " differs from an earlier file's");
        if (found != templates.end()) continue;
        templates[group.names.at(0)] = text;
      } else if (group.kind == "cell") {
        if (!cells.insert(group.names.at(0)).second) fail("cell " + group.names.at(0) + " is in two of the files");
      } else if (k > 0) {
        continue;
      }
      kept.push_back(group);
    }
    if (k == 0) {
      merged = library;
      merged.names = {name};
      merged.groups.clear();
    } else {
      auto header = [](const Group& group) {
        std::string text;
        for (auto& attribute : group.attributes) text += attribute.name + ":" + (attribute.values.empty() ? "" : attribute.values[0]) + "\n";
        for (auto& child : group.groups)
          if (child.kind == "operating_conditions") text += write_group(child);
        return text;
      };
      if (header(library) != header(merged))
        fail(files[k].string() + ": its header differs from " + files[0].string() + "'s, so the two can't be merged");
    }
    for (auto& group : kept) merged.groups.push_back(group);
  }
  // keep the templates ahead of the cells
  std::stable_partition(merged.groups.begin(), merged.groups.end(), [](const Group& group) { return group.kind != "cell"; });
  return write_group(merged);
}

}  // namespace overdrive::liberty
