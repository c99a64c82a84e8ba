#pragma once

#include <array>
#include <optional>
#include <string>
#include <vector>

#include "cell/condition.h"

namespace orvts::predict {

enum class Method { alpha, square };
constexpr std::array<Method, 2> methods{Method::alpha, Method::square};
std::string method_name(Method method);  // alpha, square

// one flavour and geometry at one condition, as one method models it
struct Parameters {
    double vth = 0;    // V
    double k = 0;      // A/V^alpha
    double alpha = 2;  // 2 for the square law
    double slope = 0;  // V per decade below threshold

    // K (gate - vth)^alpha; refuses a gate below vth + device::model_margin
    double saturation(double gate) const;
    // the saturation model down to vth + device::model_margin and the subthreshold exponential below it
    double current(double gate) const;
};

// a flavour's parameters at a condition by one method, or the reason that a fit it needs is missing
struct Law {
    std::optional<Parameters> parameters;
    std::string missing;  // the reason of devices.csv, where parameters is none
};

// The rows of devices.csv, each device (process, supply, temperature, flavour and geometry) once. A condition's
// parameters come from the temperature model of its process and supply, whose three grid temperatures must all have
// a row; the subthreshold slope is taken linear in temperature over those rows. A row leaves the fields of a missing
// fit or model empty and gives the reason in its last column.
class DeviceTable {
public:
    static DeviceTable parse(const std::string& text, const std::string& source);

    // a law whose fields are empty in a row of a grid temperature is missing, with that row's reason, the first in
    // the grid's order
    Law at(Method method, const cell::Condition& condition, const std::string& flavour, double w_um,
           double l_um) const;

private:
    struct Row {
        std::string process;
        double vdd = 0;
        double temperature = 0;
        std::string flavour;
        double w = 0;
        double l = 0;
        std::optional<double> slope;  // mV/decade
        std::array<std::optional<double>, 10> model{};
        std::string reason;
        std::size_t line = 0;
    };
    std::string source_;
    std::vector<Row> rows_;
};

}
