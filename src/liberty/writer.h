#pragma once

#include <optional>
#include <string>
#include <vector>

#include <filesystem>

#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/table.h"

namespace overdrive::liberty {

// Tables hold seconds and farads; the writer converts to the library's units
struct TimingGroup {
  std::string related_pin;
  std::string timing_type;
  std::string timing_sense;
  std::string when;
  std::optional<Table> cell_rise, rise_transition, cell_fall, fall_transition;
  // constraints: index_1 the constrained pin's slew, index_2 the related pin's; min_pulse_width has index_1 only
  std::optional<Table> rise_constraint, fall_constraint;
};

// Energy per transition, joules. An output's group is indexed by input slew and load; an input's own group by
// its slew alone, with index2 {0}.
struct PowerGroup {
  std::string related_pin;
  std::string when;
  std::optional<Table> rise_power, fall_power;
};

struct LeakageState {
  std::string when;
  double power = 0;  // watts
};

struct PinModel {
  std::string name;
  std::string direction;
  std::string function;
  std::string state_function;
  bool clock = false;
  std::string nextstate_type;
  std::string clock_gate;  // clock, enable, test or out
  std::optional<double> rise_capacitance, fall_capacitance;  // farads
  std::optional<double> max_transition;                      // seconds
  std::optional<double> max_capacitance;                     // farads
  std::vector<TimingGroup> timing;
  std::vector<PowerGroup> power;
};

// An ff or latch group, or a statetable with its input names, its one internal node and its rows
struct StateModel {
  std::string kind;
  std::vector<std::string> variables;
  std::vector<std::pair<std::string, std::string>> attributes;
  std::vector<std::string> table_inputs;
  std::vector<std::string> rows;
};

struct CellModel {
  std::string name;
  double area = 0;
  std::string clock_gating;  // clock_gating_integrated_cell
  std::vector<PinModel> pins;
  StateModel state;
  std::vector<LeakageState> leakage;  // cell_leakage_power is their mean
};

struct OperatingPoint {
  std::string name;
  double process = 1;
  double voltage = 0;
  double temperature = 0;
};

struct LibraryModel {
  std::string name;
  std::vector<std::string> comments;
  OperatingPoint conditions;
  std::vector<CellModel> cells;
};

std::string write_library(const LibraryModel& library, const KitHeader& header);

// setup_, hold_, recovery_, removal_, non_seq_setup_ and non_seq_hold_ with _rising or _falling, and min_pulse_width
bool constraint_timing_type(const std::string& type);

// The constraint and min_pulse_width groups of one pin of a library we wrote, read back in seconds
std::vector<TimingGroup> constraint_groups(const Group& pin, double time_unit);

// Per-cell libraries of one corner under one header; their headers must agree
std::string merge_libraries(const std::vector<std::filesystem::path>& files, const std::string& name);
std::string write_group(const Group& group, int depth = 0);

}  // namespace overdrive::liberty
