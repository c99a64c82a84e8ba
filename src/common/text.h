#pragma once

#include <string>
#include <vector>

namespace orvts {

// lines without their newline or a trailing carriage return
std::vector<std::string> split_lines(const std::string& text);

}
