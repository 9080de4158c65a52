#include <filesystem>
#include <fstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "core/error.h"
#include "spice/cache.h"
#include "spice/deck.h"

namespace fs = std::filesystem;
using namespace overdrive;

namespace {

struct Folder {
  fs::path path;
  explicit Folder(const std::string& name) : path(fs::temp_directory_path() / (name + std::to_string(::getpid()))) {
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~Folder() { fs::remove_all(path); }
  void write(const std::string& name, const std::string& text) const { std::ofstream(path / name) << text; }
};

// A stand-in kit whose model files live in a folder we can edit
spice::Kit small_kit(const Folder& folder) {
  folder.write("corner.lib", ".lib mos_tt\n.include models.lib\n.endl\n");
  folder.write("models.lib", ".include params.lib\n");
  folder.write("params.lib", ".param vth0=0.40\n");
  folder.write("model.osdi", "binary");
  folder.write(".spiceinit", "osdi model.osdi\n");
  spice::Kit kit;
  kit.name = "ihp-sg13g2";
  kit.spiceinit = folder.path / ".spiceinit";
  kit.osdi = {folder.path / "model.osdi"};
  kit.sourcepath = {folder.path};
  return kit;
}

}  // namespace

TEST(Sha256, KnownDigest) {
  EXPECT_EQ(spice::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(CacheKey, FollowsNestedIncludes) {
  Folder folder("overdrive_closure_");
  auto kit = small_kit(folder);
  auto files = spice::include_closure("* deck\n.lib corner.lib mos_tt\n", kit);
  ASSERT_EQ(files.size(), 3u);
  EXPECT_EQ(files.back().filename(), "params.lib");
}

TEST(CacheKey, ChangesWhenAnIncludedModelFileChanges) {
  Folder folder("overdrive_key_");
  auto kit = small_kit(folder);
  std::string deck = "* deck\n.lib corner.lib mos_tt\n";
  auto before = spice::deck_digest(deck, kit, "ngspice-45");
  EXPECT_EQ(before, spice::deck_digest(deck, kit, "ngspice-45"));
  folder.write("params.lib", ".param vth0=0.41\n");
  auto after = spice::deck_digest(deck, kit, "ngspice-45");
  EXPECT_NE(before, after);
  folder.write("model.osdi", "other binary");
  EXPECT_NE(after, spice::deck_digest(deck, kit, "ngspice-45"));
  auto osdi = spice::deck_digest(deck, kit, "ngspice-45");
  EXPECT_NE(osdi, spice::deck_digest(deck, kit, "ngspice-46"));
  EXPECT_NE(spice::point_key(osdi, {{"ramp", 1e-10}}), spice::point_key(osdi, {{"ramp", 2e-10}}));
}

TEST(CacheKey, MissingIncludedFileFails) {
  Folder folder("overdrive_missing_");
  auto kit = small_kit(folder);
  EXPECT_THROW(spice::deck_digest("* deck\n.include nowhere.lib\n", kit, "ngspice-45"), Error);
  EXPECT_THROW(spice::deck_digest("* deck\n", kit, ""), Error);
}

TEST(Cache, StoresWholeEntriesAndRefusesGarbledOnes) {
  Folder folder("overdrive_cache_");
  spice::Cache cache(folder.path);
  auto key = spice::sha256_hex("point");
  EXPECT_FALSE(cache.get(key).has_value());
  cache.put(key, {{"levels", {0.6}}});
  auto value = cache.get(key);
  ASSERT_TRUE(value.has_value());
  EXPECT_DOUBLE_EQ((*value)["levels"][0].get<double>(), 0.6);
  for (auto& entry : fs::recursive_directory_iterator(folder.path))
    EXPECT_EQ(entry.path().string().find(".part"), std::string::npos);
  std::ofstream(folder.path / key.substr(0, 2) / (key.substr(2) + ".json")) << "{\"levels\": [0.6";
  EXPECT_THROW(cache.get(key), Error);
}

TEST(DeckTemplate, EveryFieldFilledAndUsed) {
  auto deck = spice::DeckTemplate::from_text("t.sp", "* title\nv1 a 0 {vdd}\n");
  EXPECT_EQ(deck.fill({{"vdd", "1.2"}}), "* title\nv1 a 0 1.2\n");
  EXPECT_THROW(deck.fill({}), Error);
  EXPECT_THROW(deck.fill({{"vdd", "1.2"}, {"temp", "25"}}), Error);
  EXPECT_THROW(spice::DeckTemplate::from_text("t.sp", "v1 a 0 1\n"), Error);
}
