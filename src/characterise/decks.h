#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/cells.h"
#include "characterise/liberty.h"

namespace fostr::characterise {

struct DeckSetting {
    std::string modelLibrary;  // sky130.lib.spice of the combined models
    std::string netlist;       // extracted subcircuit of the cell
    std::vector<std::string> ports;  // the subcircuit's port order
};

struct ArcJob {
    std::string input;
    bool inputRises = true;
    std::string output;
    bool outputRises = false;
    std::vector<InputState> sideStates;  // at least one, empty for a single-input cell
};

// the subcircuit's ports, in order, from its .subckt line
std::vector<std::string> subcircuitPorts(const std::string& netlistText, const std::string& cell);

// every combination of the inputs, the first input as the lowest bit
std::vector<InputState> allInputStates(const std::vector<std::string>& inputs);
std::string whenCondition(const InputState& state);

// key of one grid point: side state, slew index and load index
std::string pointKey(std::size_t state, std::size_t slew, std::size_t load);

struct PointWindow {
    double start;  // s, the input ramp begins
    double ramp;   // s, the whole ramp from rail to rail
    double stop;   // s, end of the transient
    double maxStep;
};
PointWindow pointWindow(double slewNs, double loadPf);

std::string arcDeck(const CellSpec& cell, const Corner& corner, const DeckSetting& setting, const ArcJob& job);
std::string leakageDeck(const CellSpec& cell, const Corner& corner, const DeckSetting& setting,
                        const std::vector<InputState>& states);

// the names an arc deck prints for each grid point
const std::vector<std::string>& arcFigures();

}  // namespace fostr::characterise
