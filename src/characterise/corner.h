#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace overdrive::characterise {

struct Corner {
  std::string name;
  std::string section;  // cornerMOSlv.lib section
  std::string process;
  double vdd = 0;
  double temperature = 0;
  std::string kit_tables;  // the kit's Liberty of the same corner, or empty
  double pin_slew = 0;     // seconds a pin takes between the slew thresholds when its capacitance is measured; 0: none stated
  // CELL/PIN whose capacitance keeps the slow ramp, because no stated slew passes both the buffer check and signoff's
  // charge over the whole swing there; each stands on signoff/pending
  std::vector<std::string> slow_ramp_pins;
  bool slow_ramp(const std::string& cell, const std::string& pin) const;
};

struct Corners {
  std::string header_liberty;  // the kit's typical Liberty, whose header serves corners the kit does not ship
  std::vector<Corner> corners;
  const Corner& find(const std::string& name) const;
  const std::string& header_of(const Corner& corner) const;  // the kit's Liberty of that corner where it has one
};

Corners read_corners(const std::filesystem::path& path);

struct Limits {
  long max_points = 0;       // accepted time points in one transient
  long probe_tries = 0;      // time unit guesses, each ten times the last
  double first_guess = 0;    // seconds
  long refine_rounds = 0;
  double refine_pct = 0;
  double refine_other_pct = 0;  // for a cell with an other-output load
  // transition against the other output's load: the class's bound, and the bound with every output alike
  double transition_class_pct = 0;
  double transition_class_seconds = 0;
  double alike_pct = 0;
  double alike_seconds = 0;
  // A window of that transition narrower than this is taken again from runs at the converged options
  double converge_window_seconds = 0;
  std::string converged_options;  // .option line of those runs' decks
  double refine_seconds = 0;
  double settle_units = 0;   // time units an output gets to settle after an edge
  double settle_rc = 0;      // load time constants on top of that
  double step_units = 0;     // maximum time step, as a share of the time unit
  double lead_in_units = 0;          // a point from a snapshot starts this long before its first timed edge
  double snapshot_window_units = 0;  // the snapshot's outputs must have settled over this last stretch
  double snapshot_settled = 0;       // volts
  double history_hold_units = 0;     // a settled history's hold
  double history_window = 0;         // share of that hold over which every node must have settled
  double history_settled = 0;        // volts
  double history_same = 0;           // volts; histories whose states lie this close repeat each other
  double cap_guess = 0;      // farads, to size the first ramp current
  double cap_slew_pct = 0;   // the pin's time between thresholds may differ from the stated slew by this much
  long cap_runs = 0;         // of one pin and edge, each at a current sized from the runs before
  double cap_slow_units = 0; // time units between the thresholds for a corner's slow_ramp_pins
  std::string options;       // .option line of every deck

  // constraints and pulse widths
  double pushout = 0;                // CLK-to-Q (or D-to-Q) may grow to this multiple of its reference
  double gate_width = 0;             // a gated clock pulse's width may differ from its reference by this share
  double band_pct = 0;               // worst error between grid points
  double band_seconds = 0;
  double resolution = 0;             // a search ends at this share of the band at its estimate
  long search_runs = 0;              // every run of one search
  double reach_units = 0;            // the cold bracket reaches this far past both ramps
  long probe_rounds = 0;             // of midpoints added where a probe misses
  long gate_rounds = 0;              // of index lines added where a gate point misses
  double constraint_step_units = 0;  // maximum time step of a constraint run

  // leakage
  double leakage_hold_units = 0;     // after the state is written, before the first window
  double leakage_window_units = 0;   // each of the two windows
  double leakage_settled_pct = 0;    // the two windows' mean currents agree this closely

  // timed paths
  double path_error_pct = 0;         // OpenSTA against ngspice, worst over every crossing
  double sdf_pct = 0;                // an SDF entry against the table it came from
};

Limits read_limits(const std::filesystem::path& path);

}  // namespace overdrive::characterise
