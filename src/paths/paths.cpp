#include "paths/paths.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include <sys/wait.h>

#include "characterise/cell.h"
#include "characterise/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "measure/timing.h"
#include "paths/gate.h"
#include "paths/sta_report.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/simulator.h"

namespace fs = std::filesystem;

namespace overdrive::paths {

namespace {

std::string read_text(const fs::path& path) {
  std::ifstream stream(path);
  if (!stream) fail("missing file " + path.string());
  std::stringstream text;
  text << stream.rdbuf();
  return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
  std::ofstream stream(path);
  if (!(stream << text)) fail("cannot write " + path.string());
}

std::string shell_quoted(const std::string& text) {
  std::string result = "'";
  for (char c : text) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

// Runs a tool in 'folder' with its output in 'log'; returns its exit status, and fails on a signal
int run_tool(const std::string& tool, const std::string& arguments, const fs::path& folder, const std::string& log,
             const std::string& environment = "") {
  if (std::system(("command -v " + tool + " > /dev/null 2>&1").c_str()) != 0) fail(tool + " is not on the PATH");
  auto command = "cd " + shell_quoted(folder.string()) + " && " + environment + " " + tool + " " + arguments + " > " + log + " 2>&1";
  int status = std::system(command.c_str());
  if (status == -1) fail("cannot start " + tool);
  if (WIFSIGNALED(status)) fail(tool + " was killed by signal " + std::to_string(WTERMSIG(status)) + "; see " + (folder / log).string());
  return WEXITSTATUS(status);
}

// OpenSTA must exit cleanly, print no warning or error, and reach the script's last line
void check_sta_log(const fs::path& log, int status, const std::string& last_line) {
  auto text = read_text(log);
  std::istringstream lines(text);
  std::string line, complaints;
  bool finished = false;
  while (std::getline(lines, line)) {
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) complaints += "\n  " + line;
    if (line.rfind(last_line, 0) == 0) finished = true;
  }
  if (!complaints.empty()) fail("OpenSTA warned or failed in " + log.string() + ":" + complaints);
  if (status != 0) fail("OpenSTA exited with status " + std::to_string(status) + "; see " + log.string());
  if (!finished) fail("OpenSTA stopped before the end of its script; see " + log.string());
}

// ngspice folds node names to lower case, so a name must stay unique once folded
std::map<std::string, std::string> spice_nodes(const Netlist& netlist) {
  std::map<std::string, std::string> nodes, owners;
  for (auto& net : netlist.nets) {
    std::string node = "n_";
    for (char c : lower(net)) node += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    auto [slot, added] = owners.emplace(node, net);
    if (!added) fail("nets " + slot->second + " and " + net + " fold to one ngspice node " + node);
    nodes[net] = node;
  }
  nodes["1'b0"] = "VSS";
  nodes["1'b1"] = "VDD";
  return nodes;
}

// Share of a full ramp at which it crosses the input threshold
double threshold_share(const liberty::Thresholds& pct, bool rising) {
  return rising ? pct.input_rise / 100 : 1 - pct.input_fall / 100;
}

struct Edge {
  double time;  // input threshold crossing
  int level;    // after the edge
};

// PWL of straight ramps whose input threshold crossings fall at the given times
std::string ramps(int start, const std::vector<Edge>& edges, double slew, const liberty::KitHeader& header, double vdd) {
  std::string text = "pwl(0 " + spice::spice_number(start * vdd);
  int level = start;
  for (auto& edge : edges) {
    if (edge.level == level) fail("internal: a PWL edge that does not change the level");
    bool rising = edge.level > level;
    double ramp = measure::full_ramp(slew, header.thresholds, rising, header.slew_derate);
    double begin = edge.time - threshold_share(header.thresholds, rising) * ramp;
    text += " " + spice::spice_number(begin) + " " + spice::spice_number(level * vdd) + " " + spice::spice_number(begin + ramp) + " " +
            spice::spice_number(edge.level * vdd);
    level = edge.level;
  }
  return text + ")";
}

struct Timeline {
  double half = 0;          // half period
  double stop = 0;
  double window_start = 0;  // the first cycle is not compared
  double rising(long cycle) const { return 2 * half * static_cast<double>(cycle + 1); }
};

}  // namespace

liberty::Table timing_table(const liberty::Group& timing, const std::string& kind, const liberty::Group& library,
                            const liberty::KitHeader& units, const std::string& first, const std::string& second) {
  auto tables = timing.all(kind);
  if (tables.size() != 1) fail(timing.where() + ": expected one " + kind + ", found " + std::to_string(tables.size()));
  auto& table = *tables.front();
  auto& template_name = table.names.at(0);
  std::vector<std::string> variables;
  std::vector<std::vector<double>> indices;
  for (auto& item : units.templates)
    if (item.name == template_name) {
      variables = item.variables;
      indices = item.indices;
    }
  if (variables.size() != 2) fail(table.where() + ": template " + template_name + " of " + library.source + " is not of two axes");
  indices.resize(2);
  for (size_t axis = 0; axis < 2; ++axis) {
    auto name = "index_" + std::to_string(axis + 1);
    if (table.attribute(name)) indices[axis] = liberty::numbers(table.attribute(name)->values.at(0), table.where());
  }

  // seconds and farads, in the asked order
  bool swapped = variables[0] == second && variables[1] == first;
  if (!swapped && !(variables[0] == first && variables[1] == second))
    fail(table.where() + ": " + kind + " is not a table of " + first + " and " + second);
  auto scale = [&](const std::string& variable) {
    return variable == "total_output_net_capacitance" ? units.load_unit : units.time_unit;
  };
  auto* values = table.attribute("values");
  if (!values) fail(table.where() + ": " + kind + " has no values");
  liberty::Table result;
  result.index1 = indices[swapped ? 1 : 0];
  result.index2 = indices[swapped ? 0 : 1];
  for (auto& value : result.index1) value *= scale(first);
  for (auto& value : result.index2) value *= scale(second);
  result.values.resize(static_cast<long>(result.index1.size()), static_cast<long>(result.index2.size()));
  if (values->values.size() != indices[0].size()) fail(table.where() + ": " + kind + " has the wrong number of rows");
  for (size_t row = 0; row < values->values.size(); ++row) {
    auto numbers = liberty::numbers(values->values[row], table.where());
    if (numbers.size() != indices[1].size()) fail(table.where() + ": a row of " + kind + " has the wrong length");
    for (size_t column = 0; column < numbers.size(); ++column) {
      long i = static_cast<long>(swapped ? column : row), j = static_cast<long>(swapped ? row : column);
      result.values(i, j) = numbers[column] * units.time_unit;
    }
  }
  result.check();
  return result;
}

namespace {

std::string net_of(const Instance& instance, const std::string& pin) {
  for (auto& connection : instance.connections)
    if (connection.pin == pin) return connection.net;
  return "";
}

// The one timing group of a pin with this related pin and one of these types
const liberty::Group& arc_of(const liberty::Group& pin, const std::string& related, const std::set<std::string>& types,
                             const std::string& what) {
  const liberty::Group* found = nullptr;
  for (auto* timing : pin.all("timing")) {
    if (timing->text("related_pin") != related || !types.count(timing->text("timing_type"))) continue;
    if (found) fail(pin.where() + ": more than one " + what + " on pin " + pin.names.at(0));
    found = timing;
  }
  if (!found) fail(pin.where() + ": no " + what + " on pin " + pin.names.at(0));
  return *found;
}

double sdf_value(const Triple& triple, const std::string& what) {
  if (!triple.max) fail("the SDF gives no value for " + what);
  return *triple.max;
}

SdfEntry sdf_entry(const std::string& what, double sdf, double table) {
  return {what, sdf, table, 100 * std::abs(sdf - table) / std::abs(table)};
}

// The slew that the bench states for the input port on a net
double stated_slew(const Netlist& netlist, const PathBench& bench, const std::string& net, const std::string& what) {
  for (auto& port : netlist.ports)
    if (port.direction == Direction::input && !net.empty() && netlist.canonical(port.name) == net)
      return port.name == bench.clock ? bench.clock_slew : bench.input_slew;
  fail(what + " is not on an input port, so its slew is not a stated one");
}

std::string edged_port(const std::string& edge, const std::string& pin) { return edge + " " + pin; }

}  // namespace

std::vector<Check> release_order_checks(const Netlist& netlist, const liberty::Group& library, const liberty::KitHeader& units,
                                        const PathBench& bench) {
  std::vector<Check> checks;
  for (auto& instance : netlist.instances) {
    auto& cell = library_cell(library, instance.cell);
    for (auto* pin : cell.all("pin"))
      for (auto* timing : pin->all("timing")) {
        auto type = timing->text("timing_type");
        std::string kind = type == "non_seq_setup_rising" ? "SETUP" : type == "non_seq_hold_rising" ? "HOLD" : "";
        if (kind.empty()) continue;
        auto& constrained = pin->names.at(0);
        auto related = timing->text("related_pin");
        double constrained_slew = stated_slew(netlist, bench, net_of(instance, constrained), instance.name + "/" + constrained);
        double related_slew = stated_slew(netlist, bench, net_of(instance, related), instance.name + "/" + related);
        bool found = false;
        for (bool rising : {true, false}) {
          auto table_kind = rising ? "rise_constraint" : "fall_constraint";
          if (timing->all(table_kind).empty()) continue;
          auto table = timing_table(*timing, table_kind, library, units, "constrained_pin_transition", "related_pin_transition");
          double value = table.at(constrained_slew, related_slew);
          Check check;
          check.kind = kind;
          check.instance = instance.name;
          check.cell = instance.cell;
          check.data_edge = rising ? "posedge" : "negedge";
          check.data = constrained;
          check.reference_edge = "posedge";
          check.reference = related;
          check.values = {{value, std::nullopt, value}};
          checks.push_back(check);
          found = true;
        }
        if (!found) fail(timing->where() + ": " + type + " of " + instance.cell + " " + constrained + " has no constraint table");
      }
  }
  return checks;
}

void check_release_annotation(const std::vector<StaReleaseCheck>& annotated, const std::vector<Check>& checks, const Sdf& sdf,
                              const std::string& source) {
  for (auto& arc : annotated)
    if (!arc.annotated)
      fail(source + ": OpenSTA left the non-sequential " + arc.kind + " of " + arc.constrained + " against " + arc.related +
           " unannotated");
  for (auto& check : checks) {
    auto data = edged_port(check.data_edge, check.data);
    auto reference = edged_port(check.reference_edge, check.reference);
    auto what = check.kind + " " + check.instance + " (" + data + ") (" + reference + ")";
    std::vector<const StaReleaseCheck*> matches;
    for (auto& arc : annotated)
      if (arc.constrained == check.instance + "/" + check.data && arc.related == check.instance + "/" + check.reference &&
          arc.constrained_rising == (check.data_edge == "posedge") && arc.related_rising == (check.reference_edge == "posedge") &&
          arc.kind == lower(check.kind))
        matches.push_back(&arc);
    if (matches.size() != 1)
      fail(source + ": OpenSTA lists " + std::to_string(matches.size()) + " non-sequential arcs for the SDF's " + what);
    double value = sdf_value(sdf.check(check.kind, check.instance, data, reference).values.at(0), what);
    double taken = matches.front()->value;
    if (std::abs(taken - value) > 1e-5 * std::abs(value))
      fail(source + ": OpenSTA annotated " + format_number(taken * 1e12) + " ps on " + what + ", not the SDF's " +
           format_number(value * 1e12) + " ps");
  }
}

SdfCheck check_sdf(const Sdf& sdf, const Netlist& netlist, const liberty::Group& library, const liberty::KitHeader& units,
                   const PathBench& bench) {
  SdfCheck check;
  auto driven = drivers(netlist, library);
  auto clock_net = netlist.canonical(bench.clock);
  auto net = netlist.canonical(bench.sdf_check);
  auto found = driven.find(net);
  if (found == driven.end()) fail("no cell output drives " + bench.sdf_check + ", so its SDF entries cannot be checked");
  auto& instance = netlist.instance(found->second.instance);
  auto& cell = library_cell(library, instance.cell);
  auto& output_name = found->second.pin;
  auto& output = library_pin(cell, output_name);

  // the net's load on each edge: the port's own and every pin on the net but the driver
  std::map<bool, double> load;
  for (bool rising : {true, false}) {
    for (auto& port : netlist.ports)
      if (port.direction == Direction::output && netlist.canonical(port.name) == net) load[rising] += bench.loads.at(port.name);
    for (auto& other : netlist.instances)
      for (auto& connection : other.connections)
        if (connection.net == net && !(other.name == instance.name && connection.pin == output_name))
          load[rising] += pin_load(library_pin(library_cell(library, other.cell), connection.pin), rising, units.load_unit);
  }

  // clock to output; OpenSTA writes the clock arc without its edge
  std::string clock_pin;
  for (auto* timing : output.all("timing")) {
    auto type = timing->text("timing_type");
    if (type == "rising_edge" || type == "falling_edge") clock_pin = timing->text("related_pin");
  }
  if (clock_pin.empty()) fail(output.where() + ": " + instance.cell + " " + output_name + " has no clock arc");
  if (net_of(instance, clock_pin) != clock_net)
    fail(instance.name + "/" + clock_pin + " is not on the clock port " + bench.clock + ", so its slew is not the stated one");
  auto& clock_arc = arc_of(output, clock_pin, {"rising_edge", "falling_edge"}, "clock arc");
  auto& clocked = sdf.iopath(instance.name, clock_pin, output_name);
  if (clocked.values.empty()) fail("the SDF IOPATH of " + instance.name + " " + clock_pin + " has no values");
  auto name = "IOPATH " + instance.name + " " + clock_pin + " " + output_name;
  check.entries.push_back(sdf_entry(name + " rise", sdf_value(clocked.values.at(0), name + " rise"),
                                    timing_table(clock_arc, "cell_rise", library, units).at(bench.clock_slew, load[true])));
  check.entries.push_back(sdf_entry(name + " fall", sdf_value(clocked.values.at(clocked.values.size() > 1 ? 1 : 0), name + " fall"),
                                    timing_table(clock_arc, "cell_fall", library, units).at(bench.clock_slew, load[false])));

  // reset to the same output: OpenSTA writes reset and set arcs only when they are enabled
  std::string reset_pin;
  for (auto* timing : output.all("timing")) {
    auto type = timing->text("timing_type");
    if ((type == "clear" || type == "preset") && bench.reset.count(netlist.canonical(net_of(instance, timing->text("related_pin")))))
      reset_pin = timing->text("related_pin");
  }
  if (reset_pin.empty()) fail(instance.name + "/" + output_name + " has no reset arc from a reset port of the bench");
  auto& reset_arc = arc_of(output, reset_pin, {"clear", "preset"}, "reset arc");
  bool clear = reset_arc.text("timing_type") == "clear";
  auto& reset = sdf.iopath(instance.name, reset_pin, output_name);
  name = "IOPATH " + instance.name + " " + reset_pin + " " + output_name + (clear ? " fall" : " rise");
  size_t slot = clear ? 1 : 0;
  if (reset.values.size() <= slot) fail("the SDF " + name + " has no value");
  check.entries.push_back(sdf_entry(name, sdf_value(reset.values[slot], name),
                                    timing_table(reset_arc, clear ? "cell_fall" : "cell_rise", library, units)
                                        .at(bench.input_slew, load[!clear])));

  // setup of the first flop whose data pin a toggled port drives, clocked from the clock port
  auto setup_entries = [&]() {
    for (auto& other : netlist.instances) {
      auto& other_cell = library_cell(library, other.cell);
      for (auto& connection : other.connections) {
        if (!bench.toggle.count(connection.net)) continue;
        for (auto* timing : library_pin(other_cell, connection.pin).all("timing")) {
          if (timing->text("timing_type") != "setup_rising" || net_of(other, timing->text("related_pin")) != clock_net) continue;
          auto reference = "posedge " + timing->text("related_pin");
          for (bool rising : {true, false}) {
            auto data = std::string(rising ? "posedge " : "negedge ") + connection.pin;
            auto& entry = sdf.check("SETUP", other.name, data, reference);
            auto what = "SETUP " + other.name + " (" + data + ") (" + reference + ")";
            if (entry.values.empty()) fail("the SDF " + what + " has no value");
            auto table = timing_table(*timing, rising ? "rise_constraint" : "fall_constraint", library, units,
                                      "constrained_pin_transition", "related_pin_transition");
            check.entries.push_back(sdf_entry(what, sdf_value(entry.values[0], what), table.at(bench.input_slew, bench.clock_slew)));
          }
          return;
        }
      }
    }
    fail("no flop of " + netlist.module + " takes a toggled port on a data pin with setup against the clock port");
  };
  setup_entries();

  // release order of set and reset, from the tables at the port slews
  auto release = release_order_checks(netlist, library, units, bench);
  if (release.empty())
    fail("no cell of " + netlist.module + " has non_seq_setup_rising or non_seq_hold_rising tables, so no release-order " +
         "check can be compared");
  for (auto& expected : release) {
    auto data = edged_port(expected.data_edge, expected.data);
    auto reference = edged_port(expected.reference_edge, expected.reference);
    auto what = expected.kind + " " + expected.instance + " (" + data + ") (" + reference + ")";
    auto& entry = sdf.check(expected.kind, expected.instance, data, reference);
    if (entry.values.empty()) fail("the SDF " + what + " has no value");
    check.entries.push_back(sdf_entry(what, sdf_value(entry.values[0], what), *expected.values[0].max));
  }

  for (size_t k = 1; k < check.entries.size(); ++k)
    if (check.entries[k].error_pct > check.entries[check.worst].error_pct) check.worst = k;
  return check;
}

TimedDesign time_design(const PathsOptions& options) {
  auto corners = characterise::read_corners(options.root / "grids/corners.toml");
  auto corner = corners.find(options.corner);
  auto bench = read_bench(options.bench);
  if (!fs::exists(options.library)) fail("missing library " + options.library.string() + " (make libs writes it)");
  auto library = liberty::read(options.library);
  auto units = liberty::header_of(library);
  double vdd = library.number("nom_voltage");
  if (std::abs(vdd - corner.vdd) > 1e-9) fail(options.library.string() + " is for " + format_number(vdd) + " V, not " + corner.name);

  // OpenSTA would extrapolate a slew outside a table's index, and the gate would then judge the extrapolation, so
  // the stated slews must lie inside every delay table's slews
  double lowest = 0, highest = INFINITY;
  for (auto* cell : library.all("cell"))
    for (auto* pin : cell->all("pin"))
      for (auto* timing : pin->all("timing"))
        for (auto* kind : {"cell_rise", "cell_fall"})
          for (auto* table : timing->all(kind)) {
            auto* index = table->attribute("index_1");
            if (!index) continue;
            auto slews = liberty::numbers(index->values.at(0), table->where());
            lowest = std::max(lowest, slews.front() * units.time_unit);
            highest = std::min(highest, slews.back() * units.time_unit);
          }
  for (double slew : {bench.clock_slew, bench.input_slew})
    if (slew < lowest || slew > highest)
      fail(bench.source + ": the stated slew " + format_number(slew * 1e12) + " ps lies outside the delay tables of " +
           options.library.string() + " (" + format_number(lowest * 1e12) + " to " + format_number(highest * 1e12) + " ps)");

  // fresh working folder
  auto folder = options.build / "paths" / corner.name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::copy_file(options.library, folder / "library.lib");
  fs::copy_file(options.root / bench.design, folder / "design.v");

  // map
  int status = run_tool("yosys", "-q -s " + shell_quoted(fs::absolute(options.root / "yosys/map.ys").string()), folder, "yosys.log");
  if (status != 0) {
    // the cell types that stat counts, then the cells by name
    std::string unmapped;
    if (fs::exists(folder / "unmapped_types.txt")) {
      std::istringstream lines(read_text(folder / "unmapped_types.txt"));
      std::string line;
      while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string count, type;
        if (words >> count >> type && type.rfind("$", 0) == 0 && count.find_first_not_of("0123456789") == std::string::npos)
          unmapped += "\n  " + count + " x " + type;
      }
    }
    if (fs::exists(folder / "unmapped.txt")) {
      std::istringstream lines(read_text(folder / "unmapped.txt"));
      std::string line;
      std::set<std::string> cells;
      while (std::getline(lines, line))
        if (!line.empty()) cells.insert(line);
      for (auto& cell : cells) unmapped += "\n  " + cell;
    }
    if (!unmapped.empty())
      fail("Yosys could not map every cell of " + bench.design.string() + " with " + options.library.string() + "; left:" + unmapped);
    std::string said;
    std::istringstream lines(read_text(folder / "yosys.log"));
    std::string line;
    while (std::getline(lines, line))
      if (line.rfind("ERROR", 0) == 0) said += "\n  " + line;
    fail("Yosys failed on " + bench.design.string() + " with status " + std::to_string(status) + "; see " +
         (folder / "yosys.log").string() + said);
  }
  auto netlist = read_netlist(folder / "mapped.v", bench.top);
  check_bench(bench, netlist);
  std::cout << "paths: " << corner.name << ": Yosys mapped " << netlist.instances.size() << " cells\n";

