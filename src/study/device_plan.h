#pragma once

#include <string>
#include <vector>

#include "device/sweeps.h"
#include "kit/model_library.h"
#include "study/config.h"
#include "study/run.h"

namespace orvts::study {

// The devices of the study's cells, with the Lab 1, device reference and check geometries, against the bins of
// models, the section of the grid's first corner. The cells' geometries come from the kit's netlists also in an
// extracted study, whose netlists hold the same flavours and geometries.
std::vector<device::Device> plan_study_devices(const Config& config, const Setup& setup,
                                               const kit::ModelSection& models);

// Every pull-up and pull-down that a single-stage group drives through, at each of its side states and in the
// study's own netlists, must be among devices as cell_device maps it to the bins of models. Throws naming each
// miss by cell, at its line of the study file, group, flavour and geometry.
void check_drive_devices(const Config& config, const Setup& setup, const std::vector<device::Device>& devices,
                         const kit::ModelSection& models);

// the study's planned devices, each drive checked against them; orvts run calls it before anything is simulated
std::vector<device::Device> check_device_plan(const Config& config, const Setup& setup);

}
