// CLK and RESET_B to Q of sg13g2_dfrbp_2 against direct runs with Q_N open and at its max_capacitance

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <future>
#include <map>
#include <optional>
#include <tuple>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/characterise.h"
#include "characterise/corner.h"
#include "characterise/refine.h"
#include "core/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "paths/paths.h"
#include "spice/deck.h"
#include "spice_support.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace overdrive;
using namespace test_support;

namespace {

// Q's delay moves with Q_N's load, which a table indexed by Q's load cannot follow, so this class of arcs has a
// wider bound with its reason in the README's Known limits. The 5 percent figure is only counted.
const characterise::Tolerance class_band{6, 2e-12};
const characterise::Tolerance brief_band{5, 2e-12};

// Q_N open, loaded like Q, near the load where Q's transition peaks (one the characterisation does not run), and at
// its max_capacitance, where Q's transition is least
enum class QnLoad { open, alike, peak, most };
const std::vector<QnLoad> qn_loads = {QnLoad::open, QnLoad::alike, QnLoad::peak, QnLoad::most};
const double peak_load = 7.5e-15;

std::string qn_name(QnLoad load) {
  switch (load) {
    case QnLoad::open: return "Q_N open";
    case QnLoad::alike: return "Q_N like Q";
    case QnLoad::peak: return "Q_N on 7.5 fF";
    case QnLoad::most: return "Q_N at max_capacitance";
  }
  fail("unknown Q_N load");
}

struct Comparison {
  std::string what;
  double table = 0;
  double direct = 0;
  std::string point;  // corner, arc, slew and Q load, shared by every Q_N load's run
  QnLoad q_n = QnLoad::open;
  bool converged = false;  // judged by a run at the converged options, made after first_run
  double first_run = 0;
  double error_pct() const { return 100 * (table - direct) / direct; }
};

// The comparison that uses the largest share of the band, the band taken at the direct value
size_t worst_of(const std::vector<Comparison>& comparisons, const characterise::Tolerance& band) {
  if (comparisons.empty()) fail("no comparison to choose the worst of");
  size_t worst = 0;
  double share = -1;
  for (size_t k = 0; k < comparisons.size(); ++k) {
    auto& item = comparisons[k];
    if (!std::isfinite(item.table) || !std::isfinite(item.direct) || !(item.direct > 0))
      fail(item.what + ": a table or direct value that is not a positive time");
    double used = std::abs(item.table - item.direct) / band.at(item.direct);
    if (used > share) {
      share = used;
      worst = k;
    }
  }
  return worst;
}

struct QTables {
  liberty::Table rise, fall;       // CLK rising_edge
  liberty::Table clear;            // RESET_B clear, Q falling
  liberty::Table rise_transition, fall_transition, clear_transition;
  double q_n_max_capacitance = 0;  // farads
};

const liberty::Group& timing_of(const liberty::Group& pin, const std::string& related, const std::string& type) {
  const liberty::Group* found = nullptr;
  for (auto* timing : pin.all("timing"))
    if (timing->text("related_pin") == related && timing->text("timing_type") == type) found = timing;
  if (!found) fail(pin.where() + ": Q has no " + type + " timing from " + related);
  return *found;
}

// Q's CLK-to-Q and clear tables, and the max_capacitance of Q_N, from one library
QTables q_tables(const fs::path& path) {
  auto header = liberty::read_header(path);
  auto library = liberty::read(path);
  auto* cell = library.find("cell", "sg13g2_dfrbp_2");
  if (!cell) fail(path.string() + " has no cell sg13g2_dfrbp_2");
  auto* q = cell->find("pin", "Q");
  auto* q_n = cell->find("pin", "Q_N");
  if (!q || !q_n) fail(path.string() + ": sg13g2_dfrbp_2 lacks pin Q or Q_N");
  if (!q_n->attribute("max_capacitance")) fail(q_n->where() + ": Q_N has no max_capacitance");
  QTables result;
  result.q_n_max_capacitance = q_n->number("max_capacitance") * header.load_unit;
  auto& clock = timing_of(*q, "CLK", "rising_edge");
  result.rise = paths::timing_table(clock, "cell_rise", library, header);
  result.fall = paths::timing_table(clock, "cell_fall", library, header);
  auto& clear = timing_of(*q, "RESET_B", "clear");
  result.clear = paths::timing_table(clear, "cell_fall", library, header);
  result.rise_transition = paths::timing_table(clock, "rise_transition", library, header);
  result.fall_transition = paths::timing_table(clock, "fall_transition", library, header);
  result.clear_transition = paths::timing_table(clear, "fall_transition", library, header);
  auto& t = header.thresholds;
  if (t.input_rise != 50 || t.output_rise != 50 || t.output_fall != 50 || t.slew_lower_rise != 20 ||
      t.slew_upper_rise != 80 || t.slew_lower_fall != 20 || t.slew_upper_fall != 80 || header.slew_derate != 1)
    fail(path.string() + ": the deck takes thresholds of 50 percent, slews from 20 to 80 percent and a derate of 1");
  return result;
}

struct Point {
  double slew;     // seconds between 20 and 80 percent of the timed edge
  double q_load;   // farads
  bool q_n_open;   // else Q_N at its max_capacitance
  std::string why;
};

// Issue 40's points, the fastest edge at the lightest loads, where Q_N moves Q most, and points between index
// lines, where the table's interpolation adds to it
const std::vector<Point> clock_points = {
    {96.6e-12, 46.8e-15, true, "issue 40"},          {96.6e-12, 1e-15, false, "issue 40"},
    {329.4e-12, 46.8e-15, true, "issue 40"},         {329.4e-12, 1e-15, false, "issue 40"},
    {18.6e-12, 1e-15, true, "fastest edge"},         {18.6e-12, 1e-15, false, "fastest edge"},
    {18.6e-12, 6e-15, true, "fastest edge"},         {18.6e-12, 6.725e-15, false, "fastest edge"},
    {18.6e-12, 12.45e-15, false, "fastest edge"},    {18.6e-12, 23.9e-15, false, "fastest edge"},
    {57.6e-12, 30e-15, true, "between index lines"}, {57.6e-12, 3e-15, false, "between index lines"},
    {57.6e-12, 6e-15, true, "between index lines"},  {57.6e-12, 10e-15, true, "between index lines"},
    {40e-12, 6e-15, true, "between index lines"},    {40e-12, 8e-15, true, "between index lines"},
    {40e-12, 11.3e-15, true, "between index lines"}, {96.6e-12, 10e-15, true, "between load lines"},
};
const std::vector<Point> reset_points = {
    {18.6e-12, 1e-15, true, "fastest edge"},         {18.6e-12, 1e-15, false, "fastest edge"},
    {40e-12, 6e-15, true, "between index lines"},    {40e-12, 12e-15, true, "between index lines"},
    {57.6e-12, 12e-15, true, "between index lines"},
};

std::string number(double value) { return spice::spice_number(value); }

struct Edge {
  double time;  // centre of the ramp
  int to;
  double ramp;
};

// PWL pairs of a signal that starts at `level` and makes each edge a straight ramp centred on its time
std::string wave(int level, const std::vector<Edge>& edges, double vdd) {
  std::string text = "0 " + number(level * vdd);
  for (auto& edge : edges) {
    text += " " + number(edge.time - edge.ramp / 2) + " " + number(level * vdd);
    text += " " + number(edge.time + edge.ramp / 2) + " " + number(edge.to * vdd);
    level = edge.to;
  }
  return text;
}

// Untimed edges take 50 ps. Each timed ramp starts at least 1 ns after the edge before it, so a 2.5 ns slew has room.
const double quick = 50e-12;

// A deck's simulator options and largest time step. The tests of the class bounds run the characterisation's
// options at 20 ps steps.
struct Accuracy {
  std::string options;
  double max_step;
};
const Accuracy coarse{"method=gear reltol=1e-4 trtol=0.15", 20e-12};

// The deck's fields for one corner, ramp and pair of loads; a Q_N load of nullopt leaves Q_N open
std::map<std::string, std::string> deck_fields(const characterise::Corner& corner, double slew, double q_load,
                                               std::optional<double> q_n_load, const Accuracy& accuracy = coarse) {
  double vdd = corner.vdd;
  return {{"options", accuracy.options},
          {"step", number(accuracy.max_step / 2)},
          {"max_step", number(accuracy.max_step)},
          {"section", corner.section},
          {"temperature", number(corner.temperature)},
          {"vdd", number(vdd)},
          {"half", number(vdd / 2)},
          {"low", number(0.2 * vdd)},
          {"high", number(0.8 * vdd)},
          {"ramp", number(slew / 0.6)},
          {"q_load", number(q_load)},
          {"q_n_load", q_n_load ? "cqn Q_N 0 " + number(*q_n_load) : std::string("* Q_N open")}};
}

// CLK rising to capture D high, then falling, D falling, and CLK rising again to capture D low
std::map<std::string, std::string> clock_waves(double slew, double vdd) {
  double ramp = slew / 0.6;
  double capture_high = 2e-9 + ramp / 2;
  double fall = capture_high + ramp / 2 + 1.5e-9;
  double capture_low = fall + 1.5e-9 + ramp / 2;
  return {{"clock", wave(0, {{capture_high, 1, ramp}, {fall, 0, quick}, {capture_low, 1, ramp}}, vdd)},
          {"data", wave(1, {{fall + 0.5e-9, 0, quick}}, vdd)},
          {"end", number(capture_low + ramp / 2 + 2e-9)}};
}

// RESET_B falling in one of the clear arc's four side states, CLK and D each high or low, after a clock edge that
// captured D high
std::map<std::string, std::string> reset_waves(int clock_low, int data_low, double slew, double vdd) {
  double ramp = slew / 0.6;
  std::vector<Edge> clock = {{2e-9, 1, quick}}, data;
  if (clock_low) clock.push_back({3e-9, 0, quick});
  if (data_low) data.push_back({3.5e-9, 0, quick});
  double fall = 5e-9 + ramp / 2;
  return {{"clock", wave(0, clock, vdd)},
          {"data", wave(1, data, vdd)},
          {"reset", wave(0, {{0.5e-9, 1, quick}, {fall, 0, ramp}}, vdd)},
          {"end", number(fall + ramp / 2 + 2e-9)}};
}

std::string run_deck(const fs::path& folder, const std::string& name, const std::string& text) {
  auto path = folder / (name + ".sp");
  std::ofstream(path) << text;
  if (!fs::is_regular_file(path)) fail("cannot write " + path.string());
  return run_ngspice(path, folder);
}

// One transient of the batch deck: each source's PWL pairs, both loads (0 F leaves Q_N open), the stop time, and
// the measurements, each a name with the rest of its .meas line
struct BatchRun {
  std::map<std::string, std::string> waves;  // by source name
  double q_load = 0;
  double q_n_load = 0;
  std::string end;
  std::vector<std::pair<std::string, std::string>> measures;
};

// Every run in one ngspice process, which loads the models once; each run's measurements by name
std::vector<std::map<std::string, double>> run_batch(const spice::DeckTemplate& deck, const fs::path& folder,
                                                     const std::string& name, const characterise::Corner& corner,
                                                     const Accuracy& accuracy, const std::vector<BatchRun>& runs) {
  if (runs.empty()) return {};
  std::string lines;
  for (size_t k = 0; k < runs.size(); ++k) {
    auto& run = runs[k];
    for (auto& [source, pairs] : run.waves) lines += "alter @" + source + "[pwl] = [ " + pairs + " ]\n";
    lines += "alter cq = " + number(run.q_load) + "\nalter cqn = " + number(run.q_n_load) + "\n";
    lines += "tran " + number(accuracy.max_step / 2) + " " + run.end + " 0 " + number(accuracy.max_step) + "\n";
    for (auto& [what, line] : run.measures) lines += "meas tran r" + std::to_string(k) + "_" + what + " " + line + "\n";
    lines += "destroy all\n";
  }
  auto output = run_deck(folder, name, deck.fill({{"section", corner.section},
                                                   {"temperature", number(corner.temperature)},
                                                   {"options", accuracy.options},
                                                   {"vdd", number(corner.vdd)},
                                                   {"runs", lines}}));
  std::vector<std::map<std::string, double>> result(runs.size());
  for (size_t k = 0; k < runs.size(); ++k)
    for (auto& [what, line] : runs[k].measures) result[k][what] = measured(output, "r" + std::to_string(k) + "_" + what);
  return result;
}

// The measurements of Q's edges at one corner's supply, each the rest of its .meas line
struct Measures {
  std::string rise_delay, fall_delay, clear_delay, rise_transition, fall_transition;
  explicit Measures(double vdd) {
    auto half = number(vdd / 2), low = number(0.2 * vdd), high = number(0.8 * vdd);
    rise_delay = "trig v(clk) val=" + half + " rise=1 targ v(q) val=" + half + " rise=1";
    fall_delay = "trig v(clk) val=" + half + " rise=2 targ v(q) val=" + half + " fall=1";
    clear_delay = "trig v(reset_b) val=" + half + " fall=1 targ v(q) val=" + half + " fall=1";
    rise_transition = "trig v(q) val=" + low + " rise=1 targ v(q) val=" + high + " rise=1";
    fall_transition = "trig v(q) val=" + high + " fall=1 targ v(q) val=" + low + " fall=1";
  }
};

// A clock run of the batch deck (clock_waves, RESET_B released at 0.5 ns) and a run of one of the clear arc's side
// states (reset_waves, twice CLK low plus D low), with Q_N on `q_n_load` (0 leaves it open)
BatchRun clock_run(double vdd, double slew, double q_load, double q_n_load,
                   std::vector<std::pair<std::string, std::string>> measures) {
  auto waves = clock_waves(slew, vdd);
  return {{{"vclk", waves.at("clock")}, {"vd", waves.at("data")}, {"vreset", wave(0, {{0.5e-9, 1, quick}}, vdd)}},
          q_load, q_n_load, waves.at("end"), std::move(measures)};
}
BatchRun reset_run(double vdd, double slew, double q_load, double q_n_load, int state,
                   std::vector<std::pair<std::string, std::string>> measures) {
  auto waves = reset_waves(state / 2, state % 2, slew, vdd);
  return {{{"vclk", waves.at("clock")}, {"vd", waves.at("data")}, {"vreset", waves.at("reset")}},
          q_load, q_n_load, waves.at("end"), std::move(measures)};
}

// One corner's committed tables of Q, its decks and a fresh run folder
struct CornerBench {
  characterise::Corners corners = characterise::read_corners(root() / "grids/corners.toml");
  const characterise::Corner& corner;
  QTables tables;
  spice::DeckTemplate batch_deck = spice::DeckTemplate::read(root() / "tests/cases/dfrbp_2_other_output_batch.sp");
  spice::DeckTemplate reset_deck = spice::DeckTemplate::read(root() / "tests/cases/dfrbp_2_other_output_reset.sp");
  fs::path folder;

