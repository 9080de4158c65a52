#pragma once

#include <functional>
#include <map>
#include <optional>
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
  long centre_points = 0;  // gate points at cell centres
  long verdict_runs = 0;
  long centre_runs = 0;    // verdict runs at cell centres
  long gate_rounds = 0;    // rounds of index lines added after a gate miss
  long round_runs = 0;     // search and verdict runs of those rounds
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
  // A trial that is half of a verdict pair between grid points (a probe or gate point), not a search
  virtual bool between(const Trial& trial) const { return false; }
  // The value at every grid point searched so far
  virtual std::map<Coordinate, double> grid_values() const { return {}; }
};

// One table's runs kept in flight. Every trial the source wants that is not already out is sent once; a verdict that
// comes back is supplied and the source asked again at once, so a table moves on as its own runs return. A run that
// fails abandons the table, and runs of it still out are dropped when they return.
class TrialFeed {
 public:
  using Send = std::function<void(const Trial&)>;
  TrialFeed(TrialSource& source, Send send) : source_(source), send_(std::move(send)) {}

  void pump();
  void receive(const Trial& trial, bool pass);
  void fail_run(const Trial& trial, const std::string& error);
  bool done() const { return source_.done(); }
  size_t out() const { return out_.size(); }

 private:
  void returned(const Trial& trial);
  TrialSource& source_;
  Send send_;
  std::set<Trial> out_;
};

// An index line added by refinement, rounded to the six significant digits that Liberty is written with
double index_line(double value);

// An index read back from Liberty as the audit searched it: a kit line as the kit gives it, and an added line as
// refinement rounded it, so a re-proof runs at the same points and finds their runs in the cache
std::vector<double> searched_index(std::vector<double> read, const std::vector<double>& kit);

// The value at x on an index line from two neighbours (a straight line) or three (a parabola) at other slews
double predict_on_line(const std::vector<double>& at, const std::vector<double>& values, double x);

// How a search on an index line starts from its neighbours there, nearest first. One neighbour gives a warm start at
// the node four bands wide around its value. Two give a straight line, and the search starts warm at the node two
// bands wide around it. Three give a parabola as well: where it agrees with the line within one search resolution,
// the search starts with a verdict pair on the node around it, one resolution wide; otherwise it starts warm, two
// bands wide, around the parabola where the two agree within a band and around the line where they do not.
SearchStart start_on_line(const std::vector<double>& at, const std::vector<double>& values, double x, const SearchLimits& limits);

// How a search at a point that refinement added starts, from the values of the table before the round along a line
// through the point: a verdict pair, one resolution wide, around the parabola through the three lines nearest the
// point (the straight line where the table has two). Where the parabola strays more than four bands from the
// straight line through the two nearest, the search starts warm, four bands wide, around the straight line.
SearchStart start_between(const std::vector<double>& lines, const std::vector<double>& values, double x, const SearchLimits& limits);

// The histories of a constraint bench to run at a point between grid points: those that failed a band below the
// table at a corner of the point's grid cell (at an end of its interval on an index line), ordered by the number of
// grid points at which each did, most first, ties in the order given. 'near_at' holds every checked grid point, with
// the histories near the table there.
std::vector<size_t> histories_between(const std::map<Coordinate, std::vector<size_t>>& near_at, const Coordinate& point,
                                      const std::vector<size_t>& running);

struct GridRounds {
  long probe = 3;  // rounds of midpoints added where a probe on an index line misses
  long gate = 2;   // rounds of index lines added through the gate points that miss
};

// A constraint table built by bisection at its grid points, refined where a verdict at the midpoint of an interval
// on an index line misses the band, and then gated at points that no table run used. A probe or gate point is a
// verdict of two runs: the cell must pass at the greatest margin that the interpolated one lies within the band of,
// and fail at the least, the band being taken at that margin. A gate point that misses adds its coordinates to the index, and
// the table is searched, probed and gated again, for a set number of rounds; only a table that still misses is left
// out. A second axis of one point makes a one-axis table (pulse widths).
class ConstraintGrid : public TrialSource {
 public:
  using ColdBracket = std::function<std::pair<double, double>(const Coordinate&)>;  // failing end, passing end

  ConstraintGrid(std::vector<double> first, std::vector<double> second, ColdBracket cold, SearchLimits limits,
                 GridRounds rounds);

  // A committed table proved again: every point of its index searched, warm from its value, and the gate taken at the
  // same points as when it was built, with no probes and no rounds. A grid point whose search lands further than one
  // search resolution from the committed value is a miss, and so is every gate point that misses.
  static ConstraintGrid reprove(const liberty::Table& committed, ColdBracket cold, SearchLimits limits);

