#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace fostr::characterise {

class MeasurementError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// figures by name, for each key that a deck printed
using Measurements = std::map<std::string, std::map<std::string, double>>;

// the whole text as one finite number
bool parseNumber(const std::string& text, double& value);

// the "fostr KEY NAME VALUE ..." lines of an ngspice log; an ngspice error or a garbled line fails
Measurements parseMeasurements(const std::string& text, const std::string& source);
Measurements readMeasurements(const std::string& path);

double figure(const Measurements& measurements, const std::string& key, const std::string& name,
              const std::string& source);

}  // namespace fostr::characterise
