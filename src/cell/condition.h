#pragma once

#include <array>
#include <string>

namespace orvts::cell {

struct Condition {
    std::string name;     // tt_1v80_27c, ff_1v95_n40c
    std::string process;  // tt, ss, ff
    double vdd = 0;
    double temperature = 0;

    // refuses a name of another form, a corner the study does not support and a supply or temperature outside
    // the devices' range
    static Condition parse(const std::string& name);
    bool on_grid() const;
    static std::string name_of(const std::string& process, double vdd, double temperature);
};

// SkyWater SKY130 MOSFET Device Reference, instance parameter limits: Vds absolute maximum of the 1.8 V devices
constexpr double absolute_maximum_supply = 1.95;  // V

// The least supply is the foot of the temperature-inversion search. The temperatures are the ends of the span
// over which the temperature model is fitted, so a condition outside it would extrapolate the model.
constexpr double least_supply = 1.00;  // V
constexpr double coldest = -40;        // C
constexpr double hottest = 125;        // C

// the kit's other model corners, which the study does not support yet
inline const std::array<std::string, 6> later_processes{"sf", "fs", "ll", "hh", "hl", "lh"};

// the study grid
inline const std::array<std::string, 3> grid_processes{"tt", "ss", "ff"};
constexpr std::array<double, 3> grid_supplies{1.62, 1.80, 1.95};
constexpr std::array<double, 3> grid_temperatures{-40, 27, 125};

}
