#include "cell/arcs.h"

#include <algorithm>
#include <cmath>

#include "cell/function.h"
#include "common/error.h"

namespace orvts::cell {

std::string SideState::label() const
{
    std::string text;
    for (const auto& [pin, level] : levels)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text.empty() ? "none" : text;
}

std::string TimingGroup::id() const
{
    return output + "_" + input + (sense == "positive_unate" ? "_pos" : "_neg");
}

std::vector<std::string> input_pins(const kit::CellInfo& cell)
{
    std::vector<std::string> pins;
    for (const auto& pin : cell.pins)
        if (pin.direction == "input")
            pins.push_back(pin.name);
    return pins;
}

std::vector<std::string> output_pins(const kit::CellInfo& cell)
{
    std::vector<std::string> pins;
    for (const auto& pin : cell.pins)
        if (pin.direction == "output")
            pins.push_back(pin.name);
    return pins;
}

std::vector<std::map<std::string, bool>> all_states(const std::vector<std::string>& inputs)
{
    if (inputs.size() > 16)
        throw Error("all_states: too many inputs");
    std::vector<std::map<std::string, bool>> states;
    const std::size_t count = std::size_t{1} << inputs.size();
    for (std::size_t code = 0; code < count; ++code) {
        std::map<std::string, bool> state;
        for (std::size_t k = 0; k < inputs.size(); ++k)
            state[inputs[k]] = (code >> (inputs.size() - 1 - k)) & 1u;
        states.push_back(state);
    }
    return states;
}

std::string when_expression(const std::map<std::string, bool>& state)
{
    std::string text;
    for (const auto& [pin, level] : state)
        text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return text;
}

std::vector<TimingGroup> derive_groups(const kit::CellInfo& cell)
{
    const auto inputs = input_pins(cell);
    std::vector<TimingGroup> groups;
    for (const auto& pin : cell.pins) {
        if (pin.direction != "output")
            continue;
        if (pin.function.empty())
            throw Error(cell.name + "/" + pin.name + ": output has no function");
        Function function(pin.function);
        for (const auto& name : function.pins())
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                throw Error(cell.name + "/" + pin.name + ": function names " + name + ", which is not an input");

        for (const auto& input : inputs) {
            std::vector<std::string> others;
            for (const auto& other : inputs)
                if (other != input)
                    others.push_back(other);

            TimingGroup positive{pin.name, input, "positive_unate", {}, {}, {}};
            TimingGroup negative{pin.name, input, "negative_unate", {}, {}, {}};
            for (auto state : all_states(others)) {
                state[input] = false;
                bool low = function.evaluate(state);
                state[input] = true;
                bool high = function.evaluate(state);
                state.erase(input);
                if (low == high)
                    continue;
                (high ? positive : negative).states.push_back(SideState{state});
            }

            for (TimingGroup* group : {&positive, &negative}) {
                const kit::TimingGrid* grid = nullptr;
                for (const auto& candidate : pin.grids)
                    if (candidate.related_pin == input && candidate.timing_sense == group->sense)
                        grid = &candidate;
                if (group->states.empty()) {
                    if (grid)
                        throw Error(cell.name + ": the kit times " + input + " to " + pin.name + " as " + group->sense
                                    + ", which the function does not allow");
                    continue;
                }
                if (!grid)
                    throw Error(cell.name + ": the function makes " + input + " to " + pin.name + " " + group->sense
                                + ", and the kit has no such timing group");
                group->index_1 = grid->index_1;
                group->index_2 = grid->index_2;
                groups.push_back(*group);
            }
        }

        for (const auto& grid : pin.grids) {
            bool derived = std::any_of(groups.begin(), groups.end(), [&](const TimingGroup& group) {
                return group.output == pin.name && group.input == grid.related_pin && group.sense == grid.timing_sense;
            });
            if (!derived)
                throw Error(cell.name + ": the kit's group " + grid.related_pin + " to " + pin.name + " "
                            + grid.timing_sense + " does not follow from the function");
        }
    }
    return groups;
}

double worst(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("worst: no side state measured");
    double result = values.front();
    for (double value : values) {
        if (!std::isfinite(value))
            throw Error("worst: a side state measured no finite value");
        result = std::max(result, value);
    }
    return result;
}

}
