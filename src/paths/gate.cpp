#include "paths/gate.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "core/error.h"

namespace overdrive::paths {

namespace {

std::string edge_word(bool rising) { return rising ? "rise" : "fall"; }

std::string at_time(double seconds) { return format_number(seconds * 1e9, 6) + " ns"; }

const std::vector<measure::Crossing>& crossings_at(const measure::Observations& run, const std::string& node, double volts) {
  return run.node(node).crossings.at(run.level(volts));
}

// Latest crossing in one direction at or before 'time'; none is -1
double latest_before(const std::vector<measure::Crossing>& list, bool rising, double time) {
  double found = -1;
  for (auto& crossing : list)
    if (crossing.rising == rising && crossing.time <= time) found = std::max(found, crossing.time);
  return found;
}

double earliest_after(const std::vector<measure::Crossing>& list, bool rising, double time) {
  double found = -1;
  for (auto& crossing : list)
    if (crossing.rising == rising && crossing.time >= time && (found < 0 || crossing.time < found)) found = crossing.time;
  return found;
}

}  // namespace

std::vector<Measured> measure_ends(const measure::Observations& run, const std::string& clock_node,
                                   const std::vector<StaArrival>& sta, const std::map<std::string, std::string>& nodes,
                                   const measure::Levels& levels, double slew_derate) {
  // every clock crossing, either way, bounds one interval
  std::vector<double> clock_edges;
  for (bool rising : {true, false})
    for (auto& crossing : crossings_at(run, clock_node, levels.input(rising)))
      if (crossing.rising == rising) clock_edges.push_back(crossing.time);
  std::sort(clock_edges.begin(), clock_edges.end());
  if (clock_edges.size() < 2) fail("the clock " + clock_node + " made fewer than two edges in the run");

  // one switch at most between two clock edges
  std::set<std::string> watched;
  for (auto& arrival : sta) watched.insert(arrival.end);
  for (auto& end : watched) {
    auto node = nodes.find(end);
    if (node == nodes.end()) fail("no ngspice node for path end " + end);
    std::vector<double> switches;
    for (bool rising : {true, false})
      for (auto& crossing : crossings_at(run, node->second, levels.output(rising)))
        if (crossing.rising == rising) switches.push_back(crossing.time);
    std::sort(switches.begin(), switches.end());
    for (size_t k = 1; k < switches.size(); ++k) {
      auto next_edge = std::upper_bound(clock_edges.begin(), clock_edges.end(), switches[k - 1]);
      if (next_edge == clock_edges.end() || *next_edge > switches[k])
        fail("path end " + end + " switched twice between two clock edges, at " + at_time(switches[k - 1]) + " and " +
             at_time(switches[k]));
    }
  }

  std::vector<Measured> measured;
  for (auto& arrival : sta) {
    auto& node = nodes.at(arrival.end);
    bool rising = arrival.rising;
    auto& clock_list = crossings_at(run, clock_node, levels.input(arrival.launch_rising));
    auto& lower = crossings_at(run, node, levels.slew_lower(rising));
    auto& upper = crossings_at(run, node, levels.slew_upper(rising));
    size_t found = 0;
    for (auto& crossing : crossings_at(run, node, levels.output(rising))) {
      if (crossing.rising != rising) continue;
      double launch = latest_before(clock_list, arrival.launch_rising, crossing.time);
      if (launch < 0)
        fail("path end " + arrival.end + " made a " + edge_word(rising) + " at " + at_time(crossing.time) +
             " before any launching clock " + edge_word(arrival.launch_rising));
      double first = rising ? latest_before(lower, true, crossing.time) : latest_before(upper, false, crossing.time);
      double second = rising ? earliest_after(upper, true, crossing.time) : earliest_after(lower, false, crossing.time);
      if (first < 0 || second < 0)
        fail("path end " + arrival.end + " has no whole " + edge_word(rising) + " between the slew thresholds at " +
             at_time(crossing.time));
      measured.push_back({arrival.end, rising, crossing.time, crossing.time - launch, (second - first) / slew_derate});
      ++found;
    }
    if (found == 0) fail("path end " + arrival.end + " never made a " + edge_word(rising) + " in the ngspice run");
  }
  return measured;
}

PathVerdict judge(const std::vector<StaArrival>& sta, const std::vector<Measured>& measured, double limit_pct) {
  if (sta.empty()) fail("no path end to judge");
  if (!(limit_pct > 0)) fail("the path error limit must be positive");
  PathVerdict verdict;
  verdict.limit_pct = limit_pct;
  std::set<std::pair<std::string, bool>> timed;
  for (auto& arrival : sta) {
    if (!timed.insert({arrival.end, arrival.rising}).second)
      fail("OpenSTA's arrival at " + arrival.end + " " + edge_word(arrival.rising) + " is given twice");
    PathRow row;
    row.sta = arrival;
    for (auto& crossing : measured) {
      if (crossing.end != arrival.end || crossing.rising != arrival.rising) continue;
      if (!(crossing.delay > 0)) fail("path end " + arrival.end + " has a crossing no later than its launching edge");
      double error = 100 * (arrival.delay() - crossing.delay) / crossing.delay;
      if (row.crossings == 0 || std::abs(error) > std::abs(row.error_pct)) {
        row.error_pct = error;
        row.spice_delay = crossing.delay;
        row.spice_slew = crossing.slew;
      }
      ++row.crossings;
    }
    if (row.crossings == 0)
      fail("no ngspice crossing for path end " + arrival.end + " " + edge_word(arrival.rising));
    verdict.rows.push_back(row);
  }
  for (auto& crossing : measured)
    if (!timed.count({crossing.end, crossing.rising}))
      fail("ngspice crossing of " + crossing.end + " " + edge_word(crossing.rising) + " has no OpenSTA arrival");
  for (size_t k = 1; k < verdict.rows.size(); ++k)
    if (std::abs(verdict.rows[k].error_pct) > std::abs(verdict.rows[verdict.worst].error_pct)) verdict.worst = k;
  return verdict;
}

}  // namespace overdrive::paths
