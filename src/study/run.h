#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "cell/characterise.h"
#include "study/config.h"

namespace orvts::study {

struct Options {
    std::filesystem::path root;  // project root
    int workers = 2;
    std::string label;  // names the run in the Liberty comments and the report
};

struct Setup {
    std::filesystem::path pdk_root;
    std::filesystem::path shipped_liberty;  // the kit's Liberty that gives headers, areas and functions
    kit::ShippedLibrary library;
    std::map<std::string, kit::CellNetlist> netlists;
    std::map<std::string, std::vector<cell::TimingGroup>> groups;
    std::map<std::string, kit::ModelSection> models;  // by process
    std::map<std::string, std::string> extraction_files;  // an extracted study's files of each cell, by name
};

std::filesystem::path pdk_root_from_environment();
std::filesystem::path cell_netlist_file(const std::filesystem::path& pdk_root, const std::string& kit);
std::filesystem::path shipped_liberty_file(const std::filesystem::path& pdk_root, const std::string& kit);

// the kit's folder under $PDK_ROOT; a kit that is not installed is named at its line of the study file
std::filesystem::path installed_kit_root(const Config& config);

// Reads the kit for the study. An extracted study extracts each cell's layout in a staging folder of the process
// under build/, keeps the files in extraction_files and removes the folder, so that nothing reaches the output
// folder before the run commits. A kit that is not installed and a cell that the kit does not hold are named at
// their line of the study file.
Setup load_setup(const Config& config, const std::filesystem::path& root);
std::filesystem::path frozen_index_file(const Config& config, const std::filesystem::path& root,
                                        const std::string& cell);
// Every cell's frozen index must read and hold a group for each of the cell's timing groups. Throws naming every
// index that does not; orvts run calls it before anything is simulated.
void check_frozen_indexes(const Config& config, const std::filesystem::path& root, const Setup& setup);
spice::PoolOptions pool_options(const Options& options);
cell::Context make_context(const Setup& setup, const std::string& cell, const std::string& condition);

// the one line that ends a failed command: "orvts:" and the message, its lines joined by "; ", or by a space
// after a line that ends with a colon and so introduces a list
std::string error_line(const std::string& message);

// agreement of a figure with its second simulation: |a - b| within rel of |b| or abs, whichever is larger
bool agrees(double value, double second, double relative, double absolute);

class Outputs;

// the files of a run, relative to its output folder, planned before its first job
std::vector<std::filesystem::path> run_outputs(const Config& config);

// Sets each condition's direct library. A condition left out gets none, and commit removes that of the run before.
void set_direct_libraries(Outputs& outputs, const std::map<std::string, std::string>& libraries,
                          const std::set<std::string>& left_out);

int run_study(const Config& config, const Options& options);
// windows_only keeps every frozen index and check and makes the windows at the anchor again
int refine_study(const Config& config, const Options& options, bool windows_only = false);
// the flavours and geometries that drive a single-stage group's output up and down, as orvts kit prints them
std::string drive_summary(const kit::CellNetlist& netlist, const cell::TimingGroup& group);
int report_kit(const Config& config, const std::filesystem::path& root);

}
