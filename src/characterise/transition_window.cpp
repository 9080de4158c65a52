#include "characterise/transition_window.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"

namespace overdrive::characterise {

Window window_of(const std::vector<double>& runs, double alike, const Tolerance& class_band, const Tolerance& alike_band) {
  if (runs.empty()) fail("no run to take a transition from");
  for (double value : runs)
    if (!std::isfinite(value) || !(value > 0)) fail("a transition that is not a positive time: " + picoseconds(value));
  if (!std::isfinite(alike) || !(alike > 0)) fail("a transition that is not a positive time: " + picoseconds(alike));

  Window window{alike - alike_band.at(alike), alike + alike_band.at(alike)};
  for (double value : runs) {
    window.low = std::max(window.low, value - class_band.at(value));
    window.high = std::min(window.high, value + class_band.at(value));
  }
  return window;
}

bool narrower_than(const Window& window, double below) {
  if (!std::isfinite(window.low) || !std::isfinite(window.high) || !(below > 0))
    fail("a window or a width that is not a time: " + picoseconds(window.low) + " to " + picoseconds(window.high) +
         ", below " + picoseconds(below));
  return window.width() < below;
}

double transition_window(const std::vector<double>& runs, double alike, const Tolerance& class_band,
                         const Tolerance& alike_band) {
  auto [low, high] = window_of(runs, alike, class_band, alike_band);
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
