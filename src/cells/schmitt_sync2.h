#pragma once

#include <memory>
#include <string>

#include "cells/flop.h"
#include "cells/schmitt_inv.h"
#include "geometry/cell.h"

namespace fostr::cells {

// the buffer's Schmitt stage and output inverter in the lower row, the second flop beside them; the first flop
// and the clock buffer in the upper row, whose n devices all sit under one lvtn band
struct SchmittSync2Sizes {
    SchmittBufSizes buffer;
    StripSizes first{420, 640, 150, Threshold::Low};
    StripSizes second{420, 640, 150, Threshold::Standard};
    StripSizes clock{420, 640, 150, Threshold::Low};
};

SchmittSync2Sizes schmittSync2Sizes();
void setSize(SchmittSync2Sizes& sizes, const std::string& name, Coord value);
std::unique_ptr<Cell> makeSchmittSync2(const SchmittSync2Sizes& sizes);

}  // namespace fostr::cells
