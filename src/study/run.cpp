#include "study/run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fmt/format.h>
#include <fstream>
#include <iostream>
#include <set>

#include "cell/refine.h"
#include "common/error.h"
#include "liberty/writer.h"
#include "study/devices.h"
#include "study/frozen_index.h"
#include "study/library.h"
#include "study/steps.h"
#include "study/tables.h"

namespace orvts::study {

namespace fs = std::filesystem;
using cell::GridPoint;
using cell::Samples;

namespace {

// Leakage runs at gmin 1e-15 S, and the second simulation at 1e-17 S shows that gmin adds nothing to it.
constexpr double leakage_gmin = 1e-15;
constexpr double second_gmin = 1e-17;
constexpr int normal_steps = 40;           // time points over the output transition
constexpr int normal_window_steps = 1000;  // time points over the measured transient at least
constexpr int finer_factor = 100;
constexpr int refine_passes = 3;
constexpr std::size_t check_centres = 2;  // the centres with the largest anchor miss, checked at every condition
constexpr int ac_intervals = 360;

// second simulations
constexpr std::size_t finer_point = 3;  // the kit's fourth slew and fourth load
constexpr double finer_relative = 0.01;
constexpr double finer_absolute = 0.0005;  // ns
constexpr double energy_relative = 0.02;
constexpr double energy_absolute = 0.0005;  // pJ
constexpr double capacitance_relative = 0.10;
constexpr double leakage_relative = 0.10;

// a request for points of one group, measured with the given time steps
ArcRequest arc_request(const cell::Context* context, const cell::TimingGroup& group, std::vector<GridPoint> points,
                       int steps = normal_steps, int window_steps = normal_window_steps)
{
    ArcRequest request;
    request.context = context;
    request.plan.group = group;
    request.plan.points = std::move(points);
    request.plan.steps = steps;
    request.plan.window_steps = window_steps;
    return request;
}

std::vector<GridPoint> missing(const std::vector<GridPoint>& wanted, const Samples& have)
{
    std::vector<GridPoint> points;
    for (const auto& point : wanted)
        if (!have.count(point) && std::find(points.begin(), points.end(), point) == points.end())
            points.push_back(point);
    return points;
}

std::string short_name(const std::string& cell)
{
    auto position = cell.rfind("__");
    return position == std::string::npos ? cell : cell.substr(position + 2);
}

}

spice::PoolOptions pool_options(const Options& options)
{
    spice::PoolOptions pool;
    pool.root = options.root;
    pool.build = options.root / "build";
    pool.workers = options.workers;
    return pool;
}

fs::path pdk_root_from_environment()
{
    const char* value = std::getenv("PDK_ROOT");
    if (!value || !*value)
        throw Error("PDK_ROOT is not set");
    return value;
}

fs::path cell_netlist_file(const fs::path& pdk_root, const std::string& kit)
{
    return kit::kit_root(pdk_root, kit) / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

fs::path shipped_liberty_file(const fs::path& pdk_root, const std::string& kit)
{
    return kit::kit_root(pdk_root, kit) / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

Setup load_setup(const Config& config)
{
    Setup setup;
    setup.pdk_root = pdk_root_from_environment();
    setup.shipped_liberty = shipped_liberty_file(setup.pdk_root, config.kit);
    setup.library = kit::read_shipped_liberty(setup.shipped_liberty, config.cells);
    setup.netlists = kit::read_netlists(cell_netlist_file(setup.pdk_root, config.kit), config.cells);
    for (const auto& cell : config.cells)
        setup.groups[cell] = cell::derive_groups(setup.library.cells.at(cell));
    for (const auto& name : config.conditions) {
        auto condition = cell::Condition::parse(name);
        if (!setup.models.count(condition.process))
            setup.models[condition.process] = kit::resolve_models(setup.pdk_root, config.kit, condition.process);
    }
    return setup;
}

cell::Context make_context(const Setup& setup, const std::string& cell, const std::string& condition)
{
    cell::Context context;
    context.cell = setup.library.cells.at(cell);
    context.netlist = setup.netlists.at(cell);
    context.header = setup.library.header;
    context.condition = cell::Condition::parse(condition);
    context.models = setup.models.at(context.condition.process);
    return context;
}

bool agrees(double value, double second, double relative, double absolute)
{
    if (!std::isfinite(value) || !std::isfinite(second))
        return false;
    return std::abs(value - second) <= std::max(relative * std::abs(second), absolute);
}

int report_kit(const Config& config)
{
    Setup setup = load_setup(config);
    std::set<std::string> flavours;
    for (const auto& [name, netlist] : setup.netlists) {
        std::string text;
        for (const auto& [flavour, sizes] : netlist.geometries()) {
            flavours.insert(flavour);
            for (const auto& [w, l] : sizes)
                text += fmt::format(" {} {:g}/{:g}", flavour, w, l);
        }
        std::cout << short_name(name) << ":" << text << "\n";
        for (const auto& group : setup.groups.at(name)) {
            std::string states;
            for (const auto& state : group.states)
                states += " [" + state.label() + "]";
            std::cout << "  " << group.id() << " " << group.sense << states << "\n";
        }
    }
    std::string list;
    for (const auto& flavour : flavours)
        list += (list.empty() ? "" : ", ") + flavour;
    std::cout << "flavours: " << list << "\n";
    for (const auto& [process, models] : setup.models)
        std::cout << "models " << process << ": " << models.digests.size() << " files\n";
    return 0;
}

int refine_study(const Config& config, const Options& options)
{
    std::vector<fs::path> index_files;
    for (const auto& cell : config.cells)
        index_files.push_back(short_name(cell) + ".toml");
    Outputs outputs(options.root / config.index, index_files);
    Setup setup = load_setup(config);
    spice::Pool pool(pool_options(options));
    std::map<std::string, cell::Context> contexts;
    for (const auto& cell : config.cells)
        contexts[cell] = make_context(setup, cell, config.anchor);

    struct Work {
        std::string cell;
        cell::TimingGroup group;
        std::vector<double> index_1, index_2;
        Samples samples;
        std::vector<cell::CentreMiss> last;
        bool done = false;
    };
    std::vector<Work> work;
    for (const auto& cell : config.cells)
        for (const auto& group : setup.groups.at(cell))
            work.push_back({cell, group, group.index_1, group.index_2, {}, {}, false});

    for (int pass = 1; pass <= refine_passes; ++pass) {
        StepTimer timer("refine pass " + std::to_string(pass));
        std::vector<ArcRequest> requests;
        std::vector<std::size_t> owners;
        for (std::size_t k = 0; k < work.size(); ++k) {
            if (work[k].done)
                continue;
            auto wanted = cell::grid_points(work[k].index_1, work[k].index_2);
            auto middle = cell::centres(work[k].index_1, work[k].index_2);
            wanted.insert(wanted.end(), middle.begin(), middle.end());
            requests.push_back(
                arc_request(&contexts.at(work[k].cell), work[k].group, missing(wanted, work[k].samples)));
            owners.push_back(k);
        }
        if (requests.empty())
            break;
        run_arcs(pool, requests, "refine pass " + std::to_string(pass));
        for (std::size_t n = 0; n < requests.size(); ++n) {
            auto& item = work[owners[n]];
            item.samples.insert(requests[n].samples.begin(), requests[n].samples.end());
            item.last = cell::test_centres(item.samples, item.index_1, item.index_2,
                                           cell::centres(item.index_1, item.index_2));
            int added = cell::add_misses(item.last, item.index_1, item.index_2);
            std::cout << fmt::format("{} {}: pass {}, {} of {} centres missed, worst {:.2f} half bounds, index {}x{}\n",
                                     short_name(item.cell), item.group.id(), pass, added, item.last.size(),
                                     item.last.front().ratio, item.index_1.size(), item.index_2.size());
            item.done = added == 0;
        }
    }

    std::map<std::string, std::vector<FrozenGroup>> files;
    for (auto& item : work) {
        if (!item.done)
            std::cout << fmt::format("{} {}: still missing after {} passes; the last additions are frozen untested\n",
                                     short_name(item.cell), item.group.id(), refine_passes);
        FrozenGroup frozen{item.group.id(), item.index_1, item.index_2, {}, {}};
        for (std::size_t k = 0; k < item.last.size() && k < check_centres; ++k) {
            frozen.checks.push_back(item.last[k].point);
            frozen.check_ratios.push_back(item.last[k].ratio);
        }
        files[item.cell].push_back(frozen);
    }
    for (const auto& [cell, groups] : files)
        outputs.set(
            short_name(cell) + ".toml",
            frozen_index_text(cell, groups,
                              "generated by orvts refine " + config.file.generic_string() + " at " + config.anchor));
    outputs.commit();
    const auto& totals = pool.totals();
    std::cout << fmt::format("refine: {} jobs, {} cached, {} points, {:.0f} s of ngspice\n", totals.jobs, totals.cached,
                             totals.points, totals.seconds);
    return 0;
}

std::vector<fs::path> run_outputs(const Config& config)
{
    auto files = device_outputs();
    for (const auto& condition : config.conditions)
        files.push_back(fs::path("liberty/direct") / (condition + ".lib"));
    files.push_back("report.md");
    return files;
}

int run_study(const Config& config, const Options& options)
{
    Outputs outputs(options.root / config.output, run_outputs(config));
    Setup setup;
    {
        StepTimer timer("kit");
        setup = load_setup(config);
    }
    spice::Pool pool(pool_options(options));
    const auto devices = run_devices(config, options, setup, pool, outputs);
    std::map<std::string, std::map<std::string, FrozenGroup>> frozen;
    for (const auto& cell : config.cells)
        frozen[cell] = read_frozen_index(options.root / config.index / (short_name(cell) + ".toml"));

    std::map<std::pair<std::string, std::string>, cell::Context> contexts;  // (condition, cell)
    for (const auto& condition : config.conditions)
        for (const auto& cell : config.cells)
            contexts[{condition, cell}] = make_context(setup, cell, condition);

    std::map<std::string, std::map<std::string, CellResult>> results;  // condition, cell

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
    std::vector<std::string> report_lines;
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
                report_lines.push_back(fmt::format("| {} | {} | {} | {:g} | {:g} | {:.2f} | {} |",
                                                   request.context->condition.name,
                                                   short_name(request.context->cell.name), group.id(), miss.point.first,
                                                   miss.point.second, miss.ratio, miss.ratio > 1 ? "added" : "held"));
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
        for (std::size_t n = 0; n < additions.size(); ++n)
            requests[owners[n]].samples.insert(additions[n].samples.begin(), additions[n].samples.end());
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
    std::vector<std::string> second_lines;
    bool second_ok = true;
    std::string second_problems;
    {
        StepTimer timer("second simulations");
        std::vector<ArcRequest> finer;
        std::vector<spice::Job> jobs;
        std::vector<std::string> kinds;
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
        std::size_t ac_count = jobs.size();
        for (const auto& cell : config.cells) {
            const auto& context = contexts.at({config.anchor, cell});
            jobs.push_back(cell::leakage_job(context, second_gmin));
            leak_owners.push_back(&context);
        }
        run_arcs(pool, finer, "finer step");
        auto outcomes = run_all(pool, jobs, "second simulations");

        // a miss listed under orvts:second: in signoff/pending is reported as listed and does not fail the run
        const auto listed = pending_items(options.root / "signoff/pending", "orvts:second:");
        std::vector<std::pair<std::string, bool>> outcomes_by_item;
        auto line = [&](const std::string& cell, const std::string& item, const std::string& what, double value,
                        double second, double relative, double absolute, const std::string& unit) {
            const bool ok = agrees(value, second, relative, absolute);
            const std::string key = short_name(cell) + "/" + item;
            outcomes_by_item.emplace_back(key, ok);
            second_lines.push_back(fmt::format("| {} | {} | {:.6g} | {:.6g} | {} | {:+.2f}% | {} |", short_name(cell),
                                               what, value, second, unit, 100 * (value - second) / std::abs(second),
                                               ok                  ? "agrees"
                                               : listed.count(key) ? "DIFFERS, listed"
                                                                   : "DIFFERS"));
        };
        for (auto& request : finer) {
            const auto& cell = request.context->cell.name;
            const auto& point = request.plan.points.front();
            const auto& normal = results[config.anchor][cell].samples.at(request.plan.group.id()).at(point);
            for (cell::TableKind kind : cell::table_kinds)
                line(cell, request.plan.group.id(),
                     fmt::format("{} {} at ({:g} ns, {:g} pF), step 1/{}", request.plan.group.id(),
                                 cell::table_name(kind), point.first, point.second, finer_factor),
                     normal[kind], request.samples.at(point)[kind], finer_relative, finer_absolute, "ns");
            const auto& fine = request.samples.at(point);
            const auto where = fmt::format("{} internal energy at ({:g} ns, {:g} pF), step 1/{}",
                                           request.plan.group.id(), point.first, point.second, finer_factor);
            line(cell, request.plan.group.id(), "rise " + where, normal.rise_energy, fine.rise_energy, energy_relative,
                 energy_absolute, "pJ");
            line(cell, request.plan.group.id(), "fall " + where, normal.fall_energy, fine.fall_energy, energy_relative,
                 energy_absolute, "pJ");
        }
        for (std::size_t k = 0; k < ac_count; ++k) {
            const auto& [context, plan] = ac_owners[k];
            double ac = cell::read_pin_cap_ac(outcomes[k].result, context->condition.vdd, ac_intervals);
            for (const auto& cap : results[config.anchor][context->cell.name].caps)
                if (cap.pin == plan.pin) {
                    line(context->cell.name, plan.pin, plan.pin + " rise capacitance against small-signal AC", cap.rise,
                         ac, capacitance_relative, 0, "pF");
                    line(context->cell.name, plan.pin, plan.pin + " fall capacitance against small-signal AC", cap.fall,
                         ac, capacitance_relative, 0, "pF");
                }
        }
        for (std::size_t k = 0; k < leak_owners.size(); ++k) {
            auto second = cell::read_leakage(outcomes[ac_count + k].result, *leak_owners[k]);
            const auto& first = results[config.anchor][leak_owners[k]->cell.name].leakage;
            for (std::size_t s = 0; s < first.states.size(); ++s)
                line(leak_owners[k]->cell.name, "leakage",
                     fmt::format("leakage at {}, gmin {:g} against {:g}", cell::when_expression(first.states[s]),
                                 leakage_gmin, second_gmin),
                     first.power[s], second.power[s], leakage_relative, 0, "nW");
        }
        second_ok = misses_listed(outcomes_by_item, listed, second_problems);
    }

    // liberty
    {
        StepTimer timer("liberty");
        for (const auto& condition : config.conditions) {
            auto library
                = build_library(config, options, setup, cell::Condition::parse(condition), results.at(condition));
            outputs.set(fs::path("liberty/direct") / (condition + ".lib"), liberty::write_liberty(library));
        }
    }

    std::string report = "# Direct characterisation, " + config.name + "\n\n";
    report += "Made by `orvts run " + config.file.string() + "`"
              + (options.label.empty() ? std::string(".") : " in the " + options.label + ".") + "\n\n";
    report += "## Check centres\n\n| condition | cell | group | slew (ns) | load (pF) | miss (half bounds) | result "
              "|\n|---|---|---|---|---|---|---|\n";
    for (const auto& text : report_lines)
        report += text + "\n";
    report += "\n## Second simulations at " + config.anchor
              + "\n\n| cell | figure | value | second | unit | difference | result |\n|---|---|---|---|---|---|---|\n";
    for (const auto& text : second_lines)
        report += text + "\n";
    report += "\n## Cost of the tables\n\nA point is one slew and load in one side state, both edges. Points read "
              "from the cache cost nothing here.\n\n| cell | condition | points | ngspice (s) | s per point |\n"
              "|---|---|---|---|---|\n";
    std::map<std::pair<std::string, std::string>, std::pair<std::size_t, double>> costs;  // (cell, condition)
    for (const auto& request : requests) {
        auto& cost = costs[{short_name(request.context->cell.name), request.context->condition.name}];
        cost.first += request.plan.points.size() * request.plan.group.states.size();
        cost.second += request.seconds;
    }
    for (const auto& [key, cost] : costs)
        report += fmt::format("| {} | {} | {} | {:.1f} | {:.3f} |\n", key.first, key.second, cost.first, cost.second,
                              cost.second / cost.first);
    const auto& totals = pool.totals();
    report += fmt::format("\n## Runs\n\n{} jobs, {} from the cache, {} points simulated, {:.0f} s of ngspice.\n",
                          totals.jobs, totals.cached, totals.points, totals.seconds);
    outputs.set("report.md", report);
    outputs.commit();
    std::cout << report;
    std::cout << fmt::format("run: report.md, liberty/direct/ for {} conditions and the device files written to {}\n",
                             config.conditions.size(), config.output.string());
    if (!second_ok) {
        std::cerr << "orvts: second simulations and signoff/pending disagree:" << second_problems << "\n";
        return 1;
    }
    return devices.holds ? 0 : 1;
}

}
