#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/characterise.h"

namespace orvts::study {

struct FrozenGroup {
    std::string id;
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<cell::GridPoint> checks;  // centres of the intervals with the largest anchor miss
    std::vector<double> check_ratios;     // their anchor miss, in half bounds
    // the measured transients of each point of frozen_points at the anchor, in ns, for every side state alike
    std::vector<cell::PointSize> windows;
};

// the points that the study simulates from a group at every condition: the grid, index_1 outer, then the checks
std::vector<cell::GridPoint> frozen_points(const FrozenGroup& group);

// Windows::ignored reads a file whose windows are about to be made again, and skips them whatever they hold.
enum class Windows { required, ignored };
std::map<std::string, FrozenGroup> read_frozen_index(const std::filesystem::path& file,
                                                     Windows windows = Windows::required);
std::string frozen_index_text(const std::string& cell, const std::vector<FrozenGroup>& groups,
                              const std::string& generator);

// the longest stop and the shortest step of each edge over the sizes of a point's side states
cell::PointSize widest_window(const std::vector<cell::PointSize>& sizes);

// The anchor's windows come from a run at the same condition, so they add a tenth to the delay and tail where
// the other conditions add half. In the CI sample the delay and four transitions of a sized anchor transient
// came within 0.11% of those of its coarse run.
constexpr double anchor_margin = 1.1;

// Each point's window at the anchor (ns), in the order of points: every side state sized from its own anchor
// values at on-current ratio 1 with anchor_margin, then the widest over the states.
std::vector<cell::PointSize> anchor_windows(const cell::Context& context, const cell::ArcPlan& plan,
                                            const std::vector<cell::GridPoint>& points,
                                            const cell::StateSamples& states);

// a value to four significant figures, rounded up or down, as the index files hold a window's stop and step
std::string four_figures(double value, bool up);

}
