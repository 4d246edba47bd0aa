#include "cells/schmitt_sync2.h"

#include <algorithm>
#include <stdexcept>

#include "cells/schmitt_stage.h"
#include "tech/sky130/tech.h"

namespace fostr::cells {

using namespace sky130;
using namespace sky130::rule;

SchmittSync2Sizes schmittSync2Sizes() { return {}; }

void setSize(SchmittSync2Sizes& sizes, const std::string& name, Coord value) { setSize(sizes.buffer, name, value); }

namespace {

constexpr Coord kHeight = 2 * kRowHeight;
constexpr Coord kLiPitch = kLiWidth.value + kLiSpacing.value;
constexpr Coord kMetEnd = kHalfCut + 60;
constexpr Coord kMetHalf = 115;

Coord upper(Coord y) { return kHeight - y; }
Rect upper(const Rect& r) { return {r.left, kHeight - r.top, r.right, kHeight - r.bottom}; }

// the first routing track at or right of x
Coord onTrack(Coord x) {
    if (x <= kTrackOffsetX) return kTrackOffsetX;
    return kTrackOffsetX + (x - kTrackOffsetX + kTrackPitchX - 1) / kTrackPitchX * kTrackPitchX;
}

Rect band(Coord left, Coord right, Track track) {
    const Coord y = trackY(track);
    return {left, y - kMetHalf, right, y + kMetHalf};
}

// li1 up from a lower-row track to the same net's upper-row track, with an mcon at each end
void crossRows(Cell& cell, Coord x, Coord lowY, Coord highY, const std::string& net) {
    drawLi(cell, {x - kHalfCut, lowY - kHalfCut, x + kHalfCut, highY + kHalfCut}, net);
    drawMcon(cell, cutAt(x, lowY - kHalfCut), net);
    drawMcon(cell, cutAt(x, highY - kHalfCut), net);
}

}  // namespace

std::unique_ptr<Cell> makeSchmittSync2(const SchmittSync2Sizes& sizes) {
    auto cell = std::make_unique<Cell>("fostr__schmitt_sync2_1");

    // lower row: the Schmitt buffer from the left edge, its output x at the left
    const SchmittBufferBody body = drawSchmittBuffer(*cell, sizes.buffer, "x");

    // lower row: the second flop turned about y, its input q1 at the right and its output Q on a routing track
    Cell second("second");
    const StripLayout secondStrip =
        drawStrip(second, 0, flopColumns({"q1", "Q", "m2", "mb2", "s2", "sb2"}, Track::None), sizes.second);
    const Coord qLocal = secondStrip.netX.at("Q");
    const Coord secondGap = 200;
    const Coord qX = onTrack(body.stage.reach + secondGap + secondStrip.right - qLocal);
    const Coord secondOffset = qX + qLocal;
    copyInto(*cell, second, Transform{Orientation::MY, {secondOffset, 0}});
    const Coord secondLeft = secondOffset - secondStrip.right;
    const Coord secondLastColumn = secondOffset - (secondStrip.left + kTerminalEnd);

    // upper row, drawn upright and turned about x: the first flop, then the clock buffer with CLK on a track
    Cell upperRow("upper");
    const Coord xColumn = body.outputX;
    const StripLayout first =
        drawStrip(upperRow, xColumn + kLiPitch, flopColumns({"x", "q1", "m1", "mb1", "s1", "sb1"}, Track::High),
                  sizes.first);
    const Coord clockGate = onTrack(first.right + 270 + kTerminalEnd + 340);
    const StripLayout clock = drawStrip(upperRow, clockGate - 340, clockBufferColumns(), sizes.clock);
    const Coord upperLastColumn = clock.right - kTerminalEnd;

    // right of both rows, li1 carries clkn, clkp and q1 between them
    const Coord clknX = std::max(upperLastColumn, secondLastColumn) + kLiPitch;
    const Coord clkpX = clknX + kLiPitch;
    const Coord q1X = clkpX + kLiPitch;
    const Coord width = (q1X + kHalfCut + kLiSpacing.value / 2 + kSiteWidth - 1) / kSiteWidth * kSiteWidth;

    // upper row joins: x from the left, clocks and q1 out to the right
    drawMet1(upperRow, band(xColumn - kMetEnd, first.netX.at("x") + kMetEnd, Track::High), "x");
    drawMet1(upperRow, band(first.spans.at("clkn").first, clknX + kMetEnd, Track::Clkn), "clkn");
    drawMet1(upperRow, band(first.spans.at("clkp").first, clkpX + kMetEnd, Track::Clkp), "clkp");
    drawMet1(upperRow, band(first.netX.at("q1") - kMetEnd, q1X + kMetEnd, Track::High), "q1");
    copyInto(*cell, upperRow, Transform{Orientation::MX, {0, kHeight}});

    // lower row joins
    const auto mirrored = [&](Coord localX) { return secondOffset - localX; };
    drawMet1(*cell, band(mirrored(secondStrip.spans.at("clkn").second), clknX + kMetEnd, Track::Clkn), "clkn");
    drawMet1(*cell, band(mirrored(secondStrip.spans.at("clkp").second), clkpX + kMetEnd, Track::Clkp), "clkp");
    drawMet1(*cell, band(mirrored(secondStrip.netX.at("q1")) - kMetEnd, q1X + kMetEnd, Track::High), "q1");

    // between the rows
    crossRows(*cell, clknX, trackY(Track::Clkn), upper(trackY(Track::Clkn)), "clkn");
    crossRows(*cell, clkpX, trackY(Track::Clkp), upper(trackY(Track::Clkp)), "clkp");
    crossRows(*cell, q1X, trackY(Track::High), upper(trackY(Track::High)), "q1");
    drawLi(*cell, {xColumn - kHalfCut, body.outputColumn.top - kLiSpacing.value, xColumn + kHalfCut,
                   upper(trackY(Track::High)) + kHalfCut},
           "x");
    drawMcon(*cell, cutAt(xColumn, upper(trackY(Track::High)) - kHalfCut), "x");

    // rails: VGND on both outer edges, VPWR along the middle, whose li1 gives way where nets cross it
    cell->setBoundary({0, 0, width, kHeight});
    cell->setSite("fostr_dbl");
    cell->setSymmetry("X Y");
    const Rect groundLow{0, -kRailMet1Half, width, kRailMet1Half};
    const Rect groundHigh{0, kHeight - kRailMet1Half, width, kHeight + kRailMet1Half};
    const Rect power{0, kRowHeight - kRailMet1Half, width, kRowHeight + kRailMet1Half};
    drawMet1(*cell, groundLow, "VGND");
    drawMet1(*cell, groundHigh, "VGND");
    drawMet1(*cell, power, "VPWR");
    const std::vector<Rect> liRails = {
        {0, -kRailLiHalf, width, kRailLiHalf},
        {0, kHeight - kRailLiHalf, width, kHeight + kRailLiHalf},
        {xColumn + kHalfCut + kLiSpacing.value, kRowHeight - kRailLiHalf, clknX - kHalfCut - kLiSpacing.value,
         kRowHeight + kRailLiHalf},
    };
    const std::vector<std::string> railNets = {"VGND", "VGND", "VPWR"};
    for (std::size_t index = 0; index < liRails.size(); ++index) {
        const Rect& rail = liRails[index];
        drawLi(*cell, rail, railNets[index]);
        for (Coord x = kTrackOffsetX; x < width; x += kTrackPitchX) {
            const Rect cut = cutAt(x, rail.centre().y - kHalfCut);
            if (cut.left >= rail.left && cut.right <= rail.right) drawMcon(*cell, cut, railNets[index]);
        }
    }

    // wells and implants; the p region runs across the middle, the n regions along both outer edges
    const Rect nwell{-190, kNwellBottom, width + 190, upper(kNwellBottom)};
    cell->addShape("nwell", nwell);
    cell->addMagic("nwell", nwell);
    const Rect pwellLow{0, 0, width, kNsdmTop};
    const Rect pwellHigh{0, upper(kNsdmTop), width, kHeight};
    cell->addMagic("pwell", pwellLow);
    cell->addMagic("pwell", pwellHigh);
    cell->addShape("nsdm", Rect{0, -190, width, kNsdmTop});
    cell->addShape("nsdm", Rect{0, upper(kNsdmTop), width, kHeight + 190});
    const Coord stripPsdm = kDiffTop - sizes.second.pWidth - kImplantEncloseDiff.value;
    if (sizes.first.pWidth != sizes.second.pWidth || sizes.clock.pWidth != sizes.first.pWidth)
        throw std::invalid_argument("the strips of both rows share one p width");
    // psdm falls to the strips' level 0.125 um left of the second flop's diffusion (psd.5a), clear of the Y contact
    const Coord licon9 = kPolyLiconToPdiff.value - kImplantEncloseDiff.value;
    const Coord stripStep = secondLeft - kImplantEncloseDiff.value;
    if (stripPsdm >= body.stage.psdmHigh || stripStep - licon9 < body.stage.yContact.right)
        throw std::invalid_argument("psdm cannot fall to the strips' level clear of the Y contact");
    cell->addShape("psdm", Polygon{{{0, kPsdmBottom},
                                    {body.stage.psdmStep, kPsdmBottom},
                                    {body.stage.psdmStep, body.stage.psdmHigh},
                                    {stripStep, body.stage.psdmHigh},
                                    {stripStep, stripPsdm},
                                    {width, stripPsdm},
                                    {width, upper(stripPsdm)},
                                    {0, upper(stripPsdm)}}});

    // hvtp over the whole p region; lvtn over the whole upper n region, whose devices are all low-threshold
    const Rect hvtp{0, kHvtpBottom, width, upper(kHvtpBottom)};
    cell->addShape("hvtp", hvtp);
    cell->addMaskHint("HVTP", hvtp);
    if (sizes.first.nThreshold != Threshold::Low || sizes.clock.nThreshold != Threshold::Low)
        throw std::invalid_argument("the upper row's n devices sit under one lvtn band");
    const Rect lvtn{0, upper(kDiffBottom + sizes.first.nWidth + 180), width, kHeight};
    if (lvtn.bottom - hvtp.top < 380) throw std::invalid_argument("lvtn runs within 0.38 um of hvtp (lvtn.9)");
    cell->addShape("lvtn", lvtn);
    cell->addMaskHint("LVTN", lvtn);
    cell->addShape("boundary", cell->boundary());

    // ports, in the schematic's order
    const Rect clockPin = upper(clock.pads.at("CLK"));
    const Coord clockPinY = upper(kTrackOffsetY + 6 * kTrackPitchY);
    const Rect qPin{mirrored(secondStrip.columns.at("Q").right), secondStrip.columns.at("Q").bottom,
                    mirrored(secondStrip.columns.at("Q").left), secondStrip.columns.at("Q").top};
    const Point aLabel{roundDown(body.stage.aPin.centre().x), roundDown(body.stage.aPin.centre().y)};
    cell->addPort({"A", 1, PinDirection::Input, PinUse::Signal, "li1", {body.stage.aPin}, aLabel});
    cell->addPort({"CLK", 2, PinDirection::Input, PinUse::Signal, "li1", {clockPin}, {clockGate, clockPinY}});
    cell->addPort({"VGND", 3, PinDirection::Inout, PinUse::Ground, "met1", {groundLow, groundHigh, body.stage.groundStrap},
                   {kTrackOffsetX, 0}});
    cell->addPortLabel("VGND", {kTrackOffsetX, kHeight});
    cell->addPort({"VNB", 4, PinDirection::Inout, PinUse::PWellBias, "pwell", {pwellLow, pwellHigh}, {kTrackOffsetX, 0}});
    cell->addPortLabel("VNB", {kTrackOffsetX, kHeight});
    cell->addPort({"VPB", 5, PinDirection::Inout, PinUse::NWellBias, "nwell", {nwell}, {kTrackOffsetX, kRowHeight}});
    cell->addPort({"VPWR", 6, PinDirection::Inout, PinUse::Power, "met1", {power, body.stage.powerStrap},
                   {kTrackOffsetX, kRowHeight}});
    cell->addPort({"Q", 7, PinDirection::Output, PinUse::Signal, "li1", {qPin}, {qX, kTrackOffsetY + kTrackPitchY}});

    // inner nets that benches probe
    const Rect xStrip = body.outputColumn;
    cell->addNetLabel({"li1", {xColumn, roundDown(xStrip.centre().y)}, "x"});
    const Rect yStrip = body.stage.outputColumn;
    cell->addNetLabel({"li1", {roundDown(yStrip.centre().x), roundDown(yStrip.centre().y)}, "y"});
    for (const char* net : {"m1", "mb1", "s1", "sb1", "q1"}) {
        const Rect strip = upper(first.columns.at(net));
        cell->addNetLabel({"li1", {roundDown(strip.centre().x), roundDown(strip.centre().y)}, net});
    }
    return cell;
}

}  // namespace fostr::cells
