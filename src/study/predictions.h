#pragma once

#include <map>
#include <string>
#include <vector>

#include "predict/model.h"
#include "predict/parameters.h"
#include "predict/stage.h"
#include "study/library.h"
#include "study/run.h"

namespace orvts::study {

using ResultsByCondition = std::map<std::string, std::map<std::string, CellResult>>;  // condition, cell

// how one table of an arc was modelled
struct TablePrediction {
    cell::TableKind kind = cell::TableKind::cell_rise;
    std::string state;    // the side state of the model, the anchor's slowest at most grid entries
    std::string flavour;  // the driving flavour
    predict::TableShape shape;
    predict::TableFit fit;
    predict::Operating anchor;
    predict::Operating at;
    std::string outside;  // why the table has no model, empty where it has one
};

// why an arc has no prediction: it lies outside the model's range, or its input reaches the output through more
// than one stage
enum class Omission { none, outside, stages };

struct ArcPrediction {
    predict::Method method = predict::Method::alpha;
    std::string condition;
    std::string cell;   // full kit name
    std::string group;  // Y_A_neg
    Omission omission = Omission::none;
    std::string reason;           // why the arc has no prediction, empty where it has one
    std::vector<double> index_1;  // the anchor's index, which every condition simulates
    std::vector<double> index_2;
    cell::Samples samples;  // predicted timing at each grid point, with the condition's direct energies
    std::vector<TablePrediction> tables;
};

// the groups that the methods predict: those whose input drives the output stage alone
bool predicted_group(const kit::CellNetlist& netlist, const cell::TimingGroup& group);

// the reason of a group that passes more than one stage, as in "not predicted: S reaches Y through more than one stage"
std::string stages_reason(const cell::TimingGroup& group);

// the side state of the group that is slowest in one table at the most grid entries of the anchor, the first of equals
std::size_t model_state(const cell::StateSamples& states, const std::vector<double>& index_1,
                        const std::vector<double>& index_2, cell::TableKind kind);

// The operating point of one table at a condition, or a reason that it lies outside the model's range.
struct OperatingPoint {
    predict::Operating operating;
    std::string flavour;
    std::string outside;
};
OperatingPoint operating_point(const predict::DeviceTable& devices, predict::Method method,
                               const cell::Condition& condition, const predict::StageDrive& drive, bool output_rises);

// One table of an arc at a condition: its model fitted on the anchor's grid entries, and the operating
// points at the anchor and the condition, or the reason that either lies outside the model's range.
TablePrediction predict_table(const predict::DeviceTable& devices, predict::Method method,
                              const cell::Condition& anchor, const cell::Condition& condition,
                              const predict::StageDrive& drive, const cell::TimingGroup& group, cell::TableKind kind,
                              const kit::LibertyHeader& header, const cell::Samples& anchor_samples,
                              const std::vector<double>& index_1, const std::vector<double>& index_2);

// Every group of every cell at every condition but the anchor, by both methods, on the anchor's index. A group
// that is not predicted carries its reason and no tables. Predictions read the anchor's results and the device
// table only; a condition's own results give the energies that the Liberty carries beside the predicted timing.
std::vector<ArcPrediction> predict_arcs(const Config& config, const Setup& setup, const predict::DeviceTable& devices,
                                        const ResultsByCondition& results);

}
