#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/liberty_reader.h"

namespace orvts::cell {

struct SideState {
    std::map<std::string, bool> levels;
    std::string label() const;  // A2=1 B1=0
};

struct TimingGroup {
    std::string output;
    std::string input;
    std::string sense;  // positive_unate, negative_unate
    std::vector<SideState> states;
    std::vector<double> index_1;  // the kit's grid for this related pin and sense
    std::vector<double> index_2;

    std::string id() const;  // Y_A1_neg
    bool output_rises_first() const { return sense == "positive_unate"; }
};

// Groups from each output's function, one per input and sense, with the kit's grids.
// Fails where the function and the kit's timing groups disagree.
std::vector<TimingGroup> derive_groups(const kit::CellInfo& cell);

std::vector<std::string> input_pins(const kit::CellInfo& cell);
std::vector<std::string> output_pins(const kit::CellInfo& cell);

// every assignment of the inputs, the first input as the most significant bit
std::vector<std::map<std::string, bool>> all_states(const std::vector<std::string>& inputs);
std::string when_expression(const std::map<std::string, bool>& state);  // !A1&A2&!B1

// the largest value over side states; a table holds the slowest state
double worst(const std::vector<double>& values);

}