  // time
  auto ends = path_ends(netlist, library);
  auto driven = drivers(netlist, library);
  std::string ends_text;
  for (auto& end : ends) {
    auto& driver = driven.at(end.net);
    ends_text += std::string(end.port ? "port " : "pin ") + end.name + " " + driver.instance + "/" + driver.pin + "\n";
  }
  write_text(folder / "ends.txt", ends_text);
  write_text(folder / "paths.sdc", sdc_text(bench, netlist, units));
  auto environment = "TOP=" + shell_quoted(bench.top);
  status = run_tool("sta", "-no_init -no_splash -exit " + shell_quoted(fs::absolute(options.root / "sta/timed_paths.tcl").string()),
                    folder, "sta.log", environment);
  check_sta_log(folder / "sta.log", status, "timed_paths:");

  // release-order checks that write_sdf left out
  auto sdf_path = folder / "paths.sdf";
  auto written = read_text(sdf_path);
  auto written_sdf = parse_sdf(written, sdf_path.string());
  auto release = release_order_checks(netlist, library, units, bench);
  std::vector<Check> missing;
  for (auto& check : release) {
    auto same = [&](const Check& item) {
      return item.kind == check.kind && item.instance == check.instance && item.data_edge == check.data_edge &&
             item.data == check.data && item.reference_edge == check.reference_edge && item.reference == check.reference;
    };
    if (std::none_of(written_sdf.checks.begin(), written_sdf.checks.end(), same)) missing.push_back(check);
  }
  if (!missing.empty()) {
    write_text(sdf_path, with_checks(written, sdf_path.string(), missing));
    std::cout << "paths: " << corner.name << ": added " << missing.size() << " release-order checks to paths.sdf\n";
  }
  auto precise = parse_arrivals(read_text(folder / "arrivals.txt"), (folder / "arrivals.txt").string(), ends.size(), units.time_unit);
  std::vector<StaArrival> sta;
  for (size_t index = 0; index < ends.size(); ++index) {
    for (bool rising : {true, false}) {
      auto report = folder / "reports" / (std::to_string(index) + (rising ? "_rise" : "_fall") + ".json");
      auto arrival = parse_sta_check(read_text(report), report.string(), ends[index].name, rising, bench.clock, bench.sta_period);
      auto& [time, slew] = precise.at({index, rising});
      take_precise(arrival, time, slew, report.string());
      sta.push_back(arrival);
    }
  }

