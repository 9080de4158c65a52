#include "liberty/writer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "core/error.h"

namespace overdrive::liberty {

namespace {

std::string number(double value) {
  if (!std::isfinite(value)) fail("Liberty writer met a NaN or infinite value");
  char text[48];
  std::snprintf(text, sizeof text, "%.6g", value);
  std::string out = text;
  if (out == "-0") out = "0";
  return out;
}

std::string list(const std::vector<double>& values, double scale) {
  std::string out;
  for (auto value : values) out += (out.empty() ? "" : ", ") + number(value / scale);
  return out;
}

std::string format_pct(double value) { return number(value); }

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
    line(1, "slew_derate_from_library : " + number(header_.slew_derate) + ";");
    auto& c = library_.conditions;
    line(1, "nom_process : " + number(c.process) + ";");
    line(1, "nom_temperature : " + number(c.temperature) + ";");
    line(1, "nom_voltage : " + number(c.voltage) + ";");
    line(1, "voltage_map (VDD, " + number(c.voltage) + ");");
    line(1, "voltage_map (VSS, 0);");
    line(1, "operating_conditions (" + c.name + ") {");
    line(2, "process : " + number(c.process) + ";");
    line(2, "temperature : " + number(c.temperature) + ";");
    line(2, "voltage : " + number(c.voltage) + ";");
    line(1, "}");
    line(1, "default_operating_conditions : " + c.name + ";");
    for (auto& item : header_.templates) {
      if (item.kind != "lu_table_template" || item.variables.size() != 2 || !used_kit_.count(item.name)) continue;
      write_template(item.name, item.variables, item.indices[0], item.indices[1]);
    }
    for (auto& [shape, name] : own_) {
      auto& variables = header_.delay_template().variables;
      std::vector<double> first(shape.first), second(shape.second);
      for (size_t k = 0; k < first.size(); ++k) first[k] = static_cast<double>(k + 1);
      for (size_t k = 0; k < second.size(); ++k) second[k] = static_cast<double>(k + 1);
      write_template(name, variables, first, second);
    }
    for (auto& cell : library_.cells) write_cell(cell);
    line(0, "}");
    return out_.str();
  }

 private:
  void line(int depth, const std::string& text) { out_ << std::string(static_cast<size_t>(2 * depth), ' ') << text << "\n"; }

  void write_template(const std::string& name, const std::vector<std::string>& variables, const std::vector<double>& first,
                      const std::vector<double>& second) {
    line(1, "lu_table_template (" + name + ") {");
    line(2, "variable_1 : " + variables[0] + ";");
    line(2, "variable_2 : " + variables[1] + ";");
    line(2, "index_1 (\"" + list(first, 1) + "\");");
    line(2, "index_2 (\"" + list(second, 1) + "\");");
    line(1, "}");
  }

  bool matches_kit(const Table& table) const {
    auto& kit = header_.delay_template();
    if (table.index1.size() != kit.indices[0].size() || table.index2.size() != kit.indices[1].size()) return false;
    for (size_t k = 0; k < table.index1.size(); ++k)
      if (std::abs(table.index1[k] / header_.time_unit - kit.indices[0][k]) > 1e-9 * std::abs(kit.indices[0][k]) + 1e-15)
        return false;
    for (size_t k = 0; k < table.index2.size(); ++k)
      if (std::abs(table.index2[k] / header_.load_unit - kit.indices[1][k]) > 1e-9 * std::abs(kit.indices[1][k]) + 1e-15)
        return false;
    return true;
  }

  std::string template_of(const Table& table) {
    if (matches_kit(table)) {
      used_kit_.insert(header_.delay_template().name);
      return header_.delay_template().name;
    }
    auto shape = std::make_pair(table.index1.size(), table.index2.size());
    auto found = own_.find(shape);
    if (found != own_.end()) return found->second;
    auto name = "overdrive_delay_" + std::to_string(shape.first) + "x" + std::to_string(shape.second);
    own_[shape] = name;
    return name;
  }

  void collect_templates() {
    for (auto& cell : library_.cells)
      for (auto& pin : cell.pins)
        for (auto& group : pin.timing)
          for (auto* table : {&group.cell_rise, &group.rise_transition, &group.cell_fall, &group.fall_transition})
            if (*table) template_of(**table);
  }

