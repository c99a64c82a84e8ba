#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <utility>

#include "common/error.h"

namespace orvts::liberty {

namespace {

std::string text(double x)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", x);
    return buffer;
}

void check_index(const std::vector<double>& index, const char* name)
{
    if (index.size() < 2)
        throw Error(std::string("table ") + name + " needs at least 2 points, has " + std::to_string(index.size()));
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i]))
            throw Error(std::string("table ") + name + " holds a value that is not finite");
        if (i > 0 && !(index[i] > index[i - 1]))
            throw Error(std::string("table ") + name + " is not strictly increasing at point " + std::to_string(i));
    }
}

// interval [i, i+1] holding x and the fraction of the way across it; the last interval keeps its upper edge
std::pair<std::size_t, double> locate(const std::vector<double>& index, double x, const char* axis)
{
    if (!(x >= index.front() && x <= index.back()))
        throw Error(std::string("table lookup outside the grid: ") + axis + " " + text(x) + " is not within ["
                    + text(index.front()) + ", " + text(index.back()) + "]");
    std::size_t upper = std::upper_bound(index.begin(), index.end(), x) - index.begin();
    std::size_t i = std::min(upper, index.size() - 1) - 1;
    return {i, (x - index[i]) / (index[i + 1] - index[i])};
}

std::size_t position(const Table& table, std::size_t i, std::size_t j)
{
    std::size_t rows = table.index_1.size();
    std::size_t columns = table.index_2.size();
    if (i >= rows || j >= columns || table.values.size() != rows * columns)
        throw Error("table entry (" + std::to_string(i) + ", " + std::to_string(j) + ") is outside a "
                    + std::to_string(rows) + "x" + std::to_string(columns) + " table of "
                    + std::to_string(table.values.size()) + " values");
    return i * columns + j;
}

}

Table::Table(std::vector<double> i1, std::vector<double> i2) : index_1(std::move(i1)), index_2(std::move(i2))
{
    check_index(index_1, "index_1");
    check_index(index_2, "index_2");
    values.assign(index_1.size() * index_2.size(), 0.0);
}

double& Table::at(std::size_t i, std::size_t j)
{
    return values[position(*this, i, j)];
}

double Table::at(std::size_t i, std::size_t j) const
{
    return values[position(*this, i, j)];
}

double Table::interpolate(double slew, double load) const
{
    check_index(index_1, "index_1");
    check_index(index_2, "index_2");
    if (values.size() != index_1.size() * index_2.size())
        throw Error("table holds " + std::to_string(values.size()) + " values for a " + std::to_string(index_1.size())
                    + "x" + std::to_string(index_2.size()) + " index");

    auto [i, t] = locate(index_1, slew, "slew");
    auto [j, u] = locate(index_2, load, "load");

    // weights rather than differences, so a grid point gives its value exactly
    return (1 - t) * (1 - u) * at(i, j) + t * (1 - u) * at(i + 1, j) + (1 - t) * u * at(i, j + 1)
           + t * u * at(i + 1, j + 1);
}

}
