#pragma once

#include <string>
#include <vector>

namespace overdrive {

std::string lower(std::string text);
std::vector<std::string> words_of(const std::string& line);

}  // namespace overdrive
