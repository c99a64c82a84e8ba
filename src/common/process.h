#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace orvts {

struct Captured {
    std::string output;  // stdout, then stderr
    int status = 0;
    double seconds = 0;
};

// Runs a program to its end in folder (the current one where empty), with stdin closed and the environment
// extended by extra. A program that cannot be started or read throws; its exit status is the caller's to judge.
Captured run_program(const std::vector<std::string>& arguments, const std::filesystem::path& folder,
                     const std::map<std::string, std::string>& extra = {});

}
