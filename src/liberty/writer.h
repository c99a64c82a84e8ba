#pragma once

#include <string>
#include <vector>

#include "kit/liberty_reader.h"
#include "liberty/table.h"

namespace orvts::liberty {

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

struct InputPin {
    std::string name;
    double capacitance = 0;  // pF, mean of rise and fall
    double rise_capacitance = 0;
    double fall_capacitance = 0;
};

struct OutputPin {
    std::string name;
    std::string function;
    double max_capacitance = 0;  // pF, the largest characterised load
    double max_transition = 0;   // ns
    std::vector<TimingArc> arcs;
};

struct LeakageState {
    std::string when;  // Liberty expression, e.g. "!A1&A2&!B1"
    double value = 0;  // in the library's leakage_power_unit
};

struct Cell {
    std::string name;
    double area = 0;
    std::string footprint;
    std::vector<kit::PgPin> pg_pins;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
    std::vector<LeakageState> leakage;
    double cell_leakage_power = 0;
};

struct Condition {
    std::string name;  // tt_1v80_27c
    std::string process;
    double voltage = 0;
    double temperature = 0;
};

struct Library {
    std::string name;
    std::vector<std::string> comments;  // written as /* */ lines after the library's opening line
    kit::LibertyHeader header;
    Condition condition;
    std::vector<Cell> cells;
};

std::string write_liberty(const Library& library);

}
