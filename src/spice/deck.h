#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/kit.h"

namespace overdrive::spice {

// A deck template under decks/: SPICE text with {field} slots that a job fills in
class DeckTemplate {
 public:
  static DeckTemplate read(const std::filesystem::path& path);
  static DeckTemplate from_text(const std::string& name, const std::string& text);

  // Every slot must be filled and every field used, so that a renamed slot can't pass unnoticed
  std::string fill(const std::map<std::string, std::string>& fields) const;
  const std::string& name() const { return name_; }

 private:
  std::string name_;
  std::string text_;
};

std::vector<std::string> split_lines(const std::string& text);

// Every number the program hands ngspice, in deck text and in alter commands alike. An edge of an altered source and
// an edge of the deck text that fall at the same time must print the same, because two breakpoints 1e-19 to 1e-18 s
// apart stop a transient with a time step too small (sg13g2_sdfbbp_1 at ff_1p32V_m40C, RESET_B and SET_B falling
// together).
std::string spice_number(double value);

// Every file that .lib and .include reach from the deck, followed through the files they name
std::vector<std::filesystem::path> include_closure(const std::string& deck, const Kit& kit);

}  // namespace overdrive::spice
