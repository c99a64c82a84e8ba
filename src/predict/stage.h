#pragma once

#include <map>
#include <string>

#include "cell/arcs.h"
#include "kit/netlist.h"
#include "predict/parameters.h"

namespace orvts::predict {

// the conducting network of one side of the output stage while the arc's input switches it on
struct Side {
    std::string flavour;  // of the switching device
    double w = 0;         // um, of the switching device
    double l = 0;
    double strength = 0;  // the network's conductance over the switching device's, each device taken as W/L
};

struct StageDrive {
    Side pull_down;
    Side pull_up;
};

// true where the arc's input is a gate of the stage that drives its output and of no stage before it
bool single_stage(const kit::CellNetlist& netlist, const cell::TimingGroup& group);

// levels of the cell's inputs and of the internal nets that follow from them by switch-level evaluation
std::map<std::string, bool> net_levels(const kit::CellNetlist& netlist, const std::map<std::string, bool>& inputs);

// The output stage's pull-down and pull-up with the side state applied and the arc's input conducting.
// Fails where either side has no conducting path to its rail.
StageDrive stage_drive(const kit::CellNetlist& netlist, const cell::TimingGroup& group, const cell::SideState& state);

// a side's saturation current (A) at a gate drive, from its switching device's parameters
double side_current(const Side& side, const Parameters& parameters, double gate_drive);

// The stage's switching threshold (V): the input voltage where the pull-down current at vgs = vin equals the
// pull-up current at vgs = vdd - vin, each by Parameters::current and scaled by its side's strength.
double switching_threshold(const Parameters& down, double down_strength, const Parameters& up, double up_strength,
                           double vdd);

}
