#include "characterise/constraint_table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <optional>
#include <set>

#include "core/error.h"

namespace overdrive::characterise {

// Rounding here keeps the written index the one that was searched, to within the last bit of the number read back
double index_line(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return std::strtod(text, nullptr);
}

std::vector<double> searched_index(std::vector<double> read, const std::vector<double>& kit) {
  for (auto& value : read) {
    auto line = std::find_if(kit.begin(), kit.end(), [&](double k) { return std::abs(k - value) <= 1e-9 * std::abs(k); });
    value = line != kit.end() ? *line : index_line(value);
  }
  return read;
}

double predict_on_line(const std::vector<double>& at, const std::vector<double>& values, double x) {
  if (at.size() != values.size() || at.size() < 2 || at.size() > 3) fail("internal: a prediction needs two or three neighbours");
  for (size_t a = 0; a < at.size(); ++a)
    for (size_t b = a + 1; b < at.size(); ++b)
      if (!(std::abs(at[a] - at[b]) > 0)) fail("internal: a prediction from two neighbours at one slew");
  double sum = 0;
  for (size_t k = 0; k < at.size(); ++k) {
    double weight = 1;
    for (size_t m = 0; m < at.size(); ++m)
      if (m != k) weight *= (x - at[m]) / (at[k] - at[m]);
    sum += weight * values[k];
  }
  return sum;
}

SearchStart start_on_line(const std::vector<double>& at, const std::vector<double>& values, double x, const SearchLimits& limits) {
  if (at.size() == 1) return SearchStart::warm(values.front());
  double linear = predict_on_line({at[0], at[1]}, {values[0], values[1]}, x);
  if (at.size() == 2) return SearchStart::warm(linear, 2);
  double quadratic = predict_on_line(at, values, x);
  double apart = std::abs(quadratic - linear);
  if (apart <= limits.resolution * limits.band.at(linear)) return SearchStart::predicted(quadratic);
  return SearchStart::warm(apart <= limits.band.at(linear) ? quadratic : linear, 2);
}

SearchStart start_between(const std::vector<double>& lines, const std::vector<double>& values, double x, const SearchLimits& limits) {
  if (lines.size() != values.size() || lines.size() < 2) fail("internal: a start between lines needs two of them");
  std::vector<size_t> nearest(lines.size());
  for (size_t k = 0; k < lines.size(); ++k) nearest[k] = k;
  std::stable_sort(nearest.begin(), nearest.end(),
                   [&](size_t a, size_t b) { return std::abs(lines[a] - x) < std::abs(lines[b] - x); });
  std::vector<double> at, known;
  for (size_t k = 0; k < std::min<size_t>(3, nearest.size()); ++k) {
    at.push_back(lines[nearest[k]]);
    known.push_back(values[nearest[k]]);
  }
  double parabola = predict_on_line(at, known, x);
  double line = predict_on_line({at[0], at[1]}, {known[0], known[1]}, x);
  if (std::abs(parabola - line) > 4 * limits.band.at(line)) return SearchStart::warm(line);
  return SearchStart::predicted(parabola);
}

namespace {


bool on_line(const std::vector<double>& axis, double value) {
  double span = axis.back() - axis.front();
  for (double line : axis)
    if (std::abs(line - value) <= 1e-9 * std::abs(span)) return true;
  return false;
}

std::vector<double> with_point(std::vector<double> axis, double value) {
  axis.push_back(index_line(value));
  std::sort(axis.begin(), axis.end());
  axis.erase(std::unique(axis.begin(), axis.end()), axis.end());
  return axis;
}

// Feeds every open search the verdicts already known, in the order it asked for them. A search that ends goes to
// 'ended', which returns false to stop everything (a failed search); the trials still needed come back.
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
        for (double asked : search.asked())
          if (!verdicts.count({point, asked})) out.push_back({point, asked});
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
                               GridRounds rounds)
    : first_(std::move(first)),
      second_(std::move(second)),
      cold_(std::move(cold)),
      limits_(limits),
      rounds_(rounds),
      probe_rounds_left_(rounds.probe),
      gate_rounds_left_(rounds.gate) {
  if (first_.size() < 2 || second_.empty()) fail("a constraint table needs two points on its first axis");
  for (auto* axis : {&first_, &second_})
    for (size_t k = 1; k < axis->size(); ++k)
      if (!((*axis)[k] > (*axis)[k - 1])) fail("constraint table index must increase");
  if (rounds.probe < 0 || rounds.gate < 0) fail("probe and gate rounds must not be negative");
}

ConstraintGrid ConstraintGrid::reprove(const liberty::Table& committed, ColdBracket cold, SearchLimits limits) {
  committed.check();
  ConstraintGrid grid(committed.index1, committed.index2, std::move(cold), limits, {0, 0});
  grid.committed_ = committed;
  return grid;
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

std::map<Coordinate, double> ConstraintGrid::grid_values() const {
  std::map<Coordinate, double> values;
  for (double x : first_)
    for (double y : second_) {
      auto found = values_.find({x, y});
      if (found != values_.end()) values.insert(*found);
    }
  return values;
}

std::vector<std::pair<Coordinate, int>> ConstraintGrid::probe_points() const {
  std::vector<std::pair<Coordinate, int>> points;
  for (double y : second_)
    for (size_t i = 0; i + 1 < first_.size(); ++i) points.push_back({{(first_[i] + first_[i + 1]) / 2, y}, 0});
  if (!one_axis())
    for (double x : first_)
      for (size_t j = 0; j + 1 < second_.size(); ++j) points.push_back({{x, (second_[j] + second_[j + 1]) / 2}, 1});
  return points;
}

std::vector<Coordinate> ConstraintGrid::gate_points(std::set<Coordinate>* centres) const {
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
      Coordinate centre{along(first_, i, 0.5), along(second_, j, 0.5)};
      points.push_back(centre);
      if (centres) centres->insert(centre);
      points.push_back({along(first_, i, 0.25), along(second_, j, 0.75)});
      points.push_back({along(first_, i, 0.75), along(second_, j, 0.25)});
    }
  return points;
}

std::vector<Trial> ConstraintGrid::pair_of(const Coordinate& point) const {
  auto [low, high] = limits_.band.around(interpolated(point));
  return {{point, high}, {point, low}};
}

// The cell must pass above the band and fail below it
bool ConstraintGrid::pair_misses(const Coordinate& point) const {
  auto trials = pair_of(point);
  return !verdicts_.at(trials[0]) || verdicts_.at(trials[1]);
}

void ConstraintGrid::supply(const Trial& trial, bool pass) {
  verdicts_[trial] = pass;
  auto asked = verdicts_asked_.find(trial);
  if (asked == verdicts_asked_.end()) return;
  ++stats_.verdict_runs;
  if (asked->second.round) ++stats_.round_runs;
  if (asked->second.centre) ++stats_.centre_runs;
  verdicts_asked_.erase(asked);
}

void ConstraintGrid::abandon(const std::string& error) {
  if (error_.empty()) error_ = error;
  stage_ = Stage::done;
}

void ConstraintGrid::add_miss(double error, const std::string& text) {
  found_.push_back({error, text});
  std::stable_sort(found_.begin(), found_.end(), [](const Miss& a, const Miss& b) { return a.error > b.error; });
  misses_.clear();
  for (auto& miss : found_) misses_.push_back(miss.text);
  worst_miss_ = found_.front().error;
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
    if (in_rounds_ && stage_ == Stage::grid) stats_.round_runs += search.runs();
    stats_.most_search_runs = std::max(stats_.most_search_runs, search.runs());
    return true;
  });
}

