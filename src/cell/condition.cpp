#include "cell/condition.h"

#include <algorithm>
#include <cmath>
#include <regex>

#include <fmt/format.h>

#include "common/error.h"

namespace orvts::cell {

Condition Condition::parse(const std::string& name)
{
    static const std::regex pattern("^([a-z]{2})_([0-9])v([0-9]{2})_(n?)([0-9]+)c$");
    std::smatch match;
    const bool formed = std::regex_match(name, match, pattern);
    if (formed && std::count(later_processes.begin(), later_processes.end(), match[1].str()))
        throw Error("condition " + name + ": the kit's " + match[1].str()
                    + " corner is not supported yet; the study supports tt, ss and ff");
    if (!formed || std::count(grid_processes.begin(), grid_processes.end(), match[1].str()) == 0)
        throw Error("condition " + name + ": not of the form <tt|ss|ff>_<volts>v<hundredths>_<temp>c");
    Condition condition;
    condition.name = name;
    condition.process = match[1];
    condition.vdd = std::stoi(match[2]) + std::stoi(match[3]) / 100.0;
    condition.temperature = std::stoi(match[5]) * (match[4].length() ? -1.0 : 1.0);
    if (match[4].length() && condition.temperature == 0)
        throw Error("condition " + name + ": n0c is not a temperature");
    if (condition.vdd > absolute_maximum_supply + 1e-9)
        throw Error(fmt::format("condition {}: {:.2f} V is above {:.2f} V, the absolute maximum of the 1.8 V devices",
                                name, condition.vdd, absolute_maximum_supply));
    if (condition.vdd < least_supply - 1e-9)
        throw Error(fmt::format("condition {}: {:.2f} V is below {:.2f} V, the least supply of the study", name,
                                condition.vdd, least_supply));
    if (condition.temperature < coldest || condition.temperature > hottest)
        throw Error(fmt::format("condition {}: {:g} C is outside {:g} to {:g} C, the span of the temperature model",
                                name, condition.temperature, coldest, hottest));
    return condition;
}

bool Condition::on_grid() const
{
    const auto near = [](double a, double b) { return std::abs(a - b) < 1e-9; };
    return std::any_of(grid_supplies.begin(), grid_supplies.end(), [&](double v) { return near(v, vdd); })
           && std::any_of(grid_temperatures.begin(), grid_temperatures.end(),
                          [&](double t) { return near(t, temperature); });
}

std::string Condition::name_of(const std::string& process, double vdd, double temperature)
{
    const long hundredths = std::lround(vdd * 100);
    const long degrees = std::lround(temperature);
    if (hundredths < 0 || hundredths > 999 || std::abs(vdd * 100 - hundredths) > 1e-6 || temperature != degrees)
        throw Error(fmt::format("no condition name for {} V and {} C", vdd, temperature));
    auto name = fmt::format("{}_{}v{:02}_{}{}c", process, hundredths / 100, hundredths % 100, degrees < 0 ? "n" : "",
                            std::abs(degrees));
    parse(name);
    return name;
}

}
