#pragma once

#include <functional>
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
