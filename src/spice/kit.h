#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace overdrive::spice {

// The process kit as ngspice and the characteriser see it
struct Kit {
  std::string name;
  std::filesystem::path root;
  std::filesystem::path spiceinit;
  std::vector<std::filesystem::path> sourcepath;
  std::vector<std::filesystem::path> osdi;
  std::filesystem::path cell_netlist;
  std::filesystem::path cell_lef;
  std::filesystem::path liberty_folder;

  static Kit open(const std::string& name);
  std::filesystem::path liberty(const std::string& file) const;
  std::filesystem::path resolve(const std::string& name, const std::filesystem::path& from) const;
};

std::string expand_variables(const std::string& text, const std::string& kit_name);

}  // namespace overdrive::spice
