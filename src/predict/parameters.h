#pragma once

#include <array>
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

// The rows of devices.csv, each device (process, supply, temperature, flavour and geometry) once. A condition's
// parameters come from the temperature model of its process and supply, whose three grid temperatures must all have
// a row; the subthreshold slope is taken linear in temperature over those rows.
class DeviceTable {
public:
    static DeviceTable parse(const std::string& text, const std::string& source);

    Parameters at(Method method, const cell::Condition& condition, const std::string& flavour, double w_um,
                  double l_um) const;

private:
    struct Row {
        std::string process;
        double vdd = 0;
        double temperature = 0;
        std::string flavour;
        double w = 0;
        double l = 0;
        double slope = 0;  // mV/decade
        std::array<double, 10> model{};
        std::size_t line = 0;
    };
    std::string source_;
    std::vector<Row> rows_;
};

}
