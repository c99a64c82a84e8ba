#include "device/extract.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <fmt/format.h>

#include "common/error.h"

namespace orvts::device {

namespace {

constexpr double kelvin_at_27 = 300.15;
constexpr double gate_tolerance = 1e-9;  // V

void check(const Curve& curve, const std::string& what)
{
    if (curve.vgs.size() != curve.id.size() || curve.vgs.size() < 2)
        throw Error(what + ": a curve needs as many currents as gate voltages, and at least two of each");
    for (std::size_t i = 0; i < curve.vgs.size(); ++i) {
        if (!std::isfinite(curve.vgs[i]) || !std::isfinite(curve.id[i]))
            throw Error(what + ": a curve holds a value that is not finite");
        if (i > 0 && !(curve.vgs[i] > curve.vgs[i - 1]))
            throw Error(fmt::format("{}: gate voltages do not rise at {:g} V", what, curve.vgs[i]));
    }
}

// least-squares slope over derivative_points centred on point i
double slope_at(const std::vector<double>& x, const std::vector<double>& y, std::size_t i)
{
    const std::size_t half = derivative_points / 2;
    double mean_x = 0;
    double mean_y = 0;
    for (std::size_t k = i - half; k <= i + half; ++k) {
        mean_x += x[k];
        mean_y += y[k];
    }
    mean_x /= derivative_points;
    mean_y /= derivative_points;
    double sxy = 0;
    double sxx = 0;
    for (std::size_t k = i - half; k <= i + half; ++k) {
        sxy += (x[k] - mean_x) * (y[k] - mean_y);
        sxx += (x[k] - mean_x) * (x[k] - mean_x);
    }
    return sxy / sxx;
}

// the points whose gate voltage lies in [low, high]
void window(const Curve& curve, double low, double high, std::vector<double>& gates, std::vector<double>& currents)
{
    for (std::size_t i = 0; i < curve.vgs.size(); ++i) {
        if (curve.vgs[i] < low - gate_tolerance || curve.vgs[i] > high + gate_tolerance)
            continue;
        gates.push_back(curve.vgs[i]);
        currents.push_back(curve.id[i]);
    }
}

void refuse_below(double gate, double vth, const std::string& model)
{
    if (!std::isfinite(gate) || gate < vth + model_margin - gate_tolerance)
        throw Error(
            fmt::format("{} model at {:.4f} V: outside the model's range, which starts at Vth + {:g} V = {:.4f} V",
                        model, gate, model_margin, vth + model_margin));
}

double rms(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values)
        sum += value * value;
    return std::sqrt(sum / static_cast<double>(values.size()));
}

}

double Curve::current_at(double gate) const
{
    check(*this, "current_at");
    if (!(gate >= vgs.front() - gate_tolerance && gate <= vgs.back() + gate_tolerance))
        throw Error(fmt::format("{:g} V lies outside the sweep from {:g} to {:g} V", gate, vgs.front(), vgs.back()));
    const auto upper = std::upper_bound(vgs.begin(), vgs.end(), gate);
    std::size_t i = upper == vgs.end() ? vgs.size() - 1 : static_cast<std::size_t>(upper - vgs.begin());
    i = std::max<std::size_t>(i, 1);
    const double t = (gate - vgs[i - 1]) / (vgs[i] - vgs[i - 1]);
    return id[i - 1] + t * (id[i] - id[i - 1]);
}

double Curve::gate_for(double current) const
{
    check(*this, "gate_for");
    if (!(current > 0))
        throw Error(fmt::format("no gate voltage for a current of {:g} A", current));
    if (id.front() >= current)
        throw Error(
            fmt::format("the curve carries {:g} A already at {:g} V, the start of its sweep", current, vgs.front()));
    for (std::size_t i = 1; i < id.size(); ++i) {
        if (id[i] < current)
            continue;
        const double t = (current - id[i - 1]) / (id[i] - id[i - 1]);
        return vgs[i - 1] + t * (vgs[i] - vgs[i - 1]);
    }
    throw Error(fmt::format("the curve never reaches {:g} A up to {:g} V", current, vgs.back()));
}

double Curve::gm_at(double gate) const
{
    check(*this, "gm_at");
    const std::size_t half = derivative_points / 2;
    const auto nearest = std::min_element(vgs.begin(), vgs.end(),
                                          [&](double a, double b) { return std::abs(a - gate) < std::abs(b - gate); });
    const auto i = static_cast<std::size_t>(nearest - vgs.begin());
    if (i < half || i + half >= vgs.size())
        throw Error(fmt::format("gm at {:g} V needs {} points centred there", gate, derivative_points));
    return slope_at(vgs, id, i);
}

