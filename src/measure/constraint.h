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
  pulse,         // a pulse of set width: the output changes within the pushout and stays changed
};

Rule rule_named(const std::string& name, const std::string& where);
std::string rule_name(Rule rule);

// Rules whose passing runs have no output edge at all
bool stays(Rule rule);

// Setup-like rules place the constrained edge before the related one by the margin, hold-like ones after it
bool constrained_edge_leads(Rule rule);

enum class Expect { rise, fall, low, high };
Expect expect_named(const std::string& name, const std::string& where);

struct Watch {
  std::string node;
  Expect expect = Expect::rise;
};

// The edge a pushout delay is measured from, and what every watched output must do
struct RuleBench {
  Rule rule = Rule::flop_setup;
  std::string from_node;
  bool from_rising = true;
  std::vector<Watch> outputs;
};

struct Verdict {
  bool pass = false;
  std::vector<double> delays;  // one per watched output; NaN where it has none
  std::string reason;          // why it failed
};

struct RuleLimits {
  double pushout = 1.10;  // delay may grow to this multiple of the reference
};

// Delays of a run far on the passing side; a missing edge here is a broken bench and throws
std::vector<double> reference_delays(const Observations& run, const RuleBench& bench, const Levels& levels);

// A run whose outputs did not start where the bench put them throws, since the bench is broken rather than the
// cell. A missing output edge is a failing verdict for the rules that expect one.
Verdict judge(const Observations& run, const RuleBench& bench, const Levels& levels, const std::vector<double>& reference,
              const RuleLimits& limits);

// Liberty's constraint value from the least passing margin
double liberty_value(Rule rule, double margin);

}  // namespace overdrive::measure
