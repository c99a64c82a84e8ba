#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace orvts::spice {

// What a deck promised to apply at each of its points; the parser holds the log to it.
struct PointPlan {
    std::optional<double> supply;  // V, compared with the point's vdd_applied
    std::optional<double> slew;    // s, compared with the point's slew_applied
};

struct Expectation {
    double temperature = 27;        // C, every "Doing analysis at TEMP" line must show it
    std::vector<PointPlan> points;  // one per "point = k" block, in order
};

struct Point {
    int index = 0;
    std::map<std::string, double> values;
    double value(const std::string& name) const;  // throws on a missing name
};

struct Result {
    std::vector<Point> points;
};

// Strict: an error line, an unrecognised line, a failed measurement, a wrong TEMP,
// a point whose applied supply or slew differs from the plan, or a missing point throws.
Result parse_output(const std::string& log, const Expectation& expect, const std::string& job_name);

}
