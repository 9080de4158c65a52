#include "report/findings.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/toml_util.h"
#include "liberty/header.h"
#include "liberty/table.h"

namespace overdrive::report {

namespace {

const std::vector<std::pair<Quantity, std::string>> quantity_names = {
    {Quantity::delay, "delay"},           {Quantity::slew, "slew"},     {Quantity::constraint, "constraint"},
    {Quantity::capacitance, "capacitance"}, {Quantity::energy, "energy"}, {Quantity::leakage, "leakage"}};

// A conjunction of literals in one spelling: "(D * !Q)" and "!Q & D" read alike
std::string when_key(const std::string& text) {
  std::string cleaned;
  for (char c : text)
    if (c != '(' && c != ')' && c != ' ' && c != '"') cleaned += c == '*' ? '&' : c;
  std::set<std::string> literals;
  std::stringstream stream(cleaned);
  std::string literal;
  while (std::getline(stream, literal, '&'))
    if (!literal.empty()) literals.insert(literal);
  std::string key;
  for (auto& item : literals) key += (key.empty() ? "" : " & ") + item;
  return key;
}

std::string when_of(const liberty::Group& group) {
  return group.attribute("when") ? when_key(group.text("when")) : std::string();
}

// Liberty's default timing_type is combinational
std::string type_of(const liberty::Group& timing) {
  return timing.attribute("timing_type") ? timing.text("timing_type") : std::string("combinational");
}

std::string arc_class_of(const std::string& timing_type) {
  if (timing_type == "rising_edge" || timing_type == "falling_edge") return "clock to output";
  if (timing_type == "combinational") return "data to output";
  if (timing_type == "clear" || timing_type == "preset") return "reset and set to output";
  if (timing_type.find("setup") != std::string::npos) return "setup";
  if (timing_type.find("hold") != std::string::npos) return "hold";
  if (timing_type.find("recovery") != std::string::npos) return "recovery";
  if (timing_type.find("removal") != std::string::npos) return "removal";
  if (timing_type == "min_pulse_width") return "pulse width";
  return "other timing";
}

Quantity quantity_of_table(const std::string& kind) {
  if (kind == "cell_rise" || kind == "cell_fall") return Quantity::delay;
  if (kind == "rise_transition" || kind == "fall_transition") return Quantity::slew;
  if (kind == "rise_constraint" || kind == "fall_constraint") return Quantity::constraint;
  if (kind == "rise_power" || kind == "fall_power") return Quantity::energy;
  fail("internal: no quantity for table " + kind);
}

const std::vector<std::string> timing_tables = {"cell_rise",       "cell_fall",       "rise_transition",
                                                "fall_transition", "rise_constraint", "fall_constraint"};
const std::vector<std::string> power_tables = {"rise_power", "fall_power"};

double scale_of_variable(const std::string& variable, const Units& units, const std::string& where) {
  if (variable.find("transition") != std::string::npos) return units.time;
  if (variable == "total_output_net_capacitance") return units.capacitance;
  fail(where + ": unknown table variable " + variable);
}

double scale_of_quantity(Quantity quantity, const Units& units) {
  switch (quantity) {
    case Quantity::delay:
    case Quantity::slew:
    case Quantity::constraint: return units.time;
    case Quantity::capacitance: return units.capacitance;
    case Quantity::energy: return units.energy();
    case Quantity::leakage: return units.leakage;
  }
  return 0;
}

// Percent of the shipped value, or of the band's floor where the shipped value is smaller, so that a value near
// zero gives a finite error; seconds for a constraint
double error_of(Quantity quantity, double shipped, double measured, const Bands& bands) {
  if (quantity == Quantity::constraint) return measured - shipped;
  return 100 * (measured - shipped) / std::max(std::abs(shipped), bands.of(quantity).optimistic_floor);
}

// Our table reaches the kit's point, so nothing is extrapolated
bool covers(const AnyTable& table, std::optional<double> x1, std::optional<double> x2) {
  if (table.axes() >= 1 && !(*x1 >= table.axis1.front() * (1 - 1e-9) && *x1 <= table.axis1.back() * (1 + 1e-9))) return false;
  if (table.axes() == 2 && !(*x2 >= table.axis2.front() * (1 - 1e-9) && *x2 <= table.axis2.back() * (1 + 1e-9))) return false;
  return true;
}

struct Emitter {
  std::vector<Finding>& list;
  const std::string& corner;
  const std::string& cell;
  const Bands& bands;

