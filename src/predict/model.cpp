#include "predict/model.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <fmt/format.h>

#include "common/error.h"

namespace orvts::predict {

namespace {

struct Bases {
    double slope, crossover, load;
};

Bases bases(const TableShape& shape, const Operating& at, double slew, double load, double c0)
{
    const double ramp = shape.ramp_per_slew * slew;
    const double c = load + c0;
    return {slew * (0.5 - (1 - at.v) / (1 + at.alpha)), std::sqrt(c * ramp * at.vdd / at.crossover),
            c * at.vdd / at.current};
}

struct Solution {
    double p = 0, x = 0, q = 0;
    double squares = 0;
};

Solution solve(const TableShape& shape, const Operating& anchor, const std::vector<Sample>& entries, double c0)
{
    const auto n = static_cast<Eigen::Index>(entries.size());
    Eigen::MatrixXd a(n, 3);
    Eigen::VectorXd b(n);
    for (Eigen::Index k = 0; k < n; ++k) {
        const auto& entry = entries[k];
        const auto basis = bases(shape, anchor, entry.slew, entry.load, c0);
        a(k, 0) = basis.slope;
        a(k, 1) = basis.crossover;
        a(k, 2) = basis.load;
        b(k) = entry.value - threshold_term(shape, anchor, entry.slew);
    }

    // columns of unit length keep the three terms comparable
    Eigen::Vector3d scale;
    for (int j = 0; j < 3; ++j) {
        scale(j) = a.col(j).norm();
        if (scale(j) > 0)
            a.col(j) /= scale(j);
        else
            scale(j) = 1;
    }
    const Eigen::Vector3d solution = a.colPivHouseholderQr().solve(b);
    Solution result{solution(0) / scale(0), solution(1) / scale(1), solution(2) / scale(2),
                    (a * solution - b).squaredNorm()};
    return result;
}

}

double threshold_term(const TableShape& shape, const Operating& at, double slew)
{
    if (!shape.delay)
        return 0;
    const double share = at.vm / at.vdd - shape.input_threshold;
    return (shape.input_rises ? share : -share) * shape.ramp_per_slew * slew;
}

Terms model_terms(const TableShape& shape, const TableFit& fit, const Operating& at, double slew, double load)
{
    const auto basis = bases(shape, at, slew, load, fit.c0);
    Terms terms;
    terms.threshold = threshold_term(shape, at, slew);
    terms.slope = fit.p * basis.slope;
    terms.crossover = fit.x * basis.crossover;
    terms.load = fit.q * basis.load;
    return terms;
}

TableFit fit_table(const TableShape& shape, const Operating& anchor, const std::vector<Sample>& entries)
{
    if (entries.size() < static_cast<std::size_t>(fitted_parameters))
        throw Error(fmt::format("a table model has {} parameters and the fit has {} entries", fitted_parameters,
                                entries.size()));
    for (const auto& entry : entries)
        if (!std::isfinite(entry.value) || !(entry.slew > 0) || !(entry.load >= 0))
            throw Error(fmt::format("a table entry at {:g} ns and {:g} pF is unusable", entry.slew, entry.load));
    if (!(anchor.current > 0) || !(anchor.crossover > 0) || !(anchor.vdd > 0))
        throw Error("the anchor's currents are unusable");

    double largest = 0;
    for (const auto& entry : entries)
        largest = std::max(largest, entry.load);
    if (!(largest > 0))
        throw Error("a table model needs a load above zero");
    const auto squares = [&](double c0) { return solve(shape, anchor, entries, c0).squares; };

    // scan, then narrow the bracket about the best point
    std::vector<double> scan;
    for (int k = 0; k < c0_scan_points; ++k)
        scan.push_back(largest * k / (c0_scan_points - 1));
    std::size_t best = 0;
    for (std::size_t k = 1; k < scan.size(); ++k)
        if (squares(scan[k]) < squares(scan[best]))
            best = k;
    double low = scan[best == 0 ? 0 : best - 1];
    double high = scan[std::min(best + 1, scan.size() - 1)];
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    for (int k = 0; k < c0_golden_steps; ++k) {
        const double left = high - ratio * (high - low);
        const double right = low + ratio * (high - low);
        if (squares(left) <= squares(right))
            high = right;
        else
            low = left;
    }
    double c0 = (low + high) / 2;
    if (squares(scan[best]) < squares(c0))
        c0 = scan[best];

    const auto solution = solve(shape, anchor, entries, c0);
    TableFit fit{solution.p, solution.x, solution.q, c0, std::sqrt(solution.squares / entries.size()), {}};
    for (const auto& entry : entries)
        fit.residuals[{entry.slew, entry.load}]
            = entry.value - model_terms(shape, fit, anchor, entry.slew, entry.load).total();
    return fit;
}

double residual_scale(const Operating& anchor, const Operating& at)
{
    return (at.vdd / at.current) / (anchor.vdd / anchor.current);
}

Terms predict_entry(const TableShape& shape, const TableFit& fit, const Operating& anchor, const Operating& at,
                    double slew, double load)
{
    const auto found = fit.residuals.find({slew, load});
    if (found == fit.residuals.end())
        throw Error(fmt::format("the anchor has no residual at {:g} ns and {:g} pF", slew, load));
    auto terms = model_terms(shape, fit, at, slew, load);
    terms.residual = found->second * residual_scale(anchor, at);
    return terms;
}

}
