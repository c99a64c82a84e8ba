#include "study/steps.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <fstream>
#include <iostream>
#include <set>
#include <unistd.h>

#include "common/error.h"
#include "common/text.h"

namespace orvts::study {

StepTimer::StepTimer(std::string name) : name_(std::move(name)), start_(std::chrono::steady_clock::now())
{
}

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

std::vector<spice::Result> run_doubling(spice::Pool& pool, std::size_t count,
                                        const std::function<spice::Job(std::size_t item, int doublings)>& job_of,
                                        const std::string& step, int max_doublings, std::vector<double>* seconds)
{
    std::vector<spice::Result> results(count);
    if (seconds)
        seconds->assign(count, 0);
    std::vector<std::size_t> pending(count);
    for (std::size_t k = 0; k < count; ++k)
        pending[k] = k;
    for (int doublings = 0; !pending.empty(); ++doublings) {
        std::vector<spice::Job> jobs;
        for (std::size_t item : pending)
            jobs.push_back(job_of(item, doublings));
        auto outcomes = pool.run(jobs, doublings == 0 ? step : fmt::format("{} (window doubled {}x)", step, doublings));

        std::vector<std::size_t> again;
        std::string failures, crossings;
        for (std::size_t n = 0; n < pending.size(); ++n) {
            if (seconds)
                (*seconds)[pending[n]] += outcomes[n].seconds;
            const auto line = "\n  " + jobs[n].name + " (build/failed/" + outcomes[n].key + "): " + outcomes[n].error;
            if (outcomes[n].ok)
                results[pending[n]] = std::move(outcomes[n].result);
            else if (outcomes[n].no_crossing)
                again.push_back(pending[n]), crossings += line;
            else
                failures += line;
        }
        if (!failures.empty())
            throw Error(step + ": runs failed, and nothing that depends on them is written:" + failures);
        if (!again.empty() && doublings == max_doublings)
            throw Error(fmt::format("{}: outputs did not cross within {} doublings of their windows, and nothing "
                                    "that depends on them is written:{}",
                                    step, max_doublings, crossings));
        pending = again;
    }
    return results;
}

std::map<std::string, std::string> pending_items(const std::filesystem::path& file, const std::string& prefix)
{
    std::map<std::string, std::string> items;
    for (const auto& line : split_lines(read_whole_file(file))) {
        const auto key = line.substr(0, line.find_first_of(" \t"));
        if (key.compare(0, prefix.size(), prefix) != 0)
            continue;
        const auto reason = std::string(trim(line.substr(key.size())));
        if (key.size() == prefix.size() || reason.empty())
            throw Error(file.string() + ": row '" + line + "' names no item or gives no reason");
        if (!items.emplace(key.substr(prefix.size()), reason).second)
            throw Error(file.string() + ": the row " + key + " stands twice");
    }
    return items;
}

std::string miss_figures(const std::vector<SecondComparison>& comparisons, const std::string& item)
{
    std::string text;
    for (const auto& c : comparisons)
        if (c.item == item && !c.agrees)
            text += fmt::format("{}{}: {:.4g} against {:.4g} {} ({:+.1f}%)", text.empty() ? "" : "; ", c.figure,
                                c.value, c.second, c.unit, 100 * (c.value - c.second) / std::abs(c.second));
    return text.empty() ? text : text + ".";
}

std::string second_key(const std::string& study)
{
    return "orvts:second:" + study + ":";
}

std::map<std::string, std::string> second_rows(const std::filesystem::path& file, const std::string& study)
{
    const auto rows = pending_items(file, second_key(study));
    for (const auto& [item, reason] : rows) {
        const auto slash = item.find('/');
        if (slash == std::string::npos || slash == 0 || slash + 1 == item.size() || item.find(':') != std::string::npos)
            throw Error(file.string() + ": the item of the row " + second_key(study) + item
                        + " is not <cell>/<figure>");
    }
    return rows;
}

bool misses_listed(const std::vector<SecondComparison>& comparisons, const std::map<std::string, std::string>& listed,
                   const std::string& key, std::string& problems)
{
    std::set<std::string> missed;
    for (const auto& c : comparisons)
        if (!c.agrees)
            missed.insert(c.item);
    bool holds = true;
    for (const auto& item : missed) {
        const auto figures = miss_figures(comparisons, item);
        const auto row = listed.find(item);
        if (row == listed.end()) {
            problems += "\n  " + item + " misses and has no row " + key + item
                        + ", whose reason would start with: " + figures;
            holds = false;
            continue;
        }

        // the row's figures end at the first "%).", as the run writes them
        const auto end = row->second.find("%).");
        if (end == std::string::npos) {
            problems += "\n  the row " + key + item + " gives no figures, and the run expects: " + figures;
            holds = false;
        } else if (row->second.substr(0, end + 3) != figures) {
            problems += "\n  the row " + key + item + " gives other figures than the run: it says '"
                        + row->second.substr(0, end + 3) + "', and the run expects '" + figures + "'";
            holds = false;
        }
    }
    for (const auto& [item, reason] : listed)
        if (!missed.count(item)) {
            problems += "\n  the row " + key + item + " stands, and " + item + " has no miss";
            holds = false;
        }
    return holds;
}

namespace {

void write_file(const std::filesystem::path& file, const std::string& text)
{
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    if (!out)
        throw Error(file.string() + ": cannot be written");
    out << text;
    out.close();
    if (!out)
        throw Error(file.string() + ": write failed");
}

std::filesystem::path temporary_of(const std::filesystem::path& file)
{
    return file.parent_path() / ("." + file.filename().string() + "." + std::to_string(getpid()) + ".tmp");
}

}

std::vector<std::filesystem::path> missing_folders(const std::filesystem::path& folder)
{
    std::vector<std::filesystem::path> missing;
    for (auto place = folder; !place.empty(); place = place.parent_path()) {
        std::error_code ignored;
        if (std::filesystem::exists(std::filesystem::symlink_status(place, ignored)) || place == place.parent_path())
            break;
        missing.insert(missing.begin(), place);
    }
    return missing;
}

namespace {

// makes the folder and records, outermost first, the folders that it made
void make_folder(const std::filesystem::path& folder, std::vector<std::filesystem::path>& made)
{
    namespace fs = std::filesystem;
    const auto missing = missing_folders(folder);
    std::error_code error;
    fs::create_directories(folder, error);
    for (const auto& place : missing)
        if (fs::is_directory(place))
            made.push_back(place);
    if (error || !fs::is_directory(folder))
        throw Error("output folder " + folder.string()
                    + " cannot be made: " + (error ? error.message() : "a file is in the way"));
}

}

Outputs::Outputs(std::filesystem::path folder, const std::vector<std::filesystem::path>& files)
    : folder_(std::move(folder))
{
    namespace fs = std::filesystem;
    try {
        std::set<fs::path> folders;
        for (const auto& file : files) {
            if (file.empty() || file.is_absolute() || !file.has_filename())
                throw Error("output " + file.string() + ": not a file name inside the output folder");
            const auto target = folder_ / file;
            make_folder(target.parent_path(), made_);
            if (fs::exists(fs::symlink_status(target)) && !fs::is_regular_file(fs::symlink_status(target)))
                throw Error("output " + target.string() + " is in the way: it is not a plain file");
            folders.insert(target.parent_path());
            texts_[file];
        }
        for (const auto& place : folders) {
            const auto trial = temporary_of(place / "trial");
            write_file(trial, "");
            fs::remove(trial);
        }
    } catch (...) {
        remove_made_folders();
        throw;
    }

    // the folders are made again at commit, so that a run that fails leaves none of its own
    remove_made_folders();
}

Outputs::~Outputs()
{
    if (committed_)
        return;
    std::error_code ignored;
    for (const auto& temporary : temporaries_)
        std::filesystem::remove(temporary, ignored);
    remove_made_folders();
}

void Outputs::remove_made_folders()
{
    // a folder that holds anything is not empty and stays
    std::error_code ignored;
    for (auto place = made_.rbegin(); place != made_.rend(); ++place)
        std::filesystem::remove(*place, ignored);
    made_.clear();
}

void Outputs::set(const std::filesystem::path& file, std::string text)
{
    const auto found = texts_.find(file);
    if (found == texts_.end())
        throw Error("output " + file.string() + " was not planned");
    found->second = std::move(text);
    dropped_.erase(file);
}

void Outputs::drop(const std::filesystem::path& file)
{
    const auto found = texts_.find(file);
    if (found == texts_.end())
        throw Error("output " + file.string() + " was not planned");
    found->second.reset();
    dropped_.insert(file);
}

void Outputs::commit()
{
    namespace fs = std::filesystem;
    if (committed_)
        throw Error("outputs of " + folder_.string() + " were written already");
    std::vector<std::pair<fs::path, const std::string*>> written;
    for (const auto& [file, text] : texts_)
        if (text)
            written.emplace_back(file, &*text);
        else if (!dropped_.count(file))
            throw Error("output " + (folder_ / file).string() + " was planned and never made");
    for (const auto& [file, text] : written) {
        make_folder((folder_ / file).parent_path(), made_);
        const auto temporary = temporary_of(folder_ / file);
        temporaries_.push_back(temporary);
        write_file(temporary, *text);
    }

    // a folder that appeared in a target's place since the plan would take only some of the files
    for (const auto& [file, text] : texts_) {
        const auto status = fs::symlink_status(folder_ / file);
        if (fs::exists(status) && !fs::is_regular_file(status))
            throw Error("output " + (folder_ / file).string() + " is in the way: it is not a plain file");
    }
    for (std::size_t n = 0; n < written.size(); ++n) {
        const auto target = folder_ / written[n].first;
        std::error_code error;
        fs::rename(temporaries_[n], target, error);
        if (error)
            throw Error("output " + target.string() + " cannot be replaced: " + error.message());
    }
    for (const auto& file : dropped_) {
        std::error_code error;
        fs::remove(folder_ / file, error);
        if (error)
            throw Error("output " + (folder_ / file).string() + " of the run before cannot be removed: "
                        + error.message());
    }
    committed_ = true;
}

StagingFolder::StagingFolder(const std::filesystem::path& parent, const std::string& name)
    : path_(parent / (name + "." + std::to_string(getpid())))
{
    namespace fs = std::filesystem;

    // a folder of the same name is left by an earlier process of the same id that was stopped
    std::error_code error;
    fs::remove_all(path_, error);
    made_ = missing_folders(path_);
    if (!error)
        fs::create_directories(path_, error);
    if (error || !fs::is_directory(path_)) {
        const auto reason = error ? error.message() : std::string("a file is in the way");
        remove();
        throw Error("staging folder " + path_.string() + " cannot be made: " + reason);
    }
}

StagingFolder::~StagingFolder()
{
    remove();
}

void StagingFolder::remove()
{
    std::error_code ignored;
    std::filesystem::remove_all(path_, ignored);
    for (auto place = made_.rbegin(); place != made_.rend(); ++place)
        std::filesystem::remove(*place, ignored);
}

void promote(Outputs& outputs, const std::string& run, const std::vector<std::string>& failures)
{
    if (failures.empty()) {
        outputs.commit();
        return;
    }
    std::string list;
    for (const auto& failure : failures)
        list += "\n  " + failure;
    throw Error(run + " fails its checks, so none of its files is written:" + list);
}

bool added_delay_agrees(double measured, double second)
{
    return std::isfinite(measured) && std::isfinite(second) && measured > 0 && second > 0
           && std::abs(measured - second) <= added_delay_tolerance * second;
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("a median of no value");
    std::sort(values.begin(), values.end());
    const auto middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

}
