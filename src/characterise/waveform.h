#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace fostr::characterise {

class WaveformError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Crossing {
    double time;
    bool rising;
};

// the columns that ngspice's wrdata wrote, with time first
class Waveform {
public:
    Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns, std::string source);

    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    double end() const { return time().back(); }
    const std::string& source() const { return source_; }

    double at(const std::string& name, double when) const;
    // times at which the signal passes level in either direction, in order
    std::vector<Crossing> crossings(const std::string& name, double level, double from = -1, double to = 1e99) const;
    std::optional<double> firstCrossing(const std::string& name, double level, bool rising, double from,
                                        double to = 1e99) const;
    std::optional<double> lastCrossing(const std::string& name, double level, double from, double to = 1e99) const;
    double maximum(const std::string& name, double from, double to) const;
    double minimum(const std::string& name, double from, double to) const;
    // trapezoidal integral over [from, to]
    double integral(const std::string& name, double from, double to) const;

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
    std::string source_;
};

// wrdata's text with its header of vector names; a garbled or short line fails
Waveform parseWaveform(const std::string& text, const std::string& source);
Waveform readWaveform(const std::string& path);

}  // namespace fostr::characterise
