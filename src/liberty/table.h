#pragma once

#include <vector>

namespace orvts::liberty {

// NLDM table: index_1 is input slew (ns), index_2 is output load (pF), values row-major by index_1
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<double> values;

    Table() = default;
    Table(std::vector<double> i1, std::vector<double> i2);
    double& at(std::size_t i, std::size_t j);
    double at(std::size_t i, std::size_t j) const;
    // bilinear inside the grid; a point outside the grid is refused with orvts::Error
    double interpolate(double slew, double load) const;
};

}
