#pragma once

#include <string>
#include <vector>

#include "cells/schmitt_stage.h"

namespace fostr::cells {

struct RowFrame {
    Rect groundMet;
    Rect powerMet;
    Rect nwell;
    Rect pwell;
};

// rails, wells, implants and hvtp of a single-height cell on unithd
RowFrame drawRowFrame(Cell& cell, Coord width, const SchmittStage& stage);

// ports, in the kit's order
void addRowPorts(Cell& cell, const SchmittStage& stage, const RowFrame& frame, const std::string& output,
                 const std::vector<Rect>& outputShapes, Point outputLabel);

}  // namespace fostr::cells