  std::vector<Trial> wanted() override;
  void supply(const Trial& trial, bool pass) override;
  void abandon(const std::string& error) override;

  bool done() const override { return stage_ == Stage::done; }
  std::string stage() const override;  // grid, probes, gate, measure or done, with the index size
  bool between(const Trial& trial) const override { return verdicts_asked_.count(trial) != 0; }
  std::map<Coordinate, double> grid_values() const override;
  bool failed() const { return !error_.empty(); }
  const std::string& error() const { return error_; }
  bool passed_gate() const { return done() && !failed() && misses_.empty(); }

  liberty::Table table() const;  // margins at the grid, seconds
  const std::vector<std::string>& misses() const { return misses_; }  // the worst first
  double worst_miss() const { return worst_miss_; }  // largest measured error at a missed point, seconds
  const ConstraintStats& stats() const { return stats_; }
  const std::vector<double>& first() const { return first_; }
  const std::vector<double>& second() const { return second_; }

  // Points that no grid run used: one third and two thirds along every interval of every index line, and inside
  // every cell its centre and one quarter and three quarters along the two axes, unequal on the two. The centres
  // come back in 'centres' where it is given.
  std::vector<Coordinate> gate_points(std::set<Coordinate>* centres = nullptr) const;
  // Midpoints of every interval on the index lines, with the axis each would split (0 or 1)
  std::vector<std::pair<Coordinate, int>> probe_points() const;

 private:
  enum class Stage { grid, probes, gate, measure, done };
  struct Miss {
    double error;
    std::string text;
  };
  bool one_axis() const { return second_.size() == 1; }
  double interpolated(const Coordinate& point) const;
  bool known(const Trial& trial) const { return verdicts_.count(trial) != 0; }
  std::vector<Trial> pair_of(const Coordinate& point) const;
  bool pair_misses(const Coordinate& point) const;
  std::vector<Trial> grid_wanted();
  std::vector<Trial> searches_wanted(std::map<Coordinate, Search>& searches, std::map<Coordinate, double>& results);
  std::vector<Trial> count_verdicts(std::vector<Trial> need, const std::set<Coordinate>& centres);
  bool moved_from_committed();
  void add_miss(double error, const std::string& text);
  std::string where(const Coordinate& point) const;

  std::vector<double> first_, second_;
  ColdBracket cold_;
  SearchLimits limits_;
  GridRounds rounds_;
  long probe_rounds_left_;
  long gate_rounds_left_;
  bool first_round_ = true;
  bool in_rounds_ = false;
  std::optional<liberty::Table> committed_;
  Stage stage_ = Stage::grid;
  std::map<Coordinate, double> values_;
  std::map<Coordinate, Search> searches_;
  std::map<Trial, bool> verdicts_;
  struct Asked {
    bool centre;
    bool round;
  };
  std::map<Trial, Asked> verdicts_asked_;
  std::vector<Trial> stage_trials_;
  std::vector<Coordinate> stage_points_;
  std::set<Coordinate> stage_centres_;
  std::set<Coordinate> probed_;
  std::set<Coordinate> gated_;
  std::set<Coordinate> centres_gated_;
  std::map<Coordinate, double> gate_interpolated_;
  std::map<Coordinate, Search> measures_;
  std::map<Coordinate, double> measured_;
  std::vector<Miss> found_;
  std::vector<std::string> misses_;
  double worst_miss_ = 0;
  std::string error_;
  ConstraintStats stats_;
};

// A committed table kept without a new grid. At each of its index points the cell must pass at the kept value plus
// the search resolution and fail at it less, two runs where a search takes about eight, or the table no longer
// describes the cell.
class KeptCheck : public TrialSource {
 public:
  KeptCheck(liberty::Table kept, SearchLimits limits);

  std::vector<Trial> wanted() override;
  void supply(const Trial& trial, bool pass) override;
  void abandon(const std::string& error) override;
  bool done() const override { return done_; }
  std::string stage() const override { return done_ ? "kept check done" : "kept check"; }

  bool failed() const { return !error_.empty(); }
  const std::string& error() const { return error_; }
  const std::vector<std::string>& misses() const { return misses_; }  // points that moved
  const liberty::Table& kept() const { return kept_; }
  long points() const { return static_cast<long>(pairs_.size()); }
  long runs() const { return runs_; }

 private:
  liberty::Table kept_;
  SearchLimits limits_;
  std::vector<std::pair<Coordinate, std::pair<Trial, Trial>>> pairs_;  // above and below the kept value
  std::map<Trial, bool> verdicts_;
  std::vector<std::string> misses_;
  std::string error_;
  bool done_ = false;
  long runs_ = 0;
};

}  // namespace overdrive::characterise
