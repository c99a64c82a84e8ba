#include "study/frozen_index.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <fstream>
#include <string>
#include <toml++/toml.hpp>

#include "cell/refine.h"
#include "common/error.h"

namespace orvts::study {

namespace {

constexpr double nano = 1e-9;

// the file and the line of a node, as file:line
std::string place(const std::filesystem::path& file, const toml::node& node)
{
    return fmt::format("{}:{}", file.string(), node.source().begin.line);
}

std::vector<double> numbers(const toml::node_view<const toml::node>& node, const std::filesystem::path& file,
                            const toml::node& parent, const std::string& what)
{
    const auto where = place(file, node ? *node.node() : parent) + ": " + what;
    const toml::array* array = node.as_array();
    if (!array || array->size() < 2)
        throw Error(where + " must be a list of at least two numbers");
    std::vector<double> values;
    for (const auto& item : *array) {
        auto value = item.value<double>();
        if (!value)
            throw Error(where + " holds something that is not a number");
        if (!values.empty() && !(*value > values.back()))
            throw Error(where + " does not increase");
        values.push_back(*value);
    }
    return values;
}

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + fmt::format("{:.17g}", value);
    return "[" + text + "]";
}

std::vector<cell::PointSize> read_windows(const toml::table& table, std::size_t points,
                                          const std::filesystem::path& file, const std::string& group)
{
    const toml::array* windows = table["windows"].as_array();
    if (!windows)
        throw Error(place(file, table) + ": group " + group + ": no windows; make them with orvts refine --windows");
    const auto where = place(file, *windows) + ": group " + group;
    if (windows->size() != points)
        throw Error(fmt::format("{}: {} windows for {} points", where, windows->size(), points));
    std::vector<cell::PointSize> sizes;
    for (std::size_t k = 0; k < windows->size(); ++k) {
        const toml::array* entry = (*windows)[k].as_array();
        const auto which = fmt::format("{}: group {}: window {}", place(file, (*windows)[k]), group, k + 1);
        if (!entry || entry->size() != 4)
            throw Error(which + " is not four numbers, each edge's stop and step");
        double values[4];
        for (std::size_t n = 0; n < 4; ++n) {
            const auto value = (*entry)[n].value<double>();
            if (!value)
                throw Error(which + " holds something that is not a number");
            if (!std::isfinite(*value) || !(*value > 0))
                throw Error(which + " holds a value that is not positive");
            values[n] = *value;
        }
        if (!(values[1] < values[0]) || !(values[3] < values[2]))
            throw Error(which + " has a step that is not shorter than its stop");
        sizes.push_back({{values[0], values[1]}, {values[2], values[3]}});
    }
    return sizes;
}

std::string windows_text(const std::vector<cell::PointSize>& windows)
{
    std::string text = "windows = [\n";
    for (const auto& [first, second] : windows)
        text += fmt::format("    [{}, {}, {}, {}],\n", four_figures(first.stop, true), four_figures(first.step, false),
                            four_figures(second.stop, true), four_figures(second.step, false));
    return text + "]\n";
}

}

std::vector<cell::GridPoint> frozen_points(const FrozenGroup& group)
{
    auto points = cell::grid_points(group.index_1, group.index_2);
    points.insert(points.end(), group.checks.begin(), group.checks.end());
    return points;
}

std::map<std::string, FrozenGroup> read_frozen_index(const std::filesystem::path& file, Windows windows)
{
    if (!std::filesystem::exists(file))
        throw Error(file.string() + ": no frozen index; make it with orvts refine");
    toml::table document;
    try {
        document = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}:{}: {}", file.string(), error.source().begin.line, error.description()));
    }
    const toml::array* groups = document["group"].as_array();
    if (!groups || groups->empty())
        throw Error(file.string() + ": no [[group]]");
    std::map<std::string, FrozenGroup> result;
    for (const auto& node : *groups) {
        const toml::table* table = node.as_table();
        if (!table)
            throw Error(place(file, node) + ": a group is not a table");
        FrozenGroup group;
        auto id = (*table)["id"].value<std::string>();
        if (!id)
            throw Error(place(file, node) + ": a group has no id");
        group.id = *id;
        const std::string where = place(file, node) + ": group " + group.id;
        group.index_1 = numbers((*table)["index_1"], file, node, "group " + group.id + " index_1");
        group.index_2 = numbers((*table)["index_2"], file, node, "group " + group.id + " index_2");
        const toml::array* checks = (*table)["checks"].as_array();
        const toml::array* ratios = (*table)["check_ratios"].as_array();
        if (!checks || !ratios || checks->size() != ratios->size() || checks->empty())
            throw Error(where + ": checks and check_ratios must be lists of equal, non-zero length");
        for (std::size_t k = 0; k < checks->size(); ++k) {
            const toml::array* pair = (*checks)[k].as_array();
            auto ratio = (*ratios)[k].value<double>();
            if (!pair || pair->size() != 2 || !(*pair)[0].value<double>() || !(*pair)[1].value<double>() || !ratio)
                throw Error(where + ": a check is not a [slew, load] pair with its ratio");
            group.checks.emplace_back(*(*pair)[0].value<double>(), *(*pair)[1].value<double>());
            group.check_ratios.push_back(*ratio);
        }
        if (windows == Windows::required)
            group.windows = read_windows(*table, frozen_points(group).size(), file, group.id);
        if (!result.emplace(group.id, group).second)
            throw Error(where + ": named twice");
    }
    return result;
}