  CornerBench(const std::string& name, const std::string& folder_name)
      : corner(corners.find(name)),
        tables(q_tables(root() / "lib" / name / "sg13g2_dfrbp_2.lib")),
        folder(fresh(folder_name + "_" + name)) {}
};

// Every point of both arcs at one corner, in one ngspice process. A clock point is one run that gives the rise and
// the fall; a reset point is one run of each of the clear arc's four side states, whose slowest the table holds.
std::vector<Comparison> compare_corner(const std::string& corner_name) {
  CornerBench bench(corner_name, "other_output");
  auto& corner = bench.corner;
  double vdd = corner.vdd;
  auto& tables = bench.tables;
  Measures measures(vdd);
  auto q_n_farads = [&](const Point& point) { return point.q_n_open ? 0.0 : tables.q_n_max_capacitance; };
  std::vector<BatchRun> runs;
  for (auto& point : clock_points)
    runs.push_back(clock_run(vdd, point.slew, point.q_load, q_n_farads(point),
                             {{"rise_delay", measures.rise_delay}, {"fall_delay", measures.fall_delay}}));
  for (auto& point : reset_points)
    for (int state = 0; state < 4; ++state)
      runs.push_back(reset_run(vdd, point.slew, point.q_load, q_n_farads(point), state,
                               {{"fall_delay", measures.clear_delay}}));
  auto measured_runs = run_batch(bench.batch_deck, bench.folder, "delays", corner, coarse, runs);

  std::vector<Comparison> result;
  auto add = [&](const Point& point, const std::string& arc, double table, double direct) {
    char at[256];
    std::snprintf(at, sizeof at, "%s, %s, slew %.4g ps, Q %.4g fF", corner_name.c_str(), arc.c_str(), point.slew * 1e12,
                  point.q_load * 1e15);
    std::string end = point.q_n_open ? "open" : "at max_capacitance";
    result.push_back({std::string(at) + ", Q_N " + end + " (" + point.why + ")", table, direct, at,
                      point.q_n_open ? QnLoad::open : QnLoad::most});
  };
  for (size_t p = 0; p < clock_points.size(); ++p) {
    auto& point = clock_points[p];
    add(point, "CLK to Q rise", tables.rise.at(point.slew, point.q_load), measured_runs[p].at("rise_delay"));
    add(point, "CLK to Q fall", tables.fall.at(point.slew, point.q_load), measured_runs[p].at("fall_delay"));
  }
  for (size_t p = 0; p < reset_points.size(); ++p) {
    auto& point = reset_points[p];
    std::vector<double> delays;
    for (int state = 0; state < 4; ++state)
      delays.push_back(measured_runs[clock_points.size() + 4 * p + state].at("fall_delay"));
    add(point, "RESET_B to Q fall", tables.clear.at(point.slew, point.q_load), delays[characterise::slowest(delays)]);
  }
  return result;
}

// Q's transition against Q_N's load, a class of its own with a wider bound (README, Known limits). With Q_N
// loaded like Q, as signoff runs the cell, the transition is held to 5 percent or 2 ps as well.
const characterise::Tolerance transition_band{10, 2e-12};

// Issue 47's slews and Q loads: on the grid (18.6 ps, 2.507 ns; 1 and 46.8 fF) and between index lines
const std::vector<double> transition_slews = {18.6e-12, 38.1e-12, 2507.4e-12};
const std::vector<double> transition_loads = {1e-15, 2.4e-15, 6.8e-15, 46.8e-15};

// The least percentage p for which one value lies within p, or `floor` where that is larger, of both `least` and
// `greatest`, found by halving
double needed_pct(double least, double greatest, double floor) {
  if (!(least > 0) || !(greatest >= least)) fail("a spread that is not two ordered positive times");
  auto fits = [&](double pct) {
    return greatest - std::max(pct / 100 * greatest, floor) <= least + std::max(pct / 100 * least, floor);
  };
  if (fits(0)) return 0;
  double low = 0, high = 100;
  for (int step = 0; step < 60; ++step) (fits((low + high) / 2) ? high : low) = (low + high) / 2;
  return high;
}

// The characterisation's runs at converged_options, here at 20 ps steps
Accuracy converged() {
  return {characterise::read_limits(root() / "grids/limits.toml").converged_options, coarse.max_step};
}

// A comparison whose share of its bound, from the decks at the characterisation's options, is above this runs again
// at the converged options, and the converged run judges it. The rest keep the first run, which must then read within
// the rest of the bound of a converged run: QTransitionFromQnOpenToItsMaxCapacitance checks that on every run made
// again.
const double converge_above_share = 0.8;

// The share of its bound that a comparison uses: the class's, and with Q_N like Q, 5 percent or 2 ps if larger
double share_of(const Comparison& item) {
  double share = std::abs(item.table - item.direct) / transition_band.at(item.direct);
  if (item.q_n == QnLoad::alike)
    share = std::max(share, std::abs(item.table - item.direct) / brief_band.at(item.direct));
  return share;
}

// Every transition point of both arcs at one corner under every Q_N load, all runs of one options in one ngspice
// process. Each clock run gives the rise and the fall; each reset comparison takes the largest transition of the
// clear arc's four side states.
std::vector<Comparison> compare_transitions(const std::string& corner_name) {
  CornerBench bench(corner_name, "other_output_transition");
  auto& corner = bench.corner;
  double vdd = corner.vdd;
  auto& tables = bench.tables;
  auto q_n_farads = [&](QnLoad load, double q_load) {
    switch (load) {
      case QnLoad::open: return 0.0;
      case QnLoad::alike: return q_load;
      case QnLoad::peak: return peak_load;
      case QnLoad::most: return tables.q_n_max_capacitance;
    }
    fail("unknown Q_N load");
  };
  Measures measures(vdd);
  auto clock_runs = [&](double slew, double q_load, QnLoad q_n) {
    return clock_run(vdd, slew, q_load, q_n_farads(q_n, q_load),
                     {{"rise_transition", measures.rise_transition}, {"fall_transition", measures.fall_transition}});
  };
  auto reset_runs = [&](double slew, double q_load, QnLoad q_n, int state) {
    return reset_run(vdd, slew, q_load, q_n_farads(q_n, q_load), state, {{"fall_transition", measures.fall_transition}});
  };

  std::vector<Comparison> result;
  auto add = [&](const std::string& arc, double slew, double q_load, QnLoad q_n, double table, double direct) {
    char at[256];
    std::snprintf(at, sizeof at, "%s, %s, slew %.4g ps, Q %.4g fF", corner_name.c_str(), arc.c_str(), slew * 1e12,
                  q_load * 1e15);
    result.push_back({std::string(at) + ", " + qn_name(q_n), table, direct, at, q_n});
  };
  struct Set {
    double slew, q_load;
    QnLoad q_n;
    size_t first;               // its rise, fall and clear comparisons follow in that order
    std::vector<double> states;  // the first run of each side state of the clear arc
  };
  std::vector<Set> sets;
  std::vector<BatchRun> runs;  // each set's clock run, then its four side states
  for (double slew : transition_slews)
    for (double q_load : transition_loads)
      for (auto q_n : qn_loads) {
        sets.push_back({slew, q_load, q_n, 0, {}});
        runs.push_back(clock_runs(slew, q_load, q_n));
        for (int state = 0; state < 4; ++state) runs.push_back(reset_runs(slew, q_load, q_n, state));
      }
  auto first = run_batch(bench.batch_deck, bench.folder, "first", corner, coarse, runs);
  for (size_t i = 0; i < sets.size(); ++i) {
    auto& set = sets[i];
    set.first = result.size();
    for (int state = 0; state < 4; ++state) set.states.push_back(first[5 * i + 1 + state].at("fall_transition"));
    add("CLK to Q rise", set.slew, set.q_load, set.q_n, tables.rise_transition.at(set.slew, set.q_load),
        first[5 * i].at("rise_transition"));
    add("CLK to Q fall", set.slew, set.q_load, set.q_n, tables.fall_transition.at(set.slew, set.q_load),
        first[5 * i].at("fall_transition"));
    add("RESET_B to Q fall", set.slew, set.q_load, set.q_n, tables.clear_transition.at(set.slew, set.q_load),
        *std::max_element(set.states.begin(), set.states.end()));
  }

  // Comparisons above converge_above_share of their bound, again at the converged options. Of the clear arc, only
  // the side states whose first run lies within twice the rest of the bound of the largest first run: each
  // comparison made again must agree with its first run within that rest, and a state further below could pass the
  // largest only by moving more than that.
  std::vector<BatchRun> again;
  std::vector<std::pair<size_t, size_t>> clock_again;                // set, first of its runs in `again`
  std::vector<std::pair<size_t, std::vector<size_t>>> reset_again;  // set, its runs in `again`
  for (size_t i = 0; i < sets.size(); ++i) {
    auto& set = sets[i];
    auto* items = &result[set.first];
    if (share_of(items[0]) > converge_above_share || share_of(items[1]) > converge_above_share) {
      clock_again.push_back({i, again.size()});
      again.push_back(clock_runs(set.slew, set.q_load, set.q_n));
    }
    if (share_of(items[2]) > converge_above_share) {
      double largest = items[2].direct;
      auto& band = set.q_n == QnLoad::alike ? brief_band : transition_band;
      double reach = 2 * (1 - converge_above_share) * band.at(largest);
      std::vector<size_t> made;
      for (int state = 0; state < 4; ++state)
        if (set.states[state] >= largest - reach) {
          made.push_back(again.size());
          again.push_back(reset_runs(set.slew, set.q_load, set.q_n, state));
        }
      reset_again.push_back({i, made});
    }
  }
  auto converged_runs = run_batch(bench.batch_deck, bench.folder, "again", corner, converged(), again);
  auto rerun = [&](Comparison& item, double value) {
    item.first_run = item.direct;
    item.direct = value;
    item.converged = true;
  };
  for (auto& [i, k] : clock_again) {
    rerun(result[sets[i].first], converged_runs[k].at("rise_transition"));
    rerun(result[sets[i].first + 1], converged_runs[k].at("fall_transition"));
  }
  for (auto& [i, made] : reset_again) {
    double largest = 0;
    for (size_t k : made) largest = std::max(largest, converged_runs[k].at("fall_transition"));
    rerun(result[sets[i].first + 2], largest);
  }
  return result;
}

// One comparison function's results at the three kit corners, run side by side
std::vector<Comparison> at_every_kit_corner(std::vector<Comparison> (*compare)(const std::string&)) {
  std::vector<std::future<std::vector<Comparison>>> runs;
  for (auto* corner : {"tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"})
    runs.push_back(std::async(std::launch::async, compare, std::string(corner)));
  std::vector<Comparison> all;
  for (auto& run : runs) {
    auto part = run.get();
    all.insert(all.end(), part.begin(), part.end());
  }
  return all;
}

// Prints every comparison and counts those past 5 percent or 2 ps
size_t print_each(const std::vector<Comparison>& all) {
  size_t past_brief = 0;
  for (auto& item : all) {
    bool past = brief_band.misses(item.direct, item.table);
    past_brief += past;
    char first[64] = "";
    if (item.converged) std::snprintf(first, sizeof first, " (converged; first run %.3f ps)", item.first_run * 1e12);
    std::printf("%s: table %.3f ps, direct %.3f ps%s, %+.2f percent%s\n", item.what.c_str(), item.table * 1e12,
                item.direct * 1e12, first, item.error_pct(), past ? " (past 5 percent or 2 ps)" : "");
  }
  return past_brief;
}

}  // namespace

