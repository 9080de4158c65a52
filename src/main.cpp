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

namespace fs = std::filesystem;
using namespace overdrive;

namespace {

struct SampleEntry {
  std::string corner;
  std::vector<std::string> cells;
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
    reject_unknown_keys(*entry, {"corner", "cells"}, where + " fragment");
    SampleEntry sample{get_string(*entry, "corner", where), get_strings(*entry, "cells", where)};
    if (sample.cells.empty()) fail(where + ": a fragment names no cell");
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

  std::string kit = "ihp-sg13g2", corner, cells, sample, root = ".", out = "lib", build = "build";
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

  std::string merged, name;
  std::vector<std::string> inputs;
  auto merge = app.add_subcommand("merge", "merge one corner's per-cell libraries under one header");
  merge->add_option("--out", merged, "merged library")->required();
  merge->add_option("--name", name, "library name")->required();
  merge->add_option("files", inputs, "per-cell libraries")->required();

  CLI11_PARSE(app, argc, argv);

  try {
    if (*audit) {
      std::vector<SampleEntry> plan;
      if (!sample.empty()) {
        if (!corner.empty() || !cells.empty()) fail("give either --sample or --corner with --cells");
        plan = read_sample(sample);
      } else {
        if (corner.empty() || cells.empty()) fail("audit needs --corner and --cells, or --sample");
        plan.push_back({corner, split(cells)});
      }
      std::string command_line = "overdrive-audit";
      for (int k = 1; k < argc; ++k) command_line += std::string(" ") + argv[k];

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
        }
      }
      return complete ? 0 : 1;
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
