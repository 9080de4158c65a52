#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace overdrive::characterise {

// One input change: pins and the levels they go to
struct Step {
  std::map<std::string, int> levels;
};

// A way to one timed output edge: a start state, edges that write a known state, and the timed edge last
struct Sequence {
  std::map<std::string, int> start;
  std::vector<Step> steps;
  std::map<std::string, bool> expect;  // output -> rises
  std::string timed_pin() const;
  bool timed_rising() const;
};

struct Arc {
  std::string related_pin;
  std::string timing_type;
  std::map<std::string, std::string> sense;  // output -> timing_sense
  std::string when;
  std::vector<Sequence> sequences;
};

struct CapacitanceBench {
  std::string pin;
  Sequence rise;  // the pin starts low; steps set the other pins
  Sequence fall;
};

struct PinInfo {
  std::string name;
  std::string direction;
  std::string function;
  bool clock = false;
  std::string nextstate_type;
};

struct StateGroup {
  std::string kind;  // ff or latch
  std::vector<std::string> variables;
  std::map<std::string, std::string> attributes;  // clocked_on, next_state, clear, enable, data_in
};

struct CellDescription {
  std::string name;
  std::string source;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<PinInfo> pins;
  StateGroup group;
  std::vector<Arc> arcs;
  std::vector<CapacitanceBench> capacitance;

  const PinInfo& pin(const std::string& name) const;
};

CellDescription read_cell(const std::filesystem::path& path);

// The .subckt port order of a cell in the kit's netlist
std::vector<std::string> subckt_ports(const std::filesystem::path& netlist, const std::string& cell);

// SIZE w BY h of the cell's MACRO in the kit's LEF, in square microns
double lef_area(const std::filesystem::path& lef, const std::string& cell);

// Boolean expressions of Liberty's when and function, on named pin levels
bool evaluate(const std::string& expression, const std::map<std::string, int>& levels, const std::string& where);
void check_expression(const std::string& expression, const std::vector<std::string>& names, const std::string& where);

}  // namespace overdrive::characterise
