#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <thread>

#include <CLI/CLI.hpp>
#include <sched.h>

#include "characterise/characterise.h"
#include "core/error.h"
#include "core/toml_util.h"
#include "liberty/writer.h"
#include "paths/paths.h"
#include "report/report.h"

namespace fs = std::filesystem;
using namespace overdrive;

namespace {

struct SampleEntry {
  std::string corner;
  std::vector<std::string> cells;
  std::vector<std::string> constraints;  // empty: every constraint table
  bool reprove = false;
};

std::vector<SampleEntry> read_sample(const fs::path& path) {
  auto table = read_toml(path);
  auto where = path.string();
  reject_unknown_keys(table, {"fragment"}, where);
  auto list = table["fragment"].as_array();
  if (!list || list->empty()) fail(where + ": no [[fragment]]");
  std::vector<SampleEntry> entries;
  for (auto& node : *list) {
    auto entry = node.as_table();
    if (!entry) fail(where + ": [[fragment]] must be a table");
    reject_unknown_keys(*entry, {"corner", "cells", "constraints", "reprove"}, where + " fragment");
    SampleEntry sample{get_string(*entry, "corner", where), get_strings(*entry, "cells", where), {}};
    if (sample.cells.empty()) fail(where + ": a fragment names no cell");
    if (entry->contains("constraints")) {
      sample.constraints = get_strings(*entry, "constraints", where);
      if (sample.constraints.empty()) fail(where + ": constraints, where given, must name a constraint type");
    }
    if (entry->contains("reprove")) {
      auto flag = (*entry)["reprove"].value<bool>();
      if (!flag) fail(where + ": reprove must be true or false");
      sample.reprove = *flag;
    }
    entries.push_back(sample);
  }
  return entries;
}

// the cores this process may run on, which is fewer than the machine's under taskset or a CI quota
int available_cores() {
  cpu_set_t set;
  if (sched_getaffinity(0, sizeof set, &set) == 0) return std::max(1, CPU_COUNT(&set));
  return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

std::vector<std::string> split(const std::string& text) {
  std::vector<std::string> items;
  std::stringstream stream(text);
  std::string item;
  while (std::getline(stream, item, ','))
    if (!item.empty()) items.push_back(item);
  return items;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"overdrive-audit: characterise IHP SG13G2 sequential cells with ngspice into Liberty"};
  app.require_subcommand(1);

  std::string kit = "ihp-sg13g2", corner, cells, sample, root = ".", out = "lib", build = "build", constraints, keep_from;
  int jobs = available_cores();
  auto audit = app.add_subcommand("audit", "characterise cells at a corner and write one Liberty file per cell");
  audit->add_option("--kit", kit, "process kit (only ihp-sg13g2)");
  audit->add_option("--corner", corner, "corner from grids/corners.toml");
  audit->add_option("--cells", cells, "cells, comma separated");
  audit->add_option("--sample", sample, "a sample file such as ci/sample.toml, in place of --corner and --cells");
  audit->add_option("--root", root, "project folder with cells/, decks/ and grids/");
  audit->add_option("--out", out, "CORNER/CELL.lib are written below this folder");
  audit->add_option("--build", build, "cache and run folders");
  audit->add_option("--jobs", jobs, "ngspice workers");
  audit->add_option("--constraints", constraints,
                    "characterise only these constraint types, comma separated (such as hold_rising, or "
                    "hold_rising/rise for its rise_constraint alone); the cell's other constraint tables are kept from "
                    "the library under --keep-from");
  audit->add_option("--keep-from", keep_from, "folder whose CORNER/CELL.lib gives the kept constraint tables (default: --out)");
  bool reprove = false, keep_constraints = false, whole_sequence = false;
  audit->add_flag("--whole-sequence", whole_sequence,
                  "run every point's set-up sequence with it, as before set-up snapshots, to measure what they save");
  audit->add_flag("--keep-constraints", keep_constraints,
                  "keep every constraint and pulse-width table from the library under --keep-from, each once a verdict "
                  "pair at every index point agrees, and search none afresh");
  audit->add_flag("--reprove", reprove,
                  "prove the library under --keep-from again instead of refining: delay, transition and power tables "
                  "at its index, and the constraint tables that --constraints names (all where it names none) searched "
                  "at its index and gated at its gate points, with no probes or rounds");

  std::string merged, name;
  std::vector<std::string> inputs;
  auto merge = app.add_subcommand("merge", "merge one corner's per-cell libraries under one header");
  merge->add_option("--out", merged, "merged library")->required();
  merge->add_option("--name", name, "library name")->required();
  merge->add_option("files", inputs, "per-cell libraries")->required();

  std::string paths_library, paths_bench = "tests/cases/paths/bench.toml", run_name;
  auto paths = app.add_subcommand(
      "paths", "map the timed-path design with a corner's merged library, time it with OpenSTA, write and read back SDF, "
               "and compare every path end with ngspice");
  paths->add_option("--corner", corner, "corner from grids/corners.toml")->required();
  paths->add_option("--library", paths_library, "the corner's merged library")->required();
  paths->add_option("--bench", paths_bench, "the testbench description");
  paths->add_option("--kit", kit, "process kit (only ihp-sg13g2)");
  paths->add_option("--root", root, "project folder with decks/, grids/, sta/ and yosys/");
  paths->add_option("--build", build, "cache, run folders and build/paths");
  paths->add_option("--run", run_name, "names the run in the report (such as the commit)");

  std::string findings_libs = "lib", findings_out = "build/findings";
  auto findings = app.add_subcommand(
      "findings", "compare every table that the kit ships for our cells with ours, at each kit corner with libraries, "
                  "and draw the error histograms");
  findings->add_option("--libs", findings_libs, "folder with CORNER/CELL.lib");
  findings->add_option("--out", findings_out, "findings.csv, findings.md and the histograms go here");
  findings->add_option("--run", run_name, "names the run in the summary (such as the commit)");
  findings->add_option("--kit", kit, "process kit (only ihp-sg13g2)");
  findings->add_option("--root", root, "project folder with grids/ and gnuplot/");

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& error) {
    if (error.get_exit_code() == 0) return app.exit(error);
    std::string message = error.what();
    // CLI11 reports a missing subcommand ahead of an unknown first argument, so we name that argument instead
    if (app.get_subcommands().empty()) {
      auto stray = app.remaining();
      if (stray.empty())
        message = "give a subcommand: audit, merge, paths or findings";
      else
        message = (stray.front().rfind("-", 0) == 0 ? "unknown option " : "unknown subcommand ") + stray.front();
    }
    std::cerr << "overdrive-audit: error: " << message << "\n";
    return 2;
  }

