#include "cells/primitives.h"

#include <algorithm>
#include <stdexcept>
#include <string>

#include "tech/sky130/tech.h"

namespace fostr::cells {

using namespace sky130::rule;

void drawIsland(Cell& cell, Polarity polarity, const Rect& island, const std::vector<Gate>& gates,
                Threshold threshold) {
    const std::string diffusion = polarity == Polarity::N ? "ndiff" : "pdiff";
    std::string channel = polarity == Polarity::N ? "nmos" : "pmos";
    if (threshold == Threshold::High) channel += "hvt";
    if (threshold == Threshold::Low) channel += "lvt";
    cell.addShape("diff", island);
    cell.addMagic(diffusion, island);
    for (const Gate& gate : gates) {
        if (gate.left <= island.left || gate.right >= island.right)
            throw std::invalid_argument(cell.name() + ": gate does not lie inside its island");
        cell.addMagic(channel, {gate.left, island.bottom, gate.right, island.top});
    }
}

void drawPoly(Cell& cell, const Rect& rect, const std::string& net) {
    cell.addShape("poly", rect, net);
    cell.addMagic("poly", rect);
}

void drawDiffContact(Cell& cell, Polarity polarity, const Rect& cut, const std::string& net) {
    if (cut.width() != kLiconSize.value || cut.height() != kLiconSize.value)
        throw std::invalid_argument(cell.name() + ": licon must be 0.17 um square");
    cell.addShape("licon1", cut, net);
    cell.addMagic(polarity == Polarity::N ? "ndiffc" : "pdiffc", cut);
}

void drawPolyContact(Cell& cell, const Rect& cut, const std::string& net) {
    if (cut.width() != kLiconSize.value || cut.height() != kLiconSize.value)
        throw std::invalid_argument(cell.name() + ": licon must be 0.17 um square");
    cell.addShape("licon1", cut, net);
    cell.addShape("npc", cut.grown(kNpcEncloseLicon.value), net);
    cell.addMagic("polycont", cut);
}

void drawLi(Cell& cell, const Rect& rect, const std::string& net) {
    cell.addShape("li1", rect, net);
    cell.addMagic("locali", rect);
}

void drawMcon(Cell& cell, const Rect& cut, const std::string& net) {
    if (cut.width() != kMconSize.value || cut.height() != kMconSize.value)
        throw std::invalid_argument(cell.name() + ": mcon must be 0.17 um square");
    cell.addShape("mcon", cut, net);
    cell.addMagic("viali", cut);
}

void drawMet1(Cell& cell, const Rect& rect, const std::string& net) {
    cell.addShape("met1", rect, net);
    cell.addMagic("metal1", rect);
}

std::vector<Rect> contactColumn(Coord centreX, Coord low, Coord high) {
    const Coord size = kLiconSize.value;
    const Coord pitch = size + kLiconSpacing.value;
    if (high - low < size)
        throw std::invalid_argument("no room for a licon between y = " + std::to_string(low) + " and " +
                                    std::to_string(high) + " nm at x = " + std::to_string(centreX) + " nm");
    Coord count = (high - low - size) / pitch + 1;
    Coord span = size + (count - 1) * pitch;
    Coord start = low + (high - low - span) / 2;
    start -= start % kManufacturingGrid;
    std::vector<Rect> cuts;
    for (Coord k = 0; k < count; ++k) {
        Coord bottom = start + k * pitch;
        cuts.push_back({centreX - size / 2, bottom, centreX + size / 2, bottom + size});
    }
    return cuts;
}

Coord roundUp(Coord value) { return (value + kManufacturingGrid - 1) / kManufacturingGrid * kManufacturingGrid; }
Coord roundDown(Coord value) { return value / kManufacturingGrid * kManufacturingGrid; }

Rect liOver(const std::vector<Rect>& cuts) {
    return {cuts.front().left, cuts.front().bottom - kLiEncloseLicon.value, cuts.back().right,
            cuts.back().top + kLiEncloseLicon.value};
}

Rect cutAt(Coord x, Coord bottom) { return {x - kHalfCut, bottom, x + kHalfCut, bottom + kLiconSize.value}; }

void requireSize(const Device& device, const char* name, Coord widest) {
    const std::string label = name;
    if (device.width < 420 || device.length < 150)
        throw std::invalid_argument(label + " is smaller than the kit's device models allow");
    if (device.width > widest) throw std::invalid_argument(label + " is wider than one finger of the row allows");
    if (!onGrid(device.width) || !onGrid(device.length))
        throw std::invalid_argument(label + " is off the 5 nm grid");
}

GateColumn gateColumn(Coord left, Coord lengthN, Coord lengthP) {
    GateColumn column;
    column.left = left;
    column.span = std::max(lengthN, lengthP);
    const Coord offsetN = roundDown((column.span - lengthN) / 2);
    const Coord offsetP = roundDown((column.span - lengthP) / 2);
    column.n = {left + offsetN, left + offsetN + lengthN};
    column.p = {left + offsetP, left + offsetP + lengthP};
    return column;
}

void copyInto(Cell& target, const Cell& piece, const Transform& transform) {
    for (const Shape& shape : piece.shapes()) target.addShape(shape.layer, transform.apply(shape.polygon), shape.net);
    for (const MagicShape& shape : piece.magicShapes()) target.addMagic(shape.type, transform.apply(shape.rect));
    for (const auto& [layer, rects] : piece.maskHints())
        for (const Rect& rect : rects) target.addMaskHint(layer, transform.apply(rect));
}

}  // namespace fostr::cells
