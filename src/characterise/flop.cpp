#include "characterise/flop.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "characterise/measurements.h"

namespace fostr::characterise {

namespace {

const double kFastSlew = 0.01e-9;
const double kMaxStep = 50e-12;
const double kPushOut = 1.1;

// prelude, s
const double kClearRelease = 0.2e-9;
const double kLoadRise = 0.5e-9;
const double kLoadFall = 2.0e-9;
const double kSetClock = 3.0e-9;
const double kSetData = 3.5e-9;
const double kReady = 4.5e-9;
const double kReadyUnloaded = 1.0e-9;
// a chain's loading pulses, and its data set ahead of each pulse but the first
const double kStagePeriod = 3.0e-9;
const double kStageData = 1.25e-9;
const std::string kInstance = "xdut";

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string picoseconds(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f ps", seconds * 1e12);
    return text;
}

std::string voltage(const std::string& pin) { return "v(" + lower(pin) + ")"; }
std::string current(const std::string& pin) { return "i_" + lower(pin); }

}  // namespace

FlopGrid flopGrid(const std::string& process) {
    // the kit's indexes for sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95
    if (process == "tt") return {geometricGrid(0.01, 1.5, 7), geometricGrid(0.0005, 0.174876, 7), {0.01, 0.5, 1.5}};
    if (process == "ss") return {geometricGrid(0.01, 5.0, 7), geometricGrid(0.0005, 0.375376, 7), {0.01, 2.5, 5.0}};
    if (process == "ff") return {geometricGrid(0.01, 1.5, 7), geometricGrid(0.0005, 0.230723, 7), {0.01, 0.5, 1.5}};
    throw std::invalid_argument("no flop grid for process " + process);
}

std::string watchedSignal(const FlopSpec& flop) {
    if (flop.stages < 2) return voltage(flop.output);
    if (flop.watched.empty()) throw std::invalid_argument(flop.name + ": a chain of flops needs a watched net");
    return "v(" + kInstance + "." + lower(flop.watched) + ")";
}

// session

Waveform SessionSimulator::simulate(const Stimulus& stimulus) {
    std::vector<std::string> commands;
    std::string signals = voltage(flop_.output);
    if (flop_.stages > 1) signals += " " + watchedSignal(flop_);
    std::string currents;
    for (const auto& [pin, wave] : stimulus.inputs) {
        commands.push_back("alter @v" + lower(pin) + "[pwl] = " + wave.vector());
        signals += " " + voltage(pin);
        currents += " " + current(pin);
    }
    commands.push_back("alter cload = " + number(stimulus.load));
    double maxStep = stimulus.maxStep > 0 ? stimulus.maxStep : stimulus.stop / 50;
    commands.push_back("tran " + number(std::min(maxStep, stimulus.stop / 1000)) + " " + number(stimulus.stop) + " 0 " +
                       number(maxStep));
    commands.push_back("let supply = i(vvpwr) + i(vvpb)");
    for (const auto& entry : stimulus.inputs)
        commands.push_back("let " + current(entry.first) + " = i(v" + lower(entry.first) + ")");
    std::string file = "probe" + std::to_string(++runs_ % 2) + ".txt";
    commands.push_back("wrdata " + file + " " + signals + " supply" + currents);
    commands.push_back("destroy all");
    try {
        session_.run(commands);
    } catch (const SessionError& error) {
        const std::string missing = "no such vector " + kInstance + "." + lower(flop_.watched);
        if (flop_.stages < 2 || std::string(error.what()).find(missing) == std::string::npos) throw;
        throw SessionError(std::string(error.what()) + "; " + flop_.name + " has no net " + flop_.watched +
                           " to watch for its first flop");
    }

    Waveform wave = readWaveform((std::filesystem::path(session_.folder()) / file).string());
    if (wave.end() < stimulus.stop * (1 - 1e-6))
        throw WaveformError(wave.source() + ": the transient stopped at " + number(wave.end()) + " s, short of " +
                            number(stimulus.stop) + " s");
    return wave;
}

std::string flopDeck(const FlopSpec& flop, const Corner& corner, const DeckSetting& setting, bool leakage) {
    std::ostringstream deck;
    deck << "* " << flop.name << (leakage ? " leakage" : " transients") << " at " << corner.name << "\n";
    deck << ".lib \"" << setting.modelLibrary << "\" " << corner.process << "\n";
    deck << ".include \"" << setting.netlist << "\"\n";
    deck << ".option scale=1e-6\n";
    // gmin at 1e-15 and tight tolerances so that the solver's own conductances and error do not outweigh leakage
    if (leakage)
        deck << ".option noinit klu method=gear gmin=1e-15 abstol=1e-16 reltol=1e-6\n";
    else
        deck << ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=" << number(corner.vdd * 1e-9)
             << "\n";
    deck << ".temp " << number(corner.temperature) << "\n\n";

    std::vector<std::string> inputs = {flop.clock, flop.data};
    if (!flop.clear.empty()) inputs.push_back(flop.clear);
    std::string instance = kInstance;
    for (const std::string& port : setting.ports) {
        instance += " " + lower(port);
        if (port == "VPWR" || port == "VPB")
            deck << "v" << lower(port) << " " << lower(port) << " 0 " << number(corner.vdd) << "\n";
        else if (port == "VGND" || port == "VNB")
            deck << "v" << lower(port) << " " << lower(port) << " 0 0\n";
        else if (std::find(inputs.begin(), inputs.end(), port) != inputs.end())
            deck << "v" << lower(port) << " " << lower(port) << " 0 pwl(0 0 1 0)\n";
        else if (port != flop.output)
            throw std::invalid_argument(flop.name + ": port " + port + " is neither a pin nor a supply");
    }
    for (const std::string& pin : inputs)
        if (std::find(setting.ports.begin(), setting.ports.end(), pin) == setting.ports.end())
            throw std::invalid_argument(flop.name + ": input " + pin + " is not a port of the netlist");
    if (std::find(setting.ports.begin(), setting.ports.end(), flop.output) == setting.ports.end())
        throw std::invalid_argument(flop.name + ": output " + flop.output + " is not a port of the netlist");
    deck << instance << " " << flop.name << "\n";
    deck << "cload " << lower(flop.output) << " 0 1e-15\n";
    deck << ".end\n";
    return deck.str();
}

// bench

FlopBench::FlopBench(const FlopSpec& flop, const FlopGrid& grid, double vdd, FlopSimulator& simulator, std::string job,
                     SearchSetting search)
    : flop_(flop), grid_(grid), vdd_(vdd), simulator_(simulator), job_(std::move(job)), search_(search) {
    if (flop_.stages < 1) throw std::invalid_argument(flop_.name + ": a flop needs at least one stage");
    watched_ = watchedSignal(flop_);
}

std::string FlopBench::where(const std::string& point) const { return job_ + ", " + point; }

double FlopBench::settleTime(double loadPf) const { return 1e-9 + 6 * loadPf * 1e-12 * flop_.driveOhms; }

std::vector<int> FlopBench::levels(int first, bool alternate) const {
    std::vector<int> stages;
    for (int i = 0; i < flop_.stages; ++i) stages.push_back(alternate ? (first + i) % 2 : first);
    return stages;
}

std::string FlopBench::nameOf(const std::string& signal) const {
    return signal == voltage(flop_.output) ? "the output" : "net " + flop_.watched;
}

// The output is loaded by a fast clock pulse, or held low by clear. Inputs that need not move start at their
// levels, because a latch's stack nodes keep the charge of an earlier edge for microseconds and shift a race
// such as removal by tens of ps. When the output is loaded, the clock and data then move to the levels asked
// for, clock first, so that a rising clock stores the output's own level again.
Stimulus FlopBench::prelude(const std::vector<int>& stages, int clockLevel, int dataLevel, bool clearHeld,
                            double loadPf, double& ready) const {
    if (int(stages.size()) != flop_.stages)
        throw std::invalid_argument(flop_.name + ": " + std::to_string(stages.size()) + " levels for " +
                                    std::to_string(flop_.stages) + " flops");
    bool stored = std::any_of(stages.begin(), stages.end(), [](int level) { return level != 0; });
    if (clearHeld && stored) throw std::invalid_argument(flop_.name + ": clear holds the output low");
    if (flop_.clear.empty() && clearHeld) throw std::invalid_argument(flop_.name + " has no clear");
    bool loads = stored || flop_.clear.empty() || (chained() && !clearHeld);
    const int output = stages.back();
    const double shift = kStagePeriod * (flop_.stages - 1);

    Stimulus stimulus;
    Wave clock(loads ? 0 : clockLevel * vdd_, vdd_);
    Wave data((loads ? output : dataLevel) * vdd_, vdd_);
    if (loads && !chained()) {
        clock.pulse(kLoadRise, kLoadFall - kLoadRise, kFastSlew);
        if (clockLevel) clock.to(kSetClock, kFastSlew, vdd_);
        if (dataLevel != output) data.to(kSetData, kFastSlew, dataLevel ? vdd_ : 0);
    }
    // the last flop's level goes in first; a clock left high ends on the last pulse's rise, because rising
    // again would move every flop on by one
    if (loads && chained()) {
        for (int pulse = 0; pulse < flop_.stages; ++pulse) {
            double rise = kLoadRise + pulse * kStagePeriod;
            if (pulse > 0) data.to(rise - kStageData, kFastSlew, stages[flop_.stages - 1 - pulse] * vdd_);
            if (pulse + 1 == flop_.stages && clockLevel)
                clock.to(rise, kFastSlew, vdd_);
            else
                clock.pulse(rise, kLoadFall - kLoadRise, kFastSlew);
        }
        data.to(kSetData + shift, kFastSlew, dataLevel * vdd_);
    }
    if (!flop_.clear.empty()) {
        Wave clear(0, vdd_);
        if (!clearHeld) clear.to(kClearRelease, kFastSlew, vdd_);
        stimulus.inputs.emplace(flop_.clear, clear);
    }
    stimulus.inputs.emplace(flop_.clock, clock);
    stimulus.inputs.emplace(flop_.data, data);
    stimulus.load = loadPf * 1e-12;
    stimulus.maxStep = kMaxStep;
    ready = loads ? std::max(kReady, kLoadRise + settleTime(loadPf)) + shift : kReadyUnloaded;
    return stimulus;
}

Waveform FlopBench::run(Stimulus stimulus, const std::string& point) {
    try {
        return simulator_.simulate(stimulus);
    } catch (const std::exception& error) {
        throw MeasurementError(where(point) + ": " + error.what());
    }
}

void FlopBench::checkReady(const Waveform& wave, double ready, const std::vector<int>& stages,
                           const std::string& point) const {
    std::vector<std::pair<std::string, int>> watched = {{voltage(flop_.output), stages.back()}};
    if (chained()) watched.push_back({watched_, stages.front()});
    for (const auto& [signal, expected] : watched) {
        double level = wave.at(signal, ready);
        if (std::abs(level - (expected ? vdd_ : 0)) > 0.1 * vdd_)
            throw MeasurementError(where(point) + ": the prelude left " + nameOf(signal) + " at " + number(level) +
                                   " V, not " + (expected ? "high" : "low"));
    }
}

void FlopBench::checkQuiet(const Waveform& wave, double from, const std::string& point) const {
    std::vector<std::string> watched = {voltage(flop_.output)};
    if (chained()) watched.push_back(watched_);
    for (const std::string& signal : watched)
        if (wave.lastCrossing(signal, vdd_ / 2, from))
            throw MeasurementError(where(point) + ": " + nameOf(signal) + " moves");
}

EdgePoint FlopBench::outputEdge(const Waveform& wave, double edge, double from, double to, bool rises,
                                double loadPf, const std::string& point) const {
    const std::string output = voltage(flop_.output);
    double rail = rises ? vdd_ : 0;
    double end = wave.at(output, to);
    if (std::abs(end - rail) > 0.02 * vdd_)
        throw MeasurementError(where(point) + ": the output ends at " + number(end) +
                               " V, not within 2% of VDD of its rail");

    auto last = [&](double level) {
        std::optional<double> when = wave.lastCrossing(output, level, from, to);
        if (!when) throw MeasurementError(where(point) + ": the output never passes " + number(level) + " V");
        return *when;
    };
    EdgePoint result;
    result.delay = (last(vdd_ / 2) - edge) * 1e9;
    result.transition = std::abs(last(0.8 * vdd_) - last(0.2 * vdd_)) * 1e9;
    if (!(result.transition > 0)) throw MeasurementError(where(point) + ": transition is not positive");
    result.energy = energy(wave, from, edge, to) - (rises ? loadPf * 1e-12 * vdd_ * vdd_ * 1e12 : 0);
    return result;
}

// pJ drawn from the supplies over [from, to], less the static current at each end
double FlopBench::energy(const Waveform& wave, double from, double edge, double to) const {
    double leakage = wave.at("supply", from) * (edge - from) + wave.at("supply", to) * (to - edge);
    return -vdd_ * (wave.integral("supply", from, to) - leakage) * 1e12;
}

double FlopBench::charge(const Waveform& wave, const std::string& pin, double from, double to) const {
    return wave.integral(current(pin), from, to);
}

// tables

std::pair<EdgePoint, EdgePoint> FlopBench::clockToOutput(double slewNs, double loadPf) {
    std::string point = "clock slew " + number(slewNs) + " ns, load " + number(loadPf) + " pF";
    double slew = slewNs * 1e-9;
    double ramp = rampOf(slew);
    double settle = settleTime(loadPf);

    // a chain starts with a 1 in the flop before the last and 0 behind it, so that the output rises on the first
    // edge and falls on the second
    std::vector<int> stages = levels(0);
    if (chained()) stages[flop_.stages - 2] = 1;
    double ready = 0;
    Stimulus stimulus = prelude(stages, 0, chained() ? 0 : 1, false, loadPf, ready);
    double rise = ready + ramp / 2;
    double fall = rise + ramp + settle;
    double dataFall = fall + ramp / 2 + 0.2e-9;
    double second = fall + ramp + 1.5e-9;
    stimulus.inputs.at(flop_.clock).to(rise, slew, vdd_).to(fall, slew, 0).to(second, slew, vdd_);
    if (!chained()) stimulus.inputs.at(flop_.data).to(dataFall, kFastSlew, 0);
    stimulus.stop = second + ramp / 2 + settle;

    Waveform wave = run(stimulus, point);
    checkReady(wave, ready, stages, point);
    EdgePoint up = outputEdge(wave, rise, rise - ramp / 2, fall - ramp / 2, true, loadPf, point + ", rising");
    EdgePoint down =
        outputEdge(wave, second, second - ramp / 2, stimulus.stop, false, loadPf, point + ", falling");
    return {up, down};
}

EdgePoint FlopBench::clearToOutput(double slewNs, double loadPf, int clockLevel, int dataLevel) {
    std::string point = "clear slew " + number(slewNs) + " ns, load " + number(loadPf) + " pF, clock " +
                        std::to_string(clockLevel) + ", data " + std::to_string(dataLevel);
    double slew = slewNs * 1e-9;
    double ramp = rampOf(slew);

    double ready = 0;
    Stimulus stimulus = prelude(levels(1), clockLevel, dataLevel, false, loadPf, ready);
    double edge = ready + ramp / 2;
    stimulus.inputs.at(flop_.clear).to(edge, slew, 0);
    stimulus.stop = edge + ramp / 2 + settleTime(loadPf);

    Waveform wave = run(stimulus, point);
    checkReady(wave, ready, levels(1), point);
    return outputEdge(wave, edge, edge - ramp / 2, stimulus.stop, false, loadPf, point);
}

// searches

// one reference for each kind and related slew: far from the boundary the constrained pin's slew does not matter
FlopBench::Reference FlopBench::reference(const std::string& key, const std::function<Probe(double)>& make, double far,
                                          const std::string& point) {
    auto known = references_.find(key);
    if (known != references_.end()) return known->second;
    Probe probe = make(far);
    double loadPf = probe.stimulus.load * 1e12;
    probe.stimulus.stop = std::max(probe.edge, probe.last) + settleTime(loadPf);
    Waveform wave = run(probe.stimulus, point + ", reference");
    if (chained()) checkReady(wave, probe.ready, probe.stages, point + ", reference");
    Reference result{response(wave, watched_, probe, probe.expected, point), std::nullopt};
    if (probe.outputExpected)
        result.output = response(wave, voltage(flop_.output), probe, *probe.outputExpected, point);
    references_[key] = result;
    return result;
}

FlopBench::Response FlopBench::response(const Waveform& wave, const std::string& signal, const Probe& probe,
                                        int expected, const std::string& point) const {
    double rail = expected ? vdd_ : 0;
    if (std::abs(wave.at(signal, probe.stimulus.stop) - rail) > 0.02 * vdd_)
        throw MeasurementError(where(point) + ": at the reference offset " + nameOf(signal) + " does not end at " +
                               (expected ? "1" : "0"));
    std::optional<double> half = wave.lastCrossing(signal, vdd_ / 2, probe.ready);
    std::optional<double> low = wave.lastCrossing(signal, 0.2 * vdd_, probe.ready);
    std::optional<double> high = wave.lastCrossing(signal, 0.8 * vdd_, probe.ready);
    if (!half || !low || !high)
        throw MeasurementError(where(point) + ": at the reference offset " + nameOf(signal) + " never switches");
    Response result{*half - probe.edge, std::abs(*high - *low)};
    if (!(result.delay > 0)) throw MeasurementError(where(point) + ": the reference delay is not positive");
    return result;
}

// The transient runs on past the pushed-out limit by the reference's delay and transition again. An output still
// moving near the end is given one run five times as long, because a probe close to the boundary can leave the
// flop hovering; if it is still moving then, the flop is left metastable and the run fails. A chain's output,
// where it is judged too, must pass by the same rule against its own reference.
bool FlopBench::passes(const Probe& given, const Reference& reference, const std::string& point) {
    struct Judged {
        std::string signal;
        int expected;
        bool switches;
        Response reference;
    };
    std::vector<Judged> judged = {{watched_, given.expected, given.switches, reference.watched}};
    if (given.outputExpected) {
        if (!reference.output) throw std::logic_error(where(point) + ": no reference for the output");
        judged.push_back({voltage(flop_.output), *given.outputExpected, true, *reference.output});
    }
    double slowest = 0;
    for (const Judged& net : judged) slowest = std::max(slowest, net.reference.delay + net.reference.transition);
    double window = given.late ? 10 * slowest + 1e-9 : 2 * slowest + 0.2e-9;

    for (int attempt = 0;; ++attempt) {
        Probe probe = given;
        probe.stimulus.stop = std::max(probe.edge, probe.last) + window * (attempt ? 5 : 1);
        Waveform wave = run(probe.stimulus, point);
        if (chained()) checkReady(wave, probe.ready, probe.stages, point);

        double span = probe.stimulus.stop - probe.edge;
        std::vector<std::optional<double>> lasts;
        bool settled = true;
        for (const Judged& net : judged) {
            double end = wave.at(net.signal, probe.stimulus.stop);
            std::optional<double> last = wave.lastCrossing(net.signal, vdd_ / 2, probe.ready);
            bool moving = last && *last > probe.stimulus.stop - 0.1 * span;
            if (std::min(end, vdd_ - end) > 0.1 * vdd_ || moving) {
                if (attempt == 0) {
                    settled = false;
                    break;
                }
                throw MeasurementError(where(point) + ": " + nameOf(net.signal) +
                                       " has not settled at the end of the transient (" + number(end) + " V at " +
                                       picoseconds(probe.stimulus.stop - probe.edge) + " after the edge)");
            }
            lasts.push_back(last);
        }
        if (!settled) continue;

        for (std::size_t i = 0; i < judged.size(); ++i) {
            const Judged& net = judged[i];
            const std::optional<double>& last = lasts[i];
            int level = wave.at(net.signal, probe.stimulus.stop) > vdd_ / 2;
            if (level != net.expected) return false;
            if (!net.switches) {
                if (last) return false;
                continue;
            }
            if (!last) return false;
            if (*last - probe.edge > kPushOut * net.reference.delay) return false;
        }
        return true;
    }
}

double FlopBench::search(const std::string& point, Bracket cold, std::optional<double> neighbour,
                         const std::function<Probe(double)>& make, const Reference& reference) {
    Bracket start = cold;
    if (neighbour) start = {*neighbour - 0.05, *neighbour + 0.05};
    auto test = [&](double offsetNs) {
        return passes(make(offsetNs * 1e-9), reference, point + ", offset " + picoseconds(offsetNs * 1e-9));
    };
    SearchResult result = searchBoundary(test, start, search_, where(point));
    probes_.push_back(result.probes);
    return result.value;
}

double FlopBench::setup(bool dataRises, double clockSlewNs, double dataSlewNs, std::optional<double> neighbour) {
    std::string point = std::string("setup, data ") + (dataRises ? "rising" : "falling") + ", clock slew " +
                        number(clockSlewNs) + " ns, data slew " + number(dataSlewNs) + " ns";
    double clockSlew = clockSlewNs * 1e-9, dataSlew = dataSlewNs * 1e-9;
    double clockRamp = rampOf(clockSlew), dataRamp = rampOf(dataSlew);
    int from = dataRises ? 0 : 1;

    auto make = [=](double offset) {
        Probe probe;
        double ready = 0;
        probe.stages = levels(from);
        probe.stimulus = prelude(probe.stages, 0, from, false, grid_.loads.front(), ready);
        probe.ready = ready;
        probe.edge = ready + 0.05e-9 + std::max(clockRamp / 2, offset + dataRamp / 2);
        probe.stimulus.inputs.at(flop_.data).to(probe.edge - offset, dataSlew, from ? 0 : vdd_);
        probe.stimulus.inputs.at(flop_.clock).to(probe.edge, clockSlew, vdd_);
        probe.last = std::max(probe.edge + clockRamp / 2, probe.edge - offset + dataRamp / 2);
        probe.expected = 1 - from;
        return probe;
    };
    Reference far = reference(std::string("setup ") + (dataRises ? "rising " : "falling ") + number(clockSlewNs), make,
                              (clockRamp + dataRamp) / 2 + 2e-9, point);
    return search(point, {-0.5, 1.0}, neighbour, make, far);
}

double FlopBench::hold(bool dataRises, double clockSlewNs, double dataSlewNs, std::optional<double> neighbour) {
    std::string point = std::string("hold, data ") + (dataRises ? "rising" : "falling") + ", clock slew " +
                        number(clockSlewNs) + " ns, data slew " + number(dataSlewNs) + " ns";
    double clockSlew = clockSlewNs * 1e-9, dataSlew = dataSlewNs * 1e-9;
    double clockRamp = rampOf(clockSlew), dataRamp = rampOf(dataSlew);
    int stored = dataRises ? 0 : 1;

    auto make = [=](double offset) {
        Probe probe;
        double ready = 0;
        probe.stages = levels(1 - stored);
        probe.stimulus = prelude(probe.stages, 0, stored, false, grid_.loads.front(), ready);
        probe.ready = ready;
        probe.edge = ready + 0.05e-9 + std::max(clockRamp / 2, dataRamp / 2 - offset);
        probe.stimulus.inputs.at(flop_.clock).to(probe.edge, clockSlew, vdd_);
        probe.stimulus.inputs.at(flop_.data).to(probe.edge + offset, dataSlew, stored ? 0 : vdd_);
        probe.last = std::max(probe.edge + clockRamp / 2, probe.edge + offset + dataRamp / 2);
        probe.expected = stored;
        return probe;
    };
    Reference far = reference(std::string("hold ") + (dataRises ? "rising " : "falling ") + number(clockSlewNs), make,
                              (clockRamp + dataRamp) / 2 + settleTime(grid_.loads.front()) + 1e-9, point);
    return search(point, {-1.0, 0.5}, neighbour, make, far);
}

double FlopBench::recovery(double clockSlewNs, double clearSlewNs, std::optional<double> neighbour) {
    std::string point = "recovery, clock slew " + number(clockSlewNs) + " ns, clear slew " + number(clearSlewNs) + " ns";
    double clockSlew = clockSlewNs * 1e-9, clearSlew = clearSlewNs * 1e-9;
    double clockRamp = rampOf(clockSlew), clearRamp = rampOf(clearSlew);

    auto make = [=](double offset) {
        Probe probe;
        double ready = 0;
        probe.stages = levels(0);
        probe.stimulus = prelude(probe.stages, 0, 1, true, grid_.loads.front(), ready);
        probe.ready = ready;
        probe.edge = ready + 0.05e-9 + std::max(clockRamp / 2, offset + clearRamp / 2);
        probe.stimulus.inputs.at(flop_.clear).to(probe.edge - offset, clearSlew, vdd_);
        probe.stimulus.inputs.at(flop_.clock).to(probe.edge, clockSlew, vdd_);
        probe.last = std::max(probe.edge + clockRamp / 2, probe.edge - offset + clearRamp / 2);
        probe.expected = 1;
        return probe;
    };
    Reference far = reference("recovery " + number(clockSlewNs), make, (clockRamp + clearRamp) / 2 + 2e-9, point);
    return search(point, {-1.0, 1.0}, neighbour, make, far);
}

// the output must not move: the reference of recovery at the same slews sets the window
double FlopBench::removal(double clockSlewNs, double clearSlewNs, std::optional<double> neighbour) {
    std::string point = "removal, clock slew " + number(clockSlewNs) + " ns, clear slew " + number(clearSlewNs) + " ns";
    double clockSlew = clockSlewNs * 1e-9, clearSlew = clearSlewNs * 1e-9;
    double clockRamp = rampOf(clockSlew), clearRamp = rampOf(clearSlew);

    auto make = [=](double offset) {
        Probe probe;
        double ready = 0;
        probe.stages = levels(0);
        probe.stimulus = prelude(probe.stages, 0, 1, true, grid_.loads.front(), ready);
        probe.ready = ready;
        probe.edge = ready + 0.05e-9 + std::max(clockRamp / 2, clearRamp / 2 - offset);
        probe.stimulus.inputs.at(flop_.clock).to(probe.edge, clockSlew, vdd_);
        probe.stimulus.inputs.at(flop_.clear).to(probe.edge + offset, clearSlew, vdd_);
        probe.last = std::max(probe.edge + clockRamp / 2, probe.edge + offset + clearRamp / 2);
        probe.expected = 0;
        probe.switches = false;
        probe.late = true;
        return probe;
    };
    auto released = [=](double offset) {
        Probe probe = make(-offset);
        probe.expected = 1;
        probe.switches = true;
        probe.late = false;
        return probe;
    };
    Reference far = reference("removal " + number(clockSlewNs), released, (clockRamp + clearRamp) / 2 + 2e-9, point);
    return search(point, {-0.5, 1.5}, neighbour, make, far);
}

// A pulse on a pin from the state given. The output answers the pulse's first edge, or with answersEnd its
// last one, which is where a clock low pulse stores. A chain's clock pulses start from flops at alternate levels
// and judge the first flop and the output together, so that the width is that of the slower flop.
double FlopBench::pulseWidth(const std::string& point, const std::string& pin, double slewNs, const PulseStart& state,
                             std::optional<double> neighbour) {
    double slew = slewNs * 1e-9;
    double ramp = rampOf(slew);

    auto make = [=](double width) {
        Probe probe;
        double ready = 0;
        probe.stages = levels(state.output, state.bothSwitch);
        probe.stimulus = prelude(probe.stages, state.clockLevel, state.dataLevel, false, grid_.loads.front(), ready);
        probe.ready = ready;
        double begin = ready + 0.05e-9 + ramp / 2;
        probe.stimulus.inputs.at(pin).pulse(begin, width, slew);
        probe.edge = state.answersEnd ? begin + width : begin;
        probe.last = begin + std::max(width, 0.0) + ramp / 2;
        probe.expected = state.expected;
        probe.late = state.late;
        if (state.bothSwitch) probe.outputExpected = probe.stages[flop_.stages - 2];
        return probe;
    };
    Reference far = reference(point, make, ramp + 2e-9, point);
    return search(point, {0.01, 1.0}, neighbour, make, far);
}

double FlopBench::clockHigh(double slewNs, int startLevel, std::optional<double> neighbour) {
    std::string point = "clock high pulse, slew " + number(slewNs) + " ns, " +
                        (chained() ? "first flop" : "output") + " from " + std::to_string(startLevel);
    return pulseWidth(point, flop_.clock, slewNs,
                      {startLevel, 0, 1 - startLevel, 1 - startLevel, false, false, chained()}, neighbour);
}

double FlopBench::clockLow(double slewNs, int startLevel, std::optional<double> neighbour) {
    std::string point = "clock low pulse, slew " + number(slewNs) + " ns, " +
                        (chained() ? "first flop" : "output") + " from " + std::to_string(startLevel);
    return pulseWidth(point, flop_.clock, slewNs,
                      {startLevel, 1, 1 - startLevel, 1 - startLevel, true, false, chained()}, neighbour);
}

double FlopBench::clearLow(double slewNs, int clockLevel, std::optional<double> neighbour) {
    std::string point = "clear low pulse, slew " + number(slewNs) + " ns, clock " + std::to_string(clockLevel);
    return pulseWidth(point, flop_.clear, slewNs, {1, clockLevel, 1, 0, false, true, false}, neighbour);
}

// input edges

FlopBench::InputEdges FlopBench::clockEdges(double slewNs, int level) {
    std::string point = "clock edges, slew " + number(slewNs) + " ns, data and output " + std::to_string(level);
    double slew = slewNs * 1e-9;
    double ramp = rampOf(slew);

    double ready = 0;
    Stimulus stimulus = prelude(levels(level), 0, level, false, grid_.loads.front(), ready);
    double rise = ready + ramp / 2;
    double fall = rise + ramp + 1.5e-9;
    stimulus.inputs.at(flop_.clock).to(rise, slew, vdd_).to(fall, slew, 0);
    stimulus.stop = fall + ramp / 2 + 1.5e-9;

    Waveform wave = run(stimulus, point);
    checkReady(wave, ready, levels(level), point);
    checkQuiet(wave, ready, point);
    double middle = fall - ramp / 2;
    return {energy(wave, rise - ramp / 2, rise, middle), energy(wave, middle, fall, stimulus.stop),
            -charge(wave, flop_.clock, rise - ramp / 2, middle) / vdd_ * 1e12,
            charge(wave, flop_.clock, middle, stimulus.stop) / vdd_ * 1e12};
}

FlopBench::InputEdges FlopBench::dataEdges(double slewNs, int clockLevel) {
    std::string point = "data edges, slew " + number(slewNs) + " ns, clock " + std::to_string(clockLevel);
    double slew = slewNs * 1e-9;
    double ramp = rampOf(slew);

    double ready = 0;
    Stimulus stimulus = prelude(levels(0), clockLevel, 0, false, grid_.loads.front(), ready);
    double rise = ready + ramp / 2;
    double fall = rise + ramp + 1.5e-9;
    stimulus.inputs.at(flop_.data).to(rise, slew, vdd_).to(fall, slew, 0);
    stimulus.stop = fall + ramp / 2 + 1.5e-9;

    Waveform wave = run(stimulus, point);
    checkReady(wave, ready, levels(0), point);
    checkQuiet(wave, ready, point);
    double middle = fall - ramp / 2;
    return {energy(wave, rise - ramp / 2, rise, middle), energy(wave, middle, fall, stimulus.stop),
            -charge(wave, flop_.data, rise - ramp / 2, middle) / vdd_ * 1e12,
            charge(wave, flop_.data, middle, stimulus.stop) / vdd_ * 1e12};
}

FlopBench::InputEdges FlopBench::clearEdges(double slewNs) {
    std::string point = "clear edges, slew " + number(slewNs) + " ns";
    double slew = slewNs * 1e-9;
    double ramp = rampOf(slew);

    double ready = 0;
    Stimulus stimulus = prelude(levels(0), 0, 0, false, grid_.loads.front(), ready);
    double fall = ready + ramp / 2;
    double rise = fall + ramp + 1.5e-9;
    stimulus.inputs.at(flop_.clear).to(fall, slew, 0).to(rise, slew, vdd_);
    stimulus.stop = rise + ramp / 2 + 1.5e-9;

    Waveform wave = run(stimulus, point);
    checkReady(wave, ready, levels(0), point);
    checkQuiet(wave, ready, point);
    double middle = rise - ramp / 2;
    return {energy(wave, middle, rise, stimulus.stop), energy(wave, fall - ramp / 2, fall, middle),
            -charge(wave, flop_.clear, middle, stimulus.stop) / vdd_ * 1e12,
            charge(wave, flop_.clear, fall - ramp / 2, middle) / vdd_ * 1e12};
}

// A long quiet tail lets the inner nodes of stacks settle on their own leakage, which takes microseconds.
double FlopBench::leakage(const std::map<std::string, int>& inputs, const std::vector<int>& stages) {
    const int output = stages.empty() ? 0 : stages.back();
    std::string point = "leakage, output " + std::to_string(output);
    if (chained()) point += ", first flop " + std::to_string(stages.front());
    for (const auto& [pin, level] : inputs) point += ", " + pin + " " + std::to_string(level);
    auto levelOf = [&](const std::string& pin) {
        auto found = inputs.find(pin);
        if (found == inputs.end()) throw std::invalid_argument(where(point) + ": no level for " + pin);
        return found->second;
    };
    bool cleared = !flop_.clear.empty() && levelOf(flop_.clear) == 0;

    double ready = 0;
    Stimulus stimulus = prelude(stages, levelOf(flop_.clock), levelOf(flop_.data), cleared, grid_.loads.front(), ready);
    stimulus.maxStep = 0;
    stimulus.stop = 1e-3;
    Waveform wave = run(stimulus, point);
    checkReady(wave, ready, stages, point);
    std::vector<std::pair<std::string, int>> held = {{voltage(flop_.output), output}};
    if (chained()) held.push_back({watched_, stages.front()});
    for (const auto& [signal, level] : held)
        if (std::abs(wave.at(signal, stimulus.stop) - (level ? vdd_ : 0)) > 0.1 * vdd_)
            throw MeasurementError(where(point) + ": " + nameOf(signal) + " does not hold its level");

    double power = -vdd_ * wave.at("supply", stimulus.stop);
    for (const auto& [pin, level] : inputs) {
        (void)level;
        power -= wave.at(voltage(pin), stimulus.stop) * wave.at(current(pin), stimulus.stop);
    }
    return power * 1e9;
}

// view

CellView flopView(const FlopSpec& flop, const FlopGrid& grid, const FlopTables& tables, double area) {
    CellView view;
    view.name = flop.name;
    view.area = area;
    view.flop = Flop{flop.clock, flop.data, flop.clear.empty() ? "" : "!" + flop.clear, flop.stages};
    view.leakage = tables.leakage;

    auto capacitanceOf = [&](const std::string& pin) {
        auto found = tables.capacitance.find(pin);
        if (found == tables.capacitance.end()) throw std::invalid_argument(flop.name + ": no capacitance of " + pin);
        return found->second;
    };
    auto powerOf = [&](const std::string& pin) {
        auto found = tables.inputPower.find(pin);
        if (found == tables.inputPower.end()) throw std::invalid_argument(flop.name + ": no internal power of " + pin);
        return found->second;
    };
    auto pinOf = [&](const std::string& name) {
        InputPin pin;
        pin.name = name;
        pin.riseCapacitance = capacitanceOf(name).first;
        pin.fallCapacitance = capacitanceOf(name).second;
        pin.maxTransition = std::max(grid.slews.back(), grid.constraintSlews.back());
        pin.power = powerOf(name);
        return pin;
    };

    InputPin clock = pinOf(flop.clock);
    clock.clock = true;
    clock.pulseWidths = {{flop.output, tables.clockHigh, tables.clockLow}};

    InputPin data = pinOf(flop.data);
    data.constraints = {{flop.clock, "setup_rising", tables.setupRise, tables.setupFall},
                        {flop.clock, "hold_rising", tables.holdRise, tables.holdFall}};

    std::vector<InputPin> inputs = {clock, data};
    if (!flop.clear.empty()) {
        InputPin clear = pinOf(flop.clear);
        clear.constraints = {{flop.clock, "recovery_rising", tables.recovery, {}},
                             {flop.clock, "removal_rising", tables.removal, {}}};
        clear.pulseWidths = {{flop.output, {}, tables.clearLow}};
        inputs.push_back(clear);
    }
    std::sort(inputs.begin(), inputs.end(), [](const InputPin& a, const InputPin& b) { return a.name < b.name; });
    view.inputs = inputs;

    CellSpec delays;
    delays.slews = grid.slews;
    delays.loads = grid.loads;
    OutputPin output;
    output.name = flop.output;
    output.function = flop.stages > 1 ? "IQ" + std::to_string(flop.stages) : "IQ";
    output.maxCapacitance = grid.loads.back();
    output.maxTransition = grid.slews.back();

    TimingArc clocked;
    clocked.relatedPin = flop.clock;
    clocked.sense = "non_unate";
    clocked.type = "rising_edge";
    clocked.cellRise = delayTable(delays, tables.clockRise);
    clocked.cellFall = delayTable(delays, tables.clockFall);
    clocked.riseTransition = transitionTable(delays, tables.clockRise);
    clocked.fallTransition = transitionTable(delays, tables.clockFall);
    output.timing.push_back(clocked);
    output.power.push_back({flop.clock, "", energyTable(delays, tables.clockRise), energyTable(delays, tables.clockFall)});

    if (!flop.clear.empty()) {
        TimingArc cleared;
        cleared.relatedPin = flop.clear;
        cleared.sense = "positive_unate";
        cleared.type = "clear";
        cleared.cellFall = delayTable(delays, tables.clear);
        cleared.fallTransition = transitionTable(delays, tables.clear);
        output.timing.push_back(cleared);
        output.power.push_back({flop.clear, "", {}, energyTable(delays, tables.clear)});
    }
    for (const TimingArc& arc : output.timing)
        for (const Table* table : {&arc.riseTransition, &arc.fallTransition})
            for (const auto& row : table->values)
                for (double value : row) output.maxTransition = std::max(output.maxTransition, value);
    view.outputs = {output};
    return view;
}

// tasks

// Liberty's when can name pins only, so a chain's state is the mean over the levels of its inner flops
std::vector<LeakageState> leakageStates(
    const FlopSpec& flop,
    const std::function<double(const std::map<std::string, int>&, const std::vector<int>&)>& measure) {
    std::vector<std::string> pins = {flop.clock, flop.data};
    if (!flop.clear.empty()) pins.push_back(flop.clear);
    const unsigned inner = flop.stages - 1;
    std::vector<LeakageState> states;
    for (unsigned code = 0; code < (1u << (pins.size() + 1)); ++code) {
        std::map<std::string, int> levels;
        for (std::size_t i = 0; i < pins.size(); ++i) levels[pins[i]] = (code >> i) & 1;
        int output = (code >> pins.size()) & 1;
        bool cleared = !flop.clear.empty() && levels[flop.clear] == 0;
        if (cleared && output == 1) continue;
        std::string when;
        for (const std::string& pin : pins) when += (levels[pin] ? "" : "!") + pin + "&";
        when += (output ? "" : "!") + flop.output;

        double sum = 0;
        unsigned count = 0;
        for (unsigned stored = 0; stored < (1u << inner); ++stored) {
            if (cleared && stored) continue;
            std::vector<int> stages;
            for (unsigned i = 0; i < inner; ++i) stages.push_back((stored >> i) & 1);
            stages.push_back(output);
            sum += measure(levels, stages);
            ++count;
        }
        states.push_back({when, sum / count});
    }
    return states;
}

Table constraintTable(const std::vector<double>& slews,
                      const std::function<double(double, double, std::optional<double>)>& solve) {
    Table table;
    table.index1 = slews;
    table.index2 = slews;
    table.values.assign(slews.size(), std::vector<double>(slews.size()));
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < slews.size(); ++j) {
            std::optional<double> neighbour;
            if (j > 0) neighbour = table.values[i][j - 1];
            else if (i > 0) neighbour = table.values[i - 1][0];
            table.values[i][j] = solve(slews[i], slews[j], neighbour);
        }
    return table;
}

