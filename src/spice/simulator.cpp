#include "spice/simulator.h"

#include <algorithm>

#include "core/error.h"

namespace fs = std::filesystem;

namespace overdrive::spice {

Simulator::Simulator(Kit kit, fs::path build_root, int jobs, long max_points)
    : kit_(std::move(kit)), cache_(build_root / "cache"), max_points_(max_points) {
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

std::vector<std::vector<Outcome>> Simulator::run(const std::vector<Batch>& batches) {
  std::vector<std::vector<Outcome>> outcomes(batches.size());
  struct Slot {
    size_t batch;
    std::vector<size_t> points;
    std::vector<std::string> keys;
  };
  std::vector<Slot> slots;
  std::vector<nlohmann::json> jobs;

  // cache first, then one job per chunk of missing points of a deck
  size_t missing = 0;
  std::vector<std::vector<std::pair<size_t, std::string>>> misses(batches.size());
  for (size_t b = 0; b < batches.size(); ++b) {
    auto& batch = batches[b];
    outcomes[b].resize(batch.points.size());
    if (batch.points.empty()) continue;
    auto deck_key = digest(batch.deck);
    for (size_t p = 0; p < batch.points.size(); ++p) {
      auto key = point_key(deck_key, point_json(batch.points[p]));
      if (auto hit = cache_.get(key)) {
        outcomes[b][p].ok = true;
        outcomes[b][p].cached = true;
        outcomes[b][p].observations = measure::observations_from_json(*hit);
        ++cached_;
      } else {
        misses[b].push_back({p, key});
        ++missing;
      }
    }
  }
  // two jobs a worker at most, and four points a job at least, so a deck is not loaded for one run
  size_t workers = static_cast<size_t>(std::max(1, pool_->size()));
  size_t chunk = std::max<size_t>(4, (missing + 2 * workers - 1) / (2 * workers));
  for (size_t b = 0; b < batches.size(); ++b) {
    for (size_t start = 0; start < misses[b].size(); start += chunk) {
      Slot slot{b, {}, {}};
      nlohmann::json points = nlohmann::json::array();
      for (size_t k = start; k < std::min(misses[b].size(), start + chunk); ++k) {
        slot.points.push_back(misses[b][k].first);
        slot.keys.push_back(misses[b][k].second);
        points.push_back(point_json(batches[b].points[misses[b][k].first]));
      }
      jobs.push_back({{"deck", batches[b].deck}, {"points", points}});
      slots.push_back(slot);
    }
  }
  if (jobs.empty()) return outcomes;

  auto replies = pool_->run(jobs);
  for (size_t j = 0; j < jobs.size(); ++j) {
    auto& slot = slots[j];
    auto& results = replies[j].at("results");
    if (results.size() != slot.points.size()) fail("worker returned the wrong number of results");
    for (size_t k = 0; k < slot.points.size(); ++k) {
      auto& outcome = outcomes[slot.batch][slot.points[k]];
      auto& result = results[k];
      ++simulated_;
      if (result.at("ok").get<bool>()) {
        outcome.ok = true;
        outcome.observations = measure::observations_from_json(result.at("observations"));
        cache_.put(slot.keys[k], result.at("observations"));
      } else {
        outcome.ok = false;
        outcome.error = result.at("error").get<std::string>();
      }
    }
  }
  return outcomes;
}

}  // namespace overdrive::spice
