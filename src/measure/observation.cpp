#include "measure/observation.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"

namespace overdrive::measure {

const NodeObservation& Observations::node(const std::string& name) const {
  for (auto& item : nodes)
    if (item.node == name) return item;
  fail("run did not observe node " + name);
}

size_t Observations::level(double volts) const {
  for (size_t k = 0; k < levels.size(); ++k)
    if (std::abs(levels[k] - volts) <= 1e-9 * std::max(1.0, std::abs(volts))) return k;
  fail("run did not observe the level " + format_number(volts) + " V");
}

Recorder::Recorder(ObserveRequest request) : request_(std::move(request)) {
  result_.levels = request_.levels;
  for (auto& name : request_.nodes) {
    NodeObservation node;
    node.node = name;
    node.crossings.resize(request_.levels.size());
    result_.nodes.push_back(node);
  }
  for (auto& supply : request_.supplies) result_.charge[supply] = 0;
}

void Recorder::add(double time, const std::vector<double>& values, const std::vector<double>& currents) {
  if (values.size() != request_.nodes.size() || currents.size() != request_.supplies.size())
    fail("recorder fed the wrong number of vectors");
  ++result_.points;
  result_.end_time = time;
  double start = request_.window_start;

  if (started_ && time > start) {
    // the part of this step that lies inside the window
    double from = std::max(last_time_, start);
    double share = last_time_ >= start ? 1.0 : (time - start) / (time - last_time_);
    for (size_t k = 0; k < currents.size(); ++k) {
      double at_from = last_currents_[k] + (currents[k] - last_currents_[k]) * (1 - share);
      // a supply's branch current is negative while it delivers charge
      result_.charge[request_.supplies[k]] += -0.5 * (at_from + currents[k]) * (time - from);
    }
    for (size_t n = 0; n < values.size(); ++n) {
      auto& node = result_.nodes[n];
      double v0 = last_values_[n], v1 = values[n];
      if (!inside_) {
        double entry = v0 + (v1 - v0) * (1 - share);
        node.start_value = entry;
        node.minimum = node.maximum = entry;
      }
      node.minimum = std::min(node.minimum, v1);
      node.maximum = std::max(node.maximum, v1);
      node.final_value = v1;
      for (size_t l = 0; l < request_.levels.size(); ++l) {
        double level = request_.levels[l];
        bool up = v0 < level && v1 >= level;
        bool down = v0 > level && v1 <= level;
        if (!up && !down) continue;
        double crossing = last_time_ + (level - v0) / (v1 - v0) * (time - last_time_);
        if (crossing < start) continue;
        node.crossings[l].push_back({crossing, up});
      }
    }
    inside_ = true;
  } else if (!started_ || time <= start) {
    for (size_t n = 0; n < values.size(); ++n) {
      auto& node = result_.nodes[n];
      node.start_value = node.final_value = node.minimum = node.maximum = values[n];
    }
    if (time == start) inside_ = true;
  }
  started_ = true;
  last_time_ = time;
  last_values_ = values;
  last_currents_ = currents;
}

Observations Recorder::finish() const {
  if (!started_) fail("run recorded no time point");
  return result_;
}

nlohmann::json to_json(const ObserveRequest& request) {
  nlohmann::json value = {{"window_start", request.window_start},
                          {"nodes", request.nodes},
                          {"supplies", request.supplies},
                          {"levels", request.levels}};
  if (request.state) value["state"] = true;
  if (request.state_swing) value["state_swing"] = true;
  return value;
}

ObserveRequest request_from_json(const nlohmann::json& value) {
  try {
    ObserveRequest request;
    request.window_start = value.at("window_start").get<double>();
    request.nodes = value.at("nodes").get<std::vector<std::string>>();
    request.supplies = value.at("supplies").get<std::vector<std::string>>();
    request.levels = value.at("levels").get<std::vector<double>>();
    request.state = value.value("state", false);
    request.state_swing = value.value("state_swing", false);
    return request;
  } catch (const nlohmann::json::exception& error) {
    fail(std::string("garbled observe request: ") + error.what());
  }
}

nlohmann::json to_json(const Observations& observations) {
  nlohmann::json nodes = nlohmann::json::array();
  for (auto& node : observations.nodes) {
    nlohmann::json levels = nlohmann::json::array();
    for (auto& list : node.crossings) {
      nlohmann::json items = nlohmann::json::array();
      for (auto& crossing : list) items.push_back({crossing.time, crossing.rising ? 1 : 0});
      levels.push_back(items);
    }
    nodes.push_back({{"node", node.node},
                     {"start", node.start_value},
                     {"final", node.final_value},
                     {"min", node.minimum},
                     {"max", node.maximum},
                     {"crossings", levels}});
  }
  nlohmann::json value = {{"levels", observations.levels},
                          {"nodes", nodes},
                          {"charge", observations.charge},
                          {"end_time", observations.end_time},
                          {"points", observations.points}};
  if (!observations.state.empty()) value["state"] = observations.state;
  if (!observations.state_swing.empty()) value["state_swing"] = observations.state_swing;
  return value;
}

Observations observations_from_json(const nlohmann::json& value) {
  try {
    Observations result;
    result.levels = value.at("levels").get<std::vector<double>>();
    for (auto& item : value.at("nodes")) {
      NodeObservation node;
      node.node = item.at("node").get<std::string>();
      node.start_value = item.at("start").get<double>();
      node.final_value = item.at("final").get<double>();
      node.minimum = item.at("min").get<double>();
      node.maximum = item.at("max").get<double>();
      for (auto& level : item.at("crossings")) {
        std::vector<Crossing> list;
        for (auto& crossing : level) list.push_back({crossing.at(0).get<double>(), crossing.at(1).get<int>() != 0});
        node.crossings.push_back(list);
      }
      if (node.crossings.size() != result.levels.size()) fail("observation has a crossing list per level");
      result.nodes.push_back(node);
    }
    result.charge = value.at("charge").get<std::map<std::string, double>>();
    result.end_time = value.at("end_time").get<double>();
    result.points = value.at("points").get<long>();
    if (value.contains("state")) result.state = value.at("state").get<std::map<std::string, double>>();
    if (value.contains("state_swing")) result.state_swing = value.at("state_swing").get<std::map<std::string, double>>();
    return result;
  } catch (const nlohmann::json::exception& error) {
    fail(std::string("garbled observation record: ") + error.what());
  }
}

}  // namespace overdrive::measure