// Verdict runs are counted as they come back, since a table is asked again while some of them are in flight
std::vector<Trial> ConstraintGrid::count_verdicts(std::vector<Trial> need, const std::set<Coordinate>& centres) {
  for (auto& trial : need) verdicts_asked_.insert({trial, {centres.count(trial.point) != 0, in_rounds_}});
  return need;
}

std::vector<Trial> ConstraintGrid::grid_wanted() {
  // The table before a round of added lines, taken once: every point the round added starts in this same call, before
  // any of its values is known.
  std::optional<liberty::Table> old;
  auto table_before = [&]() -> const liberty::Table& {
    if (old) return *old;
    old.emplace();
    for (double x : first_)
      if (values_.count({x, second_.front()}) && values_.count({x, second_.back()})) old->index1.push_back(x);
    for (double y : second_)
      if (values_.count({first_.front(), y}) && values_.count({first_.back(), y})) old->index2.push_back(y);
    old->values.resize(static_cast<long>(old->index1.size()), static_cast<long>(old->index2.size()));
    for (size_t a = 0; a < old->index1.size(); ++a)
      for (size_t b = 0; b < old->index2.size(); ++b)
        old->values(static_cast<long>(a), static_cast<long>(b)) = values_.at({old->index1[a], old->index2[b]});
    return *old;
  };

  // start the searches whose warm start is known
  for (size_t i = 0; i < first_.size(); ++i)
    for (size_t j = 0; j < second_.size(); ++j) {
      Coordinate point{first_[i], second_[j]};
      if (values_.count(point) || searches_.count(point)) continue;
      SearchStart start;
      if (committed_) {
        start = SearchStart::predicted(committed_->values(static_cast<long>(i), static_cast<long>(j)));
      } else if (first_round_) {
        // along the constrained slew: warm from one neighbour, predicted from two or three
        if (i > 0) {
          auto previous = values_.find({first_[i - 1], second_[j]});
          if (previous == values_.end()) continue;
          std::vector<double> at, values;
          for (size_t back = 1; back <= std::min<size_t>(i, 3); ++back) {
            at.push_back(first_[i - back]);
            values.push_back(values_.at({first_[i - back], second_[j]}));
          }
          start = start_on_line(at, values, first_[i], limits_);
        }
      } else {
        // a point that refinement added starts from the table it splits: on one of its lines, from the values
        // along that line, and elsewhere warm from its interpolated value
        auto& before = table_before();
        auto& first = before.index1;
        auto& second = before.index2;
        auto row = std::find(second.begin(), second.end(), point.second);
        auto column = std::find(first.begin(), first.end(), point.first);
        std::vector<double> along;
        if (row != second.end()) {
          for (size_t a = 0; a < first.size(); ++a) along.push_back(before.values(static_cast<long>(a), row - second.begin()));
          start = start_between(first, along, point.first, limits_);
        } else if (column != first.end() && !one_axis()) {
          for (size_t b = 0; b < second.size(); ++b) along.push_back(before.values(column - first.begin(), static_cast<long>(b)));
          start = start_between(second, along, point.second, limits_);
        } else {
          start = SearchStart::warm(before.at(point.first, point.second));
        }
      }
      auto [cold_fail, cold_pass] = cold_(point);
      searches_.emplace(point, Search(cold_fail, cold_pass, start, limits_));
    }
  return searches_wanted(searches_, values_);
}

