#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure/observation.h"

namespace overdrive::spice {

struct TransientRequest {
  double step = 0;
  double stop = 0;
  double max_step = 0;
  long max_points = 0;  // accepted time points before the run is stopped and failed
  measure::ObserveRequest observe;
};

struct RunResult {
  bool ok = false;
  std::string error;
  measure::Observations observations;
};

// How a transient ended, as the callbacks saw it
struct RunEnd {
  bool mapped = false;          // the requested vectors were looked up
  std::string missing_vectors;  // each missing vector after a space
  bool over_limit = false;
  bool error_seen = false;
  std::string error_text;
  std::string status;  // last SendStat text
  double end_time = 0;
  double stop = 0;
  long max_points = 0;
};

// Why the run failed, or empty for a good run
std::string run_failure(const RunEnd& end);

// The one libngspice instance of this process. libngspice keeps global state, so a process never holds two.
class Session {
 public:
  Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;
  ~Session();

  // A deck that ngspice rejects throws with ngspice's own text
  void load(const std::string& deck);
  // .param values need a reset, which reparses the deck; device parameters are altered in place and cost little
  void alter(const std::map<std::string, double>& parameters,
             const std::map<std::string, std::vector<double>>& devices = {});
  RunResult transient(const TransientRequest& request);

  const std::string& version() const { return version_; }
  bool broken() const;

 private:
  std::string command(const std::string& line);
  std::string version_;
};

}  // namespace overdrive::spice
