#include "paths/bench.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/toml_util.h"

namespace fs = std::filesystem;

namespace overdrive::paths {

namespace {

std::map<std::string, int> bench_levels(const toml::table& table, const std::string& key, const std::string& where) {
  std::map<std::string, int> levels;
  if (!table.contains(key)) return levels;
  auto& group = get_table(table, key, where);
  for (auto& [name, value] : group) {
    auto level = value.value<int64_t>();
    if (!level || (*level != 0 && *level != 1))
      fail(where + ": [" + key + "] " + std::string(name.str()) + " must be 0 or 1");
    levels[std::string(name.str())] = static_cast<int>(*level);
  }
  return levels;
}

double positive(const toml::table& table, const std::string& key, const std::string& where) {
  double value = get_number(table, key, where);
  if (!(value > 0) || !std::isfinite(value)) fail(where + ": " + key + " must be positive");
  return value;
}

std::string sdc_number(double value) {
  char text[48];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string ports_of(const std::string& name) { return "[get_ports {" + name + "}]"; }

}  // namespace

PathBench read_bench(const fs::path& path) {
  auto table = read_toml(path);
  auto where = path.string();
  reject_unknown_keys(table, {"design", "top", "clock", "clock_slew_ps", "input_slew_ps", "sta_period_ns", "cycles",
                              "settle_factor", "held", "reset", "toggle", "load_ff", "sdf_check"},
                      where);
  PathBench bench;
  bench.source = where;
  bench.design = get_string(table, "design", where);
  bench.top = get_string(table, "top", where);
  bench.clock = get_string(table, "clock", where);
  bench.clock_slew = positive(table, "clock_slew_ps", where) * 1e-12;
  bench.input_slew = positive(table, "input_slew_ps", where) * 1e-12;
  bench.sta_period = positive(table, "sta_period_ns", where) * 1e-9;
  bench.cycles = get_integer(table, "cycles", where);
  if (bench.cycles < 3) fail(where + ": cycles must be at least 3, because the first cycle is not compared");
  bench.settle_factor = positive(table, "settle_factor", where);
  if (bench.settle_factor < 2) fail(where + ": settle_factor must be at least 2, so that outputs settle before the next edge");
  bench.held = bench_levels(table, "held", where);
  bench.reset = bench_levels(table, "reset", where);
  bench.toggle = bench_levels(table, "toggle", where);
  if (bench.toggle.empty()) fail(where + ": [toggle] names no input, so no path would switch");
  auto& loads = get_table(table, "load_ff", where);
  for (auto& [name, value] : loads) {
    auto load = value.value<double>();
    if (!load || !(*load >= 0) || !std::isfinite(*load))
      fail(where + ": [load_ff] " + std::string(name.str()) + " must be a number of femtofarads, zero or more");
    bench.loads[std::string(name.str())] = *load * 1e-15;
  }
  bench.sdf_check = get_string(table, "sdf_check", where);
  return bench;
}

void check_bench(const PathBench& bench, const Netlist& netlist) {
  std::map<std::string, std::string> roles;
  auto claim = [&](const std::string& port, const std::string& role) {
    if (!roles.emplace(port, role).second)
      fail(bench.source + ": input " + port + " is both " + roles[port] + " and " + role);
  };
  claim(bench.clock, "the clock");
  for (auto& [port, level] : bench.held) claim(port, "held");
  for (auto& [port, level] : bench.reset) claim(port, "a reset");
  for (auto& [port, level] : bench.toggle) claim(port, "toggled");

  std::set<std::string> inputs, outputs;
  for (auto& port : netlist.ports) {
    if (port.direction == Direction::inout) fail(netlist.source + ": inout port " + port.name + " has no place in the bench");
    (port.direction == Direction::input ? inputs : outputs).insert(port.name);
  }
  for (auto& [port, role] : roles)
    if (!inputs.count(port)) fail(bench.source + ": " + port + " (" + role + ") is not an input of " + netlist.module);
  for (auto& port : inputs)
    if (!roles.count(port)) fail(bench.source + ": input " + port + " of " + netlist.module + " has no stimulus");
  for (auto& [port, load] : bench.loads)
    if (!outputs.count(port)) fail(bench.source + ": [load_ff] names " + port + ", which is not an output of " + netlist.module);
  for (auto& port : outputs)
    if (!bench.loads.count(port)) fail(bench.source + ": output " + port + " of " + netlist.module + " has no load in [load_ff]");
  if (!outputs.count(bench.sdf_check))
    fail(bench.source + ": sdf_check names " + bench.sdf_check + ", which is not an output of " + netlist.module);
}

const liberty::Group& library_cell(const liberty::Group& library, const std::string& cell) {
  auto* found = library.find("cell", cell);
  if (!found) fail("the library " + library.source + " has no cell " + cell);
  return *found;
}

const liberty::Group& library_pin(const liberty::Group& cell, const std::string& pin) {
  auto* found = cell.find("pin", pin);
  if (!found) fail(cell.where() + ": cell " + cell.names.at(0) + " has no pin " + pin);
  return *found;
}

double pin_load(const liberty::Group& pin, bool rising, double load_unit) {
  auto name = rising ? "rise_capacitance" : "fall_capacitance";
  if (pin.attribute(name)) return pin.number(name) * load_unit;
  if (pin.attribute("capacitance")) return pin.number("capacitance") * load_unit;
  fail(pin.where() + ": pin " + pin.names.at(0) + " has no capacitance");
}

std::map<std::string, Driver> drivers(const Netlist& netlist, const liberty::Group& library) {
  std::set<std::string> input_ports;
  for (auto& port : netlist.ports)
    if (port.direction == Direction::input) input_ports.insert(netlist.canonical(port.name));
  std::map<std::string, Driver> found;
  for (auto& instance : netlist.instances) {
    auto& cell = library_cell(library, instance.cell);
    for (auto& connection : instance.connections) {
      auto& pin = library_pin(cell, connection.pin);
      if (pin.text("direction") != "output" || connection.net.empty()) continue;
      if (connection.net == "1'b0" || connection.net == "1'b1")
        fail(netlist.source + ": output " + instance.name + "/" + connection.pin + " drives a constant");
      if (input_ports.count(connection.net))
        fail(netlist.source + ": output " + instance.name + "/" + connection.pin + " drives input port " + connection.net);
      auto [slot, added] = found.emplace(connection.net, Driver{instance.name, connection.pin});
      if (!added)
        fail(netlist.source + ": net " + connection.net + " has two drivers, " + slot->second.instance + "/" +
             slot->second.pin + " and " + instance.name + "/" + connection.pin);
    }
  }
  return found;
}

std::vector<PathEnd> path_ends(const Netlist& netlist, const liberty::Group& library) {
  auto driven = drivers(netlist, library);
  std::map<std::string, PathEnd> ends;

  // output ports first, so that a port names its net
  for (auto& port : netlist.ports) {
    if (port.direction != Direction::output) continue;
    auto net = netlist.canonical(port.name);
    if (driven.count(net) && !ends.count(net)) ends[net] = {net, port.name, true};
  }

  // then data pins, in the order of the netlist
  for (auto& instance : netlist.instances) {
    auto& cell = library_cell(library, instance.cell);
    for (auto& connection : instance.connections) {
      if (connection.net.empty() || !driven.count(connection.net) || ends.count(connection.net)) continue;
      auto& pin = library_pin(cell, connection.pin);
      bool data = false;
      for (auto* timing : pin.all("timing")) {
        auto type = timing->text("timing_type");
        if (type == "setup_rising" || type == "setup_falling") data = true;
      }
      if (data) ends[connection.net] = {connection.net, instance.name + "/" + connection.pin, false};
    }
  }

  std::vector<PathEnd> list;
  for (auto& [net, end] : ends) list.push_back(end);
  return list;
}

std::string sdc_text(const PathBench& bench, const Netlist& netlist, const liberty::KitHeader& units) {
  auto time = [&](double seconds) { return sdc_number(seconds / units.time_unit); };
  auto load = [&](double farads) { return sdc_number(farads / units.load_unit); };
  std::ostringstream text;
  text << "# Generated by overdrive-audit paths from " << bench.source << " for " << netlist.source << "\n";
  text << "create_clock -name " << bench.clock << " -period " << time(bench.sta_period) << " " << ports_of(bench.clock)
       << "\n";
  text << "set_propagated_clock [all_clocks]\n";
  for (auto& port : netlist.ports) {
    if (port.direction != Direction::input) continue;
    double slew = port.name == bench.clock ? bench.clock_slew : bench.input_slew;
    text << "set_input_transition " << time(slew) << " " << ports_of(port.name) << "\n";
  }
  for (auto& [port, level] : bench.held) text << "set_case_analysis " << level << " " << ports_of(port) << "\n";
  for (auto& port : netlist.ports) {
    if (port.direction != Direction::output) continue;
    text << "set_load " << load(bench.loads.at(port.name)) << " " << ports_of(port.name) << "\n";
    text << "set_output_delay 0 -clock " << bench.clock << " " << ports_of(port.name) << "\n";
  }
  return text.str();
}

}  // namespace overdrive::paths
