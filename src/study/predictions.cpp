#include "study/predictions.h"

#include <algorithm>
#include <fmt/format.h>

#include "cell/refine.h"
#include "common/error.h"
#include "device/extract.h"

namespace orvts::study {

using cell::TableKind;

namespace {

constexpr double milli = 1e3;  // A to mA

bool output_rises(TableKind kind)
{
    return kind == TableKind::cell_rise || kind == TableKind::rise_transition;
}

bool is_delay(TableKind kind)
{
    return kind == TableKind::cell_rise || kind == TableKind::cell_fall;
}

// the entries of one table at the grid points of an index
std::vector<predict::Sample> grid_samples(const cell::Samples& samples, TableKind kind,
                                          const std::vector<double>& index_1, const std::vector<double>& index_2)
{
    std::vector<predict::Sample> list;
    for (const auto& [point, entry] : samples)
        if (std::find(index_1.begin(), index_1.end(), point.first) != index_1.end()
            && std::find(index_2.begin(), index_2.end(), point.second) != index_2.end())
            list.push_back({point.first, point.second, entry[kind]});
    return list;
}

}

bool predicted_group(const kit::CellNetlist& netlist, const cell::TimingGroup& group)
{
    return predict::single_stage(netlist, group);
}

std::string stages_reason(const cell::TimingGroup& group)
{
    return "not predicted: " + group.input + " reaches " + group.output + " through more than one stage";
}

std::size_t model_state(const cell::StateSamples& states, const std::vector<double>& index_1,
                        const std::vector<double>& index_2, TableKind kind)
{
    std::vector<std::size_t> counts;
    for (double slew : index_1)
        for (double load : index_2) {
            const auto found = states.find({slew, load});
            if (found == states.end())
                throw Error(fmt::format("the anchor has no side states at {:g} ns and {:g} pF", slew, load));
            const auto& entries = found->second;
            if (counts.empty())
                counts.assign(entries.size(), 0);
            if (entries.size() != counts.size() || entries.empty())
                throw Error("the anchor's side states differ in number between points");
            std::size_t slowest = 0;
            for (std::size_t s = 1; s < entries.size(); ++s)
                if (entries[s][kind] > entries[slowest][kind])
                    slowest = s;
            ++counts[slowest];
        }
    if (counts.empty())
        throw Error("a table with no entries has no model state");
    return static_cast<std::size_t>(std::max_element(counts.begin(), counts.end()) - counts.begin());
}

OperatingPoint operating_point(const predict::DeviceTable& devices, predict::Method method,
                               const cell::Condition& condition, const predict::StageDrive& drive, bool rises)
{
    const auto down_law = devices.at(method, condition, drive.pull_down.flavour, drive.pull_down.w, drive.pull_down.l);
    const auto up_law = devices.at(method, condition, drive.pull_up.flavour, drive.pull_up.w, drive.pull_up.l);
    const auto& side = rises ? drive.pull_up : drive.pull_down;

    OperatingPoint point;
    point.flavour = side.flavour;

    // the switching threshold needs both sides' laws, the driving side's named first
    const auto& other = rises ? drive.pull_down : drive.pull_up;
    for (const auto& [device, law] : {std::pair{&side, rises ? &up_law : &down_law},
                                      std::pair{&other, rises ? &down_law : &up_law}})
        if (!law->parameters) {
            point.outside = fmt::format("outside the model's range: {} {:g}/{:g} has no law by method {} at {} "
                                        "({:.2f} V), as a fit is missing: {}",
                                        device->flavour, device->w, device->l, predict::method_name(method),
                                        condition.name, condition.vdd, law->missing);
            return point;
        }
    const auto& down = *down_law.parameters;
    const auto& up = *up_law.parameters;
    const auto& driving = rises ? up : down;
    const double start = driving.vth + device::model_margin;
    if (condition.vdd < start) {
        point.outside = fmt::format("outside the model's range: {} has Vth {:.3f} V by method {} at {}, so the "
                                    "model starts at {:.3f} V, above the supply",
                                    side.flavour, driving.vth, predict::method_name(method), condition.name, start);
        return point;
    }
    auto& at = point.operating;
    at.vdd = condition.vdd;
    at.v = driving.vth / condition.vdd;
    at.alpha = driving.alpha;
    at.current = milli * predict::side_current(side, driving, condition.vdd);
    at.vm = predict::switching_threshold(down, drive.pull_down.strength, up, drive.pull_up.strength, condition.vdd);
    at.crossover = milli * drive.pull_down.strength * down.current(at.vm);
    return point;
}

TablePrediction predict_table(const predict::DeviceTable& devices, predict::Method method,
                              const cell::Condition& anchor, const cell::Condition& condition,
                              const predict::StageDrive& drive, const cell::TimingGroup& group, TableKind kind,
                              const kit::LibertyHeader& header, const cell::Samples& anchor_samples,
                              const std::vector<double>& index_1, const std::vector<double>& index_2)
{
    TablePrediction table;
    table.kind = kind;
    const bool rises = output_rises(kind);
    const auto at_anchor = operating_point(devices, method, anchor, drive, rises);
    const auto at = operating_point(devices, method, condition, drive, rises);
    table.flavour = at.flavour;
    table.outside = at.outside.empty() ? at_anchor.outside : at.outside;
    if (!table.outside.empty())
        return table;
    table.anchor = at_anchor.operating;
    table.at = at.operating;
    table.shape.delay = is_delay(kind);
    table.shape.input_rises = rises == group.output_rises_first();
    table.shape.input_threshold
        = (table.shape.input_rises ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
    table.shape.ramp_per_slew = cell::ramp_per_slew(header);
    table.fit = predict::fit_table(table.shape, table.anchor, grid_samples(anchor_samples, kind, index_1, index_2));
    return table;
}

std::vector<ArcPrediction> predict_arcs(const Config& config, const Setup& setup, const predict::DeviceTable& devices,
                                        const ResultsByCondition& results)
{
    const auto anchor_condition = cell::Condition::parse(config.anchor);
    const auto& header = setup.library.header;
    std::vector<ArcPrediction> arcs;
    for (auto method : config.methods)
        for (const auto& name : config.conditions) {
            if (name == config.anchor)
                continue;
            const auto condition = cell::Condition::parse(name);
            for (const auto& cell : config.cells) {
                const auto& netlist = setup.netlists.at(cell);
                const auto& anchor = results.at(config.anchor).at(cell);
                const auto& direct = results.at(name).at(cell);
                for (const auto& group : setup.groups.at(cell)) {
                    const auto id = group.id();
                    ArcPrediction arc;
                    arc.method = method;
                    arc.condition = name;
                    arc.cell = cell;
                    arc.group = id;
                    if (!predicted_group(netlist, group)) {
                        arc.omission = Omission::stages;
                        arc.reason = stages_reason(group);
                        arcs.push_back(arc);
                        continue;
                    }

                    const auto& index_1 = anchor.index_1.at(id);
                    const auto& index_2 = anchor.index_2.at(id);
                    const auto& anchor_samples = anchor.samples.at(id);
                    arc.index_1 = index_1;
                    arc.index_2 = index_2;
                    for (const auto& point : cell::grid_points(index_1, index_2)) {
                        const auto found = direct.samples.at(id).find(point);
                        if (found == direct.samples.at(id).end())
                            throw Error(fmt::format("{} {} at {} has no direct energies at {:g} ns and {:g} pF",
                                                    short_name(cell), id, name, point.first, point.second));
                        arc.samples[point] = found->second;
                    }
                    for (auto kind : cell::table_kinds) {
                        const auto& state = group.states.at(model_state(anchor.states.at(id), index_1, index_2, kind));
                        auto table = predict_table(devices, method, anchor_condition, condition,
                                                   predict::stage_drive(netlist, group, state), group, kind, header,
                                                   anchor_samples, index_1, index_2);
                        table.state = state.label();
                        if (!table.outside.empty()) {
                            arc.omission = Omission::outside;
                            arc.reason = table.outside;
                            break;
                        }
                        for (auto& [point, entry] : arc.samples)
                            entry[kind] = predict::predict_entry(table.shape, table.fit, table.anchor, table.at,
                                                                 point.first, point.second)
                                              .total();
                        arc.tables.push_back(table);
                    }
                    if (arc.omission != Omission::none) {
                        arc.samples.clear();
                        arc.tables.clear();
                    }
                    arcs.push_back(arc);
                }
            }
        }
    return arcs;
}

}
