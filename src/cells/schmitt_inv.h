#pragma once

#include <memory>
#include <string>

#include "geometry/cell.h"

namespace fostr::cells {

// drawn size of one finger in nm
struct Device {
    Coord width = 0;
    Coord length = 0;
};

// the schematic in cells/ carries the same numbers; MN1 and MP1 are drawn as two fingers each
struct SchmittInvSizes {
    Device mn1{650, 450};
    Device mn2{650, 435};
    Device mn3{430, 150};
    Device mp1{970, 155};
    Device mp2{970, 170};
    Device mp3{420, 300};
};

SchmittInvSizes schmittInvSizes();

// sets one figure by its name, such as "mp3.length", for sizing runs
void setSize(SchmittInvSizes& sizes, const std::string& name, Coord value);

std::unique_ptr<Cell> makeSchmittInv(const SchmittInvSizes& sizes);

}  // namespace fostr::cells