Table pulseTable(const std::vector<double>& slews, const std::function<double(double, int, std::optional<double>)>& solve) {
    Table table;
    table.index1 = slews;
    std::vector<double> widths;
    std::optional<double> previous[2];
    for (double slew : slews) {
        double widest = 0;
        for (int side : {0, 1}) {
            double width = solve(slew, side, previous[side]);
            previous[side] = width;
            widest = side == 0 ? width : std::max(widest, width);
        }
        widths.push_back(widest);
    }
    table.values = {widths};
    return table;
}

std::vector<Task> flopTasks(const FlopSpec& flop, const Corner& corner, const DeckSetting& setting,
                            const std::string& folder, const std::string& ngspice, FlopTables& tables) {
    const FlopGrid grid = flopGrid(corner.process);
    const std::string prefix = corner.name + "/" + flop.name + "/";
    for (const char* task : {"setup", "hold", "clear_constraints", "clock_pulses"}) tables.searchProbes[task];

    // a session and a bench for the task's own folder
    auto on = [=, &flop](const std::string& task, bool leakage, std::function<void(FlopBench&)> body) {
        return Task{prefix + task, [=, &flop]() {
                        Session session((std::filesystem::path(folder) / task).string(),
                                        flopDeck(flop, corner, setting, leakage), ngspice);
                        SessionSimulator simulator(session, flop);
                        FlopBench bench(flop, grid, corner.vdd, simulator, prefix + task);
                        body(bench);
                    }};
    };

    std::vector<Task> tasks;
    tasks.push_back(on("setup", false, [&tables, &flop, grid](FlopBench& bench) {
        for (bool rises : {true, false})
            (rises ? tables.setupRise : tables.setupFall) =
                constraintTable(grid.constraintSlews, [&](double clock, double data, std::optional<double> near) {
                    return bench.setup(rises, clock, data, near);
                });
        tables.searchProbes.at("setup") = bench.searchProbes();
    }));
    tasks.push_back(on("hold", false, [&tables, &flop, grid](FlopBench& bench) {
        for (bool rises : {true, false})
            (rises ? tables.holdRise : tables.holdFall) =
                constraintTable(grid.constraintSlews, [&](double clock, double data, std::optional<double> near) {
                    return bench.hold(rises, clock, data, near);
                });
        tables.searchProbes.at("hold") = bench.searchProbes();
    }));
    tasks.push_back(on("clock_pulses", false, [&tables, &flop, grid](FlopBench& bench) {
        tables.clockHigh = pulseTable(grid.constraintSlews, [&](double slew, int side, std::optional<double> near) {
            return bench.clockHigh(slew, side, near);
        });
        tables.clockLow = pulseTable(grid.constraintSlews, [&](double slew, int side, std::optional<double> near) {
            return bench.clockLow(slew, side, near);
        });
        tables.searchProbes.at("clock_pulses") = bench.searchProbes();
    }));
    if (!flop.clear.empty()) {
        tasks.push_back(on("clear_constraints", false, [&tables, &flop, grid](FlopBench& bench) {
            tables.recovery =
                constraintTable(grid.constraintSlews, [&](double clock, double clear, std::optional<double> near) {
                    return bench.recovery(clock, clear, near);
                });
            tables.removal =
                constraintTable(grid.constraintSlews, [&](double clock, double clear, std::optional<double> near) {
                    return bench.removal(clock, clear, near);
                });
            tables.clearLow = pulseTable(grid.constraintSlews, [&](double slew, int side, std::optional<double> near) {
                return bench.clearLow(slew, side, near);
            });
            tables.searchProbes.at("clear_constraints") = bench.searchProbes();
        }));

        // the data level was seen to change no delay of clear, so only the clock's two levels are run
        tasks.push_back(on("clear", false, [&tables, &flop, grid](FlopBench& bench) {
            std::vector<EdgeGrid> states;
            for (int clockLevel : {0, 1}) {
                EdgeGrid state(grid.slews.size(), std::vector<EdgePoint>(grid.loads.size()));
                for (std::size_t i = 0; i < grid.slews.size(); ++i)
                    for (std::size_t j = 0; j < grid.loads.size(); ++j)
                        state[i][j] = bench.clearToOutput(grid.slews[i], grid.loads[j], clockLevel, 1);
                states.push_back(state);
            }
            tables.clear = slowestSideState(states);
        }));
    }
    tasks.push_back(on("clock", false, [&tables, &flop, grid](FlopBench& bench) {
        tables.clockRise.assign(grid.slews.size(), std::vector<EdgePoint>(grid.loads.size()));
        tables.clockFall = tables.clockRise;
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j)
                std::tie(tables.clockRise[i][j], tables.clockFall[i][j]) =
                    bench.clockToOutput(grid.slews[i], grid.loads[j]);

        // energy of each input's edges with the output unchanged; capacitance from the fastest edges
        auto oneIndex = [&](std::vector<double> values) {
            Table table;
            table.index1 = grid.slews;
            table.values = {values};
            return table;
        };
        std::vector<double> clockRise, clockFall;
        std::map<int, std::vector<double>> dataRise, dataFall;
        std::vector<double> clearRise, clearFall;
        for (double slew : grid.slews) {
            FlopBench::InputEdges low = bench.clockEdges(slew, 0), high = bench.clockEdges(slew, 1);
            clockRise.push_back((low.riseEnergy + high.riseEnergy) / 2);
            clockFall.push_back((low.fallEnergy + high.fallEnergy) / 2);
            if (slew == grid.slews.front())
                tables.capacitance[flop.clock] = {(low.riseCapacitance + high.riseCapacitance) / 2,
                                                  (low.fallCapacitance + high.fallCapacitance) / 2};
            for (int clockLevel : {0, 1}) {
                FlopBench::InputEdges data = bench.dataEdges(slew, clockLevel);
                dataRise[clockLevel].push_back(data.riseEnergy);
                dataFall[clockLevel].push_back(data.fallEnergy);
                if (slew == grid.slews.front() && clockLevel == 0)
                    tables.capacitance[flop.data] = {data.riseCapacitance, data.fallCapacitance};
            }
            if (!flop.clear.empty()) {
                FlopBench::InputEdges clear = bench.clearEdges(slew);
                clearRise.push_back(clear.riseEnergy);
                clearFall.push_back(clear.fallEnergy);
                if (slew == grid.slews.front())
                    tables.capacitance[flop.clear] = {clear.riseCapacitance, clear.fallCapacitance};
            }
        }
        tables.inputPower[flop.clock] = {{"", oneIndex(clockRise), oneIndex(clockFall)}};
        tables.inputPower[flop.data] = {{"!" + flop.clock, oneIndex(dataRise[0]), oneIndex(dataFall[0])},
                                        {flop.clock, oneIndex(dataRise[1]), oneIndex(dataFall[1])}};
        if (!flop.clear.empty()) tables.inputPower[flop.clear] = {{"", oneIndex(clearRise), oneIndex(clearFall)}};
    }));
    tasks.push_back(on("leakage", true, [&tables, &flop](FlopBench& bench) {
        tables.leakage = leakageStates(flop, [&](const std::map<std::string, int>& inputs, const std::vector<int>& stages) {
            return bench.leakage(inputs, stages);
        });
    }));
    return tasks;
}

}  // namespace fostr::characterise
