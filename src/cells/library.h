#pragma once

#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "geometry/cell.h"

namespace fostr::cells {

std::vector<std::string> cellNames();
// sizes by name, such as {"mp3.length", 230}, replace the generator's own for a sizing run
using SizeOverrides = std::vector<std::pair<std::string, Coord>>;
std::unique_ptr<Cell> makeCell(const std::string& name, const SizeOverrides& overrides = {});

}  // namespace fostr::cells