  // SDF back in, and one IOPATH against the table
  status = run_tool("sta", "-no_init -no_splash -exit " + shell_quoted(fs::absolute(options.root / "sta/read_sdf.tcl").string()),
                    folder, "read_sdf.log", environment);
  check_sta_log(folder / "read_sdf.log", status, "read_sdf:");
  auto sdf = read_sdf(sdf_path);
  auto log = folder / "read_sdf.log";
  check_release_annotation(parse_release_checks(read_text(log), log.string()), release, sdf, log.string());
  return {folder, corner, bench, netlist, library, units, ends, sta, sdf};
}

bool run_paths(const PathsOptions& options) {
  auto kit = spice::Kit::open(options.kit);
  auto design = time_design(options);
  auto limits = characterise::read_limits(options.root / "grids/limits.toml");
  double limit_pct = limits.path_error_pct;
  double sdf_pct = limits.sdf_pct;
  auto deck_template = spice::DeckTemplate::read(options.root / "decks/paths.sp");
  auto& [folder, corner, bench, netlist, library, units, ends, sta, sdf] = design;
  double vdd = corner.vdd;
  auto nodes = spice_nodes(netlist);
  std::map<std::string, std::string> end_nodes;
  for (auto& end : ends) end_nodes[end.name] = nodes.at(end.net);
  auto sdf_checked = check_sdf(sdf, netlist, library, units, bench);

  // the same netlist at transistor level
  double longest = 0;
  for (auto& arrival : sta) longest = std::max(longest, arrival.delay());
  Timeline timeline;
  timeline.half = std::ceil(bench.settle_factor * longest / 1e-12) * 1e-12;
  timeline.window_start = timeline.rising(1) - timeline.half / 2;
  timeline.stop = timeline.rising(bench.cycles - 1) + 2 * timeline.half;
  if (2 * timeline.half > bench.sta_period)
    fail(bench.source + ": sta_period_ns is shorter than the " + format_number(2 * timeline.half * 1e9) +
         " ns that the paths need at " + corner.name);

  std::string sources;
  for (auto& port : netlist.ports) {
    if (port.direction != Direction::input) continue;
    auto& node = nodes.at(netlist.canonical(port.name));
    std::string value;
    if (port.name == bench.clock) {
      std::vector<Edge> edges;
      for (long cycle = 0; cycle < bench.cycles; ++cycle) {
        edges.push_back({timeline.rising(cycle), 1});
        edges.push_back({timeline.rising(cycle) + timeline.half, 0});
      }
      value = ramps(0, edges, bench.clock_slew, units, vdd);
    } else if (bench.held.count(port.name)) {
      value = spice::spice_number(bench.held.at(port.name) * vdd);
    } else if (bench.reset.count(port.name)) {
      int asserted = bench.reset.at(port.name);
      value = ramps(asserted, {{timeline.half, 1 - asserted}}, bench.input_slew, units, vdd);
    } else {
      int level = bench.toggle.at(port.name);
      std::vector<Edge> edges;
      for (long cycle = 0; cycle < bench.cycles; ++cycle) {
        edges.push_back({timeline.rising(cycle) - timeline.half / 2, level});
        level = 1 - level;
      }
      value = ramps(1 - bench.toggle.at(port.name), edges, bench.input_slew, units, vdd);
    }
    sources += "v_" + node.substr(2) + " " + node + " 0 " + value + "\n";
  }

  std::string instances;
  for (auto& instance : netlist.instances) {
    auto ports = characterise::subckt_ports(kit.cell_netlist, instance.cell);
    std::map<std::string, std::string> pins;
    for (auto& connection : instance.connections) pins[connection.pin] = connection.net;
    std::string line = "x" + lower(instance.name);
    for (auto& port : ports) {
      if (port == "VDD" || port == "VSS") {
        line += " " + port;
        continue;
      }
      auto pin = pins.find(port);
      if (pin == pins.end() || pin->second.empty()) {
        if (library_pin(library_cell(library, instance.cell), port).text("direction") != "output")
          fail(netlist.source + ": input " + instance.name + "/" + port + " is not connected");
        line += " open_" + lower(instance.name) + "_" + lower(port);
        continue;
      }
      line += " " + nodes.at(pin->second);
      pins.erase(pin);
    }
    if (!pins.empty()) fail(netlist.source + ": " + instance.cell + " has no port " + pins.begin()->first + " in " + kit.cell_netlist.string());
    for (char& c : line)
      if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == ' ')) c = '_';
    instances += line + " " + instance.cell + "\n";
  }

  std::string loads;
  for (auto& port : netlist.ports) {
    if (port.direction != Direction::output || bench.loads.at(port.name) == 0) continue;
    auto& node = nodes.at(netlist.canonical(port.name));
    loads += "c_" + node.substr(2) + " " + node + " 0 " + spice::spice_number(bench.loads.at(port.name)) + "\n";
  }

  auto deck = deck_template.fill({{"section", corner.section},
                                  {"temperature", spice::spice_number(corner.temperature)},
                                  {"options", limits.options},
                                  {"vdd", spice::spice_number(vdd)},
                                  {"sources", sources},
                                  {"instances", instances},
                                  {"loads", loads}});
  write_text(folder / "paths.sp", deck);

  measure::Levels levels{vdd, units.thresholds};
  spice::Point point;
  point.stop = timeline.stop;
  point.max_step = longest / 4;
  point.step = point.max_step / 10;
  point.observe.window_start = timeline.window_start;
  auto clock_node = nodes.at(netlist.canonical(bench.clock));
  point.observe.nodes.push_back(clock_node);
  std::set<std::string> watched;
  for (auto& [end, node] : end_nodes)
    if (watched.insert(node).second) point.observe.nodes.push_back(node);
  point.observe.levels = levels.all();

  spice::Simulator simulator(kit, options.build, 1, limits.max_points);
  spice::Outcome outcome;
  simulator.submit(deck, point, [&](const spice::Outcome& result) { outcome = result; });
  simulator.drain();
  if (!outcome.ok) fail("the ngspice run of the timed paths at " + corner.name + " failed: " + outcome.error);

  auto measured = measure_ends(outcome.observations, clock_node, sta, end_nodes, levels, units.slew_derate);
  auto verdict = judge(sta, measured, limit_pct);

  // report
  std::ostringstream report;
  auto ps = [](double seconds) { return format_number(seconds * 1e12, 5); };
  report << "# Timed paths at " << corner.name << "\n\n"
         << "Written by overdrive-audit paths from " << (options.run.empty() ? "an unnamed run" : options.run) << ".\n\n"
         << "OpenSTA against ngspice on " << bench.design.string() << " mapped with " << options.library.string() << ", "
         << netlist.instances.size() << " cells, clock slew " << ps(bench.clock_slew) << " ps, half period "
         << ps(timeline.half) << " ps, " << (outcome.cached ? "ngspice run from the cache" : "ngspice run afresh") << ".\n"
         << "Delays are from the launching clock edge at the clock port; slews are printed and not gated.\n\n"
         << "| End | Edge | Launch | Start | STA delay (ps) | ngspice delay (ps) | Error (%) | Crossings | STA slew (ps) | ngspice slew (ps) |\n"
         << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& row : verdict.rows)
    report << "| " << row.sta.end << " | " << (row.sta.rising ? "rise" : "fall") << " | "
           << (row.sta.launch_rising ? "rise" : "fall") << " | " << row.sta.startpoint << " | " << ps(row.sta.delay())
           << " | " << ps(row.spice_delay) << " | " << format_number(row.error_pct, 3) << " | " << row.crossings << " | "
           << ps(row.sta.slew) << " | " << ps(row.spice_slew) << " |\n";
  auto& worst = verdict.rows[verdict.worst];
  report << "\nWorst error " << format_number(worst.error_pct, 3) << " % at " << worst.sta.end << " "
         << (worst.sta.rising ? "rise" : "fall") << ", against a limit of " << format_number(limit_pct, 3) << " %: "
         << (verdict.passed() ? "pass" : "FAIL") << ".\n\n"
         << "SDF entries against the library tables at the stated slews and the net's load (limit "
         << format_number(sdf_pct, 3) << " %):\n\n"
         << "| Entry | SDF (ps) | Table (ps) | Error (%) |\n|---|---|---|---|\n";
  for (auto& entry : sdf_checked.entries)
    report << "| " << entry.what << " | " << ps(entry.sdf) << " | " << ps(entry.table) << " | "
           << format_number(entry.error_pct, 3) << " |\n";
  bool sdf_passed = sdf_checked.entries[sdf_checked.worst].error_pct <= sdf_pct;
  report << "\nWorst SDF entry " << sdf_checked.entries[sdf_checked.worst].what << ": " << (sdf_passed ? "pass" : "FAIL")
         << ".\n";
  fs::create_directories(options.build / "reports");
  write_text(options.build / "reports" / ("paths_" + corner.name + ".md"), report.str());
  std::cout << report.str();
  return verdict.passed() && sdf_passed;
}

}  // namespace overdrive::paths
