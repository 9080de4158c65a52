#pragma once

#include <optional>
#include <string>

#include "characterise/refine.h"

namespace overdrive::characterise {

// The constraint band is the specification's worst error between grid points, 5 percent or 2 ps
using Band = Tolerance;

struct SearchLimits {
  Band band{5, 2e-12};
  double resolution = 0.25;  // share of the band at the estimate
  long max_runs = 24;        // every run of one search, bracket ends included
};

// Bisection for the least passing margin, where larger margins pass. Every margin it runs is an end of a node of the
// tree that halving the cold bracket gives. A warm start enters the tree at the node around its guess, at least four
// bands wide, and climbs to the parent wherever the node's ends fail to straddle. Where the cell's verdicts are
// monotonic in the margin, the search therefore ends on the same node from any start, so a table searched again at
// its own index reproduces its values exactly. It ends at the first node narrower than a quarter of the band at its
// passing end, and fails after max_runs or where even the cold ends do not straddle.
class Search {
 public:
  Search(double cold_fail, double cold_pass, std::optional<double> guess, SearchLimits limits);

  std::optional<double> next() const;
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

  double cold_fail_, cold_pass_;
  SearchLimits limits_;
  int depth_ = 0;
  long node_ = 0;
  std::optional<double> failing_, passing_;  // the largest failing and least passing margin run so far
  double next_ = 0;
  State state_ = State::asking;
  long runs_ = 0;
  std::string error_;
};

}  // namespace overdrive::characterise
