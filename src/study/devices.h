#pragma once

#include <array>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "device/sweeps.h"
#include "study/config.h"
#include "study/run.h"
#include "study/steps.h"

namespace orvts::study {

struct SupplyFits {
    double slope = 0;  // mV/decade
    device::AlphaPower alpha;
    device::SquareLaw square;
};

struct DeviceFits {
    device::Threshold threshold;         // on the 50 mV curve
    std::array<SupplyFits, 3> supplies;  // on the curve at each grid supply
    double lab_slope = 0;                // on the 0.9 V curve, Lab 1 devices only
    device::SquareLaw lab_square;
};

struct SupplyModel {
    device::PowerOfTemperature alpha_k;
    device::LinearInTemperature alpha;
    device::PowerOfTemperature square_k;
    device::LinearInTemperature square_vth;
};

// the temperature model of one device at one process corner
struct DeviceModel {
    device::LinearInTemperature vth;
    std::array<SupplyModel, 3> supplies;
};

// the worst playback error of one model at one condition
struct PlaybackResult {
    std::string condition;
    std::size_t device = 0;
    device::Method method = device::Method::alpha;
    std::optional<device::PlaybackError> error;  // none where the model's range starts above the supply
    double low = 0;                              // V, where the range starts
};

struct DeviceData {
    std::vector<device::Device> devices;
    // [process][temperature][point][device], processes and temperatures in the grid's order
    std::vector<std::vector<std::vector<std::vector<device::Curve>>>> curves;
    std::vector<std::vector<std::vector<DeviceFits>>> fits;          // [process][temperature][device]
    std::vector<std::vector<DeviceModel>> models;                    // [process][device]
    std::vector<PlaybackResult> playback;                            // every model at every condition of the grid
    std::map<std::pair<std::string, double>, double> sweep_seconds;  // (process, temperature), none when cached
    bool holds = true;                                               // the step's own checks
};

// the played-back row of greatest error magnitude that `take` accepts, the first of equals; at_supply
// compares the errors at the supply instead of the worst ones
std::optional<PlaybackResult> worst_playback(const std::vector<PlaybackResult>& rows,
                                             const std::function<bool(const PlaybackResult&)>& take,
                                             bool at_supply = false);

constexpr double least_vth_spread = 0.050;  // V, nfet_01v8 at W 0.65 um between -40 and 125 C at tt
bool vth_spread_holds(double cold, double hot);

struct Labelled {
    std::string label;
    double value = 0;
};

// the greatest value, the first of equals
Labelled greatest(const std::vector<Labelled>& values);

// Lab 1, Table 18.2: the ZTC point of the 5/0.5 NMOS at tt
constexpr double ztc_mark_gate = 0.934;        // V
constexpr double ztc_mark_current = 24.7;      // uA/um
constexpr double ztc_gate_tolerance = 0.005;   // V
constexpr double ztc_current_tolerance = 0.5;  // uA/um
bool meets_ztc_mark(double gate, double current_per_um);

// |ID| of the first cell geometry of a flavour at |VGS| = |VDS| = the supply of a condition of the grid
double on_current(const DeviceData& data, const std::string& flavour, const cell::Condition& condition);

// the fitted parameters and temperature models of every device at every condition of the grid
std::string devices_csv(const DeviceData& data);

// devices.csv, playback.csv and devices.md, in the output folder
const std::vector<std::filesystem::path>& device_outputs();

// curves, fits, temperature models and playback, with the device outputs set in outputs
DeviceData run_devices(const Config& config, const Options& options, const Setup& setup, spice::Pool& pool,
                       Outputs& outputs);
int devices_study(const Config& config, const Options& options);

}
