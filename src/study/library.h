#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/characterise.h"
#include "liberty/writer.h"
#include "predict/parameters.h"
#include "study/config.h"
#include "study/run.h"

namespace orvts::study {

// what the direct characterisation found for one cell at one condition
struct CellResult {
    std::vector<cell::PinCapacitance> caps;
    cell::LeakageRun leakage;
    std::map<std::string, cell::Samples> samples;                 // by group id
    std::map<std::string, std::vector<double>> index_1, index_2;  // by group id, this condition's index
    std::vector<cell::InputPower> input_power;                    // pins that can switch with the outputs still
    std::map<std::string, cell::StateSamples> states;             // by group id, each side state's, at the anchor
};

// the last index_1 value over the tables that the pin is related to, at this condition's index
double input_max_transition(const std::vector<cell::TimingGroup>& groups, const CellResult& result,
                            const std::string& pin);

// the comments of a directly characterised library
std::vector<std::string> direct_comments(const Config& config, const Options& options, const Setup& setup,
                                         const cell::Condition& condition);

// the comments of a method's library: timing predicted, the rest simulated at the condition
std::vector<std::string> method_comments(const Config& config, const Options& options, const Setup& setup,
                                         const cell::Condition& condition, predict::Method method);

// orvts_<netlists>_<kind>_<condition>, the netlists kit or extracted and the kind direct or a method, so that a
// timer that reads the libraries of several studies finds no name twice
std::string library_name(const Config& config, const std::string& kind, const cell::Condition& condition);

// A library of one condition, named by library_name, with cell_leakage_power the mean of the per-state leakage.
// Cells missing from results and timing groups missing from a cell's samples are left out.
liberty::Library build_library(const Config& config, const Setup& setup, const cell::Condition& condition,
                               const std::map<std::string, CellResult>& results, const std::string& kind,
                               std::vector<std::string> comments);

}