  Finding base(const std::string& arc_class, const std::string& pin, const std::string& related, const std::string& group,
               const std::string& table, const std::string& when, Quantity quantity) const {
    Finding finding;
    finding.corner = corner;
    finding.cell = cell;
    finding.arc_class = arc_class;
    finding.pin = pin;
    finding.related_pin = related;
    finding.group = group;
    finding.table = table;
    finding.when = when;
    finding.quantity = quantity;
    return finding;
  }

  void value(Finding finding, std::optional<double> x1, std::optional<double> x2, double shipped, double measured) const {
    finding.index1 = x1;
    finding.index2 = x2;
    finding.shipped = shipped;
    finding.measured = measured;
    finding.error = error_of(finding.quantity, shipped, measured, bands);
    finding.action = suggest(finding.quantity, shipped, measured, bands);
    list.push_back(finding);
  }

  void missing_from_ours(Finding finding, std::optional<double> x1, std::optional<double> x2, double shipped) const {
    finding.index1 = x1;
    finding.index2 = x2;
    finding.shipped = shipped;
    finding.action = "missing from ours";
    list.push_back(finding);
  }

  void missing_from_kit(Finding finding) const {
    finding.action = "missing from the kit";
    list.push_back(finding);
  }

  // every index point of the kit's table against ours there
  void tables(const Finding& label, const liberty::Group& kit_table, const liberty::Group& kit_library,
              const Units& kit_units, const liberty::Group* our_table, const liberty::Group& our_library,
              const Units& our_units) const {
    auto shipped = read_table(kit_table, kit_library, kit_units, label.quantity);
    std::optional<AnyTable> ours;
    if (our_table) ours = read_table(*our_table, our_library, our_units, label.quantity);
    // a scalar holds one value everywhere, so it is compared at each point of the other table
    if (ours && ours->variables != shipped.variables) {
      if (shipped.axes() == 0) {
        for (long i = 0; i < ours->values.rows(); ++i)
          for (long j = 0; j < ours->values.cols(); ++j)
            value(label, ours->axes() >= 1 ? std::optional<double>(ours->axis1[static_cast<size_t>(i)]) : std::nullopt,
                  ours->axes() == 2 ? std::optional<double>(ours->axis2[static_cast<size_t>(j)]) : std::nullopt,
                  shipped.values(0, 0), ours->values(i, j));
        return;
      }
      if (ours->axes() != 0)
        fail(our_table->where() + ": " + label.table + " of " + cell + " has other axes than the kit's");
      for (long i = 0; i < shipped.values.rows(); ++i)
        for (long j = 0; j < shipped.values.cols(); ++j)
          value(label, shipped.axes() >= 1 ? std::optional<double>(shipped.axis1[static_cast<size_t>(i)]) : std::nullopt,
                shipped.axes() == 2 ? std::optional<double>(shipped.axis2[static_cast<size_t>(j)]) : std::nullopt,
                shipped.values(i, j), ours->values(0, 0));
      return;
    }
    for (long i = 0; i < shipped.values.rows(); ++i)
      for (long j = 0; j < shipped.values.cols(); ++j) {
        std::optional<double> x1, x2;
        if (shipped.axes() >= 1) x1 = shipped.axis1[static_cast<size_t>(i)];
        if (shipped.axes() == 2) x2 = shipped.axis2[static_cast<size_t>(j)];
        double kit_value = shipped.values(i, j);
        if (!ours || !covers(*ours, x1, x2)) {
          missing_from_ours(label, x1, x2, kit_value);
          continue;
        }
        value(label, x1, x2, kit_value, ours->at(x1.value_or(0), x2.value_or(0)));
      }
  }

