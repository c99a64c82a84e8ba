#include "study/tables.h"

#include <algorithm>
#include <fmt/format.h>

#include "common/error.h"
#include "study/steps.h"

namespace orvts::study {

namespace {

constexpr double nano = 1e-9;

}

ArcRequest arc_request(const cell::Context* context, const cell::TimingGroup& group,
                       std::vector<cell::GridPoint> points, int steps, int window_steps)
{
    ArcRequest request;
    request.context = context;
    request.plan.group = group;
    request.plan.points = std::move(points);
    request.plan.steps = steps;
    request.plan.window_steps = window_steps;
    return request;
}

ArcRequest anchor_request(const cell::Context* context, const cell::TimingGroup& group, const FrozenGroup& frozen)
{
    const auto points = frozen_points(frozen);
    if (frozen.windows.size() != points.size())
        throw Error(fmt::format("{} {}: {} windows for {} points of the frozen index", context->cell.name, group.id(),
                                frozen.windows.size(), points.size()));
    auto request = arc_request(context, group, points);
    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto& window = frozen.windows[k];
        const cell::PointSize size{{window.first.stop * nano, window.first.step * nano},
                                   {window.second.stop * nano, window.second.step * nano}};
        request.plan.sizes[points[k]].assign(group.states.size(), size);
    }
    return request;
}

std::vector<cell::GridPoint> missing(const std::vector<cell::GridPoint>& wanted, const cell::Samples& have)
{
    std::vector<cell::GridPoint> points;
    for (const auto& point : wanted)
        if (!have.count(point) && std::find(points.begin(), points.end(), point) == points.end())
            points.push_back(point);
    return points;
}

void run_arcs(spice::Pool& pool, std::vector<ArcRequest>& requests, const std::string& step,
              std::size_t transients_per_job)
{
    struct Piece {
        std::size_t request;
        cell::ArcPlan plan;
        std::string part;
    };
    std::vector<Piece> pieces;
    bool sized = false;
    for (std::size_t k = 0; k < requests.size(); ++k) {
        const auto& plan = requests[k].plan;
        const std::size_t width = std::max<std::size_t>(1, transients_per_job / plan.group.states.size());
        const std::size_t parts = (plan.points.size() + width - 1) / width;
        for (std::size_t first = 0; first < plan.points.size(); first += width) {
            auto piece = plan;
            piece.points.assign(plan.points.begin() + first,
                                plan.points.begin() + std::min(first + width, plan.points.size()));
            piece.sizes.clear();
            for (const auto& point : piece.points) {
                const auto found = plan.sizes.find(point);
                if (found != plan.sizes.end())
                    piece.sizes.insert(*found);
            }
            sized = sized || !piece.sizes.empty();
            pieces.push_back({k, piece, parts > 1 ? fmt::format(" part {} of {}", first / width + 1, parts) : ""});
        }
    }

    // the pieces with the most transients go first
    std::vector<std::size_t> order(pieces.size());
    for (std::size_t n = 0; n < order.size(); ++n)
        order[n] = n;
    auto cost = [&](std::size_t n) { return pieces[n].plan.points.size() * pieces[n].plan.group.states.size(); };
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return cost(a) > cost(b); });

    // a sized piece takes its first run without a coarse transient, and its later runs with one
    auto job_of = [&](std::size_t n, int attempt) {
        const auto& piece = pieces[order[n]];
        auto plan = piece.plan;
        if (plan.sizes.empty()) {
            plan.window_doublings = attempt;
        } else if (attempt > 0) {
            plan.sizes.clear();
            plan.window_doublings = attempt - 1;
        }
        auto job = cell::arc_job(*requests[piece.request].context, plan);
        job.name += piece.part;
        return job;
    };
    std::vector<double> seconds;
    const auto results
        = run_doubling(pool, order.size(), job_of, step, cell::max_window_doublings + (sized ? 1 : 0), &seconds);

    for (auto& request : requests) {
        request.states.clear();
        request.seconds = 0;
    }
    for (std::size_t n = 0; n < order.size(); ++n) {
        const auto& piece = pieces[order[n]];
        auto& request = requests[piece.request];
        auto states = cell::read_arc_states(results[n], piece.plan, request.context->condition.vdd);
        request.states.insert(states.begin(), states.end());
        request.seconds += seconds[n];
    }
    for (auto& request : requests)
        request.samples = cell::worst_of_states(request.states);
}

}
