#include "hand/thresholds.h"

#include <cmath>
#include <sstream>
#include <string>

namespace fostr::hand {

namespace {

std::string volts(double value) {
    std::ostringstream text;
    text.precision(9);
    text << value << " V";
    return text.str();
}

void requirePositive(double value, const char* name) {
    if (std::isfinite(value) && value > 0) return;
    std::ostringstream text;
    text << name << " must be a positive finite number, got " << value;
    throw std::invalid_argument(text.str());
}

}  // namespace

double risingThreshold(double vdd, const Device& mn1, double mn2Threshold, const Device& mn3) {
    requirePositive(vdd, "vdd");
    requirePositive(mn1.threshold, "mn1.vt");
    requirePositive(mn1.gain, "mn1.k");
    requirePositive(mn2Threshold, "mn2.vt");
    requirePositive(mn3.threshold, "mn3.vt");
    requirePositive(mn3.gain, "mn3.k");

    const double root = std::sqrt(mn1.gain / mn3.gain);
    const double vPlus = (vdd + mn2Threshold - mn3.threshold + root * mn1.threshold) / (1 + root);

    // MN3's overdrive is root times MN1's, so this one test covers both devices
    const double overdrive = vPlus - mn1.threshold;
    if (!(overdrive > 0))
        throw OutsideValidity("rising threshold: MN1 is off at the switching point, and MN3 with it (A - VT(MN1) = " +
                              volts(overdrive) + ")");

    const double nstack = vPlus - mn2Threshold;
    if (nstack < 0)
        throw OutsideValidity("rising threshold: nstack lies below VGND at the switching point (A - VT(MN2) = " +
                              volts(nstack) + ")");

    if (vPlus > vdd)
        throw OutsideValidity("rising threshold: V+ = " + volts(vPlus) + " lies above VDD = " + volts(vdd));

    return vPlus;
}

double fallingThreshold(double vdd, const Device& mp1, double mp2Threshold, const Device& mp3) {
    requirePositive(vdd, "vdd");
    requirePositive(mp1.threshold, "mp1.vt");
    requirePositive(mp1.gain, "mp1.k");
    requirePositive(mp2Threshold, "mp2.vt");
    requirePositive(mp3.threshold, "mp3.vt");
    requirePositive(mp3.gain, "mp3.k");

    const double root = std::sqrt(mp1.gain / mp3.gain);
    const double vMinus = (root * (vdd - mp1.threshold) - mp2Threshold + mp3.threshold) / (1 + root);

    // MP3's overdrive is root times MP1's
    const double overdrive = vdd - vMinus - mp1.threshold;
    if (!(overdrive > 0))
        throw OutsideValidity(
            "falling threshold: MP1 is off at the switching point, and MP3 with it (VDD - A - VT(MP1) = " +
            volts(overdrive) + ")");

    const double pstack = vMinus + mp2Threshold;
    if (pstack > vdd)
        throw OutsideValidity("falling threshold: pstack lies above VPWR at the switching point (A + VT(MP2) = " +
                              volts(pstack) + ", VDD = " + volts(vdd) + ")");

    if (vMinus < 0) throw OutsideValidity("falling threshold: V- = " + volts(vMinus) + " lies below VGND");

    return vMinus;
}

}  // namespace fostr::hand
