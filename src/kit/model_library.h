#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/digest.h"

namespace orvts::kit {

// the digests of a ModelSection, by the job pool's SHA-256
using spice::sha256_file;
using spice::sha256_text;

struct ModelSection {
    std::string kit;
    std::string section;
    std::filesystem::path library;
    // the section's .param lines and its .include lines with absolute, quoted paths, in order
    std::vector<std::string> lines;
    // SHA-256 (lower-case hex) of the library and of every file reached through includes, nested ones too
    std::map<std::filesystem::path, std::string> digests;

    std::string text() const;
};

std::filesystem::path kit_root(const std::filesystem::path& pdk_root, const std::string& kit);

ModelSection resolve_models(const std::filesystem::path& pdk_root, const std::string& kit, const std::string& section);

// the size range of one binned model card, in um
struct ModelBin {
    double l_min = 0;
    double l_max = 0;
    double w_min = 0;
    double w_max = 0;
    bool covers(double w_um, double l_um) const;
};

// The bins of the model that each device subcircuit sky130_fd_pr__<flavour> instantiates, read from the
// section's files. A subcircuit that is missing or found twice, or a model with no bin, throws.
std::map<std::string, std::vector<ModelBin>> model_bins(const ModelSection& models,
                                                        const std::vector<std::string>& flavours);

}
