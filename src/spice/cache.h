#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/kit.h"

namespace overdrive::spice {

std::string sha256_hex(const std::string& data);
std::string file_digest(const std::filesystem::path& path);

// The part of a cache key that belongs to a loaded deck: its text, every model file it reaches, the
// OSDI binaries and .spiceinit, and the ngspice version
std::string deck_digest(const std::string& deck, const Kit& kit, const std::string& ngspice_version);

// One point of a deck: the deck's digest with the parameter values and what is observed
std::string point_key(const std::string& deck_digest, const nlohmann::json& point);

// Raw observations only, one file a point, written whole or not at all
class Cache {
 public:
  explicit Cache(std::filesystem::path root) : root_(std::move(root)) {}
  std::optional<nlohmann::json> get(const std::string& key) const;
  void put(const std::string& key, const nlohmann::json& value) const;

 private:
  std::filesystem::path path_of(const std::string& key) const;
  std::filesystem::path root_;
};

}  // namespace overdrive::spice
