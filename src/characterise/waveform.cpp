#include "characterise/waveform.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include "characterise/measurements.h"

namespace fostr::characterise {

namespace {

double interpolate(double t0, double v0, double t1, double v1, double when) {
    if (t1 == t0) return v1;
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0);
}

}  // namespace

Waveform::Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns, std::string source)
    : names_(std::move(names)), columns_(std::move(columns)), source_(std::move(source)) {
    if (names_.size() != columns_.size() || names_.size() < 2)
        throw WaveformError(source_ + ": needs time and at least one signal");
    if (columns_.front().size() < 2) throw WaveformError(source_ + ": fewer than two time points");
    for (const auto& column : columns_)
        if (column.size() != columns_.front().size()) throw WaveformError(source_ + ": columns differ in length");
    for (std::size_t i = 1; i < time().size(); ++i)
        if (time()[i] < time()[i - 1]) throw WaveformError(source_ + ": time runs backwards at row " + std::to_string(i + 1));
}

const std::vector<double>& Waveform::column(const std::string& name) const {
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (names_[i] == name) return columns_[i];
    throw WaveformError(source_ + ": no signal " + name);
}

double Waveform::at(const std::string& name, double when) const {
    const std::vector<double>& values = column(name);
    const std::vector<double>& times = time();
    if (when <= times.front()) return values.front();
    if (when >= times.back()) return values.back();
    std::size_t after = std::upper_bound(times.begin(), times.end(), when) - times.begin();
    return interpolate(times[after - 1], values[after - 1], times[after], values[after], when);
}

std::vector<Crossing> Waveform::crossings(const std::string& name, double level, double from, double to) const {
    const std::vector<double>& values = column(name);
    const std::vector<double>& times = time();
    std::vector<Crossing> found;
    for (std::size_t i = 1; i < times.size(); ++i) {
        double before = values[i - 1] - level;
        double after = values[i] - level;
        if ((before < 0 && after >= 0) || (before > 0 && after <= 0)) {
            double when = interpolate(values[i - 1], times[i - 1], values[i], times[i], level);
            if (when >= from && when <= to) found.push_back({when, after > before});
        }
    }
    return found;
}

std::optional<double> Waveform::firstCrossing(const std::string& name, double level, bool rising, double from,
                                              double to) const {
    for (const Crossing& crossing : crossings(name, level, from, to))
        if (crossing.rising == rising) return crossing.time;
    return std::nullopt;
}

std::optional<double> Waveform::lastCrossing(const std::string& name, double level, double from, double to) const {
    std::vector<Crossing> found = crossings(name, level, from, to);
    if (found.empty()) return std::nullopt;
    return found.back().time;
}

double Waveform::maximum(const std::string& name, double from, double to) const {
    double highest = std::max(at(name, from), at(name, to));
    const std::vector<double>& values = column(name);
    for (std::size_t i = 0; i < time().size(); ++i)
        if (time()[i] > from && time()[i] < to) highest = std::max(highest, values[i]);
    return highest;
}

double Waveform::minimum(const std::string& name, double from, double to) const {
    double lowest = std::min(at(name, from), at(name, to));
    const std::vector<double>& values = column(name);
    for (std::size_t i = 0; i < time().size(); ++i)
        if (time()[i] > from && time()[i] < to) lowest = std::min(lowest, values[i]);
    return lowest;
}

double Waveform::integral(const std::string& name, double from, double to) const {
    if (to < from) throw WaveformError(source_ + ": integral of " + name + " over a reversed span");
    const std::vector<double>& times = time();
    double sum = 0;
    double lastTime = from;
    double lastValue = at(name, from);
    for (std::size_t i = 0; i < times.size(); ++i) {
        if (times[i] <= from) continue;
        if (times[i] >= to) break;
        double value = column(name)[i];
        sum += (times[i] - lastTime) * (value + lastValue) / 2;
        lastTime = times[i];
        lastValue = value;
    }
    sum += (to - lastTime) * (at(name, to) + lastValue) / 2;
    return sum;
}

Waveform parseWaveform(const std::string& text, const std::string& source) {
    std::istringstream lines(text);
    std::string line;
    std::vector<std::string> names;
    int number = 0;
    while (names.empty() && std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        for (std::string word; words >> word;) names.push_back(word);
    }
    if (names.empty() || names.front() != "time")
        throw WaveformError(source + ": no header line starting with time");

    std::vector<std::vector<double>> columns(names.size());
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        if (fields.size() != names.size())
            throw WaveformError(source + ":" + std::to_string(number) + ": " + std::to_string(fields.size()) +
                                " fields for " + std::to_string(names.size()) + " columns");
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value = 0;
            if (!parseNumber(fields[i], value))
                throw WaveformError(source + ":" + std::to_string(number) + ": " + fields[i] + " is not a number");
            columns[i].push_back(value);
        }
    }
    return Waveform(names, columns, source);
}

Waveform readWaveform(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw WaveformError(path + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    return parseWaveform(text.str(), path);
}

}  // namespace fostr::characterise
