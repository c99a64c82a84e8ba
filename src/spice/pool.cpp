#include "spice/pool.h"

#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <mutex>
#include <optional>
#include <set>
#include <sstream>
#include <thread>

#include <fmt/format.h>

#include "common/error.h"
#include "common/process.h"
#include "common/text.h"
#include "spice/digest.h"

namespace orvts::spice {

namespace fs = std::filesystem;

namespace {

std::string spiceinit(const fs::path& root)
{
    return "set num_threads=1\n"
           "set ngbehavior=hsa\n"
           "set ng_nomodcheck\n"
           "set sourcepath = ( \""
           + root.string() + "\" )\n";
}

using Files = std::map<std::string, std::string>;  // name in the run folder, text

// one deck text, run once even when several jobs share it
struct Task {
    std::string key;
    std::vector<std::size_t> jobs;
};

class Progress {
public:
    Progress(std::string step, int total, int workers)
        : step_(std::move(step)), total_(total), workers_(workers), terminal_(isatty(fileno(stderr)) != 0)
    {
    }

    void finished(bool cached, bool failed, double seconds)
    {
        std::lock_guard<std::mutex> lock(mutex_);
        finished_.push_back({cached, seconds});
        cached_ += cached ? 1 : 0;
        failed_ += failed ? 1 : 0;
        const int done = static_cast<int>(finished_.size());
        const auto left = time_left_text(seconds_left(finished_, total_, workers_), total_ - done);
        const auto line
            = fmt::format("{}: {}/{} jobs, {} cached, {} failed, {}", step_, done, total_, cached_, failed_, left);
        if (terminal_) {
            // a shorter line is padded, since the carriage return leaves the end of a longer one standing
            width_ = std::max(width_, line.size());
            std::fprintf(stderr, "\r%-*s", static_cast<int>(width_), line.c_str());
        } else if (at_quarter(done)) {
            std::fprintf(stderr, "%s\n", line.c_str());
        }
        std::fflush(stderr);
    }

    void end()
    {
        if (terminal_ && !finished_.empty()) {
            std::fputc('\n', stderr);
            std::fflush(stderr);
        }
    }

private:
    bool at_quarter(int done) const
    {
        for (int quarter = 1; quarter <= 4; ++quarter) {
            if (done == (quarter * total_ + 3) / 4)
                return true;
        }
        return false;
    }

    std::mutex mutex_;
    std::string step_;
    int total_;
    int workers_;
    bool terminal_;
    std::size_t width_ = 0;
    std::vector<FinishedJob> finished_;
    int cached_ = 0;
    int failed_ = 0;
};

struct Folders {
    fs::path cache;
    fs::path failed;
    fs::path runs;
};

Folders make_folders(const fs::path& build)
{
    Folders folders{build / "cache", build / "failed", build / "run"};
    fs::create_directories(folders.cache);
    fs::create_directories(folders.failed);
    fs::create_directories(folders.runs);
    return folders;
}

// one call of Pool::run
struct Batch {
    Batch(const std::vector<Job>& jobs, const PoolOptions& options, const std::string& step)
        : jobs(jobs), options(options), step(step), folders(make_folders(options.build)), outcomes(jobs.size()),
          progress(step, static_cast<int>(jobs.size()), options.workers)
    {
    }

