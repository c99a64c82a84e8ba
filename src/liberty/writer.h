#pragma once

#include <string>
#include <vector>

#include "liberty/attributes.h"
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

// energy per output edge (pJ) on the timing group's index; when is empty unless the related pin has a
// timing group of each sense
struct InternalPower {
    std::string related_pin;
    std::string when;
    Table rise_power;
    Table fall_power;
};

struct InputPin {
    std::string name;
    double capacitance = 0;  // pF, mean of rise and fall
    double rise_capacitance = 0;
    double fall_capacitance = 0;
    double max_transition = 0;  // ns, the largest slew of the tables that the pin is related to
    // energy per input edge (pJ) over input slew (ns) where the pin can switch with the outputs still;
    // empty where it cannot
    std::vector<double> power_index;
    std::vector<double> rise_power;
    std::vector<double> fall_power;
};

struct OutputPin {
    std::string name;
    std::string function;
    double max_capacitance = 0;  // pF, the largest characterised load
    double max_transition = 0;   // ns
    std::vector<TimingArc> arcs;
    std::vector<InternalPower> power;
};

struct LeakageState {
    std::string when;  // Liberty expression, e.g. "!A1&A2&!B1"
    double value = 0;  // in the library's leakage_power_unit
};

struct Cell {
    std::string name;
    double area = 0;
    std::string footprint;
    std::vector<PgPin> pg_pins;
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
    LibertyHeader header;
    Condition condition;
    std::vector<Cell> cells;
};

std::string write_liberty(const Library& library);

}
