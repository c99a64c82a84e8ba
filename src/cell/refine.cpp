#include "cell/refine.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"

namespace orvts::cell {

double half_bound(double value_ns)
{
    return std::max(0.025 * std::abs(value_ns), 0.001);
}

namespace {

template <typename Value>
liberty::Table gather(const Samples& samples, const std::vector<double>& index_1, const std::vector<double>& index_2,
                      const std::string& what, Value value)
{
    liberty::Table table(index_1, index_2);
    for (std::size_t i = 0; i < index_1.size(); ++i)
        for (std::size_t j = 0; j < index_2.size(); ++j) {
            auto found = samples.find({index_1[i], index_2[j]});
            if (found == samples.end())
                throw Error("table " + what + ": no simulated value at slew " + spice_number(index_1[i]) + " ns, load "
                            + spice_number(index_2[j]) + " pF");
            table.at(i, j) = value(found->second);
        }
    return table;
}

}

liberty::Table assemble(const Samples& samples, const std::vector<double>& index_1, const std::vector<double>& index_2,
                        TableKind kind)
{
    return gather(samples, index_1, index_2, table_name(kind), [kind](const Entry& entry) { return entry[kind]; });
}

liberty::Table assemble_energy(const Samples& samples, const std::vector<double>& index_1,
                               const std::vector<double>& index_2, bool rise)
{
    return gather(samples, index_1, index_2, rise ? "rise_power" : "fall_power",
                  [rise](const Entry& entry) { return rise ? entry.rise_energy : entry.fall_energy; });
}

std::vector<GridPoint> grid_points(const std::vector<double>& index_1, const std::vector<double>& index_2)
{
    std::vector<GridPoint> points;
    for (double slew : index_1)
        for (double load : index_2)
            points.emplace_back(slew, load);
    return points;
}

GridPoint centre(const std::vector<double>& index_1, const std::vector<double>& index_2, std::size_t i, std::size_t j)
{
    return {(index_1.at(i) + index_1.at(i + 1)) / 2, (index_2.at(j) + index_2.at(j + 1)) / 2};
}

std::vector<GridPoint> centres(const std::vector<double>& index_1, const std::vector<double>& index_2)
{
    std::vector<GridPoint> points;
    for (std::size_t i = 0; i + 1 < index_1.size(); ++i)
        for (std::size_t j = 0; j + 1 < index_2.size(); ++j)
            points.push_back(centre(index_1, index_2, i, j));
    return points;
}

std::vector<CentreMiss> test_centres(const Samples& samples, const std::vector<double>& index_1,
                                     const std::vector<double>& index_2, const std::vector<GridPoint>& tested)
{
    std::vector<liberty::Table> tables;
    for (TableKind kind : table_kinds)
        tables.push_back(assemble(samples, index_1, index_2, kind));

    std::vector<CentreMiss> misses;
    for (std::size_t i = 0; i + 1 < index_1.size(); ++i)
        for (std::size_t j = 0; j + 1 < index_2.size(); ++j) {
            GridPoint point = centre(index_1, index_2, i, j);
            if (std::find(tested.begin(), tested.end(), point) == tested.end())
                continue;
            auto found = samples.find(point);
            if (found == samples.end())
                throw Error("centre at slew " + spice_number(point.first) + " ns, load " + spice_number(point.second)
                            + " pF was not simulated");
            CentreMiss miss{i, j, point, -1, TableKind::cell_rise};
            for (std::size_t k = 0; k < table_kinds.size(); ++k) {
                double simulated = found->second.values[k];
                double ratio
                    = std::abs(tables[k].interpolate(point.first, point.second) - simulated) / half_bound(simulated);
                if (ratio > miss.ratio) {
                    miss.ratio = ratio;
                    miss.table = table_kinds[k];
                }
            }
            misses.push_back(miss);
        }
    if (misses.size() != tested.size())
        throw Error("of " + std::to_string(tested.size()) + " points to test, "
                    + std::to_string(tested.size() - misses.size()) + " are no centre of a cell of the index");
    std::stable_sort(misses.begin(), misses.end(),
                     [](const CentreMiss& a, const CentreMiss& b) { return a.ratio > b.ratio; });
    return misses;
}

int add_misses(const std::vector<CentreMiss>& misses, std::vector<double>& index_1, std::vector<double>& index_2)
{
    int count = 0;
    for (const auto& miss : misses) {
        if (!(miss.ratio > 1))
            continue;
        ++count;
        index_1.push_back(miss.point.first);
        index_2.push_back(miss.point.second);
    }
    for (auto* index : {&index_1, &index_2}) {
        std::sort(index->begin(), index->end());
        index->erase(std::unique(index->begin(), index->end()), index->end());
    }
    return count;
}

}
