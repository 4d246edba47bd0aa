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
};

// one path a combinational arc, read at the middle entry of cell_rise and cell_fall
std::vector<PathDelay> specifyDelays(const std::string& cell, const LibraryView& fast, const LibraryView& typical,
                                     const LibraryView& slow);

// the hand-written module with a specify block ahead of its endmodule and the note as a first comment line
std::string renderVerilog(const std::string& source, const std::vector<PathDelay>& delays,
                          const std::string& generatedNote);

}  // namespace fostr::characterise
