#pragma once

#include <array>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/condition.h"
#include "device/sweeps.h"
#include "study/config.h"
#include "study/run.h"
#include "study/steps.h"

namespace orvts::study {

struct SupplyFits {
    double slope = 0;                         // mV/decade
    std::optional<device::AlphaPower> alpha;  // none where the supply leaves its window too short
    std::string alpha_missing;                // the fit's own message where it is none
    device::SquareLaw square;
};

struct DeviceFits {
    device::Threshold threshold;       // on the 50 mV curve
    std::vector<SupplyFits> supplies;  // on the curve at each supply of DeviceData::supplies
    double lab_slope = 0;              // on the 0.9 V curve, Lab 1 devices only
    device::SquareLaw lab_square;
};

struct AlphaModel {
    device::PowerOfTemperature k;
    device::LinearInTemperature alpha;
};

struct SupplyModel {
    std::optional<AlphaModel> alpha;  // none where the alpha-power fit of a grid temperature is missing
    std::string alpha_missing;        // that fit's reason, the first in the grid's order
    device::PowerOfTemperature square_k;
    device::LinearInTemperature square_vth;
};

// the temperature model of one device at one process corner, fitted over the grid temperatures
struct DeviceModel {
    device::LinearInTemperature vth;
    std::vector<SupplyModel> supplies;  // at each supply of DeviceData::supplies
};

// the worst playback error of one model at one condition
struct PlaybackResult {
    std::string condition;
    std::size_t device = 0;
    device::Method method = device::Method::alpha;
    // none where the model's range starts above the supply or the model is missing
    std::optional<device::PlaybackError> error;
    double low = 0;       // V, where the range starts
    std::string missing;  // the missing model's reason
};

struct DeviceData {
    std::vector<device::Device> devices;
    // the grid's supplies and temperatures first, then those of the study's conditions off the grid, ascending
    std::vector<double> supplies{cell::grid_supplies.begin(), cell::grid_supplies.end()};
    std::vector<double> temperatures{cell::grid_temperatures.begin(), cell::grid_temperatures.end()};
    // [process][temperature][point][device], processes in the grid's order
    std::vector<std::vector<std::vector<std::vector<device::Curve>>>> curves;
    std::vector<std::vector<std::vector<DeviceFits>>> fits;          // [process][temperature][device]
    std::vector<std::vector<DeviceModel>> models;                    // [process][device]
    std::vector<PlaybackResult> playback;                            // every model at every condition of the grid
    std::vector<double> other_supplies() const;                      // the supplies off the grid
    std::size_t supply_index(double vdd) const;
    std::size_t temperature_index(double temperature) const;
    std::map<std::pair<std::string, double>, double> sweep_seconds;  // (process, temperature), none when cached
    bool holds = true;                                               // the step's own checks
    std::vector<std::string> failures;                               // the report's rows of checks that fail
};

// the played-back row of greatest error magnitude that `take` accepts, the first of equals; at_supply
// compares the errors at the supply instead of the worst ones
std::optional<PlaybackResult> worst_playback(const std::vector<PlaybackResult>& rows,
                                             const std::function<bool(const PlaybackResult&)>& take,
                                             bool at_supply = false);

constexpr double least_vth_spread = 0.050;  // V, nfet_01v8 at W 0.65 um between -40 and 125 C at tt
bool vth_spread_holds(double cold, double hot);

// ss and ff current at 27 C and |VDS| = 0.9 V, at the gate voltage that carries 50 uA at tt, over 50 uA
struct CornerRatios {
    double gate = 0;  // V, at tt
    double ss = 0;
    double ff = 0;
};

// the figures of one device's row of the ZTC and corner table
struct CornerFigures {
    std::string label;
    double w = 0;                         // um
    std::array<device::Crossing, 3> ztc;  // tt, ss and ff at |VDS| = 0.9 V
    double reach = 0;                     // A, the tt current at 27 C at the end of the sweep
    std::optional<CornerRatios> ratios;   // none where the tt curve never reaches 50 uA
    double ss_shift = 0;                  // V, Vth at ss less Vth at tt, 50 mV curves at 27 C
    double ff_shift = 0;                  // V, the same at ff
};

CornerFigures corner_figures(const DeviceData& data, std::size_t device);

// the ss ratio below 1 and the ff ratio above it where they are defined, the ss shift positive and the ff one negative
bool corner_sense_holds(const CornerFigures& figures);

// the table's head and a device's row, both ending in a newline
std::string corner_table_head();
std::string corner_row(const CornerFigures& figures);

// the alpha-power model's error at the supply, either way, over every playback of the grid
constexpr double alpha_supply_bound = 0.10;

struct CheckLine {
    std::string row;  // a row of the report's table of checks
    bool holds = false;
};

// every device in the corner sense; there must be one device with ratios
CheckLine corner_sense_check(const std::vector<CornerFigures>& corners);

// the worst alpha-power error at the supply within alpha_supply_bound; no alpha-power playback fails, and the row
// counts the alpha-power models that are missing
CheckLine alpha_supply_check(const std::vector<PlaybackResult>& rows, const std::vector<device::Device>& devices);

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

// adds the supplies and temperatures of the conditions that lie off the grid, each once
void add_conditions_off_the_grid(DeviceData& data, const std::vector<std::string>& conditions);

// |ID| of the first cell geometry of a flavour at |VGS| = |VDS| = the supply of a condition whose supply and
// temperature the device decks ran at
double on_current(const DeviceData& data, const std::string& flavour, const cell::Condition& condition);

// The fits on the curve at one supply. The alpha-power window ends at the supply, so a supply that cuts it short
// leaves that fit missing with its message. The other windows do not depend on the supply, and every other failure
// throws.
SupplyFits fit_supply(const device::Curve& curve, double vth, double vdd);

// "pfet_01v8_hvt 5/0.5 at ss_1v00_n40c (1.00 V): " and the message of a fit that is missing there
std::string missing_reason(const device::Device& device, const std::string& process, double vdd, double temperature,
                           const std::string& message);

// one fit that could not be made at a process, supply and temperature
struct MissingFit {
    std::size_t device = 0;
    std::string condition;
    double vdd = 0;
    std::string fit;      // alpha power
    std::string message;  // the fit's own
};

// every missing fit, by process, supply, temperature and device, in the device decks' order
std::vector<MissingFit> missing_fits(const DeviceData& data);

// the fitted parameters and temperature models of every device at every process, supply and temperature of the
// device decks; a missing fit or model leaves its fields empty, and the last column gives the reason
std::string devices_csv(const DeviceData& data);

// devices.csv, playback.csv and devices.md, in the output folder
const std::vector<std::filesystem::path>& device_outputs();

// curves, fits, temperature models and playback, with the device outputs set in outputs
DeviceData run_devices(const Config& config, const Options& options, const Setup& setup, spice::Pool& pool,
                       Outputs& outputs);
int devices_study(const Config& config, const Options& options);

}
