#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include <Eigen/Dense>

namespace overdrive::characterise {

using Coordinate = std::pair<double, double>;  // (slew, load)
using Quantities = std::vector<double>;

// Interpolation may miss a direct run by at most this much
struct Tolerance {
  double pct = 0;
  double floor = 0;
  double at(double value) const;  // the larger of pct of the value and the floor
  bool misses(double direct, double interpolated) const;
  // The least and the greatest direct value that an interpolated value lies within the tolerance of, the tolerance
  // being taken at the direct value
  std::pair<double, double> around(double interpolated) const;
};

// Adds index points to a slew by load grid until every cell centre interpolates within the tolerance, or the
// rounds run out. It asks for the points it needs; the caller simulates them in batches and supplies values. With
// probes off it asks for the grid alone, which is how CI proves a committed table again at its own index.
class Refinement {
 public:
  Refinement(std::vector<double> slews, std::vector<double> loads, size_t quantities, Tolerance tolerance, long rounds,
             bool probes = true);

  std::vector<Coordinate> wanted();
  void supply(const Coordinate& point, const Quantities& values);
  bool done() const { return done_; }

  const std::vector<double>& slews() const { return slews_; }
  const std::vector<double>& loads() const { return loads_; }
  Eigen::MatrixXd table(size_t quantity) const;
  const std::vector<std::string>& misses() const { return misses_; }
  long probes() const { return probes_; }

 private:
  enum class Stage { grid, centres, edges };
  std::vector<Coordinate> missing(const std::vector<Coordinate>& points) const;
  std::vector<Coordinate> grid_points() const;
  std::vector<Coordinate> centres() const;
  bool centre_misses(size_t i, size_t j, std::string* text) const;
  bool edge_misses(const Coordinate& point, const Coordinate& a, const Coordinate& b) const;
  void split();

  std::vector<double> slews_, loads_;
  size_t quantities_;
  Tolerance tolerance_;
  long rounds_left_;
  bool probing_;
  Stage stage_ = Stage::grid;
  bool done_ = false;
  std::map<Coordinate, Quantities> known_;
  std::vector<std::pair<size_t, size_t>> missed_cells_;
  std::vector<std::string> misses_;
  long probes_ = 0;
};

}  // namespace overdrive::characterise
