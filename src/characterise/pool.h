#pragma once

#include <functional>
#include <string>
#include <vector>

namespace fostr::characterise {

struct Job {
    std::string name;    // corner/cell/arc, also the folder under the run's root
    std::string folder;
    std::string deck;    // text of job.sp
};

struct JobRun {
    std::string name;
    std::string log;     // path of the ngspice log
    int status = -1;     // exit status, or -1 when ngspice could not be started
    double seconds = 0;  // wall time
};

// processors this process may run on, as nproc counts them
int availableProcessors();

struct Task {
    std::string name;
    std::function<void()> run;
};

// runs every task on at most `workers` threads, longest first as given; every task runs even when another has
// failed, and the failures are then thrown together, each under its task's name. The runs' times come back in
// the order of `tasks`.
std::vector<JobRun> runTasks(const std::vector<Task>& tasks, int workers);

// runs every job, at most `workers` at a time, each in its own folder with its own .spiceinit;
// results come back in the order of `jobs`
std::vector<JobRun> runJobs(const std::vector<Job>& jobs, int workers, const std::string& ngspice = "ngspice");

}  // namespace fostr::characterise
