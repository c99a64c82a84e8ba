#include "cell/condition.h"

#include <regex>

#include "common/error.h"

namespace orvts::cell {

Condition Condition::parse(const std::string& name)
{
    static const std::regex pattern("^(tt|ss|ff)_([0-9])v([0-9]{2})_(n?)([0-9]+)c$");
    std::smatch match;
    if (!std::regex_match(name, match, pattern))
        throw Error("condition " + name + ": not of the form <tt|ss|ff>_<volts>v<hundredths>_<temp>c");
    Condition condition;
    condition.name = name;
    condition.process = match[1];
    condition.vdd = std::stoi(match[2]) + std::stoi(match[3]) / 100.0;
    condition.temperature = std::stoi(match[5]) * (match[4].length() ? -1.0 : 1.0);
    if (match[4].length() && condition.temperature == 0)
        throw Error("condition " + name + ": n0c is not a temperature");
    return condition;
}

}
