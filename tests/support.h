#pragma once

#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <string>

#include "core/error.h"

// The text of the error an action throws, or empty when it throws none
inline std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const overdrive::Error& error) {
    return error.what();
  }
  return "";
}

// The error that reading a copy of a description throws once 'from' is replaced by 'to', or a note that the case's
// text is missing, so a stale case fails instead of passing silently
inline std::string edited_error(const std::filesystem::path& original, const std::filesystem::path& folder,
                                const std::string& from, const std::string& to,
                                const std::function<void(const std::filesystem::path&)>& read) {
  std::ifstream stream(original);
  std::string text((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
  auto at = text.find(from);
  if (at == std::string::npos) return "the case's text is not in the description: " + from;
  text.replace(at, from.size(), to);
  auto copy = folder / original.filename();
  std::ofstream(copy) << text;
  return message_of([&] { read(copy); });
}
