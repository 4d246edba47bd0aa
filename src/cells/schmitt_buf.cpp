#include <array>
#include <memory>
#include <stdexcept>
#include <string>

#include "cells/row.h"
#include "cells/schmitt_inv.h"
#include "cells/schmitt_stage.h"
#include "tech/sky130/tech.h"

namespace fostr::cells {

using namespace sky130;

SchmittBufSizes schmittBufSizes() { return {}; }

void setSize(SchmittBufSizes& sizes, const std::string& name, Coord value) {
    const std::array<std::pair<const char*, Device*>, 2> devices = {{{"mn4", &sizes.mn4}, {"mp4", &sizes.mp4}}};
    for (const auto& [key, target] : devices) {
        if (name == std::string(key) + ".width") {
            target->width = value;
            return;
        }
        if (name == std::string(key) + ".length") {
            target->length = value;
            return;
        }
    }
    setSize(sizes.stage, name, value);
}

std::unique_ptr<Cell> makeSchmittBuf(const SchmittBufSizes& sizes) {
    auto cell = std::make_unique<Cell>("fostr__schmitt_buf_1");
    const SchmittBufferBody body = drawSchmittBuffer(*cell, sizes, "X");
    const Coord width = (body.stage.reach + kSiteWidth - 1) / kSiteWidth * kSiteWidth;
    const RowFrame frame = drawRowFrame(*cell, width, body.stage);
    const Coord pinTrackY = 1190;
    addRowPorts(*cell, body.stage, frame, "X", {body.outputColumn}, {body.outputX, pinTrackY});
    return cell;
}

}  // namespace fostr::cells
