#include "liberty/table.h"

#include <cmath>

#include "core/error.h"

namespace overdrive::liberty {

Bracket bracket(const std::vector<double>& axis, double x, const std::string& name) {
  if (axis.empty()) fail("table axis " + name + " is empty");
  if (!std::isfinite(x)) fail("table lookup at a non-finite " + name);
  if (axis.size() == 1) {
    if (x != axis[0]) fail("table lookup off its single " + name + " point");
    return {0, 0.0};
  }
  double span = axis.back() - axis.front();
  double slack = 1e-9 * std::abs(span);
  if (x < axis.front() - slack || x > axis.back() + slack)
    fail("table lookup at " + name + " = " + format_number(x) + " outside " + format_number(axis.front()) + " to " +
         format_number(axis.back()));
  size_t lower = 0;
  while (lower + 2 < axis.size() && x > axis[lower + 1]) ++lower;
  double fraction = (x - axis[lower]) / (axis[lower + 1] - axis[lower]);
  if (fraction < 0) fraction = 0;
  if (fraction > 1) fraction = 1;
  return {lower, fraction};
}

void Table::check() const {
  if (values.rows() != static_cast<long>(index1.size()) || values.cols() != static_cast<long>(index2.size()))
    fail("table values are " + std::to_string(values.rows()) + "x" + std::to_string(values.cols()) + " but its index is " +
         std::to_string(index1.size()) + "x" + std::to_string(index2.size()));
  for (auto* axis : {&index1, &index2})
    for (size_t k = 1; k < axis->size(); ++k)
      if (!((*axis)[k] > (*axis)[k - 1])) fail("table index is not strictly increasing");
  if (!values.allFinite()) fail("table holds a NaN or infinite value");
}

double Table::at(double x1, double x2) const {
  check();
  auto row = bracket(index1, x1, "index_1");
  auto column = bracket(index2, x2, "index_2");
  auto value = [&](size_t i, size_t j) {
    i = std::min(i, index1.size() - 1);
    j = std::min(j, index2.size() - 1);
    return values(static_cast<long>(i), static_cast<long>(j));
  };
  double low = value(row.lower, column.lower) * (1 - column.fraction) + value(row.lower, column.lower + 1) * column.fraction;
  double high =
      value(row.lower + 1, column.lower) * (1 - column.fraction) + value(row.lower + 1, column.lower + 1) * column.fraction;
  return low * (1 - row.fraction) + high * row.fraction;
}

}  // namespace overdrive::liberty
