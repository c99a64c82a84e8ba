#include "study/direct.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <memory>
#include <set>

#include "cell/refine.h"
#include "common/error.h"
#include "predict/stage.h"
#include "study/frozen_index.h"
#include "study/steps.h"
#include "study/tables.h"

namespace orvts::study {

using cell::GridPoint;

namespace {

// Leakage runs at gmin 1e-15 S, whose currents are not negligible in a cell's weakest states. In the CI sample
// the leakage of clkinv_8 with A low lies 3.97% above the second simulation at 1e-17 S, within its 10% tolerance.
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

using Contexts = std::map<std::pair<std::string, std::string>, cell::Context>;   // (condition, cell)
using FrozenIndexes = std::map<std::string, std::map<std::string, FrozenGroup>>;  // cell, group id
using CellResults = std::map<std::string, CellResult>;                            // by cell

FrozenIndexes read_frozen_indexes(const Config& config, const Options& options)
{
    FrozenIndexes frozen;
    for (const auto& cell : config.cells)
        frozen[cell] = read_frozen_index(options.root / config.index / (short_name(cell) + ".toml"));
    return frozen;
}

Contexts make_contexts(const Config& config, const Setup& setup)
{
    Contexts contexts;
    for (const auto& condition : config.conditions)
        for (const auto& cell : config.cells)
            contexts[{condition, cell}] = make_context(setup, cell, condition);
    return contexts;
}

const FrozenGroup& frozen_group(const FrozenIndexes& frozen, const std::string& cell, const std::string& group)
{
    const auto& groups = frozen.at(cell);
    const auto found = groups.find(group);
    if (found == groups.end())
        throw Error("the frozen index of " + cell + " has no group " + group);
    return found->second;
}

void run_leakage(spice::Pool& pool, const Contexts& contexts, DirectRun& run)
{
    StepTimer timer("leakage and truth table");
    std::vector<spice::Job> jobs;
    std::vector<const cell::Context*> owners;
    for (const auto& [key, context] : contexts) {
        jobs.push_back(cell::leakage_job(context, leakage_gmin));
        owners.push_back(&context);
    }
    auto outcomes = run_all(pool, jobs, "leakage");
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        auto leakage = cell::read_leakage(outcomes[k].result, *owners[k]);
        cell::confirm_truth_table(*owners[k], leakage);
        run.results[owners[k]->condition.name][owners[k]->cell.name].leakage = leakage;
    }
}

// the on-current of a flavour of the cell at the anchor over that at the request's condition
double current_ratio(const DeviceData& devices, const cell::Context& anchor, const cell::Context& context, bool pmos)
{
    for (const auto& [flavour, sizes] : context.netlist.geometries())
        if ((flavour.compare(0, 5, "pfet_") == 0) == pmos)
            return on_current(devices, flavour, anchor.condition) / on_current(devices, flavour, context.condition);
    throw Error(context.cell.name + " has no " + (pmos ? "PMOS" : "NMOS") + " device");
}

// each point of each side state sized from the anchor's values at the same point and state
void size_at_condition(const DeviceData& devices, const ArcRequest& source, ArcRequest& request)
{
    const double fall_ratio = current_ratio(devices, *source.context, *request.context, false);
    const double rise_ratio = current_ratio(devices, *source.context, *request.context, true);
    for (const auto& point : request.plan.points) {
        std::vector<cell::PointSize> sizes;
        for (const auto& entry : source.states.at(point))
            sizes.push_back(
                cell::size_from_anchor(*request.context, request.plan, point.first, entry, fall_ratio, rise_ratio));
        request.plan.sizes[point] = sizes;
    }
}

// Every group on its frozen index with the check centres. The anchor runs first, sized from its windows, and its
// side states size the points of the other conditions.
std::vector<ArcRequest> run_tables(const Config& config, const Setup& setup, const DeviceData& devices,
                                   const FrozenIndexes& frozen, const Contexts& contexts, spice::Pool& pool)
{
    StepTimer timer("tables");
    std::vector<ArcRequest> anchor, others;
    for (const auto& [key, context] : contexts)
        for (const auto& group : setup.groups.at(key.second)) {
            const auto& fixed = frozen_group(frozen, key.second, group.id());
            if (key.first == config.anchor)
                anchor.push_back(anchor_request(&context, group, fixed));
            else
                others.push_back(arc_request(&context, group, frozen_points(fixed)));
        }
    run_arcs(pool, anchor, "tables at the anchor");

    std::map<std::pair<std::string, std::string>, const ArcRequest*> at_anchor;  // (cell, group)
    for (const auto& request : anchor)
        at_anchor[{request.context->cell.name, request.plan.group.id()}] = &request;
    for (auto& request : others)
        size_at_condition(devices, *at_anchor.at({request.context->cell.name, request.plan.group.id()}), request);
    run_arcs(pool, others, "tables");

    auto requests = std::move(anchor);
    for (auto& request : others)
        requests.push_back(std::move(request));
    return requests;
}

}