// A re-proved table must land where the committed one stands. Searches of a cell whose verdicts are monotonic end on
// the same node of the bisection tree, and a committed value from an older search may sit up to one node lower.
bool ConstraintGrid::moved_from_committed() {
  for (size_t i = 0; i < first_.size(); ++i)
    for (size_t j = 0; j < second_.size(); ++j) {
      Coordinate point{first_[i], second_[j]};
      double committed = committed_->values(static_cast<long>(i), static_cast<long>(j));
      double fresh = values_.at(point);
      // either search may have ended a whole node above the cell, so the larger resolution of the two holds
      double allowed = limits_.resolution * std::max(limits_.band.at(committed), limits_.band.at(fresh));
      if (std::abs(fresh - committed) > allowed)
        add_miss(std::abs(fresh - committed), "at grid point " + where(point) + " the committed table gives " + picoseconds(committed) +
                                                  " and a search now " + picoseconds(fresh) + ", " +
                                                  picoseconds(std::abs(fresh - committed)) + " apart against a resolution of " +
                                                  picoseconds(allowed));
    }
  return !found_.empty();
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
      if (committed_ && moved_from_committed()) {
        stage_ = Stage::done;
        continue;
      }
      stage_ = probe_rounds_left_ > 0 ? Stage::probes : Stage::gate;
    }

    if (stage_ == Stage::probes) {
      // the stage's points and pairs are taken once, because the table is asked again after every verdict
      if (stage_trials_.empty()) {
        for (auto& [point, axis] : probe_points())
          for (auto& trial : pair_of(point)) stage_trials_.push_back(trial);
      }
      std::vector<Trial> need;
      for (auto& trial : stage_trials_)
        if (!known(trial)) need.push_back(trial);
      if (!need.empty()) return count_verdicts(need, {});
      stage_trials_.clear();
      auto probes = probe_points();
      for (auto& [point, axis] : probes) probed_.insert(point);
      stats_.probe_points = static_cast<long>(probed_.size());
      std::set<double> first_splits, second_splits;
      for (auto& [point, axis] : probes)
        if (pair_misses(point)) (axis == 0 ? first_splits : second_splits).insert(axis == 0 ? point.first : point.second);
      if (first_splits.empty() && second_splits.empty()) {
        stage_ = Stage::gate;
      } else {
        for (double x : first_splits) first_ = with_point(first_, x);
        for (double y : second_splits) second_ = with_point(second_, y);
        --probe_rounds_left_;
        first_round_ = false;
        stage_ = Stage::grid;
      }
      continue;
    }

    if (stage_ == Stage::gate) {
      if (stage_trials_.empty()) {
        stage_points_ = gate_points(&stage_centres_);
        for (auto& point : stage_points_)
          for (auto& trial : pair_of(point)) stage_trials_.push_back(trial);
      }
      std::vector<Trial> need;
      for (auto& trial : stage_trials_)
        if (!known(trial)) need.push_back(trial);
      if (!need.empty()) return count_verdicts(need, stage_centres_);
      auto points = std::move(stage_points_);
      auto centres = std::move(stage_centres_);
      stage_trials_.clear();
      stage_points_.clear();
      stage_centres_.clear();
      gated_.insert(points.begin(), points.end());
      centres_gated_.insert(centres.begin(), centres.end());
      stats_.gate_points = static_cast<long>(gated_.size());
      stats_.centre_points = static_cast<long>(centres_gated_.size());

      std::vector<Coordinate> missed;
      for (auto& point : points)
        if (pair_misses(point)) missed.push_back(point);

      // a miss is not yet a verdict on the table: its coordinates join the index, and the table is searched, probed
      // and gated again
      if (!missed.empty() && gate_rounds_left_ > 0) {
        for (auto& point : missed) {
          if (!on_line(first_, point.first)) first_ = with_point(first_, point.first);
          if (!one_axis() && !on_line(second_, point.second)) second_ = with_point(second_, point.second);
        }
        --gate_rounds_left_;
        ++stats_.gate_rounds;
        probe_rounds_left_ = rounds_.probe;
        first_round_ = false;
        in_rounds_ = true;
        stage_ = Stage::grid;
        continue;
      }

      for (auto& point : points) {
        double value = interpolated(point);
        if (pair_misses(point)) {
          auto [cold_fail, cold_pass] = cold_(point);
          gate_interpolated_[point] = value;
          measures_.emplace(point, Search(cold_fail, cold_pass, value, limits_));
        } else {
          auto [low, high] = limits_.band.around(value);
          double band = std::max(high - value, value - low);
          if (band > stats_.worst_gate_band) {
            stats_.worst_gate_band = band;
            stats_.worst_gate_where = where(point);
          }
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
        add_miss(error, "at " + where(point) + " the table gives " + picoseconds(table_value) + " and a direct search " +
                            picoseconds(direct) + ", " + picoseconds(error) + " apart against a band of " +
                            picoseconds(limits_.band.at(direct)) + " at the direct value");
      }
      stage_ = Stage::done;
    }
  }
  return {};
}

