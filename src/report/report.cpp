#include "report/report.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include <sys/wait.h>

#include "characterise/corner.h"
#include "core/error.h"
#include "liberty/parser.h"
#include "spice/kit.h"

namespace fs = std::filesystem;

namespace overdrive::report {

namespace {

const std::vector<std::string> actions = {"keep", "shipped optimistic", "shipped pessimistic", "sign differs",
                                          "missing from ours", "missing from the kit"};

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream stream(path);
  if (!(stream << text)) fail("cannot write " + path.string());
}

std::string shown_error(const Finding& item) {
  if (item.quantity == Quantity::constraint) return format_number(item.error * 1e12, 4) + " ps";
  return format_number(item.error, 4) + " %";
}

std::string shown_value(const Finding& item, double value) {
  switch (item.quantity) {
    case Quantity::delay:
    case Quantity::slew:
    case Quantity::constraint: return format_number(value * 1e12, 5) + " ps";
    case Quantity::capacitance: return format_number(value * 1e15, 5) + " fF";
    case Quantity::energy: return format_number(value * 1e15, 5) + " fJ";
    case Quantity::leakage: return format_number(value * 1e12, 5) + " pW";
  }
  return "";
}

std::string shown_point(const Finding& item) {
  std::string text;
  if (item.index1) text += format_number(*item.index1 * 1e12, 4) + " ps";
  if (item.index2)
    text += ", " + (item.quantity == Quantity::constraint ? format_number(*item.index2 * 1e12, 4) + " ps"
                                                          : format_number(*item.index2 * 1e15, 4) + " fF");
  return text.empty() ? "-" : text;
}

std::string arc_of(const Finding& item) {
  std::string text = item.pin;
  if (!item.related_pin.empty())
    text = item.quantity == Quantity::constraint ? text + " against " + item.related_pin : item.related_pin + " to " + text;
  if (item.group != "pin" && item.group != "leakage_power" && item.group != "cell_leakage_power")
    text += " " + item.group;
  if (item.group == "cell_leakage_power") text = "cell mean";
  if (item.group == "leakage_power") text = "leakage_power";
  text += " " + item.table;
  if (!item.when.empty()) text += " when " + item.when;
  return text;
}

}  // namespace

std::string summary_text(const std::vector<Finding>& findings, const std::vector<std::string>& corners,
                         const std::vector<std::string>& absent, const std::string& run) {
  std::ostringstream text;
  text << "# Findings against the shipped tables\n\n"
       << "Written by overdrive-audit findings from " << run << ". Each finding compares one index point of a table "
       << "that the kit ships for our cells with our table interpolated there. Our plain netlists have no wiring, "
       << "so ours are expected to be faster, and the bands are lopsided (grids/findings.toml). The full list is "
       << "build/findings/findings.csv.\n\n";
  if (!absent.empty()) {
    text << "Not compared, because they have no libraries yet:";
    for (auto& corner : absent) text << " " << corner;
    text << ".\n\n";
  }
  text << "| Corner | Cells compared |\n|---|---|\n";
  for (auto& corner : corners) {
    std::set<std::string> cells;
    for (auto& item : findings)
      if (item.corner == corner) cells.insert(item.cell);
    text << "| " << corner << " |";
    for (auto& cell : cells) text << " " << cell;
    text << " |\n";
  }
  text << "\n";

  // actions
  text << "## Actions\n\n| Action |";
  for (auto& corner : corners) text << " " << corner << " |";
  text << "\n|---|";
  for (size_t k = 0; k < corners.size(); ++k) text << "---|";
  text << "\n";
  for (auto& action : actions) {
    text << "| " << action << " |";
    for (auto& corner : corners) {
      long count = std::count_if(findings.begin(), findings.end(),
                                 [&](const Finding& item) { return item.corner == corner && item.action == action; });
      text << " " << count << " |";
    }
    text << "\n";
  }

  // classes
  auto errors = class_errors(findings);
  text << "\n## Arc classes\n\nErrors are ours against shipped, in percent, and in picoseconds for constraints.\n\n"
       << "| Corner | Class | Points | Median error | 90th percentile of abs error | Optimistic | Pessimistic | Sign "
          "differs | Missing from ours | Missing from the kit |\n"
       << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& corner : corners)
    for (auto& arc_class : arc_classes()) {
      auto count = [&](const std::string& action) {
        return std::count_if(findings.begin(), findings.end(), [&](const Finding& item) {
          return item.corner == corner && item.arc_class == arc_class && item.action == action;
        });
      };
      auto found = errors.find({corner, arc_class});
      long missing_ours = count("missing from ours"), missing_kit = count("missing from the kit");
      if (found == errors.end() && missing_ours == 0 && missing_kit == 0) continue;
      text << "| " << corner << " | " << arc_class << " | ";
      if (found != errors.end())
        text << found->second.errors.size() << " | " << format_number(found->second.median, 3) << " " << found->second.unit
             << " | " << format_number(found->second.p90, 3) << " " << found->second.unit;
      else
        text << "0 | - | -";
      text << " | " << count("shipped optimistic") << " | " << count("shipped pessimistic") << " | " << count("sign differs")
           << " | " << missing_ours << " | " << missing_kit << " |\n";
    }

  // worst, by class, because classes differ in unit
  text << "\n## Worst findings\n\nThe three largest errors of each arc class that are not kept, at each corner.\n\n"
       << "| Corner | Cell | Arc | Point | Shipped | Ours | Error | Action |\n|---|---|---|---|---|---|---|---|\n";
  for (auto& corner : corners)
    for (auto& arc_class : arc_classes()) {
      std::vector<const Finding*> flagged;
      for (auto& item : findings)
        if (item.corner == corner && item.arc_class == arc_class && item.shipped && item.measured && item.action != "keep")
          flagged.push_back(&item);
      std::stable_sort(flagged.begin(), flagged.end(),
                       [](const Finding* a, const Finding* b) { return std::abs(a->error) > std::abs(b->error); });
      if (flagged.size() > 3) flagged.resize(3);
      for (auto* item : flagged)
        text << "| " << corner << " | " << item->cell << " | " << arc_of(*item) << " | " << shown_point(*item) << " | "
             << shown_value(*item, *item->shipped) << " | " << shown_value(*item, *item->measured) << " | "
             << shown_error(*item) << " | " << item->action << " |\n";
    }
  return text.str();
}

