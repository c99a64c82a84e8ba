#pragma once

#include <chrono>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "spice/pool.h"

namespace orvts::study {

// prints the step's wall time when it goes out of scope
class StepTimer {
public:
    explicit StepTimer(std::string name);
    ~StepTimer();

private:
    std::string name_;
    std::chrono::steady_clock::time_point start_;
};

// runs the jobs and throws, naming every failed one, unless all succeed
std::vector<spice::Outcome> run_all(spice::Pool& pool, const std::vector<spice::Job>& jobs, const std::string& step);

// Runs one job for each of count items. An item whose run found no crossing in its window is run again
// with the window doubled, at most max_doublings times. Any other failure throws once the batch is done,
// naming every failed job, and is not run again.
// seconds, where given, receives each item's ngspice time over all its runs.
std::vector<spice::Result> run_doubling(spice::Pool& pool, std::size_t count,
                                        const std::function<spice::Job(std::size_t item, int doublings)>& job_of,
                                        const std::string& step, int max_doublings,
                                        std::vector<double>* seconds = nullptr);

// The rows of a pending list whose key starts with prefix, by item, with their reasons: the row
// "orvts:second:ci:fa_1/CIN  CIN rise ..." gives fa_1/CIN for the prefix orvts:second:ci:. A row with no item or
// no reason, or an item that stands twice, throws.
std::map<std::string, std::string> pending_items(const std::filesystem::path& file, const std::string& prefix);

// one figure of a second simulation against its tolerance
struct SecondComparison {
    std::string item;    // cell and item, as in fa_1/CIN
    std::string figure;  // what is compared, as in CIN rise capacitance against small-signal AC
    double value = 0;    // the characterisation's
    double second = 0;   // the second simulation's
    std::string unit;
    bool agrees = false;
};

// The item's missed comparisons in the fixed form that a listed row's reason starts with, as in
// "CIN rise capacitance against small-signal AC: 0.002375 against 0.002773 pF (-14.3%).", each to four
// significant figures and its difference to 0.1 percentage point, joined by "; ". Empty where none missed.
std::string miss_figures(const std::vector<SecondComparison>& comparisons, const std::string& item);

// A miss whose item is listed passes when the row's reason starts with the item's miss_figures. A miss that
// is not listed, a listed row with other figures or none, and a listed item with no miss fail and are named in
// problems, by the rows' key and with the figures that the run expects.
bool misses_listed(const std::vector<SecondComparison>& comparisons, const std::map<std::string, std::string>& listed,
                   const std::string& key, std::string& problems);

// the middle value, the mean of the middle two for an even count; no value throws
double median(std::vector<double> values);

// A quarter of the second figure either way. Any value within it has its double and its half outside it, which
// holds for every relative tolerance below a third.
constexpr double added_delay_tolerance = 0.25;

// the delay that an extraction adds against a second figure of it: within added_delay_tolerance of the second
// figure, both finite and positive
bool added_delay_agrees(double measured, double second);

// the key that the second-simulation rows of a study start with, orvts:second:<study>:
std::string second_key(const std::string& study);

// The second-simulation rows of one study by item, <cell>/<figure>: "orvts:second:ci:fa_1/CIN  CIN rise ..."
// gives fa_1/CIN to the study ci. Rows of other studies are not its to judge. An item of another form throws.
std::map<std::string, std::string> second_rows(const std::filesystem::path& file, const std::string& study);

// the folder and those of its parents that do not exist yet, outermost first
std::vector<std::filesystem::path> missing_folders(const std::filesystem::path& folder);

// The files of a run, planned before any simulation and written together at the end. The constructor makes
// each folder, writes a trial file in it and removes both again, so that an output that cannot be written stops
// the run before its first job. At commit the folders are made, each file is first written beside its target under
// a temporary name, and the targets are replaced only once every file has been written; until then, nothing of the
// run is left behind.
class Outputs {
public:
    Outputs(std::filesystem::path folder, const std::vector<std::filesystem::path>& files);
    ~Outputs();
    Outputs(const Outputs&) = delete;
    Outputs& operator=(const Outputs&) = delete;

    void set(const std::filesystem::path& file, std::string text);  // a file of the plan, relative to the folder
    void drop(const std::filesystem::path& file);  // a file of the plan that the run does not write; commit removes it
    void commit();

private:
    void remove_made_folders();

    std::filesystem::path folder_;
    std::map<std::filesystem::path, std::optional<std::string>> texts_;
    std::set<std::filesystem::path> dropped_;
    std::vector<std::filesystem::path> made_;  // folders made by this object, outermost first
    std::vector<std::filesystem::path> temporaries_;
    bool committed_ = false;
};

// A folder of its own for one process under parent, removed with everything in it, and with any of its parents that
// it made, when it goes out of scope.
class StagingFolder {
public:
    StagingFolder(const std::filesystem::path& parent, const std::string& name);
    ~StagingFolder();
    StagingFolder(const StagingFolder&) = delete;
    StagingFolder& operator=(const StagingFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }

private:
    void remove();

    std::filesystem::path path_;
    std::vector<std::filesystem::path> made_;
};

// Writes the files of a run whose checks all hold. Where any check fails, none of them is written, the failures
// are thrown, and the files of the run before stay as they were.
void promote(Outputs& outputs, const std::string& run, const std::vector<std::string>& failures);

}
