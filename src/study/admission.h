#pragma once

#include <optional>
#include <string>
#include <vector>

#include "study/predictions.h"

namespace orvts::study {

constexpr double allowed_relative = 0.05;   // of the direct value's magnitude
constexpr double allowed_absolute = 0.002;  // ns
constexpr double grid_share = 0.5;          // of the allowance, at a grid entry

// the allowed error of an entry (ns): the larger of 5% of |direct| and 2 ps
double allowance(double direct);

struct EntryError {
    std::string method;
    std::string condition;
    std::string cell;  // short name
    std::string arc;   // group id
    cell::TableKind table = cell::TableKind::cell_rise;
    double slew = 0;  // ns
    double load = 0;  // pF
    double direct = 0;
    double predicted = 0;
    bool midpoint = false;  // a simulated point off the method's grid, where the table is interpolated

    double error() const { return predicted - direct; }
    double allowed() const { return allowance(direct); }
    double limit() const { return midpoint ? allowed() : grid_share * allowed(); }
    bool within() const;
    double relative() const { return error() / std::abs(direct); }  // a share of |direct|
};

// the entry farthest past its limit, as a share of the limit, the first of equals; none for an empty list
std::optional<EntryError> worst_entry(const std::vector<EntryError>& entries);

struct ArcVerdict {
    std::string method;
    std::string condition;
    std::string cell;  // short name
    std::string arc;
    Omission omission = Omission::none;
    std::string reason;  // why there is no prediction; empty where there is one
    bool admitted = false;
    std::optional<EntryError> worst;
    std::size_t entries = 0;

    std::string result() const;  // admitted, missed, outside or stages
};

// Every point of the condition's direct samples in all four tables. At a point off the method's grid, a check
// centre or a point that the condition added, the prediction is the bilinear value of the method's table, as a
// timer reads it.
std::vector<EntryError> compare_arc(const ArcPrediction& arc, const CellResult& direct);

// An arc is admitted where each grid entry lies within half its allowance and each midpoint within the whole.
ArcVerdict admit(const ArcPrediction& arc, const std::vector<EntryError>& entries);

struct ErrorSummary {
    std::size_t entries = 0;
    std::size_t within = 0;       // entries within their limit
    double median_magnitude = 0;  // of |error| / |direct|, the mean of the middle two for an even count
};

// fails on an empty list
ErrorSummary summarise(const std::vector<EntryError>& entries);

struct PredictionRun {
    std::vector<ArcPrediction> arcs;
    std::vector<EntryError> errors;
    std::vector<ArcVerdict> verdicts;  // one for each arc, in the same order
};

// every arc of predict_arcs compared with the direct results of its condition and judged
PredictionRun predict_and_admit(const Config& config, const Setup& setup, const predict::DeviceTable& devices,
                                const ResultsByCondition& results);

// the cells of one method's library at a condition: the direct results with the admitted groups' samples and
// index replaced by the prediction, and every other group left out; cells with no admitted group are left out
std::map<std::string, CellResult> admitted_cells(const PredictionRun& run, predict::Method method,
                                                 const std::string& condition, const ResultsByCondition& results);

std::string errors_csv(const std::vector<EntryError>& entries);
std::string admission_csv(const std::vector<ArcVerdict>& verdicts);
std::vector<ArcVerdict> read_admission_csv(const std::string& text, const std::string& source);

}
