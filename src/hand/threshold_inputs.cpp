#include "hand/threshold_inputs.h"

#include <array>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <utility>

namespace fostr::hand {

namespace {

std::string trim(const std::string& text) {
    const char* blank = " \t\r\n\v\f";
    const auto first = text.find_first_not_of(blank);
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(blank) - first + 1);
}

}  // namespace

ParsedInputs parseThresholdInputs(std::istream& text, const std::string& fileName) {
    ParsedInputs parsed;
    ThresholdInputs& inputs = parsed.inputs;
    const std::array<std::pair<const char*, double*>, 11> keys = {{{"vdd", &inputs.vdd},
                                                                   {"mn1.vt", &inputs.mn1.threshold},
                                                                   {"mn1.k", &inputs.mn1.gain},
                                                                   {"mn2.vt", &inputs.mn2Threshold},
                                                                   {"mn3.vt", &inputs.mn3.threshold},
                                                                   {"mn3.k", &inputs.mn3.gain},
                                                                   {"mp1.vt", &inputs.mp1.threshold},
                                                                   {"mp1.k", &inputs.mp1.gain},
                                                                   {"mp2.vt", &inputs.mp2Threshold},
                                                                   {"mp3.vt", &inputs.mp3.threshold},
                                                                   {"mp3.k", &inputs.mp3.gain}}};
    std::array<int, 11> setOnLine{};
    const std::regex number(R"([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)");

    int lineNumber = 0;
    auto problem = [&](const std::string& what) {
        parsed.problems.push_back(fileName + ':' + std::to_string(lineNumber) + ": " + what);
    };

    for (std::string line; std::getline(text, line);) {
        ++lineNumber;
        const std::string content = trim(line.substr(0, line.find('#')));
        if (content.empty()) continue;

        const auto equals = content.find('=');
        const std::string key = trim(content.substr(0, equals));
        const std::string value = equals == std::string::npos ? "" : trim(content.substr(equals + 1));
        if (equals == std::string::npos || content.find('=', equals + 1) != std::string::npos || key.empty() ||
            value.empty()) {
            problem("cannot parse \"" + content + "\", expected key = value");
            continue;
        }

        std::size_t index = 0;
        while (index < keys.size() && key != keys[index].first) ++index;
        if (index == keys.size()) {
            problem("unknown key " + key);
            continue;
        }
        if (setOnLine[index] != 0) {
            problem(key + " repeated, first set on line " + std::to_string(setOnLine[index]));
            continue;
        }
        setOnLine[index] = lineNumber;

        // std::strtod alone would also take hexadecimal, inf and nan
        if (!std::regex_match(value, number)) {
            problem(key + " = " + value + " is not a number");
            continue;
        }
        const double parsedValue = std::strtod(value.c_str(), nullptr);
        if (!std::isfinite(parsedValue)) {
            problem(key + " = " + value + " is not a finite number");
            continue;
        }
        if (!(parsedValue > 0)) {
            problem(key + " = " + value + " must be positive");
            continue;
        }
        *keys[index].second = parsedValue;
    }

    if (text.bad()) {
        ++lineNumber;
        problem("read error");
        return parsed;
    }

    // a missing key is reported at the last line, where the file ended without it
    if (lineNumber == 0) lineNumber = 1;
    for (std::size_t index = 0; index < keys.size(); ++index)
        if (setOnLine[index] == 0) problem("no line sets " + std::string(keys[index].first));
    return parsed;
}

}  // namespace fostr::hand
