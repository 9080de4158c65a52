#pragma once

#include <string>
#include <vector>

#include <Eigen/Dense>

namespace overdrive::liberty {

// A two-axis look-up table as Liberty stores it: values(i, j) at (index1[i], index2[j])
struct Table {
  std::vector<double> index1;
  std::vector<double> index2;
  Eigen::MatrixXd values;

  // Bilinear, as OpenSTA reads a table_lookup library; a point off the grid's span is an error
  double at(double x1, double x2) const;
  void check() const;
};

// Where x falls: the interval [k, k + 1] and the fraction along it
struct Bracket {
  size_t lower;
  double fraction;
};
Bracket bracket(const std::vector<double>& axis, double x, const std::string& name);

}  // namespace overdrive::liberty
