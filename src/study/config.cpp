#include "study/config.h"

#include <algorithm>
#include <map>
#include <set>
#include <toml++/toml.hpp>

#include "cell/condition.h"
#include "common/error.h"

namespace orvts::study {

std::string short_name(const std::string& cell)
{
    const auto position = cell.rfind("__");
    return position == std::string::npos ? cell : cell.substr(position + 2);
}

namespace {

class Reader {
public:
    Reader(std::filesystem::path file, const toml::table& study) : file_(std::move(file)), study_(study) { }

    [[noreturn]] void fail(const toml::node* node, const std::string& message) const
    {
        const auto line = node ? node->source().begin.line : study_.source().begin.line;
        throw Error(file_.string() + ":" + std::to_string(line) + ": " + message);
    }

    std::string text(const std::string& key) const
    {
        const auto* node = study_.get(key);
        auto value = node ? node->value<std::string>() : std::nullopt;
        if (!value || value->empty())
            fail(node, "study." + key + " must be a non-empty string");
        return *value;
    }

    std::vector<std::string> list(const std::string& key) const
    {
        const auto* node = study_.get(key);
        const toml::array* array = node ? node->as_array() : nullptr;
        if (!array || array->empty())
            fail(node, "study." + key + " must be a non-empty list of strings");
        std::vector<std::string> items;
        for (const auto& item : *array) {
            auto value = item.value<std::string>();
            if (!value)
                fail(&item, "study." + key + " holds something that is not a string");
            if (std::find(items.begin(), items.end(), *value) != items.end())
                fail(&item, "study." + key + " names " + *value + " twice");
            items.push_back(*value);
        }
        return items;
    }

    // method names, none allowed
    std::vector<predict::Method> methods(const std::string& key) const
    {
        const auto* node = study_.get(key);
        const toml::array* array = node->as_array();
        if (!array)
            fail(node, "study." + key + " must be a list of method names");
        std::vector<predict::Method> items;
        for (const auto& item : *array) {
            const auto value = item.value<std::string>();
            const auto known = std::find_if(predict::methods.begin(), predict::methods.end(),
                                            [&](auto method) { return value == predict::method_name(method); });
            if (known == predict::methods.end())
                fail(&item, "study." + key + " holds " + (value ? *value : std::string("something")) + ", not one of "
                                + method_list());
            if (std::find(items.begin(), items.end(), *known) != items.end())
                fail(&item, "study." + key + " names " + *value + " twice");
            items.push_back(*known);
        }
        return items;
    }

    static std::string method_list()
    {
        std::string names;
        for (auto method : predict::methods)
            names += (names.empty() ? "" : ", ") + predict::method_name(method);
        return names;
    }

    std::size_t line(const std::string& key) const
    {
        const auto* node = study_.get(key);
        return node ? node->source().begin.line : 0;
    }

    // the line of each string of a list
    std::map<std::string, std::size_t> item_lines(const std::string& key) const
    {
        std::map<std::string, std::size_t> lines;
        const auto* node = study_.get(key);
        if (const auto* array = node ? node->as_array() : nullptr)
            for (const auto& item : *array)
                if (auto value = item.value<std::string>())
                    lines[*value] = item.source().begin.line;
        return lines;
    }

    // a condition name, reported at the line that gives it
    void condition(const std::string& key, const std::string& name) const
    {
        try {
            cell::Condition::parse(name);
        } catch (const Error& error) {
            const toml::node* at = study_.get(key);
            if (const auto* array = at ? at->as_array() : nullptr)
                for (const auto& item : *array)
                    if (item.value<std::string>() == name)
                        at = &item;
            fail(at, error.what());
        }
    }

    // a folder of the project, relative to its root
    std::filesystem::path folder(const std::string& key) const
    {
        std::filesystem::path path = text(key);
        if (path.is_absolute() || path.lexically_normal().begin()->string() == "..")
            fail(study_.get(key), "study." + key + " must be a folder below the project root");
        return path.lexically_normal();
    }

private:
    std::filesystem::path file_;
    const toml::table& study_;
};

}

Config read_config(const std::filesystem::path& file)
{
    toml::table document;
    try {
        document = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(file.string() + ":" + std::to_string(error.source().begin.line) + ": "
                    + std::string(error.description()));
    }
    const toml::table* study = document["study"].as_table();
    if (!study)
        throw Error(file.string() + ": no [study] table");
    Reader reader(file, *study);
    for (const auto& [key, node] : document)
        if (key.str() != "study")
            reader.fail(&node, "unknown table or key " + std::string(key.str()));
    static const std::set<std::string> known{"name",  "kit",    "anchor",   "cells",  "conditions",
                                             "index", "output", "netlists", "methods"};
    for (const auto& [key, node] : *study)
        if (!known.count(std::string(key.str())))
            reader.fail(&node, "unknown key study." + std::string(key.str()));

    Config config;
    config.file = file;
    config.name = reader.text("name");
    config.kit = reader.text("kit");
    config.anchor = reader.text("anchor");
    config.cells = reader.list("cells");
    config.conditions = reader.list("conditions");
    config.index = reader.folder("index");
    config.output = reader.folder("output");
    if (study->contains("netlists")) {
        const auto netlists = reader.text("netlists");
        if (netlists == "extracted")
            config.netlists = Netlists::extracted;
        else if (netlists != "kit")
            reader.fail(study->get("netlists"), "study.netlists must be \"kit\" or \"extracted\", not " + netlists);
    }
    if (study->contains("methods"))
        config.methods = reader.methods("methods");
    config.kit_line = reader.line("kit");
    config.cell_lines = reader.item_lines("cells");
    for (const auto& condition : config.conditions)
        reader.condition("conditions", condition);
    reader.condition("anchor", config.anchor);
    if (std::find(config.conditions.begin(), config.conditions.end(), config.anchor) == config.conditions.end())
        reader.fail(study->get("anchor"), "the anchor " + config.anchor + " is not among the conditions");
    return config;
}

std::filesystem::path extracted_netlist_folder(const Config& config)
{
    return config.output / "netlists";
}

std::string study_error(const Config& config, std::size_t line, const std::string& message)
{
    return config.file.string() + (line ? ":" + std::to_string(line) : std::string()) + ": " + message;
}

std::filesystem::path project_root_of(const std::filesystem::path& study_file)
{
    const auto start = std::filesystem::absolute(study_file).lexically_normal().parent_path();
    for (auto folder = start;; folder = folder.parent_path()) {
        if (std::filesystem::is_directory(folder / "decks") && std::filesystem::is_directory(folder / "index"))
            return folder;
        if (folder == folder.root_path() || folder.empty())
            break;
    }
    throw Error(study_file.string() + ": no folder above it holds decks/ and index/, so the project root is unknown");
}

}
