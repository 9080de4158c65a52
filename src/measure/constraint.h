#pragma once

#include <string>
#include <vector>

#include "measure/observation.h"
#include "measure/timing.h"

namespace overdrive::measure {

// How a constraint run is judged, on the end state it should reach
enum class Rule {
  flop_setup,    // setup and recovery: the clock edge captures the new level, CLK-to-Q within the pushout
  flop_hold,     // the clock edge captures the old level, within the pushout, and Q never turns back
  flop_removal,  // the clock edge is ignored: Q stays at its reset level
  latch_setup,   // D to the closing edge: Q ends at the new D, D-to-Q within the pushout
  latch_hold,    // Q stays at the held level
  pulse,         // a pulse of set width: the output changes within the pushout and stays changed, or pulses whole
  gate_enable,   // a clock gate lets the clock through: GCLK pulses within the pushout, at the reference width
  gate_disable,  // a clock gate blocks the clock: GCLK stays low until the clock falls
};

Rule rule_named(const std::string& name, const std::string& where);
std::string rule_name(Rule rule);

// Rules whose passing runs have no output edge at all
bool stays(Rule rule);

enum class Expect { rise, fall, low, high, pulse };
Expect expect_named(const std::string& name, const std::string& where);

struct Watch {
  std::string node;
  Expect expect = Expect::rise;
};

// The edge a pushout delay is measured from, and what every watched output must do. A clock gate's outputs
// are judged until the 'until' edge (the clock falling).
struct RuleBench {
  Rule rule = Rule::flop_setup;
  std::string from_node;
  bool from_rising = true;
  std::vector<Watch> outputs;
  std::string until_node;
  bool until_rising = false;
};

// A watched output far on the passing side: its delay from the bench's edge and, for a pulse, its width
struct Reference {
  double delay = 0;
  double width = 0;
};

struct Verdict {
  bool pass = false;
  std::vector<double> delays;  // one per watched output; NaN where it has none
  std::string reason;          // why it failed
};

struct RuleLimits {
  double pushout = 1.10;     // delay may grow to this multiple of the reference
  double gate_width = 0.10;  // a gated clock pulse's width may differ from the reference by this share
};

// Delays of a run far on the passing side; a missing edge here is a broken bench and throws
std::vector<Reference> reference_delays(const Observations& run, const RuleBench& bench, const Levels& levels);

// A run whose outputs did not start where the bench put them throws, since the bench is broken rather than the
// cell. A missing output edge is a failing verdict for the rules that expect one.
Verdict judge(const Observations& run, const RuleBench& bench, const Levels& levels, const std::vector<Reference>& reference,
              const RuleLimits& limits);

// Liberty's constraint value from the least passing margin
double liberty_value(Rule rule, double margin);

}  // namespace overdrive::measure
