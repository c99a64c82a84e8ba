#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/characterise.h"

namespace orvts::study {

struct FrozenGroup {
    std::string id;
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<cell::GridPoint> checks;  // centres of the intervals with the largest anchor miss
    std::vector<double> check_ratios;     // their anchor miss, in half bounds
};

std::map<std::string, FrozenGroup> read_frozen_index(const std::filesystem::path& file);
std::string frozen_index_text(const std::string& cell, const std::vector<FrozenGroup>& groups,
                              const std::string& generator);

}
