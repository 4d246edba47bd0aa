#pragma once

#include <istream>
#include <string>
#include <vector>

#include "hand/thresholds.h"

namespace fostr::hand {

struct ThresholdInputs {
    double vdd = 0;
    Device mn1;
    double mn2Threshold = 0;
    Device mn3;
    Device mp1;
    double mp2Threshold = 0;
    Device mp3;
};

// the inputs hold every key only when problems is empty; each problem reads "FILE:LINE: what"
struct ParsedInputs {
    ThresholdInputs inputs;
    std::vector<std::string> problems;
};

// lines of "key = value", with # comments and blank lines, every key exactly once
ParsedInputs parseThresholdInputs(std::istream& text, const std::string& fileName);

}  // namespace fostr::hand
