#pragma once

#include <string>
#include <vector>

#include "geometry/cell.h"
#include "tech/sky130/tech.h"

namespace fostr::cells {

enum class Polarity { N, P };

// a straight gate across one diffusion island: the channel is the overlap
struct Gate {
    Coord left = 0;    // poly x range over the island
    Coord right = 0;
};

// drawn size of one finger in nm
struct Device {
    Coord width = 0;
    Coord length = 0;
};

// a high-threshold channel needs hvtp over it and a low-threshold one lvtn, which the cell draws itself
enum class Threshold { Standard, High, Low };

constexpr Coord kHalfCut = 85;
constexpr Coord kContactToGate = kHalfCut + sky130::rule::kDiffLiconToGate.value;
constexpr Coord kTerminalEnd = kHalfCut + sky130::rule::kDiffEncloseLicon.value;
constexpr Coord kDiffBottom = 235;
constexpr Coord kDiffTop = 2485;
constexpr Coord kMconGap = 10;
// the output inverter's island ends: licon.5a's 40 nm along x, with licon.5c's 60 nm kept along y
constexpr Coord kShortTerminalEnd = kHalfCut + sky130::rule::kDiffEncloseLicon.value;

Coord roundUp(Coord value);
Coord roundDown(Coord value);

// li1 strip over a contact column, 80 nm past the end cuts as li.5 asks
Rect liOver(const std::vector<Rect>& cuts);
Rect cutAt(Coord x, Coord bottom);

void requireSize(const Device& device, const char* name, Coord widest);

// one poly column: its span in x and the n and p gates centred in it
struct GateColumn {
    Coord left = 0;
    Coord span = 0;
    Gate n;
    Gate p;

    Coord right() const { return left + span; }
};

GateColumn gateColumn(Coord left, Coord lengthN, Coord lengthP);

// every drawn shape, Magic tile and mask hint of a piece, moved into the target
void copyInto(Cell& target, const Cell& piece, const Transform& transform);

// one diffusion island with its gates; GDS diff and Magic ndiff/pdiff + nmos/pmos
void drawIsland(Cell& cell, Polarity polarity, const Rect& island, const std::vector<Gate>& gates,
                Threshold threshold = Threshold::Standard);

// a poly stripe (GDS poly, Magic poly; channels already drawn win over it in Magic)
void drawPoly(Cell& cell, const Rect& rect, const std::string& net);

// licon on diffusion, with its li1 landing left to the caller
void drawDiffContact(Cell& cell, Polarity polarity, const Rect& cut, const std::string& net);

// licon on poly with npc around it
void drawPolyContact(Cell& cell, const Rect& cut, const std::string& net);

void drawLi(Cell& cell, const Rect& rect, const std::string& net);
void drawMcon(Cell& cell, const Rect& cut, const std::string& net);
void drawMet1(Cell& cell, const Rect& rect, const std::string& net);

// licon cuts stacked along y inside [low, high], pitch cut + spacing, centred
std::vector<Rect> contactColumn(Coord centreX, Coord low, Coord high);

}  // namespace fostr::cells
