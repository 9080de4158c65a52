#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/cell.h"
#include "characterise/corner.h"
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
};

struct CellResult {
  std::string cell;
  std::filesystem::path library;
  std::vector<std::string> misses;
  std::string run_id;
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
};
AuditInputs prepare(const AuditOptions& options);

std::vector<CellResult> audit(const AuditOptions& options);

// Of several side states, the one whose delay is largest; ties keep the first
size_t slowest(const std::vector<double>& delays);

// Delay and transition of every expected output of one run, after checking it started and ended where expected
std::vector<double> sequence_quantities(const measure::Observations& run, const Sequence& sequence,
                                        const measure::Levels& levels, double slew_derate);

// Rise or fall capacitance from one constant-current run
double capacitance_of(const measure::Observations& run, const std::string& node, bool rising, double current,
                      const measure::Levels& levels);

}  // namespace overdrive::characterise
