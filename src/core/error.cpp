#include "core/error.h"

#include <cstdio>

namespace overdrive {

void fail(const std::string& message) { throw Error(message); }

std::string picoseconds(double seconds) { return format_number(seconds * 1e12, 4) + " ps"; }

std::string femtofarads(double farads) { return format_number(farads * 1e15, 4) + " fF"; }

std::string format_number(double value, int digits) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*g", digits, value);
  return text;
}

}  // namespace overdrive
