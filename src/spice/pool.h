#pragma once

#include <filesystem>
#include <functional>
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

// key = SHA-256 of the deck text, the digests of the inputs and the ngspice version line
std::string job_key(const Job& job, const std::string& version);

class Pool {
public:
    explicit Pool(PoolOptions options);
    // runs every job, cached ones excepted; outcomes in the jobs' order. Prints one progress line to stderr.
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
