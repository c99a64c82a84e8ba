#pragma once

#include <string>

namespace orvts::cell {

struct Condition {
    std::string name;     // tt_1v80_27c, ff_1v95_n40c
    std::string process;  // tt, ss, ff
    double vdd = 0;
    double temperature = 0;

    static Condition parse(const std::string& name);
};

}
