#include "cells/library.h"

#include <stdexcept>

#include "cells/schmitt_inv.h"
#include "cells/schmitt_sync2.h"

namespace fostr::cells {

std::vector<std::string> cellNames() { return {"fostr__schmitt_inv_1", "fostr__schmitt_buf_1", "fostr__schmitt_sync2_1"}; }

std::unique_ptr<Cell> makeCell(const std::string& name, const SizeOverrides& overrides) {
    if (name == "fostr__schmitt_inv_1") {
        SchmittInvSizes sizes = schmittInvSizes();
        for (const auto& [key, value] : overrides) setSize(sizes, key, value);
        return makeSchmittInv(sizes);
    }
    if (name == "fostr__schmitt_buf_1") {
        SchmittBufSizes sizes = schmittBufSizes();
        for (const auto& [key, value] : overrides) setSize(sizes, key, value);
        return makeSchmittBuf(sizes);
    }
    if (name == "fostr__schmitt_sync2_1") {
        SchmittSync2Sizes sizes = schmittSync2Sizes();
        for (const auto& [key, value] : overrides) setSize(sizes, key, value);
        return makeSchmittSync2(sizes);
    }
    throw std::invalid_argument("no generator for cell " + name);
}

}  // namespace fostr::cells
