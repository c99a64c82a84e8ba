#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace orvts::study {

struct Config {
    std::filesystem::path file;
    std::string name;
    std::string kit;
    std::string anchor;
    std::vector<std::string> cells;       // full kit names
    std::vector<std::string> conditions;
    std::filesystem::path index;          // folder of the frozen indexes, from the project root
    std::filesystem::path output;         // from the project root
};

Config read_config(const std::filesystem::path& file);

}
