#pragma once

#include <map>
#include <vector>

#include "cell/grid_point.h"

namespace orvts::predict {

// one condition as the model of one table sees it
struct Operating {
    double vdd = 0;        // V
    double v = 0;          // the driving flavour's threshold over the supply
    double alpha = 2;      // the driving flavour's
    double current = 0;    // mA, the driving side with the full supply on its gate
    double vm = 0;         // V, the stage's switching threshold
    double crossover = 0;  // mA, either side's current with the input at vm
};

struct TableShape {
    bool delay = false;  // a delay table carries the threshold term, a transition table does not
    bool input_rises = false;
    double input_threshold = 0.5;  // fraction of the supply where the input edge starts the delay
    double ramp_per_slew = 0;      // full ramp time per unit of library slew
};

// the model of one table entry, term by term (ns)
struct Terms {
    double threshold = 0;  // (vm / vdd - 1/2) of the full ramp for a rising input, its negative for a falling one
    double slope = 0;      // p s (1/2 - (1 - v) / (1 + alpha))
    double crossover = 0;  // x sqrt((c + c0) T V / Im)
    double load = 0;       // q (c + c0) V / I
    double residual = 0;   // the anchor's residual, scaled by the load term V / I
    double total() const { return threshold + slope + crossover + load + residual; }
};

struct TableFit {
    double p = 0;
    double x = 0;
    double q = 0;
    double c0 = 0;                                // pF
    double rms = 0;                               // ns, over the fitted entries
    std::map<cell::GridPoint, double> residuals;  // ns, the anchor's value less the model's, at each entry
};

struct Sample {
    double slew = 0;   // ns
    double load = 0;   // pF
    double value = 0;  // ns
};

constexpr int fitted_parameters = 4;  // p, x, q and c0
constexpr int c0_scan_points = 41;
constexpr int c0_golden_steps = 60;

double threshold_term(const TableShape& shape, const Operating& at, double slew);

// the model's terms at a point, without a residual
Terms model_terms(const TableShape& shape, const TableFit& fit, const Operating& at, double slew, double load);

// Fits p, x and q by least squares over the entries for each c0, and c0 by a scan of [0, largest load] and a
// golden-section search about the scan's best. Fewer entries than fitted parameters fail.
TableFit fit_table(const TableShape& shape, const Operating& anchor, const std::vector<Sample>& entries);

// the load term V / I at a condition over that at the anchor
double residual_scale(const Operating& anchor, const Operating& at);

// the prediction of one entry at a condition; the point must have a residual
Terms predict_entry(const TableShape& shape, const TableFit& fit, const Operating& anchor, const Operating& at,
                    double slew, double load);

}
