#pragma once

#include <optional>
#include <string>
#include <vector>

#include "characterise/refine.h"

namespace overdrive::characterise {

// The constraint band is the specification's worst error between grid points, 5 percent or 2 ps
using Band = Tolerance;

struct SearchLimits {
  Band band{5, 2e-12};
  double resolution = 0.25;  // share of the band at the estimate
  long max_runs = 24;        // every run of one search, bracket ends included
};

// How a search enters the tree: at the root, warm at the node at least four bands wide around a guess, or at the
// node around a prediction where a bisection would end, so that a good prediction ends the search in two runs
struct SearchStart {
  enum class Kind { cold, warm, predicted };
  Kind kind = Kind::cold;
  double value = 0;
  double bands = 4;  // the least width of a warm start's node

  static SearchStart cold() { return {}; }
  static SearchStart warm(double guess, double bands = 4) { return {Kind::warm, guess, bands}; }
  static SearchStart predicted(double value) { return {Kind::predicted, value, 0}; }
};

// Bisection for the least passing margin, where larger margins pass. Every margin it runs is an end of a node of the
// tree that halving the cold bracket gives. The search asks for both ends of the node it enters at once, and climbs
// to the parent wherever the node's ends fail to straddle. Where the cell's verdicts are monotonic in the margin, the
// search therefore ends on the same node from any start, so a table searched again at its own index reproduces its
// values exactly. It ends at the first node narrower than a quarter of the band at its passing end, and fails after
// max_runs or where even the cold ends do not straddle.
class Search {
 public:
  Search(double cold_fail, double cold_pass, SearchStart start, SearchLimits limits);
  Search(double cold_fail, double cold_pass, std::optional<double> guess, SearchLimits limits)
      : Search(cold_fail, cold_pass, guess ? SearchStart::warm(*guess) : SearchStart::cold(), limits) {}

  // Margins asked for and not yet supplied, in the order they must be supplied; one or two
  const std::vector<double>& asked() const { return asked_; }
  std::optional<double> next() const;  // the first of them
  void supply(double margin, bool pass);

  bool done() const { return state_ == State::done; }
  bool failed() const { return state_ == State::failed; }
  const std::string& error() const { return error_; }
  double value() const;  // the least passing margin, the passing end of the last node
  long runs() const { return runs_; }
  double resolution() const;  // at the current node's passing end

 private:
  enum class State { asking, done, failed };
  double at(long index, int depth) const;
  double low() const { return at(node_, depth_); }
  double high() const { return at(node_ + 1, depth_); }
  void stop(const std::string& error);
  void climb(const std::string& end);
  void settle();
  void enter_predicted(double value);

  double cold_fail_, cold_pass_;
  SearchLimits limits_;
  int depth_ = 0;
  long node_ = 0;
  std::optional<double> failing_, passing_;  // the largest failing and least passing margin run so far
  std::vector<double> asked_;
  State state_ = State::asking;
  long runs_ = 0;
  std::string error_;
};

}  // namespace overdrive::characterise
