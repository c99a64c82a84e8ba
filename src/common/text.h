#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace orvts {

// lines without their newline or a trailing carriage return
std::vector<std::string> split_lines(const std::string& text);

std::string lower(std::string text);

// without leading and trailing white space
std::string_view trim(std::string_view text);

// the whole file as it is on disk; a file that cannot be opened or read throws, naming it
std::string read_whole_file(const std::filesystem::path& file);

}
