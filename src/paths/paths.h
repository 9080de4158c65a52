#pragma once

#include <filesystem>
#include <string>

#include "characterise/corner.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/table.h"
#include "paths/bench.h"
#include "paths/netlist.h"
#include "paths/sdf.h"
#include "paths/sta_report.h"

namespace overdrive::paths {

struct PathsOptions {
  std::string kit = "ihp-sg13g2";
  std::string corner;
  std::filesystem::path library;  // the corner's merged library
  std::filesystem::path bench;    // tests/cases/paths/bench.toml
  std::filesystem::path root;     // the project: decks/, grids/, sta/, yosys/
  std::filesystem::path build;    // cache, run folders, build/paths/CORNER and build/reports
  std::string run;                 // names the run in the report (such as the commit)
};

// The bench's design mapped with the library and timed by OpenSTA, with the SDF it wrote and read back
struct TimedDesign {
  std::filesystem::path folder;  // build/paths/CORNER
  characterise::Corner corner;
  PathBench bench;
  Netlist netlist;
  liberty::Group library;
  liberty::KitHeader units;
  std::vector<PathEnd> ends;
  std::vector<StaArrival> sta;  // each end, rise then fall
  Sdf sdf;
};

TimedDesign time_design(const PathsOptions& options);

// Maps the bench's design with the library, times it with OpenSTA, writes and reads back SDF, checks one IOPATH,
// and runs the same netlist in ngspice against OpenSTA's arrivals. Returns true when the gate and the IOPATH
// check pass; a step that cannot run is an error.
bool run_paths(const PathsOptions& options);

// A two-axis table of a timing group in seconds and farads, with its axes taken from the library's template where
// the group gives no index of its own. The first axis is 'first' (input_net_transition for a delay,
// constrained_pin_transition for a constraint) whichever order the template names them in.
liberty::Table timing_table(const liberty::Group& timing, const std::string& kind, const liberty::Group& library,
                            const liberty::KitHeader& units, const std::string& first = "input_net_transition",
                            const std::string& second = "total_output_net_capacitance");

// The release-order checks of every instance whose cell has non_seq_setup_rising or non_seq_hold_rising tables, as
// SDF SETUP and HOLD of the constrained pin against the related pin's rising edge, with the tables' values at the
// slews of the two pins' input ports (seconds). OpenSTA's write_sdf leaves these out, so we add them ourselves.
std::vector<Check> release_order_checks(const Netlist& netlist, const liberty::Group& library, const liberty::KitHeader& units,
                                        const PathBench& bench);

// Every release-order check must be annotated by OpenSTA with the SDF's value, and OpenSTA must list no
// non-sequential arc that stayed unannotated
void check_release_annotation(const std::vector<StaReleaseCheck>& annotated, const std::vector<Check>& checks, const Sdf& sdf,
                              const std::string& source);

// SDF entries against the library tables they were taken from, at the stated port slews and the net's load: the
// clock-to-output IOPATH of the driver of the bench's sdf_check port, rise and fall, its reset-to-output IOPATH,
// SETUP of a flop whose data pin a toggled port drives, data rising and falling, and every release-order check
struct SdfEntry {
  std::string what;
  double sdf = 0;    // seconds
  double table = 0;  // seconds
  double error_pct = 0;
};

struct SdfCheck {
  std::vector<SdfEntry> entries;
  size_t worst = 0;
};

SdfCheck check_sdf(const Sdf& sdf, const Netlist& netlist, const liberty::Group& library, const liberty::KitHeader& units,
                   const PathBench& bench);

}  // namespace overdrive::paths
