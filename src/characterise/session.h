#pragma once

#include <sys/types.h>

#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fostr::characterise {

class SessionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// one interactive ngspice process on a deck, fed commands through a pipe; everything it prints is also
// written to session.log in its folder
class Session {
public:
    Session(const std::string& folder, const std::string& deck, const std::string& ngspice = "ngspice");
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // runs the commands and returns the lines printed for them; an ngspice error, an aborted analysis or an
    // ngspice that has gone away throws
    std::vector<std::string> run(const std::vector<std::string>& commands);

    const std::string& folder() const { return folder_; }
    std::string log() const;

private:
    std::string folder_;
    pid_t child_ = -1;
    FILE* input_ = nullptr;
    FILE* output_ = nullptr;
    std::ofstream transcript_;
    int marks_ = 0;
};

// lines of ngspice output that mean its last command failed
bool isNgspiceError(const std::string& line);

}  // namespace fostr::characterise
