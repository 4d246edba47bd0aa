#include "characterise/measurements.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <vector>

namespace fostr::characterise {

bool parseNumber(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

Measurements parseMeasurements(const std::string& text, const std::string& source) {
    Measurements measurements;
    std::istringstream lines(text);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        if (line.rfind("Error", 0) == 0) throw MeasurementError(where + ": ngspice reports " + line);

        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.empty() || words[0] != "fostr") continue;

        if (words.size() < 4 || words.size() % 2 != 0) throw MeasurementError(where + ": cannot parse \"" + line + "\"");
        auto& figures = measurements[words[1]];
        for (std::size_t i = 2; i + 1 < words.size(); i += 2) {
            double value = 0;
            if (!parseNumber(words[i + 1], value))
                throw MeasurementError(where + ": " + words[i] + " = " + words[i + 1] + " is not a number");
            if (!figures.emplace(words[i], value).second)
                throw MeasurementError(where + ": " + words[1] + " " + words[i] + " printed twice");
        }
    }
    if (measurements.empty()) throw MeasurementError(source + ": no measurement printed");
    return measurements;
}

Measurements readMeasurements(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasurementError(path + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    return parseMeasurements(text.str(), path);
}

double figure(const Measurements& measurements, const std::string& key, const std::string& name,
              const std::string& source) {
    auto point = measurements.find(key);
    if (point == measurements.end()) throw MeasurementError(source + ": nothing printed for " + key);
    auto value = point->second.find(name);
    if (value == point->second.end()) throw MeasurementError(source + ": " + key + " has no " + name);
    return value->second;
}

}  // namespace fostr::characterise