    const std::vector<Job>& jobs;
    const PoolOptions& options;
    const std::string& step;
    Folders folders;
    std::vector<Outcome> outcomes;
    Progress progress;
};

// the jobs grouped by key, in the jobs' order
std::vector<Task> group_by_key(const std::vector<Job>& jobs, const std::string& version)
{
    std::vector<Task> tasks;
    std::map<std::string, std::size_t> task_of_key;
    for (std::size_t i = 0; i < jobs.size(); ++i) {
        auto key = job_key(jobs[i], version);
        const auto found = task_of_key.find(key);
        if (found != task_of_key.end()) {
            tasks[found->second].jobs.push_back(i);
            continue;
        }
        task_of_key.emplace(key, tasks.size());
        tasks.push_back({std::move(key), {i}});
    }
    return tasks;
}

// files that a task's deck writes besides its log
std::set<std::string> written_files(const Batch& batch, const Task& task)
{
    std::set<std::string> names;
    for (const auto index : task.jobs)
        for (const auto& sweep : batch.jobs[index].expect.sweeps)
            names.insert(sweep.file);
    return names;
}

void keep_failure(const Batch& batch, const Task& task, const std::string& log, const Files& files,
                  const std::string& reason)
{
    const auto folder = batch.folders.failed / task.key;
    fs::remove_all(folder);
    fs::create_directories(folder);
    write_whole_file(folder / "deck.sp", batch.jobs[task.jobs.front()].deck);
    write_whole_file(folder / "run.log", log);
    write_whole_file(folder / "reason.txt", reason + "\n");
    for (const auto& [name, text] : files)
        write_whole_file(folder / name, text);
}

// one job's result from the task's log and files, or why it failed
void settle_job(const Job& job, Outcome& outcome, const std::string& log, const Files& files, int status)
{
    std::string parse_error;
    bool no_crossing = false;
    try {
        outcome.result = parse_output(log, job.expect, job.name);
        for (const auto& plan : job.expect.sweeps) {
            const auto file = files.find(plan.file);
            if (file == files.end())
                throw Error(fmt::format("spice job {}: the deck wrote no {}", job.name, plan.file));
            outcome.result.sweeps[plan.file] = parse_sweep(file->second, plan, job.name);
        }
    } catch (const NoCrossing& error) {
        outcome.result = {};
        parse_error = error.what();
        no_crossing = true;
    } catch (const Error& error) {
        outcome.result = {};
        parse_error = error.what();
    }
    if (status != 0) {
        outcome.result = {};
        outcome.error = fmt::format("spice job {}: ngspice exited with status {}", job.name, status);
        if (!parse_error.empty())
            outcome.error += "; " + parse_error;
    } else {
        outcome.error = parse_error;
        outcome.no_crossing = no_crossing;
    }
    outcome.ok = outcome.error.empty();
}

// settle every job of a task from one log and its files; a log is cached only when all of them accept it
std::string settle(Batch& batch, const Task& task, const std::string& log, const Files& files, int status,
                   double seconds, bool cached)
{
    std::string reasons;
    for (std::size_t n = 0; n < task.jobs.size(); ++n) {
        auto& outcome = batch.outcomes[task.jobs[n]];
        outcome.key = task.key;
        outcome.cached = cached;
        outcome.seconds = n == 0 ? seconds : 0;
        outcome.log = log;
        settle_job(batch.jobs[task.jobs[n]], outcome, log, files, status);
        if (!outcome.ok)
            reasons += (reasons.empty() ? "" : "\n") + outcome.error;
    }
    return reasons;
}

// cached jobs, and the tasks left to simulate
std::vector<const Task*> read_cache(Batch& batch, const std::vector<Task>& tasks)
{
    const auto& cache = batch.folders.cache;
    std::vector<const Task*> pending;
    for (const auto& task : tasks) {
        const auto entry = cache / (task.key + ".log");
        Files files;
        bool complete = fs::exists(entry);
        for (const auto& name : written_files(batch, task)) {
            const auto file = cache / (task.key + "." + name);
            if (!complete || !fs::exists(file)) {
                complete = false;
                break;
            }
            files[name] = read_whole_file(file);
        }
        if (!complete) {
            fs::remove(entry);
            pending.push_back(&task);
            continue;
        }
        const auto log = read_whole_file(entry);
        const auto reasons = settle(batch, task, log, files, 0, 0, true);
        if (!reasons.empty()) {
            // a damaged entry, or one that the parser now rejects, leaves the cache and is simulated again
            fs::remove(entry);
            std::fprintf(stderr, "%s: cache entry %s rejected, simulated again: %s\n", batch.step.c_str(),
                         task.key.c_str(), reasons.substr(0, reasons.find('\n')).c_str());
            pending.push_back(&task);
            continue;
        }
        for (std::size_t n = 0; n < task.jobs.size(); ++n)
            batch.progress.finished(true, false, 0);
    }
    return pending;
}

// one simulated task in the worker's folder
void simulate(Batch& batch, const Task& task, int worker)
{
    const auto folder = batch.folders.runs / ("w" + std::to_string(worker));
    fs::remove_all(folder);
    fs::create_directories(folder);
    write_whole_file(folder / "deck.sp", batch.jobs[task.jobs.front()].deck);
    write_whole_file(folder / ".spiceinit", spiceinit(batch.options.root));

    const auto run = run_program({batch.options.ngspice, "-b", "deck.sp"}, folder, {{"OMP_NUM_THREADS", "1"}});
    Files files;
    for (const auto& name : written_files(batch, task))
        if (fs::is_regular_file(folder / name))
            files[name] = read_whole_file(folder / name);
    const auto reasons = settle(batch, task, run.output, files, run.status, run.seconds, false);
    if (reasons.empty()) {
        // the log goes last, so that an entry with a log is complete
        const auto& cache = batch.folders.cache;
        const auto temporary = cache / fmt::format("{}.{}.w{}.tmp", task.key, getpid(), worker);
        for (const auto& [name, text] : files) {
            write_whole_file(temporary, text);
            fs::rename(temporary, cache / (task.key + "." + name));
        }
        write_whole_file(temporary, run.output);
        fs::rename(temporary, cache / (task.key + ".log"));
    } else {
        keep_failure(batch, task, run.output, files, reasons);
    }
    for (const auto index : task.jobs)
        batch.progress.finished(false, !batch.outcomes[index].ok, batch.outcomes[index].seconds);
}

// The first error stops every worker after its current task and is thrown once all have stopped.
void simulate_all(Batch& batch, const std::vector<const Task*>& pending)
{
    std::atomic<std::size_t> next{0};
    std::mutex error_mutex;
    std::exception_ptr first_error;
    const auto work = [&](int worker) {
        for (;;) {
            const auto n = next++;
            if (n >= pending.size())
                return;
            try {
                simulate(batch, *pending[n], worker);
            } catch (...) {
                std::lock_guard<std::mutex> lock(error_mutex);
                if (!first_error)
                    first_error = std::current_exception();
                next = pending.size();
                return;
            }
        }
    };

    const int count = static_cast<int>(std::min<std::size_t>(batch.options.workers, pending.size()));
    std::vector<std::thread> workers;
    for (int worker = 0; worker < count; ++worker)
        workers.emplace_back(work, worker);
    for (auto& worker : workers)
        worker.join();
    batch.progress.end();
    if (first_error)
        std::rethrow_exception(first_error);
}

Pool::Totals batch_totals(const std::vector<Outcome>& outcomes)
{
    Pool::Totals totals;
    totals.jobs = static_cast<int>(outcomes.size());
    for (const auto& outcome : outcomes) {
        totals.cached += outcome.cached ? 1 : 0;
        totals.failed += outcome.ok ? 0 : 1;
        if (outcome.ok && !outcome.cached)
            totals.points += static_cast<int>(outcome.result.points.size());
        totals.seconds += outcome.seconds;
    }
    return totals;
}

}

std::string ngspice_version(const std::string& ngspice)
{
    const auto run = run_program({ngspice, "-v"}, {}, {{"OMP_NUM_THREADS", "1"}});
    if (run.status != 0)
        throw Error(fmt::format("{} -v exited with status {}", ngspice, run.status));

    std::istringstream lines(run.output);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.find("ngspice-") == std::string::npos)
            continue;
        while (!line.empty() && (line.back() == '\r' || line.back() == ' '))
            line.pop_back();
        return line;
    }
    throw Error(fmt::format("{} -v prints no line with 'ngspice-'", ngspice));
}

