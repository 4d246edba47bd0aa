#pragma once

#include <memory>
#include <string>

#include "cells/primitives.h"
#include "geometry/cell.h"

namespace fostr::cells {

// the schematic in cells/ carries the same numbers; MN1 and MP1 are drawn as two fingers each
struct SchmittInvSizes {
    Device mn1{640, 500};
    Device mn2{640, 205};
    Device mn3{420, 195};
    Device mp1{955, 180};
    Device mp2{955, 180};
    Device mp3{420, 915};
};

SchmittInvSizes schmittInvSizes();

// sets one figure by its name, such as "mp3.length", for sizing runs
void setSize(SchmittInvSizes& sizes, const std::string& name, Coord value);

std::unique_ptr<Cell> makeSchmittInv(const SchmittInvSizes& sizes);

// the buffer's Schmitt stage is the inverter's; MN4 and MP4 form the output inverter, whose n device is
// sky130_fd_sc_hd__buf_1's
struct SchmittBufSizes {
    SchmittInvSizes stage;
    Device mn4{520, 150};
    Device mp4{1000, 150};
};

SchmittBufSizes schmittBufSizes();
void setSize(SchmittBufSizes& sizes, const std::string& name, Coord value);
std::unique_ptr<Cell> makeSchmittBuf(const SchmittBufSizes& sizes);

}  // namespace fostr::cells
