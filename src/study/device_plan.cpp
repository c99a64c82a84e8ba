#include "study/device_plan.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>

#include "cell/condition.h"
#include "common/error.h"
#include "predict/stage.h"

namespace orvts::study {

namespace {

std::map<std::string, std::vector<kit::ModelBin>> flavour_bins(const kit::ModelSection& models)
{
    return kit::model_bins(models, {device::flavours.begin(), device::flavours.end()});
}

bool planned(const std::vector<device::Device>& devices, const device::Device& device)
{
    return std::any_of(devices.begin(), devices.end(), [&](const device::Device& known) {
        return known.flavour == device.flavour && std::abs(known.w - device.w) < 1e-9
               && std::abs(known.l - device.l) < 1e-9;
    });
}

// what keeps one side of a drive from its rows, or nothing
std::string side_problem(const predict::Side& side, const std::vector<device::Device>& devices,
                         const std::map<std::string, std::vector<kit::ModelBin>>& bins)
{
    const auto geometry = fmt::format("{} {:g}/{:g}", side.flavour, side.w, side.l);
    const auto found = bins.find(side.flavour);
    if (found == bins.end())
        return geometry + ", a flavour that the device step does not cover";
    device::Device device;
    try {
        device = device::cell_device(side.flavour, side.w, side.l, found->second);
    } catch (const Error& error) {
        return geometry + ", for which " + error.what();
    }
    if (planned(devices, device))
        return {};
    if (device.cell_l > 0)
        return fmt::format("{}, run at L {:g} um, which the device step does not plan", geometry, device.l);
    return geometry + ", which the device step does not plan";
}

const kit::ModelSection& first_corner(const Setup& setup, kit::ModelSection& resolved, const Config& config)
{
    const auto found = setup.models.find(cell::grid_processes.front());
    if (found != setup.models.end())
        return found->second;
    resolved = kit::resolve_models(setup.pdk_root, config.kit, cell::grid_processes.front());
    return resolved;
}

}

std::vector<device::Device> plan_study_devices(const Config& config, const Setup& setup,
                                               const kit::ModelSection& models)
{
    const auto netlists = kit::read_netlists(cell_netlist_file(setup.pdk_root, config.kit), config.cells);
    return device::plan_devices(netlists, flavour_bins(models));
}

void check_drive_devices(const Config& config, const Setup& setup, const std::vector<device::Device>& devices,
                         const kit::ModelSection& models)
{
    const auto bins = flavour_bins(models);
    std::vector<std::string> misses;
    for (const auto& cell : config.cells) {
        const auto line = config.cell_lines.find(cell);
        const auto at = [&](const std::string& message) {
            return study_error(config, line == config.cell_lines.end() ? 0 : line->second, message);
        };
        const auto& netlist = setup.netlists.at(cell);
        for (const auto& group : setup.groups.at(cell)) {
            if (!predict::single_stage(netlist, group))
                continue;
            for (const auto& state : group.states) {
                predict::StageDrive drive;
                try {
                    drive = predict::stage_drive(netlist, group, state);
                } catch (const Error& error) {
                    throw Error(at(error.what()));
                }
                for (const auto& [side, direction] : {std::pair{&drive.pull_up, "up"}, {&drive.pull_down, "down"}}) {
                    const auto problem = side_problem(*side, devices, bins);
                    if (problem.empty())
                        continue;
                    const auto miss = at(
                        fmt::format("{} {} drives its output {} through {}", cell, group.id(), direction, problem));
                    if (std::find(misses.begin(), misses.end(), miss) == misses.end())
                        misses.push_back(miss);
                }
            }
        }
    }
    if (misses.empty())
        return;
    std::string message;
    for (const auto& miss : misses)
        message += (message.empty() ? "" : "; ") + miss;
    throw Error(message);
}

std::vector<device::Device> check_device_plan(const Config& config, const Setup& setup)
{
    kit::ModelSection resolved;
    const auto& models = first_corner(setup, resolved, config);
    auto devices = plan_study_devices(config, setup, models);
    check_drive_devices(config, setup, devices, models);
    return devices;
}

}
