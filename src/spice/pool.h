#pragma once

#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "spice/result.h"

namespace orvts::spice {

struct Job {
    std::string name;                           // e.g. tt_1v80_27c/clkinv_8/Y_A
    std::string deck;                           // rendered deck text
    std::vector<std::filesystem::path> inputs;  // files the deck reaches, for the key
    Expectation expect;
};

struct Outcome {
    std::string key;
    bool ok = false;
    bool cached = false;
    double seconds = 0;  // ngspice wall time, 0 when cached
    std::string log;
    std::string error;         // why it failed
    bool no_crossing = false;  // it failed only because some points found their window too short
    Result result;
};

struct PoolOptions {
    std::filesystem::path root;   // project root, put on ngspice's sourcepath
    std::filesystem::path build;  // build/ below the root: cache/, failed/, run/
    int workers = 2;
    std::string ngspice = "ngspice";
};

std::string ngspice_version(const std::string& ngspice);

// a finished job of a batch, as the progress lines count it
struct FinishedJob {
    bool cached = false;
    double seconds = 0;  // ngspice wall time, 0 when cached
};

// The time left of a batch of total jobs (s): the mean ngspice time of the finished jobs that were simulated,
// times the jobs left, over the workers that the jobs left can keep busy. Empty where jobs are left and no
// simulated job has finished; 0 where none is left.
std::optional<double> seconds_left(const std::vector<FinishedJob>& finished, int total, int workers);

// "about 12 min left", "none left", or that there is no estimate yet
std::string time_left_text(std::optional<double> seconds, int jobs_left);

// key = SHA-256 of the deck text, the digests of the inputs and the ngspice version line
std::string job_key(const Job& job, const std::string& version);

class Pool {
public:
    explicit Pool(PoolOptions options);
    // Runs every job, cached ones excepted; outcomes in the jobs' order. Prints a progress line with the time left
    // to stderr at each quarter of the jobs, or at every job on a terminal.
    std::vector<Outcome> run(const std::vector<Job>& jobs, const std::string& step);
    struct Totals {
        int jobs = 0;
        int cached = 0;
        int failed = 0;
        int points = 0;
        double seconds = 0;
    };
    const Totals& totals() const { return totals_; }

private:
    PoolOptions options_;
    std::string version_;
    Totals totals_;
};

}