// Just inside and just past the class's 6 percent, and past its 2 ps floor where that is the larger
TEST(OtherOutputLoad, ClassBandJustPastEachLimit) {
  EXPECT_FALSE(class_band.misses(100e-12, 105.99e-12));
  EXPECT_TRUE(class_band.misses(100e-12, 106.01e-12));
  EXPECT_FALSE(class_band.misses(100e-12, 94.01e-12));
  EXPECT_TRUE(class_band.misses(100e-12, 93.99e-12));
  EXPECT_FALSE(class_band.misses(20e-12, 21.99e-12));
  EXPECT_TRUE(class_band.misses(20e-12, 22.01e-12));
  EXPECT_TRUE(brief_band.misses(100e-12, 105.5e-12));
}

// Unequal errors in both orders, of both signs, and a comparison that can't be judged
TEST(OtherOutputLoad, WorstOfUnequalComparisonsInBothOrders) {
  Comparison small{"small", 102e-12, 100e-12}, large{"large", 300e-12, 315e-12};
  EXPECT_EQ(worst_of({small, large}, class_band), 1u);
  EXPECT_EQ(worst_of({large, small}, class_band), 0u);
  // 1.5 ps on 20 ps uses 75 percent of the 2 ps floor; 4 ps on 100 ps uses 67 percent of 6 ps
  Comparison floor{"floor", 21.5e-12, 20e-12}, relative{"relative", 96e-12, 100e-12};
  EXPECT_EQ(worst_of({floor, relative}, class_band), 0u);
  EXPECT_EQ(worst_of({relative, floor}, class_band), 1u);
  EXPECT_THROW(worst_of({}, class_band), Error);
  EXPECT_THROW(worst_of({{"nan", std::nan(""), 1e-10}}, class_band), Error);
  EXPECT_THROW(worst_of({{"zero", 1e-10, 0}}, class_band), Error);
}

