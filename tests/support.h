#pragma once

#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <string>
#include <vector>

#include "common/error.h"
#include "kit/liberty_reader.h"
#include "kit/netlist.h"
#include "study/config.h"
#include "study/run.h"

namespace orvts::testing {

// the message of the Error that action throws, or a test failure when it throws none
template <typename Action>
std::string error_of(Action&& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no orvts::Error thrown";
    return "no error";
}

inline bool has(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// a fresh folder under the system's temporary folder, removed with its contents at the end of the test
struct Scratch {
    std::filesystem::path path;
    Scratch() : Scratch(current_test()) { }
    explicit Scratch(const std::string& name)
    {
        path = std::filesystem::temp_directory_path() / ("orvts_" + name + "_" + std::to_string(getpid()));
        std::filesystem::remove_all(path);
        std::filesystem::create_directories(path);
    }
    ~Scratch()
    {
        std::error_code ignored;
        std::filesystem::remove_all(path, ignored);
    }

private:
    static std::string current_test()
    {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        return std::string(info->test_suite_name()) + "_" + info->name();
    }
};

// the kit's thresholds: 50% delays, 20 to 80% slews, no derate
inline kit::LibertyHeader kit_thresholds()
{
    kit::LibertyHeader header;
    header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 80;
    header.slew_derate_from_library = 1;
    return header;
}

// the six cells of the CI study and of the full grid
inline const std::vector<std::string> six_cells{"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2i_2",
                                                "sky130_fd_sc_hd__fa_1",    "sky130_fd_sc_hd__xnor2_1",
                                                "sky130_fd_sc_hd__nor3_4",  "sky130_fd_sc_hd__clkinv_8"};

// a study cell's netlist from the kit, by its short name, read once
inline const kit::CellNetlist& kit_netlist(const std::string& cell)
{
    static std::map<std::string, kit::CellNetlist> netlists;
    if (netlists.empty()) {
        const char* root = std::getenv("PDK_ROOT");
        if (!root)
            throw Error("PDK_ROOT is not set");
        netlists = kit::read_netlists(study::cell_netlist_file(root, "sky130A"), six_cells);
    }
    return netlists.at("sky130_fd_sc_hd__" + cell);
}

// every entry below the folder, each file with its text and each folder by its name and a slash; none where the
// folder is missing
inline std::map<std::string, std::string> folder_contents(const std::filesystem::path& folder)
{
    std::map<std::string, std::string> contents;
    if (!std::filesystem::exists(folder))
        return contents;
    for (const auto& entry : std::filesystem::recursive_directory_iterator(folder)) {
        const auto name = std::filesystem::relative(entry.path(), folder).generic_string();
        if (entry.is_directory()) {
            contents[name + "/"] = "";
        } else {
            std::ifstream in(entry.path(), std::ios::binary);
            contents[name] = std::string(std::istreambuf_iterator<char>(in), {});
        }
    }
    return contents;
}

inline void write_text(const std::filesystem::path& file, const std::string& text)
{
    if (file.has_parent_path())
        std::filesystem::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out)
        throw Error("cannot write " + file.string());
}

}
