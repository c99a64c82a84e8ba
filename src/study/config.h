#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "predict/parameters.h"

namespace orvts::study {

// where the cells' netlists come from: the kit's SPICE, or Magic's C-only extraction of the kit's layouts
enum class Netlists { kit, extracted };

struct Config {
    std::filesystem::path file;
    std::string name;
    std::string kit;
    std::string anchor;
    std::vector<std::string> cells;  // full kit names
    std::vector<std::string> conditions;
    std::filesystem::path index;   // folder of the frozen indexes, relative to the project root
    std::filesystem::path output;  // relative to the project root
    Netlists netlists = Netlists::kit;
    std::vector<predict::Method> methods{predict::methods.begin(), predict::methods.end()};  // none: direct only

    // the study file's lines, for errors found once the kit is read; zero where unknown
    std::size_t kit_line = 0;
    std::map<std::string, std::size_t> cell_lines;
};

// the kit's cell name without its library prefix, as in clkinv_8
std::string short_name(const std::string& cell);

// the folder of an extracted study's netlists, relative to the project root
std::filesystem::path extracted_netlist_folder(const Config& config);

// Errors name the file and line. index and output must be folders below the project root.
Config read_config(const std::filesystem::path& file);

// the message prefixed with the study file and, where known, the line
std::string study_error(const Config& config, std::size_t line, const std::string& message);

// the nearest folder above the study file that holds decks/ and index/
std::filesystem::path project_root_of(const std::filesystem::path& study_file);

}