// A missing library, one without the cell, and a measurement that ngspice did not print all fail
TEST(OtherOutputLoad, MissingOrGarbledInputFails) {
  EXPECT_THROW(q_tables(root() / "lib/tt_1p20V_25C/sg13g2_nosuch.lib"), Error);
  auto text = message_of([] { q_tables(root() / "lib/tt_1p20V_25C/sg13g2_dlhq_1.lib"); });
  EXPECT_NE(text.find("has no cell sg13g2_dfrbp_2"), std::string::npos) << text;
  EXPECT_THROW(measured("\nfall_delay = 1e-10\n", "rise_delay"), Error);
  auto tables = q_tables(root() / "lib/tt_1p20V_25C/sg13g2_dfrbp_2.lib");
  EXPECT_DOUBLE_EQ(tables.q_n_max_capacitance, 0.6e-12);
}

// The class at every kit corner: each point within 6 percent or 2 ps of its direct run
TEST(OtherOutputLoad, QWithinTheClassBandFromQnOpenToItsMaxCapacitance) {
  auto all = at_every_kit_corner(compare_corner);
  size_t past_brief = print_each(all);
  for (auto& item : all)
    EXPECT_FALSE(class_band.misses(item.direct, item.table)) << item.what << ": " << item.error_pct() << " percent";
  auto& worst = all[worst_of(all, class_band)];
  std::printf("worst: %s, %+.2f percent; %zu of %zu past 5 percent or 2 ps\n", worst.what.c_str(), worst.error_pct(),
              past_brief, all.size());
  // Where Q_N open over Q_N at max_capacitance exceeds 1.05 / 0.95, no one table value lies within 5 percent of
  // both ends. That is the wider bound's reason, printed and not judged.
  std::map<std::string, std::map<bool, double>> ends;  // point, then Q_N open or not
  for (auto& item : all) ends[item.point][item.q_n == QnLoad::open] = item.direct;
  std::string widest;
  double ratio = 0;
  for (auto& [point, pair] : ends)
    if (pair.size() == 2 && pair.at(true) / pair.at(false) > ratio) {
      ratio = pair.at(true) / pair.at(false);
      widest = point;
    }
  std::printf("widest: %s, Q_N open over Q_N at max_capacitance %.4f; one value within 5 percent of both needs at most "
              "%.4f\n", widest.c_str(), ratio, 1.05 / 0.95);
}

