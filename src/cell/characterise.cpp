#include "cell/characterise.h"

#include <cmath>
#include <fmt/format.h>

#include "cell/function.h"
#include "common/error.h"
#include "spice/deck.h"

namespace orvts::cell {

namespace {

constexpr double nano = 1e-9;
constexpr double pico = 1e-12;

// transients
constexpr double edge_start = 20 * pico;  // s, the input edge starts after the operating point has settled
constexpr double window_base = 4 * nano;  // s
constexpr double window_per_ramp = 4;
constexpr double window_per_pf = 80 * nano;  // s of window per pF of load
constexpr int coarse_points = 200;           // time steps over the coarse window
constexpr int tail_transitions = 4;          // output transitions simulated past the delay in the fine transient
// The input pulse stays at its second level for far longer than any window, so that a transient sees one edge.
constexpr double pulse_hold = 1;  // s

// pin capacitance
constexpr double settle_time = 3 * nano;  // s after the input edge, for the charge to come in
constexpr int ramp_steps = 20;
constexpr double largest_step = 1 * pico;  // s

// input power
constexpr double input_settle_time = 1 * nano;  // s after the input edge

// truth table
constexpr double rail_fraction = 0.1;  // an output settles within this fraction of the supply from a rail

struct Thresholds {
    double input_rise, input_fall, output_rise, output_fall;
    double slew_lower, slew_upper;  // fractions of the supply
    double derate;
};

Thresholds thresholds(const kit::LibertyHeader& header)
{
    if (header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall
        || header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall)
        throw Error("the library's rise and fall slew thresholds differ, which the decks do not support");
    Thresholds t{};
    t.input_rise = header.input_threshold_pct_rise / 100;
    t.input_fall = header.input_threshold_pct_fall / 100;
    t.output_rise = header.output_threshold_pct_rise / 100;
    t.output_fall = header.output_threshold_pct_fall / 100;
    t.slew_lower = header.slew_lower_threshold_pct_rise / 100;
    t.slew_upper = header.slew_upper_threshold_pct_rise / 100;
    t.derate = header.slew_derate_from_library;
    if (!(t.slew_upper > t.slew_lower) || !(t.derate > 0))
        throw Error("the library's slew thresholds or derate are unusable");
    return t;
}

// full-swing ramp, in seconds, of a straight input whose library slew is slew_ns
double full_ramp(const Thresholds& t, double slew_ns)
{
    return slew_ns * t.derate / (t.slew_upper - t.slew_lower) * nano;
}

std::string source_name(const std::string& pin)
{
    return "v_" + pin;
}

std::map<std::string, std::string> common_values(const Context& context)
{
    return {
        {"cell", context.cell.name},
        {"condition", context.condition.name},
        {"models", context.models.text()},
        {"subckt", context.netlist.text},
        {"temperature", spice_number(context.condition.temperature)},
        {"vdd", spice_number(context.condition.vdd)},
        {"connections", cell_connections(context.netlist)},
    };
}

std::string level(bool high, double vdd)
{
    return high ? spice_number(vdd) : "0";
}

// pwl sources held at a side state's levels
std::string held_levels(const SideState& state, double vdd)
{
    std::string levels;
    for (const auto& [pin, high] : state.levels)
        levels += "alter @" + source_name(pin) + "[pwl] = [ 0 " + level(high, vdd) + " 1 " + level(high, vdd) + " ]\n";
    return levels;
}

// the placeholders of one straight edge of a pin's pwl source, with its applied slew measured
std::map<std::string, std::string> pwl_edge(const Thresholds& t, const std::string& pin, bool rise, double vdd,
                                            double ramp, double stop, double step)
{
    return {{"pwl_vector", "@" + source_name(pin) + "[pwl]"},
            {"from", level(!rise, vdd)},
            {"to", level(rise, vdd)},
            {"start", spice_number(edge_start)},
            {"end", spice_number(edge_start + ramp)},
            {"stop", spice_number(stop)},
            {"step", spice_number(step)},
            {"pin", pin},
            {"slew_first", spice_number((rise ? t.slew_lower : t.slew_upper) * vdd)},
            {"slew_second", spice_number((rise ? t.slew_upper : t.slew_lower) * vdd)},
            {"edge", rise ? "rise" : "fall"}};
}

// each output at the smallest load of its kit index
std::string least_loads(const Context& context)
{
    std::string loads;
    for (const auto& output : output_pins(context.cell)) {
        double least = 0;
        for (const auto& grid : context.cell.pin(output).grids)
            least = least == 0 ? grid.index_2.front() : std::min(least, grid.index_2.front());
        loads += "cload_" + output + " " + output + " 0 " + spice_number(least * pico) + "\n";
    }
    return loads;
}

// name, deck text, temperature and model files of a job whose points are already planned
void complete(spice::Job& job, const Context& context, const std::string& template_name,
              const std::map<std::string, std::string>& values, const std::string& name)
{
    job.name = context.condition.name + "/" + context.cell.name + "/" + name;
    job.deck = spice::render(spice::read_template(template_name), values, template_name);
    job.expect.temperature = context.condition.temperature;
    for (const auto& [file, digest] : context.models.digests)
        job.inputs.push_back(file);
}

}

std::string table_name(TableKind kind)
{
    switch (kind) {
    case TableKind::cell_rise: return "cell_rise";
    case TableKind::cell_fall: return "cell_fall";
    case TableKind::rise_transition: return "rise_transition";
    default: return "fall_transition";
    }
}

double ramp_per_slew(const kit::LibertyHeader& header)
{
    return full_ramp(thresholds(header), 1) / nano;
}

std::string spice_number(double value)
{
    if (!std::isfinite(value))
        throw Error("a deck value is not finite");
    return fmt::format("{:.9g}", value);
}

std::string cell_connections(const kit::CellNetlist& netlist)
{
    std::string text;
    for (const auto& port : netlist.ports) {
        std::string node = port;
        if (port == "VPWR" || port == "VPB")
            node = "vpwr";
        else if (port == "VGND" || port == "VNB")
            node = "0";
        text += (text.empty() ? "" : " ") + node;
    }
    return text;
}

double arc_window(double ramp, double load_pf, int doublings)
{
    if (doublings < 0 || doublings > max_window_doublings)
        throw Error("the output did not cross within " + std::to_string(max_window_doublings)
                    + " doublings of its window");
    return (window_base + window_per_ramp * ramp + window_per_pf * load_pf) * std::pow(2.0, doublings);
}

spice::Job arc_job(const Context& context, const ArcPlan& plan)
{
    const auto t = thresholds(context.header);
    const double vdd = context.condition.vdd;
    const auto& group = plan.group;
    if (plan.points.empty())
        throw Error(context.cell.name + " " + group.id() + ": no points to simulate");

    std::string side_sources;
    for (const auto& [pin, high] : group.states.front().levels)
        side_sources += source_name(pin) + " " + pin + " 0 dc " + level(high, vdd) + "\n";

    const bool rises_first = group.output_rises_first();
    const std::string out_first = rises_first ? "rise" : "fall";
    const std::string out_second = rises_first ? "fall" : "rise";
    auto crossing
        = [&](const std::string& edge) { return spice_number((edge == "rise" ? t.output_rise : t.output_fall) * vdd); };
    // an edge whose coarse transient leaves the output short of its far slew threshold is not measured
    auto settled = [&](const std::string& edge) {
        return edge == "rise" ? "vecmax(v(" + group.output + ")) > " + spice_number(t.slew_upper * vdd)
                              : "vecmin(v(" + group.output + ")) < " + spice_number(t.slew_lower * vdd);
    };
    auto transition = [&](const std::string& edge) {
        double from = edge == "rise" ? t.slew_lower : t.slew_upper;
        double to = edge == "rise" ? t.slew_upper : t.slew_lower;
        return fmt::format("trig v({0}) val={1} {3}=1 targ v({0}) val={2} {3}=1", group.output,
                           spice_number(from * vdd), spice_number(to * vdd), edge);
    };
    // each input edge starts from the operating point at its initial level, so that no internal node
    // carries charge left over from the other edge
    const std::string rising = fmt::format("meas tran m_d1 trig v({0}) val={2} rise=1 targ v({1}) val={3} {4}=1\n"
                                           "meas tran m_t1 {5}",
                                           group.input, group.output, spice_number(t.input_rise * vdd),
                                           crossing(out_first), out_first, transition(out_first));
    const std::string falling = fmt::format("meas tran m_d2 trig v({0}) val={2} fall=1 targ v({1}) val={3} {4}=1\n"
                                            "meas tran m_t2 {5}",
                                            group.input, group.output, spice_number(t.input_fall * vdd),
                                            crossing(out_second), out_second, transition(out_second));

    const std::string point_template = spice::read_template("arc_point.sp");
    const std::string sized_template = spice::read_template("arc_point_sized.sp");
    std::string points;
    spice::Job job;
    std::vector<std::string> arc_values;
    for (TableKind kind : table_kinds)
        arc_values.push_back(table_name(kind));
    for (const char* edge : {"first", "second"})
        for (const char* value : {"charge", "static", "stop"})
            arc_values.push_back(std::string(edge) + "_" + value);
    for (const auto& [point, sizes] : plan.sizes)
        if (sizes.size() != group.states.size())
            throw Error(context.cell.name + " " + group.id() + ": a point is sized for " + std::to_string(sizes.size())
                        + " side states of " + std::to_string(group.states.size()));
    int index = 0;
    for (std::size_t state_index = 0; state_index < group.states.size(); ++state_index) {
        const auto& state = group.states[state_index];
        std::string side_levels;
        for (const auto& [pin, high] : state.levels)
            side_levels += "alter " + source_name(pin) + " dc = " + level(high, vdd) + "\n";
        for (const auto& [slew, load] : plan.points) {
            const double ramp = full_ramp(t, slew);
            std::map<std::string, std::string> sizing;
            const auto sized = plan.sizes.find({slew, load});
            if (sized != plan.sizes.end()) {
                const auto& size = sized->second.at(state_index);
                sizing = {{"first_stop", spice_number(size.first.stop)},
                          {"first_step", spice_number(size.first.step)},
                          {"second_stop", spice_number(size.second.stop)},
                          {"second_step", spice_number(size.second.step)}};
            } else {
                sizing = {{"window", spice_number(arc_window(ramp, load, plan.window_doublings))},
                          {"coarse_points", std::to_string(coarse_points)},
                          {"steps", std::to_string(plan.steps)},
                          {"window_steps", std::to_string(plan.window_steps)}};
            }
            std::map<std::string, std::string> values{
                {"ramp", spice_number(ramp)},
                {"load", spice_number(load * pico)},
                {"side_levels", side_levels},
                {"vdd", spice_number(vdd)},
                {"start", spice_number(edge_start)},
                {"tail_transitions", std::to_string(tail_transitions)},
                {"hold", spice_number(pulse_hold)},
                {"period", spice_number(2 * pulse_hold)},
                {"measures_rising", rising},
                {"measures_falling", falling},
                {"first_settled", settled(out_first)},
                {"second_settled", settled(out_second)},
                {"input", group.input},
                {"slew_low", spice_number(t.slew_lower * vdd)},
                {"slew_high", spice_number(t.slew_upper * vdd)},
                {"index", std::to_string(index++)},
                {"first_delay", rises_first ? "cell_rise" : "cell_fall"},
                {"first_transition", rises_first ? "rise_transition" : "fall_transition"},
                {"second_delay", rises_first ? "cell_fall" : "cell_rise"},
                {"second_transition", rises_first ? "fall_transition" : "rise_transition"}};
            values.insert(sizing.begin(), sizing.end());
            const bool short_cut = sized != plan.sizes.end();
            points += spice::render(short_cut ? sized_template : point_template, values,
                                    short_cut ? "arc_point_sized.sp" : "arc_point.sp");
            job.expect.points.push_back({vdd, slew * t.derate * nano,
                                         fmt::format("slew {:g} ns, load {:g} pF, {}", slew, load, state.label()),
                                         arc_values});
        }
    }

    auto values = common_values(context);
    values["group"] = group.id();
    values["input"] = group.input;
    values["output"] = group.output;
    values["side_sources"] = side_sources;
    values["points"] = points;
    complete(job, context, "arc_table.sp", values, group.id());
    return job;
}

double internal_energy(double charge, double static_current, double span, double vdd, double load_pf, bool output_rises)
{
    if (!std::isfinite(charge) || !std::isfinite(static_current) || !(span > 0) || !(vdd > 0) || !(load_pf >= 0))
        throw Error("internal energy: a charge, current, time, supply or load is unusable");
    const double drawn = -vdd * charge;
    const double standing = -vdd * static_current * span;
    const double load = output_rises ? load_pf * pico * vdd * vdd : 0;
    return (drawn - standing - load) / pico;
}

StateSamples read_arc_states(const spice::Result& result, const ArcPlan& plan, double vdd)
{
    const std::size_t count = plan.points.size();
    if (result.points.size() != count * plan.group.states.size())
        throw Error(plan.group.id() + ": the run holds " + std::to_string(result.points.size())
                    + " points, and the plan " + std::to_string(count * plan.group.states.size()));
    const bool rises_first = plan.group.output_rises_first();
    StateSamples samples;
    for (std::size_t p = 0; p < count; ++p) {
        auto& states = samples[plan.points[p]];
        for (std::size_t s = 0; s < plan.group.states.size(); ++s) {
            const auto& point = result.points[s * count + p];
            Entry entry;
            for (TableKind kind : table_kinds)
                entry[kind] = point.value(table_name(kind)) / nano;
            for (const std::string edge : {"first", "second"}) {
                const bool rises = (edge == "first") == rises_first;
                (rises ? entry.rise_energy : entry.fall_energy)
                    = internal_energy(point.value(edge + "_charge"), point.value(edge + "_static"),
                                      point.value(edge + "_stop") - edge_start, vdd, plan.points[p].second, rises);
            }
            states.push_back(entry);
        }
    }
    return samples;
}

Samples worst_of_states(const StateSamples& states)
{
    Samples samples;
    for (const auto& [point, entries] : states) {
        Entry entry;
        for (TableKind kind : table_kinds) {
            std::vector<double> values;
            for (const auto& state : entries)
                values.push_back(state[kind]);
            entry[kind] = worst(values);
        }
        std::vector<double> rising, falling;
        for (const auto& state : entries) {
            rising.push_back(state.rise_energy);
            falling.push_back(state.fall_energy);
        }
        entry.rise_energy = worst(rising);
        entry.fall_energy = worst(falling);
        samples[point] = entry;
    }
    return samples;
}

Samples read_arc(const spice::Result& result, const ArcPlan& plan, double vdd)
{
    return worst_of_states(read_arc_states(result, plan, vdd));
}

PointSize size_from_anchor(const Context& context, const ArcPlan& plan, double slew, const Entry& anchor,
                           double fall_ratio, double rise_ratio, double margin)
{
    if (!(fall_ratio > 0) || !(rise_ratio > 0))
        throw Error(context.cell.name + " " + plan.group.id() + ": on-current ratios must be positive");
    if (!(margin >= 1))
        throw Error(context.cell.name + " " + plan.group.id() + ": a window's margin must be at least 1");
    const double ramp = full_ramp(thresholds(context.header), slew);
    // A faster condition does not shorten the window, because a slow ramp's delay follows the switching
    // threshold rather than the current.
    auto edge = [&](bool rises) {
        const double ratio = rises ? rise_ratio : fall_ratio;
        const double delay = anchor[rises ? TableKind::cell_rise : TableKind::cell_fall] * nano;
        const double transition = anchor[rises ? TableKind::rise_transition : TableKind::fall_transition] * nano;
        EdgeSize size;
        size.stop = edge_start + ramp
                    + margin * std::max(ratio, 1.0) * (std::abs(delay) + tail_transitions * transition);
        size.step = std::max(transition * ratio / plan.steps, size.stop / plan.window_steps);
        return size;
    };
    const bool rises_first = plan.group.output_rises_first();
    return {edge(rises_first), edge(!rises_first)};
}

spice::Job leakage_job(const Context& context, double gmin)
{
    const double vdd = context.condition.vdd;
    const auto inputs = input_pins(context.cell);
    std::string sources;
    for (const auto& pin : inputs)
        sources += source_name(pin) + " " + pin + " 0 dc 0\n";

    const std::string point_template = spice::read_template("leakage_point.sp");
    std::string points;
    spice::Job job;
    int index = 0;
    for (const auto& state : all_states(inputs)) {
        std::string levels;
        std::string power = "-(" + spice_number(vdd) + "*i(vpwr)";
        for (const auto& [pin, high] : state) {
            levels += "alter " + source_name(pin) + " dc = " + level(high, vdd) + "\n";
            if (high)
                power += " + " + spice_number(vdd) + "*i(" + source_name(pin) + ")";
        }
        power += ")/1e-9";
        std::string outputs;
        for (const auto& pin : output_pins(context.cell))
            outputs += "let m_out_" + pin + " = v(" + pin + ")\necho \"output_" + pin + " = $&m_out_" + pin + "\"\n";
        points += spice::render(
            point_template,
            {{"levels", levels}, {"power", power}, {"index", std::to_string(index++)}, {"outputs", outputs}},
            "leakage_point.sp");
        std::vector<std::string> names{"leakage"};
        for (const auto& pin : output_pins(context.cell))
            names.push_back("output_" + pin);
        job.expect.points.push_back({vdd, std::nullopt, "inputs " + when_expression(state), names});
    }

    auto values = common_values(context);
    values["gmin"] = spice_number(gmin);
    values["input_sources"] = sources;
    values["points"] = points;
    complete(job, context, "leakage.sp", values, "leakage_gmin" + spice_number(gmin));
    return job;
}

LeakageRun read_leakage(const spice::Result& result, const Context& context)
{
    LeakageRun run;
    run.states = all_states(input_pins(context.cell));
    if (result.points.size() != run.states.size())
        throw Error(context.cell.name + ": the leakage run holds " + std::to_string(result.points.size())
                    + " states, and the cell has " + std::to_string(run.states.size()));
    for (const auto& point : result.points) {
        run.power.push_back(point.value("leakage"));
        std::map<std::string, double> outputs;
        for (const auto& pin : output_pins(context.cell))
            outputs[pin] = point.value("output_" + pin);
        run.output_voltage.push_back(outputs);
    }
    return run;
}

void confirm_truth_table(const Context& context, const LeakageRun& run)
{
    const double vdd = context.condition.vdd;
    for (const auto& pin : context.cell.pins) {
        if (pin.direction != "output")
            continue;
        Function function(pin.function);
        for (std::size_t k = 0; k < run.states.size(); ++k) {
            const double volts = run.output_voltage[k].at(pin.name);
            const std::string where = context.cell.name + "/" + pin.name + " at " + when_expression(run.states[k]);
            bool high;
            if (volts >= (1 - rail_fraction) * vdd)
                high = true;
            else if (volts <= rail_fraction * vdd)
                high = false;
            else
                throw Error(where + ": output settles at " + spice_number(volts) + " V, within neither 10% of a rail");
            if (high != function.evaluate(run.states[k]))
                throw Error(where + ": output is " + (high ? "1" : "0") + ", and the function " + pin.function
                            + " gives " + (high ? "0" : "1"));
        }
    }
}

spice::Job leakage_currents_job(const Context& context, double gmin)
{
    const double vdd = context.condition.vdd;
    const auto inputs = input_pins(context.cell);
    std::string sources, measures;
    for (const auto& pin : inputs) {
        sources += source_name(pin) + " " + pin + " 0 dc 0\n";
        measures += fmt::format("let m_v_{0} = v({0})\nlet m_i_{0} = i({1})\necho \"voltage_{0} = $&m_v_{0}\"\n"
                                "echo \"current_{0} = $&m_i_{0}\"\n",
                                pin, source_name(pin));
    }

    const std::string point_template = spice::read_template("leakage_currents_point.sp");
    std::string points;
    spice::Job job;
    int index = 0;
    for (const auto& state : all_states(inputs)) {
        std::string levels;
        for (const auto& [pin, high] : state)
            levels += "alter " + source_name(pin) + " dc = " + level(high, vdd) + "\n";
        points += spice::render(point_template,
                                {{"levels", levels}, {"inputs", measures}, {"index", std::to_string(index++)}},
                                "leakage_currents_point.sp");
        std::vector<std::string> names{"supply_current"};
        for (const auto& pin : inputs) {
            names.push_back("voltage_" + pin);
            names.push_back("current_" + pin);
        }
        job.expect.points.push_back({vdd, std::nullopt, "inputs " + when_expression(state), names});
    }

    auto values = common_values(context);
    values["gmin"] = spice_number(gmin);
    values["input_sources"] = sources;
    values["points"] = points;
    complete(job, context, "leakage.sp", values, "leakage_currents_gmin" + spice_number(gmin));
    return job;
}

std::vector<double> read_leakage_currents(const spice::Result& result, const Context& context)
{
    const auto inputs = input_pins(context.cell);
    const auto states = all_states(inputs).size();
    if (result.points.size() != states)
        throw Error(context.cell.name + ": the leakage current run holds " + std::to_string(result.points.size())
                    + " states, and the cell has " + std::to_string(states));
    std::vector<double> power;
    for (const auto& point : result.points) {
        double delivered = -point.value("vdd_applied") * point.value("supply_current");
        for (const auto& pin : inputs)
            delivered -= point.value("voltage_" + pin) * point.value("current_" + pin);
        power.push_back(delivered / nano);  // nW
    }
    return power;
}

std::vector<PinCapPlan> pin_cap_plans(const Context& context, const std::vector<TimingGroup>& groups)
{
    std::vector<PinCapPlan> plans;
    for (const auto& pin : input_pins(context.cell)) {
        const TimingGroup* found = nullptr;
        for (const auto& group : groups)
            if (group.input == pin) {
                found = &group;
                break;
            }
        if (!found)
            throw Error(context.cell.name + "/" + pin + ": no timing group, so no state to measure its capacitance in");
        plans.push_back({pin, found->states.front(), found->output, found->index_1.front(), found->index_2.front()});
    }
    return plans;
}

spice::Job pin_cap_job(const Context& context, const std::vector<PinCapPlan>& plans)
{
    const auto t = thresholds(context.header);
    const double vdd = context.condition.vdd;
    const auto inputs = input_pins(context.cell);
    if (plans.empty())
        throw Error(context.cell.name + ": no pin to measure");
    std::string sources;
    for (const auto& pin : inputs)
        sources += source_name(pin) + " " + pin + " 0 pwl(0 0 1 0)\n";

    const std::string point_template = spice::read_template("pin_cap_point.sp");
    std::string points;
    spice::Job job;
    int index = 0;
    for (const auto& plan : plans) {
        const std::string levels = held_levels(plan.state, vdd);
        const double ramp = full_ramp(t, plan.slew);
        const double stop = edge_start + ramp + settle_time;
        for (bool rise : {true, false}) {
            auto values = pwl_edge(t, plan.pin, rise, vdd, ramp, stop, std::min(ramp / ramp_steps, largest_step));
            values.insert({{"levels", levels},
                           {"source", source_name(plan.pin)},
                           {"vdd", spice_number(vdd)},
                           {"index", std::to_string(index++)}});
            points += spice::render(point_template, values, "pin_cap_point.sp");
            job.expect.points.push_back({vdd,
                                         plan.slew * t.derate * nano,
                                         plan.pin + (rise ? " rising" : " falling") + " with " + plan.state.label(),
                                         {"capacitance"}});
        }
    }

    auto values = common_values(context);
    values["input_sources"] = sources;
    values["output"] = plans.front().output;
    values["load"] = spice_number(plans.front().load * pico);
    values["points"] = points;
    complete(job, context, "pin_cap.sp", values, "pin_cap");
    return job;
}

std::vector<PinCapacitance> read_pin_cap(const spice::Result& result, const std::vector<PinCapPlan>& plans)
{
    if (result.points.size() != 2 * plans.size())
        throw Error("pin capacitance: the run holds " + std::to_string(result.points.size()) + " points, and the plan "
                    + std::to_string(2 * plans.size()));
    std::vector<PinCapacitance> caps;
    for (std::size_t k = 0; k < plans.size(); ++k) {
        PinCapacitance cap;
        cap.pin = plans[k].pin;
        cap.rise = result.points[2 * k].value("capacitance") / pico;
        cap.fall = result.points[2 * k + 1].value("capacitance") / pico;
        if (!(cap.rise > 0) || !(cap.fall > 0))
            throw Error("pin capacitance of " + cap.pin + " is not positive");
        caps.push_back(cap);
    }
    return caps;
}

std::vector<InputPowerPlan> input_power_plans(const Context& context, const std::vector<TimingGroup>& groups)
{
    std::vector<InputPowerPlan> plans;
    const auto inputs = input_pins(context.cell);
    std::vector<Function> functions;
    for (const auto& output : output_pins(context.cell))
        functions.emplace_back(context.cell.pin(output).function);
    for (const auto& pin : inputs) {
        std::vector<std::string> others;
        for (const auto& other : inputs)
            if (other != pin)
                others.push_back(other);
        const TimingGroup* first = nullptr;
        for (const auto& group : groups)
            if (group.input == pin && !first)
                first = &group;
        if (!first)
            throw Error(context.cell.name + "/" + pin + ": no timing group, so no slews for its input power");
        for (const auto& levels : all_states(others)) {
            auto low = levels;
            auto high = levels;
            low[pin] = false;
            high[pin] = true;
            bool still = true;
            for (const auto& function : functions)
                still = still && function.evaluate(low) == function.evaluate(high);
            if (still) {
                plans.push_back({pin, SideState{levels}, first->index_1});
                break;
            }
        }
    }
    return plans;
}

spice::Job input_power_job(const Context& context, const std::vector<InputPowerPlan>& plans)
{
    const auto t = thresholds(context.header);
    const double vdd = context.condition.vdd;
    if (plans.empty())
        throw Error(context.cell.name + ": no pin to measure input power on");
    std::string sources;
    for (const auto& pin : input_pins(context.cell))
        sources += source_name(pin) + " " + pin + " 0 pwl(0 0 1 0)\n";
    const std::string loads = least_loads(context);
    std::string measures, echoes;
    for (const auto& output : output_pins(context.cell)) {
        measures += "let m_begin_" + output + " = v(" + output + ")[0]\nlet m_end_" + output + " = v(" + output
                    + ")[length(v(" + output + ")) - 1]\n";
        echoes += "echo \"begin_" + output + " = $&m_begin_" + output + "\"\necho \"end_" + output + " = $&m_end_"
                  + output + "\"\n";
    }

    const std::string point_template = spice::read_template("input_power_point.sp");
    std::string points;
    spice::Job job;
    int index = 0;
    for (const auto& plan : plans) {
        const std::string levels = held_levels(plan.state, vdd);
        for (double slew : plan.slews) {
            const double ramp = full_ramp(t, slew);
            const double stop = edge_start + ramp + input_settle_time;
            for (bool rise : {true, false}) {
                auto values = pwl_edge(t, plan.pin, rise, vdd, ramp, stop, ramp / ramp_steps);
                values.insert({{"levels", levels},
                               {"output_measures", measures},
                               {"output_echoes", echoes},
                               {"index", std::to_string(index++)}});
                points += spice::render(point_template, values, "input_power_point.sp");
                std::vector<std::string> names{"charge", "static"};
                for (const auto& output : output_pins(context.cell)) {
                    names.push_back("begin_" + output);
                    names.push_back("end_" + output);
                }
                job.expect.points.push_back({vdd, slew * t.derate * nano,
                                             fmt::format("{} {} at slew {:g} ns, {}", plan.pin,
                                                         rise ? "rising" : "falling", slew, plan.state.label()),
                                             names});
            }
        }
    }

    auto values = common_values(context);
    values["input_sources"] = sources;
    values["loads"] = loads;
    values["points"] = points;
    complete(job, context, "input_power.sp", values, "input_power");
    return job;
}

std::vector<InputPower> read_input_power(const spice::Result& result, const Context& context,
                                         const std::vector<InputPowerPlan>& plans)
{
    const double vdd = context.condition.vdd;
    std::size_t count = 0;
    for (const auto& plan : plans)
        count += 2 * plan.slews.size();
    if (result.points.size() != count)
        throw Error(context.cell.name + " input power: the run holds " + std::to_string(result.points.size())
                    + " points, and the plan " + std::to_string(count));
    std::vector<InputPower> powers;
    std::size_t k = 0;
    for (const auto& plan : plans) {
        InputPower power{plan.pin, plan.slews, {}, {}};
        for (double slew : plan.slews) {
            for (bool rise : {true, false}) {
                const auto& point = result.points[k++];
                // an output may glitch on the way, but it must start and end at the same rail
                for (const auto& output : output_pins(context.cell)) {
                    const double begin = point.value("begin_" + output);
                    const double end = point.value("end_" + output);
                    const bool low = begin <= rail_fraction * vdd && end <= rail_fraction * vdd;
                    const bool high = begin >= (1 - rail_fraction) * vdd && end >= (1 - rail_fraction) * vdd;
                    if (!low && !high)
                        throw Error(fmt::format("{}/{} goes from {:.3g} V to {:.3g} V while {} {} at slew {:g} ns with "
                                                "{}, which should leave it still",
                                                context.cell.name, output, begin, end, plan.pin,
                                                rise ? "rises" : "falls", slew, plan.state.label()));
                }
                const double span = full_ramp(thresholds(context.header), slew) + input_settle_time;
                (rise ? power.rise : power.fall)
                    .push_back(internal_energy(point.value("charge"), point.value("static"), span, vdd, 0, false));
            }
        }
        powers.push_back(power);
    }
    return powers;
}

spice::Job input_edges_job(const Context& context, const InputPowerPlan& plan, double slew)
{
    const auto t = thresholds(context.header);
    const double vdd = context.condition.vdd;
    const double ramp = full_ramp(t, slew);
    const double rise_from = edge_start;
    const double fall_from = rise_from + ramp + input_edge_settle;
    const double stop = fall_from + ramp + input_edge_settle;

    std::string sources;
    for (const auto& pin : input_pins(context.cell)) {
        if (pin == plan.pin)
            sources += fmt::format("{0} {1} 0 pwl(0 0 {2} 0 {3} {4} {5} {4} {6} 0)\n", source_name(pin), pin,
                                   spice_number(rise_from), spice_number(rise_from + ramp), spice_number(vdd),
                                   spice_number(fall_from), spice_number(fall_from + ramp));
        else if (!plan.state.levels.count(pin))
            throw Error(context.cell.name + "/" + plan.pin + ": the held state gives no level for " + pin);
        else
            sources += source_name(pin) + " " + pin + " 0 dc " + level(plan.state.levels.at(pin), vdd) + "\n";
    }

    spice::Job job;
    for (const char* edge : {"rising", "falling"})
        job.expect.points.push_back({vdd, slew * t.derate * nano,
                                     fmt::format("{} {} at slew {:g} ns, {}", plan.pin, edge, slew, plan.state.label()),
                                     {"energy", "standing"}});
    auto values = common_values(context);
    values["pin"] = plan.pin;
    values["input_sources"] = sources;
    values["loads"] = least_loads(context);
    values["step"] = spice_number(ramp / ramp_steps);
    values["stop"] = spice_number(stop);
    values["slew_low"] = spice_number(t.slew_lower * vdd);
    values["slew_high"] = spice_number(t.slew_upper * vdd);
    values["rise_from"] = spice_number(rise_from);
    values["rise_to"] = spice_number(fall_from);
    values["fall_from"] = spice_number(fall_from);
    values["fall_to"] = spice_number(stop);
    complete(job, context, "input_edges.sp", values, fmt::format("input_edges_{}_{:g}", plan.pin, slew));
    return job;
}

EdgeEnergies read_input_edges(const spice::Result& result, const Context& context, double slew)
{
    if (result.points.size() != 2)
        throw Error(context.cell.name + " input edges: the run holds " + std::to_string(result.points.size())
                    + " points, and the plan 2");
    const double span = full_ramp(thresholds(context.header), slew) + input_edge_settle;
    auto energy = [&](const spice::Point& point) {
        return (point.value("energy") - point.value("standing") * span) / pico;
    };
    return {energy(result.points[0]), energy(result.points[1])};
}

spice::Job pin_cap_ac_job(const Context& context, const PinCapPlan& plan, int intervals)
{
    const double vdd = context.condition.vdd;
    if (intervals < 2)
        throw Error("pin capacitance sweep: at least two intervals");
    std::string sources;
    for (const auto& pin : input_pins(context.cell)) {
        if (pin == plan.pin)
            sources += source_name(pin) + " " + pin + " 0 dc 0 ac 1\n";
        else
            sources += source_name(pin) + " " + pin + " 0 dc " + level(plan.state.levels.at(pin), vdd) + "\n";
    }
    const std::string point_template = spice::read_template("pin_cap_ac_point.sp");
    std::string points;
    spice::Job job;
    for (int k = 0; k <= intervals; ++k) {
        points += spice::render(point_template,
                                {{"source", source_name(plan.pin)},
                                 {"bias", spice_number(vdd * k / intervals)},
                                 {"index", std::to_string(k)}},
                                "pin_cap_ac_point.sp");
        job.expect.points.push_back(
            {std::nullopt, std::nullopt, fmt::format("{} at {:g} V", plan.pin, vdd * k / intervals), {"capacitance"}});
    }
    auto values = common_values(context);
    values["input_sources"] = sources;
    values["output"] = plan.output;
    values["load"] = spice_number(plan.load * pico);
    values["points"] = points;
    values["pin"] = plan.pin;
    complete(job, context, "pin_cap_ac.sp", values, "pin_cap_ac_" + plan.pin);
    return job;
}

double read_pin_cap_ac(const spice::Result& result, double vdd, int intervals)
{
    if (result.points.size() != static_cast<std::size_t>(intervals + 1))
        throw Error("pin capacitance sweep: the run holds " + std::to_string(result.points.size())
                    + " points, and the plan " + std::to_string(intervals + 1));
    double charge = 0;
    const double step = vdd / intervals;
    for (int k = 0; k < intervals; ++k)
        charge += (result.points[k].value("capacitance") + result.points[k + 1].value("capacitance")) / 2 * step;
    return charge / vdd / pico;
}

spice::Job output_cap_ac_job(const Context& context, const std::string& output,
                             const std::map<std::string, bool>& levels)
{
    const double vdd = context.condition.vdd;
    std::string sources;
    for (const auto& pin : input_pins(context.cell)) {
        const auto found = levels.find(pin);
        if (found == levels.end())
            throw Error(context.cell.name + " output capacitance: no level for " + pin);
        sources += source_name(pin) + " " + pin + " 0 dc " + level(found->second, vdd) + "\n";
    }
    spice::Job job;
    job.expect.points.push_back({std::nullopt, std::nullopt, output + " at half the supply", {"capacitance"}});
    auto values = common_values(context);
    values["input_sources"] = sources;
    values["output"] = output;
    values["bias"] = spice_number(vdd / 2);
    complete(job, context, "output_cap_ac.sp", values, "output_cap_ac_" + output);
    return job;
}

double read_output_cap_ac(const spice::Result& result)
{
    if (result.points.size() != 1)
        throw Error("output capacitance: the run holds " + std::to_string(result.points.size())
                    + " points, and the plan 1");
    return result.points.front().value("capacitance") / pico;
}

}
