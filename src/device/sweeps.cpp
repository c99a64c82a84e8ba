#include "device/sweeps.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>

#include "cell/characterise.h"
#include "cell/condition.h"
#include "common/error.h"
#include "spice/deck.h"

namespace orvts::device {

namespace {

constexpr double applied_tolerance = 1e-4;  // relative, as for a supply
constexpr double lab_width = 5;
constexpr std::array<double, 3> lab_nmos_lengths{0.15, 0.5, 2};
constexpr double lab_pmos_length = 0.5;
constexpr double reference_width = 7;
constexpr std::array<double, 2> reference_lengths{0.15, 8};
constexpr double check_width = 0.65;
constexpr double check_length = 0.15;

std::string number(double value)
{
    return cell::spice_number(value);
}

bool same(double a, double b)
{
    return std::abs(a - b) < 1e-9;
}

void add(std::vector<Device>& devices, Device device)
{
    for (auto& known : devices) {
        if (known.flavour != device.flavour || !same(known.w, device.w) || !same(known.l, device.l))
            continue;
        known.cell = known.cell || device.cell;
        known.lab = known.lab || device.lab;
        known.reference = known.reference || device.reference;
        known.check = known.check || device.check;
        if (device.cell_l > 0)
            known.cell_l = device.cell_l;
        return;
    }
    devices.push_back(device);
}

bool covered(const std::vector<kit::ModelBin>& bins, double w, double l)
{
    return std::any_of(bins.begin(), bins.end(), [&](const kit::ModelBin& bin) { return bin.covers(w, l); });
}

std::string device_lines(const Device& device, std::size_t k, const std::string& gate, double bias)
{
    return fmt::format("* {}: {}\nvd{} d{} 0 dc {}\nx{} d{} {} 0 0 sky130_fd_pr__{} w={} l={}\n", k, device.label(), k,
                       k, number(device.pmos() ? -bias : bias), k, k, gate, device.flavour, number(device.w),
                       number(device.l));
}

// each device's drain bias, printed as vds_<k> and held to the plan by the reader
std::string applied_lines(const std::vector<Device>& devices)
{
    std::string text;
    for (std::size_t k = 0; k < devices.size(); ++k)
        text += fmt::format("let m_vds = {}v(d{})[0]\necho \"vds_{} = $&m_vds\"\n", devices[k].pmos() ? "-" : "", k, k);
    return text;
}

void check_applied(const spice::Point& point, std::size_t count, double bias, const std::string& what)
{
    for (std::size_t k = 0; k < count; ++k) {
        const double applied = point.value("vds_" + std::to_string(k));
        if (std::abs(applied - bias) > applied_tolerance * bias)
            throw Error(fmt::format("{}: device {} has |VDS| = {:g} V, planned {:g} V", what, k, applied, bias));
    }
}

double sign_of(const Device& device)
{
    // an NMOS draws its current out of the drain source's positive node, the inverted PMOS into it
    return device.pmos() ? 1.0 : -1.0;
}

void complete(spice::Job& job, const kit::ModelSection& models, const std::string& template_name,
              const std::map<std::string, std::string>& values, const std::string& name, double temperature)
{
    job.name = name;
    job.deck = spice::render(spice::read_template(template_name), values, template_name);
    job.expect.temperature = temperature;
    for (const auto& [file, digest] : models.digests)
        job.inputs.push_back(file);
}

std::string condition_folder(const kit::ModelSection& models, double temperature)
{
    return fmt::format("devices/{}_{}{}c", models.section, temperature < 0 ? "n" : "", std::abs(temperature));
}

}

bool Device::pmos() const
{
    return flavour.compare(0, 5, "pfet_") == 0;
}

std::string Device::label() const
{
    return fmt::format("{} {:g}/{:g}", flavour, w, l);
}

Device cell_device(const std::string& flavour, double w, double l, const std::vector<kit::ModelBin>& bins)
{
    Device device{flavour, w, l, true};
    if (covered(bins, w, l))
        return device;
    double least = 0;
    for (const auto& bin : bins)
        if (bin.covers(w, bin.l_min) && (least == 0 || bin.l_min < least))
            least = bin.l_min;
    if (least == 0)
        throw Error(fmt::format("the kit has no model bin for {} at W {:g} um", flavour, w));
    device.l = std::round(least * 1000) / 1000;
    device.cell_l = l;
    return device;
}

std::vector<Device> plan_devices(const std::map<std::string, kit::CellNetlist>& netlists,
                                 const std::map<std::string, std::vector<kit::ModelBin>>& bins)
{
    // the cells' geometries by polarity
    std::set<std::pair<double, double>> nmos;
    std::set<std::pair<double, double>> pmos;
    for (const auto& [name, netlist] : netlists)
        for (const auto& device : netlist.devices)
            (device.is_pmos() ? pmos : nmos).insert({device.w_um, device.l_um});
    if (nmos.empty() || pmos.empty())
        throw Error("the cells' netlists hold no NMOS or no PMOS device");

    std::vector<Device> devices;
    for (const auto& flavour : flavours) {
        const auto found = bins.find(flavour);
        if (found == bins.end())
            throw Error("no model bins for " + flavour);
        const auto& flavour_bins = found->second;
        Device probe{flavour};
        for (const auto& [w, l] : probe.pmos() ? pmos : nmos)
            add(devices, cell_device(flavour, w, l, flavour_bins));
        if (flavour == "nfet_01v8") {
            Device check{flavour, check_width, check_length};
            check.check = true;
            add(devices, check);
        }
        if (probe.pmos()) {
            add(devices, {flavour, lab_width, lab_pmos_length, false, true});
        } else {
            for (double l : lab_nmos_lengths)
                add(devices, {flavour, lab_width, l, false, true});
        }
        if (flavour == "nfet_01v8" || flavour == "pfet_01v8")
            for (double l : reference_lengths)
                add(devices, {flavour, reference_width, l, false, false, true});
    }
    for (const auto& device : devices)
        if (!covered(bins.at(device.flavour), device.w, device.l))
            throw Error("the kit has no model bin for " + device.label());
    return devices;
}

std::vector<double> sweep_biases(const std::vector<double>& other_supplies)
{
    std::vector<double> biases{linear_bias};
    biases.insert(biases.end(), cell::grid_supplies.begin(), cell::grid_supplies.end());
    biases.push_back(lab_bias);
    for (double supply : other_supplies) {
        if (std::any_of(biases.begin(), biases.end(), [&](double bias) { return same(bias, supply); }))
            throw Error(fmt::format("the device decks already have a curve at |VDS| = {:g} V", supply));
        biases.push_back(supply);
    }
    return biases;
}

std::size_t bias_point(double bias, const std::vector<double>& other_supplies)
{
    const auto biases = sweep_biases(other_supplies);
    for (std::size_t k = 0; k < biases.size(); ++k)
        if (same(biases[k], bias))
            return k;
    throw Error(fmt::format("no device curve at |VDS| = {:g} V", bias));
}

spice::Job sweep_job(const kit::ModelSection& models, double temperature, const std::vector<Device>& devices,
                     const std::vector<double>& other_supplies)
{
    if (devices.empty())
        throw Error("a device deck needs devices");
    const auto biases = sweep_biases(other_supplies);
    std::string device_text;
    std::string currents;
    for (std::size_t k = 0; k < devices.size(); ++k) {
        device_text += device_lines(devices[k], k, devices[k].pmos() ? "gp" : "g", biases.front());
        currents += (k ? " " : "") + fmt::format("i(vd{})", k);
    }

    spice::Job job;
    const std::string point_template = spice::read_template("device_iv_point.sp");
    std::string points;
    const int rows = static_cast<int>(std::lround(sweep_stop / sweep_step)) + 1;
    for (std::size_t index = 0; index < biases.size(); ++index) {
        std::string alters;
        for (std::size_t k = 0; k < devices.size(); ++k)
            alters
                += fmt::format("alter vd{} dc = {}\n", k, number(devices[k].pmos() ? -biases[index] : biases[index]));
        spice::SweepPlan plan;
        plan.file = fmt::format("sweep_{}.txt", index);
        for (std::size_t k = 0; k < devices.size(); ++k)
            plan.columns.push_back(fmt::format("i(vd{})", k));
        plan.start = 0;
        plan.step = sweep_step;
        plan.rows = rows;
        points += spice::render(point_template,
                                {{"biases", alters},
                                 {"stop", number(sweep_stop)},
                                 {"step", number(sweep_step)},
                                 {"file", plan.file},
                                 {"currents", currents},
                                 {"index", std::to_string(index)},
                                 {"applied", applied_lines(devices)}},
                                "device_iv_point.sp");
        job.expect.points.push_back({});
        job.expect.sweeps.push_back(plan);
    }

    complete(job, models, "device_iv.sp",
             {{"process", models.section},
              {"temperature", number(temperature)},
              {"models", models.text()},
              {"devices", device_text},
              {"points", points}},
             condition_folder(models, temperature) + "/curves", temperature);
    return job;
}

std::vector<std::vector<Curve>> read_sweeps(const spice::Result& result, const std::vector<Device>& devices,
                                            const std::vector<double>& other_supplies)
{
    const auto biases = sweep_biases(other_supplies);
    if (result.points.size() != biases.size())
        throw Error(fmt::format("device curves: {} points, planned {}", result.points.size(), biases.size()));
    std::vector<std::vector<Curve>> curves(biases.size());
    for (std::size_t index = 0; index < biases.size(); ++index) {
        check_applied(result.points[index], devices.size(), biases[index], "device curves");
        const auto found = result.sweeps.find(fmt::format("sweep_{}.txt", index));
        if (found == result.sweeps.end())
            throw Error(fmt::format("device curves: no sweep for point {}", index));
        for (std::size_t k = 0; k < devices.size(); ++k) {
            Curve curve;
            curve.vgs = found->second.scale;
            for (double current : found->second.column(fmt::format("i(vd{})", k)))
                curve.id.push_back(sign_of(devices[k]) * current);
            curves[index].push_back(std::move(curve));
        }
    }
    return curves;
}

std::string method_name(Method method)
{
    return method == Method::alpha ? "alpha" : "square";
}

double playback_gate(const Playback& model, double vdd, int k)
{
    const double low = model.vth + model_margin;
    if (!(low < vdd))
        throw Error(
            fmt::format("playback: the model's range starts at {:.4f} V, above the supply of {:g} V", low, vdd));
    return low + (vdd - low) * k / (playback_gates - 1);
}

spice::Job playback_job(const kit::ModelSection& models, double vdd, double temperature,
                        const std::vector<Device>& devices, const std::vector<Playback>& playbacks)
{
    if (playbacks.empty())
        throw Error("a playback deck needs models");
    std::string device_text;
    std::string columns;
    spice::SweepPlan plan;
    plan.file = "playback.txt";
    plan.start = 0;
    plan.step = 1;
    plan.rows = playback_gates;
    std::vector<Device> applied;
    for (std::size_t j = 0; j < playbacks.size(); ++j) {
        const auto& model = playbacks[j];
        const auto& device = devices.at(model.device);
        const double low = playback_gate(model, vdd, 0);
        const double step = (vdd - low) / (playback_gates - 1);
        const std::string gate = fmt::format("g{}", j);
        const std::string sense = device.pmos() ? "-" : "";

        // the gate follows the sweep of vk, and the model reads the gate the transistor sees
        device_text += fmt::format("bg{} {} 0 v = {}({} + {}*v(k))\n", j, gate, sense, number(low), number(step));
        device_text += device_lines(device, j, gate, vdd);
        device_text += fmt::format("bm{} 0 m{} i = {}*pwr({}v({}) - {}, {})\nrm{} m{} 0 1\n", j, j, number(model.k),
                                   sense, gate, number(model.vth), number(model.alpha), j, j);
        columns += (j ? " " : "") + fmt::format("i(vd{}) v(m{})", j, j);
        plan.columns.push_back(fmt::format("i(vd{})", j));
        plan.columns.push_back(fmt::format("v(m{})", j));
        applied.push_back(device);
    }

    spice::Job job;
    job.expect.points.push_back({});
    job.expect.sweeps.push_back(plan);
    complete(job, models, "device_playback.sp",
             {{"process", models.section},
              {"vdd", number(vdd)},
              {"temperature", number(temperature)},
              {"models", models.text()},
              {"devices", device_text},
              {"last", std::to_string(playback_gates - 1)},
              {"file", plan.file},
              {"columns", columns},
              {"applied", applied_lines(applied)}},
             cell::Condition::name_of(models.section, vdd, temperature) + "/playback", temperature);
    return job;
}

std::vector<PlaybackError> read_playback(const spice::Result& result, const std::vector<Device>& devices,
                                         const std::vector<Playback>& playbacks, double vdd)
{
    if (result.points.size() != 1)
        throw Error("playback: the deck has one point");
    check_applied(result.points.front(), playbacks.size(), vdd, "playback");
    const auto found = result.sweeps.find("playback.txt");
    if (found == result.sweeps.end())
        throw Error("playback: no sweep");
    std::vector<PlaybackError> worst;
    for (std::size_t j = 0; j < playbacks.size(); ++j) {
        const auto& transistor = found->second.column(fmt::format("i(vd{})", j));
        const auto& model = found->second.column(fmt::format("v(m{})", j));
        const double sign = sign_of(devices.at(playbacks[j].device));
        PlaybackError error;
        for (int k = 0; k < playback_gates; ++k) {
            const double current = sign * transistor[k];
            if (!(current > 0))
                throw Error(fmt::format("playback: transistor {} carries no current at point {}", j, k));
            const double relative = model[k] / current - 1;
            if (k == 0 || std::abs(relative) > std::abs(error.error))
                error = {playback_gate(playbacks[j], vdd, k), current, model[k], relative};
            if (k == playback_gates - 1)
                error.at_supply = relative;
        }
        worst.push_back(error);
    }
    return worst;
}

}