// Unequal shares of the transition class's bound in both orders, and its limits
TEST(OtherOutputLoad, WorstTransitionOfUnequalComparisonsInBothOrders) {
  // 2.5 ps on 30 ps uses 83 percent of 3 ps; 1.5 ps on 14 ps uses 75 percent of the 2 ps floor
  Comparison wide{"wide", 32.5e-12, 30e-12, "", QnLoad::most}, floor{"floor", 12.5e-12, 14e-12, "", QnLoad::open};
  EXPECT_EQ(worst_of({wide, floor}, transition_band), 0u);
  EXPECT_EQ(worst_of({floor, wide}, transition_band), 1u);
  EXPECT_FALSE(transition_band.misses(30e-12, 32.99e-12));
  EXPECT_TRUE(transition_band.misses(30e-12, 33.01e-12));
  EXPECT_FALSE(transition_band.misses(14e-12, 12.01e-12));
  EXPECT_TRUE(transition_band.misses(14e-12, 11.99e-12));
}

// From the closed form: 29.21 and 34.97 ps need (34.97 - 29.21) / (34.97 + 29.21) = 8.975 percent, and 10 and 16 ps
// need 6 / 26 = 23.08 percent; 19 and 22 ps lie within 2 ps of 20.5 ps; 10 and 14.5 ps need 14.5 (1 - p) = 12, so
// p = 17.24 percent, where 10 ps still takes the floor
TEST(OtherOutputLoad, NeededBoundOfTwoTransitions) {
  EXPECT_NEAR(needed_pct(29.21e-12, 34.97e-12, 2e-12), 8.975, 0.01);
  EXPECT_DOUBLE_EQ(needed_pct(19e-12, 22e-12, 2e-12), 0);
  EXPECT_NEAR(needed_pct(10e-12, 16e-12, 2e-12), 23.077, 0.01);
  EXPECT_NEAR(needed_pct(10e-12, 14.5e-12, 2e-12), 17.241, 0.01);
  EXPECT_THROW(needed_pct(16e-12, 10e-12, 2e-12), Error);
  EXPECT_THROW(needed_pct(0, 10e-12, 2e-12), Error);
}

