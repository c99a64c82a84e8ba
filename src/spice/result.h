#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "common/error.h"

namespace orvts::spice {

// What a deck promised to apply at each of its points; the parser holds the log to it.
struct PointPlan {
    std::optional<double> supply;  // V, compared with the point's vdd_applied
    std::optional<double> slew;    // s, compared with the point's slew_applied
    std::string label;             // names the point in messages, e.g. its slew, load and side state
    std::vector<std::string> values;  // names that the point must print
};

// A table that a deck writes with wrdata under wr_singlescale and wr_vecnames: a header line of
// names, then one row per step of the sweep.
struct SweepPlan {
    std::string file;                  // in the run folder
    std::string scale = "v-sweep";     // name of the first column
    std::vector<std::string> columns;  // the names that follow it, as wrdata prints them
    double start = 0;
    double step = 0;
    int rows = 0;
};

struct Expectation {
    std::optional<double> temperature;  // C, every "Doing analysis at TEMP" line must show it
    std::vector<PointPlan> points;      // one per "point = k" block, in order
    std::vector<SweepPlan> sweeps;      // files the deck writes besides its log
};

struct Point {
    int index = 0;
    std::map<std::string, double> values;
    double value(const std::string& name) const;  // throws on a missing name
};

struct Sweep {
    std::vector<double> scale;
    std::map<std::string, std::vector<double>> columns;
    const std::vector<double>& column(const std::string& name) const;  // throws on a missing name
};

struct Result {
    std::vector<Point> points;
    std::map<std::string, Sweep> sweeps;  // by file
};

// A log that is clean but for points that print window_short = 1: their decks found the output short of
// its far slew threshold at the end of the coarse window, and measured nothing. Only this failure is
// worth a run with a longer window.
class NoCrossing : public Error {
public:
    using Error::Error;
};

// Strict: an error line, an unrecognised line, a failed measurement, a wrong TEMP,
// a point whose applied supply or slew differs from the plan, a missing point or a plan with no
// temperature throws.
Result parse_output(const std::string& log, const Expectation& expect, const std::string& job_name);

// Strict as well: a header that differs from the plan, a row with a missing, extra or garbled number,
// a scale value off its step, a row count other than the plan's or a last line with no newline throws.
Sweep parse_sweep(const std::string& text, const SweepPlan& plan, const std::string& job_name);

}
