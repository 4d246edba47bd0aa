#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/liberty.h"
#include "characterise/pool.h"

namespace fostr::characterise {

struct Setting {
    std::string build = "build";  // jobs run in build/characterise
    std::string extracted;        // folder of the extracted netlists, build/extracted when empty
    std::string modelLibrary;     // sky130.lib.spice of the combined models
    std::vector<Corner> corners;
    std::string library = "fostr";  // each library is named LIBRARY__CORNER
    int workers = 1;
    std::string ngspice = "ngspice";
    // um2 by cell, for a run on the schematic of a cell whose layout has no generator yet
    std::map<std::string, double> areas;
};

struct Outcome {
    std::vector<LibraryView> libraries;  // one for each corner, in the setting's order
    std::vector<JobRun> runs;
};

class CharacterisationError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// every arc and leakage job of the cells at every corner in one pool, merged in a fixed order
Outcome characterise(const std::vector<std::string>& cells, const Setting& setting);

}  // namespace fostr::characterise
