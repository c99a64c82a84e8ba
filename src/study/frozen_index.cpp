#include "study/frozen_index.h"

#include <fmt/format.h>
#include <fstream>
#include <toml++/toml.hpp>

#include "common/error.h"

namespace orvts::study {

namespace {

std::vector<double> numbers(const toml::node_view<const toml::node>& node, const std::string& where)
{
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

}

std::map<std::string, FrozenGroup> read_frozen_index(const std::filesystem::path& file)
{
    if (!std::filesystem::exists(file))
        throw Error(file.string() + ": no frozen index; make it with orvts refine");
    toml::table document;
    try {
        document = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(file.string() + ": " + std::string(error.description()));
    }
    const toml::array* groups = document["group"].as_array();
    if (!groups || groups->empty())
        throw Error(file.string() + ": no [[group]]");
    std::map<std::string, FrozenGroup> result;
    for (const auto& node : *groups) {
        const toml::table* table = node.as_table();
        if (!table)
            throw Error(file.string() + ": a group is not a table");
        FrozenGroup group;
        auto id = (*table)["id"].value<std::string>();
        if (!id)
            throw Error(file.string() + ": a group has no id");
        group.id = *id;
        const std::string where = file.string() + ": group " + group.id;
        group.index_1 = numbers((*table)["index_1"], where + " index_1");
        group.index_2 = numbers((*table)["index_2"], where + " index_2");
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
        text += "\n[[group]]\n";
        text += "id = \"" + group.id + "\"\n";
        text += "index_1 = " + list(group.index_1) + "\n";
        text += "index_2 = " + list(group.index_2) + "\n";
        std::string checks;
        for (const auto& [slew, load] : group.checks)
            checks += (checks.empty() ? "" : ", ") + fmt::format("[{:.17g}, {:.17g}]", slew, load);
        text += "checks = [" + checks + "]\n";
        text += "check_ratios = " + list(group.check_ratios) + "\n";
    }
    return text;
}

}
