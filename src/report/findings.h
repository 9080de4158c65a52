#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "liberty/parser.h"

namespace overdrive::report {

enum class Quantity { delay, slew, constraint, capacitance, energy, leakage };

std::string quantity_name(Quantity quantity);

// Where a shipped value counts as optimistic or pessimistic against ours. Relative bands need an absolute floor as
// well, and constraints are judged in time alone, because their values cross zero.
struct Band {
  double optimistic_pct = 0;   // ours larger than shipped by more than this share of |shipped| ...
  double optimistic_floor = 0; // ... and by more than this (SI units)
  double pessimistic_pct = 0;
  double pessimistic_floor = 0;
  double sign_floor = 0;       // constraints: opposite signs, both beyond this
};

struct Bands {
  std::map<Quantity, Band> by_quantity;
  const Band& of(Quantity quantity) const;
};

Bands read_bands(const std::filesystem::path& path);

// "keep", "shipped optimistic", "shipped pessimistic" or "sign differs"
std::string suggest(Quantity quantity, double shipped, double measured, const Bands& bands);

// A table in SI units with its axes in a fixed order (the transition first); a one-axis table has an empty second
// axis and one column, a scalar none of either
struct AnyTable {
  std::vector<double> axis1, axis2;
  std::vector<std::string> variables;
  Eigen::MatrixXd values;
  size_t axes() const { return axis2.empty() ? (axis1.empty() ? 0 : 1) : 2; }
  double at(double x1, double x2) const;  // bilinear inside the axes; outside is an error
};

// Units of one library, in SI
struct Units {
  double time = 0, capacitance = 0, voltage = 0, leakage = 0;
  double energy() const { return capacitance * voltage * voltage; }
};

Units units_of(const liberty::Group& library);
AnyTable read_table(const liberty::Group& table, const liberty::Group& library, const Units& units, Quantity quantity);

struct Finding {
  std::string corner, cell, arc_class, pin, related_pin, group, table, when;
  Quantity quantity = Quantity::delay;
  std::optional<double> index1, index2;  // SI; none for a scalar or a whole table
  std::optional<double> shipped, measured;
  double error = 0;  // percent of the shipped value or of the band's floor where that is larger; seconds for a constraint
  std::string action;
};

// Every table the kit ships for the cell, at each of its index points, against ours interpolated there; then every
// table of ours that the kit lacks
std::vector<Finding> compare_cell(const liberty::Group& kit_library, const liberty::Group& kit_cell,
                                  const liberty::Group& our_library, const liberty::Group& our_cell,
                                  const std::string& corner, const Bands& bands);

std::string findings_csv(const std::vector<Finding>& findings);

// Classes drawn as histograms, in their order
std::vector<std::string> arc_classes();

// Median and 90th percentile of |error| and the values themselves, per corner and class, over findings that have
// both values
struct ClassErrors {
  std::vector<double> errors;  // percent, or picoseconds for constraints
  std::string unit;
  double median = 0, p90 = 0;
};
std::map<std::pair<std::string, std::string>, ClassErrors> class_errors(const std::vector<Finding>& findings);

// Median of signed values and 90th percentile of their magnitudes; an empty list is an error
double median_of(std::vector<double> values);
double percentile_of_magnitude(std::vector<double> values, double share);

}  // namespace overdrive::report
