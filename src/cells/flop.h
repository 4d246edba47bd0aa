#pragma once

#include <map>
#include <string>
#include <vector>

#include "cells/primitives.h"

namespace fostr::cells {

// horizontal met1 tracks of a strip, as mcon centres in a row drawn upright (VGND at y = 0)
enum class Track { Clkn, Low, High, Clkp, None };

Coord trackY(Track track);

// one column of a strip of clocked inverters: a diffusion contact (rail or signal) or a gate
struct StripColumn {
    enum class Kind { Rail, Signal, Gate, Break } kind = Kind::Gate;
    std::string net;       // signal contact or shared gate; the n half of a split gate
    std::string pNet;      // the p half of a split gate, empty when shared
    Track track = Track::None;
    // a split gate whose n half must reach the clkp track above its p half sits its n pad on the series node
    // beside it, toward the next (+1) or the previous (-1) column
    int jog = 0;
};

struct StripSizes {
    Coord nWidth = 420;
    Coord pWidth = 640;
    Coord length = 150;
    Threshold nThreshold = Threshold::Standard;
};

// where a strip's columns and pads landed, in the strip's own coordinates
struct StripLayout {
    Coord left = 0;   // island edges
    Coord right = 0;
    std::map<std::string, Coord> netX;   // the last column or pad of each net
    std::map<std::string, Rect> pads;    // li1 of each shared gate pad, by net
    std::map<std::string, Rect> columns; // li1 of each signal column, by net
    std::map<std::string, std::pair<Coord, Coord>> spans;  // met1 extent of each net on its track
};

// the columns at x positions from `start` (the first column's centre); every contact and gate is placed on the
// project's own pitch: 0.34 um between a contact and a gate, 0.48 um between two gates in series, 0.52 um
// between the last and first contacts of two islands
StripLayout drawStrip(Cell& cell, Coord start, const std::vector<StripColumn>& columns, const StripSizes& sizes);

// the least x of the first column's centre so that a strip fits right of `edge`
Coord stripStart(Coord edge);

// a master-slave flop of clocked inverters: d enters while CLK is low, q follows on the rising edge
struct FlopNets {
    std::string d, q, m, mb, s, sb;
};

// the output on the high track, or Track::None where its column is the cell's pin
std::vector<StripColumn> flopColumns(const FlopNets& nets, Track outputTrack);

// CLK to clkn and clkp, the clock buffer shared by the flops
std::vector<StripColumn> clockBufferColumns();

}  // namespace fostr::cells
