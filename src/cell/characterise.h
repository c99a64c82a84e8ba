#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/arcs.h"
#include "cell/condition.h"
#include "cell/grid_point.h"
#include "kit/liberty_reader.h"
#include "kit/model_library.h"
#include "kit/netlist.h"
#include "liberty/table.h"
#include "spice/pool.h"

namespace orvts::cell {

enum class TableKind { cell_rise, cell_fall, rise_transition, fall_transition };
constexpr std::array<TableKind, 4> table_kinds{TableKind::cell_rise, TableKind::cell_fall, TableKind::rise_transition,
                                               TableKind::fall_transition};
std::string table_name(TableKind kind);

struct Entry {
    std::array<double, 4> values{};  // ns, in the order of table_kinds
    double rise_energy = 0;          // pJ, internal energy of the output's rising edge
    double fall_energy = 0;          // pJ, of its falling edge
    double& operator[](TableKind kind) { return values[static_cast<std::size_t>(kind)]; }
    double operator[](TableKind kind) const { return values[static_cast<std::size_t>(kind)]; }
};

using Samples = std::map<GridPoint, Entry>;

struct Context {
    kit::CellInfo cell;
    kit::CellNetlist netlist;
    kit::LibertyHeader header;
    kit::ModelSection models;
    Condition condition;
};

// the measured transient of one output edge, where it is sized without a coarse run (s)
struct EdgeSize {
    double stop = 0;
    double step = 0;
};

// both edges of one point in one side state, the input rising first
struct PointSize {
    EdgeSize first, second;
};

struct ArcPlan {
    TimingGroup group;
    std::vector<GridPoint> points;
    int window_doublings = 0;  // each doubles the first, coarse window
    int steps = 40;            // time points over the output transition
    int window_steps = 1000;   // time points over the measured transient at least
    // per side state, in the group's order; a point found here runs one transient per edge, sized as
    // given, and any other point finds its window with a coarse transient first
    std::map<GridPoint, std::vector<PointSize>> sizes;
};

// Sizes a point at another condition from its anchor values in one side state (ns) and the on-current of
// the flavour that drives each output edge, at the anchor over that at the condition. The measured
// transient lasts the ramp and margin times the delay and tail, scaled up where the ratio is above one, and
// its step is the scaled transition over the plan's steps, or its length over window_steps where that is
// longer.
constexpr double size_margin = 1.5;
PointSize size_from_anchor(const Context& context, const ArcPlan& plan, double slew, const Entry& anchor,
                           double fall_ratio, double rise_ratio, double margin = size_margin);

// the full-swing ramp of a straight input per unit of its library slew, by the header's thresholds and derate
double ramp_per_slew(const kit::LibertyHeader& header);

constexpr int max_window_doublings = 3;
// the coarse window of a point (s): 4 ns, four ramps and 80 ns per pF of load, doubled each time the
// output did not cross
double arc_window(double ramp, double load_pf, int doublings);

spice::Job arc_job(const Context& context, const ArcPlan& plan);
// every side state's values at each point, in the group's order of states
using StateSamples = std::map<GridPoint, std::vector<Entry>>;
StateSamples read_arc_states(const spice::Result& result, const ArcPlan& plan, double vdd);
// the worst over the group's side states at each point, energies included
Samples worst_of_states(const StateSamples& states);
Samples read_arc(const spice::Result& result, const ArcPlan& plan, double vdd);

// Internal energy (pJ) of one output edge: the energy drawn from the supply between the input edge's start
// and the end of the transient, less the static current over the same time and, where the output rises,
// less the load's C V^2. charge (C) and static_current (A) are as ngspice gives them for the supply source,
// negative where the supply delivers.
double internal_energy(double charge, double static_current, double span, double vdd, double load_pf,
                       bool output_rises);

struct LeakageRun {
    std::vector<std::map<std::string, bool>> states;
    std::vector<double> power;                                  // nW, from every source
    std::vector<std::map<std::string, double>> output_voltage;  // V
};

spice::Job leakage_job(const Context& context, double gmin);
LeakageRun read_leakage(const spice::Result& result, const Context& context);
// each output settles within 10% of a rail and agrees with its function
void confirm_truth_table(const Context& context, const LeakageRun& run);

// An operating point of every input state, in the order of all_states, that prints the voltage and current
// of the supply and of each input source apart.
spice::Job leakage_currents_job(const Context& context, double gmin);
// nW per state: the power that the sources deliver, -V I of each summed
std::vector<double> read_leakage_currents(const spice::Result& result, const Context& context);

struct PinCapacitance {
    std::string pin;
    double rise = 0;  // pF
    double fall = 0;
    double mean() const { return (rise + fall) / 2; }
};

struct PinCapPlan {
    std::string pin;
    SideState state;
    std::string output;
    double slew = 0;  // ns
    double load = 0;  // pF
};

std::vector<PinCapPlan> pin_cap_plans(const Context& context, const std::vector<TimingGroup>& groups);
spice::Job pin_cap_job(const Context& context, const std::vector<PinCapPlan>& plans);
std::vector<PinCapacitance> read_pin_cap(const spice::Result& result, const std::vector<PinCapPlan>& plans);

// An input pin's edges with the other inputs held where every output stays still, at each slew of the
// kit's index of the pin's first timing group.
struct InputPowerPlan {
    std::string pin;
    SideState state;
    std::vector<double> slews;  // ns
};

struct InputPower {
    std::string pin;
    std::vector<double> slews;  // ns
    std::vector<double> rise;   // pJ, the energy drawn from the supply over a rising input edge
    std::vector<double> fall;
};

// the first state of the other inputs, in the order of all_states, that leaves every output still; pins with
// none are left out
std::vector<InputPowerPlan> input_power_plans(const Context& context, const std::vector<TimingGroup>& groups);
spice::Job input_power_job(const Context& context, const std::vector<InputPowerPlan>& plans);
// fails where an output does not start and end within a tenth of the supply of the same rail
std::vector<InputPower> read_input_power(const spice::Result& result, const Context& context,
                                         const std::vector<InputPowerPlan>& plans);

// One transient in which the planned pin rises and then falls at one slew, each edge measured over its own
// window of the ramp and input_edge_settle, with the supply's power integrated in the deck.
constexpr double input_edge_settle = 2e-9;  // s
spice::Job input_edges_job(const Context& context, const InputPowerPlan& plan, double slew);
struct EdgeEnergies {
    double rise = 0;  // pJ
    double fall = 0;
};
// each edge's energy less the power standing at its window's start over the window
EdgeEnergies read_input_edges(const spice::Result& result, const Context& context, double slew);

// small-signal capacitance over a DC sweep of the pin, integrated over the swing
spice::Job pin_cap_ac_job(const Context& context, const PinCapPlan& plan, int intervals);
double read_pin_cap_ac(const spice::Result& result, double vdd, int intervals);

// The small-signal capacitance of an output held at half the supply, the inputs at the given levels (pF). The
// conducting side adds only a real part, so the imaginary part is the output's capacitance to the AC ground.
spice::Job output_cap_ac_job(const Context& context, const std::string& output,
                             const std::map<std::string, bool>& levels);
double read_output_cap_ac(const spice::Result& result);

// netlist text helpers shared by the decks
std::string spice_number(double value);
std::string cell_connections(const kit::CellNetlist& netlist);

}
