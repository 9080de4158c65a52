#pragma once

#include <stdexcept>
#include <string>

namespace overdrive {

// Every bad input, failed run or failed measurement ends up here; nothing falls back to a default.
class Error : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

[[noreturn]] void fail(const std::string& message);

// Times and capacitances in messages, such as "12.34 ps" and "5.6 fF"
std::string picoseconds(double seconds);
std::string femtofarads(double farads);

std::string format_number(double value, int digits = 6);

}  // namespace overdrive
