#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace overdrive::liberty {

struct Attribute {
  std::string name;
  std::vector<std::string> values;
  std::vector<bool> quoted;  // written in double quotes
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string kind;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;
  std::string source;

  const Attribute* attribute(const std::string& name) const;
  std::string text(const std::string& name) const;
  double number(const std::string& name) const;
  std::vector<const Group*> all(const std::string& kind) const;
  const Group* find(const std::string& kind, const std::string& name) const;
  std::string where() const;
};

Group parse(const std::string& text, const std::string& source);
Group read(const std::filesystem::path& path);

// "0.1, 0.2" lists as Liberty writes them in index and values attributes
std::vector<double> numbers(const std::string& list, const std::string& where);

}  // namespace overdrive::liberty
