#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/characterise.h"
#include "liberty/writer.h"
#include "study/config.h"
#include "study/run.h"

namespace orvts::study {

// what the direct characterisation found for one cell at one condition
struct CellResult {
    std::vector<cell::PinCapacitance> caps;
    cell::LeakageRun leakage;
    std::map<std::string, cell::Samples> samples;                 // by group id
    std::map<std::string, std::vector<double>> index_1, index_2;  // by group id, this condition's index
};

// The library of one condition, with cell_leakage_power the mean of the per-state leakage.
liberty::Library build_library(const Config& config, const Options& options, const Setup& setup,
                               const cell::Condition& condition, const std::map<std::string, CellResult>& results);

}
