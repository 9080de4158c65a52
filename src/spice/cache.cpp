#include "spice/cache.h"

#include <fstream>
#include <map>
#include <mutex>
#include <sstream>

#include <openssl/evp.h>
#include <unistd.h>

#include "core/error.h"
#include "spice/deck.h"

namespace fs = std::filesystem;

namespace overdrive::spice {

std::string sha256_hex(const std::string& data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (!EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr)) fail("SHA-256 failed");
  static const char* hex = "0123456789abcdef";
  std::string out;
  for (unsigned int k = 0; k < length; ++k) {
    out += hex[digest[k] >> 4];
    out += hex[digest[k] & 15];
  }
  return out;
}

std::string file_digest(const fs::path& path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream) fail("cannot read " + path.string() + " for the cache key");
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return sha256_hex(buffer.str());
}

std::string deck_digest(const std::string& deck, const Kit& kit, const std::string& ngspice_version) {
  if (ngspice_version.empty()) fail("cache key needs the ngspice version");
  std::string material = "deck\n" + deck + "\nngspice\n" + ngspice_version + "\n";
  material += "spiceinit " + file_digest(kit.spiceinit) + "\n";
  for (auto& binary : kit.osdi) material += "osdi " + binary.string() + " " + file_digest(binary) + "\n";
  for (auto& file : include_closure(deck, kit)) material += "file " + file.string() + " " + file_digest(file) + "\n";
  return sha256_hex(material);
}

std::string point_key(const std::string& digest, const nlohmann::json& point) {
  return sha256_hex(digest + "\n" + point.dump());
}

fs::path Cache::path_of(const std::string& key) const {
  if (key.size() < 8) fail("cache key too short");
  return root_ / key.substr(0, 2) / (key.substr(2) + ".json");
}

std::optional<nlohmann::json> Cache::get(const std::string& key) const {
  auto path = path_of(key);
  std::ifstream stream(path);
  if (!stream) return std::nullopt;
  try {
    return nlohmann::json::parse(stream);
  } catch (const nlohmann::json::exception& error) {
    fail("cache entry " + path.string() + " is garbled: " + error.what());
  }
}

void Cache::put(const std::string& key, const nlohmann::json& value) const {
  auto path = path_of(key);
  fs::create_directories(path.parent_path());
  auto temporary = path;
  temporary += ".part" + std::to_string(::getpid());
  {
    std::ofstream stream(temporary);
    if (!stream) fail("cannot write cache entry " + temporary.string());
    stream << value.dump();
    if (!stream.flush()) fail("cannot write cache entry " + temporary.string());
  }
  fs::rename(temporary, path);
}

}  // namespace overdrive::spice
