#include "study/direct.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <set>

#include "cell/refine.h"
#include "common/error.h"
#include "study/frozen_index.h"
#include "study/steps.h"
#include "study/tables.h"

namespace orvts::study {

using cell::GridPoint;

namespace {

// Leakage runs at gmin 1e-15 S, and the second simulation at 1e-17 S shows that gmin adds nothing to it.
constexpr double leakage_gmin = 1e-15;
constexpr double second_gmin = 1e-17;
constexpr int finer_factor = 100;
constexpr int ac_intervals = 360;

// second simulations
constexpr std::size_t finer_point = 3;  // the kit's fourth slew and fourth load
constexpr double finer_relative = 0.01;
constexpr double finer_absolute = 0.0005;  // ns
constexpr double energy_relative = 0.02;
constexpr double energy_absolute = 0.0005;  // pJ
constexpr double capacitance_relative = 0.10;
constexpr double leakage_relative = 0.10;
// A2 of a21oi_1 with A1 and B1 low, whose rise and fall energies are of opposite sign. Its rising edge drives
// every inner node of the cell to a rail, so the falling edge after it starts from the table's own state.
constexpr const char* edges_cell = "sky130_fd_sc_hd__a21oi_1";
constexpr const char* edges_pin = "A2";
constexpr double input_energy_relative = 0.02;
constexpr double input_energy_absolute = 0.0001;  // pJ

}

DirectRun characterise(const Config& config, const Options& options, const Setup& setup, const DeviceData& devices,
                       spice::Pool& pool)
{
    std::map<std::string, std::map<std::string, FrozenGroup>> frozen;
    for (const auto& cell : config.cells)
        frozen[cell] = read_frozen_index(options.root / config.index / (short_name(cell) + ".toml"));

    std::map<std::pair<std::string, std::string>, cell::Context> contexts;  // (condition, cell)
    for (const auto& condition : config.conditions)
        for (const auto& cell : config.cells)
            contexts[{condition, cell}] = make_context(setup, cell, condition);

    DirectRun run;
    auto& results = run.results;

    // leakage and truth table
    {
        StepTimer timer("leakage and truth table");
        std::vector<spice::Job> jobs;
        std::vector<const cell::Context*> owners;
        for (auto& [key, context] : contexts) {
            jobs.push_back(cell::leakage_job(context, leakage_gmin));
            owners.push_back(&context);
        }
        auto outcomes = run_all(pool, jobs, "leakage");
        for (std::size_t k = 0; k < jobs.size(); ++k) {
            auto run = cell::read_leakage(outcomes[k].result, *owners[k]);
            cell::confirm_truth_table(*owners[k], run);
            results[owners[k]->condition.name][owners[k]->cell.name].leakage = run;
        }
    }

    // tables on the frozen index, with the check centres
    std::vector<ArcRequest> requests;
    {
        StepTimer timer("tables");
        for (auto& [key, context] : contexts) {
            for (const auto& group : setup.groups.at(key.second)) {
                auto found = frozen.at(key.second).find(group.id());
                if (found == frozen.at(key.second).end())
                    throw Error("the frozen index of " + key.second + " has no group " + group.id());
                auto points = cell::grid_points(found->second.index_1, found->second.index_2);
                for (const auto& point : found->second.checks)
                    points.push_back(point);
                requests.push_back(arc_request(&context, group, points));
            }
        }

        // the anchor first, whose side states size the windows of the other conditions
        std::vector<ArcRequest> anchor, others;
        for (auto& request : requests)
            (request.context->condition.name == config.anchor ? anchor : others).push_back(std::move(request));
        run_arcs(pool, anchor, "tables at the anchor");
        std::map<std::pair<std::string, std::string>, const ArcRequest*> at_anchor;  // (cell, group)
        for (const auto& request : anchor)
            at_anchor[{request.context->cell.name, request.plan.group.id()}] = &request;
        for (auto& request : others) {
            const auto& source = *at_anchor.at({request.context->cell.name, request.plan.group.id()});
            const auto ratio = [&](bool pmos) {
                for (const auto& [flavour, sizes] : request.context->netlist.geometries())
                    if ((flavour.compare(0, 5, "pfet_") == 0) == pmos)
                        return on_current(devices, flavour, source.context->condition)
                               / on_current(devices, flavour, request.context->condition);
                throw Error(request.context->cell.name + " has no " + (pmos ? "PMOS" : "NMOS") + " device");
            };
            const double fall_ratio = ratio(false);
            const double rise_ratio = ratio(true);
            for (const auto& point : request.plan.points) {
                std::vector<cell::PointSize> sizes;
                for (const auto& entry : source.states.at(point))
                    sizes.push_back(cell::size_from_anchor(*request.context, request.plan, point.first, entry,
                                                           fall_ratio, rise_ratio));
                request.plan.sizes[point] = sizes;
            }
        }
        run_arcs(pool, others, "tables");
        requests.clear();
        for (auto* part : {&anchor, &others})
            for (auto& request : *part)
                requests.push_back(std::move(request));
    }

    // check centres; a miss adds the centre to this condition's index
    {
        StepTimer timer("check centres");
        std::vector<ArcRequest> additions;
        std::vector<std::size_t> owners;
        for (std::size_t k = 0; k < requests.size(); ++k) {
            auto& request = requests[k];
            const auto& group = request.plan.group;
            const auto& fixed = frozen.at(request.context->cell.name).at(group.id());
            auto index_1 = fixed.index_1;
            auto index_2 = fixed.index_2;
            auto misses = cell::test_centres(request.samples, index_1, index_2, fixed.checks);
            int added = cell::add_misses(misses, index_1, index_2);
            for (const auto& miss : misses)
                run.centre_rows.push_back(
                    fmt::format("| {} | {} | {} | {:g} | {:g} | {:.2f} | {} |", request.context->condition.name,
                                short_name(request.context->cell.name), group.id(), miss.point.first, miss.point.second,
                                miss.ratio, miss.ratio > 1 ? "added" : "held"));
            auto& result = results[request.context->condition.name][request.context->cell.name];
            result.index_1[group.id()] = index_1;
            result.index_2[group.id()] = index_2;
            if (added) {
                additions.push_back(
                    arc_request(request.context, group, missing(cell::grid_points(index_1, index_2), request.samples)));
                owners.push_back(k);
            }
        }
        if (!additions.empty())
            run_arcs(pool, additions, "added points");
        for (std::size_t n = 0; n < additions.size(); ++n) {
            requests[owners[n]].samples.insert(additions[n].samples.begin(), additions[n].samples.end());
            requests[owners[n]].states.insert(additions[n].states.begin(), additions[n].states.end());
        }
        for (auto& request : requests)
            results[request.context->condition.name][request.context->cell.name].samples[request.plan.group.id()]
                = request.samples;
    }

    // pin capacitance
    {
        StepTimer timer("pin capacitance");
        std::vector<spice::Job> jobs;
        std::vector<std::pair<const cell::Context*, std::vector<cell::PinCapPlan>>> owners;
        for (auto& [key, context] : contexts) {
            auto plans = cell::pin_cap_plans(context, setup.groups.at(key.second));
            jobs.push_back(cell::pin_cap_job(context, plans));
            owners.emplace_back(&context, plans);
        }
        auto outcomes = run_all(pool, jobs, "pin capacitance");
        for (std::size_t k = 0; k < jobs.size(); ++k)
            results[owners[k].first->condition.name][owners[k].first->cell.name].caps
                = cell::read_pin_cap(outcomes[k].result, owners[k].second);
    }

    // input power, where a pin can switch with the outputs still
    {
        StepTimer timer("input power");
        std::vector<spice::Job> jobs;
        std::vector<std::pair<const cell::Context*, std::vector<cell::InputPowerPlan>>> owners;
        for (auto& [key, context] : contexts) {
            auto plans = cell::input_power_plans(context, setup.groups.at(key.second));
            if (plans.empty())
                continue;
            jobs.push_back(cell::input_power_job(context, plans));
            owners.emplace_back(&context, plans);
        }
        auto outcomes = run_all(pool, jobs, "input power");
        for (std::size_t k = 0; k < jobs.size(); ++k)
            results[owners[k].first->condition.name][owners[k].first->cell.name].input_power
                = cell::read_input_power(outcomes[k].result, *owners[k].first, owners[k].second);
    }

    // second simulations at the anchor
    {
        StepTimer timer("second simulations");
        std::vector<ArcRequest> finer;
        std::vector<spice::Job> jobs;
        std::vector<std::pair<const cell::Context*, cell::PinCapPlan>> ac_owners;
        std::vector<const cell::Context*> leak_owners;
        for (const auto& cell : config.cells) {
            const auto& context = contexts.at({config.anchor, cell});
            for (const auto& group : setup.groups.at(cell))
                finer.push_back(arc_request(&context, group,
                                            {{group.index_1.at(finer_point), group.index_2.at(finer_point)}},
                                            normal_steps * finer_factor, normal_window_steps * finer_factor));
            for (const auto& plan : cell::pin_cap_plans(context, setup.groups.at(cell))) {
                jobs.push_back(cell::pin_cap_ac_job(context, plan, ac_intervals));
                ac_owners.emplace_back(&context, plan);
            }
        }
        const std::size_t ac_count = jobs.size();
        for (const auto& cell : config.cells) {
            const auto& context = contexts.at({config.anchor, cell});
            jobs.push_back(cell::leakage_currents_job(context, second_gmin));
            leak_owners.push_back(&context);
        }

        // input power of one pin at one slew, both edges in one transient
        const cell::Context* edges_owner = nullptr;
        const cell::InputPower* edges_power = nullptr;
        if (std::find(config.cells.begin(), config.cells.end(), edges_cell) != config.cells.end()) {
            edges_owner = &contexts.at({config.anchor, edges_cell});
            for (const auto& power : results[config.anchor][edges_cell].input_power)
                if (power.pin == edges_pin)
                    edges_power = &power;
            const auto plans = cell::input_power_plans(*edges_owner, setup.groups.at(edges_cell));
            const auto plan
                = std::find_if(plans.begin(), plans.end(), [](const auto& p) { return p.pin == edges_pin; });
            if (!edges_power || plan == plans.end() || edges_power->slews.size() <= finer_point)
                throw Error(std::string(edges_cell) + "/" + edges_pin + " has no input power at the kit's fourth slew");
            jobs.push_back(cell::input_edges_job(*edges_owner, *plan, edges_power->slews[finer_point]));
        }
        run_arcs(pool, finer, "finer step");
        auto outcomes = run_all(pool, jobs, "second simulations");

        std::vector<SecondComparison> comparisons;
        auto compare = [&](const std::string& cell, const std::string& item, const std::string& figure, double value,
                           double second, double relative, double absolute, const std::string& unit) {
            const bool ok = agrees(value, second, relative, absolute);
            comparisons.push_back({short_name(cell) + "/" + item, figure, value, second, unit, ok});
        };
        for (auto& request : finer) {
            const auto& cell = request.context->cell.name;
            const auto& point = request.plan.points.front();
            const auto& normal = results[config.anchor][cell].samples.at(request.plan.group.id()).at(point);
            for (cell::TableKind kind : cell::table_kinds)
                compare(cell, request.plan.group.id(),
                        fmt::format("{} {} at ({:g} ns, {:g} pF), step 1/{}", request.plan.group.id(),
                                    cell::table_name(kind), point.first, point.second, finer_factor),
                        normal[kind], request.samples.at(point)[kind], finer_relative, finer_absolute, "ns");
            const auto& fine = request.samples.at(point);
            const auto where = fmt::format("{} internal energy at ({:g} ns, {:g} pF), step 1/{}",
                                           request.plan.group.id(), point.first, point.second, finer_factor);
            compare(cell, request.plan.group.id(), "rise " + where, normal.rise_energy, fine.rise_energy,
                    energy_relative, energy_absolute, "pJ");
            compare(cell, request.plan.group.id(), "fall " + where, normal.fall_energy, fine.fall_energy,
                    energy_relative, energy_absolute, "pJ");
        }
        for (std::size_t k = 0; k < ac_count; ++k) {
            const auto& [context, plan] = ac_owners[k];
            double ac = cell::read_pin_cap_ac(outcomes[k].result, context->condition.vdd, ac_intervals);
            for (const auto& cap : results[config.anchor][context->cell.name].caps)
                if (cap.pin == plan.pin) {
                    compare(context->cell.name, plan.pin, plan.pin + " rise capacitance against small-signal AC",
                            cap.rise, ac, capacitance_relative, 0, "pF");
                    compare(context->cell.name, plan.pin, plan.pin + " fall capacitance against small-signal AC",
                            cap.fall, ac, capacitance_relative, 0, "pF");
                }
        }
        for (std::size_t k = 0; k < leak_owners.size(); ++k) {
            const auto second = cell::read_leakage_currents(outcomes[ac_count + k].result, *leak_owners[k]);
            const auto& first = results[config.anchor][leak_owners[k]->cell.name].leakage;
            for (std::size_t s = 0; s < first.states.size(); ++s)
                compare(leak_owners[k]->cell.name, "leakage",
                        fmt::format("leakage at {} against the source currents at gmin {:g}",
                                    cell::when_expression(first.states[s]), second_gmin),
                        first.power[s], second.at(s), leakage_relative, 0, "nW");
        }
        if (edges_owner) {
            const double slew = edges_power->slews[finer_point];
            const auto edges = cell::read_input_edges(outcomes.back().result, *edges_owner, slew);
            const auto where = fmt::format("input energy at {:g} ns, one transient of both edges", slew);
            compare(edges_cell, edges_pin, std::string(edges_pin) + " rise " + where,
                    edges_power->rise[finer_point], edges.rise, input_energy_relative, input_energy_absolute, "pJ");
            compare(edges_cell, edges_pin, std::string(edges_pin) + " fall " + where,
                    edges_power->fall[finer_point], edges.fall, input_energy_relative, input_energy_absolute, "pJ");
        }

        // a miss listed under orvts:second: in signoff/pending with the run's figures does not fail the run
        std::set<std::string> cells;
        for (const auto& cell : config.cells)
            cells.insert(short_name(cell));
        const auto listed = rows_of_cells(pending_items(options.root / "signoff/pending", "orvts:second:"), cells);
        misses_listed(comparisons, listed, run.second_problems);
        for (const auto& c : comparisons)
            run.second_rows.push_back(fmt::format("| {} | {} | {:.6g} | {:.6g} | {} | {:+.2f}% | {} |",
                                                  c.item.substr(0, c.item.find('/')), c.figure, c.value, c.second,
                                                  c.unit, 100 * (c.value - c.second) / std::abs(c.second),
                                                  c.agrees              ? "agrees"
                                                  : listed.count(c.item) ? "DIFFERS, listed"
                                                                         : "DIFFERS"));
        if (!edges_owner)
            run.second_rows.push_back(fmt::format("| {0} | {1} rise and fall input energy, one transient of both edges "
                                                  "| | | | | not run, the study holds no {0} |",
                                                  short_name(edges_cell), edges_pin));
    }

    for (const auto& request : requests) {
        auto& cost = run.costs[{short_name(request.context->cell.name), request.context->condition.name}];
        cost.points += request.plan.points.size() * request.plan.group.states.size();
        cost.seconds += request.seconds;
        if (request.context->condition.name == config.anchor)
            results[config.anchor][request.context->cell.name].states[request.plan.group.id()] = request.states;
    }
    return run;
}

}
