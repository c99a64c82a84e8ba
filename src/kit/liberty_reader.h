#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace orvts::kit {

struct LibertyHeader {
    std::string library_name;
    std::string time_unit;           // "1ns"
    std::string voltage_unit;        // "1V"
    std::string current_unit;        // "1mA"
    std::string leakage_power_unit;  // "1nW"
    std::string pulling_resistance_unit;
    double capacitive_load_scale = 0;  // 1.0
    std::string capacitive_load_unit;  // "pf"
    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;
    double default_max_transition = 0;
};

struct TimingGrid {
    std::string related_pin;
    std::string timing_sense;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

struct PgPin {
    std::string name;
    std::string pg_type;
    std::string voltage_name;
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
