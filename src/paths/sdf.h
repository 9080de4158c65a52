#pragma once

#include <array>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace overdrive::paths {

// One (min:typ:max) triple of an SDF delay, in seconds; an empty triple "()" has no value
struct Triple {
  std::optional<double> min, typ, max;
};

struct IoPath {
  std::string instance;  // hierarchical name as written, "" for the top cell
  std::string cell;      // CELLTYPE
  std::string edge;      // "posedge", "negedge" or "" for a plain input port
  std::string input;
  std::string output;
  std::vector<Triple> values;  // one to six triples, as written: (rise) or (rise) (fall) and so on
  int line = 0;
};

// A timing check: SETUP, HOLD, RECOVERY or REMOVAL of a data port against a reference port, or WIDTH of one port
struct Check {
  std::string kind;  // "SETUP", "HOLD", "RECOVERY", "REMOVAL", "WIDTH", "SETUPHOLD" and so on
  std::string instance;
  std::string cell;
  std::string data_edge;  // "posedge", "negedge" or ""
  std::string data;
  std::string reference_edge;
  std::string reference;  // "" for WIDTH
  std::vector<Triple> values;
  int line = 0;
};

struct Sdf {
  std::string design;
  double timescale = 0;  // seconds per SDF time unit
  std::vector<IoPath> iopaths;
  std::vector<Check> checks;

  // The IOPATH of an instance from one input (with its edge, "" for any) to one output; none or several is an error
  const IoPath& iopath(const std::string& instance, const std::string& input, const std::string& output) const;

  // The one check of a kind between two ports, each given with its edge ("posedge D"); none or several is an error
  const Check& check(const std::string& kind, const std::string& instance, const std::string& data,
                     const std::string& reference) const;
};

Sdf parse_sdf(const std::string& text, const std::string& source);
Sdf read_sdf(const std::filesystem::path& path);

// The text with timing checks added to the CELL of each check's instance, inside that cell's last TIMINGCHECK or a
// new one, in the file's TIMESCALE. Values are in seconds. An instance with no CELL or several, or a CELLTYPE other
// than the check's cell, is an error.
std::string with_checks(const std::string& text, const std::string& source, const std::vector<Check>& checks);

}  // namespace overdrive::paths