  void write_table(int depth, const std::string& kind, const Table& table) {
    table.check();
    line(depth, kind + " (" + template_of(table) + ") {");
    line(depth + 1, "index_1 (\"" + list(table.index1, header_.time_unit) + "\");");
    line(depth + 1, "index_2 (\"" + list(table.index2, header_.load_unit) + "\");");
    line(depth + 1, "values ( \\");
    for (long i = 0; i < table.values.rows(); ++i) {
      std::vector<double> row;
      for (long j = 0; j < table.values.cols(); ++j) row.push_back(table.values(i, j));
      line(depth + 2, "\"" + list(row, header_.time_unit) + "\"" + (i + 1 < table.values.rows() ? ", \\" : " \\"));
    }
    line(depth + 1, ");");
    line(depth, "}");
  }

  void write_cell(const CellModel& cell) {
    line(1, "cell (" + cell.name + ") {");
    line(2, "area : " + number(cell.area) + ";");
    line(2, "pg_pin (VDD) {");
    line(3, "pg_type : primary_power;");
    line(3, "voltage_name : VDD;");
    line(2, "}");
    line(2, "pg_pin (VSS) {");
    line(3, "pg_type : primary_ground;");
    line(3, "voltage_name : VSS;");
    line(2, "}");
    auto& state = cell.state;
    std::string variables;
    for (auto& name : state.variables) variables += (variables.empty() ? "" : ",") + name;
    line(2, state.kind + " (" + variables + ") {");
    for (auto& [key, value] : state.attributes) line(3, key + " : \"" + value + "\";");
    line(2, "}");
    for (auto& pin : cell.pins) write_pin(pin);
    line(1, "}");
  }

  void write_pin(const PinModel& pin) {
    line(2, "pin (" + pin.name + ") {");
    line(3, "direction : " + pin.direction + ";");
    line(3, "related_power_pin : VDD;");
    line(3, "related_ground_pin : VSS;");
    if (pin.clock) line(3, "clock : true;");
    if (!pin.nextstate_type.empty()) line(3, "nextstate_type : " + pin.nextstate_type + ";");
    if (!pin.function.empty()) line(3, "function : \"" + pin.function + "\";");
    if (pin.rise_capacitance && pin.fall_capacitance) {
      double larger = std::max(*pin.rise_capacitance, *pin.fall_capacitance);
      line(3, "capacitance : " + number(larger / header_.load_unit) + ";");
      line(3, "rise_capacitance : " + number(*pin.rise_capacitance / header_.load_unit) + ";");
      line(3, "fall_capacitance : " + number(*pin.fall_capacitance / header_.load_unit) + ";");
    } else if (pin.direction == "input") {
      fail("input " + pin.name + " has no measured capacitance");
    }
    if (pin.max_transition) line(3, "max_transition : " + number(*pin.max_transition / header_.time_unit) + ";");
    if (pin.max_capacitance) line(3, "max_capacitance : " + number(*pin.max_capacitance / header_.load_unit) + ";");
    for (auto& group : pin.timing) {
      line(3, "timing () {");
      line(4, "related_pin : \"" + group.related_pin + "\";");
      line(4, "timing_type : " + group.timing_type + ";");
      line(4, "timing_sense : " + group.timing_sense + ";");
      if (!group.when.empty()) line(4, "when : \"" + group.when + "\";");
      if (group.cell_rise) write_table(4, "cell_rise", *group.cell_rise);
      if (group.rise_transition) write_table(4, "rise_transition", *group.rise_transition);
      if (group.cell_fall) write_table(4, "cell_fall", *group.cell_fall);
      if (group.fall_transition) write_table(4, "fall_transition", *group.fall_transition);
      line(3, "}");
    }
    line(2, "}");
  }

  const LibraryModel& library_;
  const KitHeader& header_;
  std::ostringstream out_;
  std::set<std::string> used_kit_;
  std::map<std::pair<size_t, size_t>, std::string> own_;
};

}  // namespace

std::string write_library(const LibraryModel& library, const KitHeader& header) { return Writer(library, header).text(); }

namespace {

std::string quote(const std::string& text, bool quoted) { return quoted ? "\"" + text + "\"" : text; }

}  // namespace

std::string write_group(const Group& group, int depth) {
  std::string pad(static_cast<size_t>(2 * depth), ' ');
  std::string names;
  for (auto& name : group.names) names += (names.empty() ? "" : ", ") + name;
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
