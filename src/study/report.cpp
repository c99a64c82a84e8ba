#include "study/report.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <set>

#include "common/error.h"

namespace orvts::study {

namespace {

std::string made_by(const Config& config, const Options& options)
{
    return "Made by `orvts run " + config.file.generic_string() + "`"
           + (options.label.empty() ? std::string(".") : " in the " + options.label + ".");
}

std::string entry_text(const EntryError& e)
{
    return fmt::format("{} at {:g} ns, {:g} pF ({})", cell::table_name(e.table), e.slew, e.load,
                       e.midpoint ? "midpoint" : "grid");
}

double share_of_limit(const EntryError& e)
{
    return std::abs(e.error()) / e.limit();
}

}

std::string direct_report(const Config& config, const Options& options, const DirectRun& run,
                          const spice::Pool::Totals& totals)
{
    std::string report = "# Direct characterisation, " + config.name + "\n\n" + made_by(config, options) + "\n\n";
    if (config.netlists == Netlists::extracted)
        report += "The cells are characterised from Magic's C-only extractions of the kit's layouts in "
                  + extracted_netlist_folder(config).generic_string()
                  + ", each compared with the kit's schematic by netgen.\n\n";
    report += "## Check centres\n\n| condition | cell | group | slew (ns) | load (pF) | miss (half bounds) | result "
              "|\n|---|---|---|---|---|---|---|\n";
    for (const auto& text : run.centre_rows)
        report += text + "\n";
    report += "\n## Second simulations at " + config.anchor
              + "\n\n| cell | figure | value | second | unit | difference | result |\n|---|---|---|---|---|---|---|\n";
    for (const auto& text : run.second_rows)
        report += text + "\n";
    report += "\n## Cost of the tables\n\nA point is one slew and load in one side state, both edges. Points read "
              "from the cache cost nothing here.\n\n| cell | condition | points | ngspice (s) | s per point |\n"
              "|---|---|---|---|---|\n";
    for (const auto& [key, cost] : run.costs)
        report += fmt::format("| {} | {} | {} | {:.1f} | {:.3f} |\n", key.first, key.second, cost.points, cost.seconds,
                              cost.seconds / cost.points);
    report += fmt::format("\n## Runs\n\n{} jobs, {} from the cache, {} points simulated, {:.0f} s of ngspice.\n",
                          totals.jobs, totals.cached, totals.points, totals.seconds);
    return report;
}

PredictionCost prediction_cost(const DeviceData& devices, const DirectRun& direct, const cell::Condition& condition)
{
    PredictionCost cost;
    bool found = false;
    for (const auto& [key, seconds] : devices.sweep_seconds) {
        if (key.first != condition.process)
            continue;
        if (std::count(cell::grid_temperatures.begin(), cell::grid_temperatures.end(), key.second))
            cost.process_decks += seconds;
        if (std::abs(key.second - condition.temperature) < 1e-9) {
            cost.device_decks = seconds;
            found = true;
        }
    }
    if (!found)
        throw Error("no device deck was run at " + condition.name);
    for (const auto& [key, table] : direct.costs)
        if (key.second == condition.name)
            cost.direct += table.seconds;
    return cost;
}

std::string cost_share(double seconds, double direct)
{
    return direct > 0 ? fmt::format("{:.2f}%", 100 * seconds / direct) : std::string("no fresh runs");
}

namespace {

using MethodCondition = std::pair<std::string, std::string>;

// each method and condition of the run, in the order of the verdicts
std::vector<MethodCondition> method_conditions(const PredictionRun& run)
{
    std::vector<MethodCondition> keys;
    for (const auto& v : run.verdicts)
        if (std::find(keys.begin(), keys.end(), std::pair{v.method, v.condition}) == keys.end())
            keys.emplace_back(v.method, v.condition);
    return keys;
}

std::string admission_section(const PredictionRun& run, const std::vector<MethodCondition>& keys)
{
    std::string section
        = "\n## Admission\n\n| method | condition | arcs admitted | arcs predicted | outside the model's "
          "range | entries | entries within their limit | median \\|error\\| (%) |\n"
          "|---|---|---|---|---|---|---|---|\n";
    for (const auto& [method, condition] : keys) {
        std::size_t admitted = 0, predicted = 0, outside = 0;
        for (const auto& v : run.verdicts)
            if (v.method == method && v.condition == condition) {
                admitted += v.admitted ? 1 : 0;
                predicted += v.omission == Omission::none ? 1 : 0;
                outside += v.omission == Omission::outside ? 1 : 0;
            }
        std::vector<EntryError> entries;
        for (const auto& e : run.errors)
            if (e.method == method && e.condition == condition)
                entries.push_back(e);
        std::string figures = "| | |";
        if (!entries.empty()) {
            const auto summary = summarise(entries);
            figures
                = fmt::format("{} | {} | {:.1f} |", summary.entries, summary.within, 100 * summary.median_magnitude);
        }
        section
            += fmt::format("| {} | {} | {} | {} | {} | {}\n", method, condition, admitted, predicted, outside, figures);
    }
    return section;
}

std::string worst_by_kind_section(const PredictionRun& run, const std::vector<MethodCondition>& keys)
{
    std::string section
        = "\n## Worst error by arc class\n\nThe worst entry of each table kind over all predicted "
          "arcs, by its share of the limit.\n\n| method | condition | table | error (%) | error (ps) | "
          "direct (ps) | share of limit | cell | arc | entry |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& [method, condition] : keys)
        for (auto kind : cell::table_kinds) {
            std::vector<EntryError> entries;
            for (const auto& e : run.errors)
                if (e.method == method && e.condition == condition && e.table == kind)
                    entries.push_back(e);
            const auto worst = worst_entry(entries);
            if (!worst)
                continue;
            section += fmt::format("| {} | {} | {} | {:+.1f} | {:+.1f} | {:.1f} | {:.2f} | {} | {} | {:g} ns, {:g} pF "
                                   "({}) |\n",
                                   method, condition, cell::table_name(kind), 100 * worst->relative(),
                                   1000 * worst->error(), 1000 * worst->direct, share_of_limit(*worst), worst->cell,
                                   worst->arc, worst->slew, worst->load, worst->midpoint ? "midpoint" : "grid");
        }
    return section;
}

std::string arcs_section(const PredictionRun& run)
{
    std::string section = "\n## Arcs\n\n| method | condition | cell | arc | result | worst entry | error (%) | share "
                          "of limit |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto& v : run.verdicts) {
        if (v.omission != Omission::none) {
            section += fmt::format("| {} | {} | {} | {} | {} | {} | | |\n", v.method, v.condition, v.cell, v.arc,
                                   v.result(), v.reason);
            continue;
        }
        section += fmt::format("| {} | {} | {} | {} | {} | {} | {:+.1f} | {:.2f} |\n", v.method, v.condition, v.cell,
                               v.arc, v.admitted ? "admitted" : "missed", entry_text(*v.worst),
                               100 * v.worst->relative(), share_of_limit(*v.worst));
    }
    return section;
}

// the corner where the load term carries the table
std::string load_corner_section(const PredictionRun& run)
{
    std::string section = "\n## At the smallest slew and the largest load\n\nThe load term V / I carries most of "
                          "these entries, so their error shows how well the device model's current ratio between the "
                          "anchor and the condition follows the cell. Errors in % of the direct value.\n\n| method | "
                          "condition | cell | arc | slew (ns) | load (pF) | cell_rise | cell_fall | rise_transition | "
                          "fall_transition |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& arc : run.arcs) {
        if (arc.omission != Omission::none)
            continue;
        const cell::GridPoint corner{arc.index_1.front(), arc.index_2.back()};
        std::string line = fmt::format("| {} | {} | {} | {} | {:g} | {:g} |", predict::method_name(arc.method),
                                       arc.condition, short_name(arc.cell), arc.group, corner.first, corner.second);
        for (auto kind : cell::table_kinds)
            for (const auto& e : run.errors)
                if (e.method == predict::method_name(arc.method) && e.condition == arc.condition
                    && e.cell == short_name(arc.cell) && e.arc == arc.group && e.table == kind && e.slew == corner.first
                    && e.load == corner.second)
                    line += fmt::format(" {:+.1f} |", 100 * e.relative());
        section += line + "\n";
    }
    return section;
}

