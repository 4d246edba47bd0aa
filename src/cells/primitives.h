#pragma once

#include <string>
#include <vector>

#include "geometry/cell.h"

namespace fostr::cells {

enum class Polarity { N, P };

// a high-threshold channel needs hvtp over it, which the cell draws itself
enum class Threshold { Standard, High };

// a straight gate across one diffusion island: the channel is the overlap
struct Gate {
    Coord left = 0;    // poly x range over the island
    Coord right = 0;
};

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
