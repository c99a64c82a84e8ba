#pragma once

#include <string>
#include <vector>

#include "spice/pool.h"
#include "study/admission.h"
#include "study/devices.h"
#include "study/direct.h"

namespace orvts::study {

std::string direct_report(const Config& config, const Options& options, const DirectRun& run,
                          const spice::Pool::Totals& totals);

// the ngspice time of the device decks of a condition and of its process's three temperatures, over that of
// the condition's direct tables
struct PredictionCost {
    double device_decks = 0;   // s, at the condition's process and temperature
    double process_decks = 0;  // s, at its process and the three grid temperatures that the temperature model reads
    double direct = 0;         // s, the condition's tables
};
PredictionCost prediction_cost(const DeviceData& devices, const DirectRun& direct, const cell::Condition& condition);

// the device decks' seconds as a percentage of the direct tables' seconds, to two decimals, or "no fresh runs" where
// the tables came from the cache
std::string cost_share(double seconds, double direct);

std::string predictions_report(const Config& config, const Options& options, const Setup& setup,
                               const PredictionRun& run, const DeviceData& devices, const DirectRun& direct);

}
