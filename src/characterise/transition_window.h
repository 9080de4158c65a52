#pragma once

#include <vector>

#include "characterise/refine.h"

namespace overdrive::characterise {

// One table value for a transition that moves with another output's load: the middle of the values that lie within
// `class_band` of every run and within `alike_band` of the run with the other output loaded like the timed one. The
// bands are taken at each run's value, as a direct run judges a table. No such value, or a run that is not a
// positive time, throws with the runs' spread.
double transition_window(const std::vector<double>& runs, double alike, const Tolerance& class_band,
                         const Tolerance& alike_band);

// The least and the greatest of those values; the least lies above the greatest where there is none. A run that is
// not a positive time throws.
struct Window {
  double low = 0;
  double high = 0;
  double width() const { return high - low; }
};
Window window_of(const std::vector<double>& runs, double alike, const Tolerance& class_band, const Tolerance& alike_band);

// A window narrower than `below`, an empty one included, whose runs are made again at the converged options
bool narrower_than(const Window& window, double below);

}  // namespace overdrive::characterise
