#include "characterise/session.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <filesystem>

namespace fostr::characterise {

namespace {

namespace fs = std::filesystem;

// wrdata writes one time column and a header of vector names, which the waveform reader expects
const char* kSessionInit =
    "set ngbehavior=hsa\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set num_threads=1\n"
    "set wr_singlescale\n"
    "set wr_vecnames\n"
    "option numdgt=12\n";

void writeFile(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file.flush()) throw SessionError(path.string() + ": cannot be written");
}

}  // namespace

bool isNgspiceError(const std::string& line) {
    return line.rfind("Error", 0) == 0 || line.find("simulation(s) aborted") != std::string::npos ||
           line.rfind("doAnalyses:", 0) == 0;
}

Session::Session(const std::string& folder, const std::string& deck, const std::string& ngspice) : folder_(folder) {
    // a write to an ngspice that has died must fail, not end this process
    signal(SIGPIPE, SIG_IGN);

    fs::create_directories(folder);
    writeFile(fs::path(folder) / ".spiceinit", kSessionInit);
    writeFile(fs::path(folder) / "job.sp", deck);
    transcript_.open(fs::path(folder) / "session.log");
    if (!transcript_) throw SessionError(log() + ": cannot be written");

    // close-on-exec, so that sessions started by other threads do not hold these pipes open
    int toChild[2], fromChild[2];
    if (pipe2(toChild, O_CLOEXEC) != 0) throw SessionError("cannot make a pipe for " + folder);
    if (pipe2(fromChild, O_CLOEXEC) != 0) {
        close(toChild[0]);
        close(toChild[1]);
        throw SessionError("cannot make a pipe for " + folder);
    }
    child_ = fork();
    if (child_ < 0) throw SessionError("cannot fork for " + folder);
    if (child_ == 0) {
        if (chdir(folder.c_str()) != 0) _exit(127);
        dup2(toChild[0], STDIN_FILENO);
        dup2(fromChild[1], STDOUT_FILENO);
        dup2(fromChild[1], STDERR_FILENO);
        execlp(ngspice.c_str(), ngspice.c_str(), "-p", "job.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    close(toChild[0]);
    close(fromChild[1]);
    input_ = fdopen(toChild[1], "w");
    output_ = fdopen(fromChild[0], "r");
    if (!input_ || !output_) throw SessionError("cannot open the pipes of " + folder);

    // the deck's own errors show before the first mark
    run({});
}

Session::~Session() {
    if (input_) {
        std::fputs("quit\n", input_);
        std::fclose(input_);
    }
    if (output_) {
        char buffer[4096];
        while (std::fgets(buffer, sizeof buffer, output_)) transcript_ << buffer;
        std::fclose(output_);
    }
    if (child_ > 0) {
        int status = 0;
        waitpid(child_, &status, 0);
    }
}

std::string Session::log() const { return (fs::path(folder_) / "session.log").string(); }

std::vector<std::string> Session::run(const std::vector<std::string>& commands) {
    std::string mark = "fostr-mark " + std::to_string(++marks_);
    for (const std::string& command : commands) {
        transcript_ << "> " << command << "\n";
        std::fputs((command + "\n").c_str(), input_);
    }
    std::fputs(("echo " + mark + "\n").c_str(), input_);
    if (std::fflush(input_) != 0) throw SessionError(log() + ": ngspice no longer reads its commands");

    std::vector<std::string> lines;
    std::string error;
    std::string line;
    char buffer[4096];
    while (true) {
        if (!std::fgets(buffer, sizeof buffer, output_)) {
            transcript_.flush();
            throw SessionError(log() + ": ngspice ended before it had run its commands");
        }
        line += buffer;
        if (line.empty() || line.back() != '\n') continue;
        line.pop_back();
        transcript_ << line << "\n";
        if (line == mark) break;
        if (error.empty() && isNgspiceError(line)) error = line;
        lines.push_back(line);
        line.clear();
    }
    transcript_.flush();
    if (!error.empty()) throw SessionError(log() + ": ngspice reports " + error);
    return lines;
}

}  // namespace fostr::characterise
