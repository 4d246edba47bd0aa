#include "cells/schmitt_stage.h"

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "tech/sky130/tech.h"

namespace fostr::cells {

using namespace sky130;
using namespace sky130::rule;

void checkSchmittSizes(const SchmittInvSizes& sizes) {
    requireSize(sizes.mn1, "MN1", 650);
    requireSize(sizes.mn2, "MN2", 650);
    requireSize(sizes.mn3, "MN3", 650);
    requireSize(sizes.mp1, "MP1", 1000);
    requireSize(sizes.mp2, "MP2", 1000);
    requireSize(sizes.mp3, "MP3", 1000);
    if (sizes.mn1.width != sizes.mn2.width || sizes.mp1.width != sizes.mp2.width)
        throw std::invalid_argument("MN1 and MN2, and MP1 and MP2, share one diffusion width");
    if (sizes.mn3.width > sizes.mn1.width || sizes.mp3.width > sizes.mp1.width)
        throw std::invalid_argument("a feedback device is wider than the input devices it shares diffusion with");
}
SchmittStage drawSchmittStage(Cell& cell, const SchmittInvSizes& sizes, const StagePlacement& placement) {
    checkSchmittSizes(sizes);
    const std::string& out = placement.output;

    const Coord widthN = sizes.mn1.width;
    const Coord widthP = sizes.mp1.width;
    const Coord nTop = kDiffBottom + widthN;
    const Coord pBottom = kDiffTop - widthP;
    const Coord feedbackNTop = kDiffBottom + sizes.mn3.width;
    const Coord feedbackPBottom = kDiffTop - sizes.mp3.width;
    if (nTop + kNdiffToNwell.value > kNwellBottom) throw std::invalid_argument("n device too wide for the well edge");
    if (pBottom - kNwellEnclosePdiff.value < kNwellBottom)
        throw std::invalid_argument("p device too wide for the well edge");
    if (nTop + kImplantEncloseDiff.value > kNsdmTop) throw std::invalid_argument("n device too wide for nsdm");

    // columns, left to right: Y | MN2 MP2 | stack | MN1 MP1 | rails | MN1 MP1 | stack | MN3 MP3 | feedback rails
    // the feedback devices share the stack's diffusion, which narrows between MN1 and MN3 (or MP1 and MP3)
    // 0.25 um past the wider gate (poly.7) and 75 nm short of the narrower one (poly.4)
    const bool stepN = sizes.mn3.width < widthN;
    const bool stepP = sizes.mp3.width < widthP;
    const Coord xY = placement.islandLeft + placement.outputEnd;
    const GateColumn gate1 = gateColumn(xY + kContactToGate, sizes.mn2.length, sizes.mp2.length);
    const Coord xStack = gate1.right() + kContactToGate;
    const GateColumn gate2 = gateColumn(xStack + kContactToGate, sizes.mn1.length, sizes.mp1.length);
    const Coord xRails = gate2.right() + kContactToGate;
    const GateColumn gate3 = gateColumn(xRails + kContactToGate, sizes.mn1.length, sizes.mp1.length);
    const Coord xStack2 = gate3.right() + kContactToGate;
    Coord gate4Left = xStack2 + kContactToGate;
    if (stepN || stepP) gate4Left = std::max(gate4Left, gate3.right() + kDiffOverhang.value + kPolyToDiff.value);
    const GateColumn gate4 = gateColumn(gate4Left, sizes.mn3.length, sizes.mp3.length);
    const Coord xFeedback = gate4.right() + kContactToGate;

    // MP3's ground goes over to a strap column on met1; MN3's supply goes up on met1 over its own column
    const Coord strapWidth = kMconSize.value + 2 * kMet1EncloseMcon.value;
    const Coord xDrop = xFeedback + strapWidth + kMet1Spacing.value;
    const Coord reach = xDrop + strapWidth / 2 + kMet1Spacing.value / 2;
    const Coord height = kRowHeight;

    // diffusion and gates
    const Coord islandLeft = placement.islandLeft;
    const Coord islandRight = xFeedback + kTerminalEnd;
    const Coord stepX = gate4.left - kPolyToDiff.value;
    if (stepN) {
        drawIsland(cell, Polarity::N, {islandLeft, kDiffBottom, stepX, nTop}, {gate1.n, gate2.n, gate3.n});
        drawIsland(cell, Polarity::N, {gate3.n.right, kDiffBottom, islandRight, feedbackNTop}, {gate4.n});
    } else {
        drawIsland(cell, Polarity::N, {islandLeft, kDiffBottom, islandRight, nTop},
                   {gate1.n, gate2.n, gate3.n, gate4.n});
    }
    if (stepP) {
        drawIsland(cell, Polarity::P, {islandLeft, pBottom, stepX, kDiffTop}, {gate1.p, gate2.p, gate3.p},
                   Threshold::High);
        drawIsland(cell, Polarity::P, {gate3.p.right, feedbackPBottom, islandRight, kDiffTop}, {gate4.p},
                   Threshold::High);
    } else {
        drawIsland(cell, Polarity::P, {islandLeft, pBottom, islandRight, kDiffTop},
                   {gate1.p, gate2.p, gate3.p, gate4.p}, Threshold::High);
    }

    // vertical plan of the band between the islands: the A contact, then the Y track
    const Coord liLow = kRailLiHalf + kLiSpacing.value + kLiEncloseLicon.value;
    const Coord liHigh = height - kRailLiHalf - kLiSpacing.value - kLiEncloseLicon.value;
    const Coord nMcon = liLow + kLiconSize.value + kMconGap;
    const Coord aCutBottom = roundUp(std::max(nTop + kPolyLiconToDiff.value, nMcon + kMconSize.value + kLiSpacing.value));
    const Rect aCut = cutAt(xStack, aCutBottom);
    const Coord pinTrackY = 1190;
    const Coord yTrackBottom = std::max(aCut.top, pinTrackY + kHalfCut) + kLiSpacing.value;
    const Coord yTrackTop = yTrackBottom + kLiWidth.value;
    const Rect yCut = cutAt(xFeedback, yTrackBottom);
    const Coord pCutLow = yTrackTop + kLiSpacing.value + kLiEncloseLicon.value;
    if (aCut.top + kPolyLiconToPdiff.value - kImplantEncloseDiff.value > kPsdmBottom)
        throw std::invalid_argument("the A contact runs into psdm");

    // psdm steps up past the Y contact (licon.9); only the feedback device's narrow diffusion lies beyond
    const Coord licon9 = kPolyLiconToPdiff.value - kImplantEncloseDiff.value;
    const Coord psdmHigh = yCut.top + licon9;
    const Coord wideRight = stepP ? stepX : islandRight;
    const Coord psdmStep = roundUp(wideRight + kImplantEncloseDiff.value);
    if (psdmStep + licon9 > yCut.left) throw std::invalid_argument("psdm runs into the Y contact");
    if (feedbackPBottom - kImplantEncloseDiff.value < psdmHigh)
        throw std::invalid_argument("MP3 too wide for the Y contact below it");
    if (feedbackNTop + kPolyLiconToDiff.value > yCut.bottom)
        throw std::invalid_argument("MN3 too wide for the Y contact above it");

    // poly: A joins the first three columns on a bar at its contact; Y reaches from MN3 MP3 to its contact
    const Coord polyLow = kDiffBottom - kPolyEndcap.value;
    const Coord polyHigh = kDiffTop + kPolyEndcap.value;
    const Rect aBar{gate1.left, aCut.bottom - kPolyEncloseLicon.value, gate3.right(),
                    aCut.top + kPolyEncloseLicon.value};
    for (const GateColumn* gate : {&gate1, &gate2, &gate3}) {
        drawPoly(cell, {gate->n.left, polyLow, gate->n.right, aBar.top}, "A");
        drawPoly(cell, {gate->p.left, aBar.bottom, gate->p.right, polyHigh}, "A");
    }
    drawPoly(cell, aBar, "A");
    drawPolyContact(cell, aCut, "A");

    const Rect yPad{gate4.left, yCut.bottom - kPolyEncloseLicon.value, yCut.right + kPolyEncloseLiconOneWay.value,
                    yCut.top + kPolyEncloseLicon.value};
    drawPoly(cell, {gate4.n.left, polyLow, gate4.n.right, yPad.top}, out);
    drawPoly(cell, {gate4.p.left, yPad.bottom, gate4.p.right, polyHigh}, out);
    drawPoly(cell, yPad, out);
    drawPolyContact(cell, yCut, out);

    // diffusion contacts; a column that meets met1 takes its mcon beside its cuts, because Magic
    // does not stack mcon on licon here
    const Coord pMconTop = liHigh - kLiconSize.value - kMconGap;
    auto nColumn = [&](Coord x, Coord top) { return contactColumn(x, kDiffBottom + 60, top - 60); };
    auto pColumn = [&](Coord x, Coord bottom) {
        return contactColumn(x, std::max(bottom + 60, pCutLow), kDiffTop - 60);
    };
    struct Terminal {
        Polarity polarity;
        std::vector<Rect> cuts;
        std::string net;
        Rect mcon;
    };
    const Rect noMcon{};
    const Rect stackNMcon = cutAt(0, nMcon);
    const Rect stackPMcon = cutAt(0, pMconTop - kMconSize.value);
    std::vector<Terminal> terminals = {
        {Polarity::N, contactColumn(xY, liLow, nTop - 60), out, noMcon},
        {Polarity::N, {cutAt(xStack, liLow)}, "nstack", stackNMcon.moved(xStack, 0)},
        {Polarity::N, nColumn(xRails, nTop), "VGND", noMcon},
        {Polarity::N, {cutAt(xStack2, liLow)}, "nstack", stackNMcon.moved(xStack2, 0)},
        {Polarity::N, {cutAt(xFeedback, liLow)}, "VPWR", stackNMcon.moved(xFeedback, 0)},
        {Polarity::P, contactColumn(xY, pCutLow, liHigh), out, noMcon},
        {Polarity::P, {cutAt(xStack, liHigh - kLiconSize.value)}, "pstack", stackPMcon.moved(xStack, 0)},
        {Polarity::P, pColumn(xRails, pBottom), "VPWR", noMcon},
        {Polarity::P, {cutAt(xStack2, liHigh - kLiconSize.value)}, "pstack", stackPMcon.moved(xStack2, 0)},
        {Polarity::P, contactColumn(xFeedback, std::max(feedbackPBottom + 60, pCutLow), liHigh), "VGND", noMcon},
    };
    if (liLow + kLiconSize.value + 60 > feedbackNTop) throw std::invalid_argument("MN3 too narrow for its contact");
    if (liHigh - kLiconSize.value - 60 < feedbackPBottom) throw std::invalid_argument("MP3 too narrow for its contact");

    std::vector<Rect> liStrips;
    for (const Terminal& terminal : terminals) {
        for (const Rect& cut : terminal.cuts) drawDiffContact(cell, terminal.polarity, cut, terminal.net);
        Rect strip = liOver(terminal.cuts);
        if (!terminal.mcon.empty()) {
            drawMcon(cell, terminal.mcon, terminal.net);
            strip = strip.united(terminal.mcon);
        }
        liStrips.push_back(strip);
    }
    enum { kYN, kStackN, kGroundN, kStackN2, kPowerN2, kYP, kStackP, kPowerP, kStackP2, kGroundP2 };

    // rail columns run into their rails
    liStrips[kGroundN].bottom = -kRailLiHalf;
    liStrips[kPowerP].top = height + kRailLiHalf;

    // met1: nstack low, pstack high
    const Coord oneWay = kMet1EncloseMconOneWay.value;
    const Coord around = kMet1EncloseMcon.value;
    const Rect nStackMet{xStack - kHalfCut - oneWay, stackNMcon.bottom - around, xStack2 + kHalfCut + oneWay,
                         stackNMcon.top + around};
    const Rect pStackMet{xStack - kHalfCut - oneWay, stackPMcon.bottom - around, xStack2 + kHalfCut + oneWay,
                         stackPMcon.top + around};
    drawMet1(cell, nStackMet, "nstack");
    drawMet1(cell, pStackMet, "pstack");

    // MN3's supply: up its own column on met1 to the rail
    const Rect powerStrap{xFeedback - kHalfCut - around, stackNMcon.bottom - oneWay, xFeedback + kHalfCut + around,
                          height - kRailMet1Half};
    drawMet1(cell, powerStrap, "VPWR");

    // MP3's ground: li1 over to the strap column, then down on met1; the mcon stays clear of the VPWR rail
    const Coord groundMconTop = height - kRailMet1Half - kMet1Spacing.value - oneWay;
    const Rect groundMcon = cutAt(xDrop, groundMconTop - kMconSize.value);
    const Rect& groundP = liStrips[kGroundP2];
    if (groundMcon.bottom < groundP.bottom) throw std::invalid_argument("MP3's ground contact sits too low");
    const Rect groundJog{groundP.left, groundMcon.bottom, groundMcon.right, groundMcon.top};
    drawMcon(cell, groundMcon, "VGND");
    const Rect groundStrap{xDrop - kHalfCut - around, -kRailMet1Half, xDrop + kHalfCut + around,
                           groundMcon.top + oneWay};
    drawMet1(cell, groundStrap, "VGND");

    // A: the pad over its contact reaches the nearest routing track, with room for an mcon
    const Coord trackX =
        kTrackOffsetX + (xStack - kTrackOffsetX + kTrackPitchX / 2) / kTrackPitchX * kTrackPitchX;
    const Rect aLi{std::min(aCut.left - kLiEncloseLicon.value, trackX - kHalfCut), aCut.bottom,
                   std::max(aCut.right + kLiEncloseLicon.value, trackX + kHalfCut),
                   std::max(aCut.top, pinTrackY + kHalfCut)};

    // output: the column, the track across the band and the feedback gate's landing
    const Rect yColumn{xY - kHalfCut - 30, liStrips[kYN].bottom, xY + kHalfCut, liStrips[kYP].top};
    const Rect yTrack{yColumn.left, yTrackBottom, yCut.right + kLiEncloseLicon.value, yTrackTop};
    if (aLi.left < yColumn.right + kLiSpacing.value) throw std::invalid_argument("A pad runs into the output column");

    for (int index : {kStackN, kStackN2, kPowerN2, kGroundN, kStackP, kStackP2, kPowerP, kGroundP2})
        drawLi(cell, liStrips[static_cast<std::size_t>(index)], terminals[static_cast<std::size_t>(index)].net);
    drawLi(cell, groundJog, "VGND");
    drawLi(cell, aLi, "A");
    drawLi(cell, yColumn, out);
    drawLi(cell, yTrack, out);


    SchmittStage stage;
    stage.reach = reach;
    stage.aPin = aLi;
    stage.outputColumn = yColumn;
    stage.outputTrack = yTrack;
    stage.groundStrap = groundStrap;
    stage.powerStrap = powerStrap;
    stage.psdmStep = psdmStep;
    stage.psdmHigh = psdmHigh;
    stage.yContact = yCut;
    return stage;
}
SchmittBufferBody drawSchmittBuffer(Cell& cell, const SchmittBufSizes& sizes, const std::string& output) {
    requireSize(sizes.mn4, "MN4", 650);
    requireSize(sizes.mp4, "MP4", 1000);

    // columns, left to right: X | MN4 MP4 | rails, then the Schmitt stage from its output y
    const Coord islandLeft = kDiffSpacing.value / 2;
    const Coord xX = islandLeft + kShortTerminalEnd;
    const GateColumn gate = gateColumn(xX + kContactToGate, sizes.mn4.length, sizes.mp4.length);
    const Coord xRails = gate.right() + kContactToGate;
    const Coord islandRight = xRails + kShortTerminalEnd;
    const Coord nTop = kDiffBottom + sizes.mn4.width;
    const Coord pBottom = kDiffTop - sizes.mp4.width;
    if (pBottom - kNwellEnclosePdiff.value < kNwellBottom)
        throw std::invalid_argument("MP4 too wide for the well edge");
    const StagePlacement placement{islandRight + kDiffSpacing.value, kShortTerminalEnd, "y"};
    const SchmittStage stage = drawSchmittStage(cell, sizes.stage, placement);

    drawIsland(cell, Polarity::N, {islandLeft, kDiffBottom, islandRight, nTop}, {gate.n});
    drawIsland(cell, Polarity::P, {islandLeft, pBottom, islandRight, kDiffTop}, {gate.p}, Threshold::High);

    // y lands on a poly pad just above MN4, over the rail column, and runs on li1 to the stage's output column
    const Coord liLow = kRailLiHalf + kLiSpacing.value + kLiEncloseLicon.value;
    const Coord liHigh = kRowHeight - liLow;
    const std::vector<Rect> groundCuts = contactColumn(xRails, kDiffBottom + 60, nTop - 60);
    const Coord yCutBottom =
        roundUp(std::max(nTop + kPolyLiconToDiff.value, liOver(groundCuts).top + kLiSpacing.value));
    const Rect yCut = cutAt(xRails, yCutBottom);
    if (yCut.top + kPolyLiconToPdiff.value > pBottom) throw std::invalid_argument("MP4 too wide for the y contact");
    const Rect yPad{gate.left, yCut.bottom - kPolyEncloseLicon.value, yCut.right + kPolyEncloseLiconOneWay.value,
                    yCut.top + kPolyEncloseLicon.value};
    if (yPad.right + kPolyToDiff.value > placement.islandLeft) throw std::invalid_argument("y pad runs into the stage");
    const Coord polyLow = kDiffBottom - kPolyEndcap.value;
    const Coord polyHigh = kDiffTop + kPolyEndcap.value;
    drawPoly(cell, {gate.n.left, polyLow, gate.n.right, yPad.top}, "y");
    drawPoly(cell, {gate.p.left, yPad.bottom, gate.p.right, polyHigh}, "y");
    drawPoly(cell, yPad, "y");
    drawPolyContact(cell, yCut, "y");
    const Rect yStrip{yCut.left - kLiEncloseLicon.value, yCut.bottom, stage.outputColumn.right, yCut.top};
    drawLi(cell, yStrip, "y");

    // diffusion contacts
    const Coord pCutLow = yStrip.top + kLiSpacing.value + kLiEncloseLicon.value;
    const std::vector<Rect> xN = contactColumn(xX, liLow, nTop - 60);
    const std::vector<Rect> xP = contactColumn(xX, std::max(pBottom + 60, pCutLow), liHigh);
    const std::vector<Rect> powerCuts = contactColumn(xRails, std::max(pBottom + 60, pCutLow), kDiffTop - 60);
    for (const Rect& cut : xN) drawDiffContact(cell, Polarity::N, cut, output);
    for (const Rect& cut : xP) drawDiffContact(cell, Polarity::P, cut, output);
    for (const Rect& cut : groundCuts) drawDiffContact(cell, Polarity::N, cut, "VGND");
    for (const Rect& cut : powerCuts) drawDiffContact(cell, Polarity::P, cut, "VPWR");
    Rect groundLi = liOver(groundCuts);
    groundLi.bottom = -kRailLiHalf;
    Rect powerLi = liOver(powerCuts);
    powerLi.top = kRowHeight + kRailLiHalf;
    drawLi(cell, groundLi, "VGND");
    drawLi(cell, powerLi, "VPWR");
    const Rect xColumn{xX - kHalfCut, liOver(xN).bottom, xX + kHalfCut, liOver(xP).top};
    if (yStrip.left < xColumn.right + kLiSpacing.value) throw std::invalid_argument("y strip runs into the X column");
    drawLi(cell, xColumn, output);

    return {stage, xColumn, xX};
}

}  // namespace fostr::cells
