// Search starts replayed on committed constraint tables, with a stand-in cell in place of ngspice
//
// Every line of constrained slews of every constraint table in the given folder is searched point by point, as the
// first round of a grid searches it. Then every point of an inner index line, in either axis, that the straight line
// between its neighbours misses by more than a band is searched as if refinement had added that line there, from the
// committed values of the other lines. The stand-in cell passes at margins
// at or above a boundary drawn (seeded) within half a resolution below the committed value. The cold bracket is an
// approximation of the audit's (both ramps and ten time units of 240 ps either way), which moves the tree's node
// ends but not the count of runs by much. Usage: replay_starts lib/tt_1p20V_25C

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

  std::vector<Rule> between = {
      {"warm, four bands around the straight line between the lines on either side",
       [](auto& at, auto& values, double x) {
         return SearchStart::warm(values[0] + (values[1] - values[0]) * (x - at[0]) / (at[1] - at[0]));
       }},
      {"start_between", [&](auto& at, auto& values, double x) { return start_between(at, values, x, limits); }},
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

              // each inner line as if refinement had added it, with the lines on either side of it
              for (int axis = 0; axis < 2; ++axis) {
                auto& lines = axis == 0 ? committed.index1 : committed.index2;
                auto& across = axis == 0 ? committed.index2 : committed.index1;
                for (size_t k = 1; k + 1 < lines.size(); ++k)
                  for (size_t m = 0; m < across.size(); ++m) {
                    auto at_line = [&](size_t line) {
                      return axis == 0 ? committed.values(static_cast<long>(line), static_cast<long>(m))
                                       : committed.values(static_cast<long>(m), static_cast<long>(line));
                    };
                    // only where a probe between the lines either side would miss and split the interval
                    double value = at_line(k);
                    double straight = at_line(k - 1) + (at_line(k + 1) - at_line(k - 1)) * (lines[k] - lines[k - 1]) / (lines[k + 1] - lines[k - 1]);
                    if (std::abs(straight - value) <= limits.band.at(straight)) continue;
                    double cell_boundary = value - share(random) * 0.5 * limits.resolution * limits.band.at(value);
                    std::vector<double> others, others_values;
                    for (size_t line = 0; line < lines.size(); ++line)
                      if (line != k) {
                        others.push_back(lines[line]);
                        others_values.push_back(at_line(line));
                      }
                    double constrained = axis == 0 ? lines[k] : across[m], related = axis == 0 ? across[m] : lines[k];
                    double reach = 1.7 * (constrained + related) + 2.4e-9;
                    for (auto& rule : between) {
                      // the straight line takes the two lines either side, the other rule picks its own
                      std::vector<double> at = {lines[k - 1], lines[k + 1]}, values = {at_line(k - 1), at_line(k + 1)};
                      auto start = &rule == &between.front() ? rule.start(at, values, lines[k]) : rule.start(others, others_values, lines[k]);
                      Search search(-reach, reach, start, limits);
                      while (auto margin = search.next()) search.supply(*margin, *margin >= cell_boundary);
                      if (search.failed()) {
                        ++rule.failed;
                        continue;
                      }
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

  std::printf("%ld tables. Points with two or more neighbours on their line of constrained slews:\n\n", tables);
  auto print = [](const std::vector<Rule>& list) {
    std::printf("| Start | Searches | Runs a search (mean, most) | Ended in two runs | Failed |\n|---|---|---|---|---|\n");
    for (auto& rule : list)
      std::printf("| %s | %ld | %.2f, %ld | %ld | %ld |\n", rule.name.c_str(), rule.searches,
                  static_cast<double>(rule.runs) / static_cast<double>(std::max(1L, rule.searches)), rule.most, rule.in_two,
                  rule.failed);
  };
  print(rules);
  std::printf("\nPoints of inner index lines that the straight line between their neighbours misses by more than a band, as if\n"
              "a probe had missed there and refinement had added the line:\n\n");
  print(between);
  return 0;
}
