#include "core/toml_util.h"

#include <algorithm>

#include "core/error.h"

namespace overdrive {

toml::table read_toml(const std::filesystem::path& path) {
  if (!std::filesystem::exists(path)) fail("missing file " + path.string());
  try {
    return toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    const auto& where = error.source().begin;
    fail(path.string() + ":" + std::to_string(where.line) + ": garbled TOML: " + std::string(error.description()));
  }
}

std::string get_string(const toml::table& table, const std::string& key, const std::string& where) {
  auto node = table.get(key);
  if (!node) fail(where + ": missing key " + key);
  if (auto value = node->value<std::string>()) return *value;
  fail(where + ": " + key + " must be a string");
}

double get_number(const toml::table& table, const std::string& key, const std::string& where) {
  auto node = table.get(key);
  if (!node) fail(where + ": missing key " + key);
  if (node->is_number()) return *node->value<double>();
  fail(where + ": " + key + " must be a number");
}

long get_integer(const toml::table& table, const std::string& key, const std::string& where) {
  auto node = table.get(key);
  if (!node) fail(where + ": missing key " + key);
  if (node->is_integer()) return static_cast<long>(*node->value<int64_t>());
  fail(where + ": " + key + " must be an integer");
}

std::vector<double> get_numbers(const toml::table& table, const std::string& key, const std::string& where) {
  auto node = table.get(key);
  if (!node) fail(where + ": missing key " + key);
  auto array = node->as_array();
  if (!array) fail(where + ": " + key + " must be a list of numbers");
  std::vector<double> values;
  for (auto& item : *array) {
    if (!item.is_number()) fail(where + ": " + key + " must be a list of numbers");
    values.push_back(*item.value<double>());
  }
  return values;
}

std::vector<std::string> get_strings(const toml::table& table, const std::string& key, const std::string& where) {
  auto node = table.get(key);
  if (!node) fail(where + ": missing key " + key);
  auto array = node->as_array();
  if (!array) fail(where + ": " + key + " must be a list of strings");
  std::vector<std::string> values;
  for (auto& item : *array) {
    auto value = item.value<std::string>();
    if (!value) fail(where + ": " + key + " must be a list of strings");
    values.push_back(*value);
  }
  return values;
}

const toml::table& get_table(const toml::table& table, const std::string& key, const std::string& where) {
  auto node = table.get(key);
  if (!node) fail(where + ": missing table " + key);
  if (auto inner = node->as_table()) return *inner;
  fail(where + ": " + key + " must be a table");
}

void reject_unknown_keys(const toml::table& table, const std::vector<std::string>& known, const std::string& where) {
  for (auto& [key, value] : table) {
    std::string name(key.str());
    if (std::find(known.begin(), known.end(), name) == known.end()) fail(where + ": unknown key " + name);
  }
}

}  // namespace overdrive
