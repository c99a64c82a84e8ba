#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/arcs.h"
#include "cell/condition.h"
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

// one index point of a table: input slew (ns) and output load (pF)
using GridPoint = std::pair<double, double>;

struct Entry {
    std::array<double, 4> values{};  // ns, in the order of table_kinds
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

struct ArcPlan {
    TimingGroup group;
    std::vector<GridPoint> points;
    int window_doublings = 0;  // each doubles the first, coarse window
    int steps = 40;            // time points over the faster output transition
};

constexpr int max_window_doublings = 3;
// the coarse window of a point (s): 4 ns, four ramps and 80 ns per pF of load, doubled each time the
// output did not cross
double arc_window(double ramp, double load_pf, int doublings);

spice::Job arc_job(const Context& context, const ArcPlan& plan);
// the worst over the group's side states at each point
Samples read_arc(const spice::Result& result, const ArcPlan& plan);

struct LeakageRun {
    std::vector<std::map<std::string, bool>> states;
    std::vector<double> power;                                  // nW, from every source
    std::vector<std::map<std::string, double>> output_voltage;  // V
};

spice::Job leakage_job(const Context& context, double gmin);
LeakageRun read_leakage(const spice::Result& result, const Context& context);
// each output settles within 10% of a rail and agrees with its function
void confirm_truth_table(const Context& context, const LeakageRun& run);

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

// small-signal capacitance over a DC sweep of the pin, integrated over the swing
spice::Job pin_cap_ac_job(const Context& context, const PinCapPlan& plan, int intervals);
double read_pin_cap_ac(const spice::Result& result, double vdd, int intervals);

// netlist text helpers shared by the decks
std::string spice_number(double value);
std::string cell_connections(const kit::CellNetlist& netlist);

}
