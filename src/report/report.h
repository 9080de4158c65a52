#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "report/findings.h"

namespace overdrive::report {

struct FindingsOptions {
  std::string kit = "ihp-sg13g2";
  std::filesystem::path libs;  // CORNER/CELL.lib below it
  std::filesystem::path out;   // findings.csv, findings.md and one histogram PNG per corner
  std::filesystem::path root;  // grids/ and gnuplot/
  std::string run;             // names the run in the summary
};

// Findings of every kit corner that has libraries under 'libs' against the kit's shipped tables of that corner,
// with their summary and histograms. Corners without libraries are named in the summary. Returns the findings.
std::vector<Finding> run_findings(const FindingsOptions& options);

// The summary: counts per action, arc class and corner, medians, and the worst findings
std::string summary_text(const std::vector<Finding>& findings, const std::vector<std::string>& corners,
                         const std::vector<std::string>& absent, const std::string& run);

// Data and settings for gnuplot/findings.gp, for one corner; false when the corner has no compared point
bool histogram_files(const std::vector<Finding>& findings, const std::string& corner, const std::filesystem::path& data,
                     const std::filesystem::path& settings);

}  // namespace overdrive::report
