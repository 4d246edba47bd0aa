#include "cells/flop.h"

#include <algorithm>
#include <stdexcept>

#include "tech/sky130/tech.h"

namespace fostr::cells {

using namespace sky130;
using namespace sky130::rule;

namespace {

// pitch of the strip, centre to centre
constexpr Coord kContactToGateX = 340;
constexpr Coord kGateToGateX = 480;
constexpr Coord kGateToNodeX = 340;
constexpr Coord kNodeToGateX = 440;
constexpr Coord kIslandToIslandX = 520;

// vertical plan, for a row drawn upright
constexpr Coord kNTop = 655;
constexpr Coord kNCutBottom = 335;
constexpr Coord kPCutBottom = 2215;
constexpr Coord kLowPadCut = 845;     // n half, below the tracks
constexpr Coord kHighPadCut = 1440;   // p half, below the clkp track
constexpr Coord kLowDataCut = 1065;   // a shared gate on the low track, above its mcon
constexpr Coord kHighDataCut = 1435;  // a shared gate on the high track, above its mcon
constexpr Coord kPinCut = 1435;       // a pin pad, whose li1 runs up the gate column
constexpr Coord kPinTop = 2295;       // past the first routing track above the clkp track
constexpr Coord kPolyLow = kDiffBottom - 130;
constexpr Coord kPolyHigh = kDiffTop + 130;
constexpr Coord kNpcLow = 745;
constexpr Coord kNpcHigh = 1710;
constexpr Coord kMetHalf = 115;
constexpr Coord kMetEnd = kHalfCut + 60;

Rect mconAt(Coord x, Track track) { return cutAt(x, trackY(track) - kHalfCut); }

// a pad's cut, its poly and the li1 from the cut to the mcon of its track
struct Pad {
    Rect cut;
    Rect poly;
    Rect li;
};

Pad padAt(Coord x, Coord cutBottom, Track track) {
    Pad pad;
    pad.cut = cutAt(x, cutBottom);
    pad.poly = {x - kHalfCut - kPolyEncloseLicon.value, cutBottom - kPolyEncloseLiconOneWay.value,
                x + kHalfCut + kPolyEncloseLicon.value, cutBottom + kLiconSize.value + kPolyEncloseLiconOneWay.value};
    pad.li = {x - kHalfCut, cutBottom - kLiEncloseLicon.value, x + kHalfCut,
              cutBottom + kLiconSize.value + kLiEncloseLicon.value};
    if (track != Track::None) pad.li = pad.li.united(mconAt(x, track));
    return pad;
}

struct Placed {
    StripColumn column;
    Coord x = 0;
    Coord node = 0;  // a jogged gate's n pad
    int island = 0;
};

}  // namespace

Coord trackY(Track track) {
    switch (track) {
        case Track::Clkn: return 600;
        case Track::Low: return 970;
        case Track::High: return 1340;
        case Track::Clkp: return 1710;
        case Track::None: break;
    }
    throw std::invalid_argument("a column without a track has no track height");
}

Coord stripStart(Coord edge) { return edge + kTerminalEnd; }

StripLayout drawStrip(Cell& cell, Coord start, const std::vector<StripColumn>& columns, const StripSizes& sizes) {
    if (sizes.nWidth < 420 || sizes.nWidth > kNTop - kDiffBottom)
        throw std::invalid_argument("a strip's n devices are 0.42 um wide at most and at least");
    const Coord pBottom = kDiffTop - sizes.pWidth;
    if (sizes.pWidth < 420 || pBottom - kPolyLiconToPdiff.value < kHighPadCut + kLiconSize.value)
        throw std::invalid_argument("a strip's p devices leave no room for the pads below them");
    if (sizes.length != 150) throw std::invalid_argument("a strip's gates are 0.15 um long");
    if (columns.empty() || columns.front().kind == StripColumn::Kind::Gate ||
        columns.back().kind == StripColumn::Kind::Gate)
        throw std::invalid_argument("a strip starts and ends on a contact");

    // places, left to right
    std::vector<Placed> placed;
    Coord x = start;
    int island = 0;
    bool pendingBreak = false;
    for (const StripColumn& column : columns) {
        if (column.kind == StripColumn::Kind::Break) {
            pendingBreak = true;
            continue;
        }
        if (!placed.empty()) {
            const Placed& last = placed.back();
            const bool lastGate = last.column.kind == StripColumn::Kind::Gate;
            const bool gate = column.kind == StripColumn::Kind::Gate;
            if (pendingBreak) {
                if (lastGate || gate) throw std::invalid_argument("an island ends and starts on a contact");
                x += kIslandToIslandX;
                ++island;
            } else if (lastGate && gate) {
                if (last.column.jog > 0 && column.jog < 0) throw std::invalid_argument("two jogs share one node");
                if (last.column.jog > 0 || column.jog < 0)
                    x += kGateToNodeX + kNodeToGateX;
                else
                    x += kGateToGateX;
            } else if (!lastGate && !gate) {
                throw std::invalid_argument("two contacts in a row without a break");
            } else {
                x += kContactToGateX;
            }
        }
        pendingBreak = false;
        Placed item{column, x, 0, island};
        if (column.jog != 0) {
            if (column.kind != StripColumn::Kind::Gate || column.pNet.empty())
                throw std::invalid_argument("only a split gate jogs");
            item.node = x + column.jog * kGateToNodeX;
        }
        placed.push_back(item);
    }

    // islands and their gates
    StripLayout layout;
    layout.left = placed.front().x - kTerminalEnd;
    layout.right = placed.back().x + kTerminalEnd;
    const Threshold pThreshold = Threshold::High;
    for (int index = 0; index <= island; ++index) {
        Coord left = 0, right = 0;
        std::vector<Gate> gates;
        bool first = true;
        for (const Placed& item : placed) {
            if (item.island != index) continue;
            if (first) left = item.x - kTerminalEnd;
            first = false;
            right = item.x + kTerminalEnd;
            if (item.column.kind == StripColumn::Kind::Gate)
                gates.push_back({item.x - sizes.length / 2, item.x + sizes.length / 2});
        }
        drawIsland(cell, Polarity::N, {left, kDiffBottom, right, kDiffBottom + sizes.nWidth}, gates, sizes.nThreshold);
        drawIsland(cell, Polarity::P, {left, pBottom, right, kDiffTop}, gates, pThreshold);
    }

    // mcons by net and track, for the met1 spans
    struct Landing {
        std::string net;
        Track track;
        Coord x;
    };
    std::vector<Landing> landings;
    auto land = [&](const std::string& net, Track track, Coord at) {
        if (track == Track::None) return;
        drawMcon(cell, mconAt(at, track), net);
        landings.push_back({net, track, at});
    };
    const Coord half = sizes.length / 2;

    for (std::size_t index = 0; index < placed.size(); ++index) {
        const Placed& item = placed[index];
        const StripColumn& column = item.column;
        switch (column.kind) {
            case StripColumn::Kind::Rail: {
                const Rect nCut = cutAt(item.x, kNCutBottom);
                drawDiffContact(cell, Polarity::N, nCut, "VGND");
                drawLi(cell, {item.x - kHalfCut, -kRailLiHalf, item.x + kHalfCut, nCut.top + kLiEncloseLicon.value},
                       "VGND");
                const std::vector<Rect> pCuts = contactColumn(item.x, pBottom + kDiffEncloseLicon.value,
                                                              kDiffTop - kDiffEncloseLicon.value);
                for (const Rect& cut : pCuts) drawDiffContact(cell, Polarity::P, cut, "VPWR");
                drawLi(cell,
                       {item.x - kHalfCut, pCuts.front().bottom - kLiEncloseLicon.value, item.x + kHalfCut,
                        kRowHeight + kRailLiHalf},
                       "VPWR");
                break;
            }
            case StripColumn::Kind::Signal: {
                const Rect nCut = cutAt(item.x, kNCutBottom);
                const Rect pCut = cutAt(item.x, kPCutBottom);
                drawDiffContact(cell, Polarity::N, nCut, column.net);
                drawDiffContact(cell, Polarity::P, pCut, column.net);
                const Rect strip{item.x - kHalfCut, nCut.bottom - kLiEncloseLicon.value, item.x + kHalfCut,
                                 pCut.top + kLiEncloseLicon.value};
                drawLi(cell, strip, column.net);
                layout.columns[column.net] = strip;
                layout.netX[column.net] = item.x;
                land(column.net, column.track, item.x);
                break;
            }
            case StripColumn::Kind::Gate: {
                if (column.pNet.empty()) {
                    // shared gate: one poly column and one pad
                    Coord cutBottom = kLowDataCut;
                    if (column.track == Track::Clkn) cutBottom = kLowPadCut;
                    if (column.track == Track::Clkp) cutBottom = kHighPadCut;
                    if (column.track == Track::High || column.track == Track::None) cutBottom = kHighDataCut;
                    for (int side : {-1, 1}) {
                        const std::size_t near = index + side;
                        if (near < placed.size() && placed[near].column.jog == -side && cutBottom < kHighDataCut)
                            throw std::invalid_argument("a pad beside a jogged node must sit above the high track");
                    }
                    Pad pad = padAt(item.x, cutBottom, column.track);
                    if (column.track == Track::None) pad.li.top = kPinTop;
                    drawPoly(cell, {item.x - half, kPolyLow, item.x + half, kPolyHigh}, column.net);
                    drawPoly(cell, pad.poly, column.net);
                    drawPolyContact(cell, pad.cut, column.net);
                    drawLi(cell, pad.li, column.net);
                    layout.pads[column.net] = pad.li;
                    layout.netX[column.net] = item.x;
                    land(column.net, column.track, item.x);
                    break;
                }

                // split gate: the n half below, the p half above, each with its own pad
                const Pad high = padAt(item.x, kHighPadCut, Track::None);
                drawPoly(cell, {item.x - half, high.poly.bottom, item.x + half, kPolyHigh}, column.pNet);
                drawPoly(cell, high.poly, column.pNet);
                drawPolyContact(cell, high.cut, column.pNet);
                if (column.jog == 0) {
                    const Pad low = padAt(item.x, kLowPadCut, Track::Clkn);
                    drawPoly(cell, {item.x - half, kPolyLow, item.x + half, low.poly.top}, column.net);
                    drawPoly(cell, low.poly, column.net);
                    drawPolyContact(cell, low.cut, column.net);
                    drawLi(cell, low.li, column.net);
                    land(column.net, Track::Clkn, item.x);
                    drawLi(cell, high.li.united(mconAt(item.x, Track::Clkp)), column.pNet);
                    land(column.pNet, Track::Clkp, item.x);
                } else {
                    // the n half's pad moves onto the series node, whose li1 runs up to the clkp track
                    const Pad low = padAt(item.node, kLowPadCut, Track::Clkp);
                    const Rect jog{std::min(item.x - half, item.node), low.poly.bottom,
                                   std::max(item.x + half, item.node), low.poly.top - 30};
                    drawPoly(cell, {item.x - half, kPolyLow, item.x + half, jog.top}, column.net);
                    drawPoly(cell, jog, column.net);
                    drawPoly(cell, low.poly, column.net);
                    drawPolyContact(cell, low.cut, column.net);
                    drawLi(cell, low.li, column.net);
                    land(column.net, Track::Clkp, item.node);
                    drawLi(cell, high.li.united(mconAt(item.x, Track::Clkn)), column.pNet);
                    land(column.pNet, Track::Clkn, item.x);
                }
                break;
            }
            case StripColumn::Kind::Break: break;
        }
    }

    // met1 along each net's track
    std::map<std::pair<int, std::string>, std::pair<Coord, Coord>> spans;
    for (const Landing& landing : landings) {
        auto key = std::make_pair(static_cast<int>(landing.track), landing.net);
        auto found = spans.find(key);
        if (found == spans.end())
            spans[key] = {landing.x, landing.x};
        else
            found->second = {std::min(found->second.first, landing.x), std::max(found->second.second, landing.x)};
    }
    for (const auto& [key, extent] : spans) {
        for (const auto& [other, otherExtent] : spans) {
            if (other.first != key.first || other.second == key.second) continue;
            if (extent.first - kMetEnd < otherExtent.second + kMetEnd + kMet1Spacing.value &&
                otherExtent.first - kMetEnd < extent.second + kMetEnd + kMet1Spacing.value)
                throw std::invalid_argument("nets " + key.second + " and " + other.second + " share a track");
        }
        const Coord y = trackY(static_cast<Track>(key.first));
        drawMet1(cell, {extent.first - kMetEnd, y - kMetHalf, extent.second + kMetEnd, y + kMetHalf}, key.second);
        layout.spans[key.second] = {extent.first - kMetEnd, extent.second + kMetEnd};
    }

    // one npc band over every poly contact of the strip
    cell.addShape("npc", Rect{layout.left, kNpcLow, layout.right, kNpcHigh});
    return layout;
}

std::vector<StripColumn> flopColumns(const FlopNets& nets, Track outputTrack) {
    using Kind = StripColumn::Kind;
    return {
        // master: d in while CLK is low, the loop closed while it is high
        {Kind::Rail, "", "", Track::None, 0},
        {Kind::Gate, "clkn", "clkp", Track::None, 0},
        {Kind::Gate, nets.d, "", Track::High, 0},
        {Kind::Signal, nets.m, "", Track::Low, 0},
        {Kind::Gate, nets.mb, "", Track::High, 0},
        {Kind::Gate, "clkp", "clkn", Track::None, -1},
        {Kind::Rail, "", "", Track::None, 0},
        {Kind::Gate, nets.m, "", Track::Low, 0},
        {Kind::Signal, nets.mb, "", Track::High, 0},
        {Kind::Break, "", "", Track::None, 0},
        // slave: mb in while CLK is high, the loop closed while it is low
        {Kind::Rail, "", "", Track::None, 0},
        {Kind::Gate, "clkp", "clkn", Track::None, 1},
        {Kind::Gate, nets.mb, "", Track::High, 0},
        {Kind::Signal, nets.s, "", Track::Low, 0},
        {Kind::Gate, nets.sb, "", Track::High, 0},
        {Kind::Gate, "clkn", "clkp", Track::None, 0},
        {Kind::Rail, "", "", Track::None, 0},
        {Kind::Gate, nets.s, "", Track::Low, 0},
        {Kind::Signal, nets.sb, "", Track::High, 0},
        {Kind::Break, "", "", Track::None, 0},
        // output inverter
        {Kind::Rail, "", "", Track::None, 0},
        {Kind::Gate, nets.s, "", Track::Low, 0},
        {Kind::Signal, nets.q, "", outputTrack, 0},
    };
}

std::vector<StripColumn> clockBufferColumns() {
    using Kind = StripColumn::Kind;
    return {
        {Kind::Signal, "clkn", "", Track::Clkn, 0},
        {Kind::Gate, "CLK", "", Track::None, 0},
        {Kind::Rail, "", "", Track::None, 0},
        {Kind::Gate, "clkn", "", Track::Clkn, 0},
        {Kind::Signal, "clkp", "", Track::Clkp, 0},
        {Kind::Gate, "clkn", "", Track::Clkn, 0},
        {Kind::Rail, "", "", Track::None, 0},
    };
}

}  // namespace fostr::cells
