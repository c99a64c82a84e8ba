#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "cell/condition.h"

namespace orvts::study {

// one entry of a delay or slew table of the run at its own index, against the kit's table of the same arc
struct ReferenceEntry {
    std::string cell;
    std::string arc;  // A1-Y
    std::string sense;
    std::string table;  // cell_rise, cell_fall, rise_transition, fall_transition
    double slew_ns = 0;
    double load_pf = 0;
    double own_ps = 0;
    double kit_ps = 0;  // bilinear in the kit's table at the entry's slew and load
    double error() const { return own_ps / kit_ps - 1; }
};

// The kit's Liberty for a condition: the same process, the supply rounded to 10 mV, and the nearest temperature within
// 2 C, as tt_025C_1v80 for tt_1v80_27c. Empty where the kit ships none.
std::optional<std::filesystem::path> kit_library_for(const std::filesystem::path& folder,
                                                     const cell::Condition& condition);

// Every delay and slew entry of the named cells in the run's Liberty text, against the kit's Liberty file. Each
// timing group is matched with the kit's group of the same related pin and sense; one that has none, a kit value
// of zero and an entry outside the kit's grid throw.
std::vector<ReferenceEntry> kit_reference(const std::string& own_text, const std::string& own_source,
                                          const std::filesystem::path& kit_file, const std::vector<std::string>& cells);

struct KitMedian {
    std::size_t entries = 0;
    double median_pct = 0;  // of |own / kit - 1|
    std::string worst_cell;
    double worst_cell_pct = 0;  // the greatest of the cells' own medians
};

// the median of the absolute errors, the mean of the middle two for an even count; no entry throws
KitMedian kit_median(const std::vector<ReferenceEntry>& entries);

// cell,arc,timing_sense,table,slew_ns,load_pf,own_ps,kit_ps
std::string reference_csv(const std::vector<ReferenceEntry>& entries);

// The figures that the reason of a listed row of a condition left out of the written libraries starts with, as in
// "kit median 14.94% at ff_1v95_n40c against the 10% bound, worst cell sky130_fd_sc_hd__a21oi_1 at 21.20%".
std::string left_out_figures(const std::string& condition, const KitMedian& median, double bound_pct);

// The conditions that an extracted study leaves out of its written libraries: those whose median is over the bound.
// A condition that the kit has no tables for has no median and stays in.
std::set<std::string> left_out_conditions(const std::map<std::string, std::optional<KitMedian>>& medians,
                                          double bound_pct);

// Compares each condition's median with the rows "<condition>/present" of the pending list: a condition over the
// bound needs its row, starting with its figures, and one within it must have none. A row of a condition that the
// kit has no tables for, or that the study does not hold, is a problem too. Empty where all agree.
std::string left_out_problems(const std::map<std::string, std::optional<KitMedian>>& medians,
                              const std::map<std::string, std::string>& listed, double bound_pct);

}