// the slow-ramp case of the switching threshold
std::string slow_ramp_section(const PredictionRun& run, const DirectRun& direct)
{
    std::string section = "\n## clkinv_8 cell_fall at 1.5 ns and the smallest load\n\nThe direct value changes sign "
                          "between conditions here, so the threshold term carries the prediction. Terms in ps.\n\n"
                          "| method | condition | vm / vdd | threshold | slope | crossover | load | residual | "
                          "predicted | direct | error |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    const std::string inverter = "sky130_fd_sc_hd__clkinv_8";
    for (const auto& arc : run.arcs) {
        if (arc.cell != inverter || arc.omission != Omission::none)
            continue;
        for (const auto& table : arc.tables) {
            if (table.kind != cell::TableKind::cell_fall)
                continue;
            const auto& index_2 = direct.results.at(arc.condition).at(arc.cell).index_2.at(arc.group);
            const cell::GridPoint point{1.5, index_2.front()};
            const auto& result = direct.results.at(arc.condition).at(arc.cell).samples.at(arc.group);
            if (!result.count(point))
                throw Error("clkinv_8 has no table entry at 1.5 ns and its smallest load");
            const auto terms
                = predict::predict_entry(table.shape, table.fit, table.anchor, table.at, point.first, point.second);
            const double value = result.at(point)[table.kind];
            section += fmt::format("| {} | {} | {:.4f} | {:+.1f} | {:+.1f} | {:+.1f} | {:+.1f} | {:+.1f} | {:+.1f} | "
                                   "{:+.1f} | {:+.1f} |\n",
                                   predict::method_name(arc.method), arc.condition, table.at.vm / table.at.vdd,
                                   1000 * terms.threshold, 1000 * terms.slope, 1000 * terms.crossover,
                                   1000 * terms.load, 1000 * terms.residual, 1000 * terms.total(), 1000 * value,
                                   1000 * (terms.total() - value));
        }
    }
    return section;
}