  try {
    if (*audit) {
      if (jobs < 1) fail("--jobs must be at least 1, not " + std::to_string(jobs));
      std::vector<SampleEntry> plan;
      if (!sample.empty()) {
        if (!corner.empty() || !cells.empty() || !constraints.empty() || reprove || keep_constraints)
          fail("give either --sample or --corner with --cells, --constraints, --keep-constraints and --reprove");
        plan = read_sample(sample);
      } else {
        if (corner.empty() || cells.empty()) fail("audit needs --corner and --cells, or --sample");
        if (keep_constraints && !constraints.empty()) fail("--keep-constraints keeps every table, so it takes no --constraints");
        plan.push_back({corner, split(cells), split(constraints), reprove});
      }
      // The worker count changes no result, so it stays out of the command line that each library records
      std::string command_line = "overdrive-audit";
      for (int k = 1; k < argc; ++k) {
        std::string word = argv[k];
        if (word == "--jobs" && k + 1 < argc) {
          ++k;
          continue;
        }
        if (word.rfind("--jobs=", 0) == 0) continue;
        command_line += " " + word;
      }

      // check every fragment's inputs before the first run
      std::vector<characterise::AuditOptions> runs;
      for (auto& entry : plan) {
        characterise::AuditOptions options;
        options.kit = kit;
        options.corner = entry.corner;
        options.cells = entry.cells;
        options.root = root;
        options.out = out;
        options.build = build;
        options.jobs = jobs;
        options.command_line = command_line;
        options.constraints = entry.constraints;
        options.keep_from = keep_from;
        options.reprove = entry.reprove;
        options.keep_constraints = keep_constraints;
        options.whole_sequence = whole_sequence;
        characterise::prepare(options);
        runs.push_back(options);
      }
      bool complete = true;
      for (auto& options : runs) {
        for (auto& result : characterise::audit(options)) {
          if (result.library.empty()) {
            complete = false;
            std::cerr << "overdrive-audit: " << result.cell << " at " << options.corner << " was not written\n";
          } else {
            std::cout << "wrote " << result.library.string() << " (run " << result.run_id << ")\n";
          }
          for (auto& miss : result.misses) std::cerr << "overdrive-audit: miss: " << miss << "\n";
          if (result.left_out > 0) {
            complete = false;
            std::cerr << "overdrive-audit: " << result.cell << " at " << options.corner << " has " << result.left_out
                      << " parts left out (listed above as misses)\n";
            std::string selectors;
            for (auto& selector : result.constraints_left_out) selectors += (selectors.empty() ? "" : ",") + selector;
            std::cerr << "overdrive-audit: " << result.cell << " at " << options.corner << " left out "
                      << result.constraint_tables_left_out << " constraint tables, to audit again with --constraints "
                      << (selectors.empty() ? "(none)" : selectors) << ", and "
                      << result.left_out - result.constraint_tables_left_out << " other parts\n";
          }
        }
      }
      return complete ? 0 : 1;
    }
    if (*paths) {
      paths::PathsOptions options;
      options.kit = kit;
      options.corner = corner;
      options.library = paths_library;
      options.bench = paths_bench;
      options.root = root;
      options.build = build;
      options.run = run_name;
      if (paths::run_paths(options)) return 0;
      std::cerr << "overdrive-audit: the timed paths at " << corner << " missed (see build/reports/paths_" << corner
                << ".md)\n";
      return 1;
    }
    if (*findings) {
      report::FindingsOptions options;
      options.kit = kit;
      options.libs = findings_libs;
      options.out = findings_out;
      options.root = root;
      options.run = run_name.empty() ? "the libraries under " + findings_libs : run_name;
      report::run_findings(options);
      return 0;
    }
    if (*merge) {
      std::vector<fs::path> files(inputs.begin(), inputs.end());
      auto text = liberty::merge_libraries(files, name);
      fs::create_directories(fs::path(merged).parent_path().empty() ? fs::path(".") : fs::path(merged).parent_path());
      std::ofstream stream(merged);
      if (!(stream << "/* Merged by overdrive-audit merge from " << files.size() << " per-cell libraries */\n" << text))
        fail("cannot write " + merged);
      std::cout << "wrote " << merged << "\n";
      return 0;
    }
  } catch (const Error& error) {
    std::cerr << "overdrive-audit: error: " << error.what() << "\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "overdrive-audit: internal error: " << error.what() << "\n";
    return 3;
  }
  return 0;
}
