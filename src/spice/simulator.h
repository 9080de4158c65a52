#pragma once

#include <chrono>
#include <deque>
#include <filesystem>
#include <functional>
#include <tuple>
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
  double cpu = 0;  // seconds of the worker's CPU, deck load included; none for a run from the cache
};

struct Batch {
  std::string deck;
  std::vector<Point> points;
};

// What one part of the work has run: counts, and when its last result came back (seconds from the simulator's start)
struct Tally {
  long simulated = 0;
  long cached = 0;
  double last = 0;
  double cpu = 0;  // workers' seconds for the runs simulated
};

// Runs points through the cache and the worker pool, one job a point. A part submits a point with what to do with
// its outcome; drain() hands every outcome back as it returns (cache hits first, in the order submitted), and a
// handler may submit further points, which drain() also waits for.
class Simulator {
 public:
  using Done = std::function<void(const Outcome&)>;

  Simulator(Kit kit, std::filesystem::path build_root, int jobs, long max_points);

  void submit(const std::string& deck, const Point& point, Done done, Tally* tally = nullptr);
  // A point that can't be run, such as one whose snapshot failed, handed back with its error in turn; it counts as
  // no run
  void refuse(const std::string& error, Done done);
  void drain();

  // every point of the batches, submitted and drained; only where nothing else is owed
  std::vector<std::vector<Outcome>> run(const std::vector<Batch>& batches);
  std::vector<Outcome> run(const Batch& batch) { return run(std::vector<Batch>{batch}).front(); }

  const Kit& kit() const { return kit_; }
  const std::string& ngspice_version() const { return pool_->ngspice_version(); }
  std::string digest(const std::string& deck);
  long simulated() const { return simulated_; }
  long cached() const { return cached_; }
  double cpu() const { return cpu_; }
  long loads() const { return pool_->loads(); }
  int workers() const { return pool_->size(); }

 private:
  struct Waiting {
    std::string key;
    Done done;
    Tally* tally;
  };
  nlohmann::json point_json(const Point& point) const;
  void deliver(const Outcome& outcome, const Done& done, Tally* tally);

  Kit kit_;
  std::unique_ptr<Pool> pool_;
  Cache cache_;
  long max_points_;
  std::map<std::string, std::string> digests_;
  long simulated_ = 0;
  long cached_ = 0;
  double cpu_ = 0;
  std::deque<std::tuple<Outcome, Done, Tally*>> hits_;  // a refused point has no tally and is not cached
  std::map<long, Waiting> running_;
  std::chrono::steady_clock::time_point started_;
  bool draining_ = false;
};

}  // namespace overdrive::spice
