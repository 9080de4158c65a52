#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <toml++/toml.hpp>

namespace overdrive {

toml::table read_toml(const std::filesystem::path& path);

// Typed access that names the file and key in every error
std::string get_string(const toml::table& table, const std::string& key, const std::string& where);
double get_number(const toml::table& table, const std::string& key, const std::string& where);
long get_integer(const toml::table& table, const std::string& key, const std::string& where);
std::vector<double> get_numbers(const toml::table& table, const std::string& key, const std::string& where);
std::vector<std::string> get_strings(const toml::table& table, const std::string& key, const std::string& where);
const toml::table& get_table(const toml::table& table, const std::string& key, const std::string& where);
void reject_unknown_keys(const toml::table& table, const std::vector<std::string>& known, const std::string& where);

}  // namespace overdrive