std::vector<size_t> histories_between(const std::map<Coordinate, std::vector<size_t>>& near_at, const Coordinate& point,
                                      const std::vector<size_t>& running) {
  std::set<double> firsts, seconds;
  std::map<size_t, long> count;
  for (auto& [at, histories] : near_at) {
    firsts.insert(at.first);
    seconds.insert(at.second);
    for (size_t history : histories) ++count[history];
  }
  if (firsts.empty()) fail("internal: no grid point was checked for the histories near the table");
  auto bracket = [](const std::set<double>& axis, double x) {
    auto above = axis.lower_bound(x);
    if (above == axis.end()) return std::vector<double>{*axis.rbegin()};
    if (*above == x || above == axis.begin()) return std::vector<double>{*above};
    return std::vector<double>{*std::prev(above), *above};
  };
  std::set<size_t> chosen;
  for (double x : bracket(firsts, point.first))
    for (double y : bracket(seconds, point.second)) {
      auto found = near_at.find({x, y});
      if (found != near_at.end()) chosen.insert(found->second.begin(), found->second.end());
    }
  std::vector<size_t> order;
  for (size_t history : running)
    if (chosen.count(history)) order.push_back(history);
  // where no history was near at any corner, as a cell whose verdicts are not monotonic can give, every one runs
  if (order.empty()) order = running;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return count[a] > count[b]; });
  return order;
}

