#pragma once

#include <functional>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "characterise/refine.h"
#include "characterise/search.h"
#include "liberty/table.h"

namespace overdrive::characterise {

// One run of a constraint bench: the index point (constrained slew, related slew) and the margin
struct Trial {
  Coordinate point;
  double margin = 0;
  bool operator<(const Trial& other) const {
    return point != other.point ? point < other.point : margin < other.margin;
  }
};

struct ConstraintStats {
  long searches = 0;
  long search_runs = 0;
  long most_search_runs = 0;
  long probe_points = 0;
  long gate_points = 0;
  long verdict_runs = 0;
  long reference_runs = 0;
  std::string index;  // such as 6x9
  double worst_gate_band = 0;     // largest band a passing gate point was held to, seconds
  std::string worst_gate_where;
};

// What drives the runs of one constraint table
class TrialSource {
 public:
  virtual ~TrialSource() = default;
  virtual std::vector<Trial> wanted() = 0;  // the runs needed next; empty once done or failed
  virtual void supply(const Trial& trial, bool pass) = 0;
  virtual void abandon(const std::string& error) = 0;
  virtual bool done() const = 0;
  virtual std::string stage() const = 0;
};

// A constraint table built by bisection at its grid points, refined where a verdict at the midpoint of an interval
// on an index line misses the band, and then gated at points that no table run used. A probe or gate point is a
// verdict of two runs: the cell must pass at the interpolated margin plus the band and fail at it less the band.
// A second axis of one point makes a one-axis table (pulse widths).
class ConstraintGrid : public TrialSource {
 public:
  using ColdBracket = std::function<std::pair<double, double>(const Coordinate&)>;  // failing end, passing end

  ConstraintGrid(std::vector<double> first, std::vector<double> second, ColdBracket cold, SearchLimits limits,
                 long probe_rounds);

  // The runs needed next; empty once the table is done or has failed
  std::vector<Trial> wanted() override;
  void supply(const Trial& trial, bool pass) override;
  void abandon(const std::string& error) override;

  bool done() const override { return stage_ == Stage::done; }
  std::string stage() const override;  // grid, probes, gate, measure or done, with the index size
  bool failed() const { return !error_.empty(); }
  const std::string& error() const { return error_; }
  bool passed_gate() const { return done() && !failed() && misses_.empty(); }

  liberty::Table table() const;  // margins at the grid, seconds
  const std::vector<std::string>& misses() const { return misses_; }
  double worst_miss() const { return worst_miss_; }  // largest measured error at a missed gate point, seconds
  const ConstraintStats& stats() const { return stats_; }
  const std::vector<double>& first() const { return first_; }
  const std::vector<double>& second() const { return second_; }

  // Points that no grid run used: one third and two thirds along every interval of every index line, and one quarter
  // and three quarters inside every cell, unequal on the two axes
  std::vector<Coordinate> gate_points() const;
  // Midpoints of every interval on the index lines, with the axis each would split (0 or 1)
  std::vector<std::pair<Coordinate, int>> probe_points() const;

 private:
  enum class Stage { grid, probes, gate, measure, done };
  bool one_axis() const { return second_.size() == 1; }
  double interpolated(const Coordinate& point) const;
  bool known(const Trial& trial) const { return verdicts_.count(trial) != 0; }
  std::vector<Trial> pair_of(const Coordinate& point) const;
  bool pair_misses(const Coordinate& point) const;
  std::vector<Trial> grid_wanted();
  std::vector<Trial> searches_wanted(std::map<Coordinate, Search>& searches, std::map<Coordinate, double>& results);
  std::string where(const Coordinate& point) const;

  std::vector<double> first_, second_;
  ColdBracket cold_;
  SearchLimits limits_;
  long rounds_left_;
  bool first_round_ = true;
  Stage stage_ = Stage::grid;
  std::map<Coordinate, double> values_;
  std::map<Coordinate, Search> searches_;
  std::map<Trial, bool> verdicts_;
  std::set<Coordinate> probed_;
  std::map<Coordinate, double> gate_interpolated_;
  std::map<Coordinate, Search> measures_;
  std::map<Coordinate, double> measured_;
  std::vector<std::string> misses_;
  double worst_miss_ = 0;
  std::string error_;
  ConstraintStats stats_;
};

// A committed table kept without a new grid: a search at each of the given points, warm from the kept value, must
// land within its resolution of it, or the table no longer describes the cell
class KeptCheck : public TrialSource {
 public:
  KeptCheck(liberty::Table kept, std::vector<Coordinate> points, ConstraintGrid::ColdBracket cold, SearchLimits limits);

  std::vector<Trial> wanted() override;
  void supply(const Trial& trial, bool pass) override { verdicts_[trial] = pass; }
  void abandon(const std::string& error) override;
  bool done() const override { return done_; }
  std::string stage() const override { return done_ ? "kept check done" : "kept check"; }

  bool failed() const { return !error_.empty(); }
  const std::string& error() const { return error_; }
  const std::vector<std::string>& misses() const { return misses_; }  // points that moved
  const liberty::Table& kept() const { return kept_; }
  long searches() const { return searches_; }
  long runs() const { return runs_; }
  long most_runs() const { return most_runs_; }

 private:
  liberty::Table kept_;
  SearchLimits limits_;
  std::map<Coordinate, Search> open_;
  std::map<Trial, bool> verdicts_;
  std::vector<std::string> misses_;
  std::string error_;
  bool done_ = false;
  long searches_ = 0, runs_ = 0, most_runs_ = 0;
};

}  // namespace overdrive::characterise
