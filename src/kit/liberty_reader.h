#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/attributes.h"

namespace orvts::kit {

// the shipped library's header and pg pins, which the written libraries repeat
using liberty::LibertyHeader;
using liberty::PgPin;

struct TimingGrid {
    std::string related_pin;
    std::string timing_sense;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

struct PinInfo {
    std::string name;
    std::string direction;  // input, output
    std::string function;   // outputs only
    std::optional<double> max_transition;
    std::optional<double> max_capacitance;
    std::vector<TimingGrid> grids;  // outputs only, one per timing group
};

struct CellInfo {
    std::string name;
    double area = 0;
    std::string footprint;
    std::vector<PgPin> pg_pins;
    std::vector<PinInfo> pins;
    const PinInfo& pin(const std::string& name) const;
};

struct ShippedLibrary {
    LibertyHeader header;
    std::map<std::string, CellInfo> cells;
};

// reads the header and the named cells; timing values are not taken
ShippedLibrary read_shipped_liberty(const std::filesystem::path& file, const std::vector<std::string>& cells);

}