// Q's transition at every kit corner against direct runs with Q_N open, like Q, near its peak and at its
// max_capacitance: each within the class's 10 percent or 2 ps, and with Q_N like Q within 5 percent or 2 ps. A
// comparison above 0.8 of its bound at the characterisation's options is judged by a run at the converged options,
// and each such pair of runs must agree within the 0.2 of the bound that a comparison left at its first run keeps.
TEST(OtherOutputLoad, QTransitionFromQnOpenToItsMaxCapacitance) {
  auto all = at_every_kit_corner(compare_transitions);
  size_t past_brief = print_each(all);
  size_t again = 0;
  double moved = 0;
  for (auto& item : all) {
    if (!item.converged) continue;
    ++again;
    moved = std::max(moved, std::abs(item.first_run - item.direct));
    auto& band = item.q_n == QnLoad::alike ? brief_band : transition_band;
    EXPECT_LT(std::abs(item.first_run - item.direct), (1 - converge_above_share) * band.at(item.direct))
        << item.what << ": the first run is too far from the converged one to leave any comparison to it";
  }
  std::printf("%zu of %zu comparisons judged by runs at the converged options; the first runs read up to %.3f ps from "
              "them\n", again, all.size(), moved * 1e12);
  std::vector<Comparison> alike;
  for (auto& item : all) {
    EXPECT_FALSE(transition_band.misses(item.direct, item.table))
        << item.what << ": " << item.error_pct() << " percent";
    if (item.q_n != QnLoad::alike) continue;
    alike.push_back(item);
    EXPECT_FALSE(brief_band.misses(item.direct, item.table)) << item.what << ": " << item.error_pct() << " percent";
  }
  auto& worst = all[worst_of(all, transition_band)];
  auto& worst_alike = alike[worst_of(alike, brief_band)];
  auto share = [](const Comparison& item, const characterise::Tolerance& band) {
    return std::abs(item.table - item.direct) / band.at(item.direct);
  };
  std::printf("worst: %s, %+.2f percent, %.3f of the class's bound; with Q_N like Q: %s, %+.2f percent, %.3f of 5 "
              "percent or 2 ps; %zu of %zu past 5 percent or 2 ps\n",
              worst.what.c_str(), worst.error_pct(), share(worst, transition_band), worst_alike.what.c_str(),
              worst_alike.error_pct(), share(worst_alike, brief_band), past_brief, all.size());

  // The class's reason, printed and not judged: the point whose least and greatest direct transitions need the
  // largest percentage, with the 2 ps floor, for one value to lie within it of both. Every comparison's first run
  // counts, so that both ends come from runs at the same options.
  std::map<std::string, std::pair<double, double>> spread;  // point, then least and greatest
  for (auto& item : all) {
    double first = item.converged ? item.first_run : item.direct;
    auto [at, fresh] = spread.try_emplace(item.point, first, first);
    at->second = {std::min(at->second.first, first), std::max(at->second.second, first)};
  }
  std::string widest;
  double needed = -1, least = 0, greatest = 0;
  for (auto& [point, ends] : spread) {
    double pct = needed_pct(ends.first, ends.second, brief_band.floor);
    if (pct > needed) {
      needed = pct;
      widest = point;
      std::tie(least, greatest) = ends;
    }
  }
  std::printf("widest in the first runs: %s, %.2f to %.2f ps; one value within p or 2 ps of both needs p of %.2f "
              "percent\n",
              widest.c_str(), least * 1e12, greatest * 1e12, needed);
}