std::pair<std::vector<double>, std::vector<double>> condition_index(const FrozenGroup& fixed,
                                                                    const std::vector<cell::CentreMiss>& own,
                                                                    const std::vector<cell::CentreMiss>& at_anchor)
{
    auto index_1 = fixed.index_1;
    auto index_2 = fixed.index_2;
    cell::add_misses(own, index_1, index_2);
    cell::add_misses(at_anchor, index_1, index_2);
    return {index_1, index_2};
}

namespace {

// Tests the request's check centres, keeps its condition's index and the report rows, and returns the grid
// points that the index gained and the condition has not simulated.
std::vector<GridPoint> test_checks(const ArcRequest& request, const FrozenGroup& fixed,
                                   const std::vector<cell::CentreMiss>& at_anchor, std::vector<cell::CentreMiss>& own,
                                   DirectRun& run)
{
    const auto& group = request.plan.group;
    const auto& condition = request.context->condition.name;
    const auto& cell = request.context->cell.name;
    own = cell::test_centres(request.samples, fixed.index_1, fixed.index_2, fixed.checks);
    const auto row = [&](const cell::CentreMiss& miss, const char* result) {
        run.centre_rows.push_back(fmt::format("| {} | {} | {} | {:g} | {:g} | {:.2f} | {} |", condition,
                                              short_name(cell), group.id(), miss.point.first, miss.point.second,
                                              miss.ratio, result));
    };
    for (const auto& miss : own)
        row(miss, miss.ratio > 1 ? "added" : "held");
    for (const auto& miss : at_anchor)
        if (miss.ratio > 1)
            row(miss, "added at the anchor");

    const auto [index_1, index_2] = condition_index(fixed, own, at_anchor);
    auto& result = run.results[condition][cell];
    result.index_1[group.id()] = index_1;
    result.index_2[group.id()] = index_2;
    return missing(cell::grid_points(index_1, index_2), request.samples);
}

// A centre that misses at a condition adds its slew and load to that condition's index. One that misses at the
// anchor adds them at every condition, so that each entry of a prediction on the anchor's index has its direct
// value.
void run_check_centres(spice::Pool& pool, const Config& config, const FrozenIndexes& frozen,
                       std::vector<ArcRequest>& requests, DirectRun& run)
{
    StepTimer timer("check centres");
    std::map<std::pair<std::string, std::string>, std::vector<cell::CentreMiss>> anchor_misses;  // (cell, group)
    std::vector<ArcRequest> additions;
    std::vector<std::size_t> owners;
    for (bool anchor : {true, false})
        for (std::size_t k = 0; k < requests.size(); ++k) {
            const auto& request = requests[k];
            if ((request.context->condition.name == config.anchor) != anchor)
                continue;
            const std::pair<std::string, std::string> key{request.context->cell.name, request.plan.group.id()};
            const auto& fixed = frozen.at(key.first).at(key.second);
            std::vector<cell::CentreMiss> own;
            auto added = test_checks(request, fixed, anchor ? std::vector<cell::CentreMiss>{} : anchor_misses[key],
                                     own, run);
            if (anchor)
                anchor_misses[key] = own;
            if (!added.empty()) {
                additions.push_back(arc_request(request.context, request.plan.group, std::move(added)));
                owners.push_back(k);
            }
        }
    if (!additions.empty())
        run_arcs(pool, additions, "added points");
    for (std::size_t n = 0; n < additions.size(); ++n) {
        requests[owners[n]].samples.insert(additions[n].samples.begin(), additions[n].samples.end());
        requests[owners[n]].states.insert(additions[n].states.begin(), additions[n].states.end());
    }
    for (const auto& request : requests)
        run.results[request.context->condition.name][request.context->cell.name].samples[request.plan.group.id()]
            = request.samples;
}

void run_pin_capacitance(spice::Pool& pool, const Setup& setup, const Contexts& contexts, DirectRun& run)
{
    StepTimer timer("pin capacitance");
    std::vector<spice::Job> jobs;
    std::vector<std::pair<const cell::Context*, std::vector<cell::PinCapPlan>>> owners;
    for (const auto& [key, context] : contexts) {
        auto plans = cell::pin_cap_plans(context, setup.groups.at(key.second));
        jobs.push_back(cell::pin_cap_job(context, plans));
        owners.emplace_back(&context, plans);
    }
    auto outcomes = run_all(pool, jobs, "pin capacitance");
    for (std::size_t k = 0; k < jobs.size(); ++k)
        run.results[owners[k].first->condition.name][owners[k].first->cell.name].caps
            = cell::read_pin_cap(outcomes[k].result, owners[k].second);
}

// where a pin can switch with the outputs still
void run_input_power(spice::Pool& pool, const Setup& setup, const Contexts& contexts, DirectRun& run)
{
    StepTimer timer("input power");
    std::vector<spice::Job> jobs;
    std::vector<std::pair<const cell::Context*, std::vector<cell::InputPowerPlan>>> owners;
    for (const auto& [key, context] : contexts) {
        auto plans = cell::input_power_plans(context, setup.groups.at(key.second));
        if (plans.empty())
            continue;
        jobs.push_back(cell::input_power_job(context, plans));
        owners.emplace_back(&context, plans);
    }
    auto outcomes = run_all(pool, jobs, "input power");
    for (std::size_t k = 0; k < jobs.size(); ++k)
        run.results[owners[k].first->condition.name][owners[k].first->cell.name].input_power
            = cell::read_input_power(outcomes[k].result, *owners[k].first, owners[k].second);
}

struct Comparisons {
    std::vector<SecondComparison> rows;

