#include <cmath>
#include <limits>

#include <gtest/gtest.h>

#include "core/error.h"
#include "liberty/table.h"

using namespace overdrive;

namespace {

// 3 x 4 table; every entry differs and no two cells share a slope
liberty::Table sample() {
  liberty::Table table;
  table.index1 = {1, 2, 4};
  table.index2 = {10, 20, 40, 80};
  table.values.resize(3, 4);
  table.values << 1.0, 2.0, 4.5, 9.0,
                  3.0, 5.5, 7.0, 13.0,
                  6.0, 10.0, 15.0, 31.0;
  return table;
}

}  // namespace

TEST(TableLookup, GridPointsAreExact) {
  auto table = sample();
  EXPECT_DOUBLE_EQ(table.at(1, 10), 1.0);
  EXPECT_DOUBLE_EQ(table.at(4, 80), 31.0);
  EXPECT_DOUBLE_EQ(table.at(2, 40), 7.0);
}

TEST(TableLookup, OffTheGridInBothAxes) {
  auto table = sample();
  // x1 = 1.5 (half way), x2 = 12.5 (a quarter of 10..20)
  double low = 1.0 + 0.25 * (2.0 - 1.0);
  double high = 3.0 + 0.25 * (5.5 - 3.0);
  EXPECT_NEAR(table.at(1.5, 12.5), low + 0.5 * (high - low), 1e-12);
}

TEST(TableLookup, LastIntervalOfBothAxes) {
  auto table = sample();
  // x1 = 3.5 (three quarters of 2..4), x2 = 70 (three quarters of 40..80)
  double low = 7.0 + 0.75 * (13.0 - 7.0);
  double high = 15.0 + 0.75 * (31.0 - 15.0);
  EXPECT_NEAR(table.at(3.5, 70), low + 0.75 * (high - low), 1e-12);
  // swapping the axes would give another number
  EXPECT_GT(std::abs(table.at(3.5, 70) - table.at(2.5, 50)), 1.0);
}

TEST(TableLookup, OutsideTheGridFails) {
  auto table = sample();
  EXPECT_THROW(table.at(0.5, 20), Error);
  EXPECT_THROW(table.at(2, 81), Error);
  EXPECT_THROW(table.at(std::nan(""), 20), Error);
}

TEST(TableLookup, GarbledTableFails) {
  auto table = sample();
  table.values(1, 1) = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(table.at(1.5, 15), Error);
  auto shape = sample();
  shape.index2.pop_back();
  EXPECT_THROW(shape.at(1.5, 15), Error);
  auto order = sample();
  order.index1 = {1, 4, 2};
  EXPECT_THROW(order.at(1.5, 15), Error);
}

// Pulse widths are one-axis tables: a second index of one point, which a lookup must hit exactly
TEST(TableLookup, OneAxisTableOffTheGridAndInTheLastInterval) {
  liberty::Table table;
  table.index1 = {1, 2, 4, 8};
  table.index2 = {0};
  table.values.resize(4, 1);
  table.values << 3.0, 4.0, 7.0, 15.0;
  EXPECT_NEAR(table.at(1.5, 0), 3.5, 1e-12);
  EXPECT_NEAR(table.at(7, 0), 7.0 + 0.75 * 8.0, 1e-12);
  EXPECT_DOUBLE_EQ(table.at(8, 0), 15.0);
  EXPECT_THROW(table.at(9, 0), Error);
  EXPECT_THROW(table.at(3, 1e-12), Error);
}
