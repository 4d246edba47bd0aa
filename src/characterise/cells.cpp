#include "characterise/cells.h"

#include <cmath>
#include <map>
#include <stdexcept>

namespace fostr::characterise {

const std::vector<Corner>& libertyCorners() {
    static const std::vector<Corner> corners = {
        {"tt_025C_1v80", "tt", 1.80, 25},
        {"ss_100C_1v60", "ss", 1.60, 100},
        {"ff_n40C_1v95", "ff", 1.95, -40},
    };
    return corners;
}

std::vector<double> geometricGrid(double first, double last, int count) {
    if (count < 2 || !(first > 0) || !(last > first)) throw std::invalid_argument("geometric grid needs 0 < first < last");
    std::vector<double> values;
    for (int i = 0; i < count; ++i) {
        double value = first * std::pow(last / first, double(i) / (count - 1));
        // four significant digits keep the indices readable and the same on every host
        double scale = std::pow(10.0, 3 - std::floor(std::log10(value)));
        values.push_back(std::round(value * scale) / scale);
    }
    return values;
}

const CellSpec& cellSpec(const std::string& name) {
    // Schmitt inputs are characterised out to the slow line edges they exist for
    static const std::vector<double> schmittSlews = geometricGrid(0.01, 50, 7);
    static const std::vector<double> loads = geometricGrid(0.0005, 0.045, 7);
    static const std::map<std::string, CellSpec> cells = {
        {"fostr__schmitt_inv_1",
         {"fostr__schmitt_inv_1", {"A"}, {{"Y", "(!A)", {{"A", "negative_unate", {}}}}}, schmittSlews, loads, std::nullopt, 0}},
        {"fostr__schmitt_buf_1",
         {"fostr__schmitt_buf_1", {"A"}, {{"X", "(A)", {{"A", "positive_unate", {}}}}}, schmittSlews, loads, std::nullopt, 0}},
        // the kit's flop, characterised beside the library to check the characteriser; 9.2 by 2.72 um in its LEF
        {"sky130_fd_sc_hd__dfrtp_1",
         {"sky130_fd_sc_hd__dfrtp_1", {"CLK", "D", "RESET_B"}, {{"Q", "IQ", {}}}, {}, {},
          FlopSpec{"sky130_fd_sc_hd__dfrtp_1", "CLK", "D", "RESET_B", "Q", 15e3, 1, ""}, 25.024}},
        {"fostr__schmitt_sync2_1",
         {"fostr__schmitt_sync2_1", {"A", "CLK"}, {{"Q", "IQ2", {}}}, {}, {},
          FlopSpec{"fostr__schmitt_sync2_1", "CLK", "A", "", "Q", 20e3, 2, "q1"}, 0}},
    };
    auto found = cells.find(name);
    if (found == cells.end()) throw std::invalid_argument("no characterisation set-up for cell " + name);
    return found->second;
}

}  // namespace fostr::characterise
