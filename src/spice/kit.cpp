#include "spice/kit.h"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <regex>

#include "core/error.h"
#include "core/text.h"

namespace fs = std::filesystem;

namespace overdrive::spice {

namespace {

const char* supported_kit = "ihp-sg13g2";

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) fail("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2");
  return root;
}

std::string unquote(std::string text) {
  if (text.size() >= 2 && (text.front() == '\'' || text.front() == '"') && text.back() == text.front())
    text = text.substr(1, text.size() - 2);
  return text;
}

}  // namespace

std::string expand_variables(const std::string& text, const std::string& kit_name) {
  std::string out = text;
  for (auto& [variable, value] : {std::pair<std::string, std::string>{"$PDK_ROOT", pdk_root()}, {"$PDK", kit_name}}) {
    size_t at = 0;
    while ((at = out.find(variable, at)) != std::string::npos) {
      bool longer = at + variable.size() < out.size() && (std::isalnum(static_cast<unsigned char>(out[at + variable.size()])) ||
                                                          out[at + variable.size()] == '_');
      if (longer) {
        at += variable.size();
        continue;
      }
      out.replace(at, variable.size(), value);
      at += value.size();
    }
  }
  return out;
}

Kit Kit::open(const std::string& name) {
  if (name != supported_kit) fail("unknown kit " + name + ": overdrive-audit characterises " + supported_kit + " only");
  Kit kit;
  kit.name = name;
  kit.root = fs::path(pdk_root()) / name;
  if (!fs::is_directory(kit.root)) fail("kit " + name + " is missing: no folder " + kit.root.string());
  kit.spiceinit = kit.root / "libs.tech/ngspice/.spiceinit";
  kit.cell_netlist = kit.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
  kit.cell_lef = kit.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
  kit.liberty_folder = kit.root / "libs.ref/sg13g2_stdcell/lib";
  for (auto& path : {kit.spiceinit, kit.cell_netlist, kit.cell_lef})
    if (!fs::is_regular_file(path)) fail("kit " + name + " is missing " + path.string());

  // sourcepath and OSDI from .spiceinit, as ngspice will read them
  std::ifstream stream(kit.spiceinit);
  std::string line;
  static const std::regex sourcepath(R"(^\s*setcs\s+sourcepath\s*=\s*\((.*)\)\s*$)");
  while (std::getline(stream, line)) {
    if (!line.empty() && line[0] == '*') continue;
    std::smatch match;
    if (std::regex_match(line, match, sourcepath)) {
      for (auto& word : words_of(match[1].str())) {
        if (word == "$sourcepath") continue;
        kit.sourcepath.emplace_back(expand_variables(unquote(word), name));
      }
      continue;
    }
    auto words = words_of(line);
    if (words.size() == 2 && words[0] == "osdi") {
      fs::path binary = expand_variables(unquote(words[1]), name);
      if (!fs::is_regular_file(binary)) fail(".spiceinit of kit " + name + " loads a missing OSDI file " + binary.string());
      kit.osdi.push_back(binary);
    }
  }
  if (kit.sourcepath.empty()) fail(kit.spiceinit.string() + " sets no sourcepath");
  if (kit.osdi.empty()) fail(kit.spiceinit.string() + " loads no OSDI model");
  return kit;
}

fs::path Kit::liberty(const std::string& file) const {
  auto path = liberty_folder / file;
  if (!fs::is_regular_file(path)) fail("kit " + name + " has no Liberty " + path.string());
  return path;
}

fs::path Kit::resolve(const std::string& file, const fs::path& from) const {
  fs::path target = expand_variables(unquote(file), name);
  if (target.is_absolute()) {
    if (fs::is_regular_file(target)) return target;
    fail("deck file " + target.string() + " is missing");
  }
  if (!from.empty() && fs::is_regular_file(from / target)) return from / target;
  for (auto& folder : sourcepath)
    if (fs::is_regular_file(folder / target)) return folder / target;
  fail("cannot find " + file + " beside " + from.string() + " or on the kit's sourcepath");
}

}  // namespace overdrive::spice
