#pragma once

#include <filesystem>
#include <string>

namespace orvts::spice {

// SHA-256 in lower-case hex
std::string sha256_file(const std::filesystem::path& file);
std::string sha256_text(const std::string& text);

}
