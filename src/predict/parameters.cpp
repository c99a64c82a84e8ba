#include "predict/parameters.h"

#include <cmath>
#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "device/extract.h"

namespace orvts::predict {

namespace {

const std::vector<std::string> columns{
    "process",        "vdd",        "temperature",         "flavour",         "w_um",
    "l_um",           "vth",        "subthreshold_mv_dec", "alpha_k",         "alpha",
    "alpha_residual", "square_k",   "square_vth",          "square_residual", "vth_27",
    "vth_per_k",      "alpha_k_27", "alpha_k_m",           "alpha_27",        "alpha_per_k",
    "square_k_27",    "square_k_m", "square_vth_27",       "square_vth_per_k"};
constexpr std::size_t first_model_column = 14;

enum Model {
    vth_27,
    vth_per_k,
    alpha_k_27,
    alpha_k_m,
    alpha_27,
    alpha_per_k,
    square_k_27,
    square_k_m,
    square_vth_27,
    square_vth_per_k
};

bool same(double a, double b)
{
    return std::abs(a - b) < 1e-6;
}

}

std::string method_name(Method method)
{
    return method == Method::alpha ? "alpha" : "square";
}

double Parameters::saturation(double gate) const
{
    if (!(gate >= vth + device::model_margin - 1e-12))
        throw Error(fmt::format("a gate of {:.3f} V is outside the model's range, which starts at {:.3f} V", gate,
                                vth + device::model_margin));
    return k * std::pow(gate - vth, alpha);
}

double Parameters::current(double gate) const
{
    const double join = vth + device::model_margin;
    if (gate >= join)
        return saturation(gate);
    return saturation(join) * std::pow(10.0, (gate - join) / slope);
}

DeviceTable DeviceTable::parse(const std::string& text, const std::string& source)
{
    DeviceTable table;
    table.source_ = source;
    const auto lines = split_lines(text);
    if (lines.empty() || split_fields(lines.front(), ',') != columns)
        throw Error(source + ": the header is not that of devices.csv");
    for (std::size_t n = 1; n < lines.size(); ++n) {
        if (trim(lines[n]).empty())
            continue;
        const auto where = fmt::format("{}:{}", source, n + 1);
        auto fields = split_fields(lines[n], ',');
        for (auto& field : fields)
            field = std::string(trim(field));
        if (fields.size() != columns.size())
            throw Error(fmt::format("{}: {} fields where devices.csv has {}", where, fields.size(), columns.size()));
        Row row;
        row.process = fields[0];
        row.vdd = field_number(fields[1], where);
        row.temperature = field_number(fields[2], where);
        row.flavour = fields[3];
        row.w = field_number(fields[4], where);
        row.l = field_number(fields[5], where);
        row.slope = field_number(fields[7], where);
        for (std::size_t k = 0; k < row.model.size(); ++k)
            row.model[k] = field_number(fields[first_model_column + k], where);
        row.line = n + 1;
        for (const auto& other : table.rows_)
            if (other.process == row.process && same(other.vdd, row.vdd) && same(other.temperature, row.temperature)
                && other.flavour == row.flavour && same(other.w, row.w) && same(other.l, row.l))
                throw Error(fmt::format("{}: lines {} and {} both hold {} {:g}/{:g} at {} {:.2f} V and {:g} C", source,
                                        other.line, row.line, row.flavour, row.w, row.l, row.process, row.vdd,
                                        row.temperature));
        table.rows_.push_back(row);
    }
    return table;
}

Parameters DeviceTable::at(Method method, const cell::Condition& condition, const std::string& flavour, double w_um,
                           double l_um) const
{
    const auto what = fmt::format("{} {:g}/{:g} at {} {:.2f} V", flavour, w_um, l_um, condition.process, condition.vdd);
    std::vector<const Row*> found;
    for (double temperature : cell::grid_temperatures) {
        const Row* match = nullptr;
        for (const auto& row : rows_)
            if (row.process == condition.process && same(row.vdd, condition.vdd) && row.flavour == flavour
                && same(row.w, w_um) && same(row.l, l_um) && same(row.temperature, temperature))
                match = &row;
        if (!match)
            throw Error(fmt::format("{} has no row of {} at {:g} C", source_, what, temperature));
        found.push_back(match);
    }
    for (const auto* row : found)
        if (row->model != found.front()->model)
            throw Error(source_ + ": the temperature model of " + what + " differs between its rows");

    const auto& m = found.front()->model;
    const double t = condition.temperature;
    std::vector<device::TemperatureSample> slopes;
    for (const auto* row : found)
        slopes.push_back({row->temperature, row->slope / 1000});
    Parameters parameters;
    parameters.slope = device::fit_linear_in_temperature(slopes, "subthreshold slope of " + what).at(t);
    if (method == Method::alpha) {
        parameters.vth = device::LinearInTemperature{m[vth_27], m[vth_per_k]}.at(t);
        parameters.k = device::PowerOfTemperature{m[alpha_k_27], m[alpha_k_m]}.at(t);
        parameters.alpha = device::LinearInTemperature{m[alpha_27], m[alpha_per_k]}.at(t);
    } else {
        parameters.vth = device::LinearInTemperature{m[square_vth_27], m[square_vth_per_k]}.at(t);
        parameters.k = device::PowerOfTemperature{m[square_k_27], m[square_k_m]}.at(t);
        parameters.alpha = 2;
    }
    if (!(parameters.k > 0) || !(parameters.alpha > 0) || !(parameters.slope > 0))
        throw Error(source_ + ": the " + method_name(method) + " parameters of " + what + " are unusable");
    return parameters;
}

}
