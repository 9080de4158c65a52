#include "characterise/search.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"

namespace overdrive::characterise {

namespace {

constexpr int deepest = 48;

}  // namespace

Search::Search(double cold_fail, double cold_pass, SearchStart start, SearchLimits limits)
    : cold_fail_(cold_fail), cold_pass_(cold_pass), limits_(limits) {
  if (!std::isfinite(cold_fail) || !std::isfinite(cold_pass) || !(cold_fail < cold_pass))
    fail("a constraint search needs its failing end below its passing end");
  if (!(limits_.resolution > 0) || !(limits_.band.floor > 0) || limits_.max_runs < 3) fail("constraint search limits out of range");

  if (start.kind == SearchStart::Kind::predicted && std::isfinite(start.value)) {
    enter_predicted(start.value);
  } else if (start.kind == SearchStart::Kind::warm && std::isfinite(start.value)) {
    // warm entry: the deepest node around the guess that is still four bands wide
    double target = start.bands * limits_.band.at(start.value);
    double width = cold_pass_ - cold_fail_;
    while (depth_ < deepest && width / 2 >= target) {
      width /= 2;
      ++depth_;
    }
    double along = std::clamp(start.value, cold_fail_, cold_pass_) - cold_fail_;
    long last = (1L << depth_) - 1;
    node_ = std::clamp(static_cast<long>(std::floor(along / width)), 0L, last);
  }
  settle();
}

// The node around the value at the depth where a bisection through it would end. A value on a node's end, or within
// a hundredth of the node above it, belongs to the node it ends: a committed value read back from Liberty has lost
// its last digits, and it is the passing end of its own node.
void Search::enter_predicted(double value) {
  double along = std::clamp(value, cold_fail_, cold_pass_) - cold_fail_;
  for (int depth = 0; depth <= deepest; ++depth) {
    double width = std::ldexp(cold_pass_ - cold_fail_, -depth);
    long last = (1L << depth) - 1;
    long index = std::clamp(static_cast<long>(std::ceil(along / width - 0.01)) - 1, 0L, last);
    depth_ = depth;
    node_ = index;
    if (width <= limits_.resolution * limits_.band.at(at(index + 1, depth))) return;
  }
}

double Search::at(long index, int depth) const {
  if (index >= (1L << depth)) return cold_pass_;
  return cold_fail_ + std::ldexp(cold_pass_ - cold_fail_, -depth) * static_cast<double>(index);
}

double Search::resolution() const { return limits_.resolution * limits_.band.at(high()); }

std::optional<double> Search::next() const {
  if (state_ != State::asking || asked_.empty()) return std::nullopt;
  return asked_.front();
}

void Search::stop(const std::string& error) {
  state_ = State::failed;
  error_ = error;
}

// Verdicts are taken in the order asked, whatever order they came back in, so the search does not depend on the
// workers. The second of two margins asked together can fall outside the bracket that the first left; the bracket
// already decides it, so its verdict is dropped.
void Search::supply(double margin, bool pass) {
  auto wanted = next();
  if (!wanted || margin != *wanted) fail("internal: a constraint search was given a margin it did not ask for");
  asked_.erase(asked_.begin());
  ++runs_;
  if (pass && !(failing_ && margin <= *failing_))
    passing_ = passing_ ? std::min(*passing_, margin) : margin;
  else if (!pass && !(passing_ && margin >= *passing_))
    failing_ = failing_ ? std::max(*failing_, margin) : margin;
  if (asked_.empty()) settle();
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

    std::vector<double> ask;
    if (!upper_passes && !lower_fails) {
      ask = {upper, lower};
    } else if (!upper_passes) {
      ask = {upper};
    } else if (!lower_fails) {
      ask = {lower};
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
      ask = {middle};
    }

    if (runs_ + static_cast<long>(ask.size()) > limits_.max_runs)
      return stop("the search hit its limit of " + std::to_string(limits_.max_runs) + " runs with the bracket at " +
                  picoseconds(failing_ ? *failing_ : cold_fail_) + " to " + picoseconds(passing_ ? *passing_ : cold_pass_));
    asked_ = ask;
    return;
  }
}

double Search::value() const {
  if (state_ != State::done) fail("a constraint search has no value: " + (error_.empty() ? std::string("not ended") : error_));
  return high();
}

}  // namespace overdrive::characterise
