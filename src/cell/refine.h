#pragma once

#include <vector>

#include "cell/characterise.h"
#include "liberty/table.h"

namespace orvts::cell {

// half the arc bound: 2.5% of the value's magnitude or 1 ps, whichever is larger (ns)
double half_bound(double value_ns);

liberty::Table assemble(const Samples& samples, const std::vector<double>& index_1, const std::vector<double>& index_2,
                        TableKind kind);
// rise_power or fall_power from the entries' internal energies (pJ)
liberty::Table assemble_energy(const Samples& samples, const std::vector<double>& index_1,
                               const std::vector<double>& index_2, bool rise);

std::vector<GridPoint> grid_points(const std::vector<double>& index_1, const std::vector<double>& index_2);
// the centre of every cell of the grid
std::vector<GridPoint> centres(const std::vector<double>& index_1, const std::vector<double>& index_2);
GridPoint centre(const std::vector<double>& index_1, const std::vector<double>& index_2, std::size_t i, std::size_t j);

struct CentreMiss {
    std::size_t i = 0;  // cell between index_1[i] and index_1[i+1]
    std::size_t j = 0;
    GridPoint point;
    double ratio = 0;  // worst |interpolated - simulated| over the four tables, in half bounds
    TableKind table = TableKind::cell_rise;
};

// every tested centre, worst first; the centres and the grid must all be in samples
std::vector<CentreMiss> test_centres(const Samples& samples, const std::vector<double>& index_1,
                                     const std::vector<double>& index_2, const std::vector<GridPoint>& tested);

// adds the slew and load of every centre whose ratio exceeds 1; returns how many centres missed
int add_misses(const std::vector<CentreMiss>& misses, std::vector<double>& index_1, std::vector<double>& index_2);

}
