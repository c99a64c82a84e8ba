#pragma once

#include <filesystem>
#include <map>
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
};

std::filesystem::path pdk_root_from_environment();
std::filesystem::path cell_netlist_file(const std::filesystem::path& pdk_root, const std::string& kit);
std::filesystem::path shipped_liberty_file(const std::filesystem::path& pdk_root, const std::string& kit);

Setup load_setup(const Config& config);
spice::PoolOptions pool_options(const Options& options);
cell::Context make_context(const Setup& setup, const std::string& cell, const std::string& condition);

// agreement of a figure with its second simulation: |a - b| within rel of |b| or abs, whichever is larger
bool agrees(double value, double second, double relative, double absolute);

int run_study(const Config& config, const Options& options);
// windows_only keeps every frozen index and check and makes the windows at the anchor again
int refine_study(const Config& config, const Options& options, bool windows_only = false);
// the flavours and geometries that drive a single-stage group's output up and down, as orvts kit prints them
std::string drive_summary(const kit::CellNetlist& netlist, const cell::TimingGroup& group);
int report_kit(const Config& config);

}
