#include "core/error.h"

#include <cstdio>

namespace overdrive {

void fail(const std::string& message) { throw Error(message); }

std::string format_number(double value, int digits) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*g", digits, value);
  return text;
}

}  // namespace overdrive
