#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/kit.h"

namespace overdrive::spice {

// Forked workers, each with its own run folder and ngspice session. Jobs go out as one JSON line and come back
// as one; results return in job order, whichever worker finished first. An idle worker takes a job of the deck it
// already holds where one waits, because loading the kit's models costs as much as a run or two.
class Pool {
 public:
  Pool(int workers, std::filesystem::path run_root, Kit kit);
  Pool(const Pool&) = delete;
  Pool& operator=(const Pool&) = delete;
  ~Pool();

  std::vector<nlohmann::json> run(const std::vector<nlohmann::json>& jobs);
  const std::string& ngspice_version() const { return version_; }
  int size() const { return static_cast<int>(workers_.size()); }

 private:
  struct Worker {
    int pid = -1;
    int to_worker = -1;
    int from_worker = -1;
    std::string buffer;
    long job = -1;
    std::string deck;  // of its last job, which it keeps loaded
  };

  void start(size_t slot);
  void stop(size_t slot);
  bool read_line(Worker& worker, std::string& line);

  std::filesystem::path run_root_;
  Kit kit_;
  std::vector<Worker> workers_;
  std::string version_;
};

// The worker's side: run one job on the process's session
nlohmann::json run_job(const nlohmann::json& job, class Session& session, std::string& loaded_deck);

}  // namespace overdrive::spice
