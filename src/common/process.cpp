#include "common/process.h"

#include <chrono>
#include <fmt/format.h>
#include <reproc++/drain.hpp>
#include <reproc++/reproc.hpp>

#include "common/error.h"

namespace orvts {

Captured run_program(const std::vector<std::string>& arguments, const std::filesystem::path& folder,
                     const std::map<std::string, std::string>& extra)
{
    reproc::options options;
    options.env.behavior = reproc::env::extend;
    options.env.extra = extra;
    options.redirect.in.type = reproc::redirect::discard;
    options.redirect.err.type = reproc::redirect::pipe;
    const std::string directory = folder.string();
    if (!folder.empty())
        options.working_directory = directory.c_str();

    const auto start = std::chrono::steady_clock::now();
    reproc::process process;
    auto error = process.start(arguments, options);
    if (error)
        throw Error(fmt::format("cannot start {}: {}", arguments.front(), error.message()));

    // ngspice's stderr is unbuffered and would land inside its stdout lines, so the two are read
    // apart and joined whole
    Captured result;
    std::string errors;
    error = reproc::drain(process, reproc::sink::string(result.output), reproc::sink::string(errors));
    if (error)
        throw Error(fmt::format("cannot read the output of {}: {}", arguments.front(), error.message()));
    if (!result.output.empty() && result.output.back() != '\n')
        result.output += '\n';
    result.output += errors;
    int status = 0;
    std::tie(status, error) = process.wait(reproc::infinite);
    if (error)
        throw Error(fmt::format("cannot wait for {}: {}", arguments.front(), error.message()));
    result.status = status;
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return result;
}

}
