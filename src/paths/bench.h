#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/header.h"
#include "liberty/parser.h"
#include "paths/netlist.h"

namespace overdrive::paths {

// Stimulus and loads of the timed-path testbench; times in seconds, loads in farads
struct PathBench {
  std::string source;
  std::filesystem::path design;
  std::string top;
  std::string clock;
  double clock_slew = 0;  // library slew, as set_input_transition gives it
  double input_slew = 0;
  double sta_period = 0;
  long cycles = 0;
  double settle_factor = 0;             // ngspice's half period over the longest path delay
  std::map<std::string, int> held;      // input port and its level for the whole run
  std::map<std::string, int> reset;     // input port and its asserted level
  std::map<std::string, int> toggle;    // input port and its first level
  std::map<std::string, double> loads;  // output port and its load
  std::string sdf_check;                // output port whose driver's clock-to-output IOPATH is checked
};

PathBench read_bench(const std::filesystem::path& path);

// Every input port has one role and every output port a load; a name that the design lacks is an error
void check_bench(const PathBench& bench, const Netlist& netlist);

// A path end as OpenSTA names it, and the net it sits on
struct PathEnd {
  std::string net;
  std::string name;  // "q_open" for a port, "_14_/D" for a pin
  bool port = false;
};

// The cell output that drives a net
struct Driver {
  std::string instance;
  std::string pin;
};

// Nets driven by a cell output, with that output; two drivers on a net, or a driven input port, are errors
std::map<std::string, Driver> drivers(const Netlist& netlist, const liberty::Group& library);

// Every net that a cell output drives and that reaches an output port or a pin with setup timing, once, by the
// port where there is one and otherwise by its first such pin
std::vector<PathEnd> path_ends(const Netlist& netlist, const liberty::Group& library);

// The SDC of the bench in the library's units: the clock propagated from its port, the stated slews, the loads,
// case analysis on the held inputs, and no input delay, so that every path OpenSTA reports starts at a clock edge
std::string sdc_text(const PathBench& bench, const Netlist& netlist, const liberty::KitHeader& units);

// A library cell, and one pin of it; a missing one is an error
const liberty::Group& library_cell(const liberty::Group& library, const std::string& cell);
const liberty::Group& library_pin(const liberty::Group& cell, const std::string& pin);

// Pin capacitance that OpenSTA takes for a load on an edge: rise_ or fall_capacitance, else capacitance (farads)
double pin_load(const liberty::Group& pin, bool rising, double load_unit);

}  // namespace overdrive::paths
