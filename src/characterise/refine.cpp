#include "characterise/refine.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "core/error.h"

namespace overdrive::characterise {

double Tolerance::at(double value) const { return std::max(pct / 100 * std::abs(value), floor); }

bool Tolerance::misses(double direct, double interpolated) const {
  if (!std::isfinite(direct) || !std::isfinite(interpolated)) return true;
  return std::abs(interpolated - direct) > at(direct);
}

// Both ends solve |d - i| = max(pct |d|, floor) for d; d - pct |d| and d + pct |d| rise with d, so each end is the
// farther of the relative and the floor's solution
std::pair<double, double> Tolerance::around(double interpolated) const {
  if (!std::isfinite(interpolated)) fail("a tolerance around a value that is not finite");
  double share = pct / 100;
  if (!(share < 1)) fail("a tolerance of 100 percent or more has no upper end");
  double i = interpolated;
  double high = i >= 0 ? i / (1 - share) : i / (1 + share);
  double low = i >= 0 ? i / (1 + share) : i / (1 - share);
  return {std::min(low, i - floor), std::max(high, i + floor)};
}

Refinement::Refinement(std::vector<double> slews, std::vector<double> loads, size_t quantities, Tolerance tolerance,
                       long rounds, bool probes)
    : slews_(std::move(slews)),
      loads_(std::move(loads)),
      quantities_(quantities),
      tolerance_(tolerance),
      rounds_left_(rounds),
      probing_(probes) {
  if (slews_.size() < 2 || loads_.size() < 2) fail("a refined table needs two points on each axis");
  if (!std::is_sorted(slews_.begin(), slews_.end()) || !std::is_sorted(loads_.begin(), loads_.end()))
    fail("table index must increase");
}

std::vector<Coordinate> Refinement::grid_points() const {
  std::vector<Coordinate> points;
  for (double slew : slews_)
    for (double load : loads_) points.push_back({slew, load});
  return points;
}

std::vector<Coordinate> Refinement::centres() const {
  std::vector<Coordinate> points;
  for (size_t i = 0; i + 1 < slews_.size(); ++i)
    for (size_t j = 0; j + 1 < loads_.size(); ++j)
      points.push_back({(slews_[i] + slews_[i + 1]) / 2, (loads_[j] + loads_[j + 1]) / 2});
  return points;
}

std::vector<Coordinate> Refinement::missing(const std::vector<Coordinate>& points) const {
  std::vector<Coordinate> out;
  for (auto& point : points)
    if (!known_.count(point)) out.push_back(point);
  return out;
}

void Refinement::supply(const Coordinate& point, const Quantities& values) {
  if (values.size() != quantities_) fail("refinement supplied the wrong number of quantities");
  known_[point] = values;
}

bool Refinement::centre_misses(size_t i, size_t j, std::string* text) const {
  Coordinate centre{(slews_[i] + slews_[i + 1]) / 2, (loads_[j] + loads_[j + 1]) / 2};
  auto& direct = known_.at(centre);
  for (size_t q = 0; q < quantities_; ++q) {
    double interpolated = 0;
    for (size_t a : {i, i + 1})
      for (size_t b : {j, j + 1}) interpolated += known_.at({slews_[a], loads_[b]})[q] / 4;
    if (tolerance_.misses(direct[q], interpolated)) {
      if (text) {
        char line[256];
        std::snprintf(line, sizeof line, "quantity %zu at slew %.4g ps, load %.4g fF: table gives %.4g ps, direct run %.4g ps", q,
                      centre.first * 1e12, centre.second * 1e15, interpolated * 1e12, direct[q] * 1e12);
        *text = line;
      }
      return true;
    }
  }
  return false;
}

bool Refinement::edge_misses(const Coordinate& point, const Coordinate& a, const Coordinate& b) const {
  auto& direct = known_.at(point);
  for (size_t q = 0; q < quantities_; ++q)
    if (tolerance_.misses(direct[q], (known_.at(a)[q] + known_.at(b)[q]) / 2)) return true;
  return false;
}

std::vector<Coordinate> Refinement::wanted() {
  while (!done_) {
    if (stage_ == Stage::grid) {
      auto need = missing(grid_points());
      if (!need.empty()) return need;
      if (!probing_) {
        done_ = true;
        break;
      }
      stage_ = Stage::centres;
    }
    if (stage_ == Stage::centres) {
      auto need = missing(centres());
      if (!need.empty()) {
        probes_ += static_cast<long>(need.size());
        return need;
      }
      missed_cells_.clear();
      misses_.clear();
      for (size_t i = 0; i + 1 < slews_.size(); ++i)
        for (size_t j = 0; j + 1 < loads_.size(); ++j) {
          std::string text;
          if (centre_misses(i, j, &text)) {
            missed_cells_.push_back({i, j});
            misses_.push_back(text);
          }
        }
      if (missed_cells_.empty() || rounds_left_ <= 0) {
        done_ = true;
        break;
      }
      stage_ = Stage::edges;
    }
    if (stage_ == Stage::edges) {
      std::vector<Coordinate> edges;
      for (auto [i, j] : missed_cells_) {
        edges.push_back({(slews_[i] + slews_[i + 1]) / 2, loads_[j]});
        edges.push_back({slews_[i], (loads_[j] + loads_[j + 1]) / 2});
      }
      auto need = missing(edges);
      if (!need.empty()) {
        probes_ += static_cast<long>(need.size());
        return need;
      }
      split();
      --rounds_left_;
      stage_ = Stage::grid;
    }
  }
  return {};
}

void Refinement::split() {
  std::set<size_t> slew_splits, load_splits;
  for (auto [i, j] : missed_cells_) {
    Coordinate slew_edge{(slews_[i] + slews_[i + 1]) / 2, loads_[j]};
    Coordinate load_edge{slews_[i], (loads_[j] + loads_[j + 1]) / 2};
    bool along_slew = edge_misses(slew_edge, {slews_[i], loads_[j]}, {slews_[i + 1], loads_[j]});
    bool along_load = edge_misses(load_edge, {slews_[i], loads_[j]}, {slews_[i], loads_[j + 1]});
    // a miss that shows at the centre only is a cross term, so both axes get a point
    if (along_slew || !along_load) slew_splits.insert(i);
    if (along_load || !along_slew) load_splits.insert(j);
  }
  std::vector<double> slews = slews_, loads = loads_;
  for (size_t i : slew_splits) slews.push_back((slews_[i] + slews_[i + 1]) / 2);
  for (size_t j : load_splits) loads.push_back((loads_[j] + loads_[j + 1]) / 2);
  std::sort(slews.begin(), slews.end());
  std::sort(loads.begin(), loads.end());
  slews_ = slews;
  loads_ = loads;
}

Eigen::MatrixXd Refinement::table(size_t quantity) const {
  if (!done_) fail("refinement asked for a table before it ended");
  Eigen::MatrixXd values(static_cast<long>(slews_.size()), static_cast<long>(loads_.size()));
  for (size_t i = 0; i < slews_.size(); ++i)
    for (size_t j = 0; j < loads_.size(); ++j) values(static_cast<long>(i), static_cast<long>(j)) = known_.at({slews_[i], loads_[j]})[quantity];
  return values;
}

}  // namespace overdrive::characterise
