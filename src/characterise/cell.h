#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "measure/constraint.h"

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
  bool slowest = false;                // the recorded choice among side states with the same edges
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

// One way a bench's stored state is reached before its timed edges: the bench's own sequence; that sequence held
// until the nodes that float in the state have settled; the settled state and then a short pulse of one input that
// leaves the stored value where it was; or that input held at its other level until the state settles, then returned
struct History {
  std::string name;                 // such as "as written", "settled" or "settled, then SCE pulsed"
  Sequence sequence;                // a pulse is its last two steps
  std::optional<size_t> held_after; // the long hold follows this many steps
};

// One direction of a constrained pin: the sequence writes the state, then the constrained and related edges
// follow at a set margin, and the rule judges the watched outputs. Every history must pass at a margin.
struct ConstraintBench {
  Sequence sequence;
  std::vector<History> histories;  // the first is the sequence as written
  std::vector<measure::Watch> outputs;
  measure::Rule rule = measure::Rule::flop_setup;
};

struct ConstraintArc {
  std::string pin;
  std::string related_pin;
  std::string timing_type;  // setup_rising, hold_falling, recovery_rising, removal_rising and so on
  std::string when;
  bool related_rising = true;
  std::optional<ConstraintBench> rise, fall;  // the constrained pin rising or falling
  std::string name() const;                   // such as setup_rising D to CLK
  bool leads() const;                         // setup and recovery: the constrained edge comes first
  // A clock gate's related clock makes a whole pulse, because its rules judge GCLK until the clock falls
  bool related_pulses() const;
};

// A pulse of set width on one pin; the watched outputs follow the pulse edge 'from_rising'
struct PulseBench {
  Sequence sequence;
  std::vector<History> histories;
  std::vector<measure::Watch> outputs;
  bool from_rising = true;
};

struct PulseArc {
  std::string pin;
  std::optional<PulseBench> high, low;  // Liberty's rise_constraint and fall_constraint of min_pulse_width
};

struct PinInfo {
  std::string name;
  std::string direction;
  std::string function;
  std::string state_function;  // an output that reads an internal node as well as inputs
  bool clock = false;
  std::string nextstate_type;
  std::string clock_gate;  // clock, enable, test or out: Liberty's clock_gate_*_pin
  const std::string& logic() const { return function.empty() ? state_function : function; }
};

// One row of a statetable, in Liberty's letters: inputs L H or -, current state L H or -, next state L H or N
struct StateRow {
  std::vector<char> inputs;
  char current = '-';
  char next = 'N';
};

struct StateGroup {
  std::string kind;  // ff, latch or statetable
  std::vector<std::string> variables;  // IQ and IQN, or a statetable's one internal node
  std::map<std::string, std::string> attributes;  // clocked_on, next_state, clear, enable, data_in
  std::vector<std::string> table_inputs;  // statetable only
  std::vector<StateRow> rows;
  std::vector<std::string> row_text;
};

struct CellDescription {
  std::string name;
  std::string source;
  std::string clock_gating;  // clock_gating_integrated_cell, such as latch_posedge_precontrol
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<PinInfo> pins;
  StateGroup group;
  std::vector<Arc> arcs;
  std::vector<CapacitanceBench> capacitance;
  std::vector<ConstraintArc> constraints;
  std::vector<PulseArc> pulses;
  // farads: while one output's delay, transition and internal power are measured, every other output takes this
  // load; unset, every output takes the table's load
  std::optional<double> other_output_load;
  // outputs whose delay moves with the other output's load, whose tables are refined to the tighter tolerance
  std::set<std::string> moved_by_other_load;
  // farads: further loads of the other output under which those outputs' transitions are also run; each point's
  // transition is then the middle of the values that every such run and the run with the other output loaded alike
  // allow (transition_window)
  std::vector<double> transition_other_loads;

  const PinInfo& pin(const std::string& name) const;
};

CellDescription read_cell(const std::filesystem::path& path);

// Levels of every input once the sequence's start and steps are applied
std::map<std::string, int> levels_after(const Sequence& sequence);

// The .subckt port order of a cell in the kit's netlist
std::vector<std::string> subckt_ports(const std::filesystem::path& netlist, const std::string& cell);

// SIZE w BY h of the cell's MACRO in the kit's LEF, in square microns
double lef_area(const std::filesystem::path& lef, const std::string& cell);

// The statetable's next value of its internal node at these input levels, 0 or 1
int statetable_next(const StateGroup& group, const std::map<std::string, int>& levels, int current, const std::string& where);

// The value that the storing element would take with 'pin' at 0 and at 1, all else at 'levels', differs. A setup
// or hold of a pin that can't change it (SCD while SCE is low) has nothing to measure.
bool pin_matters(const CellDescription& cell, const std::map<std::string, int>& levels, const std::string& pin);

// Boolean expressions of Liberty's when and function, on named pin levels
bool evaluate(const std::string& expression, const std::map<std::string, int>& levels, const std::string& where);
void check_expression(const std::string& expression, const std::vector<std::string>& names, const std::string& where);

}  // namespace overdrive::characterise