Line fit_line(const std::vector<double>& x, const std::vector<double>& y, const std::string& what, int least)
{
    if (x.size() != y.size())
        throw Error(what + ": the fit has unequal lists");
    if (static_cast<int>(x.size()) < least)
        throw Error(fmt::format("{}: the fit window holds {} points, fewer than {}", what, x.size(), least));
    Eigen::MatrixXd a(x.size(), 2);
    Eigen::VectorXd b(x.size());
    for (std::size_t i = 0; i < x.size(); ++i) {
        if (!std::isfinite(x[i]) || !std::isfinite(y[i]))
            throw Error(what + ": the fit window holds a value that is not finite");
        a(i, 0) = x[i];
        a(i, 1) = 1;
        b(i) = y[i];
    }
    const auto solver = a.colPivHouseholderQr();
    if (solver.rank() < 2)
        throw Error(what + ": the fit window has a single abscissa");
    const Eigen::Vector2d solution = solver.solve(b);
    return {solution(0), solution(1)};
}

Threshold max_gm_threshold(const Curve& linear)
{
    check(linear, "threshold");
    const std::size_t half = derivative_points / 2;
    if (linear.vgs.size() < derivative_points)
        throw Error(fmt::format("threshold: {} points, fewer than the {} of one derivative", linear.vgs.size(),
                                derivative_points));
    std::size_t best = half;
    double best_gm = slope_at(linear.vgs, linear.id, half);
    for (std::size_t i = half + 1; i + half < linear.vgs.size(); ++i) {
        const double gm = slope_at(linear.vgs, linear.id, i);
        if (gm > best_gm) {
            best_gm = gm;
            best = i;
        }
    }
    if (!(best_gm > 0))
        throw Error("threshold: gm is nowhere positive");
    if (best + half + 1 == linear.vgs.size())
        throw Error(fmt::format("threshold: gm still rises at {:g} V, the last point with a whole derivative",
                                linear.vgs[best]));
    return {linear.vgs[best] - linear.id[best] / best_gm, linear.vgs[best], best_gm};
}

double subthreshold_slope(const Curve& saturation, double vth)
{
    check(saturation, "subthreshold slope");
    const std::size_t half = derivative_points / 2;
    std::vector<double> logs(saturation.id.size());
    for (std::size_t i = 0; i < logs.size(); ++i)
        logs[i] = saturation.id[i] > 0 ? std::log10(saturation.id[i]) : std::nan("");

    double least = 0;
    bool found = false;
    for (std::size_t i = half; i + half < saturation.vgs.size() && saturation.vgs[i] <= vth; ++i) {
        for (std::size_t k = i - half; k <= i + half; ++k)
            if (!(saturation.id[k] > 0))
                throw Error(
                    fmt::format("subthreshold slope: the current at {:g} V is not positive", saturation.vgs[k]));
        const double decades_per_volt = slope_at(saturation.vgs, logs, i);
        if (!(decades_per_volt > 0))
            continue;
        const double slope = 1000 / decades_per_volt;
        if (!found || slope < least) {
            least = slope;
            found = true;
        }
    }
    if (!found)
        throw Error(fmt::format("subthreshold slope: no rising point with a whole derivative below {:g} V", vth));
    return least;
}

double SquareLaw::current(double gate) const
{
    refuse_below(gate, vth, "square-law");
    return k * (gate - vth) * (gate - vth);
}

SquareLaw fit_square_law(const Curve& saturation, double vth)
{
    check(saturation, "square law");
    std::vector<double> gates;
    std::vector<double> currents;
    window(saturation, vth + square_window_start, vth + square_window_end, gates, currents);
    std::vector<double> roots;
    for (double current : currents) {
        if (!(current > 0))
            throw Error("square law: a current in the fit window is not positive");
        roots.push_back(std::sqrt(current));
    }
    const auto line = fit_line(gates, roots, "square law");
    if (!(line.slope > 0))
        throw Error("square law: sqrt(ID) does not rise with the gate voltage");

    SquareLaw fit;
    fit.k = line.slope * line.slope;
    fit.vth = -line.intercept / line.slope;
    fit.points = static_cast<int>(gates.size());
    std::vector<double> errors;
    for (std::size_t i = 0; i < gates.size(); ++i) {
        const double model = fit.k * (gates[i] - fit.vth) * (gates[i] - fit.vth);
        errors.push_back(model / currents[i] - 1);
    }
    fit.residual = rms(errors);
    return fit;
}

double AlphaPower::current(double gate) const
{
    refuse_below(gate, vth, "alpha-power");
    return k * std::pow(gate - vth, alpha);
}

AlphaPower fit_alpha_power(const Curve& saturation, double vth, double vdd)
{
    check(saturation, "alpha power");
    std::vector<double> gates;
    std::vector<double> currents;
    window(saturation, vth + alpha_window_start, vdd, gates, currents);
    if (static_cast<int>(gates.size()) < least_fit_points)
        throw ShortWindow(fmt::format("alpha power: the fit window from Vth + {:g} V = {:.3f} V to the supply holds {} "
                                      "points, fewer than {}",
                                      alpha_window_start, vth + alpha_window_start, gates.size(), least_fit_points));
    std::vector<double> x;
    std::vector<double> y;
    for (std::size_t i = 0; i < gates.size(); ++i) {
        if (!(currents[i] > 0))
            throw Error("alpha power: a current in the fit window is not positive");
        x.push_back(std::log(gates[i] - vth));
        y.push_back(std::log(currents[i]));
    }
    const auto line = fit_line(x, y, "alpha power");

    AlphaPower fit;
    fit.alpha = line.slope;
    fit.k = std::exp(line.intercept);
    fit.vth = vth;
    fit.points = static_cast<int>(gates.size());
    std::vector<double> errors;
    for (std::size_t i = 0; i < gates.size(); ++i)
        errors.push_back(fit.k * std::pow(gates[i] - vth, fit.alpha) / currents[i] - 1);
    fit.residual = rms(errors);
    return fit;
}