std::string job_key(const Job& job, const std::string& version)
{
    std::vector<std::string> digests;
    for (const auto& input : job.inputs)
        digests.push_back(sha256_file(input));
    std::sort(digests.begin(), digests.end());

    std::string text = "deck " + sha256_text(job.deck) + "\n";
    for (const auto& digest : digests)
        text += "input " + digest + "\n";
    text += "ngspice " + version + "\n";
    return sha256_text(text);
}

std::optional<double> seconds_left(const std::vector<FinishedJob>& finished, int total, int workers)
{
    if (workers < 1)
        throw Error(fmt::format("time left: {} workers", workers));
    if (total < 0 || finished.size() > static_cast<std::size_t>(total))
        throw Error(fmt::format("time left: {} jobs finished of {}", finished.size(), total));

    int simulated = 0;
    double seconds = 0;
    for (const auto& job : finished) {
        if (!std::isfinite(job.seconds) || job.seconds < 0)
            throw Error(fmt::format("time left: a job of {} s", job.seconds));
        if (job.cached)
            continue;
        ++simulated;
        seconds += job.seconds;
    }

    const int left = total - static_cast<int>(finished.size());
    if (left == 0)
        return 0.0;
    if (simulated == 0)
        return std::nullopt;
    return seconds / simulated * left / std::min(workers, left);
}

