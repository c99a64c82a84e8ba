#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "device/extract.h"
#include "kit/model_library.h"
#include "kit/netlist.h"
#include "spice/pool.h"

namespace orvts::device {

inline const std::array<std::string, 5> flavours{"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt",
                                                 "pfet_01v8_hvt"};

struct Device {
    std::string flavour;
    double w = 0;            // um
    double l = 0;            // um, as simulated
    bool cell = false;       // a width and length that the cells use
    bool lab = false;        // a Lab 1 geometry
    bool reference = false;  // a geometry of the device reference's tables
    bool check = false;      // the geometry of the step's Vth check
    double cell_l = 0;       // the cells' length, where the kit has no bin there and l is its least

    bool pmos() const;
    std::string label() const;  // nfet_01v8 0.65/0.15
};

// A cell geometry as the device step simulates it: with no model bin in the kit at its length, at the least length
// of the kit's bins for that width, the cells' length kept in cell_l.
Device cell_device(const std::string& flavour, double w, double l, const std::vector<kit::ModelBin>& bins);

// Every flavour at the cells' geometries of its polarity, each as cell_device gives it, the Lab 1 and device
// reference geometries, and nfet_01v8 0.65/0.15, whose Vth the step checks whether the cells use it or not.
std::vector<Device> plan_devices(const std::map<std::string, kit::CellNetlist>& netlists,
                                 const std::map<std::string, std::vector<kit::ModelBin>>& bins);

constexpr double linear_bias = 0.05;  // V, |VDS| of the threshold curve
constexpr double lab_bias = 0.9;      // V, the Lab 1 saturation bias, VDD/2
constexpr double sweep_stop = 1.95;   // V
constexpr double sweep_step = 0.001;  // V

// |VDS| of each point of a sweep deck: 50 mV, the grid supplies, 0.9 V, then the study's supplies off the grid
std::vector<double> sweep_biases(const std::vector<double>& other_supplies = {});
std::size_t bias_point(double bias, const std::vector<double>& other_supplies = {});

spice::Job sweep_job(const kit::ModelSection& models, double temperature, const std::vector<Device>& devices,
                     const std::vector<double>& other_supplies = {});
// curves[point][device]; each device's applied drain bias is held to the plan
std::vector<std::vector<Curve>> read_sweeps(const spice::Result& result, const std::vector<Device>& devices,
                                            const std::vector<double>& other_supplies = {});

enum class Method { alpha, square };
std::string method_name(Method method);

// one fitted model, played back as a B source beside its transistor
struct Playback {
    std::size_t device = 0;
    Method method = Method::alpha;
    double vth = 0;
    double k = 0;
    double alpha = 2;
};

constexpr int playback_gates = 10;

// gate voltage k of playback_gates, from vth + model_margin to the supply
double playback_gate(const Playback& model, double vdd, int k);

spice::Job playback_job(const kit::ModelSection& models, double vdd, double temperature,
                        const std::vector<Device>& devices, const std::vector<Playback>& playbacks);

struct PlaybackError {
    double gate = 0;        // V
    double transistor = 0;  // A
    double model = 0;       // A
    double error = 0;       // model over transistor, less one
    double at_supply = 0;   // the same at the last gate voltage, the supply
};

// the worst of the ten points of each model, by magnitude
std::vector<PlaybackError> read_playback(const spice::Result& result, const std::vector<Device>& devices,
                                         const std::vector<Playback>& playbacks, double vdd);

}
