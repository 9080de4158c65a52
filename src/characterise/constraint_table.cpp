#include "characterise/constraint_table.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "core/error.h"

namespace overdrive::characterise {

namespace {


std::vector<double> with_point(std::vector<double> axis, double value) {
  axis.push_back(value);
  std::sort(axis.begin(), axis.end());
  axis.erase(std::unique(axis.begin(), axis.end()), axis.end());
  return axis;
}

// Feeds every open search the verdicts already known. A search that ends goes to 'ended', which returns false to
// stop everything (a failed search); the trials still needed come back.
template <typename Ended>
std::vector<Trial> advance(std::map<Coordinate, Search>& searches, const std::map<Trial, bool>& verdicts, Ended ended) {
  std::vector<Trial> out;
  std::vector<Coordinate> finished;
  for (auto& [point, search] : searches) {
    while (true) {
      auto margin = search.next();
      if (!margin) {
        if (!ended(point, search)) return {};
        finished.push_back(point);
        break;
      }
      auto found = verdicts.find({point, *margin});
      if (found == verdicts.end()) {
        out.push_back({point, *margin});
        break;
      }
      search.supply(*margin, found->second);
    }
  }
  for (auto& point : finished) searches.erase(point);
  return out;
}

}  // namespace

ConstraintGrid::ConstraintGrid(std::vector<double> first, std::vector<double> second, ColdBracket cold, SearchLimits limits,
                               long probe_rounds)
    : first_(std::move(first)), second_(std::move(second)), cold_(std::move(cold)), limits_(limits), rounds_left_(probe_rounds) {
  if (first_.size() < 2 || second_.empty()) fail("a constraint table needs two points on its first axis");
  for (auto* axis : {&first_, &second_})
    for (size_t k = 1; k < axis->size(); ++k)
      if (!((*axis)[k] > (*axis)[k - 1])) fail("constraint table index must increase");
  if (probe_rounds < 0) fail("probe rounds must not be negative");
}

std::string ConstraintGrid::where(const Coordinate& point) const {
  if (one_axis()) return "slew " + picoseconds(point.first);
  return "constrained slew " + picoseconds(point.first) + ", related slew " + picoseconds(point.second);
}

std::string ConstraintGrid::stage() const {
  static const char* names[] = {"grid", "probes", "gate", "measure", "done"};
  return std::string(names[static_cast<int>(stage_)]) + " " + std::to_string(first_.size()) + "x" + std::to_string(second_.size());
}

liberty::Table ConstraintGrid::table() const {
  liberty::Table table;
  table.index1 = first_;
  table.index2 = second_;
  table.values.resize(static_cast<long>(first_.size()), static_cast<long>(second_.size()));
  for (size_t i = 0; i < first_.size(); ++i)
    for (size_t j = 0; j < second_.size(); ++j) {
      auto found = values_.find({first_[i], second_[j]});
      if (found == values_.end()) fail("constraint table asked for before its grid was searched");
      table.values(static_cast<long>(i), static_cast<long>(j)) = found->second;
    }
  return table;
}

double ConstraintGrid::interpolated(const Coordinate& point) const { return table().at(point.first, point.second); }

std::vector<std::pair<Coordinate, int>> ConstraintGrid::probe_points() const {
  std::vector<std::pair<Coordinate, int>> points;
  for (double y : second_)
    for (size_t i = 0; i + 1 < first_.size(); ++i) points.push_back({{(first_[i] + first_[i + 1]) / 2, y}, 0});
  if (!one_axis())
    for (double x : first_)
      for (size_t j = 0; j + 1 < second_.size(); ++j) points.push_back({{x, (second_[j] + second_[j + 1]) / 2}, 1});
  return points;
}

std::vector<Coordinate> ConstraintGrid::gate_points() const {
  std::vector<Coordinate> points;
  auto along = [](const std::vector<double>& axis, size_t k, double share) { return axis[k] + share * (axis[k + 1] - axis[k]); };
  for (double y : second_)
    for (size_t i = 0; i + 1 < first_.size(); ++i)
      for (double share : {1.0 / 3, 2.0 / 3}) points.push_back({along(first_, i, share), y});
  if (one_axis()) return points;
  for (double x : first_)
    for (size_t j = 0; j + 1 < second_.size(); ++j)
      for (double share : {1.0 / 3, 2.0 / 3}) points.push_back({x, along(second_, j, share)});
  for (size_t i = 0; i + 1 < first_.size(); ++i)
    for (size_t j = 0; j + 1 < second_.size(); ++j) {
      points.push_back({along(first_, i, 0.25), along(second_, j, 0.75)});
      points.push_back({along(first_, i, 0.75), along(second_, j, 0.25)});
    }
  return points;
}

std::vector<Trial> ConstraintGrid::pair_of(const Coordinate& point) const {
  double value = interpolated(point);
  double band = limits_.band.at(value);
  return {{point, value + band}, {point, value - band}};
}

// The cell must pass above the band and fail below it
bool ConstraintGrid::pair_misses(const Coordinate& point) const {
  auto trials = pair_of(point);
  return !verdicts_.at(trials[0]) || verdicts_.at(trials[1]);
}

void ConstraintGrid::supply(const Trial& trial, bool pass) { verdicts_[trial] = pass; }

void ConstraintGrid::abandon(const std::string& error) {
  if (error_.empty()) error_ = error;
  stage_ = Stage::done;
}

std::vector<Trial> ConstraintGrid::searches_wanted(std::map<Coordinate, Search>& searches, std::map<Coordinate, double>& results) {
  return advance(searches, verdicts_, [&](const Coordinate& point, const Search& search) {
    if (search.failed()) {
      abandon("search at " + where(point) + ": " + search.error());
      return false;
    }
    results[point] = search.value();
    ++stats_.searches;
    stats_.search_runs += search.runs();
    stats_.most_search_runs = std::max(stats_.most_search_runs, search.runs());
    return true;
  });
}

std::vector<Trial> ConstraintGrid::grid_wanted() {
  // start the searches whose warm start is known
  for (size_t i = 0; i < first_.size(); ++i)
    for (size_t j = 0; j < second_.size(); ++j) {
      Coordinate point{first_[i], second_[j]};
      if (values_.count(point) || searches_.count(point)) continue;
      std::optional<double> guess;
      if (first_round_) {
        if (i > 0) {
          auto previous = values_.find({first_[i - 1], second_[j]});
          if (previous == values_.end()) continue;
          guess = previous->second;
        }
      } else {
        // a point that refinement added starts from the table it splits
        std::vector<double> first, second;
        for (double x : first_)
          if (values_.count({x, second_.front()}) && values_.count({x, second_.back()})) first.push_back(x);
        for (double y : second_)
          if (values_.count({first_.front(), y}) && values_.count({first_.back(), y})) second.push_back(y);
        liberty::Table old;
        old.index1 = first;
        old.index2 = second;
        old.values.resize(static_cast<long>(first.size()), static_cast<long>(second.size()));
        for (size_t a = 0; a < first.size(); ++a)
          for (size_t b = 0; b < second.size(); ++b) old.values(static_cast<long>(a), static_cast<long>(b)) = values_.at({first[a], second[b]});
        guess = old.at(point.first, point.second);
      }
      auto [cold_fail, cold_pass] = cold_(point);
      searches_.emplace(point, Search(cold_fail, cold_pass, guess, limits_));
    }
  return searches_wanted(searches_, values_);
}

std::vector<Trial> ConstraintGrid::wanted() {
  while (stage_ != Stage::done && error_.empty()) {
    if (stage_ == Stage::grid) {
      // a search that ends here can let the next row start, so go round until nothing more ends
      size_t known_before = values_.size();
      auto need = grid_wanted();
      if (!error_.empty()) return {};
      if (!need.empty()) return need;
      if (values_.size() < first_.size() * second_.size()) {
        if (values_.size() == known_before) fail("internal: constraint grid stalled");
        continue;
      }
      stage_ = Stage::probes;
    }

    if (stage_ == Stage::probes) {
      auto probes = probe_points();
      std::vector<Trial> need;
      for (auto& [point, axis] : probes)
        for (auto& trial : pair_of(point))
          if (!known(trial)) need.push_back(trial);
      if (!need.empty()) {
        stats_.verdict_runs += static_cast<long>(need.size());
        return need;
      }
      for (auto& [point, axis] : probes) probed_.insert(point);
      stats_.probe_points = static_cast<long>(probed_.size());
      std::set<double> first_splits, second_splits;
      for (auto& [point, axis] : probes)
        if (pair_misses(point)) (axis == 0 ? first_splits : second_splits).insert(axis == 0 ? point.first : point.second);
      if ((first_splits.empty() && second_splits.empty()) || rounds_left_ <= 0) {
        stage_ = Stage::gate;
      } else {
        for (double x : first_splits) first_ = with_point(first_, x);
        for (double y : second_splits) second_ = with_point(second_, y);
        --rounds_left_;
        first_round_ = false;
        stage_ = Stage::grid;
      }
      continue;
    }

    if (stage_ == Stage::gate) {
      auto points = gate_points();
      std::vector<Trial> need;
      for (auto& point : points)
        for (auto& trial : pair_of(point))
          if (!known(trial)) need.push_back(trial);
      if (!need.empty()) {
        stats_.verdict_runs += static_cast<long>(need.size());
        return need;
      }
      stats_.gate_points = static_cast<long>(points.size());
      for (auto& point : points) {
        double value = interpolated(point);
        if (pair_misses(point)) {
          auto [cold_fail, cold_pass] = cold_(point);
          gate_interpolated_[point] = value;
          measures_.emplace(point, Search(cold_fail, cold_pass, value, limits_));
        } else if (limits_.band.at(value) > stats_.worst_gate_band) {
          stats_.worst_gate_band = limits_.band.at(value);
          stats_.worst_gate_where = where(point);
        }
      }
      stage_ = measures_.empty() ? Stage::done : Stage::measure;
      continue;
    }

    if (stage_ == Stage::measure) {
      auto need = searches_wanted(measures_, measured_);
      if (!error_.empty()) return {};
      if (!need.empty()) return need;
      for (auto& [point, direct] : measured_) {
        double table_value = gate_interpolated_.at(point);
        double error = std::abs(table_value - direct);
        worst_miss_ = std::max(worst_miss_, error);
        misses_.push_back("at " + where(point) + " the table gives " + picoseconds(table_value) + " and a direct search " + picoseconds(direct) +
                          ", " + picoseconds(error) + " apart against a band of " + picoseconds(limits_.band.at(direct)));
      }
      stage_ = Stage::done;
    }
  }
  return {};
}

KeptCheck::KeptCheck(liberty::Table kept, std::vector<Coordinate> points, ConstraintGrid::ColdBracket cold,
                     SearchLimits limits)
    : kept_(std::move(kept)), limits_(limits) {
  kept_.check();
  if (points.empty()) fail("a kept table needs points to check");
  for (auto& point : points) {
    double value = kept_.at(point.first, point.second);
    auto [cold_fail, cold_pass] = cold(point);
    open_.emplace(point, Search(cold_fail, cold_pass, value, limits_));
  }
}

void KeptCheck::abandon(const std::string& error) {
  if (error_.empty()) error_ = error;
  done_ = true;
}

std::vector<Trial> KeptCheck::wanted() {
  if (done_) return {};
  auto out = advance(open_, verdicts_, [&](const Coordinate& point, const Search& search) {
    if (search.failed()) {
      abandon("search at slews " + picoseconds(point.first) + " and " + picoseconds(point.second) + ": " + search.error());
      return false;
    }
    // two searches of the same cell end within one resolution of each other
    double kept = kept_.at(point.first, point.second);
    double fresh = search.value();
    double allowed = std::max(search.resolution(), limits_.resolution * limits_.band.at(kept));
    if (std::abs(fresh - kept) > allowed)
      misses_.push_back("at slews " + picoseconds(point.first) + " and " + picoseconds(point.second) + " the kept table gives " + picoseconds(kept) +
                        " and a search now " + picoseconds(fresh));
    ++searches_;
    runs_ += search.runs();
    most_runs_ = std::max(most_runs_, search.runs());
    return true;
  });
  if (open_.empty()) done_ = true;
  return out;
}

}  // namespace overdrive::characterise
