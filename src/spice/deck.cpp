#include "spice/deck.h"

#include <cstdio>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/text.h"

namespace fs = std::filesystem;

namespace overdrive::spice {

namespace {

std::string read_text(const fs::path& path) {
  std::ifstream stream(path);
  if (!stream) fail("missing file " + path.string());
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

void follow(const std::string& text, const fs::path& folder, const Kit& kit, std::vector<fs::path>& found,
            std::set<fs::path>& seen) {
  for (auto& line : split_lines(text)) {
    auto words = words_of(line);
    if (words.size() < 2) continue;
    auto card = lower(words[0]);
    if (card != ".lib" && card != ".include" && card != ".inc") continue;
    // ".lib name" alone opens a section inside a library file, not another file
    if (card == ".lib" && words.size() < 3) continue;
    auto path = fs::weakly_canonical(kit.resolve(words[1], folder));
    if (!seen.insert(path).second) continue;
    found.push_back(path);
    follow(read_text(path), path.parent_path(), kit, found, seen);
  }
}

}  // namespace

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::stringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

DeckTemplate DeckTemplate::read(const fs::path& path) { return from_text(path.filename().string(), read_text(path)); }

DeckTemplate DeckTemplate::from_text(const std::string& name, const std::string& text) {
  DeckTemplate deck;
  deck.name_ = name;
  deck.text_ = text;
  if (text.empty() || text[0] != '*') fail("deck " + name + " must begin with a SPICE title line");
  return deck;
}

std::string DeckTemplate::fill(const std::map<std::string, std::string>& fields) const {
  std::string out;
  std::set<std::string> used;
  size_t at = 0;
  while (at < text_.size()) {
    auto open = text_.find('{', at);
    if (open == std::string::npos) {
      out += text_.substr(at);
      break;
    }
    auto close = text_.find('}', open);
    if (close == std::string::npos) fail("deck " + name_ + ": unclosed {");
    auto field = text_.substr(open + 1, close - open - 1);
    auto found = fields.find(field);
    if (found == fields.end()) fail("deck " + name_ + ": no value for field {" + field + "}");
    out += text_.substr(at, open - at) + found->second;
    used.insert(field);
    at = close + 1;
  }
  for (auto& [field, value] : fields)
    if (!used.count(field)) fail("deck " + name_ + " has no field {" + field + "}");
  return out;
}

std::vector<fs::path> include_closure(const std::string& deck, const Kit& kit) {
  std::vector<fs::path> found;
  std::set<fs::path> seen;
  follow(deck, fs::path(), kit, found, seen);
  return found;
}

std::string spice_number(double value) {
  char text[48];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

}  // namespace overdrive::spice
