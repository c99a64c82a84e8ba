#pragma once

#include <chrono>
#include <filesystem>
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

void write_text(const std::filesystem::path& file, const std::string& text);

}
