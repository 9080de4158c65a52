#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace overdrive::measure {

// What a transient must report: these become part of the cache key
struct ObserveRequest {
  double window_start = 0;
  std::vector<std::string> nodes;
  std::vector<std::string> supplies;
  std::vector<double> levels;  // volts
  bool state = false;          // the last value of every circuit node, for a snapshot
  bool state_swing = false;    // and how far each moved from the window start on
};

struct Crossing {
  double time = 0;
  bool rising = false;
};

struct NodeObservation {
  std::string node;
  double start_value = 0;
  double final_value = 0;
  double minimum = 0;
  double maximum = 0;
  std::vector<std::vector<Crossing>> crossings;  // one list for each requested level
};

// The raw observations of one run, from the window start on; every interpretation happens later
struct Observations {
  std::vector<double> levels;
  std::vector<NodeObservation> nodes;
  std::map<std::string, double> charge;  // coulombs delivered by each supply
  double end_time = 0;
  long points = 0;
  std::map<std::string, double> state;  // node voltages at the end, when asked for
  std::map<std::string, double> state_swing;  // each node's highest less its lowest voltage in the window, when asked for


  const NodeObservation& node(const std::string& name) const;
  size_t level(double volts) const;
};

// Fed one accepted time point at a time, so that no waveform is kept
class Recorder {
 public:
  Recorder(ObserveRequest request);
  void add(double time, const std::vector<double>& node_values, const std::vector<double>& supply_currents);
  Observations finish() const;
  long points() const { return result_.points; }
  const ObserveRequest& request() const { return request_; }

 private:
  ObserveRequest request_;
  Observations result_;
  bool started_ = false;
  bool inside_ = false;
  double last_time_ = 0;
  std::vector<double> last_values_;
  std::vector<double> last_currents_;
};

nlohmann::json to_json(const ObserveRequest& request);
ObserveRequest request_from_json(const nlohmann::json& value);
nlohmann::json to_json(const Observations& observations);
Observations observations_from_json(const nlohmann::json& value);

}  // namespace overdrive::measure
