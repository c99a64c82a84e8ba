#include "predict/stage.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <set>

#include "common/error.h"

namespace orvts::predict {

namespace {

constexpr int threshold_bisections = 100;

bool conducts(const kit::Device& device, const std::map<std::string, bool>& levels)
{
    const auto found = levels.find(device.gate);
    return found != levels.end() && found->second != device.is_pmos();
}

// whether a net reaches the rail through the given devices
bool reaches(const kit::CellNetlist& netlist, const std::vector<std::size_t>& devices, const std::string& from,
             const std::string& rail)
{
    std::set<std::string> seen{from};
    std::vector<std::string> open{from};
    while (!open.empty()) {
        const auto net = open.back();
        open.pop_back();
        for (auto d : devices) {
            const auto& device = netlist.devices[d];
            for (const auto& [a, b] :
                 {std::pair{device.drain, device.source}, std::pair{device.source, device.drain}}) {
                if (a != net)
                    continue;
                if (b == rail)
                    return true;
                if (!kit::is_rail(b) && seen.insert(b).second)
                    open.push_back(b);
            }
        }
    }
    return false;
}

// conductance between the output and the rail of a network of devices, each W/L
double conductance(const kit::CellNetlist& netlist, const std::vector<std::size_t>& devices, const std::string& output,
                   const std::string& rail)
{
    // nets that the output reaches through the devices, so that every free node has a path to it
    std::vector<std::string> nets{output};
    for (std::size_t k = 0; k < nets.size(); ++k)
        for (auto d : devices)
            for (const auto& [a, b] : {std::pair{netlist.devices[d].drain, netlist.devices[d].source},
                                       std::pair{netlist.devices[d].source, netlist.devices[d].drain}})
                if (a == nets[k] && !kit::is_rail(b) && std::find(nets.begin(), nets.end(), b) == nets.end())
                    nets.push_back(b);
    constexpr int rail_node = -1;
    constexpr int elsewhere = -2;
    const auto index = [&](const std::string& net) -> int {
        if (net == rail)
            return rail_node;
        const auto found = std::find(nets.begin(), nets.end(), net);
        return found == nets.end() ? elsewhere : static_cast<int>(found - nets.begin());
    };

    // node voltages with the output at one and the rail at zero; the free nodes are those after the output
    const int n = static_cast<int>(nets.size());
    Eigen::MatrixXd laplacian = Eigen::MatrixXd::Zero(n, n);
    for (auto d : devices) {
        const auto& device = netlist.devices[d];
        const double g = device.w_um / device.l_um;
        const int a = index(device.drain);
        const int b = index(device.source);
        if (a == b || a == elsewhere || b == elsewhere)
            continue;
        for (const auto& [i, j] : {std::pair{a, b}, std::pair{b, a}}) {
            if (i == rail_node)
                continue;
            laplacian(i, i) += g;
            if (j != rail_node)
                laplacian(i, j) -= g;
        }
    }
    Eigen::VectorXd voltage = Eigen::VectorXd::Ones(n);
    if (n > 1)
        voltage.tail(n - 1) = laplacian.bottomRightCorner(n - 1, n - 1)
                                  .fullPivLu()
                                  .solve(Eigen::VectorXd(-laplacian.bottomLeftCorner(n - 1, 1)));
    // the current into the output node at one volt
    double current = laplacian(0, 0);
    for (int j = 1; j < n; ++j)
        current += laplacian(0, j) * voltage(j);
    return current;
}

Side side_of(const kit::CellNetlist& netlist, const kit::Stage& stage, const cell::TimingGroup& group,
             const std::map<std::string, bool>& levels, bool pmos)
{
    const std::string rail = pmos ? "VPWR" : "VGND";
    auto on = levels;
    on[group.input] = !pmos;
    std::vector<std::size_t> devices;
    for (auto d : stage.devices) {
        const auto& device = netlist.devices[d];
        if (device.is_pmos() != pmos)
            continue;
        if (!on.count(device.gate))
            throw Error(netlist.name + ": the level of " + device.gate + " at " + device.name + " is not known");
        if (conducts(device, on))
            devices.push_back(d);
    }
    if (!reaches(netlist, devices, group.output, rail))
        throw Error(netlist.name + " " + group.id() + ": no conducting path from " + group.output + " to " + rail);

    Side side;
    for (auto d : devices) {
        const auto& device = netlist.devices[d];
        if (device.gate == group.input) {
            side.flavour = device.flavour;
            side.w = device.w_um;
            side.l = device.l_um;
            break;
        }
    }
    if (side.flavour.empty())
        throw Error(netlist.name + " " + group.id() + ": " + group.input + " gates no device to " + rail);
    side.strength = conductance(netlist, devices, group.output, rail) / (side.w / side.l);
    return side;
}

}

bool single_stage(const kit::CellNetlist& netlist, const cell::TimingGroup& group)
{
    const auto& last = netlist.stage_driving(group.output);
    if (std::find(last.inputs.begin(), last.inputs.end(), group.input) == last.inputs.end())
        return false;
    for (const auto& stage : netlist.stages) {
        if (&stage == &last || std::find(stage.inputs.begin(), stage.inputs.end(), group.input) == stage.inputs.end())
            continue;

        // a stage that the input gates and whose outputs lead to the last stage makes a second path
        std::set<std::string> reached(stage.outputs.begin(), stage.outputs.end());
        std::vector<std::string> open(stage.outputs.begin(), stage.outputs.end());
        while (!open.empty()) {
            const auto net = open.back();
            open.pop_back();
            if (std::find(last.inputs.begin(), last.inputs.end(), net) != last.inputs.end())
                return false;
            for (const auto& next : netlist.stages)
                if (&next != &last && std::find(next.inputs.begin(), next.inputs.end(), net) != next.inputs.end())
                    for (const auto& output : next.outputs)
                        if (reached.insert(output).second)
                            open.push_back(output);
        }
    }
    return true;
}

std::map<std::string, bool> net_levels(const kit::CellNetlist& netlist, const std::map<std::string, bool>& inputs)
{
    auto levels = inputs;
    bool progress = true;
    while (progress) {
        progress = false;
        for (const auto& stage : netlist.stages) {
            if (!std::all_of(stage.inputs.begin(), stage.inputs.end(),
                             [&](const std::string& net) { return levels.count(net) > 0; }))
                continue;
            std::vector<std::size_t> up, down;
            for (auto d : stage.devices)
                if (conducts(netlist.devices[d], levels))
                    (netlist.devices[d].is_pmos() ? up : down).push_back(d);
            for (const auto& net : stage.outputs) {
                if (levels.count(net))
                    continue;
                const bool high = reaches(netlist, up, net, "VPWR");
                const bool low = reaches(netlist, down, net, "VGND");
                if (high == low)
                    throw Error(netlist.name + ": net " + net + (high ? " is driven both ways" : " floats")
                                + " in switch-level evaluation");
                levels[net] = high;
                progress = true;
            }
        }
    }
    return levels;
}

StageDrive stage_drive(const kit::CellNetlist& netlist, const cell::TimingGroup& group, const cell::SideState& state)
{
    const auto& stage = netlist.stage_driving(group.output);
    const auto levels = net_levels(netlist, state.levels);
    return {side_of(netlist, stage, group, levels, false), side_of(netlist, stage, group, levels, true)};
}

double side_current(const Side& side, const Parameters& parameters, double gate_drive)
{
    return side.strength * parameters.saturation(gate_drive);
}

double switching_threshold(const Parameters& down, double down_strength, const Parameters& up, double up_strength,
                           double vdd)
{
    const auto excess = [&](double vin) {
        return std::log(down_strength * down.current(vin)) - std::log(up_strength * up.current(vdd - vin));
    };
    double low = 0;
    double high = vdd;
    if (!(excess(low) < 0) || !(excess(high) > 0))
        throw Error("the pull-down and pull-up currents do not cross between 0 and the supply");
    for (int k = 0; k < threshold_bisections; ++k) {
        const double middle = (low + high) / 2;
        (excess(middle) < 0 ? low : high) = middle;
    }
    return (low + high) / 2;
}

}
