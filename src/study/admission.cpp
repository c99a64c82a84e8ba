#include "study/admission.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>

#include "cell/refine.h"
#include "common/error.h"
#include "common/text.h"
#include "study/steps.h"

namespace orvts::study {

namespace {

// Rounding in the subtraction is kept from turning an entry exactly at its limit into a miss.
constexpr double rounding = 1e-12;  // ns

const std::string admission_header
    = "method,condition,cell,arc,result,worst_table,worst_slew_ns,worst_load_pf,worst_direct_ns,"
      "worst_predicted_ns,worst_midpoint,entries,reason";

cell::TableKind kind_of(const std::string& name, const std::string& where)
{
    for (auto kind : cell::table_kinds)
        if (cell::table_name(kind) == name)
            return kind;
    throw Error(where + ": '" + name + "' is not a table");
}

}

double allowance(double direct)
{
    return std::max(allowed_relative * std::abs(direct), allowed_absolute);
}

bool EntryError::within() const
{
    return std::abs(error()) <= limit() + rounding;
}

std::string ArcVerdict::result() const
{
    switch (omission) {
    case Omission::outside:
        return "outside";
    case Omission::stages:
        return "stages";
    case Omission::none:
        break;
    }
    return admitted ? "admitted" : "missed";
}

std::optional<EntryError> worst_entry(const std::vector<EntryError>& entries)
{
    std::optional<EntryError> worst;
    for (const auto& entry : entries)
        if (!worst || std::abs(entry.error()) / entry.limit() > std::abs(worst->error()) / worst->limit())
            worst = entry;
    return worst;
}

std::vector<EntryError> compare_arc(const ArcPrediction& arc, const CellResult& direct)
{
    const auto& samples = direct.samples.at(arc.group);
    std::vector<EntryError> entries;
    for (auto kind : cell::table_kinds) {
        const auto table = cell::assemble(arc.samples, arc.index_1, arc.index_2, kind);
        for (const auto& [point, entry] : samples) {
            EntryError error;
            error.method = predict::method_name(arc.method);
            error.condition = arc.condition;
            error.cell = short_name(arc.cell);
            error.arc = arc.group;
            error.table = kind;
            error.slew = point.first;
            error.load = point.second;
            error.direct = entry[kind];
            const auto found = arc.samples.find(point);
            error.midpoint = found == arc.samples.end();
            error.predicted = error.midpoint ? table.interpolate(point.first, point.second) : found->second[kind];
            if (!std::isfinite(error.direct) || !std::isfinite(error.predicted))
                throw Error(fmt::format("{} {} {} at {}: a value at {:g} ns and {:g} pF is not finite", error.cell,
                                        arc.group, cell::table_name(kind), arc.condition, point.first, point.second));
            entries.push_back(error);
        }
    }
    return entries;
}

ArcVerdict admit(const ArcPrediction& arc, const std::vector<EntryError>& entries)
{
    ArcVerdict verdict;
    verdict.method = predict::method_name(arc.method);
    verdict.condition = arc.condition;
    verdict.cell = short_name(arc.cell);
    verdict.arc = arc.group;
    verdict.omission = arc.omission;
    verdict.reason = arc.reason;
    verdict.entries = entries.size();
    if (arc.omission != Omission::none)
        return verdict;
    if (entries.empty())
        throw Error(verdict.cell + " " + arc.group + " at " + arc.condition + " has no entries to compare");
    verdict.worst = worst_entry(entries);
    verdict.admitted = std::all_of(entries.begin(), entries.end(), [](const EntryError& e) { return e.within(); });
    return verdict;
}

ErrorSummary summarise(const std::vector<EntryError>& entries)
{
    if (entries.empty())
        throw Error("no entries to summarise");
    ErrorSummary summary;
    summary.entries = entries.size();
    std::vector<double> magnitudes;
    for (const auto& e : entries) {
        summary.within += e.within() ? 1 : 0;
        magnitudes.push_back(std::abs(e.relative()));
    }
    summary.median_magnitude = median(std::move(magnitudes));
    return summary;
}

PredictionRun predict_and_admit(const Config& config, const Setup& setup, const predict::DeviceTable& devices,
                                const ResultsByCondition& results)
{
    PredictionRun run;
    run.arcs = predict_arcs(config, setup, devices, results);
    for (const auto& arc : run.arcs) {
        const auto entries = arc.omission == Omission::none ? compare_arc(arc, results.at(arc.condition).at(arc.cell))
                                                            : std::vector<EntryError>{};
        run.errors.insert(run.errors.end(), entries.begin(), entries.end());
        run.verdicts.push_back(admit(arc, entries));
    }
    return run;
}

std::map<std::string, CellResult> admitted_cells(const PredictionRun& run, predict::Method method,
                                                 const std::string& condition, const ResultsByCondition& results)
{
    std::map<std::string, CellResult> cells;
    for (std::size_t k = 0; k < run.arcs.size(); ++k) {
        const auto& arc = run.arcs[k];
        if (arc.method != method || arc.condition != condition || !run.verdicts.at(k).admitted)
            continue;
        auto found = cells.find(arc.cell);
        if (found == cells.end()) {
            found = cells.emplace(arc.cell, results.at(condition).at(arc.cell)).first;
            found->second.samples.clear();
        }
        found->second.samples[arc.group] = arc.samples;
        found->second.index_1[arc.group] = arc.index_1;
        found->second.index_2[arc.group] = arc.index_2;
    }
    return cells;
}

std::string errors_csv(const std::vector<EntryError>& entries)
{
    std::string csv = "method,condition,cell,arc,table,slew_ns,load_pf,entry,direct_ns,predicted_ns,error_ns,"
                      "allowance_ns\n";
    for (const auto& e : entries)
        csv += fmt::format("{},{},{},{},{},{:g},{:g},{},{:.6g},{:.6g},{:.6g},{:.6g}\n", e.method, e.condition, e.cell,
                           e.arc, cell::table_name(e.table), e.slew, e.load, e.midpoint ? "midpoint" : "grid", e.direct,
                           e.predicted, e.error(), e.allowed());
    return csv;
}

std::string admission_csv(const std::vector<ArcVerdict>& verdicts)
{
    std::string csv = admission_header + "\n";
    for (const auto& v : verdicts) {
        if (v.worst)
            csv += fmt::format("{},{},{},{},{},{},{:.17g},{:.17g},{:.17g},{:.17g},{},{},\n", v.method, v.condition,
                               v.cell, v.arc, v.result(), cell::table_name(v.worst->table), v.worst->slew,
                               v.worst->load, v.worst->direct, v.worst->predicted, v.worst->midpoint ? 1 : 0,
                               v.entries);
        else
            csv += fmt::format("{},{},{},{},{},,,,,,,{},{}\n", v.method, v.condition, v.cell, v.arc, v.result(),
                               v.entries, v.reason);
    }
    return csv;
}

std::vector<ArcVerdict> read_admission_csv(const std::string& text, const std::string& source)
{
    const auto lines = split_lines(text);
    if (lines.empty() || lines.front() != admission_header)
        throw Error(source + ": the header is not that of admission.csv");
    std::vector<ArcVerdict> verdicts;
    for (std::size_t n = 1; n < lines.size(); ++n) {
        if (trim(lines[n]).empty())
            continue;
        const auto where = fmt::format("{}:{}", source, n + 1);
        auto fields = split_fields(lines[n], ',');
        if (fields.size() < 13)
            throw Error(where + ": too few fields");
        if (fields.size() > 13) {
            // a reason may hold commas
            for (std::size_t k = 13; k < fields.size(); ++k)
                fields[12] += "," + fields[k];
            fields.resize(13);
        }
        ArcVerdict v;
        v.method = fields[0];
        v.condition = fields[1];
        v.cell = fields[2];
        v.arc = fields[3];
        const auto& result = fields[4];
        if (v.method != "alpha" && v.method != "square")
            throw Error(where + ": '" + v.method + "' is not a method");
        if (result != "admitted" && result != "missed" && result != "outside" && result != "stages")
            throw Error(where + ": '" + result + "' is not a result");
        v.admitted = result == "admitted";
        v.entries = static_cast<std::size_t>(field_number(fields[11], where));
        v.reason = fields[12];
        if (result == "outside" || result == "stages") {
            v.omission = result == "outside" ? Omission::outside : Omission::stages;
            if (v.reason.empty())
                throw Error(where + ": an arc that is " + result + " needs its reason");
        } else {
            if (!v.reason.empty())
                throw Error(where + ": an arc that is " + result + " has no reason, yet the row gives '" + v.reason
                            + "'");
            EntryError e;
            e.method = v.method;
            e.condition = v.condition;
            e.cell = v.cell;
            e.arc = v.arc;
            e.table = kind_of(fields[5], where);
            e.slew = field_number(fields[6], where);
            e.load = field_number(fields[7], where);
            e.direct = field_number(fields[8], where);
            e.predicted = field_number(fields[9], where);
            if (fields[10] != "0" && fields[10] != "1")
                throw Error(where + ": '" + fields[10] + "' is not 0 or 1");
            e.midpoint = fields[10] == "1";
            v.worst = e;
            if (v.admitted != v.worst->within())
                throw Error(where + ": the result disagrees with the worst entry");
        }
        verdicts.push_back(v);
    }
    return verdicts;
}

}
