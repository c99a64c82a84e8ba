#include "study/run.h"

#include <cmath>
#include <cstdlib>
#include <fmt/format.h>
#include <iostream>
#include <set>

#include "common/error.h"
#include "predict/stage.h"

namespace orvts::study {

namespace fs = std::filesystem;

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

std::string drive_summary(const kit::CellNetlist& netlist, const cell::TimingGroup& group)
{
    if (!predict::single_stage(netlist, group))
        return "through more than one stage";
    if (group.states.empty())
        throw Error(netlist.name + " " + group.id() + " has no side state");
    const auto stage = predict::stage_drive(netlist, group, group.states.front());
    return fmt::format("rise by {} {:g}/{:g}, fall by {} {:g}/{:g}", stage.pull_up.flavour, stage.pull_up.w,
                       stage.pull_up.l, stage.pull_down.flavour, stage.pull_down.w, stage.pull_down.l);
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
            std::cout << "  " << group.id() << " " << group.sense << states << " " << drive_summary(netlist, group)
                      << "\n";
        }
    }
    std::string list;
    for (const auto& flavour : flavours)
        list += (list.empty() ? "" : ", ") + flavour;
    std::cout << "flavours: " << list << "\n";
    for (const auto& [process, models] : setup.models)
        std::cout << "models " << process << ": " << models.digests.size() << " files\n";
    for (const auto& name : config.conditions) {
        const auto condition = cell::Condition::parse(name);
        std::cout << "condition " << name << ": "
                  << (condition.on_grid() ? std::string("on the grid")
                                          : fmt::format("off the grid, device decks also at {:.2f} V and {:g} C",
                                                        condition.vdd, condition.temperature))
                  << "\n";
    }
    return 0;
}

}
