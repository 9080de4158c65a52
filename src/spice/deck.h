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

// Every file that .lib and .include reach from the deck, followed through the files they name
std::vector<std::filesystem::path> include_closure(const std::string& deck, const Kit& kit);

}  // namespace overdrive::spice
