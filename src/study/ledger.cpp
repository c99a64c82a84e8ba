#include "study/ledger.h"

#include <algorithm>
#include <fmt/format.h>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <toml++/toml.hpp>

#include "common/error.h"
#include "common/text.h"

namespace orvts::study {

namespace {

const std::regex worst_pattern(R"(^worst error ([+-][0-9]+\.[0-9])% in (\w+) at (\S+) ns and (\S+) pF)");

std::string worst_text(const EntryError& e)
{
    return fmt::format("worst error {:+.1f}% in {} at {:g} ns and {:g} pF, {:.1f} ps predicted against {:.1f} ps "
                       "direct, at a {} that allows {:.1f} ps",
                       100 * e.relative(), cell::table_name(e.table), e.slew, e.load, 1000 * e.predicted,
                       1000 * e.direct, e.midpoint ? "midpoint" : "grid entry", 1000 * e.limit());
}

bool is_method(const std::string& name)
{
    for (auto method : predict::methods)
        if (predict::method_name(method) == name)
            return true;
    return false;
}

LedgerRow parse_row(const std::string& line)
{
    const auto text = std::string(trim(line));
    const auto space = text.find_first_of(" \t");
    if (space == std::string::npos)
        return {text, ""};
    return {text.substr(0, space), std::string(trim(text.substr(space)))};
}

// the part of a reason that must agree: the figure, table and entry, or the whole reason of an arc that has no
// prediction
std::string compared_part(const LedgerRow& row)
{
    if (row.key.find(":liberty:") != std::string::npos)
        return "";
    if (row.reason.rfind("outside the model's range", 0) == 0 || row.reason.rfind("not predicted: ", 0) == 0)
        return row.reason;
    std::smatch match;
    if (!std::regex_search(row.reason, match, worst_pattern))
        throw Error("signoff/pending: the row " + row.key + " gives no worst error that the ledger can read");
    return match[1].str() + " " + match[2].str() + " " + match[3].str() + " " + match[4].str();
}

}

bool ledger_key(const std::string& key)
{
    const auto parts = split_fields(key, ':');
    if (parts.size() == 4 && parts[0] == "orvts" && is_method(parts[1]))
        return true;
    return parts.size() == 3 && is_method(parts[0]) && parts[1] == "liberty" && parts[2].size() > 8
           && parts[2].compare(parts[2].size() - 8, 8, "/present") == 0;
}

std::string ledger_condition(const std::string& key)
{
    const auto parts = split_fields(key, ':');
    if (parts.size() == 4)
        return parts[2];
    const auto items = split_fields(parts.at(2), '/');
    if (items.size() != 3)
        throw Error("signoff/pending: " + key + " names no cell and condition");
    return items[1];
}

JudgedConditions judged_conditions(const Config& config, const std::filesystem::path& root)
{
    JudgedConditions judged;
    for (auto method : config.methods) {
        const auto name = predict::method_name(method);
        auto& conditions = judged[name];
        const auto file = root / "signoff" / (name + ".toml");
        if (!std::filesystem::exists(file))
            continue;
        toml::table table;
        try {
            table = toml::parse_file(file.string());
        } catch (const toml::parse_error& error) {
            throw Error(file.string() + ": " + std::string(error.description()));
        }
        const auto* corners = table["corner"].as_array();
        if (!corners)
            continue;
        for (const auto& corner : *corners) {
            const auto* entry = corner.as_table();
            const auto condition = entry ? (*entry)["name"].value<std::string>() : std::nullopt;
            if (!condition)
                throw Error(file.string() + ": a [[corner]] has no name");
            if (entry->contains("lib"))
                conditions.insert(*condition);
        }
    }
    return judged;
}

std::vector<LedgerRow> ledger_rows(const Config& config, const std::vector<ArcVerdict>& verdicts,
                                   const JudgedConditions& judged)
{
    std::vector<LedgerRow> rows;
    for (const auto& v : verdicts) {
        if (v.admitted)
            continue;
        const auto key = "orvts:" + v.method + ":" + v.condition + ":" + v.cell + "/" + v.arc;
        rows.push_back({key, v.omission == Omission::none ? worst_text(*v.worst) : v.reason});
    }
    for (auto method : config.methods)
        for (const auto& condition : config.conditions) {
            const auto name = predict::method_name(method);
            const auto found = judged.find(name);
            if (condition == config.anchor || found == judged.end() || !found->second.count(condition))
                continue;
            for (const auto& cell : config.cells) {
                const bool present = std::any_of(verdicts.begin(), verdicts.end(), [&](const ArcVerdict& v) {
                    return v.admitted && v.method == name && v.condition == condition && v.cell == short_name(cell);
                });
                if (!present)
                    rows.push_back({name + ":liberty:" + cell + "/" + condition + "/present",
                                    "no arc of " + short_name(cell) + " is admitted for method " + name + " at "
                                        + condition + ", so the cell is left out of that library"});
            }
        }
    return rows;
}

LedgerCheck check_ledger(const std::vector<LedgerRow>& expected, const std::string& pending,
                         const std::vector<std::string>& conditions)
{
    LedgerCheck check;
    const auto covered = [&](const std::string& key) {
        return std::find(conditions.begin(), conditions.end(), ledger_condition(key)) != conditions.end();
    };
    std::map<std::string, LedgerRow> listed;
    for (const auto& line : split_lines(pending)) {
        if (trim(line).empty())
            continue;
        auto row = parse_row(line);
        if (!ledger_key(row.key))
            continue;
        if (!covered(row.key)) {
            check.not_run.push_back(row.key);
            continue;
        }
        if (!listed.emplace(row.key, row).second)
            check.problems.push_back("the row " + row.key + " stands twice");
    }
    for (const auto& row : expected) {
        const auto found = listed.find(row.key);
        if (found == listed.end()) {
            check.problems.push_back("a miss with no row: " + row.key + "  " + row.reason);
            continue;
        }
        const auto want = compared_part(row);
        const auto have = compared_part(found->second);
        if (want != have)
            check.problems.push_back("the figure of " + row.key + " differs: the row says '" + have + "', the run '"
                                     + want + "'");
        else
            ++check.matched;
        listed.erase(found);
    }
    for (const auto& [key, row] : listed)
        check.problems.push_back("a row with no miss: " + key);
    return check;
}

std::string update_ledger(const std::vector<LedgerRow>& expected, const std::string& pending,
                          const std::vector<std::string>& conditions)
{
    std::string text;
    for (const auto& line : split_lines(pending)) {
        const auto row = parse_row(line);
        if (ledger_key(row.key)
            && std::find(conditions.begin(), conditions.end(), ledger_condition(row.key)) != conditions.end())
            continue;
        text += line + "\n";
    }
    for (const auto& row : expected)
        text += row.key + "  " + row.reason + "\n";
    return text;
}

int ledger_study(const Config& config, const std::filesystem::path& root, bool update)
{
    const auto admission_file = root / config.output / "admission.csv";
    const auto verdicts = read_admission_csv(read_whole_file(admission_file), admission_file.string());
    const auto expected = ledger_rows(config, verdicts, judged_conditions(config, root));
    std::vector<std::string> conditions;
    for (const auto& condition : config.conditions)
        if (condition != config.anchor)
            conditions.push_back(condition);
    const auto pending_file = root / "signoff/pending";
    const auto pending = read_whole_file(pending_file);

    if (update) {
        const auto text = update_ledger(expected, pending, conditions);
        std::ofstream out(pending_file, std::ios::binary);
        out << text;
        if (!out.flush())
            throw Error("cannot write " + pending_file.string());
        std::cout << fmt::format("ledger: signoff/pending holds the {} rows of the run\n", expected.size());
        return 0;
    }

    const auto check = check_ledger(expected, pending, conditions);
    for (const auto& key : check.not_run)
        std::cout << "ledger: not run: " << key << "\n";
    for (const auto& problem : check.problems)
        std::cout << "ledger: " << problem << "\n";
    std::cout << fmt::format("ledger: {} rows agree with the run, {} disagree, {} are of conditions not run\n",
                             check.matched, check.problems.size(), check.not_run.size());
    std::cout.flush();
    if (!check.problems.empty())
        throw Error(fmt::format("ledger: signoff/pending and the run disagree in {} place{}", check.problems.size(),
                                check.problems.size() == 1 ? "" : "s"));
    return 0;
}

}
