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

// the items of the rows of a pending list whose key starts with prefix, as in orvts:second:fa_1/CIN
std::set<std::string> pending_items(const std::filesystem::path& file, const std::string& prefix);

// One outcome per compared figure, by item. A miss whose item is listed passes as listed; a miss that is not
// listed, or a listed item with no miss, fails and is named in problems.
bool misses_listed(const std::vector<std::pair<std::string, bool>>& outcomes, const std::set<std::string>& listed,
                   std::string& problems);

// The files of a run, planned before any simulation and written together at the end. The constructor makes
// the folders and writes a trial file in each, so that an output that cannot be written stops the run before
// its first job. Each file is first written beside its target under a temporary name, and the targets are
// replaced only once every file has been written; until commit, nothing of the run is left behind.
class Outputs {
public:
    Outputs(std::filesystem::path folder, const std::vector<std::filesystem::path>& files);
    ~Outputs();
    Outputs(const Outputs&) = delete;
    Outputs& operator=(const Outputs&) = delete;

    void set(const std::filesystem::path& file, std::string text);  // a file of the plan, relative to the folder
    void commit();

private:
    std::filesystem::path folder_;
    std::map<std::filesystem::path, std::optional<std::string>> texts_;
    std::vector<std::filesystem::path> temporaries_;
    bool committed_ = false;
};

}
