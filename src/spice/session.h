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

// The one libngspice instance of this process. libngspice keeps global state, so a process never holds two.
class Session {
 public:
  Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;
  ~Session();

  // A deck that ngspice rejects throws with ngspice's own text
  void load(const std::string& deck);
  void alter(const std::map<std::string, double>& parameters);
  RunResult transient(const TransientRequest& request);

  const std::string& version() const { return version_; }
  bool broken() const;

 private:
  std::string command(const std::string& line);
  std::string version_;
};

}  // namespace overdrive::spice
