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

// the words between white space
std::vector<std::string> split_words(const std::string& line);

// the fields between separators, empty ones kept
std::vector<std::string> split_fields(const std::string& line, char separator);

// a field that is a finite number and nothing else; anything other throws, naming where it was read
double field_number(const std::string& field, const std::string& where);

// the whole file as it is on disk; a file that cannot be opened or read throws, naming it
std::string read_whole_file(const std::filesystem::path& file);

// replaces the file's contents; a file that cannot be created or written throws, naming it
void write_whole_file(const std::filesystem::path& file, const std::string& text);

}
