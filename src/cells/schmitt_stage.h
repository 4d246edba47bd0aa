#pragma once

#include <string>

#include "cells/primitives.h"
#include "cells/schmitt_inv.h"

namespace fostr::cells {

// where the stage's islands start, and how far the diffusion runs past its output contacts there
struct StagePlacement {
    Coord islandLeft = 0;
    Coord outputEnd = 0;
    std::string output;
};

// what the rest of the cell joins to
struct SchmittStage {
    Coord reach = 0;
    Rect aPin;
    Rect outputColumn;
    Rect outputTrack;
    Rect groundStrap;
    Rect powerStrap;
    Coord psdmStep = 0;
    Coord psdmHigh = 0;
    Rect yContact;
};

void checkSchmittSizes(const SchmittInvSizes& sizes);
SchmittStage drawSchmittStage(Cell& cell, const SchmittInvSizes& sizes, const StagePlacement& placement);

// the buffer's output inverter on the left, from kDiffSpacing / 2, then the stage whose output y drives it
struct SchmittBufferBody {
    SchmittStage stage;
    Rect outputColumn;
    Coord outputX = 0;
};

SchmittBufferBody drawSchmittBuffer(Cell& cell, const SchmittBufSizes& sizes, const std::string& output);

}  // namespace fostr::cells