std::string time_left_text(std::optional<double> seconds, int jobs_left)
{
    if (jobs_left < 0)
        throw Error(fmt::format("time left: {} jobs left", jobs_left));
    if (jobs_left == 0)
        return "none left";
    if (!seconds)
        return "no estimate before a simulated job finishes";
    if (!std::isfinite(*seconds) || *seconds < 0)
        throw Error(fmt::format("time left: {} s", *seconds));

    // each unit starts where the one below would round to 60
    if (*seconds < 59.5)
        return fmt::format("about {:.0f} s left", std::max(1.0, std::round(*seconds)));
    if (*seconds < 59.5 * 60)
        return fmt::format("about {:.0f} min left", std::round(*seconds / 60));
    return fmt::format("about {:.1f} h left", *seconds / 3600);
}

Pool::Pool(PoolOptions options) : options_(std::move(options))
{
    if (options_.workers < 1)
        throw Error(fmt::format("job pool: {} workers", options_.workers));
    if (options_.root.empty() || !fs::is_directory(options_.root))
        throw Error("job pool: project root " + options_.root.string() + " is not a folder");
    if (options_.build.empty())
        throw Error("job pool: no build folder");
    options_.root = fs::absolute(options_.root).lexically_normal();
    options_.build = fs::absolute(options_.build).lexically_normal();

    // the root goes into .spiceinit as a quoted word
    const auto root = options_.root.string();
    if (root.find_first_of("\"\n\r") != std::string::npos)
        throw Error("job pool: project root " + root + " cannot be put on ngspice's sourcepath");

    version_ = ngspice_version(options_.ngspice);
}

std::vector<Outcome> Pool::run(const std::vector<Job>& jobs, const std::string& step)
{
    Batch batch(jobs, options_, step);
    const auto tasks = group_by_key(jobs, version_);
    simulate_all(batch, read_cache(batch, tasks));

    const auto batch_total = batch_totals(batch.outcomes);
    totals_.jobs += batch_total.jobs;
    totals_.cached += batch_total.cached;
    totals_.failed += batch_total.failed;
    totals_.points += batch_total.points;
    totals_.seconds += batch_total.seconds;

    std::printf("%s: %zu jobs, %d points simulated, %.1f s of ngspice\n", step.c_str(), jobs.size(), batch_total.points,
                batch_total.seconds);
    std::fflush(stdout);
    return std::move(batch.outcomes);
}

}