  // A kit table of every state against the largest of several tables of ours, each of one state, at each kit point:
  // the limit that a tool which knows no state must meet
  void worst_tables(const Finding& label, const liberty::Group& kit_table, const liberty::Group& kit_library,
                    const Units& kit_units, const std::vector<const liberty::Group*>& our_tables,
                    const liberty::Group& our_library, const Units& our_units) const {
    auto shipped = read_table(kit_table, kit_library, kit_units, label.quantity);
    std::vector<AnyTable> ours;
    for (auto* table : our_tables) {
      ours.push_back(read_table(*table, our_library, our_units, label.quantity));
      if (ours.back().variables != shipped.variables)
        fail(table->where() + ": " + label.table + " of " + cell + " has other axes than the kit's");
    }
    for (long i = 0; i < shipped.values.rows(); ++i)
      for (long j = 0; j < shipped.values.cols(); ++j) {
        std::optional<double> x1, x2;
        if (shipped.axes() >= 1) x1 = shipped.axis1[static_cast<size_t>(i)];
        if (shipped.axes() == 2) x2 = shipped.axis2[static_cast<size_t>(j)];
        bool inside = std::all_of(ours.begin(), ours.end(), [&](const AnyTable& table) { return covers(table, x1, x2); });
        if (!inside) {
          missing_from_ours(label, x1, x2, shipped.values(i, j));
          continue;
        }
        double largest = ours.front().at(x1.value_or(0), x2.value_or(0));
        for (auto& table : ours) largest = std::max(largest, table.at(x1.value_or(0), x2.value_or(0)));
        value(label, x1, x2, shipped.values(i, j), largest);
      }
  }
};

// The one group of ours that answers a kit group: the same key, or the only one that differs in its `when` alone
// where one of the two has none
const liberty::Group* match(const std::vector<const liberty::Group*>& ours, const std::string& when,
                            const std::function<bool(const liberty::Group&)>& same, std::set<const liberty::Group*>& used) {
  const liberty::Group* loose = nullptr;
  int loose_count = 0;
  for (auto* group : ours) {
    if (!same(*group)) continue;
    if (when_of(*group) == when) return group;
    ++loose_count;
    loose = group;
  }
  // our table of every state answers each of the kit's tables of one state (ours is the slowest state's)
  if (loose_count == 1 && when_of(*loose).empty()) return loose;
  if (loose_count == 1 && when.empty() && !used.count(loose)) return loose;
  return nullptr;
}

// Several groups of ours, each of one state, that together answer a kit group of every state: a table split by its
// condition (SCE of the scan flops under D*!SCD and !D*SCD), where the kit ships one table
std::vector<const liberty::Group*> conditional_groups(const std::vector<const liberty::Group*>& ours,
                                                      const std::function<bool(const liberty::Group&)>& same) {
  std::vector<const liberty::Group*> found;
  for (auto* group : ours) {
    if (!same(*group)) continue;
    if (when_of(*group).empty()) return {};
    found.push_back(group);
  }
  if (found.size() < 2) return {};
  return found;
}

}  // namespace

std::string quantity_name(Quantity quantity) {
  for (auto& [item, name] : quantity_names)
    if (item == quantity) return name;
  return "?";
}

const Band& Bands::of(Quantity quantity) const {
  auto found = by_quantity.find(quantity);
  if (found == by_quantity.end()) fail("no action band for " + quantity_name(quantity));
  return found->second;
}

Bands read_bands(const std::filesystem::path& path) {
  auto table = read_toml(path);
  auto where = path.string();
  reject_unknown_keys(table, {"delay", "slew", "constraint", "capacitance", "energy", "leakage"}, where);
  Bands bands;
  for (auto& [quantity, name] : quantity_names) {
    auto& group = get_table(table, name, where);
    auto at = where + " [" + name + "]";
    Band band;
    if (quantity == Quantity::constraint) {
      reject_unknown_keys(group, {"optimistic_ps", "pessimistic_ps", "sign_ps"}, at);
      band.optimistic_floor = get_number(group, "optimistic_ps", at) * 1e-12;
      band.pessimistic_floor = get_number(group, "pessimistic_ps", at) * 1e-12;
      band.sign_floor = get_number(group, "sign_ps", at) * 1e-12;
    } else {
      std::string unit = quantity == Quantity::capacitance ? "ff" : quantity == Quantity::energy ? "fj"
                         : quantity == Quantity::leakage   ? "pw" : "ps";
      double scale = unit == "ff" ? 1e-15 : unit == "fj" ? 1e-15 : unit == "pw" ? 1e-12 : 1e-12;
      reject_unknown_keys(group, {"optimistic_pct", "pessimistic_pct", "floor_" + unit}, at);
      band.optimistic_pct = get_number(group, "optimistic_pct", at);
      band.pessimistic_pct = get_number(group, "pessimistic_pct", at);
      band.optimistic_floor = band.pessimistic_floor = get_number(group, "floor_" + unit, at) * scale;
    }
    if (band.optimistic_pct < 0 || band.pessimistic_pct < 0 || band.optimistic_floor < 0 || band.pessimistic_floor < 0 ||
        band.sign_floor < 0)
      fail(at + ": a band is negative");
    bands.by_quantity[quantity] = band;
  }
  return bands;
}

std::string suggest(Quantity quantity, double shipped, double measured, const Bands& bands) {
  if (!std::isfinite(shipped) || !std::isfinite(measured)) fail("a finding needs finite values");
  auto& band = bands.of(quantity);
  double difference = measured - shipped;
  if (quantity == Quantity::constraint) {
    if (shipped * measured < 0 && std::abs(shipped) > band.sign_floor && std::abs(measured) > band.sign_floor)
      return "sign differs";
    if (difference > band.optimistic_floor) return "shipped optimistic";
    if (-difference > band.pessimistic_floor) return "shipped pessimistic";
    return "keep";
  }
  if (difference > band.optimistic_pct / 100 * std::abs(shipped) && difference > band.optimistic_floor)
    return "shipped optimistic";
  if (-difference > band.pessimistic_pct / 100 * std::abs(shipped) && -difference > band.pessimistic_floor)
    return "shipped pessimistic";
  return "keep";
}

double AnyTable::at(double x1, double x2) const {
  liberty::Table table;
  table.index1 = axes() >= 1 ? axis1 : std::vector<double>{0};
  table.index2 = axes() == 2 ? axis2 : std::vector<double>{0};
  table.values = values;
  return table.at(axes() >= 1 ? x1 : 0, axes() == 2 ? x2 : 0);
}

Units units_of(const liberty::Group& library) {
  auto header = liberty::header_of(library);
  return {header.time_unit, header.load_unit, header.voltage_unit, header.leakage_power_unit};
}

AnyTable read_table(const liberty::Group& table, const liberty::Group& library, const Units& units, Quantity quantity) {
  auto where = table.where();
  AnyTable result;
  if (table.names.empty()) fail(where + ": table without a template name");
  std::vector<std::vector<double>> indices;
  std::vector<std::string> variables;
  if (table.names[0] != "scalar") {
    const liberty::Group* pattern = library.find("lu_table_template", table.names[0]);
    if (!pattern) pattern = library.find("power_lut_template", table.names[0]);
    if (!pattern) fail(where + ": no template " + table.names[0] + " in " + library.source);
    for (int k = 1; k <= 3; ++k) {
      auto name = "variable_" + std::to_string(k);
      if (!pattern->attribute(name)) break;
      variables.push_back(pattern->text(name));
      auto index = "index_" + std::to_string(k);
      auto* own = table.attribute(index);
      auto* shared = pattern->attribute(index);
      if (!own && !shared) fail(where + ": no " + index + " for " + table.kind);
      auto values = liberty::numbers((own ? own : shared)->values.at(0), where);
      double scale = scale_of_variable(variables.back(), units, where);
      for (auto& value : values) value *= scale;
      indices.push_back(values);
    }
    if (variables.size() > 2) fail(where + ": tables of more than two axes are not read");
  }
  auto* values = table.attribute("values");
  if (!values || values->values.empty()) fail(where + ": " + table.kind + " has no values");
  std::vector<std::vector<double>> rows;
  for (auto& row : values->values) rows.push_back(liberty::numbers(row, where));
  size_t count1 = indices.size() >= 1 ? indices[0].size() : 1;
  size_t count2 = indices.size() == 2 ? indices[1].size() : 1;

  // a one-axis table may be written as one row
  if (indices.size() == 1 && rows.size() == 1 && rows[0].size() == count1) {
    std::vector<std::vector<double>> column;
    for (double value : rows[0]) column.push_back({value});
    rows = column;
  }
  if (rows.size() != count1) fail(where + ": " + table.kind + " has " + std::to_string(rows.size()) + " rows, not " + std::to_string(count1));
  Eigen::MatrixXd matrix(static_cast<long>(count1), static_cast<long>(count2));
  double scale = scale_of_quantity(quantity, units);
  for (size_t i = 0; i < count1; ++i) {
    if (rows[i].size() != count2) fail(where + ": a row of " + table.kind + " has the wrong length");
    for (size_t j = 0; j < count2; ++j) matrix(static_cast<long>(i), static_cast<long>(j)) = rows[i][j] * scale;
  }
  if (!matrix.allFinite()) fail(where + ": " + table.kind + " holds a value that is not finite");

  // the transition first
  bool swapped = variables.size() == 2 && variables[0].find("transition") == std::string::npos &&
                 variables[1].find("transition") != std::string::npos;
  if (variables.size() == 2 && variables[0] == "constrained_pin_transition" && variables[1] == "related_pin_transition")
    swapped = false;
  if (variables.size() == 2 && variables[0] == "related_pin_transition" && variables[1] == "constrained_pin_transition")
    swapped = true;
  if (swapped) {
    std::swap(indices[0], indices[1]);
    std::swap(variables[0], variables[1]);
    matrix.transposeInPlace();
  }
  if (indices.size() >= 1) result.axis1 = indices[0];
  if (indices.size() == 2) result.axis2 = indices[1];
  for (auto* axis : {&result.axis1, &result.axis2})
    for (size_t k = 1; k < axis->size(); ++k)
      if (!((*axis)[k] > (*axis)[k - 1])) fail(where + ": an index of " + table.kind + " is not increasing");
  result.variables = variables;
  result.values = matrix;
  return result;
}

std::vector<Finding> compare_cell(const liberty::Group& kit_library, const liberty::Group& kit_cell,
                                  const liberty::Group& our_library, const liberty::Group& our_cell,
                                  const std::string& corner, const Bands& bands) {
  std::vector<Finding> findings;
  auto cell = our_cell.names.at(0);
  Emitter emit{findings, corner, cell, bands};
  auto kit_units = units_of(kit_library);
  auto our_units = units_of(our_library);
  std::set<const liberty::Group*> used;
  std::set<std::pair<const liberty::Group*, std::string>> answered;  // our group and table kind that a kit table met

  for (auto* kit_pin : kit_cell.all("pin")) {
    auto pin = kit_pin->names.at(0);
    auto* our_pin = our_cell.find("pin", pin);

    // pin capacitance
    for (auto* name : {"capacitance", "rise_capacitance", "fall_capacitance"}) {
      if (!kit_pin->attribute(name) || kit_pin->text("direction") == "output") continue;
      auto label = emit.base("pin capacitance", pin, "", "pin", name, "", Quantity::capacitance);
      double shipped = kit_pin->number(name) * kit_units.capacitance;
      if (our_pin && our_pin->attribute(name))
        emit.value(label, {}, {}, shipped, our_pin->number(name) * our_units.capacitance);
      else
        emit.missing_from_ours(label, {}, {}, shipped);
    }

    // timing groups
    std::vector<const liberty::Group*> our_timing = our_pin ? our_pin->all("timing") : std::vector<const liberty::Group*>{};
    for (auto* kit_timing : kit_pin->all("timing")) {
      auto related = kit_timing->text("related_pin");
      auto type = type_of(*kit_timing);
      auto when = when_of(*kit_timing);
      auto same = [&](const liberty::Group& group) { return group.text("related_pin") == related && type_of(group) == type; };
      auto* ours = match(our_timing, when, same, used);
      if (ours) used.insert(ours);
      std::vector<const liberty::Group*> split;
      if (!ours && when.empty()) split = conditional_groups(our_timing, same);
      for (auto* group : split) used.insert(group);
      for (auto& kind : timing_tables) {
        auto kit_tables = kit_timing->all(kind);
        if (kit_tables.empty()) continue;
        auto label = emit.base(arc_class_of(type), pin, related, type, kind, when, quantity_of_table(kind));
        std::vector<const liberty::Group*> split_tables;
        for (auto* group : split)
          if (!group->all(kind).empty()) {
            split_tables.push_back(group->all(kind).front());
            answered.insert({group, kind});
          }
        if (split_tables.size() >= 2) {
          emit.worst_tables(label, *kit_tables.front(), kit_library, kit_units, split_tables, our_library, our_units);
          continue;
        }
        const liberty::Group* our_table = split_tables.empty() ? nullptr : split_tables.front();
        if (ours && !ours->all(kind).empty()) our_table = ours->all(kind).front();
        if (ours) answered.insert({ours, kind});
        emit.tables(label, *kit_tables.front(), kit_library, kit_units, our_table, our_library, our_units);
      }
    }

    // internal power
    std::vector<const liberty::Group*> our_power = our_pin ? our_pin->all("internal_power") : std::vector<const liberty::Group*>{};
    for (auto* kit_power : kit_pin->all("internal_power")) {
      auto related = kit_power->attribute("related_pin") ? kit_power->text("related_pin") : std::string();
      auto when = when_of(*kit_power);
      auto* ours = match(our_power, when, [&](const liberty::Group& group) {
        return (group.attribute("related_pin") ? group.text("related_pin") : std::string()) == related;
      }, used);
      if (ours) used.insert(ours);
      for (auto& kind : power_tables) {
        auto kit_tables = kit_power->all(kind);
        if (kit_tables.empty()) continue;
        auto label = emit.base("internal power", pin, related, "internal_power", kind, when, Quantity::energy);
        const liberty::Group* our_table = nullptr;
        if (ours && !ours->all(kind).empty()) our_table = ours->all(kind).front();
        if (ours) answered.insert({ours, kind});
        emit.tables(label, *kit_tables.front(), kit_library, kit_units, our_table, our_library, our_units);
      }
    }
  }

  // leakage, state by state and the cell's mean
  auto our_leakage = our_cell.all("leakage_power");
  for (auto* kit_state : kit_cell.all("leakage_power")) {
    auto when = when_of(*kit_state);
    auto label = emit.base("leakage", "", "", "leakage_power", "value", when, Quantity::leakage);
    double shipped = kit_state->number("value") * kit_units.leakage;
    const liberty::Group* ours = nullptr;
    for (auto* state : our_leakage)
      if (when_of(*state) == when) ours = state;
    if (ours) {
      used.insert(ours);
      emit.value(label, {}, {}, shipped, ours->number("value") * our_units.leakage);
    } else {
      emit.missing_from_ours(label, {}, {}, shipped);
    }
  }
  if (kit_cell.attribute("cell_leakage_power")) {
    auto label = emit.base("leakage", "", "", "cell_leakage_power", "value", "", Quantity::leakage);
    double shipped = kit_cell.number("cell_leakage_power") * kit_units.leakage;
    if (our_cell.attribute("cell_leakage_power"))
      emit.value(label, {}, {}, shipped, our_cell.number("cell_leakage_power") * our_units.leakage);
    else
      emit.missing_from_ours(label, {}, {}, shipped);
  }

  // what we have and the kit lacks, a finding per table
  for (auto* our_pin : our_cell.all("pin")) {
    auto pin = our_pin->names.at(0);
    for (auto* timing : our_pin->all("timing")) {
      auto type = type_of(*timing);
      for (auto& kind : timing_tables)
        if (!timing->all(kind).empty() && !answered.count({timing, kind}))
          emit.missing_from_kit(emit.base(arc_class_of(type), pin, timing->text("related_pin"), type, kind, when_of(*timing),
                                          quantity_of_table(kind)));
    }
    for (auto* power : our_pin->all("internal_power")) {
      for (auto& kind : power_tables)
        if (!power->all(kind).empty() && !answered.count({power, kind}))
          emit.missing_from_kit(emit.base("internal power", pin,
                                          power->attribute("related_pin") ? power->text("related_pin") : std::string(),
                                          "internal_power", kind, when_of(*power), Quantity::energy));
    }
  }
  for (auto* state : our_leakage)
    if (!used.count(state))
      emit.missing_from_kit(emit.base("leakage", "", "", "leakage_power", "value", when_of(*state), Quantity::leakage));
  return findings;
}

std::string findings_csv(const std::vector<Finding>& findings) {
  std::ostringstream text;
  text << "corner,cell,arc_class,quantity,pin,related_pin,group,table,when,index_1,index_2,shipped,measured,error,error_unit,"
          "action\n";
  auto number = [](std::optional<double> value) { return value ? format_number(*value, 6) : std::string(); };
  for (auto& item : findings) {
    bool both = item.shipped && item.measured;
    text << item.corner << "," << item.cell << "," << item.arc_class << "," << quantity_name(item.quantity) << ","
         << item.pin << "," << item.related_pin << "," << item.group << "," << item.table << ",\"" << item.when << "\","
         << number(item.index1) << "," << number(item.index2) << "," << number(item.shipped) << ","
         << number(item.measured) << "," << (both ? format_number(item.error, 6) : std::string()) << ","
         << (both ? (item.quantity == Quantity::constraint ? "s" : "%") : "") << "," << item.action << "\n";
  }
  return text.str();
}

std::vector<std::string> arc_classes() {
  return {"clock to output", "data to output", "reset and set to output", "setup", "hold", "recovery", "removal",
          "pulse width", "pin capacitance", "internal power", "leakage"};
}

double median_of(std::vector<double> values) {
  if (values.empty()) fail("a median of no values");
  std::sort(values.begin(), values.end());
  size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

double percentile_of_magnitude(std::vector<double> values, double share) {
  if (values.empty()) fail("a percentile of no values");
  for (auto& value : values) value = std::abs(value);
  std::sort(values.begin(), values.end());
  double position = share * static_cast<double>(values.size() - 1);
  size_t lower = static_cast<size_t>(std::floor(position));
  size_t upper = std::min(lower + 1, values.size() - 1);
  return values[lower] + (position - static_cast<double>(lower)) * (values[upper] - values[lower]);
}

std::map<std::pair<std::string, std::string>, ClassErrors> class_errors(const std::vector<Finding>& findings) {
  std::map<std::pair<std::string, std::string>, ClassErrors> result;
  for (auto& item : findings) {
    if (!item.shipped || !item.measured || !std::isfinite(item.error)) continue;
    auto& slot = result[{item.corner, item.arc_class}];
    bool constraint = item.quantity == Quantity::constraint;
    slot.unit = constraint ? "ps" : "%";
    slot.errors.push_back(constraint ? item.error * 1e12 : item.error);
  }
  for (auto& [key, slot] : result) {
    slot.median = median_of(slot.errors);
    slot.p90 = percentile_of_magnitude(slot.errors, 0.9);
  }
  return result;
}

}  // namespace overdrive::report
