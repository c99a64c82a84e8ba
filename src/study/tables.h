#pragma once

#include <string>
#include <vector>

#include "cell/characterise.h"
#include "spice/pool.h"
#include "study/frozen_index.h"

namespace orvts::study {

struct ArcRequest {
    const cell::Context* context = nullptr;
    cell::ArcPlan plan;
    cell::Samples samples;      // the worst over the side states
    cell::StateSamples states;  // each side state's values
    double seconds = 0;         // ngspice time of its jobs, none when they came from the cache
};

// A deck's points are split into jobs of at most this many transient pairs (points times side states), so
// that a long timing group does not leave the other workers idle at the end of a step.
constexpr std::size_t job_transients = 120;

constexpr int normal_steps = 40;           // time points over the output transition
constexpr int normal_window_steps = 1000;  // time points over the measured transient at least

// a request for points of one group, measured with the given time steps
ArcRequest arc_request(const cell::Context* context, const cell::TimingGroup& group,
                       std::vector<cell::GridPoint> points, int steps = normal_steps,
                       int window_steps = normal_window_steps);

// A request for every point of a frozen group at the anchor, each side state sized by the point's window, so
// that it runs without a coarse transient unless the window proves short.
ArcRequest anchor_request(const cell::Context* context, const cell::TimingGroup& group, const FrozenGroup& frozen);

// the wanted points that have no sample yet, each once
std::vector<cell::GridPoint> missing(const std::vector<cell::GridPoint>& wanted, const cell::Samples& have);

// Runs every request and fills its samples. A sized point whose window turns out short is run again with
// a coarse transient, and a coarse one with its window doubled, up to cell::max_window_doublings times.
void run_arcs(spice::Pool& pool, std::vector<ArcRequest>& requests, const std::string& step,
              std::size_t transients_per_job = job_transients);

}
