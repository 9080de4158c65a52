#pragma once

#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>

#include "characterise/cell.h"
#include "characterise/corner.h"
#include "characterise/stimulus.h"
#include "core/error.h"
#include "liberty/header.h"
#include "spice/kit.h"

namespace test_support {

inline std::filesystem::path root() { return std::filesystem::path(PROJECT_ROOT); }

inline std::filesystem::path fresh(const std::string& name) {
  auto path = root() / "build/tests" / name;
  std::filesystem::remove_all(path);
  std::filesystem::create_directories(path);
  return path;
}

// Runs a hand-written deck in the ngspice program and returns its printed output
inline std::string run_ngspice(const std::filesystem::path& deck, const std::filesystem::path& folder) {
  auto kit = overdrive::spice::Kit::open("ihp-sg13g2");
  // The kit's .spiceinit, then one thread: ngspice's default of two has a second thread spin beside the first
  {
    std::ifstream from(kit.spiceinit);
    std::ofstream to(folder / ".spiceinit");
    to << from.rdbuf() << "\nset num_threads=1\n";
    if (!from || !to) overdrive::fail("cannot write " + (folder / ".spiceinit").string());
  }
  auto command = "cd '" + folder.string() + "' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b '" + deck.string() + "' 2>&1";
  std::string output;
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe) overdrive::fail("cannot run ngspice");
  std::array<char, 4096> buffer;
  while (std::fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  if (::pclose(pipe) != 0) overdrive::fail("ngspice failed on " + deck.string() + ":\n" + output);
  return output;
}

// One .meas value from that output
inline double measured(const std::string& output, const std::string& name) {
  std::smatch match;
  std::regex pattern("\\n" + name + "\\s*=\\s*([-+0-9.eE]+)");
  if (!std::regex_search(output, match, pattern)) overdrive::fail("ngspice printed no " + name + ":\n" + output);
  return std::stod(match[1].str());
}

inline double direct_measure(const std::filesystem::path& deck, const std::string& name, const std::filesystem::path& folder) {
  return measured(run_ngspice(deck, folder), name);
}

// One cell at tt_1p20V_25C with the committed limits, sg13g2_dfrbp_2 unless named
struct Bench {
  overdrive::spice::Kit kit = overdrive::spice::Kit::open("ihp-sg13g2");
  overdrive::characterise::Corners corners = overdrive::characterise::read_corners(root() / "grids/corners.toml");
  overdrive::characterise::Corner corner = corners.find("tt_1p20V_25C");
  overdrive::liberty::KitHeader header = overdrive::liberty::read_header(kit.liberty(corners.header_of(corner)));
  overdrive::characterise::Limits limits = overdrive::characterise::read_limits(root() / "grids/limits.toml");
  overdrive::characterise::CellDescription cell;
  std::vector<std::string> ports;
  overdrive::characterise::DeckContext context;
  // a fixed time axis near the one the probe finds for these cells
  overdrive::characterise::TimeAxis axis{200e-12, 2e-9 / 1e-12, 31e-12};

  explicit Bench(const std::string& name = "sg13g2_dfrbp_2")
      : cell(overdrive::characterise::read_cell(root() / "cells" / (name + ".toml"))) {
    ports = overdrive::characterise::subckt_ports(kit.cell_netlist, cell.name);
    context = overdrive::characterise::DeckContext{&cell, ports, &corner, &header, &limits, root() / "decks"};
  }
  Bench(const Bench&) = delete;
  Bench& operator=(const Bench&) = delete;

  const overdrive::characterise::ConstraintArc& arc(const std::string& timing_type, const std::string& pin) const {
    for (auto& item : cell.constraints)
      if (item.timing_type == timing_type && item.pin == pin) return item;
    overdrive::fail("no " + timing_type + " of " + pin + " in " + cell.name);
  }
};

}  // namespace test_support
