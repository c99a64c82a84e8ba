#include "study/config.h"

#include <algorithm>
#include <set>
#include <toml++/toml.hpp>

#include "cell/condition.h"
#include "common/error.h"

namespace orvts::study {

namespace {

std::string text(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<std::string>();
    if (!value || value->empty())
        throw Error(where + ": " + key + " must be a non-empty string");
    return *value;
}

std::vector<std::string> list(const toml::table& table, const std::string& key, const std::string& where)
{
    const toml::array* array = table[key].as_array();
    if (!array || array->empty())
        throw Error(where + ": " + key + " must be a non-empty list of strings");
    std::vector<std::string> items;
    for (const auto& node : *array) {
        auto value = node.value<std::string>();
        if (!value)
            throw Error(where + ": " + key + " holds something that is not a string");
        if (std::find(items.begin(), items.end(), *value) != items.end())
            throw Error(where + ": " + key + " names " + *value + " twice");
        items.push_back(*value);
    }
    return items;
}

}

Config read_config(const std::filesystem::path& file)
{
    toml::table document;
    try {
        document = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(file.string() + ": " + std::string(error.description()));
    }
    const std::string where = file.string();
    static const std::set<std::string> known{"name", "kit", "anchor", "cells", "conditions", "index", "output"};
    const toml::table* study = document["study"].as_table();
    if (!study)
        throw Error(where + ": no [study] table");
    for (const auto& [key, node] : document)
        if (key.str() != "study")
            throw Error(where + ": unknown table or key " + std::string(key.str()));
    for (const auto& [key, node] : *study)
        if (!known.count(std::string(key.str())))
            throw Error(where + ": unknown key study." + std::string(key.str()));

    Config config;
    config.file = file;
    config.name = text(*study, "name", where);
    config.kit = text(*study, "kit", where);
    config.anchor = text(*study, "anchor", where);
    config.cells = list(*study, "cells", where);
    config.conditions = list(*study, "conditions", where);
    config.index = text(*study, "index", where);
    config.output = text(*study, "output", where);
    for (const auto& condition : config.conditions)
        cell::Condition::parse(condition);
    cell::Condition::parse(config.anchor);
    if (std::find(config.conditions.begin(), config.conditions.end(), config.anchor) == config.conditions.end())
        throw Error(where + ": the anchor " + config.anchor + " is not among the conditions");
    return config;
}

}
