#include "spice/simulator.h"

#include <algorithm>

#include "core/error.h"

namespace fs = std::filesystem;

namespace overdrive::spice {

Simulator::Simulator(Kit kit, fs::path build_root, int jobs, long max_points)
    : kit_(std::move(kit)), cache_(build_root / "cache"), max_points_(max_points), started_(std::chrono::steady_clock::now()) {
  if (max_points_ < 1) fail("the accepted time point limit must be positive");
  pool_ = std::make_unique<Pool>(jobs, build_root / "run", kit_);
}

std::string Simulator::digest(const std::string& deck) {
  auto found = digests_.find(deck);
  if (found != digests_.end()) return found->second;
  auto value = deck_digest(deck, kit_, pool_->ngspice_version());
  digests_[deck] = value;
  return value;
}

nlohmann::json Simulator::point_json(const Point& point) const {
  nlohmann::json value = {{"params", point.params},
                          {"tran", {{"step", point.step}, {"stop", point.stop}, {"max_step", point.max_step}}},
                          {"observe", measure::to_json(point.observe)},
                          {"max_points", max_points_}};
  if (!point.alters.empty()) value["alters"] = point.alters;
  return value;
}

void Simulator::submit(const std::string& deck, const Point& point, Done done, Tally* tally) {
  auto job_point = point_json(point);
  auto key = point_key(digest(deck), job_point);
  if (auto hit = cache_.get(key)) {
    Outcome outcome;
    outcome.ok = true;
    outcome.cached = true;
    outcome.observations = measure::observations_from_json(*hit);
    hits_.emplace_back(std::move(outcome), std::move(done), tally);
    return;
  }
  long id = pool_->submit({{"deck", deck}, {"points", nlohmann::json::array({job_point})}});
  running_[id] = {key, std::move(done), tally};
}

void Simulator::refuse(const std::string& error, Done done) {
  Outcome outcome;
  outcome.error = error;
  hits_.emplace_back(std::move(outcome), std::move(done), nullptr);
}

void Simulator::deliver(const Outcome& outcome, const Done& done, Tally* tally) {
  ++(outcome.cached ? cached_ : simulated_);
  cpu_ += outcome.cpu;
  if (tally) {
    ++(outcome.cached ? tally->cached : tally->simulated);
    tally->cpu += outcome.cpu;
    tally->last = std::chrono::duration<double>(std::chrono::steady_clock::now() - started_).count();
  }
  done(outcome);
}

void Simulator::drain() {
  if (draining_) fail("internal: the simulator was drained from inside a handler");
  draining_ = true;
  try {
    while (!hits_.empty() || !running_.empty()) {
      if (!hits_.empty()) {
        auto [outcome, done, tally] = std::move(hits_.front());
        hits_.pop_front();
        if (outcome.cached)
          deliver(outcome, done, tally);
        else
          done(outcome);
        continue;
      }
      auto [id, reply] = pool_->next();
      auto found = running_.find(id);
      if (found == running_.end()) fail("internal: a worker replied to a job nobody asked for");
      auto waiting = std::move(found->second);
      running_.erase(found);
      auto& results = reply.at("results");
      if (results.size() != 1) fail("worker returned the wrong number of results");
      auto& result = results[0];
      Outcome outcome;
      outcome.cpu = result.value("cpu", 0.0);
      if (result.at("ok").get<bool>()) {
        outcome.ok = true;
        outcome.observations = measure::observations_from_json(result.at("observations"));
        cache_.put(waiting.key, result.at("observations"));
      } else {
        outcome.error = result.at("error").get<std::string>();
      }
      deliver(outcome, waiting.done, waiting.tally);
    }
  } catch (...) {
    draining_ = false;
    throw;
  }
  draining_ = false;
}

std::vector<std::vector<Outcome>> Simulator::run(const std::vector<Batch>& batches) {
  if (!hits_.empty() || !running_.empty()) fail("internal: a batch was run while other points are owed");
  std::vector<std::vector<Outcome>> outcomes(batches.size());
  for (size_t b = 0; b < batches.size(); ++b) {
    outcomes[b].resize(batches[b].points.size());
    for (size_t p = 0; p < batches[b].points.size(); ++p)
      submit(batches[b].deck, batches[b].points[p], [&outcomes, b, p](const Outcome& outcome) { outcomes[b][p] = outcome; });
  }
  drain();
  return outcomes;
}

}  // namespace overdrive::spice
