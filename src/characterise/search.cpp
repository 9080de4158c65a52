#include "characterise/search.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"

namespace overdrive::characterise {

namespace {

constexpr int deepest = 48;

}  // namespace

Search::Search(double cold_fail, double cold_pass, std::optional<double> guess, SearchLimits limits)
    : cold_fail_(cold_fail), cold_pass_(cold_pass), limits_(limits) {
  if (!std::isfinite(cold_fail) || !std::isfinite(cold_pass) || !(cold_fail < cold_pass))
    fail("a constraint search needs its failing end below its passing end");
  if (!(limits_.resolution > 0) || !(limits_.band.floor > 0) || limits_.max_runs < 3) fail("constraint search limits out of range");

  // warm entry: the deepest node around the guess that is still four bands wide
  if (guess && std::isfinite(*guess)) {
    double target = 4 * limits_.band.at(*guess);
    double width = cold_pass_ - cold_fail_;
    while (depth_ < deepest && width / 2 >= target) {
      width /= 2;
      ++depth_;
    }
    double along = std::clamp(*guess, cold_fail_, cold_pass_) - cold_fail_;
    long last = (1L << depth_) - 1;
    node_ = std::clamp(static_cast<long>(std::floor(along / width)), 0L, last);
  }
  settle();
}

double Search::at(long index, int depth) const {
  if (index >= (1L << depth)) return cold_pass_;
  return cold_fail_ + std::ldexp(cold_pass_ - cold_fail_, -depth) * static_cast<double>(index);
}

double Search::resolution() const { return limits_.resolution * limits_.band.at(high()); }

std::optional<double> Search::next() const {
  if (state_ != State::asking) return std::nullopt;
  return next_;
}

void Search::stop(const std::string& error) {
  state_ = State::failed;
  error_ = error;
}

void Search::supply(double margin, bool pass) {
  auto wanted = next();
  if (!wanted || margin != *wanted) fail("internal: a constraint search was given a margin it did not ask for");
  ++runs_;
  if (pass)
    passing_ = passing_ ? std::min(*passing_, margin) : margin;
  else
    failing_ = failing_ ? std::max(*failing_, margin) : margin;
  settle();
}

void Search::climb(const std::string& end) {
  if (depth_ == 0) {
    double cold = end == "passing" ? cold_pass_ : cold_fail_;
    return stop("no sign change: the cell " + std::string(end == "passing" ? "fails" : "passes") + " even at the " + end +
                " end of the bracket, " + picoseconds(cold));
  }
  node_ /= 2;
  --depth_;
}

// Every margin asked for lies strictly between the largest failing and the least passing margin run so far, so a
// verdict already known is never asked for again, and a margin outside that bracket takes its verdict from it.
void Search::settle() {
  while (state_ == State::asking) {
    double lower = low(), upper = high();
    bool upper_passes = passing_ && *passing_ <= upper;
    bool upper_fails = failing_ && *failing_ >= upper;
    bool lower_fails = failing_ && *failing_ >= lower;
    bool lower_passes = passing_ && *passing_ <= lower;
    if (upper_fails) {
      climb("passing");
      continue;
    }
    if (lower_passes) {
      climb("failing");
      continue;
    }

    std::optional<double> ask;
    if (!upper_passes) {
      ask = upper;
    } else if (!lower_fails) {
      ask = lower;
    } else if (upper - lower <= resolution()) {
      state_ = State::done;
      return;
    } else if (depth_ >= deepest) {
      return stop("the bracket from " + picoseconds(lower) + " to " + picoseconds(upper) + " cannot be split further");
    } else {
      double middle = at(2 * node_ + 1, depth_ + 1);
      node_ *= 2;
      ++depth_;
      if (passing_ && *passing_ <= middle) continue;
      if (failing_ && *failing_ >= middle) {
        ++node_;
        continue;
      }
      // undo the step until the verdict is in
      node_ /= 2;
      --depth_;
      ask = middle;
    }

    if (runs_ >= limits_.max_runs)
      return stop("the search hit its limit of " + std::to_string(limits_.max_runs) + " runs with the bracket at " +
                  picoseconds(failing_ ? *failing_ : cold_fail_) + " to " + picoseconds(passing_ ? *passing_ : cold_pass_));
    next_ = *ask;
    return;
  }
}

double Search::value() const {
  if (state_ != State::done) fail("a constraint search has no value: " + (error_.empty() ? std::string("not ended") : error_));
  return high();
}

}  // namespace overdrive::characterise
