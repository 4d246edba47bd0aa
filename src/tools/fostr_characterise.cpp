#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/cells.h"
#include "characterise/characterise.h"
#include "characterise/liberty.h"
#include "characterise/verilog.h"

namespace {

namespace fs = std::filesystem;
using namespace fostr::characterise;

int usage() {
    std::cerr << "usage: fostr-characterise [--build DIR] [--extracted DIR] [--source DIR] [--jobs N] [--corner NAME]...\n"
                 "                          [--library PREFIX] [--area CELL=UM2]... [--no-verilog] CELL ...\n";
    return 2;
}

std::string readText(const fs::path& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path.string() + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string modelLibrary() {
    const char* kit = std::getenv("PDK_ROOT");
    fs::path path = fs::path(kit ? kit : "/opt/pdk") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
    if (!fs::is_regular_file(path)) throw std::runtime_error(path.string() + ": no sky130 models there");
    return path.string();
}

const LibraryView& libraryAt(const std::vector<LibraryView>& libraries, const std::string& corner) {
    for (const LibraryView& library : libraries)
        if (library.corner.name == corner) return library;
    throw std::runtime_error("no library for corner " + corner);
}

}  // namespace

int main(int argc, char** argv) {
    Setting setting;
    fs::path source = ".";
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    bool verilog = true;
    setting.workers = availableProcessors();
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--no-verilog") {
            verilog = false;
        } else if (argument == "--build" || argument == "--source" || argument == "--jobs" || argument == "--extracted" ||
                   argument == "--corner" || argument == "--library" || argument == "--area") {
            if (++i >= argc) return usage();
            if (argument == "--build") setting.build = argv[i];
            if (argument == "--extracted") setting.extracted = argv[i];
            if (argument == "--corner") corners.push_back(argv[i]);
            if (argument == "--library") setting.library = argv[i];
            if (argument == "--source") source = argv[i];
            if (argument == "--area") {
                std::string given = argv[i];
                std::size_t equals = given.find('=');
                if (equals == std::string::npos || equals == 0) return usage();
                char* end = nullptr;
                double area = std::strtod(given.c_str() + equals + 1, &end);
                if (end == given.c_str() + equals + 1 || *end != '\0' || !std::isfinite(area) || !(area > 0))
                    return usage();
                setting.areas[given.substr(0, equals)] = area;
            }
            if (argument == "--jobs") {
                char* end = nullptr;
                long count = std::strtol(argv[i], &end, 10);
                if (*end != '\0' || count < 1) return usage();
                setting.workers = int(count);
            }
        } else if (!argument.empty() && argument[0] == '-') {
            return usage();
        } else {
            cells.push_back(argument);
        }
    }
    if (cells.empty()) return usage();

    try {
        setting.modelLibrary = modelLibrary();
        if (corners.empty()) {
            setting.corners = libertyCorners();
        } else {
            for (const std::string& name : corners) {
                bool found = false;
                for (const Corner& corner : libertyCorners())
                    if (corner.name == name) {
                        setting.corners.push_back(corner);
                        found = true;
                    }
                if (!found) throw std::runtime_error("no Liberty corner " + name);
            }
        }
        Outcome outcome = characterise(cells, setting);

        fs::path build = setting.build;
        fs::create_directories(build / "lib");
        fs::create_directories(build / "verilog");
        for (LibraryView& library : outcome.libraries) {
            library.generator = "fostr-characterise (src/characterise) from the extracted netlists of signoff extract";
            writeText((build / "lib" / (library.name + ".lib")).string(), renderLiberty(library));
        }

        for (const std::string& cell : verilog ? cells : std::vector<std::string>{}) {
            const LibraryView& fast = libraryAt(outcome.libraries, "ff_n40C_1v95");
            const LibraryView& typical = libraryAt(outcome.libraries, "tt_025C_1v80");
            const LibraryView& slow = libraryAt(outcome.libraries, "ss_100C_1v60");
            std::string function = readText(source / "cells" / (cell + ".v"));
            std::string note = "generated by fostr-characterise from cells/" + cell +
                               ".v with specify delays from lib/fostr__{ff_n40C_1v95,tt_025C_1v80,ss_100C_1v60}.lib";
            std::vector<PathDelay> delays = specifyDelays(cell, fast, typical, slow);
            for (const PathDelay& path : clockedDelays(cell, fast, typical, slow)) delays.push_back(path);
            writeText((build / "verilog" / (cell + ".v")).string(),
                      renderVerilog(function, delays, note, timingChecks(cell, fast, typical, slow)));
        }

        // job times, for the build document
        std::ofstream times(build / "characterise" / "times.tsv");
        double total = 0;
        times << "job\tseconds\n";
        for (const JobRun& run : outcome.runs) {
            char seconds[32];
            std::snprintf(seconds, sizeof seconds, "%.1f", run.seconds);
            times << run.name << '\t' << seconds << '\n';
            total += run.seconds;
        }
        std::printf("%zu jobs on %d workers, %.1f s of ngspice in all\n", outcome.runs.size(), setting.workers, total);
        for (const LibraryView& library : outcome.libraries)
            std::cout << "wrote " << (build / "lib" / (library.name + ".lib")).string() << "\n";
    } catch (const std::exception& error) {
        std::cerr << "fostr-characterise: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
