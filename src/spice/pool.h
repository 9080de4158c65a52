#pragma once

#include <deque>
#include <filesystem>
#include <map>
#include <utility>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/kit.h"

namespace overdrive::spice {

// Forked workers, each with its own run folder and ngspice session. Jobs go out as one JSON line and come back
// as one, in whatever order the workers finish. A worker that is free takes the oldest waiting job of the deck it
// already holds, or else the oldest waiting job, because loading the kit's models costs as much as a run or two.
class Pool {
 public:
  // ngspice's time to load a deck grows with every circuit a session has loaded (0.23 s a load over the first 50
  // loads of a sg13g2_sdfbbp_1 constraint deck, 1.4 s after 300), so a worker starts afresh after this many loads
  static constexpr long loads_per_worker = 40;

  Pool(int workers, std::filesystem::path run_root, Kit kit, long loads_before_restart = loads_per_worker);
  Pool(const Pool&) = delete;
  Pool& operator=(const Pool&) = delete;
  ~Pool();

  long submit(nlohmann::json job);                 // queued at once; the id that next() gives back
  std::pair<long, nlohmann::json> next();          // the next reply to come back; fails when none is owed
  long owed() const { return owed_; }              // jobs submitted and not yet given back
  std::vector<nlohmann::json> run(const std::vector<nlohmann::json>& jobs);  // in job order; none may be owed

  const std::string& ngspice_version() const { return version_; }
  int size() const { return static_cast<int>(workers_.size()); }
  long loads() const { return loads_; }            // decks loaded by the workers so far
  long restarts() const { return restarts_; }      // workers started afresh after their share of loads

 private:
  struct Worker {
    int pid = -1;
    int to_worker = -1;
    int from_worker = -1;
    std::string buffer;
    long job = -1;
    size_t points = 0;
    long deck = -1;  // of its last job, which it keeps loaded
  };
  struct Waiting {
    long id;
    long deck;
    nlohmann::json job;
  };

  void start(size_t slot);
  void stop(size_t slot);
  bool read_line(Worker& worker, std::string& line);
  void dispatch();

  std::filesystem::path run_root_;
  Kit kit_;
  std::vector<Worker> workers_;
  std::string version_;
  std::deque<Waiting> waiting_;
  std::map<std::string, long> deck_ids_;
  std::vector<long> waiting_per_deck_;
  std::deque<std::pair<long, nlohmann::json>> returned_;
  long next_id_ = 0;
  long owed_ = 0;
  long loads_ = 0;
  long loads_before_restart_;
  long restarts_ = 0;
};

// The worker's side: run one job on the process's session
nlohmann::json run_job(const nlohmann::json& job, class Session& session, std::string& loaded_deck);

}  // namespace overdrive::spice
