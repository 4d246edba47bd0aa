#pragma once

#include <string>
#include <vector>

#include "characterise/liberty.h"

namespace fostr::characterise {

// ns, ordered min:typ:max from the ff, tt and ss libraries; rise and fall are the output's edges
struct PathDelay {
    std::string input, output;
    double rise[3] = {};
    double fall[3] = {};
    std::string edge = {};  // posedge or negedge of a clocked path, (posedge CLK => (Q +: D))
    std::string data = {};  // the data that a clocked path carries
};

// ns, ordered as a PathDelay's
struct TimingCheck {
    std::string task;       // $setuphold, $recrem or $width
    std::string reference;  // posedge CLK
    std::string data = {};  // posedge D; none for $width
    double first[3] = {};   // setup, recovery or width
    double second[3] = {};  // hold or removal
};

// one path a combinational arc, read at the middle entry of cell_rise and cell_fall
std::vector<PathDelay> specifyDelays(const std::string& cell, const LibraryView& fast, const LibraryView& typical,
                                     const LibraryView& slow);
// one path a rising_edge or falling_edge arc, read as the combinational ones
std::vector<PathDelay> clockedDelays(const std::string& cell, const LibraryView& fast, const LibraryView& typical,
                                     const LibraryView& slow);
// setup with hold and recovery with removal for each edge of the constrained pin, and the pulse widths, read at
// the middle entry of their tables
std::vector<TimingCheck> timingChecks(const std::string& cell, const LibraryView& fast, const LibraryView& typical,
                                      const LibraryView& slow);

// the hand-written module with a specify block ahead of its endmodule and the note as a first comment line
std::string renderVerilog(const std::string& source, const std::vector<PathDelay>& delays,
                          const std::string& generatedNote, const std::vector<TimingCheck>& checks = {});

}  // namespace fostr::characterise
