#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "hand/threshold_inputs.h"
#include "hand/thresholds.h"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: fostr-thresholds FILE\n";
        return 2;
    }
    const std::string fileName = argv[1];

    std::ifstream file(fileName);
    if (!file || std::filesystem::is_directory(fileName)) {
        std::cerr << "fostr-thresholds: " << fileName << ": cannot be read\n";
        return 2;
    }
    const auto parsed = fostr::hand::parseThresholdInputs(file, fileName);
    if (!parsed.problems.empty()) {
        for (const std::string& problem : parsed.problems) std::cerr << "fostr-thresholds: " << problem << '\n';
        return 2;
    }

    // both thresholds are tried, so that one run names every limit that is passed
    const fostr::hand::ThresholdInputs& inputs = parsed.inputs;
    std::vector<std::string> refusals;
    double vPlus = 0;
    double vMinus = 0;
    try {
        vPlus = fostr::hand::risingThreshold(inputs.vdd, inputs.mn1, inputs.mn2Threshold, inputs.mn3);
    } catch (const fostr::hand::OutsideValidity& error) {
        refusals.push_back(error.what());
    }
    try {
        vMinus = fostr::hand::fallingThreshold(inputs.vdd, inputs.mp1, inputs.mp2Threshold, inputs.mp3);
    } catch (const fostr::hand::OutsideValidity& error) {
        refusals.push_back(error.what());
    }
    if (!refusals.empty()) {
        for (const std::string& refusal : refusals)
            std::cerr << "fostr-thresholds: " << fileName << ": " << refusal << '\n';
        return 1;
    }

    std::printf("vplus = %#.9g\nvminus = %#.9g\n", vPlus, vMinus);
    return 0;
}
