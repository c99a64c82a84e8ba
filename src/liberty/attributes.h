#pragma once

#include <string>

namespace orvts::liberty {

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

struct PgPin {
    std::string name;
    std::string pg_type;
    std::string voltage_name;
};

}
