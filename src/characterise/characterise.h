#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/cell.h"
#include "characterise/corner.h"
#include "characterise/leakage.h"
#include "characterise/refine.h"
#include "characterise/stimulus.h"
#include "liberty/header.h"
#include "liberty/writer.h"
#include "measure/timing.h"
#include "spice/simulator.h"

namespace overdrive::characterise {

struct AuditOptions {
  std::string kit = "ihp-sg13g2";
  std::string corner;
  std::vector<std::string> cells;
  std::filesystem::path root;   // the project: cells/, decks/, grids/
  std::filesystem::path out;    // CORNER/CELL.lib go below it
  std::filesystem::path build;  // cache and run folders
  int jobs = 1;
  std::string command_line;
  // Only these constraint timing types (such as hold_rising, or hold_rising/rise for its rise_constraint alone) are
  // characterised afresh; the cell's other constraint and pulse-width tables are kept from the library of the same
  // corner and cell under keep_from, once a verdict pair at each of their index points agrees. Empty: all.
  std::vector<std::string> constraints;
  std::filesystem::path keep_from;
  // CI proves the library under keep_from again instead of refining: delay, transition and power tables are run at
  // its index, and the chosen constraint tables (every one where none is named) are searched at its index and gated
  // at its gate points, with no probes or rounds
  bool reprove = false;
  // Every constraint and pulse-width table is kept from keep_from, none searched afresh
  bool keep_constraints = false;
  // Every point runs its set-up sequence itself instead of starting from its deck's snapshot, to compare the two
  bool whole_sequence = false;
};

struct CellResult {
  std::string cell;
  std::filesystem::path library;
  std::vector<std::string> misses;
  std::string run_id;
  // tables left out, other than those a committed library already lacked: a gate miss, a kept or re-proved table
  // that no longer reproduces, a failed run or search
  long left_out = 0;
  // of those, the constraint tables, and the --constraints entries that name them, each once and sorted
  long constraint_tables_left_out = 0;
  std::vector<std::string> constraints_left_out;
};

// Reads and checks every input before the first run, so that a bad input ends with nothing written
struct AuditInputs {
  spice::Kit kit;
  Corner corner;
  liberty::KitHeader header;
  Limits limits;
  std::vector<CellDescription> cells;
  std::vector<std::vector<std::string>> ports;
  std::vector<double> areas;
  std::vector<liberty::Group> kept;  // per cell, the library whose other constraint groups are kept
  std::vector<std::vector<double>> table_loads;  // per cell, farads: the load index its delay tables start from
};

// The loads of a cell's delay and transition tables in the kit's Liberty of the corner, which may reach past the
// header's template (sg13g2_dfrbp_2 goes to 0.6 pF); the header's loads where the kit ships no such table
std::vector<double> kit_table_loads(const liberty::Group& kit_library, const std::string& cell,
                                    const liberty::KitHeader& header);
// The header of the kit's Liberty at the corner (the typical one where the kit ships none), which must name the
// corner's voltage and temperature
liberty::KitHeader corner_header(const spice::Kit& kit, const Corners& corners, const Corner& corner);
AuditInputs prepare(const AuditOptions& options);

std::vector<CellResult> audit(const AuditOptions& options);

// Of several side states, the one whose delay is largest; ties keep the first
size_t slowest(const std::vector<double>& delays);

// The side state whose energy makes an arc's power table: the one the description marks as slowest while it is
// within the refinement's tolerance of the slowest at the kit grid's middle point, so that a near tie does not flip
// the choice, and the slowest otherwise, because the slowest state can differ between corners
size_t power_side_state(const std::vector<double>& delays, size_t marked, const Tolerance& tolerance);

// One side state of an output edge at the middle of the grid
struct SideCandidate {
  size_t sequence = 0;
  bool measured = false;
  double delay = 0;
  std::string error;
};

// The sequence of the slowest candidate. One that failed to measure throws, so that its arc is left out and listed.
size_t slowest_side_state(const std::vector<SideCandidate>& candidates);

// Delay and transition of every expected output of one run, after checking it started and ended where expected
std::vector<double> sequence_quantities(const measure::Observations& run, const Sequence& sequence,
                                        const measure::Levels& levels, double slew_derate);

// Leakage power of one stored state from its two window runs. Throws where an output left its level or the current
// had not settled.
double state_leakage(const measure::Observations& first, const measure::Observations& second, const StoredState& state,
                     const DeckContext& context, const TimeAxis& axis);

// Internal energy of one delay run from its window start on: VDD's energy less the leakage over the window and the
// C VDD^2 of every output load the run charged, every output on `load`
double run_energy(const measure::Observations& run, const DeckContext& context, double window_start, double load,
                  double leakage_power);

}  // namespace overdrive::characterise
