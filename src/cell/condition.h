#pragma once

#include <array>
#include <string>

namespace orvts::cell {

struct Condition {
    std::string name;     // tt_1v80_27c, ff_1v95_n40c
    std::string process;  // tt, ss, ff
    double vdd = 0;
    double temperature = 0;

    static Condition parse(const std::string& name);
    static std::string name_of(const std::string& process, double vdd, double temperature);
};

// SkyWater SKY130 MOSFET Device Reference, instance parameter limits: Vds absolute maximum of the 1.8 V devices
constexpr double absolute_maximum_supply = 1.95;  // V

// the kit's other model corners, which the study does not support yet
inline const std::array<std::string, 6> later_processes{"sf", "fs", "ll", "hh", "hl", "lh"};

// the study grid
inline const std::array<std::string, 3> grid_processes{"tt", "ss", "ff"};
constexpr std::array<double, 3> grid_supplies{1.62, 1.80, 1.95};
constexpr std::array<double, 3> grid_temperatures{-40, 27, 125};

}
