#include "characterise/pool.h"

#include <fcntl.h>
#include <sched.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <stdexcept>
#include <thread>

namespace fostr::characterise {

namespace {

const char* kSpiceInit =
    "set ngbehavior=hsa\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set num_threads=1\n";

void writeFile(const std::filesystem::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file.flush()) throw std::runtime_error(path.string() + ": cannot be written");
}

pid_t start(const Job& job, const std::string& ngspice) {
    std::filesystem::create_directories(job.folder);
    writeFile(std::filesystem::path(job.folder) / ".spiceinit", kSpiceInit);
    writeFile(std::filesystem::path(job.folder) / "job.sp", job.deck);

    pid_t child = fork();
    if (child < 0) throw std::runtime_error("cannot fork for " + job.name);
    if (child == 0) {
        if (chdir(job.folder.c_str()) != 0) _exit(127);
        int log = open("job.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0) _exit(127);
        dup2(log, STDOUT_FILENO);
        dup2(log, STDERR_FILENO);
        close(log);
        execlp(ngspice.c_str(), ngspice.c_str(), "-b", "job.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    return child;
}

}  // namespace

int availableProcessors() {
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof set, &set) == 0) return std::max(1, CPU_COUNT(&set));
    long online = sysconf(_SC_NPROCESSORS_ONLN);
    return online > 0 ? int(online) : 1;
}

std::vector<JobRun> runJobs(const std::vector<Job>& jobs, int workers, const std::string& ngspice) {
    using Clock = std::chrono::steady_clock;
    if (workers < 1) throw std::invalid_argument("the pool needs at least one worker");

    std::vector<JobRun> runs(jobs.size());
    std::map<pid_t, std::pair<std::size_t, Clock::time_point>> running;
    std::size_t next = 0;
    while (next < jobs.size() || !running.empty()) {
        while (next < jobs.size() && int(running.size()) < workers) {
            runs[next].name = jobs[next].name;
            runs[next].log = (std::filesystem::path(jobs[next].folder) / "job.log").string();
            running[start(jobs[next], ngspice)] = {next, Clock::now()};
            ++next;
        }

        int status = 0;
        pid_t done = waitpid(-1, &status, 0);
        if (done < 0) throw std::runtime_error("lost track of the ngspice processes");
        auto found = running.find(done);
        if (found == running.end()) continue;
        JobRun& run = runs[found->second.first];
        run.seconds = std::chrono::duration<double>(Clock::now() - found->second.second).count();
        run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
        running.erase(found);
    }
    return runs;
}

std::vector<JobRun> runTasks(const std::vector<Task>& tasks, int workers) {
    using Clock = std::chrono::steady_clock;
    if (workers < 1) throw std::invalid_argument("the pool needs at least one worker");

    std::vector<JobRun> runs(tasks.size());
    std::vector<std::string> failures(tasks.size());
    std::atomic<std::size_t> next{0};
    auto worker = [&]() {
        for (std::size_t index = next++; index < tasks.size(); index = next++) {
            Clock::time_point begin = Clock::now();
            runs[index].name = tasks[index].name;
            try {
                tasks[index].run();
                runs[index].status = 0;
            } catch (const std::exception& error) {
                failures[index] = error.what();
                runs[index].status = 1;
            }
            runs[index].seconds = std::chrono::duration<double>(Clock::now() - begin).count();
        }
    };
    std::vector<std::thread> threads;
    for (int i = 0; i < std::min<int>(workers, int(tasks.size())); ++i) threads.emplace_back(worker);
    for (std::thread& thread : threads) thread.join();

    std::string failed;
    for (std::size_t i = 0; i < tasks.size(); ++i)
        if (runs[i].status != 0) failed += "\n  " + tasks[i].name + ": " + failures[i];
    if (!failed.empty()) throw std::runtime_error("tasks failed:" + failed);
    return runs;
}

}  // namespace fostr::characterise
