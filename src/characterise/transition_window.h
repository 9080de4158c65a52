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

}  // namespace overdrive::characterise