    void add(const std::string& cell, const std::string& item, const std::string& figure, double value,
             double second, double relative, double absolute, const std::string& unit)
    {
        rows.push_back({short_name(cell) + "/" + item, figure, value, second, unit,
                        agrees(value, second, relative, absolute)});
    }
};

// second simulation jobs at the anchor, other than the finer step, in the order that their outcomes are read
struct SecondJobs {
    std::vector<spice::Job> jobs;
    std::vector<std::pair<const cell::Context*, cell::PinCapPlan>> ac_owners;
    std::vector<const cell::Context*> leak_owners;
    const cell::Context* edges_owner = nullptr;  // none where the study holds no edges_cell
    const cell::InputPower* edges_power = nullptr;
};

std::vector<ArcRequest> finer_requests(const Config& config, const Setup& setup, const Contexts& contexts)
{
    std::vector<ArcRequest> finer;
    for (const auto& cell : config.cells) {
        const auto& context = contexts.at({config.anchor, cell});
        for (const auto& group : setup.groups.at(cell))
            finer.push_back(arc_request(&context, group,
                                        {{group.index_1.at(finer_point), group.index_2.at(finer_point)}},
                                        normal_steps * finer_factor, normal_window_steps * finer_factor));
    }
    return finer;
}

// input power of one pin at one slew, both edges in one transient
void plan_input_edges(const Config& config, const Setup& setup, const Contexts& contexts, const DirectRun& run,
                      SecondJobs& second)
{
    if (std::find(config.cells.begin(), config.cells.end(), edges_cell) == config.cells.end())
        return;
    second.edges_owner = &contexts.at({config.anchor, edges_cell});
    for (const auto& power : run.results.at(config.anchor).at(edges_cell).input_power)
        if (power.pin == edges_pin)
            second.edges_power = &power;
    const auto plans = cell::input_power_plans(*second.edges_owner, setup.groups.at(edges_cell));
    const auto plan = std::find_if(plans.begin(), plans.end(), [](const auto& p) { return p.pin == edges_pin; });
    if (!second.edges_power || plan == plans.end() || second.edges_power->slews.size() <= finer_point)
        throw Error(std::string(edges_cell) + "/" + edges_pin + " has no input power at the kit's fourth slew");
    second.jobs.push_back(cell::input_edges_job(*second.edges_owner, *plan, second.edges_power->slews[finer_point]));
}

SecondJobs plan_second_jobs(const Config& config, const Setup& setup, const Contexts& contexts, const DirectRun& run)
{
    SecondJobs second;
    for (const auto& cell : config.cells) {
        const auto& context = contexts.at({config.anchor, cell});
        for (const auto& plan : cell::pin_cap_plans(context, setup.groups.at(cell))) {
            second.jobs.push_back(cell::pin_cap_ac_job(context, plan, ac_intervals));
            second.ac_owners.emplace_back(&context, plan);
        }
    }
    for (const auto& cell : config.cells) {
        const auto& context = contexts.at({config.anchor, cell});
        second.jobs.push_back(cell::leakage_currents_job(context, second_gmin));
        second.leak_owners.push_back(&context);
    }
    plan_input_edges(config, setup, contexts, run, second);
    return second;
}

void compare_finer(const std::vector<ArcRequest>& finer, const CellResults& anchor, Comparisons& comparisons)
{
    for (const auto& request : finer) {
        const auto& cell = request.context->cell.name;
        const auto& id = request.plan.group.id();
        const auto& point = request.plan.points.front();
        const auto& normal = anchor.at(cell).samples.at(id).at(point);
        const auto& fine = request.samples.at(point);
        for (cell::TableKind kind : cell::table_kinds)
            comparisons.add(cell, id,
                            fmt::format("{} {} at ({:g} ns, {:g} pF), step 1/{}", id, cell::table_name(kind),
                                        point.first, point.second, finer_factor),
                            normal[kind], fine[kind], finer_relative, finer_absolute, "ns");
        const auto where = fmt::format("{} internal energy at ({:g} ns, {:g} pF), step 1/{}", id, point.first,
                                       point.second, finer_factor);
        comparisons.add(cell, id, "rise " + where, normal.rise_energy, fine.rise_energy, energy_relative,
                        energy_absolute, "pJ");
        comparisons.add(cell, id, "fall " + where, normal.fall_energy, fine.fall_energy, energy_relative,
                        energy_absolute, "pJ");
    }
}

void compare_second_jobs(const SecondJobs& second, const std::vector<spice::Outcome>& outcomes,
                         const CellResults& anchor, Comparisons& comparisons)
{
    const std::size_t ac_count = second.ac_owners.size();
    for (std::size_t k = 0; k < ac_count; ++k) {
        const auto& [context, plan] = second.ac_owners[k];
        const double ac = cell::read_pin_cap_ac(outcomes[k].result, context->condition.vdd, ac_intervals);
        for (const auto& cap : anchor.at(context->cell.name).caps)
            if (cap.pin == plan.pin) {
                comparisons.add(context->cell.name, plan.pin, plan.pin + " rise capacitance against small-signal AC",
                                cap.rise, ac, capacitance_relative, 0, "pF");
                comparisons.add(context->cell.name, plan.pin, plan.pin + " fall capacitance against small-signal AC",
                                cap.fall, ac, capacitance_relative, 0, "pF");
            }
    }
    for (std::size_t k = 0; k < second.leak_owners.size(); ++k) {
        const auto& context = *second.leak_owners[k];
        const auto currents = cell::read_leakage_currents(outcomes[ac_count + k].result, context);
        const auto& first = anchor.at(context.cell.name).leakage;
        for (std::size_t s = 0; s < first.states.size(); ++s)
            comparisons.add(context.cell.name, "leakage",
                            fmt::format("leakage at {} against the source currents at gmin {:g}",
                                        cell::when_expression(first.states[s]), second_gmin),
                            first.power[s], currents.at(s), leakage_relative, 0, "nW");
    }
    if (second.edges_owner) {
        const double slew = second.edges_power->slews[finer_point];
        const auto edges = cell::read_input_edges(outcomes.back().result, *second.edges_owner, slew);
        const auto where = fmt::format("input energy at {:g} ns, one transient of both edges", slew);
        comparisons.add(edges_cell, edges_pin, std::string(edges_pin) + " rise " + where,
                        second.edges_power->rise[finer_point], edges.rise, input_energy_relative,
                        input_energy_absolute, "pJ");
        comparisons.add(edges_cell, edges_pin, std::string(edges_pin) + " fall " + where,
                        second.edges_power->fall[finer_point], edges.fall, input_energy_relative,
                        input_energy_absolute, "pJ");
    }
}

// a miss listed under the study's second key in signoff/pending with the run's figures does not fail the run
void record_second_rows(const Config& config, const Options& options, const Comparisons& comparisons, bool edges_ran,
                        DirectRun& run)
{
    const auto listed = second_rows(options.root / "signoff/pending", config.name);
    misses_listed(comparisons.rows, listed, second_key(config.name), run.second_problems);
    for (const auto& c : comparisons.rows)
        run.second_rows.push_back(fmt::format("| {} | {} | {:.6g} | {:.6g} | {} | {:+.2f}% | {} |",
                                              c.item.substr(0, c.item.find('/')), c.figure, c.value, c.second,
                                              c.unit, 100 * (c.value - c.second) / std::abs(c.second),
                                              c.agrees              ? "agrees"
                                              : listed.count(c.item) ? "DIFFERS, listed"
                                                                     : "DIFFERS"));
    if (!edges_ran)
        run.second_rows.push_back(fmt::format("| {0} | {1} rise and fall input energy, one transient of both edges "
                                              "| | | | | not run, the study holds no {0} |",
                                              short_name(edges_cell), edges_pin));
}

// An extracted cell's first single-stage arc at the first entry of its table at the anchor, simulated again on
// the kit's netlist at that entry and with the output capacitance that the extraction adds.
struct ExtractionCheck {
    const cell::Context* extracted = nullptr;
    std::unique_ptr<cell::Context> plain;
    cell::TimingGroup group;
    GridPoint point;
};

std::vector<ExtractionCheck> plan_extraction_checks(const Config& config, const Setup& setup,
                                                    const Contexts& contexts, const DirectRun& run,
                                                    std::vector<std::string>& not_run)
{
    std::vector<ExtractionCheck> checks;
    if (config.netlists != Netlists::extracted)
        return checks;
    const auto plain = kit::read_netlists(cell_netlist_file(setup.pdk_root, config.kit), config.cells);
    for (const auto& cell : config.cells) {
        const auto& groups = setup.groups.at(cell);
        const auto group = std::find_if(groups.begin(), groups.end(), [&](const cell::TimingGroup& g) {
            return predict::single_stage(setup.netlists.at(cell), g);
        });
        if (group == groups.end()) {
            not_run.push_back(short_name(cell));
            continue;
        }
        ExtractionCheck check;
        check.extracted = &contexts.at({config.anchor, cell});
        check.plain = std::make_unique<cell::Context>(*check.extracted);
        check.plain->netlist = plain.at(cell);
        check.group = *group;
        check.point = run.results.at(config.anchor).at(cell).samples.at(group->id()).begin()->first;
        checks.push_back(std::move(check));
    }
    return checks;
}

// the output low, so that the AC source sees the pull-down's diffusion as the falling edge ends
std::map<std::string, bool> output_low_levels(const cell::TimingGroup& group)
{
    auto levels = group.states.front().levels;
    levels[group.input] = group.sense != "positive_unate";
    return levels;
}

void run_extraction_checks(spice::Pool& pool, std::vector<ExtractionCheck>& checks, const CellResults& anchor,
                           Comparisons& comparisons)
{
    if (checks.empty())
        return;

    // output capacitance of both netlists
    std::vector<spice::Job> capacitance_jobs;
    for (const auto& check : checks)
        for (const auto* context : std::initializer_list<const cell::Context*>{check.plain.get(), check.extracted})
            capacitance_jobs.push_back(cell::output_cap_ac_job(*context, check.group.output,
                                                               output_low_levels(check.group)));
    const auto outcomes = run_all(pool, capacitance_jobs, "output capacitance");
    std::vector<double> added;
    for (std::size_t k = 0; k < checks.size(); ++k) {
        added.push_back(cell::read_output_cap_ac(outcomes[2 * k + 1].result)
                        - cell::read_output_cap_ac(outcomes[2 * k].result));
        if (!std::isfinite(added.back()) || added.back() <= 0)
            throw Error(fmt::format("{}: the extraction adds {:.4g} fF on {} by output_cap_ac.sp at {}, so the kit "
                                    "netlist cannot be loaded with it",
                                    checks[k].extracted->cell.name, 1000 * added.back(), checks[k].group.output,
                                    checks[k].extracted->condition.name));
    }

    // The kit netlist at the entry and with the added capacitance. The load is a capacitor from the output to
    // ground, so a load raised by the added capacitance is that capacitor placed at the output.
    std::vector<ArcRequest> plain_arcs;
    for (std::size_t k = 0; k < checks.size(); ++k) {
        const auto& check = checks[k];
        const GridPoint raised{check.point.first, check.point.second + added[k]};
        plain_arcs.push_back(arc_request(check.plain.get(), check.group, {check.point, raised}, normal_steps,
                                         normal_window_steps));
    }
    run_arcs(pool, plain_arcs, "kit netlists");

    for (std::size_t k = 0; k < checks.size(); ++k) {
        const auto& check = checks[k];
        const auto fall = cell::TableKind::cell_fall;
        const auto& samples = plain_arcs[k].samples;
        const double plain = samples.at(check.point)[fall];
        const double raised = samples.at({check.point.first, check.point.second + added[k]})[fall];
        const auto& table = anchor.at(check.extracted->cell.name).samples.at(check.group.id());
        const double measured = 1000 * (table.at(check.point)[fall] - plain);
        const double second = 1000 * (raised - plain);
        comparisons.rows.push_back(
            {short_name(check.extracted->cell.name) + "/" + check.group.id(),
             fmt::format("{} cell_fall added by the extraction at ({:g} ns, {:g} pF) against the kit netlist with "
                         "the {:.4g} fF that the extraction adds on {} as one capacitor",
                         check.group.id(), check.point.first, check.point.second, 1000 * added[k],
                         check.group.output),
             measured, second, "ps", added_delay_agrees(measured, second)});
    }
}

void run_second_simulations(const Config& config, const Options& options, const Setup& setup,
                            const Contexts& contexts, spice::Pool& pool, DirectRun& run)
{
    StepTimer timer("second simulations");
    auto finer = finer_requests(config, setup, contexts);
    const auto second = plan_second_jobs(config, setup, contexts, run);
    run_arcs(pool, finer, "finer step");
    const auto outcomes = run_all(pool, second.jobs, "second simulations");

    const auto& anchor = run.results.at(config.anchor);
    Comparisons comparisons;
    compare_finer(finer, anchor, comparisons);
    compare_second_jobs(second, outcomes, anchor, comparisons);
    std::vector<std::string> not_checked;
    auto checks = plan_extraction_checks(config, setup, contexts, run, not_checked);
    run_extraction_checks(pool, checks, anchor, comparisons);
    record_second_rows(config, options, comparisons, second.edges_owner != nullptr, run);
    for (const auto& cell : not_checked)
        run.second_rows.push_back(fmt::format("| {} | cell_fall added by the extraction | | | | | not run, the cell "
                                              "has no single-stage arc |",
                                              cell));
}

// the cost of each cell's tables at each condition, and the anchor's side states that predictions read
void record_tables(const Config& config, const std::vector<ArcRequest>& requests, DirectRun& run)
{
    for (const auto& request : requests) {
        auto& cost = run.costs[{short_name(request.context->cell.name), request.context->condition.name}];
        cost.points += request.plan.points.size() * request.plan.group.states.size();
        cost.seconds += request.seconds;
        if (request.context->condition.name == config.anchor)
            run.results[config.anchor][request.context->cell.name].states[request.plan.group.id()] = request.states;
    }
}

}

DirectRun characterise(const Config& config, const Options& options, const Setup& setup, const DeviceData& devices,
                       spice::Pool& pool)
{
    const auto frozen = read_frozen_indexes(config, options);
    const auto contexts = make_contexts(config, setup);
    DirectRun run;
    run_leakage(pool, contexts, run);
    auto requests = run_tables(config, setup, devices, frozen, contexts, pool);
    run_check_centres(pool, config, frozen, requests, run);
    run_pin_capacitance(pool, setup, contexts, run);
    run_input_power(pool, setup, contexts, run);
    run_second_simulations(config, options, setup, contexts, pool, run);
    record_tables(config, requests, run);
    return run;
}

}
