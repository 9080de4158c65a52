#include <cmath>
#include <functional>
#include <limits>

#include <gtest/gtest.h>

#include "characterise/characterise.h"
#include "characterise/refine.h"
#include "characterise/transition_window.h"
#include "core/error.h"
#include "support.h"

using namespace overdrive;
using namespace overdrive::characterise;

namespace {

// Runs a refinement to its end on a known function
Refinement run(std::function<double(double, double)> value, long rounds, long* asked = nullptr) {
  Refinement refinement({0, 1, 2}, {0, 1, 2}, 1, Tolerance{2.5, 1e-12}, rounds);
  long count = 0;
  while (true) {
    auto wanted = refinement.wanted();
    if (wanted.empty()) break;
    for (auto& [x, y] : wanted) {
      refinement.supply({x, y}, {value(x, y)});
      ++count;
    }
  }
  if (asked) *asked = count;
  return refinement;
}

}  // namespace

TEST(Tolerance, JustPastEachLimit) {
  Tolerance tolerance{2.5, 1e-12};
  EXPECT_FALSE(tolerance.misses(100e-12, 102.49e-12));
  EXPECT_TRUE(tolerance.misses(100e-12, 102.51e-12));
  EXPECT_TRUE(tolerance.misses(100e-12, 97.49e-12));
  EXPECT_FALSE(tolerance.misses(10e-12, 10.99e-12));
  EXPECT_TRUE(tolerance.misses(10e-12, 11.01e-12));
  EXPECT_TRUE(tolerance.misses(std::nan(""), 1e-12));
}

TEST(Refinement, PlaneNeedsNoPoints) {
  long asked = 0;
  auto refinement = run([](double x, double y) { return 1e-10 * (1 + x + 2 * y); }, 4, &asked);
  EXPECT_EQ(refinement.slews().size(), 3u);
  EXPECT_EQ(refinement.loads().size(), 3u);
  EXPECT_TRUE(refinement.misses().empty());
  EXPECT_EQ(asked, 9 + 4);
}

TEST(Refinement, CurvatureInSlewSplitsTheSlewAxisOnly) {
  auto refinement = run([](double x, double y) { return 1e-10 * (1 + x * x + y); }, 6);
  EXPECT_GT(refinement.slews().size(), 3u);
  EXPECT_EQ(refinement.loads().size(), 3u);
  EXPECT_TRUE(refinement.misses().empty());
  auto table = refinement.table(0);
  EXPECT_DOUBLE_EQ(table(table.rows() - 1, 2), 1e-10 * (1 + 4 + 2));
}

TEST(Refinement, CurvatureInLoadSplitsTheLoadAxisOnly) {
  auto refinement = run([](double x, double y) { return 1e-10 * (1 + x + y * y); }, 6);
  EXPECT_EQ(refinement.slews().size(), 3u);
  EXPECT_GT(refinement.loads().size(), 3u);
  EXPECT_TRUE(refinement.misses().empty());
}

TEST(Refinement, MissesStayListedWhenTheRoundsRunOut) {
  auto refinement = run([](double x, double y) { return 1e-10 * (1 + x * x * x + y); }, 0);
  EXPECT_EQ(refinement.slews().size(), 3u);
  EXPECT_FALSE(refinement.misses().empty());
}

TEST(Refinement, WithoutProbesAsksForTheGridAlone) {
  // a curved surface that the probes would split, proved again at a committed index of four slews
  Refinement refinement({0, 0.5, 1, 2}, {0, 1, 2}, 1, Tolerance{2.5, 1e-12}, 4, false);
  long asked = 0;
  while (true) {
    auto wanted = refinement.wanted();
    if (wanted.empty()) break;
    for (auto& [x, y] : wanted) {
      refinement.supply({x, y}, {1e-10 * (1 + x * x * x + y)});
      ++asked;
    }
  }
  EXPECT_TRUE(refinement.done());
  EXPECT_EQ(asked, 12);
  EXPECT_EQ(refinement.slews().size(), 4u);
  EXPECT_EQ(refinement.probes(), 0);
  EXPECT_DOUBLE_EQ(refinement.table(0)(1, 2), 1e-10 * (1 + 0.125 + 2));
}

