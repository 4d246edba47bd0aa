#pragma once

#include <stdexcept>

namespace fostr::hand {

// square law in saturation, Id = gain * (|Vgs| - threshold)^2, with threshold a magnitude in V and gain in A/V^2
struct Device {
    double threshold = 0;
    double gain = 0;
};

// thrown when a threshold lies past a limit of its derivation; bad arguments throw std::invalid_argument
class OutsideValidity : public std::domain_error {
public:
    using std::domain_error::domain_error;
};

// input voltage at which MN2 turns on with Y high
double risingThreshold(double vdd, const Device& mn1, double mn2Threshold, const Device& mn3);

// input voltage at which MP2 turns on with Y low
double fallingThreshold(double vdd, const Device& mp1, double mp2Threshold, const Device& mp3);

}  // namespace fostr::hand
