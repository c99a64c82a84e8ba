#pragma once

#include <string>
#include <vector>

#include "common/error.h"

namespace orvts::device {

// drain current against gate voltage, both as magnitudes, the gate voltage rising
struct Curve {
    std::vector<double> vgs;  // V
    std::vector<double> id;   // A

    double current_at(double gate) const;   // linear between points; throws outside the sweep
    double gate_for(double current) const;  // first crossing, linear; throws where it is never reached
    double gm_at(double gate) const;        // derivative_points slope at the nearest point
};

constexpr int derivative_points = 21;
constexpr int least_fit_points = 5;
constexpr double model_margin = 0.1;         // V above Vth where a device model starts to answer
constexpr double square_window_start = 0.1;  // V above Vth
constexpr double square_window_end = 0.4;
constexpr double alpha_window_start = 0.2;  // V above Vth, up to the supply

struct Line {
    double slope = 0;
    double intercept = 0;
};

// least squares through the points; fewer than `least` points throws, naming what was fitted
Line fit_line(const std::vector<double>& x, const std::vector<double>& y, const std::string& what,
              int least = least_fit_points);

struct Threshold {
    double vth = 0;   // V, the tangent at greatest gm extended to zero current
    double gate = 0;  // V, where gm is greatest
    double gm = 0;    // S
};

Threshold max_gm_threshold(const Curve& linear);

// least dVGS/dlog10(ID) below vth, in mV per decade
double subthreshold_slope(const Curve& saturation, double vth);

struct SquareLaw {
    double k = 0;         // A/V^2, ID = k (VGS - vth)^2
    double vth = 0;       // V
    double residual = 0;  // rms relative current error over the window
    int points = 0;

    double current(double gate) const;  // refuses a gate below vth + model_margin
};

// sqrt(ID) against VGS from vth + 0.1 to vth + 0.4 V
SquareLaw fit_square_law(const Curve& saturation, double vth);

struct AlphaPower {
    double k = 0;  // A/V^alpha, ID = k (VGS - vth)^alpha
    double alpha = 0;
    double vth = 0;       // V, from the 50 mV curve
    double residual = 0;  // rms relative current error over the window
    int points = 0;

    double current(double gate) const;  // refuses a gate below vth + model_margin
};

// A fit window that the supply cuts too short to fit. A supply below Vth + alpha_window_start leaves the alpha-power
// window empty, so the fit is missing there rather than wrong; every other failure of a fit is a fault of its curve.
class ShortWindow : public Error {
public:
    using Error::Error;
};

// log ID against log(VGS - vth) from vth + 0.2 V to the supply; a window of fewer than least_fit_points throws
// ShortWindow
AlphaPower fit_alpha_power(const Curve& saturation, double vth, double vdd);

struct TemperatureSample {
    double celsius = 0;
    double value = 0;
};

// value(T) = at_27 + per_kelvin (T - 27 C)
struct LinearInTemperature {
    double at_27 = 0;
    double per_kelvin = 0;
    double at(double celsius) const;
};

// value(T) = at_27 (T / 300.15 K)^-m
struct PowerOfTemperature {
    double at_27 = 0;
    double m = 0;
    double at(double celsius) const;
};

constexpr int temperature_fit_points = 3;  // the grid's temperatures

LinearInTemperature fit_linear_in_temperature(const std::vector<TemperatureSample>& samples, const std::string& what);
PowerOfTemperature fit_power_of_temperature(const std::vector<TemperatureSample>& samples, const std::string& what);

struct Crossing {
    bool found = false;
    double gate = 0;     // V
    double current = 0;  // A, where the curves cross
    double ratio = 0;    // hot over cold current at the end of the sweep, where they do not cross
};

// where the hot curve falls below the cold one; the two must share their gate voltages
Crossing temperature_crossing(const Curve& cold, const Curve& hot);

// current of another corner at the gate voltage where the typical curve carries `current`, over `current`
double corner_ratio(const Curve& typical, const Curve& other, double current);

struct SquareLawBias {
    double overdrive = 0;  // V
    double gate = 0;       // V, |VTH| + VOV
    double gm = 0;         // S, 2 ID / VOV
};

// uCox = 2 k L / W of a square-law fit
double mobility_capacitance(const SquareLaw& fit, double w_um, double l_um);

// the Lab 1 hand calculation: VOV = sqrt(2 ID / (uCox W/L))
SquareLawBias square_law_bias(double current, double ucox, double w_um, double l_um, double vth);

}
