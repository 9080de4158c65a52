#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "measure/observation.h"
#include "spice/cache.h"
#include "spice/kit.h"
#include "spice/pool.h"

namespace overdrive::spice {

struct Point {
  std::map<std::string, double> params;                // .param values, applied with alterparam and reset
  std::map<std::string, std::vector<double>> alters;   // device parameters such as @v_d[pwl], altered in place
  double step = 0;
  double stop = 0;
  double max_step = 0;
  measure::ObserveRequest observe;
};

struct Outcome {
  bool ok = false;
  std::string error;
  measure::Observations observations;
  bool cached = false;
};

struct Batch {
  std::string deck;
  std::vector<Point> points;
};

// Runs batches of points through the cache and the worker pool
class Simulator {
 public:
  Simulator(Kit kit, std::filesystem::path build_root, int jobs, long max_points);

  std::vector<std::vector<Outcome>> run(const std::vector<Batch>& batches);
  std::vector<Outcome> run(const Batch& batch) { return run(std::vector<Batch>{batch}).front(); }

  const Kit& kit() const { return kit_; }
  const std::string& ngspice_version() const { return pool_->ngspice_version(); }
  std::string digest(const std::string& deck);
  long simulated() const { return simulated_; }
  long cached() const { return cached_; }

 private:
  nlohmann::json point_json(const Point& point) const;

  Kit kit_;
  std::unique_ptr<Pool> pool_;
  Cache cache_;
  long max_points_;
  std::map<std::string, std::string> digests_;
  long simulated_ = 0;
  long cached_ = 0;
};

}  // namespace overdrive::spice