bool histogram_files(const std::vector<Finding>& findings, const std::string& corner, const fs::path& data,
                     const fs::path& settings) {
  auto errors = class_errors(findings);
  std::ostringstream values, names;
  int classes = 0;
  for (auto& arc_class : arc_classes()) {
    auto found = errors.find({corner, arc_class});
    if (found == errors.end()) continue;
    auto& slot = found->second;
    if (classes > 0) values << "\n\n";
    for (double error : slot.errors) values << format_number(error, 6) << "\n";
    ++classes;
    // the axis spans twice the 90th percentile, and the points beyond it are counted in the panel
    double limit = std::max(2 * slot.p90, slot.unit == "ps" ? 5.0 : 2.0);
    long beyond = std::count_if(slot.errors.begin(), slot.errors.end(), [&](double error) { return std::abs(error) > limit; });
    double width = limit / 15;
    names << "label_" << classes << " = \"" << arc_class << "\"\n"
          << "unit_" << classes << " = \"" << slot.unit << "\"\n"
          << "width_" << classes << " = " << format_number(width, 4) << "\n"
          << "median_" << classes << " = " << format_number(slot.median, 6) << "\n"
          << "p90_" << classes << " = " << format_number(slot.p90, 6) << "\n"
          << "count_" << classes << " = " << slot.errors.size() << "\n"
          << "limit_" << classes << " = " << format_number(limit, 4) << "\n"
          << "beyond_" << classes << " = " << beyond << "\n";
  }
  if (classes == 0) return false;
  int columns = classes > 6 ? 4 : 3;
  int rows = (classes + columns - 1) / columns;
  write_file(data, values.str());
  write_file(settings, "# Generated by overdrive-audit findings for gnuplot/findings.gp\nclasses = " +
                           std::to_string(classes) + "\nrows = " + std::to_string(rows) + "\ncolumns = " +
                           std::to_string(columns) + "\ntitle = \"Ours against the shipped tables at " + corner +
                           "\"\n" + names.str());
  return true;
}

std::vector<Finding> run_findings(const FindingsOptions& options) {
  auto kit = spice::Kit::open(options.kit);
  auto corners = characterise::read_corners(options.root / "grids/corners.toml");
  auto bands = read_bands(options.root / "grids/findings.toml");
  auto script = options.root / "gnuplot/findings.gp";
  if (!fs::exists(script)) fail("missing file " + script.string());
  fs::create_directories(options.out);

  std::vector<Finding> findings;
  std::vector<std::string> compared, absent;
  for (auto& corner : corners.corners) {
    if (corner.kit_tables.empty()) continue;
    auto folder = options.libs / corner.name;
    if (!fs::is_directory(folder)) {
      absent.push_back(corner.name);
      continue;
    }
    auto kit_library = liberty::read(kit.liberty(corner.kit_tables));
    std::vector<fs::path> files;
    for (auto& entry : fs::directory_iterator(folder))
      if (entry.path().extension() == ".lib") files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    if (files.empty()) fail(folder.string() + " holds no library");
    for (auto& file : files) {
      auto library = liberty::read(file);
      for (auto* cell : library.all("cell")) {
        auto name = cell->names.at(0);
        auto* kit_cell = kit_library.find("cell", name);
        if (!kit_cell) fail(kit_library.source + " has no cell " + name + " to compare " + file.string() + " with");
        auto found = compare_cell(kit_library, *kit_cell, library, *cell, corner.name, bands);
        findings.insert(findings.end(), found.begin(), found.end());
      }
    }
    compared.push_back(corner.name);
    std::cout << "findings: " << corner.name << ": " << files.size() << " libraries compared\n";
  }
  if (compared.empty()) fail("no kit corner has libraries under " + options.libs.string());

  write_file(options.out / "findings.csv", findings_csv(findings));
  write_file(options.out / "findings.md", summary_text(findings, compared, absent, options.run));

  // histograms
  if (std::system("command -v gnuplot > /dev/null 2>&1") != 0) fail("gnuplot is not on the PATH");
  for (auto& corner : compared) {
    auto data = options.out / ("histograms_" + corner + ".dat");
    auto settings = options.out / ("histograms_" + corner + ".gp");
    auto png = options.out / ("findings_" + corner + ".png");
    if (!histogram_files(findings, corner, data, settings)) fail("no compared point at " + corner + " to draw");
    auto command = "gnuplot -e \"settings='" + settings.string() + "'; data='" + data.string() + "'; output='" +
                   png.string() + "'\" " + script.string() + " > " + (options.out / "gnuplot.log").string() + " 2>&1";
    int status = std::system(command.c_str());
    if (status != 0 || !fs::exists(png) || fs::file_size(png) == 0)
      fail("gnuplot did not draw " + png.string() + "; see " + (options.out / "gnuplot.log").string());
    std::cout << "findings: drew " << png.string() << "\n";
  }
  std::cout << "findings: " << findings.size() << " findings in " << (options.out / "findings.csv").string() << "\n";
  return findings;
}

}  // namespace overdrive::report
