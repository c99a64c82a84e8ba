#include "study/kit_reference.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <map>

#include "common/error.h"
#include "liberty/parser.h"
#include "liberty/table.h"
#include "study/steps.h"

namespace fs = std::filesystem;

namespace orvts::study {

namespace {

const std::vector<std::string> table_kinds{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

struct Arc {
    std::string related_pin;
    std::string sense;
    std::map<std::string, liberty::Table> tables;
};

liberty::Table table_of(const liberty::Group& group, const std::string& source)
{
    const auto* index_1 = group.find("index_1");
    const auto* index_2 = group.find("index_2");
    const auto* values = group.find("values");
    if (!index_1 || !index_2 || !values)
        liberty::fail_at(source, group.line, group.type + " without its own index_1, index_2 and values");
    liberty::Table table(liberty::number_list(*index_1, source), liberty::number_list(*index_2, source));
    const auto rows = liberty::number_rows(*values, source);
    if (rows.size() != table.index_1.size())
        liberty::fail_at(source, values->line, group.type + " has a row count other than its index_1's");
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (rows[i].size() != table.index_2.size())
            liberty::fail_at(source, values->line, group.type + " has a row length other than its index_2's");
        for (std::size_t j = 0; j < rows[i].size(); ++j)
            table.at(i, j) = rows[i][j];
    }
    return table;
}

std::string text_of(const liberty::Group& group, const std::string& attribute, const std::string& source)
{
    const auto* found = group.find(attribute);
    if (!found)
        liberty::fail_at(source, group.line, group.type + " has no " + attribute);
    return liberty::single_value(*found, source).text;
}

// the delay and slew tables of each output pin's timing groups, by cell
std::map<std::string, std::vector<Arc>> arcs_of(const liberty::Document& document,
                                                const std::vector<std::string>& cells)
{
    std::map<std::string, std::vector<Arc>> arcs;
    for (const auto* cell : document.library.children("cell")) {
        const auto name = cell->name(document.source);
        if (std::find(cells.begin(), cells.end(), name) == cells.end())
            continue;
        auto& list = arcs[name];
        for (const auto* pin : cell->children("pin"))
            for (const auto* timing : pin->children("timing")) {
                Arc arc;
                arc.related_pin = text_of(*timing, "related_pin", document.source) + "-" + pin->name(document.source);
                arc.sense = text_of(*timing, "timing_sense", document.source);
                for (const auto& kind : table_kinds)
                    for (const auto* table : timing->children(kind))
                        arc.tables[kind] = table_of(*table, document.source);
                list.push_back(std::move(arc));
            }
    }
    for (const auto& cell : cells)
        if (!arcs.count(cell))
            throw Error(document.source + ": no cell " + cell);
    return arcs;
}

}

std::optional<fs::path> kit_library_for(const fs::path& folder, const cell::Condition& condition)
{
    std::optional<fs::path> nearest;
    double nearest_distance = 0;
    for (const int temperature : {-40, 25, 100}) {
        const auto name = fmt::format("sky130_fd_sc_hd__{}_{}C_{}v{:02d}.lib", condition.process,
                                      temperature < 0 ? fmt::format("n{}", -temperature)
                                                      : fmt::format("{:03d}", temperature),
                                      static_cast<int>(std::floor(condition.vdd + 1e-9)),
                                      static_cast<int>(std::lround(condition.vdd * 100)) % 100);
        const double distance = std::abs(temperature - condition.temperature);
        if (distance <= 2 && fs::is_regular_file(folder / name) && (!nearest || distance < nearest_distance)) {
            nearest = folder / name;
            nearest_distance = distance;
        }
    }
    return nearest;
}

std::vector<ReferenceEntry> kit_reference(const std::string& own_text, const std::string& own_source,
                                          const fs::path& kit_file, const std::vector<std::string>& cells)
{
    const auto own = arcs_of(liberty::parse_liberty(own_text, own_source), cells);
    const auto kit = arcs_of(liberty::read_liberty(kit_file), cells);

    std::vector<ReferenceEntry> entries;
    for (const auto& cell : cells)
        for (const auto& arc : own.at(cell)) {
            const auto& kit_arcs = kit.at(cell);
            const auto match = std::find_if(kit_arcs.begin(), kit_arcs.end(), [&](const Arc& other) {
                return other.related_pin == arc.related_pin && other.sense == arc.sense;
            });
            if (match == kit_arcs.end())
                throw Error(fmt::format("{}: {} has no arc {} {}", kit_file.string(), cell, arc.related_pin,
                                        arc.sense));
            for (const auto& [kind, table] : arc.tables) {
                if (!match->tables.count(kind))
                    throw Error(fmt::format("{}: {} {} {} has no {}", kit_file.string(), cell, arc.related_pin,
                                            arc.sense, kind));
                const auto& kit_table = match->tables.at(kind);
                for (std::size_t i = 0; i < table.index_1.size(); ++i)
                    for (std::size_t j = 0; j < table.index_2.size(); ++j) {
                        const double slew = table.index_1[i];
                        const double load = table.index_2[j];
                        double kit_value = 0;
                        try {
                            kit_value = kit_table.interpolate(slew, load);
                        } catch (const Error& error) {
                            throw Error(fmt::format("{}: {} {} {} {}: {}", kit_file.string(), cell, arc.related_pin,
                                                    arc.sense, kind, error.what()));
                        }
                        const ReferenceEntry entry{cell, arc.related_pin, arc.sense, kind, slew, load,
                                                   1000 * table.at(i, j), 1000 * kit_value};
                        if (entry.kit_ps == 0)
                            throw Error(fmt::format("{}: {} {} {} is zero at {:g} ns and {:g} pF, so no error can "
                                                    "be taken against it",
                                                    kit_file.string(), cell, arc.related_pin, kind, slew, load));
                        entries.push_back(entry);
                    }
            }
        }
    return entries;
}

KitMedian kit_median(const std::vector<ReferenceEntry>& entries)
{
    std::vector<double> all;
    std::map<std::string, std::vector<double>> by_cell;
    for (const auto& entry : entries) {
        const double error = 100 * std::abs(entry.error());
        all.push_back(error);
        by_cell[entry.cell].push_back(error);
    }
    KitMedian result;
    result.entries = entries.size();
    result.median_pct = median(all);
    for (const auto& [cell, errors] : by_cell) {
        const double value = median(errors);
        if (result.worst_cell.empty() || value > result.worst_cell_pct) {
            result.worst_cell = cell;
            result.worst_cell_pct = value;
        }
    }
    return result;
}

std::string reference_csv(const std::vector<ReferenceEntry>& entries)
{
    std::string text = "cell,arc,timing_sense,table,slew_ns,load_pf,own_ps,kit_ps\n";
    for (const auto& entry : entries)
        text += fmt::format("{},{},{},{},{:.9g},{:.9g},{:.6g},{:.6g}\n", entry.cell, entry.arc, entry.sense,
                            entry.table, entry.slew_ns, entry.load_pf, entry.own_ps, entry.kit_ps);
    return text;
}

std::string left_out_figures(const std::string& condition, const KitMedian& median, double bound_pct)
{
    return fmt::format("kit median {:.2f}% at {} against the {:g}% bound, worst cell {} at {:.2f}%", median.median_pct,
                       condition, bound_pct, median.worst_cell, median.worst_cell_pct);
}

std::set<std::string> left_out_conditions(const std::map<std::string, std::optional<KitMedian>>& medians,
                                          double bound_pct)
{
    std::set<std::string> conditions;
    for (const auto& [condition, median] : medians)
        if (median && median->median_pct > bound_pct)
            conditions.insert(condition);
    return conditions;
}

std::string left_out_problems(const std::map<std::string, std::optional<KitMedian>>& medians,
                              const std::map<std::string, std::string>& listed, double bound_pct)
{
    std::string problems;
    const auto left_out = left_out_conditions(medians, bound_pct);
    for (const auto& [condition, median] : medians) {
        const auto row = listed.find(condition + "/present");
        if (!median) {
            if (row != listed.end())
                problems += "\n  the row " + condition + "/present stands, and the kit has no tables at " + condition;
            continue;
        }
        const auto figures = left_out_figures(condition, *median, bound_pct);
        if (left_out.count(condition)) {
            if (row == listed.end())
                problems += "\n  " + condition + " misses the bound and has no row " + condition
                            + "/present; the row starts: " + figures;
            else if (row->second.rfind(figures, 0) != 0)
                problems += "\n  the row " + condition + "/present does not start with the run's figures: " + figures;
        } else if (row != listed.end()) {
            problems += "\n  the row " + condition + "/present stands, and " + condition
                        + " meets the bound: " + figures;
        }
    }
    for (const auto& [item, reason] : listed) {
        const auto slash = item.find('/');
        const auto condition = item.substr(0, slash);
        if (item.substr(slash == std::string::npos ? item.size() : slash) == "/present" && !medians.count(condition)
            && condition.rfind("sky130_", 0) != 0)
            problems += "\n  the row " + item + " names no condition of the study";
    }
    return problems;
}

}
