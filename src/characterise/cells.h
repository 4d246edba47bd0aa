#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/liberty.h"

namespace fostr::characterise {

// levels of the cell's inputs, 0 or 1 each, by pin name
using InputState = std::map<std::string, int>;

struct ArcSpec {
    std::string input;
    std::string sense;  // positive_unate or negative_unate
    std::vector<InputState> sideStates;  // levels of the other inputs that let the edge through; none for one input
};

struct OutputSpec {
    std::string name;
    std::string function;
    std::vector<ArcSpec> arcs;
};

// the pins of an edge-triggered cell with one output
struct FlopSpec {
    std::string name;
    std::string clock = "CLK";
    std::string data = "D";
    std::string clear;  // active low, empty when there is none
    std::string output = "Q";
    // a generous output resistance, which sets how long a transient waits for the output to settle
    double driveOhms = 20e3;
    // flops in a chain on one clock, each storing the one before; the output is the last one's
    int stages = 1;
    // net of the first flop's output inside the cell, which constraints and pulse widths of a chain watch
    std::string watched;
};

struct CellSpec {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<OutputSpec> outputs;
    std::vector<double> slews;  // ns, 20% to 80%
    std::vector<double> loads;  // pF
    std::optional<FlopSpec> flop;  // an edge-triggered cell, whose grids are the kit's of each corner
    double area = 0;               // um2 of a kit cell, whose layout the geometry core does not draw
};

const std::vector<Corner>& libertyCorners();
const CellSpec& cellSpec(const std::string& name);

// n values from first to last in equal ratios
std::vector<double> geometricGrid(double first, double last, int count);

}  // namespace fostr::characterise
