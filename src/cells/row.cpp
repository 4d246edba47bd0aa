#include "cells/row.h"

#include "tech/sky130/tech.h"

namespace fostr::cells {

using namespace sky130;
using namespace sky130::rule;

RowFrame drawRowFrame(Cell& cell, Coord width, const SchmittStage& stage) {
    const Coord height = kRowHeight;
    cell.setBoundary({0, 0, width, height});
    cell.setSite("unithd");
    cell.setSymmetry("X Y");
    RowFrame frame;

    // rails on li1 and met1 with mcons on the track columns
    const Rect groundLi{0, -kRailLiHalf, width, kRailLiHalf};
    const Rect powerLi{0, height - kRailLiHalf, width, height + kRailLiHalf};
    frame.groundMet = {0, -kRailMet1Half, width, kRailMet1Half};
    frame.powerMet = {0, height - kRailMet1Half, width, height + kRailMet1Half};
    drawLi(cell, groundLi, "VGND");
    drawLi(cell, powerLi, "VPWR");
    drawMet1(cell, frame.groundMet, "VGND");
    drawMet1(cell, frame.powerMet, "VPWR");
    for (Coord x = kTrackOffsetX; x < width; x += kTrackPitchX) {
        drawMcon(cell, cutAt(x, -kRailLiHalf), "VGND");
        drawMcon(cell, cutAt(x, height - kRailLiHalf), "VPWR");
    }

    // wells and implants; they run to the cell edges so that neighbours merge
    frame.nwell = {-190, kNwellBottom, width + 190, height + 190};
    cell.addShape("nwell", frame.nwell);
    cell.addMagic("nwell", frame.nwell);
    frame.pwell = {0, 0, width, kNsdmTop};
    cell.addMagic("pwell", frame.pwell);
    cell.addShape("nsdm", {0, -190, width, kNsdmTop});
    cell.addShape("psdm", Polygon{{{0, kPsdmBottom}, {stage.psdmStep, kPsdmBottom}, {stage.psdmStep, stage.psdmHigh},
                                    {width, stage.psdmHigh}, {width, height + 190}, {0, height + 190}}});

    // hvtp over the whole p half, as in every kit cell; a cell without it leaves corners where the
    // hvtp of diagonal neighbours in the rows above and below meet at a point (hvtp.1, hvtp.2)
    const Rect hvtp{0, kHvtpBottom, width, height};
    cell.addShape("hvtp", hvtp);
    cell.addMaskHint("HVTP", hvtp);
    cell.addShape("boundary", cell.boundary());
    return frame;
}
void addRowPorts(Cell& cell, const SchmittStage& stage, const RowFrame& frame, const std::string& output,
                 const std::vector<Rect>& outputShapes, Point outputLabel) {
    const Coord height = kRowHeight;
    const Point aLabel{roundDown(stage.aPin.centre().x), roundDown(stage.aPin.centre().y)};
    cell.addPort({"A", 1, PinDirection::Input, PinUse::Signal, "li1", {stage.aPin}, aLabel});
    cell.addPort({"VGND", 2, PinDirection::Inout, PinUse::Ground, "met1", {frame.groundMet, stage.groundStrap},
                  {kTrackOffsetX, 0}});
    cell.addPort({"VNB", 3, PinDirection::Inout, PinUse::PWellBias, "pwell", {frame.pwell}, {kTrackOffsetX, 0}});
    cell.addPort({"VPB", 4, PinDirection::Inout, PinUse::NWellBias, "nwell", {frame.nwell}, {kTrackOffsetX, height}});
    cell.addPort({"VPWR", 5, PinDirection::Inout, PinUse::Power, "met1", {frame.powerMet, stage.powerStrap},
                  {kTrackOffsetX, height}});
    cell.addPort({output, 6, PinDirection::Output, PinUse::Signal, "li1", outputShapes, outputLabel});
}

}  // namespace fostr::cells