TEST(Refinement, WrongNumberOfQuantitiesFails) {
  Refinement refinement({0, 1}, {0, 1}, 2, Tolerance{2.5, 1e-12}, 1);
  EXPECT_THROW(refinement.supply({0, 0}, {1.0}), Error);
  EXPECT_THROW(Refinement({0}, {0, 1}, 1, Tolerance{2.5, 1e-12}, 1), Error);
}

TEST(SideState, SlowestOfUnequalValuesInBothOrders) {
  EXPECT_EQ(slowest({1e-10, 3e-10, 2e-10}), 1u);
  EXPECT_EQ(slowest({3e-10, 1e-10, 2e-10}), 0u);
  EXPECT_EQ(slowest({1e-10, 2e-10, 3e-10}), 2u);
  EXPECT_EQ(slowest({2e-10, 2e-10}), 0u);
  EXPECT_THROW(slowest({}), Error);
  EXPECT_THROW(slowest({1e-10, std::numeric_limits<double>::quiet_NaN()}), Error);
}

TEST(SideState, SlowestCandidateNamesItsSequence) {
  std::vector<SideCandidate> candidates = {{0, true, 2e-10, ""}, {2, true, 3e-10, ""}, {3, true, 1e-10, ""}};
  EXPECT_EQ(slowest_side_state(candidates), 2u);
  std::swap(candidates[0], candidates[1]);
  EXPECT_EQ(slowest_side_state(candidates), 2u);
}

TEST(SideState, FailedCandidateLeavesTheArcOut) {
  std::vector<SideCandidate> candidates = {{0, true, 2e-10, ""}, {1, false, 0, "Q ended at 0.6 V"}, {2, true, 9e-10, ""}};
  auto text = message_of([&] { slowest_side_state(candidates); });
  EXPECT_NE(text.find("side state 2 failed to measure: Q ended at 0.6 V"), std::string::npos) << text;
  EXPECT_THROW(slowest_side_state({}), Error);
}

// The window's middle from the bands' ends: 10 percent or 2 ps of 30 and 35.4 ps gives 31.86 to 33 ps, and 5 percent or
// 2 ps of 32 ps gives 30 to 34 ps, so the value is 32.43 ps
TEST(TransitionWindow, MiddleOfTheValuesEveryRunAllows) {
  Tolerance wide{10, 2e-12}, alike{5, 2e-12};
  EXPECT_NEAR(transition_window({30e-12, 35.4e-12, 32e-12}, 32e-12, wide, alike), 32.43e-12, 1e-16);
  EXPECT_NEAR(transition_window({35.4e-12, 32e-12, 30e-12}, 32e-12, wide, alike), 32.43e-12, 1e-16);

  // the 2 ps floor where it is the larger: 11 to 12 ps
  EXPECT_NEAR(transition_window({10e-12, 13e-12}, 11e-12, wide, alike), 11.5e-12, 1e-16);
  EXPECT_NEAR(transition_window({13e-12, 10e-12}, 11e-12, wide, alike), 11.5e-12, 1e-16);

  // the run with the outputs alike narrows the window: 109.25 to 110 ps
  Tolerance relative{10, 0}, alike_relative{5, 0};
  EXPECT_NEAR(transition_window({100e-12, 120e-12}, 115e-12, relative, alike_relative), 109.625e-12, 1e-16);
}