std::string frozen_index_text(const std::string& cell, const std::vector<FrozenGroup>& groups,
                              const std::string& generator)
{
    std::string text = "# " + generator + "\n";
    text += "# frozen index of " + cell + "; regenerate rather than edit\n";
    for (const auto& group : groups) {
        if (!group.windows.empty() && group.windows.size() != frozen_points(group).size())
            throw Error(fmt::format("{} {}: {} windows for {} points", cell, group.id, group.windows.size(),
                                    frozen_points(group).size()));
        text += "\n[[group]]\n";
        text += "id = \"" + group.id + "\"\n";
        text += "index_1 = " + list(group.index_1) + "\n";
        text += "index_2 = " + list(group.index_2) + "\n";
        std::string checks;
        for (const auto& [slew, load] : group.checks)
            checks += (checks.empty() ? "" : ", ") + fmt::format("[{:.17g}, {:.17g}]", slew, load);
        text += "checks = [" + checks + "]\n";
        text += "check_ratios = " + list(group.check_ratios) + "\n";
        if (!group.windows.empty())
            text += windows_text(group.windows);
    }
    return text;
}

cell::PointSize widest_window(const std::vector<cell::PointSize>& sizes)
{
    if (sizes.empty())
        throw Error("a window over no side states");
    const auto widen = [](cell::EdgeSize& into, const cell::EdgeSize& from) {
        into.stop = std::max(into.stop, from.stop);
        into.step = std::min(into.step, from.step);
    };
    auto widest = sizes.front();
    for (const auto& size : sizes) {
        widen(widest.first, size.first);
        widen(widest.second, size.second);
    }
    return widest;
}

std::vector<cell::PointSize> anchor_windows(const cell::Context& context, const cell::ArcPlan& plan,
                                            const std::vector<cell::GridPoint>& points,
                                            const cell::StateSamples& states)
{
    std::vector<cell::PointSize> windows;
    for (const auto& point : points) {
        const auto found = states.find(point);
        if (found == states.end() || found->second.size() != plan.group.states.size())
            throw Error(fmt::format("{} {}: no anchor values of every side state at ({:g} ns, {:g} pF)",
                                    context.cell.name, plan.group.id(), point.first, point.second));
        std::vector<cell::PointSize> sizes;
        for (const auto& entry : found->second)
            sizes.push_back(cell::size_from_anchor(context, plan, point.first, entry, 1, 1, anchor_margin));
        const auto widest = widest_window(sizes);
        windows.push_back({{widest.first.stop / nano, widest.first.step / nano},
                           {widest.second.stop / nano, widest.second.step / nano}});
    }
    return windows;
}

std::string four_figures(double value, bool up)
{
    if (!std::isfinite(value) || !(value > 0))
        throw Error(fmt::format("a window's stop or step of {} is not positive", value));
    const auto text = fmt::format("{:.3e}", value);
    const auto mark = text.find('e');
    long digits = std::lround(std::stod(text.substr(0, mark)) * 1000);
    int exponent = std::stoi(text.substr(mark + 1)) - 3;
    double rounded = std::stod(fmt::format("{}e{}", digits, exponent));

    // where the nearest four figures would shorten the window, the next ones out
    if (up ? rounded < value : rounded > value) {
        digits += up ? 1 : -1;
        if (digits == 999) {
            digits = 9999;
            exponent -= 1;
        }
        rounded = std::stod(fmt::format("{}e{}", digits, exponent));
    }
    return fmt::format("{:.4g}", rounded);
}

}
