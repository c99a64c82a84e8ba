#include "study/devices.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <iostream>
#include <optional>
#include <set>

#include "cell/condition.h"
#include "common/error.h"
#include "common/text.h"
#include "study/device_plan.h"
#include "study/steps.h"

namespace orvts::study {

namespace fs = std::filesystem;
using device::Curve;
using device::Device;

namespace {

constexpr double bias_current = 50e-6;  // A, the Lab 1 bias
constexpr std::size_t linear_point = 0;
constexpr double cold = -40;
constexpr double hot = 125;
constexpr double anchor_temperature = 27;

std::size_t process_index(const std::string& process)
{
    for (std::size_t p = 0; p < cell::grid_processes.size(); ++p)
        if (cell::grid_processes[p] == process)
            return p;
    throw Error("no process corner " + process + " in the study grid");
}

// the places in the device data of the grid corners and temperatures and of the Lab 1 curve
struct GridPlaces {
    std::size_t tt, ss, ff, cold, hot, anchor, lab_point;
};

GridPlaces grid_places(const DeviceData& data)
{
    return {process_index("tt"),
            process_index("ss"),
            process_index("ff"),
            data.temperature_index(cold),
            data.temperature_index(hot),
            data.temperature_index(anchor_temperature),
            device::bias_point(device::lab_bias)};
}

std::size_t find_device(const std::vector<Device>& devices, const std::string& flavour, double w, double l)
{
    for (std::size_t d = 0; d < devices.size(); ++d)
        if (devices[d].flavour == flavour && std::abs(devices[d].w - w) < 1e-9 && std::abs(devices[d].l - l) < 1e-9)
            return d;
    throw Error(fmt::format("no device {} {:g}/{:g} in the device decks", flavour, w, l));
}

std::string where(const Device& device, const std::string& process, double temperature)
{
    return fmt::format("{} at {} {:g} C", device.label(), process, temperature);
}

DeviceFits fit_device(const DeviceData& data, const std::vector<std::vector<Curve>>& curves, std::size_t d,
                      const std::string& process, double temperature)
{
    const auto& device = data.devices[d];
    const auto place = where(device, process, temperature);
    try {
        DeviceFits fits;
        fits.threshold = device::max_gm_threshold(curves[linear_point][d]);
        const double vth = fits.threshold.vth;
        for (double vdd : data.supplies) {
            const auto& curve = curves[device::bias_point(vdd, data.other_supplies())][d];
            fits.supplies.push_back(fit_supply(curve, vth, vdd));
        }
        if (device.lab) {
            const auto& curve = curves[device::bias_point(device::lab_bias)][d];
            fits.lab_slope = device::subthreshold_slope(curve, vth);
            fits.lab_square = device::fit_square_law(curve, vth);
        }
        return fits;
    } catch (const Error& error) {
        throw Error(place + ": " + error.what());
    }
}

DeviceModel temperature_model(const DeviceData& data, const std::vector<std::vector<DeviceFits>>& fits, std::size_t d,
                              const std::string& process)
{
    const auto& device = data.devices[d];
    const auto samples = [&](auto value) {
        std::vector<device::TemperatureSample> list;
        for (std::size_t t = 0; t < cell::grid_temperatures.size(); ++t)
            list.push_back({cell::grid_temperatures[t], value(fits[t][d])});
        return list;
    };
    const auto what = device.label() + " at " + process;
    DeviceModel model;
    model.vth = device::fit_linear_in_temperature(samples([](const DeviceFits& f) { return f.threshold.vth; }),
                                                  what + ": Vth");
    model.supplies.resize(fits.front()[d].supplies.size());
    for (std::size_t v = 0; v < model.supplies.size(); ++v) {
        auto& supply = model.supplies[v];
        for (std::size_t t = 0; t < cell::grid_temperatures.size() && supply.alpha_missing.empty(); ++t)
            if (!fits[t][d].supplies[v].alpha)
                supply.alpha_missing = missing_reason(device, process, data.supplies[v], cell::grid_temperatures[t],
                                                      fits[t][d].supplies[v].alpha_missing);
        if (supply.alpha_missing.empty())
            supply.alpha = AlphaModel{
                device::fit_power_of_temperature(samples([&](const DeviceFits& f) { return f.supplies[v].alpha->k; }),
                                                 what + ": alpha-power K"),
                device::fit_linear_in_temperature(
                    samples([&](const DeviceFits& f) { return f.supplies[v].alpha->alpha; }), what + ": alpha")};
        supply.square_k = device::fit_power_of_temperature(
            samples([&](const DeviceFits& f) { return f.supplies[v].square.k; }), what + ": square-law K");
        supply.square_vth = device::fit_linear_in_temperature(
            samples([&](const DeviceFits& f) { return f.supplies[v].square.vth; }), what + ": square-law Vth");
    }
    return model;
}

// none where the model is missing
std::optional<device::Playback> playback_model(const DeviceModel& model, std::size_t d, device::Method method,
                                               std::size_t v, double temperature)
{
    const auto& supply = model.supplies[v];
    if (method == device::Method::square)
        return device::Playback{d, method, supply.square_vth.at(temperature), supply.square_k.at(temperature), 2};
    if (!supply.alpha)
        return std::nullopt;
    return device::Playback{d, method, model.vth.at(temperature), supply.alpha->k.at(temperature),
                            supply.alpha->alpha.at(temperature)};
}

std::string percent(double ratio)
{
    return fmt::format("{:+.1f}%", 100 * ratio);
}

std::string micro(double amperes)
{
    return fmt::format("{:.1f}", amperes * 1e6);
}

bool at_range_start(const PlaybackResult& row)
{
    return row.error && std::abs(row.error->gate - row.low) < 1e-9;
}

std::string playback_csv(const DeviceData& data)
{
    const auto& devices = data.devices;
    const auto& rows = data.playback;
    std::string playback_csv
        = "condition,flavour,w_um,l_um,method,range_from,worst_gate,transistor,model,error,error_at_supply,missing\n";
    for (const auto& row : rows) {
        const auto& device = devices[row.device];
        if (row.error)
            playback_csv += fmt::format("{},{},{:g},{:g},{},{:.4f},{:.4f},{:.6g},{:.6g},{:.5f},{:.5f},\n",
                                        row.condition, device.flavour, device.w, device.l,
                                        device::method_name(row.method), row.low, row.error->gate,
                                        row.error->transistor, row.error->model, row.error->error,
                                        row.error->at_supply);
        else
            playback_csv += fmt::format("{},{},{:g},{:g},{},{:.4f},,,,,,{}\n", row.condition, device.flavour, device.w,
                                        device.l, device::method_name(row.method), row.low, row.missing);
    }
    return playback_csv;
}

// the table of checks; a failed check clears data.holds, and the ZTC line is also kept apart for the console
std::string checks_section(DeviceData& data, const std::vector<CornerFigures>& corners, std::string& ztc_line)
{
    const auto& devices = data.devices;
    const auto& rows = data.playback;
    const auto grid = grid_places(data);
    const std::size_t tt = grid.tt, t_cold = grid.cold, t_hot = grid.hot, lab_point = grid.lab_point;

    std::string report = "## Checks\n\n| check | figure | limit | result |\n|---|---|---|---|\n";
    {
        const auto d = find_device(devices, "nfet_01v8", 0.65, 0.15);
        const double vth_cold = data.fits[tt][t_cold][d].threshold.vth;
        const double vth_hot = data.fits[tt][t_hot][d].threshold.vth;
        const bool ok = vth_spread_holds(vth_cold, vth_hot);
        data.holds = data.holds && ok;
        report += fmt::format("| nfet_01v8 0.65/0.15 Vth at tt, -40 C against 125 C | {:.4f} V and {:.4f} V, {:.1f} mV "
                              "apart | more than {:g} mV | {} |\n",
                              vth_cold, vth_hot, 1000 * std::abs(vth_cold - vth_hot), 1000 * least_vth_spread,
                              ok ? "holds" : "FAILS");
    }
    for (const auto& flavour : device::flavours) {
        std::vector<Labelled> tempcos;
        for (std::size_t p = 0; p < cell::grid_processes.size(); ++p)
            for (std::size_t d = 0; d < devices.size(); ++d)
                if (devices[d].flavour == flavour)
                    tempcos.push_back(
                        {devices[d].label() + " at " + cell::grid_processes[p], data.models[p][d].vth.per_kelvin});
        const auto worst = greatest(tempcos);
        const bool ok = worst.value < 0;
        data.holds = data.holds && ok;
        report += fmt::format("| greatest tempco of {} \\|Vth\\| | {:+.3f} mV/K, {} | negative | {} |\n", flavour,
                              1000 * worst.value, worst.label, ok ? "holds" : "FAILS");
    }
    for (const auto& check : {corner_sense_check(corners), alpha_supply_check(rows, devices)}) {
        data.holds = data.holds && check.holds;
        report += check.row;
    }
    {
        const auto d = find_device(devices, "nfet_01v8", 5, 0.5);
        const auto crossing
            = device::temperature_crossing(data.curves[tt][t_cold][lab_point][d], data.curves[tt][t_hot][lab_point][d]);
        if (crossing.found) {
            const double per_um = crossing.current * 1e6 / devices[d].w;
            const bool met = meets_ztc_mark(crossing.gate, per_um);
            report += fmt::format("| ZTC of nfet_01v8 5/0.5 at tt, \\|VDS\\| = 0.9 V | {:.4f} V, {:.2f} uA/um | "
                                  "within {:g} mV and {:g} uA/um of {:g} V and {:g} uA/um | {} |\n",
                                  crossing.gate, per_um, 1000 * ztc_gate_tolerance, ztc_current_tolerance,
                                  ztc_mark_gate, ztc_mark_current, met ? "pass mark met" : "compared only, outside");
            ztc_line = fmt::format("devices: ZTC of nfet_01v8 5/0.5 at tt and |VDS| = 0.9 V at {:.4f} V and {:.2f} "
                                   "uA/um, {}\n",
                                   crossing.gate, per_um, met ? "the Lab 1 pass mark met" : "outside the Lab 1 pass mark");
        } else {
            report += fmt::format("| ZTC of nfet_01v8 5/0.5 at tt, \\|VDS\\| = 0.9 V | no crossing from 0 to {:g} V, "
                                  "ratio {:.3f} | within {:g} mV and {:g} uA/um of {:g} V and {:g} uA/um | compared "
                                  "only, no crossing |\n",
                                  device::sweep_stop, crossing.ratio, 1000 * ztc_gate_tolerance, ztc_current_tolerance,
                                  ztc_mark_gate, ztc_mark_current);
            ztc_line = fmt::format("devices: ZTC of nfet_01v8 5/0.5 at tt and |VDS| = 0.9 V, no crossing from 0 to "
                                   "{:g} V\n",
                                   device::sweep_stop);
        }
    }
    return report;
}

std::string parameters_section(const Config& config, const DeviceData& data)
{
    const auto& devices = data.devices;

    std::string report
        = "\n## Parameters of the cells' devices\n\n"
          "Vth is the 50 mV extraction at the condition, kT its "
          "temperature coefficient, m the exponent of the alpha-power K in absolute temperature, and alpha the "
          "fit at the condition's supply. The temperature model is fitted per corner over -40, 27 and 125 C.\n\n"
          "| device | condition | Vth (V) | kT (mV/K) | m | alpha | alpha-power K (uA/V^alpha) | fit residual |\n"
          "|---|---|---|---|---|---|---|---|\n";
    for (std::size_t d = 0; d < devices.size(); ++d) {
        if (!devices[d].cell)
            continue;
        for (const auto& name : config.conditions) {
            const auto condition = cell::Condition::parse(name);
            const auto p = process_index(condition.process);
            const auto t = data.temperature_index(condition.temperature);
            const auto v = data.supply_index(condition.vdd);
            const auto& fit = data.fits[p][t][d];
            const auto& model = data.models[p][d];
            const auto& alpha_fit = fit.supplies[v].alpha;
            const auto& alpha_model = model.supplies[v].alpha;
            report += fmt::format(
                "| {}{} | {} | {:.4f} | {:+.3f} | {} | {} | {} | {} |\n", devices[d].label(),
                devices[d].cell_l > 0 ? fmt::format(" (cells: L {:g})", devices[d].cell_l) : "", name,
                fit.threshold.vth, 1000 * model.vth.per_kelvin,
                alpha_model ? fmt::format("{:.3f}", alpha_model->k.m) : "missing",
                alpha_fit ? fmt::format("{:.3f}", alpha_fit->alpha) : "missing",
                alpha_fit ? fmt::format("{:.1f}", 1e6 * alpha_fit->k) : "missing",
                alpha_fit ? fmt::format("{:.2f}%", 100 * alpha_fit->residual) : "missing");
        }
    }
    return report;
}

std::string corners_section(const std::vector<CornerFigures>& corners)
{
    std::string report
        = "\n## ZTC and corner ratios\n\n"
          "The ZTC is where the -40 C and 125 C curves cross at |VDS| = 0.9 V, "
          "given as gate voltage and ID/W, or the hot over cold current at 1.95 V where they do not cross. The "
          "corner ratio is the current at ss or ff, 27 C and |VDS| = 0.9 V, at the gate voltage that gives 50 uA "
          "at tt, over 50 uA; dVth is the shift of the 50 mV extraction.\n\n"
          + corner_table_head();
    for (const auto& figures : corners)
        report += corner_row(figures);
    return report;
}

std::string lab_section(const DeviceData& data)
{
    const auto& devices = data.devices;
    const auto grid = grid_places(data);
    const std::size_t tt = grid.tt, ss = grid.ss, ff = grid.ff, t_cold = grid.cold, t_hot = grid.hot,
                      t_anchor = grid.anchor, lab_point = grid.lab_point;

    std::string report;
    const auto nmos = find_device(devices, "nfet_01v8", 5, 0.5);
    const auto pmos = find_device(devices, "pfet_01v8", 5, 0.5);
    const auto& lab_fits = data.fits[tt][t_anchor];
    const auto lab_curve = [&](std::size_t d) -> const Curve& { return data.curves[tt][t_anchor][lab_point][d]; };
    const auto bias_of = [&](std::size_t d) {
        const auto& fit = lab_fits[d].lab_square;
        return device::square_law_bias(bias_current, device::mobility_capacitance(fit, devices[d].w, devices[d].l),
                                       devices[d].w, devices[d].l, fit.vth);
    };
    report += "\n## Against Lab 1: Device Characterization, Table 18.2 (SKY130 column)\n\nThe document's figures are "
              "for W = 5 um at tt and 27 C, with saturation values at |VDS| = 0.9 V. The run's figures are at the same "
              "bias from this run's tt decks. They are compared and not gated, but for the ZTC pass mark above.\n\n"
              "| quantity | device | document | this run |\n|---|---|---|---|\n";
    for (double l : {0.15, 0.5, 2.0}) {
        static const std::map<double, std::string> document{{0.15, "0.724 V"}, {0.5, "0.638 V"}, {2.0, "0.576 V"}};
        report += fmt::format("| Vth by extrapolation | nfet_01v8 5/{:g} | {} | {:.3f} V |\n", l, document.at(l),
                              lab_fits[find_device(devices, "nfet_01v8", 5, l)].threshold.vth);
    }
    report += fmt::format("| \\|Vth\\| by extrapolation | pfet_01v8 5/0.5 | 0.979 V | {:.3f} V |\n",
                          lab_fits[pmos].threshold.vth);
    std::vector<double> threshold_offsets{lab_fits[find_device(devices, "nfet_01v8", 5, 0.15)].threshold.vth - 0.724,
                                          lab_fits[nmos].threshold.vth - 0.638,
                                          lab_fits[find_device(devices, "nfet_01v8", 5, 2)].threshold.vth - 0.576,
                                          lab_fits[pmos].threshold.vth - 0.979};
    for (auto [d, document] : {std::pair{nmos, "215 uA/V^2, 0.595 V"}, std::pair{pmos, "60 uA/V^2, 0.941 V"}}) {
        const auto& fit = lab_fits[d].lab_square;
        report += fmt::format("| square-law fit uCox, Vth | {} | {} | {:.0f} uA/V^2, {:.3f} V |\n", devices[d].label(),
                              document, 1e6 * device::mobility_capacitance(fit, devices[d].w, devices[d].l), fit.vth);
    }
    for (auto [d, document] : {std::pair{nmos, "0.810 / 0.811 V"}, std::pair{pmos, "1.347 / 1.347 V"}})
        report += fmt::format("| \\|VGS\\| for 50 uA, square law / simulated | {} | {} | {:.3f} / {:.3f} V |\n",
                              devices[d].label(), document, bias_of(d).gate, lab_curve(d).gate_for(bias_current));
    report += fmt::format(
        "| gm at 50 uA, 2 ID / VOV / DC derivative | {} | 473.2 uS (DC derivative) | {:.1f} / {:.1f} uS |\n",
        devices[nmos].label(), 1e6 * bias_of(nmos).gm,
        1e6 * lab_curve(nmos).gm_at(lab_curve(nmos).gate_for(bias_current)));
    report
        += fmt::format("| subthreshold slope, NMOS / PMOS | 5/0.5 | 86 / 79 mV/decade | {:.1f} / {:.1f} mV/decade |\n",
                       lab_fits[nmos].lab_slope, lab_fits[pmos].lab_slope);
    {
        const auto crossing = device::temperature_crossing(data.curves[tt][t_cold][lab_point][nmos],
                                                           data.curves[tt][t_hot][lab_point][nmos]);
        report += fmt::format("| ZTC point | {} | 0.934 V, 24.7 uA/um | {} |\n", devices[nmos].label(),
                              crossing.found ? fmt::format("{:.3f} V, {:.2f} uA/um", crossing.gate,
                                                           crossing.current * 1e6 / devices[nmos].w)
                                             : std::string("no crossing"));
        const double gate = lab_curve(nmos).gate_for(bias_current);
        report += fmt::format("| change of the 50 uA bias at fixed VGS, 125 C / -40 C | {} | +20% / -22% | {} / {} |\n",
                              devices[nmos].label(),
                              percent(data.curves[tt][t_hot][lab_point][nmos].current_at(gate) / bias_current - 1),
                              percent(data.curves[tt][t_cold][lab_point][nmos].current_at(gate) / bias_current - 1));
        report += fmt::format(
            "| NMOS current ss / ff relative to tt (dVth) | {} | 0.74x / 1.32x (+21 / -22 mV) | "
            "{:.2f}x / {:.2f}x ({:+.0f} / {:+.0f} mV) |\n",
            devices[nmos].label(),
            device::corner_ratio(lab_curve(nmos), data.curves[ss][t_anchor][lab_point][nmos], bias_current),
            device::corner_ratio(lab_curve(nmos), data.curves[ff][t_anchor][lab_point][nmos], bias_current),
            1000 * (data.fits[ss][t_anchor][nmos].threshold.vth - lab_fits[nmos].threshold.vth),
            1000 * (data.fits[ff][t_anchor][nmos].threshold.vth - lab_fits[nmos].threshold.vth));
    }
    {
        const auto worked = bias_of(pmos);
        const auto ucox = device::mobility_capacitance(lab_fits[pmos].lab_square, 5, 0.5);
        report += fmt::format(
            "\nThe worked example for the 5/0.5 PMOS at 50 uA, with this run's uCox = {:.1f} uA/V^2 and "
            "\\|Vth\\| = {:.4f} V: VOV = sqrt(2 ID / (uCox W/L)) = {:.4f} V, \\|VGS\\| = \\|Vth\\| + VOV = "
            "{:.4f} V against {:.4f} V simulated, and gm = 2 ID / VOV = {:.1f} uS against {:.1f} uS "
            "from the curve.\n",
            1e6 * ucox, lab_fits[pmos].lab_square.vth, worked.overdrive, worked.gate,
            lab_curve(pmos).gate_for(bias_current), 1e6 * worked.gm,
            1e6 * lab_curve(pmos).gm_at(lab_curve(pmos).gate_for(bias_current)));
    }
    {
        const auto [low, high] = std::minmax_element(threshold_offsets.begin(), threshold_offsets.end());
        report
            += fmt::format("\nThe extrapolated thresholds of this run lie {:+.0f} to {:+.0f} mV from the document's. "
                           "The construction here ends where the tangent meets zero current and carries no VDS/2 "
                           "term, which would be {:g} mV at this bias.\n",
                           1000 * *low, 1000 * *high, 1000 * device::linear_bias / 2);
    }
    report += "\nNot run, so not compared: the body effect, gds, Cgg, fT and the sf corner.\n";
    return report;
}

std::string reference_section(const DeviceData& data)
{
    const auto& devices = data.devices;
    const auto grid = grid_places(data);
    const std::size_t tt = grid.tt, ss = grid.ss, ff = grid.ff, t_anchor = grid.anchor;

    std::string report;
    const auto curve_at = [&](std::size_t p, std::size_t d, double bias) -> const Curve& {
        return data.curves[p][t_anchor][device::bias_point(bias)][d];
    };
    const auto vth_of = [&](std::size_t p, std::size_t d) { return data.fits[p][t_anchor][d].threshold.vth; };
    const auto range = [](const std::vector<double>& values, const std::string& format) {
        const auto [low, high] = std::minmax_element(values.begin(), values.end());
        return fmt::format(fmt::runtime(format), *low) + " to " + fmt::format(fmt::runtime(format), *high);
    };
    const auto flavour_devices = [&](const std::string& flavour) {
        std::vector<std::size_t> list;
        for (std::size_t d = 0; d < devices.size(); ++d)
            if (devices[d].flavour == flavour)
                list.push_back(d);
        return list;
    };
    const auto over_flavour = [&](const std::string& flavour, auto figure) {
        std::vector<double> values;
        for (auto d : flavour_devices(flavour))
            values.push_back(figure(d));
        return values;
    };
    const std::size_t v180 = data.supply_index(1.80);
    const auto off_current = [&](std::size_t d) { return curve_at(tt, d, 1.80).id.front() / devices[d].w; };
    const auto on_current = [&](std::size_t d) { return curve_at(tt, d, 1.80).current_at(1.80); };
    report
        += "\n## Against SkyWater SKY130 MOSFET Device Reference, Key Electrical Parameters\n\nThe document's "
           "tables are at 25 C and, for Vth, at |VDS| = 0.05 V. The run's figures are at 27 C. Where the document "
           "gives a range without a geometry, the run gives the range over its devices of that flavour. Subthreshold "
           "slopes and off currents are taken on the 1.80 V curve at tt.\n\n"
           "| quantity | device | document | this run |\n|---|---|---|---|\n";
    for (const auto& [flavour, l, document] :
         std::vector<std::tuple<std::string, double, std::string>>{{"nfet_01v8", 8, "0.557 / 0.541 / 0.520 V"},
                                                                   {"nfet_01v8", 0.15, "0.739 / 0.700 / 0.661 V"},
                                                                   {"pfet_01v8", 0.15, "0.858 / 0.781 / 0.705 V"}}) {
        const auto d = find_device(devices, flavour, 7, l);
        report += fmt::format("| \\|Vth\\| ss / tt / ff | {} | {} | {:.3f} / {:.3f} / {:.3f} V |\n", devices[d].label(),
                              document, vth_of(ss, d), vth_of(tt, d), vth_of(ff, d));
    }
    report += fmt::format("| \\|Vth\\| tt | pfet_01v8 7/8 | 1.050 V | {:.3f} V |\n",
                          vth_of(tt, find_device(devices, "pfet_01v8", 7, 8)));
    for (const auto& [flavour, document] :
         std::vector<std::pair<std::string, std::string>>{{"nfet_01v8_lvt", "0.43 to 0.55 V (L 0.15 to 3 um)"},
                                                          {"pfet_01v8_lvt", "0.17 to 0.33 V"},
                                                          {"pfet_01v8_hvt", "0.98 to 1.05 V"}}) {
        report += fmt::format("| \\|Vth\\| tt, over the run's geometries | {} | {} | {} V |\n", flavour, document,
                              range(over_flavour(flavour, [&](std::size_t d) { return vth_of(tt, d); }), "{:.3f}"));
    }
    for (const auto& [flavour, document] :
         std::vector<std::pair<std::string, std::string>>{{"nfet_01v8", "80 to 90 mV/decade"},
                                                          {"nfet_01v8_lvt", "75 to 85 mV/decade"},
                                                          {"pfet_01v8", "80 to 95 mV/decade"}}) {
        const auto slopes
            = over_flavour(flavour, [&](std::size_t d) { return data.fits[tt][t_anchor][d].supplies[v180].slope; });
        report += fmt::format("| subthreshold slope, over the run's geometries | {} | {} | {} mV/decade |\n", flavour,
                              document, range(slopes, "{:.1f}"));
    }
    report += fmt::format(
        "| off current at VDS = 1.8 V | nfet_01v8 | below 1 pA/um | {} pA/um |\n",
        range(over_flavour("nfet_01v8", [&](std::size_t d) { return 1e12 * off_current(d); }), "{:.3g}"));
    const auto compare = [&](const std::string& quantity, const std::string& flavour, const std::string& base,
                             const std::string& document, auto figure, const std::string& format) {
        std::vector<double> values;
        std::string where;
        for (auto d : flavour_devices(flavour))
            for (auto b : flavour_devices(base))
                if (std::abs(devices[b].w - devices[d].w) < 1e-9 && std::abs(devices[b].l - devices[d].l) < 1e-9) {
                    values.push_back(figure(d, b));
                    where += (where.empty() ? "" : ", ") + fmt::format("{:g}/{:g}", devices[d].w, devices[d].l);
                }
        if (values.empty())
            throw Error("device reference: no geometry common to " + flavour + " and " + base);
        report += fmt::format("| {} | {} against {} at {} | {} | {} |\n", quantity, flavour, base, where, document,
                              range(values, format));
    };
    compare(
        "off current over the standard device's", "nfet_01v8_lvt", "nfet_01v8", "2 to 5x",
        [&](std::size_t d, std::size_t b) { return off_current(d) / off_current(b); }, "{:.3g}x");
    compare(
        "\\|Vth\\| less the standard device's", "pfet_01v8_lvt", "pfet_01v8", "-80 to -200 mV",
        [&](std::size_t d, std::size_t b) { return 1000 * (vth_of(tt, d) - vth_of(tt, b)); }, "{:+.0f} mV");
    compare(
        "\\|Vth\\| less the standard device's", "pfet_01v8_hvt", "pfet_01v8", "+130 to +150 mV",
        [&](std::size_t d, std::size_t b) { return 1000 * (vth_of(tt, d) - vth_of(tt, b)); }, "{:+.0f} mV");
    compare(
        "standard device's off current over this one's", "pfet_01v8_hvt", "pfet_01v8", "10 to 50x",
        [&](std::size_t d, std::size_t b) { return off_current(b) / off_current(d); }, "{:.3g}x");
    compare(
        "saturation current at \\|VGS\\| = \\|VDS\\| = 1.8 V below the standard device's", "pfet_01v8_hvt", "pfet_01v8",
        "10 to 15%", [&](std::size_t d, std::size_t b) { return 100 * (1 - on_current(d) / on_current(b)); },
        "{:.1f}%");
    for (const auto& device : devices)
        if (device.cell_l > 0)
            report += fmt::format("\nThe kit has no {} model bin at L {:g} um, so the cells' width {:g} um runs at "
                                  "L {:g} um, the least length of its bins.\n",
                                  device.flavour, device.cell_l, device.w, device.l);
    return report;
}

std::string playback_section(const DeviceData& data)
{
    const auto& devices = data.devices;
    const auto& rows = data.playback;

    std::string report
        = "\n## Model playback\n\n"
          "Each model, through its temperature model at the condition, is played back in "
          "ngspice as a B source at ten gate voltages from Vth + 0.1 V to the supply, beside its transistor at the "
          "same bias. Each entry is the worst current error over the flavour's geometries, model over transistor "
          "less one; `playback.csv` names the geometry and gate voltage.\n\n| condition";
    for (const auto& flavour : device::flavours)
        report += " | " + flavour + " alpha | " + flavour + " square";
    report += " |\n|---";
    for (std::size_t k = 0; k < 2 * device::flavours.size(); ++k)
        report += "|---";
    report += "|\n";
    std::size_t skipped = 0;
    std::size_t missing = 0;
    for (const auto& row : rows) {
        skipped += row.error || !row.missing.empty() ? 0 : 1;
        missing += row.missing.empty() ? 0 : 1;
    }
    for (std::size_t begin = 0; begin < rows.size(); begin += 2 * devices.size()) {
        const std::vector<PlaybackResult> condition(rows.begin() + begin, rows.begin() + begin + 2 * devices.size());
        std::string line = "| " + condition.front().condition;
        for (const auto& flavour : device::flavours)
            for (auto method : {device::Method::alpha, device::Method::square}) {
                const auto of_flavour = [&](const PlaybackResult& row) {
                    return devices[row.device].flavour == flavour && row.method == method;
                };
                const auto worst = worst_playback(condition, of_flavour);
                const bool missing = std::any_of(condition.begin(), condition.end(), [&](const PlaybackResult& row) {
                    return of_flavour(row) && !row.missing.empty();
                });
                line += worst     ? " | " + percent(worst->error->error)
                        : missing ? std::string(" | missing")
                                  : std::string(" | none in range");
            }
        report += line + " |\n";
    }
    const auto every = [](const PlaybackResult&) { return true; };
    if (const auto overall = worst_playback(rows, every))
        report += fmt::format("\nThe largest error is {} for the {} model of {} at {}, at {:.3f} V. {} models start "
                              "their range above the supply and were not played back.\n",
                              percent(overall->error->error), device::method_name(overall->method),
                              devices[overall->device].label(), overall->condition, overall->error->gate, skipped);
    else
        report += "\nNo model was played back.\n";
    if (missing > 0)
        report += fmt::format("{} models are missing, as the section on missing fits gives, and were not played "
                              "back.\n",
                              missing);
    for (auto method : {device::Method::alpha, device::Method::square}) {
        const auto of_method = [&](const PlaybackResult& row) { return row.method == method; };
        std::size_t played = 0;
        std::size_t at_start = 0;
        for (const auto& row : rows)
            if (row.method == method && row.error) {
                ++played;
                at_start += at_range_start(row) ? 1 : 0;
            }
        report
            += fmt::format("{} of the {} {} playbacks have their worst error at Vth + 0.1 V, the start of the "
                           "range{}.",
                           at_start, played, device::method_name(method),
                           method == device::Method::alpha ? ", below the fit window that starts at Vth + 0.2 V" : "");
        if (const auto worst = worst_playback(rows, of_method, true))
            report += fmt::format(" At the supply itself its worst error is {}, for {} at {}.",
                                  percent(worst->error->at_supply), devices[worst->device].label(), worst->condition);
        report += "\n";
    }
    return report;
}

std::string missing_section(const DeviceData& data)
{
    const auto missing = missing_fits(data);
    std::size_t models = 0;
    for (const auto& corner : data.models)
        for (const auto& model : corner)
            for (const auto& supply : model.supplies)
                models += supply.alpha ? 0 : 1;

    std::string report = fmt::format(
        "\n## Missing fits\n\nThe alpha-power fit is not made where its window, from Vth + {:g} V to the supply, holds "
        "fewer than {} points. The alpha-power temperature model of a device, corner and supply is missing where the "
        "fit at any of the grid temperatures is, and a prediction that needs it lies outside the model's range.\n\n",
        device::alpha_window_start, device::least_fit_points);
    if (missing.empty())
        return report + "none\n";
    report += fmt::format("{} fits are missing, and with them {} temperature models of a device, corner and "
                          "supply.\n\n| device | condition | supply | fit | reason |\n|---|---|---|---|---|\n",
                          missing.size(), models);
    for (const auto& fit : missing)
        report += fmt::format("| {} | {} | {:.2f} V | {} | {} |\n", data.devices[fit.device].label(), fit.condition,
                              fit.vdd, fit.fit, fit.message);
    return report;
}

// the report's text, with the ZTC line apart for the console; a failed check clears data.holds
std::string device_report(const Config& config, const Options& options, DeviceData& data, std::string& ztc_line)
{
    std::vector<CornerFigures> corners;
    for (std::size_t d = 0; d < data.devices.size(); ++d)
        corners.push_back(corner_figures(data, d));

    std::string report = "# Device extraction, " + config.name + "\n\n";
    report += "Made by `orvts` from `" + config.file.string() + "`"
              + (options.label.empty() ? std::string(".") : " in the " + options.label + ".") + " "
              + fmt::format("{} devices at {} corners and {} temperatures, curves at |VDS| = 50 mV, at each grid "
                            "supply and at 0.9 V, gate swept from 0 to {:g} V in {:g} mV steps.\n\n",
                            data.devices.size(), cell::grid_processes.size(), cell::grid_temperatures.size(),
                            device::sweep_stop, device::sweep_step * 1000);
    const auto list = [](auto begin, auto end, const char* format) {
        std::string text;
        for (auto value = begin; value != end; ++value)
            text += (text.empty() ? "" : ", ") + fmt::format(fmt::runtime(format), *value);
        return text;
    };
    const auto others = data.other_supplies();
    const auto hotter = data.temperatures.begin() + cell::grid_temperatures.size();
    if (!others.empty())
        report += "The study's conditions off the grid add curves at |VDS| = "
                  + list(others.begin(), others.end(), "{:.2f} V") + " to every deck. ";
    if (hotter != data.temperatures.end())
        report += "They add decks at " + list(hotter, data.temperatures.end(), "{:g} C")
                  + " at every corner, which the temperature model does not read. ";
    if (!others.empty() || hotter != data.temperatures.end())
        report += "The checks and the playback cover the grid only.\n\n";

    report += checks_section(data, corners, ztc_line);
    report += parameters_section(config, data);
    report += corners_section(corners);
    report += lab_section(data);
    report += reference_section(data);
    report += playback_section(data);
    report += missing_section(data);
    return report;
}

}

SupplyFits fit_supply(const device::Curve& curve, double vth, double vdd)
{
    SupplyFits supply;
    supply.slope = device::subthreshold_slope(curve, vth);
    try {
        supply.alpha = device::fit_alpha_power(curve, vth, vdd);
    } catch (const device::ShortWindow& short_window) {
        supply.alpha_missing = short_window.what();
    }
    supply.square = device::fit_square_law(curve, vth);
    return supply;
}

std::string missing_reason(const Device& device, const std::string& process, double vdd, double temperature,
                           const std::string& message)
{
    return fmt::format("{} at {} ({:.2f} V): {}", device.label(), cell::Condition::name_of(process, vdd, temperature),
                       vdd, message);
}

std::vector<MissingFit> missing_fits(const DeviceData& data)
{
    std::vector<MissingFit> missing;
    for (std::size_t p = 0; p < data.fits.size(); ++p)
        for (std::size_t v = 0; v < data.supplies.size(); ++v)
            for (std::size_t t = 0; t < data.fits[p].size(); ++t)
                for (std::size_t d = 0; d < data.fits[p][t].size(); ++d) {
                    const auto& supply = data.fits[p][t][d].supplies.at(v);
                    if (!supply.alpha)
                        missing.push_back({d,
                                           cell::Condition::name_of(cell::grid_processes[p], data.supplies[v],
                                                                    data.temperatures[t]),
                                           data.supplies[v], "alpha power", supply.alpha_missing});
                }
    return missing;
}

std::string devices_csv(const DeviceData& data)
{
    const auto& devices = data.devices;
    std::string csv = "process,vdd,temperature,flavour,w_um,l_um,vth,subthreshold_mv_dec,alpha_k,alpha,alpha_residual,"
                      "square_k,square_vth,square_residual,vth_27,vth_per_k,alpha_k_27,alpha_k_m,alpha_27,alpha_per_k,"
                      "square_k_27,square_k_m,square_vth_27,square_vth_per_k,reason\n";
    for (std::size_t p = 0; p < cell::grid_processes.size(); ++p)
        for (std::size_t v = 0; v < data.supplies.size(); ++v)
            for (std::size_t t = 0; t < data.temperatures.size(); ++t)
                for (std::size_t d = 0; d < devices.size(); ++d) {
                    const auto& process = cell::grid_processes[p];
                    const auto& fit = data.fits[p][t][d];
                    const auto& supply = fit.supplies[v];
                    const auto& model = data.models[p][d];
                    const auto& supply_model = model.supplies[v];
                    csv += fmt::format("{},{:.2f},{:g},{},{:g},{:g},{:.6g},{:.4g},", process, data.supplies[v],
                                       data.temperatures[t], devices[d].flavour, devices[d].w, devices[d].l,
                                       fit.threshold.vth, supply.slope);
                    if (supply.alpha)
                        csv += fmt::format("{:.6g},{:.6g},{:.3g},", supply.alpha->k, supply.alpha->alpha,
                                           supply.alpha->residual);
                    else
                        csv += ",,,";
                    csv += fmt::format("{:.6g},{:.6g},{:.3g},{:.6g},{:.6g},", supply.square.k, supply.square.vth,
                                       supply.square.residual, model.vth.at_27, model.vth.per_kelvin);
                    if (supply_model.alpha)
                        csv += fmt::format("{:.6g},{:.6g},{:.6g},{:.6g},", supply_model.alpha->k.at_27,
                                           supply_model.alpha->k.m, supply_model.alpha->alpha.at_27,
                                           supply_model.alpha->alpha.per_kelvin);
                    else
                        csv += ",,,,";
                    csv += fmt::format("{:.6g},{:.6g},{:.6g},{:.6g},", supply_model.square_k.at_27,
                                       supply_model.square_k.m, supply_model.square_vth.at_27,
                                       supply_model.square_vth.per_kelvin);

                    // the row's own fit first, then the model that the fits of other temperatures leave missing
                    if (!supply.alpha)
                        csv += missing_reason(devices[d], process, data.supplies[v], data.temperatures[t],
                                              supply.alpha_missing);
                    else if (!supply_model.alpha)
                        csv += supply_model.alpha_missing;
                    csv += "\n";
                }
    return csv;
}

std::optional<PlaybackResult> worst_playback(const std::vector<PlaybackResult>& rows,
                                             const std::function<bool(const PlaybackResult&)>& take, bool at_supply)
{
    std::optional<PlaybackResult> worst;
    const auto error
        = [&](const PlaybackResult& row) { return std::abs(at_supply ? row.error->at_supply : row.error->error); };
    for (const auto& row : rows)
        if (row.error && take(row) && (!worst || error(row) > error(*worst)))
            worst = row;
    return worst;
}

void add_conditions_off_the_grid(DeviceData& data, const std::vector<std::string>& conditions)
{
    std::set<double> supplies;
    std::set<double> temperatures;
    for (const auto& name : conditions) {
        const auto condition = cell::Condition::parse(name);
        const auto near = [](double value) { return [value](double other) { return std::abs(value - other) < 1e-9; }; };
        if (std::none_of(data.supplies.begin(), data.supplies.end(), near(condition.vdd)))
            supplies.insert(condition.vdd);
        if (std::none_of(data.temperatures.begin(), data.temperatures.end(), near(condition.temperature)))
            temperatures.insert(condition.temperature);
    }
    data.supplies.insert(data.supplies.end(), supplies.begin(), supplies.end());
    data.temperatures.insert(data.temperatures.end(), temperatures.begin(), temperatures.end());
}

std::vector<double> DeviceData::other_supplies() const
{
    return {supplies.begin() + cell::grid_supplies.size(), supplies.end()};
}

std::size_t DeviceData::supply_index(double vdd) const
{
    for (std::size_t v = 0; v < supplies.size(); ++v)
        if (std::abs(supplies[v] - vdd) < 1e-9)
            return v;
    throw Error(fmt::format("the device decks ran at no supply of {:g} V", vdd));
}

std::size_t DeviceData::temperature_index(double temperature) const
{
    for (std::size_t t = 0; t < temperatures.size(); ++t)
        if (std::abs(temperatures[t] - temperature) < 1e-9)
            return t;
    throw Error(fmt::format("the device decks ran at no temperature of {:g} C", temperature));
}

bool vth_spread_holds(double cold_vth, double hot_vth)
{
    return std::abs(cold_vth - hot_vth) > least_vth_spread;
}

CornerFigures corner_figures(const DeviceData& data, std::size_t d)
{
    const auto grid = grid_places(data);
    const std::size_t tt = grid.tt, ss = grid.ss, ff = grid.ff, t_cold = grid.cold, t_hot = grid.hot,
                      t_anchor = grid.anchor, lab_point = grid.lab_point;
    const auto curve = [&](std::size_t p, std::size_t t) -> const Curve& {
        return data.curves.at(p).at(t).at(lab_point).at(d);
    };
    const auto vth = [&](std::size_t p) { return data.fits.at(p).at(t_anchor).at(d).threshold.vth; };

    CornerFigures figures;
    figures.label = data.devices.at(d).label();
    figures.w = data.devices[d].w;
    const std::array<std::size_t, 3> processes{tt, ss, ff};
    for (std::size_t k = 0; k < processes.size(); ++k)
        figures.ztc[k] = device::temperature_crossing(curve(processes[k], t_cold), curve(processes[k], t_hot));
    const auto& typical = curve(tt, t_anchor);
    figures.reach = typical.id.back();
    if (!(figures.reach < bias_current))
        figures.ratios = CornerRatios{typical.gate_for(bias_current),
                                      device::corner_ratio(typical, curve(ss, t_anchor), bias_current),
                                      device::corner_ratio(typical, curve(ff, t_anchor), bias_current)};
    figures.ss_shift = vth(ss) - vth(tt);
    figures.ff_shift = vth(ff) - vth(tt);
    return figures;
}

bool corner_sense_holds(const CornerFigures& figures)
{
    const bool ratios = !figures.ratios || (figures.ratios->ss < 1 && figures.ratios->ff > 1);
    return ratios && figures.ss_shift > 0 && figures.ff_shift < 0;
}

std::string corner_table_head()
{
    return "| device | ZTC tt | ZTC ss | ZTC ff | tt gate for 50 uA | ss ratio (dVth) | ff ratio (dVth) |\n"
           "|---|---|---|---|---|---|---|\n";
}

std::string corner_row(const CornerFigures& figures)
{
    std::string row = "| " + figures.label;
    for (const auto& crossing : figures.ztc)
        row += crossing.found
                   ? fmt::format(" | {:.3f} V, {:.2f} uA/um", crossing.gate, crossing.current * 1e6 / figures.w)
                   : fmt::format(" | none, {:.2f}x", crossing.ratio);
    if (!figures.ratios)
        return row + fmt::format(" | not reached, {} uA at {:g} V | | |\n", micro(figures.reach), device::sweep_stop);
    row += fmt::format(" | {:.4f} V", figures.ratios->gate);
    row += fmt::format(" | {:.3f}x ({:+.1f} mV)", figures.ratios->ss, 1000 * figures.ss_shift);
    row += fmt::format(" | {:.3f}x ({:+.1f} mV)", figures.ratios->ff, 1000 * figures.ff_shift);
    return row + " |\n";
}

CheckLine corner_sense_check(const std::vector<CornerFigures>& corners)
{
    std::vector<double> ss_ratios;
    std::vector<double> ff_ratios;
    std::vector<double> ss_shifts;
    std::vector<double> ff_shifts;
    std::vector<std::string> undefined;
    std::vector<std::string> against;
    for (const auto& figures : corners) {
        if (figures.ratios) {
            ss_ratios.push_back(figures.ratios->ss);
            ff_ratios.push_back(figures.ratios->ff);
        } else {
            undefined.push_back(fmt::format("{}, whose tt curve reaches only {} uA at {:g} V", figures.label,
                                            micro(figures.reach), device::sweep_stop));
        }
        ss_shifts.push_back(1000 * figures.ss_shift);
        ff_shifts.push_back(1000 * figures.ff_shift);
        if (!corner_sense_holds(figures))
            against.push_back(figures.label);
    }
    const auto range = [](const std::vector<double>& values, const char* format) {
        const auto [low, high] = std::minmax_element(values.begin(), values.end());
        return fmt::format(fmt::runtime(format), *low) + " to " + fmt::format(fmt::runtime(format), *high);
    };
    const auto list = [](const std::vector<std::string>& items) {
        std::string text;
        for (const auto& item : items)
            text += (text.empty() ? "" : ", ") + item;
        return text;
    };

    std::string figure;
    if (!ss_ratios.empty())
        figure = "ratio " + range(ss_ratios, "{:.3f}x") + " at ss and " + range(ff_ratios, "{:.3f}x") + " at ff";
    else
        figure = "no device with a ratio";
    if (!ss_shifts.empty())
        figure += ", dVth " + range(ss_shifts, "{:+.1f}") + " mV at ss and " + range(ff_shifts, "{:+.1f}")
                  + " mV at ff";
    if (!undefined.empty())
        figure += "; ratio not defined for " + list(undefined);
    if (!against.empty())
        figure += "; against the sense: " + list(against);
    const bool ok = !ss_ratios.empty() && against.empty();
    return {"| corner ratio and dVth of every device at ss and ff, 27 C | " + figure
                + " | ratio below 1 at ss and above 1 at ff, dVth positive at ss and negative at ff | "
                + (ok ? "holds" : "FAILS") + " |\n",
            ok};
}

CheckLine alpha_supply_check(const std::vector<PlaybackResult>& rows, const std::vector<device::Device>& devices)
{
    const std::string check = "| worst alpha-power playback error at the supply over the grid | ";
    const auto limit = fmt::format(" | within {:g}% either way | ", 100 * alpha_supply_bound);
    const auto alpha = [](const PlaybackResult& row) { return row.method == device::Method::alpha; };
    for (const auto& row : rows)
        if (alpha(row) && row.error && !std::isfinite(row.error->at_supply))
            return {check + "not a number for " + devices.at(row.device).label() + " at " + row.condition + limit
                        + "FAILS |\n",
                    false};

    // the models that the check judges and those that it leaves out, and why
    std::size_t played = 0, above = 0, missing = 0;
    for (const auto& row : rows) {
        if (!alpha(row))
            continue;
        if (row.error)
            ++played;
        else if (!row.missing.empty())
            ++missing;
        else
            ++above;
    }
    auto counts = fmt::format("; {} of {} models played back, {} left out whose range starts above the supply", played,
                              played + above + missing, above);
    if (missing > 0)
        counts += fmt::format(", {} missing", missing);

    const auto worst = worst_playback(rows, alpha, true);
    if (!worst)
        return {check + "no alpha-power model played back" + counts + limit + "FAILS |\n", false};
    const bool ok = std::abs(worst->error->at_supply) <= alpha_supply_bound;
    return {check
                + fmt::format("{}, {} at {}", percent(worst->error->at_supply), devices.at(worst->device).label(),
                              worst->condition)
                + counts + limit + (ok ? "holds" : "FAILS") + " |\n",
            ok};
}

Labelled greatest(const std::vector<Labelled>& values)
{
    if (values.empty())
        throw Error("no values to take the greatest of");
    Labelled best = values.front();
    for (const auto& value : values)
        if (value.value > best.value)
            best = value;
    return best;
}

bool meets_ztc_mark(double gate, double current_per_um)
{
    return std::abs(gate - ztc_mark_gate) <= ztc_gate_tolerance
           && std::abs(current_per_um - ztc_mark_current) <= ztc_current_tolerance;
}

double on_current(const DeviceData& data, const std::string& flavour, const cell::Condition& condition)
{
    const auto p = process_index(condition.process);
    const auto t = data.temperature_index(condition.temperature);
    data.supply_index(condition.vdd);
    for (std::size_t d = 0; d < data.devices.size(); ++d) {
        if (data.devices[d].flavour != flavour || !data.devices[d].cell)
            continue;
        const auto& curve
            = data.curves.at(p).at(t).at(device::bias_point(condition.vdd, data.other_supplies())).at(d);
        const double current = std::abs(curve.current_at(condition.vdd));
        if (!(current > 0))
            throw Error(data.devices[d].label() + " draws no current at " + condition.name);
        return current;
    }
    throw Error("no cell geometry of " + flavour + " among the devices");
}

const std::vector<std::filesystem::path>& device_outputs()
{
    static const std::vector<std::filesystem::path> files{"devices.csv", "playback.csv", "devices.md"};
    return files;
}

DeviceData run_devices(const Config& config, const Options& options, const Setup& setup, spice::Pool& pool,
                       Outputs& outputs)
{
    StepTimer timer("devices");
    DeviceData data;

    // models of every grid corner, and the devices their bins allow
    std::vector<kit::ModelSection> sections;
    for (const auto& process : cell::grid_processes) {
        const auto found = setup.models.find(process);
        sections.push_back(found != setup.models.end() ? found->second
                                                       : kit::resolve_models(setup.pdk_root, config.kit, process));
    }
    data.devices = plan_study_devices(config, setup, sections.front());
    const auto& devices = data.devices;
    add_conditions_off_the_grid(data, config.conditions);

    // curves, one deck per corner and temperature
    const auto others = data.other_supplies();
    const auto temperatures = data.temperatures.size();
    std::vector<spice::Job> jobs;
    for (const auto& section : sections)
        for (double temperature : data.temperatures)
            jobs.push_back(device::sweep_job(section, temperature, devices, others));
    const auto outcomes = run_all(pool, jobs, "device curves");
    data.curves.resize(sections.size());
    for (std::size_t p = 0; p < sections.size(); ++p)
        for (std::size_t t = 0; t < temperatures; ++t) {
            const auto& outcome = outcomes[p * temperatures + t];
            data.sweep_seconds[{cell::grid_processes[p], data.temperatures[t]}] = outcome.seconds;
            try {
                data.curves[p].push_back(device::read_sweeps(outcome.result, devices, others));
            } catch (const Error& error) {
                throw Error(jobs[p * temperatures + t].name + " (build/cache/" + outcome.key + "): " + error.what());
            }
        }

    // fits and temperature models
    data.fits.resize(sections.size());
    data.models.resize(sections.size());
    for (std::size_t p = 0; p < sections.size(); ++p) {
        for (std::size_t t = 0; t < temperatures; ++t) {
            data.fits[p].emplace_back();
            for (std::size_t d = 0; d < devices.size(); ++d)
                data.fits[p][t].push_back(
                    fit_device(data, data.curves[p][t], d, cell::grid_processes[p], data.temperatures[t]));
        }
        for (std::size_t d = 0; d < devices.size(); ++d)
            data.models[p].push_back(temperature_model(data, data.fits[p], d, cell::grid_processes[p]));
    }

    // playback of both models at every condition of the grid
    std::vector<spice::Job> playback_jobs;
    std::vector<std::vector<device::Playback>> playback_sets;
    auto& rows = data.playback;
    std::vector<std::pair<std::size_t, std::size_t>> row_of;  // (job, model) of each row that was simulated
    for (std::size_t p = 0; p < sections.size(); ++p)
        for (std::size_t v = 0; v < cell::grid_supplies.size(); ++v)
            for (double temperature : cell::grid_temperatures) {
                const double vdd = cell::grid_supplies[v];
                const auto condition = cell::Condition::name_of(cell::grid_processes[p], vdd, temperature);
                std::vector<device::Playback> set;
                for (std::size_t d = 0; d < devices.size(); ++d)
                    for (auto method : {device::Method::alpha, device::Method::square}) {
                        const auto& model = data.models[p][d];
                        const auto played = playback_model(model, d, method, v, temperature);
                        const double vth = played ? played->vth : model.vth.at(temperature);
                        PlaybackResult row{condition, d, method, std::nullopt, vth + device::model_margin,
                                           played ? "" : model.supplies[v].alpha_missing};
                        if (played && row.low < vdd) {
                            row_of.push_back({playback_jobs.size(), set.size()});
                            set.push_back(*played);
                        } else {
                            row_of.push_back({playback_jobs.size(), SIZE_MAX});
                        }
                        rows.push_back(row);
                    }
                playback_jobs.push_back(device::playback_job(sections[p], vdd, temperature, devices, set));
                playback_sets.push_back(set);
            }
    const auto playback_outcomes = run_all(pool, playback_jobs, "device playback");
    {
        std::vector<std::vector<device::PlaybackError>> errors;
        for (std::size_t j = 0; j < playback_jobs.size(); ++j) {
            const double vdd = cell::grid_supplies[(j / cell::grid_temperatures.size()) % cell::grid_supplies.size()];
            try {
                errors.push_back(device::read_playback(playback_outcomes[j].result, devices, playback_sets[j], vdd));
            } catch (const Error& error) {
                throw Error(playback_jobs[j].name + ": " + error.what());
            }
        }
        for (std::size_t r = 0; r < rows.size(); ++r)
            if (row_of[r].second != SIZE_MAX)
                rows[r].error = errors[row_of[r].first][row_of[r].second];
    }

    outputs.set("devices.csv", devices_csv(data));
    outputs.set("playback.csv", playback_csv(data));
    std::string ztc_line;
    const auto report = device_report(config, options, data, ztc_line);
    outputs.set("devices.md", report);
    std::cout << ztc_line;
    if (!data.holds) {
        for (const auto& line : split_lines(report))
            if (line.size() > 10 && line.compare(line.size() - 10, 10, " | FAILS |") == 0)
                data.failures.push_back(line);
        if (data.failures.empty())
            data.failures.push_back("a device check fails and the report names none");
    }
    return data;
}

int devices_study(const Config& config, const Options& options)
{
    Outputs outputs(options.root / config.output, device_outputs());
    Setup setup = load_setup(config, options.root);
    spice::Pool pool(pool_options(options));
    const auto data = run_devices(config, options, setup, pool, outputs);
    promote(outputs, "the device step", data.failures);
    std::cout << "devices: devices.md, devices.csv and playback.csv written to " << config.output.string() << "\n";
    return 0;
}

}