std::string fits_section(const Config& config, const PredictionRun& run)
{
    std::string section = "\n## Fits at " + config.anchor
                          + "\n\n| method | cell | arc | table | side state | driving flavour | vm / vdd | p | x | q | "
                            "c0 (pF) | rms (ps) |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    std::set<std::string> fitted;
    for (const auto& arc : run.arcs)
        for (const auto& table : arc.tables) {
            const auto key = predict::method_name(arc.method) + arc.cell + arc.group + cell::table_name(table.kind);
            if (!fitted.insert(key).second)
                continue;
            section += fmt::format("| {} | {} | {} | {} | {} | {} | {:.4f} | {:.4g} | {:.4g} | {:.4g} | {:.4g} | "
                                   "{:.2f} |\n",
                                   predict::method_name(arc.method), short_name(arc.cell), arc.group,
                                   cell::table_name(table.kind), table.state, table.flavour,
                                   table.anchor.vm / table.anchor.vdd, table.fit.p, table.fit.x, table.fit.q,
                                   table.fit.c0, 1000 * table.fit.rms);
        }
    return section;
}

std::string not_predicted_section(const Config& config, const Setup& setup)
{
    std::string list;
    for (const auto& cell : config.cells)
        for (const auto& group : setup.groups.at(cell))
            if (!predicted_group(setup.netlists.at(cell), group))
                list += (list.empty() ? " " : ", ") + short_name(cell) + " " + group.id();
    return "\n## Not predicted\n\nArcs through more than one stage wait for the stage-by-stage prediction:" + list
           + ".\n";
}

std::string cost_section(const Config& config, const DeviceData& devices, const DirectRun& direct)
{
    std::string section = "\n## Cost of a prediction\n\nngspice time of the device decks against that of the direct "
                          "tables at the same condition. The temperature model reads the decks of all three grid "
                          "temperatures of the condition's process.\n\n| condition | device decks at the condition "
                          "(s) | device decks of the process (s) | direct tables (s) | share, condition | share, "
                          "process |\n|---|---|---|---|---|---|\n";
    for (const auto& name : config.conditions) {
        if (name == config.anchor)
            continue;
        const auto cost = prediction_cost(devices, direct, cell::Condition::parse(name));
        section += fmt::format("| {} | {:.1f} | {:.1f} | {:.1f} | {} | {} |\n", name, cost.device_decks,
                               cost.process_decks, cost.direct, cost_share(cost.device_decks, cost.direct),
                               cost_share(cost.process_decks, cost.direct));
    }
    return section;
}

}

std::string predictions_report(const Config& config, const Options& options, const Setup& setup,
                               const PredictionRun& run, const DeviceData& devices, const DirectRun& direct)
{
    std::string report = "# Predictions, " + config.name + "\n\n" + made_by(config, options) + "\n\n";
    report += "Each method predicts every table of a single-stage arc at a condition from the tables at "
              + config.anchor
              + " and the device parameters of `devices.csv`. An arc is admitted where every grid entry of its four "
                "tables lies within half of its allowance, the larger of 5% of the direct value's magnitude and "
                "2 ps, and every simulated midpoint within the whole of it. A share of the limit above 1 is a miss.\n";

    const auto keys = method_conditions(run);
    report += admission_section(run, keys);
    report += worst_by_kind_section(run, keys);
    report += arcs_section(run);
    report += load_corner_section(run);
    report += slow_ramp_section(run, direct);
    report += fits_section(config, run);
    report += not_predicted_section(config, setup);
    report += cost_section(config, devices, direct);
    return report;
}

}
