#pragma once

#include <string>
#include <vector>

#include "characterise/cells.h"
#include "characterise/liberty.h"
#include "characterise/measurements.h"

namespace fostr::characterise {

struct EdgePoint {
    double delay = 0;       // ns
    double transition = 0;  // ns
    double energy = 0;      // pJ, internal: less leakage and the load's charge
};

// [slew][load]
using EdgeGrid = std::vector<std::vector<EdgePoint>>;

struct EdgeRun {
    const Measurements* measurements = nullptr;
    std::string source;  // the log, for messages
    double vdd = 0;
    bool inputRises = true;
    bool outputRises = false;
};

// one side state's grid from an arc job, in Liberty units
EdgeGrid edgeGrid(const EdgeRun& run, const CellSpec& cell, std::size_t state);

// the side state with the greatest delay at each grid point, which brings its transition and energy along
EdgeGrid slowestSideState(const std::vector<EdgeGrid>& states);

// charge over swing on the input at the first grid point of the first state, in pF
double inputCapacitance(const EdgeRun& run);

Table delayTable(const CellSpec& cell, const EdgeGrid& grid);
Table transitionTable(const CellSpec& cell, const EdgeGrid& grid);
Table energyTable(const CellSpec& cell, const EdgeGrid& grid);

}  // namespace fostr::characterise
