#pragma once

#include <string>
#include <utility>
#include <vector>

namespace fostr::characterise {

// a piecewise-linear source from t = 0; edges are straight ramps from rail to rail lasting slew / 0.6, placed by
// their 50% point, in seconds and volts
class Wave {
public:
    Wave(double level, double vdd) : vdd_(vdd), points_{{0.0, level}} {}

    Wave& to(double at, double slew, double level);
    // a pulse away from the present level and back, its width taken between 50% points; a pulse narrower than
    // its ramp is a triangle that stops short of the far rail
    Wave& pulse(double at, double width, double slew);

    double level() const { return points_.back().second; }
    const std::vector<std::pair<double, double>>& points() const { return points_; }
    // ngspice's vector of a pwl source, [ t0 v0 t1 v1 ... ]
    std::string vector() const;

private:
    void add(double at, double level);

    double vdd_;
    std::vector<std::pair<double, double>> points_;
};

double rampOf(double slew);

}  // namespace fostr::characterise