double LinearInTemperature::at(double celsius) const
{
    return at_27 + per_kelvin * (celsius - 27);
}

double PowerOfTemperature::at(double celsius) const
{
    return at_27 * std::pow((celsius + 273.15) / kelvin_at_27, -m);
}

LinearInTemperature fit_linear_in_temperature(const std::vector<TemperatureSample>& samples, const std::string& what)
{
    std::vector<double> x;
    std::vector<double> y;
    for (const auto& sample : samples) {
        x.push_back(sample.celsius - 27);
        y.push_back(sample.value);
    }
    const auto line = fit_line(x, y, what, temperature_fit_points);
    return {line.intercept, line.slope};
}

PowerOfTemperature fit_power_of_temperature(const std::vector<TemperatureSample>& samples, const std::string& what)
{
    std::vector<double> x;
    std::vector<double> y;
    for (const auto& sample : samples) {
        if (!(sample.value > 0) || !(sample.celsius > -273.15))
            throw Error(what + ": a power of temperature needs positive values and absolute temperatures");
        x.push_back(std::log((sample.celsius + 273.15) / kelvin_at_27));
        y.push_back(std::log(sample.value));
    }
    const auto line = fit_line(x, y, what, temperature_fit_points);
    return {std::exp(line.intercept), -line.slope};
}

Crossing temperature_crossing(const Curve& cold, const Curve& hot)
{
    check(cold, "temperature crossing");
    check(hot, "temperature crossing");
    if (cold.vgs.size() != hot.vgs.size())
        throw Error("temperature crossing: the two curves have different sweeps");
    for (std::size_t i = 0; i < cold.vgs.size(); ++i)
        if (std::abs(cold.vgs[i] - hot.vgs[i]) > gate_tolerance)
            throw Error("temperature crossing: the two curves have different sweeps");

    // sign changes of hot minus cold, an exact zero counting with the points after it
    std::vector<std::size_t> changes;
    int last_sign = 0;
    for (std::size_t i = 0; i < cold.vgs.size(); ++i) {
        const double difference = hot.id[i] - cold.id[i];
        const int sign = difference > 0 ? 1 : difference < 0 ? -1 : 0;
        if (sign == 0)
            continue;
        if (last_sign != 0 && sign != last_sign)
            changes.push_back(i);
        last_sign = sign;
    }

    Crossing crossing;
    if (changes.empty()) {
        if (!(cold.id.back() > 0))
            throw Error("temperature crossing: the cold current at the end of the sweep is not positive");
        crossing.ratio = hot.id.back() / cold.id.back();
        return crossing;
    }
    if (changes.size() > 1)
        throw Error(
            fmt::format("temperature crossing: the curves cross {} times, first near {:g} V and last near {:g} V",
                        changes.size(), cold.vgs[changes.front()], cold.vgs[changes.back()]));

    // the point before the change where hot and cold last differ the other way
    std::size_t after = changes.front();
    std::size_t before = after - 1;
    while (hot.id[before] == cold.id[before])
        --before;
    const double first = hot.id[before] - cold.id[before];
    const double second = hot.id[after] - cold.id[after];
    if (!(first > 0))
        throw Error(
            fmt::format("temperature crossing: the hot curve rises above the cold one near {:g} V", cold.vgs[after]));
    const double t = first / (first - second);
    crossing.found = true;
    crossing.gate = cold.vgs[before] + t * (cold.vgs[after] - cold.vgs[before]);
    crossing.current = cold.current_at(crossing.gate);
    return crossing;
}

double corner_ratio(const Curve& typical, const Curve& other, double current)
{
    return other.current_at(typical.gate_for(current)) / current;
}

double mobility_capacitance(const SquareLaw& fit, double w_um, double l_um)
{
    if (!(w_um > 0) || !(l_um > 0))
        throw Error("uCox needs a positive W and L");
    return 2 * fit.k * l_um / w_um;
}

SquareLawBias square_law_bias(double current, double ucox, double w_um, double l_um, double vth)
{
    if (!(current > 0) || !(ucox > 0) || !(w_um > 0) || !(l_um > 0))
        throw Error("a square-law bias needs a positive current, uCox, W and L");
    SquareLawBias bias;
    bias.overdrive = std::sqrt(2 * current / (ucox * w_um / l_um));
    bias.gate = std::abs(vth) + bias.overdrive;
    bias.gm = 2 * current / bias.overdrive;
    return bias;
}

}
