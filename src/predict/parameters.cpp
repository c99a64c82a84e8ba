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
    "square_k_27",    "square_k_m", "square_vth_27",       "square_vth_per_k", "reason"};
constexpr std::size_t first_number_column = 6;
constexpr std::size_t slope_column = 7;
constexpr std::size_t first_model_column = 14;
constexpr std::size_t reason_column = 24;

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

// the model columns that each method reads
constexpr std::array<Model, 6> alpha_columns{vth_27, vth_per_k, alpha_k_27, alpha_k_m, alpha_27, alpha_per_k};
constexpr std::array<Model, 4> square_columns{square_k_27, square_k_m, square_vth_27, square_vth_per_k};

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
        if (fields.size() < columns.size())
            throw Error(fmt::format("{}: {} fields where devices.csv has {}", where, fields.size(), columns.size()));

        // a reason may hold commas
        for (std::size_t k = reason_column + 1; k < fields.size(); ++k)
            fields[reason_column] += "," + fields[k];
        fields.resize(columns.size());
        for (auto& field : fields)
            field = std::string(trim(field));
        Row row;
        row.process = fields[0];
        row.vdd = field_number(fields[1], where);
        row.temperature = field_number(fields[2], where);
        row.flavour = fields[3];
        row.w = field_number(fields[4], where);
        row.l = field_number(fields[5], where);
        row.reason = fields[reason_column];
        std::string empty;
        for (std::size_t k = first_number_column; k < reason_column; ++k) {
            if (fields[k].empty()) {
                empty += (empty.empty() ? "" : ", ") + columns[k];
                continue;
            }
            const double value = field_number(fields[k], where);
            if (k == slope_column)
                row.slope = value;
            else if (k >= first_model_column)
                row.model[k - first_model_column] = value;
        }
        if (!empty.empty() && row.reason.empty())
            throw Error(where + ": the row leaves " + empty + " empty and gives no reason");
        if (empty.empty() && !row.reason.empty())
            throw Error(where + ": the row gives the reason '" + row.reason + "', yet no field is empty");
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

Law DeviceTable::at(Method method, const cell::Condition& condition, const std::string& flavour, double w_um,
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

    // a law with an empty field in any of its rows is missing
    for (const auto* row : found) {
        bool complete = row->slope.has_value();
        if (method == Method::alpha)
            for (auto column : alpha_columns)
                complete = complete && row->model[column].has_value();
        else
            for (auto column : square_columns)
                complete = complete && row->model[column].has_value();
        if (!complete)
            return {std::nullopt, row->reason};
    }

    const auto& m = found.front()->model;
    const double t = condition.temperature;
    std::vector<device::TemperatureSample> slopes;
    for (const auto* row : found)
        slopes.push_back({row->temperature, *row->slope / 1000});
    Parameters parameters;
    parameters.slope = device::fit_linear_in_temperature(slopes, "subthreshold slope of " + what).at(t);
    if (method == Method::alpha) {
        parameters.vth = device::LinearInTemperature{*m[vth_27], *m[vth_per_k]}.at(t);
        parameters.k = device::PowerOfTemperature{*m[alpha_k_27], *m[alpha_k_m]}.at(t);
        parameters.alpha = device::LinearInTemperature{*m[alpha_27], *m[alpha_per_k]}.at(t);
    } else {
        parameters.vth = device::LinearInTemperature{*m[square_vth_27], *m[square_vth_per_k]}.at(t);
        parameters.k = device::PowerOfTemperature{*m[square_k_27], *m[square_k_m]}.at(t);
        parameters.alpha = 2;
    }
    if (!(parameters.k > 0) || !(parameters.alpha > 0) || !(parameters.slope > 0))
        throw Error(source_ + ": the " + method_name(method) + " parameters of " + what + " are unusable");
    return {parameters, ""};
}

}