// Issue 51's point: at ss_1p08V_125C, RESET_B to Q with Q on 1 fF, the table's own load, and Q_N at its
// max_capacitance, where the window of Q's transition is less than a picosecond wide. The direct run is converged
// in its time step: the largest of the clear arc's four side states, run at the converged options, runs again at a
// largest step of 0.5 ps and at 0.25 ps, and the halving must move it by less than 0.005 ps. The table is held to
// the class's 10 percent or 2 ps of the finer run, and the run at the converged options must lie within 0.02 ps of
// it.
TEST(OtherOutputLoad, QClearTransitionAtSsAgainstConvergedRuns) {
  CornerBench bench("ss_1p08V_125C", "other_output_converged");
  const double q_load = 1e-15;
  const Accuracy options = converged(), fine{coarse.options, 0.5e-12}, finer{coarse.options, 0.25e-12};
  const double moved_at_most = 0.005e-12, options_within = 0.02e-12;
  auto run = [&](double slew, int state, const Accuracy& accuracy, const std::string& name) {
    auto values = deck_fields(bench.corner, slew, q_load, bench.tables.q_n_max_capacitance, accuracy);
    values.merge(reset_waves(state / 2, state % 2, slew, bench.corner.vdd));
    return measured(run_deck(bench.folder, name, bench.reset_deck.fill(values)), "fall_transition");
  };
  std::vector<Comparison> all;
  for (double slew : {18.6e-12, 38.1e-12}) {
    char at[128];
    std::snprintf(at, sizeof at, "ss_1p08V_125C, RESET_B to Q fall, slew %.4g ps, Q 1 fF, Q_N at max_capacitance",
                  slew * 1e12);
    auto name = std::to_string(static_cast<int>(slew * 1e13));
    std::vector<std::future<double>> states;
    for (int state = 0; state < 4; ++state)
      states.push_back(std::async(std::launch::async, run, slew, state, options, "options_" + name + "_" +
                                                                                 std::to_string(state)));
    std::vector<double> transitions;
    for (auto& state : states) transitions.push_back(state.get());
    int largest = static_cast<int>(characterise::slowest(transitions));
    auto halved = std::async(std::launch::async, run, slew, largest, finer, "finer_" + name);
    double stepped = run(slew, largest, fine, "fine_" + name);
    double converged_run = halved.get();
    std::printf("%s: side state %d (twice CLK low plus D low); %.4f ps at the converged options, %.4f ps at 0.5 ps "
                "steps, %.4f ps at 0.25 ps\n", at, largest, transitions[largest] * 1e12, stepped * 1e12,
                converged_run * 1e12);
    ASSERT_LT(std::abs(converged_run - stepped), moved_at_most) << at << ": the run is not converged in its step";
    EXPECT_LT(std::abs(transitions[largest] - converged_run), options_within)
        << at << ": the converged options read the transition too far from the converged run";
    all.push_back({at, bench.tables.clear_transition.at(slew, q_load), converged_run, at, QnLoad::most});
  }
  print_each(all);
  for (auto& item : all)
    EXPECT_FALSE(transition_band.misses(item.direct, item.table))
        << item.what << ": " << item.error_pct() << " percent";
}