// 100 and 122.2 ps leave 109.98 to 110 ps within 10 percent of both; 122.3 ps leaves none. Of 100 and 120 ps, 108 to
// 110 ps, an alike run's 5 percent must reach in from either side.
TEST(TransitionWindow, JustPastTheClassBoundOrTheAlikeBoundFails) {
  Tolerance relative{10, 0}, alike{5, 0};
  EXPECT_NO_THROW(transition_window({100e-12, 122.2e-12}, 110e-12, relative, alike));
  auto text = message_of([&] { transition_window({100e-12, 122.3e-12}, 110e-12, relative, alike); });
  EXPECT_NE(text.find("100 ps to 122.3 ps"), std::string::npos) << text;
  EXPECT_NO_THROW(transition_window({100e-12, 120e-12}, 115.7e-12, relative, alike));
  EXPECT_NO_THROW(transition_window({100e-12, 120e-12}, 102.9e-12, relative, alike));
  text = message_of([&] { transition_window({100e-12, 120e-12}, 115.8e-12, relative, alike); });
  EXPECT_NE(text.find("loaded alike, 115.8 ps"), std::string::npos) << text;
  text = message_of([&] { transition_window({100e-12, 120e-12}, 102.8e-12, relative, alike); });
  EXPECT_NE(text.find("loaded alike, 102.8 ps"), std::string::npos) << text;
}

// The window's ends themselves: 31.86 to 33 ps as above, and none where 122.3 ps leaves 110.07 to 110 ps
TEST(TransitionWindow, EndsOfTheWindowAndAnEmptyOne) {
  Tolerance wide{10, 2e-12}, alike{5, 2e-12};
  auto window = window_of({30e-12, 35.4e-12, 32e-12}, 32e-12, wide, alike);
  EXPECT_NEAR(window.low, 31.86e-12, 1e-16);
  EXPECT_NEAR(window.high, 33e-12, 1e-16);
  EXPECT_NEAR(window.width(), 1.14e-12, 1e-16);
  auto reversed = window_of({35.4e-12, 32e-12, 30e-12}, 32e-12, wide, alike);
  EXPECT_DOUBLE_EQ(reversed.low, window.low);
  EXPECT_DOUBLE_EQ(reversed.high, window.high);
  Tolerance relative{10, 0}, alike_relative{5, 0};
  auto empty = window_of({100e-12, 122.3e-12}, 110e-12, relative, alike_relative);
  EXPECT_NEAR(empty.low, 110.07e-12, 1e-16);
  EXPECT_NEAR(empty.high, 110e-12, 1e-16);
  EXPECT_LT(empty.width(), 0);
  EXPECT_THROW(window_of({}, 30e-12, wide, alike), Error);
  EXPECT_THROW(window_of({30e-12, std::nan("")}, 30e-12, wide, alike), Error);
  EXPECT_THROW(window_of({30e-12}, -1e-12, wide, alike), Error);
}

// Just inside and just past the width below which a point's runs are made again, an empty window among them
TEST(TransitionWindow, NarrowerThanJustPastItsWidth) {
  EXPECT_TRUE(narrower_than({31e-12, 32.99e-12}, 2e-12));
  EXPECT_FALSE(narrower_than({31e-12, 33.01e-12}, 2e-12));
  EXPECT_TRUE(narrower_than({33e-12, 32e-12}, 2e-12));
  EXPECT_FALSE(narrower_than({30e-12, 33e-12}, 2e-12));
  EXPECT_THROW(narrower_than({std::nan(""), 33e-12}, 2e-12), Error);
  EXPECT_THROW(narrower_than({31e-12, 33e-12}, 0), Error);
}

TEST(TransitionWindow, MissingOrGarbledRunsFail) {
  Tolerance wide{10, 2e-12}, alike{5, 2e-12};
  EXPECT_THROW(transition_window({}, 30e-12, wide, alike), Error);
  EXPECT_THROW(transition_window({30e-12, std::nan("")}, 30e-12, wide, alike), Error);
  EXPECT_THROW(transition_window({30e-12, 0}, 30e-12, wide, alike), Error);
  EXPECT_THROW(transition_window({30e-12, -1e-12}, 30e-12, wide, alike), Error);
  EXPECT_THROW(transition_window({30e-12}, std::numeric_limits<double>::infinity(), wide, alike), Error);
}
