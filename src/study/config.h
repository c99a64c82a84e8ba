#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace orvts::study {

// the cells of the study, whose netlists give the device step its geometries
inline const std::vector<std::string> study_cells{"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2i_2",
                                                  "sky130_fd_sc_hd__fa_1",    "sky130_fd_sc_hd__xnor2_1",
                                                  "sky130_fd_sc_hd__nor3_4",  "sky130_fd_sc_hd__clkinv_8"};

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
