#include "characterise/stimulus.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace fostr::characterise {

double rampOf(double slew) { return slew / 0.6; }

void Wave::add(double at, double level) {
    if (at == points_.back().first && level == points_.back().second) return;
    if (at <= points_.back().first)
        throw std::invalid_argument("a source's edges overlap: a point at " + std::to_string(at * 1e9) +
                                    " ns follows one at " + std::to_string(points_.back().first * 1e9) + " ns");
    points_.push_back({at, level});
}

Wave& Wave::to(double at, double slew, double level) {
    double ramp = rampOf(slew) * std::abs(level - this->level()) / vdd_;
    if (ramp == 0) return *this;
    add(at - ramp / 2, this->level());
    add(at + ramp / 2, level);
    return *this;
}

Wave& Wave::pulse(double at, double width, double slew) {
    double from = level();
    double far = from > vdd_ / 2 ? 0 : vdd_;
    double ramp = rampOf(slew);
    if (width >= ramp) return to(at, slew, far).to(at + width, slew, from);
    if (width <= -ramp) throw std::invalid_argument("a pulse of " + std::to_string(width * 1e9) + " ns never begins");

    // both ramps keep their slope and meet halfway
    double peak = from + (far - from) * (0.5 + width / (2 * ramp));
    add(at - ramp / 2, from);
    add(at + width / 2, peak);
    add(at + width + ramp / 2, from);
    return *this;
}

std::string Wave::vector() const {
    std::string text = "[";
    char number[40];
    for (const auto& [time, level] : points_) {
        std::snprintf(number, sizeof number, " %.12g %.9g", time, level);
        text += number;
    }
    return text + " ]";
}

}  // namespace fostr::characterise