void TrialFeed::pump() {
  if (source_.done()) return;
  for (auto& trial : source_.wanted())
    if (out_.insert(trial).second) send_(trial);
}

void TrialFeed::returned(const Trial& trial) {
  if (!out_.erase(trial)) fail("internal: a constraint run came back that was not sent");
}

void TrialFeed::receive(const Trial& trial, bool pass) {
  returned(trial);
  if (source_.done()) return;
  source_.supply(trial, pass);
  pump();
}

void TrialFeed::fail_run(const Trial& trial, const std::string& error) {
  returned(trial);
  if (!source_.done()) source_.abandon(error);
}

KeptCheck::KeptCheck(liberty::Table kept, SearchLimits limits) : kept_(std::move(kept)), limits_(limits) {
  kept_.check();
  if (kept_.index1.empty() || kept_.index2.empty()) fail("a kept table needs index points to check");
  for (size_t i = 0; i < kept_.index1.size(); ++i)
    for (size_t j = 0; j < kept_.index2.size(); ++j) {
      Coordinate point{kept_.index1[i], kept_.index2[j]};
      double value = kept_.values(static_cast<long>(i), static_cast<long>(j));
      double resolution = limits_.resolution * limits_.band.at(value);
      pairs_.push_back({point, {{point, value + resolution}, {point, value - resolution}}});
    }
}

void KeptCheck::supply(const Trial& trial, bool pass) {
  if (verdicts_.insert({trial, pass}).second) ++runs_;
}

void KeptCheck::abandon(const std::string& error) {
  if (error_.empty()) error_ = error;
  done_ = true;
}

std::vector<Trial> KeptCheck::wanted() {
  if (done_) return {};
  std::vector<Trial> need;
  for (auto& [point, pair] : pairs_)
    for (auto* trial : {&pair.first, &pair.second})
      if (!verdicts_.count(*trial)) need.push_back(*trial);
  if (!need.empty()) return need;
  for (auto& [point, pair] : pairs_) {
    bool above = verdicts_.at(pair.first), below = verdicts_.at(pair.second);
    if (above && !below) continue;
    double kept = (pair.first.margin + pair.second.margin) / 2;
    double resolution = (pair.first.margin - pair.second.margin) / 2;
    std::string where = kept_.index2.size() == 1 && point.second == kept_.index2.front()
                            ? "slew " + picoseconds(point.first)
                            : "constrained slew " + picoseconds(point.first) + ", related slew " + picoseconds(point.second);
    misses_.push_back("at " + where + " the kept table gives " + picoseconds(kept) + ", but the cell " +
                      (above ? "passes " + picoseconds(resolution) + " below it" : "fails " + picoseconds(resolution) + " above it"));
  }
  done_ = true;
  return {};
}

}  // namespace overdrive::characterise
