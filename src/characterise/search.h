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

// Bisection for the least passing margin, where larger margins pass. The bracket starts around a guess (warm) or
// at the cold ends, is checked at both ends and widened by doubling toward the cold ends where it fails to straddle.
// It ends once narrower than a quarter of the band at its passing end, and fails after max_runs or where even the
// cold ends do not straddle. The caller runs each margin that next() asks for and reports the verdict.
class Search {
 public:
  Search(double cold_fail, double cold_pass, std::optional<double> guess, SearchLimits limits);

  std::optional<double> next() const;
  void supply(double margin, bool pass);

  bool done() const { return state_ == State::done; }
  bool failed() const { return state_ == State::failed; }
  const std::string& error() const { return error_; }
  double value() const;  // the least passing margin
  long runs() const { return runs_; }
  double resolution() const;

 private:
  enum class State { check_pass, check_fail, bisect, done, failed };
  void stop(const std::string& error);
  void settle();

  double cold_fail_, cold_pass_;
  SearchLimits limits_;
  double fail_, pass_;  // current bracket
  double width_;        // last widening step
  bool fail_known_ = false;
  State state_ = State::check_pass;
  long runs_ = 0;
  std::string error_;
};

}  // namespace overdrive::characterise
