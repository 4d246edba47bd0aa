#include "cells/schmitt_inv.h"

#include <algorithm>
#include <array>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/primitives.h"
#include "cells/row.h"
#include "cells/schmitt_stage.h"
#include "tech/sky130/tech.h"

namespace fostr::cells {

using namespace sky130;
using namespace sky130::rule;

SchmittInvSizes schmittInvSizes() { return {}; }

void setSize(SchmittInvSizes& sizes, const std::string& name, Coord value) {
    const std::array<std::pair<const char*, Device*>, 6> devices = {{{"mn1", &sizes.mn1},
                                                                      {"mn2", &sizes.mn2},
                                                                      {"mn3", &sizes.mn3},
                                                                      {"mp1", &sizes.mp1},
                                                                      {"mp2", &sizes.mp2},
                                                                      {"mp3", &sizes.mp3}}};
    const auto dot = name.find('.');
    if (dot != std::string::npos) {
        const std::string device = name.substr(0, dot);
        const std::string figure = name.substr(dot + 1);
        for (const auto& [key, target] : devices) {
            if (device != key) continue;
            if (figure == "width") {
                target->width = value;
                return;
            }
            if (figure == "length") {
                target->length = value;
                return;
            }
        }
    }
    throw std::invalid_argument("no size named " + name);
}

std::unique_ptr<Cell> makeSchmittInv(const SchmittInvSizes& sizes) {
    auto cell = std::make_unique<Cell>("fostr__schmitt_inv_1");
    const StagePlacement placement{kDiffSpacing.value / 2, kTerminalEnd, "Y"};
    const SchmittStage stage = drawSchmittStage(*cell, sizes, placement);
    const Coord width = (stage.reach + kSiteWidth - 1) / kSiteWidth * kSiteWidth;
    const RowFrame frame = drawRowFrame(*cell, width, stage);
    addRowPorts(*cell, stage, frame, "Y", {stage.outputColumn, stage.outputTrack},
                {roundDown(stage.outputColumn.centre().x), roundDown(stage.outputTrack.centre().y)});
    return cell;
}

}  // namespace fostr::cells
