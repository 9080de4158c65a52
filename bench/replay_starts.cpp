// Search starts replayed on committed constraint tables, with a stand-in cell in place of ngspice
//
// Every line of constrained slews of every constraint table in the given folder is searched point by point, as the
// first round of a grid searches it, with a cell that passes at margins at or above a boundary drawn once per point
// (seeded) inside the last search node below the committed value. The cold bracket is an approximation of the
// audit's (both ramps and ten time units of 240 ps either way), which moves the tree's node ends but not the count
// of runs by much. Usage: replay_starts lib/tt_1p20V_25C

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <random>
#include <string>
#include <vector>

#include "characterise/constraint_table.h"
#include "characterise/search.h"
#include "core/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/writer.h"

using namespace overdrive;
using namespace overdrive::characterise;

namespace {

struct Rule {
  std::string name;
  // neighbours nearest first
  std::function<SearchStart(const std::vector<double>&, const std::vector<double>&, double)> start;
  long searches = 0, runs = 0, most = 0, in_two = 0, failed = 0;
};

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: replay_starts FOLDER_OF_LIBERTY\n");
    return 2;
  }
  SearchLimits limits{{5, 2e-12}, 0.25, 24};
  auto line = [](const std::vector<double>& at, const std::vector<double>& values, double x) {
    return predict_on_line(at, values, x);
  };
  std::vector<Rule> rules = {
      {"cold", [](auto&, auto&, double) { return SearchStart::cold(); }},
      {"warm, four bands around the previous value", [](auto&, auto& values, double) { return SearchStart::warm(values.front()); }},
      {"pair one resolution wide around the line or parabola",
       [&](auto& at, auto& values, double x) {
         return at.size() == 1 ? SearchStart::warm(values.front()) : SearchStart::predicted(line(at, values, x));
       }},
      {"start_on_line", [&](auto& at, auto& values, double x) { return start_on_line(at, values, x, limits); }},
  };

  std::mt19937 random(19);
  std::uniform_real_distribution<double> share(0, 1);
  long tables = 0;
  try {
    std::vector<std::filesystem::path> files;
    for (auto& entry : std::filesystem::directory_iterator(argv[1]))
      if (entry.path().extension() == ".lib") files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    if (files.empty()) fail(std::string("no Liberty file in ") + argv[1]);
    for (auto& file : files) {
      auto library = liberty::read(file);
      auto header = liberty::header_of(library);
      for (auto* cell : library.all("cell"))
        for (auto* pin : cell->all("pin"))
          for (auto& group : liberty::constraint_groups(*pin, header.time_unit))
            for (auto* table : {&group.rise_constraint, &group.fall_constraint}) {
              if (!*table) continue;
              auto& committed = **table;
              ++tables;
              for (size_t j = 0; j < committed.index2.size(); ++j) {
                std::vector<double> boundary;
                for (size_t i = 0; i < committed.index1.size(); ++i) {
                  double value = committed.values(static_cast<long>(i), static_cast<long>(j));
                  boundary.push_back(value - share(random) * 0.5 * limits.resolution * limits.band.at(value));
                }
                for (auto& rule : rules) {
                  std::vector<double> found;
                  for (size_t i = 0; i < committed.index1.size(); ++i) {
                    double reach = 1.7 * (committed.index1[i] + committed.index2[j]) + 2.4e-9;
                    SearchStart start;
                    if (i > 0) {
                      std::vector<double> at, values;
                      for (size_t back = 1; back <= std::min<size_t>(i, 3); ++back) {
                        at.push_back(committed.index1[i - back]);
                        values.push_back(found[i - back]);
                      }
                      start = rule.start(at, values, committed.index1[i]);
                    }
                    Search search(-reach, reach, start, limits);
                    while (auto margin = search.next()) search.supply(*margin, *margin >= boundary[i]);
                    if (search.failed()) {
                      ++rule.failed;
                      found.push_back(committed.values(static_cast<long>(i), static_cast<long>(j)));
                      continue;
                    }
                    found.push_back(search.value());
                    if (i < 2) continue;
                    ++rule.searches;
                    rule.runs += search.runs();
                    rule.most = std::max(rule.most, search.runs());
                    rule.in_two += search.runs() == 2;
                  }
                }
              }
            }
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "replay_starts: %s\n", error.what());
    return 1;
  }

  std::printf("%ld tables. Points with two or more neighbours on their line:\n\n", tables);
  std::printf("| Start | Searches | Runs a search (mean, most) | Ended in two runs | Failed |\n|---|---|---|---|---|\n");
  for (auto& rule : rules)
    std::printf("| %s | %ld | %.2f, %ld | %ld | %ld |\n", rule.name.c_str(), rule.searches,
                static_cast<double>(rule.runs) / static_cast<double>(std::max(1L, rule.searches)), rule.most, rule.in_two,
                rule.failed);
  return 0;
}
