#include "characterise/transition_window.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"

namespace overdrive::characterise {

double transition_window(const std::vector<double>& runs, double alike, const Tolerance& class_band,
                         const Tolerance& alike_band) {
  if (runs.empty()) fail("no run to take a transition from");
  for (double value : runs)
    if (!std::isfinite(value) || !(value > 0)) fail("a transition that is not a positive time: " + picoseconds(value));
  if (!std::isfinite(alike) || !(alike > 0)) fail("a transition that is not a positive time: " + picoseconds(alike));

  double low = alike - alike_band.at(alike);
  double high = alike + alike_band.at(alike);
  for (double value : runs) {
    low = std::max(low, value - class_band.at(value));
    high = std::min(high, value + class_band.at(value));
  }
  if (low > high) {
    auto [least, greatest] = std::minmax_element(runs.begin(), runs.end());
    fail("no transition lies within " + format_number(class_band.pct) + " percent or " + picoseconds(class_band.floor) +
         " of every run, " + picoseconds(*least) + " to " + picoseconds(*greatest) + ", and within " +
         format_number(alike_band.pct) + " percent or " + picoseconds(alike_band.floor) +
         " of the run with the outputs loaded alike, " + picoseconds(alike));
  }
  return (low + high) / 2;
}

}  // namespace overdrive::characterise
