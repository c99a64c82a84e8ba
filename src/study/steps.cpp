#include "study/steps.h"

#include <fmt/format.h>
#include <fstream>
#include <iostream>

#include "common/error.h"

namespace orvts::study {

StepTimer::StepTimer(std::string name) : name_(std::move(name)), start_(std::chrono::steady_clock::now()) {}

StepTimer::~StepTimer()
{
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
    std::cout << fmt::format("step {}: {:.1f} s", name_, seconds) << std::endl;
}

std::vector<spice::Outcome> run_all(spice::Pool& pool, const std::vector<spice::Job>& jobs, const std::string& step)
{
    auto outcomes = pool.run(jobs, step);
    std::string failures;
    for (std::size_t k = 0; k < jobs.size(); ++k)
        if (!outcomes[k].ok)
            failures += "\n  " + jobs[k].name + " (build/failed/" + outcomes[k].key + "): " + outcomes[k].error;
    if (!failures.empty())
        throw Error(step + ": runs failed, and nothing that depends on them is written:" + failures);
    return outcomes;
}

void write_text(const std::filesystem::path& file, const std::string& text)
{
    std::filesystem::create_directories(file.parent_path());
    std::ofstream out(file);
    out << text;
    if (!out)
        throw Error(file.string() + ": write failed");
}

}
