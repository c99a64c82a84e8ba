#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/refine.h"
#include "study/devices.h"
#include "study/frozen_index.h"
#include "study/library.h"
#include "study/run.h"

namespace orvts::study {

struct TableCost {
    std::size_t points = 0;  // points times side states
    double seconds = 0;      // ngspice, none for cached runs
};

struct DirectRun {
    std::map<std::string, std::map<std::string, CellResult>> results;  // condition, cell
    std::vector<std::string> centre_rows;                              // report rows of the check centres
    std::vector<std::string> second_rows;                              // and of the second simulations
    std::string second_problems;  // second simulations that disagree with signoff/pending, empty where none do
    std::map<std::pair<std::string, std::string>, TableCost> costs;  // (cell, condition), of the tables
};

// The index of a group at a condition: the frozen one with the slews and loads of the centres that missed there,
// and of those that missed at the anchor.
std::pair<std::vector<double>, std::vector<double>> condition_index(const FrozenGroup& fixed,
                                                                    const std::vector<cell::CentreMiss>& own,
                                                                    const std::vector<cell::CentreMiss>& at_anchor);

// Leakage and truth table, tables on the frozen index with the check centres, pin capacitance, input power
// and the second simulations at the anchor, for every cell at every condition of the study.
DirectRun characterise(const Config& config, const Options& options, const Setup& setup, const DeviceData& devices,
                       spice::Pool& pool);

}
