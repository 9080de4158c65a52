#include "characterise/search.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"

namespace overdrive::characterise {

namespace {


}  // namespace

Search::Search(double cold_fail, double cold_pass, std::optional<double> guess, SearchLimits limits)
    : cold_fail_(cold_fail), cold_pass_(cold_pass), limits_(limits) {
  if (!std::isfinite(cold_fail) || !std::isfinite(cold_pass) || !(cold_fail < cold_pass))
    fail("a constraint search needs its failing end below its passing end");
  if (!(limits_.resolution > 0) || !(limits_.band.floor > 0) || limits_.max_runs < 3) fail("constraint search limits out of range");
  if (guess && std::isfinite(*guess)) {
    width_ = 2 * limits_.band.at(*guess);
    fail_ = std::clamp(*guess - width_, cold_fail_, cold_pass_);
    pass_ = std::clamp(*guess + width_, cold_fail_, cold_pass_);
    if (!(fail_ < pass_)) {
      fail_ = cold_fail_;
      pass_ = cold_pass_;
    }
  } else {
    fail_ = cold_fail_;
    pass_ = cold_pass_;
    width_ = (cold_pass_ - cold_fail_) / 2;
  }
}

double Search::resolution() const { return limits_.resolution * limits_.band.at(pass_); }

std::optional<double> Search::next() const {
  switch (state_) {
    case State::check_pass:
      return pass_;
    case State::check_fail:
      return fail_;
    case State::bisect:
      return (fail_ + pass_) / 2;
    default:
      return std::nullopt;
  }
}

void Search::stop(const std::string& error) {
  state_ = State::failed;
  error_ = error;
}

void Search::supply(double margin, bool pass) {
  auto wanted = next();
  if (!wanted || margin != *wanted) fail("internal: a constraint search was given a margin it did not ask for");
  ++runs_;
  switch (state_) {
    case State::check_pass:
      if (pass) {
        state_ = fail_known_ ? State::bisect : State::check_fail;
      } else if (pass_ >= cold_pass_) {
        return stop("no sign change: the cell fails even at the passing end of the bracket, " + picoseconds(pass_));
      } else {
        fail_ = pass_;
        fail_known_ = true;
        width_ *= 2;
        pass_ = std::min(cold_pass_, pass_ + width_);
      }
      break;
    case State::check_fail:
      if (!pass) {
        state_ = State::bisect;
      } else if (fail_ <= cold_fail_) {
        return stop("no sign change: the cell passes even at the failing end of the bracket, " + picoseconds(fail_));
      } else {
        pass_ = fail_;
        width_ *= 2;
        fail_ = std::max(cold_fail_, fail_ - width_);
      }
      break;
    case State::bisect:
      (pass ? pass_ : fail_) = margin;
      break;
    default:
      fail("internal: a constraint search was supplied after it ended");
  }
  settle();
}

void Search::settle() {
  if (state_ == State::bisect && pass_ - fail_ <= resolution()) {
    state_ = State::done;
    return;
  }
  if (runs_ >= limits_.max_runs)
    stop("the search hit its limit of " + std::to_string(limits_.max_runs) + " runs with the bracket at " + picoseconds(fail_) +
         " to " + picoseconds(pass_));
}

double Search::value() const {
  if (state_ != State::done) fail("a constraint search has no value: " + (error_.empty() ? std::string("not ended") : error_));
  return pass_;
}

}  // namespace overdrive::characterise
