#include "study/run.h"

#include <cmath>
#include <cstdlib>
#include <fmt/format.h>
#include <iostream>
#include <set>

#include "common/error.h"
#include "common/text.h"
#include "liberty/parser.h"
#include "kit/extraction.h"
#include "predict/stage.h"
#include "study/device_plan.h"
#include "study/frozen_index.h"
#include "study/steps.h"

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

namespace {

// the first cell of the study that the kit's Liberty does not hold, named at its line of the study file
void name_unknown_cell(const Config& config, const fs::path& shipped_liberty)
{
    const auto document = liberty::read_liberty(shipped_liberty);
    std::set<std::string> names;
    for (const auto* cell : document.library.children("cell"))
        names.insert(cell->name(document.source));
    for (const auto& cell : config.cells)
        if (!names.count(cell)) {
            const auto line = config.cell_lines.find(cell);
            throw Error(study_error(config, line == config.cell_lines.end() ? 0 : line->second,
                                    "study.cells names " + cell + ", which is not a cell of " + config.kit + " ("
                                        + shipped_liberty.string() + ")"));
        }
}

// what keeps a cell's frozen index from serving its timing groups, or nothing
std::string frozen_index_problem(const fs::path& file, const std::vector<cell::TimingGroup>& groups)
{
    std::map<std::string, FrozenGroup> frozen;
    try {
        frozen = read_frozen_index(file);
    } catch (const Error& error) {
        return error.what();
    }
    std::string missing;
    for (const auto& group : groups)
        if (!frozen.count(group.id()))
            missing += " " + group.id();
    if (missing.empty())
        return {};
    return file.string() + ": no group" + missing + "; make the index again with orvts refine";
}

}

fs::path installed_kit_root(const Config& config)
{
    const auto pdk_root = pdk_root_from_environment();
    if (config.kit.empty() || !fs::is_directory(pdk_root / config.kit))
        throw Error(study_error(config, config.kit_line,
                                "study.kit names " + config.kit + ", which is not installed: "
                                    + (pdk_root / config.kit).string() + " is not a folder"));
    return pdk_root / config.kit;
}

Setup load_setup(const Config& config, const fs::path& root)
{
    Setup setup;
    setup.pdk_root = installed_kit_root(config).parent_path();
    setup.shipped_liberty = shipped_liberty_file(setup.pdk_root, config.kit);
    try {
        setup.library = kit::read_shipped_liberty(setup.shipped_liberty, config.cells);
    } catch (const Error&) {
        name_unknown_cell(config, setup.shipped_liberty);
        throw;
    }
    if (config.netlists == Netlists::kit) {
        setup.netlists = kit::read_netlists(cell_netlist_file(setup.pdk_root, config.kit), config.cells);
    } else {
        StepTimer timer("extraction");
        const StagingFolder staging(root / "build", "extraction");
        for (const auto& cell : config.cells) {
            auto plan = kit::kit_extraction_plan(kit::kit_root(setup.pdk_root, config.kit), config.kit, cell);
            plan.scripts = root / "tcl";
            plan.folder = staging.path();
            plan.failed = root / "build/failed";
            setup.netlists[cell] = kit::extract_cell(plan);
            for (const auto& file : kit::extraction_files(cell)) {
                if (!fs::is_regular_file(staging.path() / file))
                    throw Error(cell + ": the extraction left no " + file);
                setup.extraction_files[file] = read_whole_file(staging.path() / file);
            }
        }
    }
    for (const auto& cell : config.cells)
        setup.groups[cell] = cell::derive_groups(setup.library.cells.at(cell));
    for (const auto& name : config.conditions) {
        auto condition = cell::Condition::parse(name);
        if (!setup.models.count(condition.process))
            setup.models[condition.process] = kit::resolve_models(setup.pdk_root, config.kit, condition.process);
    }
    return setup;
}

fs::path frozen_index_file(const Config& config, const fs::path& root, const std::string& cell)
{
    return root / config.index / (short_name(cell) + ".toml");
}

void check_frozen_indexes(const Config& config, const fs::path& root, const Setup& setup)
{
    std::string problems;
    for (const auto& cell : config.cells) {
        const auto problem = frozen_index_problem(frozen_index_file(config, root, cell), setup.groups.at(cell));
        if (!problem.empty())
            problems += (problems.empty() ? "" : "; ") + problem;
    }
    if (!problems.empty())
        throw Error(problems);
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

std::string error_line(const std::string& message)
{
    std::string line = "orvts:";
    bool listing = true;
    for (const auto& piece : split_lines(message)) {
        const auto text = trim(piece);
        if (text.empty())
            continue;
        line += (listing ? " " : "; ") + std::string(text);
        listing = text.back() == ':';
    }
    return line == "orvts:" ? "orvts: a failure that gives no reason" : line;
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

int report_kit(const Config& config, const fs::path& root)
{
    Setup setup = load_setup(config, root);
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
        const auto index = frozen_index_file(config, root, name);
        const auto problem = frozen_index_problem(index, setup.groups.at(name));
        std::cout << "  frozen index: "
                  << (problem.empty() ? (config.index / index.filename()).generic_string() + ", a grid for each group"
                                      : problem)
                  << "\n";
    }
    std::string list;
    for (const auto& flavour : flavours)
        list += (list.empty() ? "" : ", ") + flavour;
    std::cout << "flavours: " << list << "\n";
    for (const auto& [process, models] : setup.models)
        std::cout << "models " << process << ": " << models.digests.size() << " files\n";
    std::cout << "devices: " << check_device_plan(config, setup).size()
              << " planned, among them every device of a single-stage group\n";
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
