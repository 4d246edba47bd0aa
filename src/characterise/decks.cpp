#include "characterise/decks.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace fostr::characterise {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

bool isSupply(const std::string& port) { return port == "VPWR" || port == "VPB"; }
bool isGround(const std::string& port) { return port == "VGND" || port == "VNB"; }

// models, netlist, options, supplies and the cell itself
std::string deckHead(const std::string& title, const CellSpec& cell, const Corner& corner,
                     const DeckSetting& setting, const std::string& options) {
    std::ostringstream deck;
    deck << "* " << title << "\n";
    deck << ".lib \"" << setting.modelLibrary << "\" " << corner.process << "\n";
    deck << ".include \"" << setting.netlist << "\"\n";
    deck << ".option scale=1e-6\n";
    deck << ".option " << options << "\n";
    deck << ".temp " << number(corner.temperature) << "\n";
    deck << ".param vdd=" << number(corner.vdd) << "\n\n";

    std::string instance = "xdut";
    for (const std::string& port : setting.ports) {
        instance += " " + lower(port);
        bool input = std::find(cell.inputs.begin(), cell.inputs.end(), port) != cell.inputs.end();
        bool output = std::any_of(cell.outputs.begin(), cell.outputs.end(),
                                  [&](const OutputSpec& pin) { return pin.name == port; });
        if (isSupply(port))
            deck << "v" << lower(port) << " " << lower(port) << " 0 {vdd}\n";
        else if (isGround(port))
            deck << "v" << lower(port) << " " << lower(port) << " 0 0\n";
        else if (!input && !output)
            throw std::invalid_argument(cell.name + ": port " + port + " is neither a pin nor a supply");
    }
    for (const std::string& input : cell.inputs)
        if (std::find(setting.ports.begin(), setting.ports.end(), input) == setting.ports.end())
            throw std::invalid_argument(cell.name + ": input " + input + " is not a port of the netlist");
    for (const OutputSpec& output : cell.outputs)
        if (std::find(setting.ports.begin(), setting.ports.end(), output.name) == setting.ports.end())
            throw std::invalid_argument(cell.name + ": output " + output.name + " is not a port of the netlist");
    deck << instance << " " << cell.name << "\n";
    return deck.str();
}

// the options signoff re-simulates with, so that its comparison measures the tables
std::string transientOptions(const Corner& corner) {
    return "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=" + number(corner.vdd * 1e-9);
}

}  // namespace

std::vector<std::string> subcircuitPorts(const std::string& netlistText, const std::string& cell) {
    std::istringstream lines(netlistText);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (lower(keyword) != ".subckt" || name != cell) continue;
        std::vector<std::string> ports;
        for (std::string port; words >> port;) {
            if (port.find('=') != std::string::npos || lower(port) == "params:") break;
            ports.push_back(port);
        }
        if (ports.empty()) throw std::runtime_error("subcircuit " + cell + " has no ports");
        return ports;
    }
    throw std::runtime_error("no subcircuit " + cell + " in the netlist");
}

std::vector<InputState> allInputStates(const std::vector<std::string>& inputs) {
    std::vector<InputState> states;
    for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
        InputState state;
        for (std::size_t i = 0; i < inputs.size(); ++i) state[inputs[i]] = (code >> i) & 1;
        states.push_back(state);
    }
    return states;
}

std::string whenCondition(const InputState& state) {
    std::string when;
    for (const auto& [pin, level] : state) when += (when.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return when;
}

std::string pointKey(std::size_t state, std::size_t slew, std::size_t load) {
    return std::to_string(state) + "." + std::to_string(slew) + "." + std::to_string(load);
}

PointWindow pointWindow(double slewNs, double loadPf) {
    PointWindow window;
    window.ramp = slewNs * 1e-9 / 0.6;
    window.start = window.ramp + 20e-12;
    // room for the weakest output to settle into the largest load, checked after the run
    double settle = 2e-9 + loadPf * 1e-12 * 5e5;
    window.stop = window.start + window.ramp + settle;
    window.maxStep = std::min(window.ramp / 20, window.stop / 100);
    return window;
}

const std::vector<std::string>& arcFigures() {
    static const std::vector<std::string> names = {"delay",       "transition",   "charge",    "current_start",
                                                   "current_end", "input_charge", "output_end"};
    return names;
}

std::string arcDeck(const CellSpec& cell, const Corner& corner, const DeckSetting& setting, const ArcJob& job) {
    std::string title = cell.name + " " + job.input + (job.inputRises ? " rising" : " falling") + " at " + corner.name;
    std::ostringstream deck;
    deck << deckHead(title, cell, corner, setting, transientOptions(corner));

    // the switching input ramps between rails; side inputs sit at levels set for each state
    deck << ".param load=1e-15 start=1e-9 ramp=1e-9\n";
    for (const std::string& input : cell.inputs) {
        std::string node = lower(input);
        if (input == job.input) {
            std::string from = job.inputRises ? "0" : "{vdd}";
            std::string to = job.inputRises ? "{vdd}" : "0";
            deck << "v" << node << " " << node << " 0 pwl(0 " << from << " {start} " << from << " {start+ramp} " << to
                 << ")\n";
        } else {
            deck << ".param level_" << node << "=0\n";
            deck << "v" << node << " " << node << " 0 {level_" << node << "*vdd}\n";
        }
    }
    std::string output = lower(job.output);
    deck << "cload " << output << " 0 {load}\n\n";

    double half = corner.vdd / 2;
    double low = corner.vdd * 0.2;
    double high = corner.vdd * 0.8;
    std::string inputEdge = job.inputRises ? "rise=1" : "fall=1";
    std::string outputEdge = job.outputRises ? "rise=1" : "fall=1";
    std::string firstLevel = number(job.outputRises ? low : high);
    std::string secondLevel = number(job.outputRises ? high : low);
    std::string source = "v" + lower(job.input);

    deck << ".control\n";
    for (std::size_t s = 0; s < job.sideStates.size(); ++s) {
        for (const auto& [pin, level] : job.sideStates[s])
            deck << "alterparam level_" << lower(pin) << "=" << level << "\n";
        for (std::size_t i = 0; i < cell.slews.size(); ++i) {
            for (std::size_t j = 0; j < cell.loads.size(); ++j) {
                PointWindow window = pointWindow(cell.slews[i], cell.loads[j]);
                std::string stop = number(window.stop);
                // ngspice refuses a find at the very last time point
                std::string last = number(window.stop * (1 - 1e-6));
                deck << "alterparam ramp=" << number(window.ramp) << "\n";
                deck << "alterparam start=" << number(window.start) << "\n";
                deck << "alterparam load=" << number(cell.loads[j] * 1e-12) << "\n";
                deck << "reset\n";
                deck << "tran " << number(window.maxStep) << " " << stop << " 0 " << number(window.maxStep) << "\n";
                deck << "let supply = i(vvpwr) + i(vvpb)\n";
                deck << "meas tran t_in when v(" << lower(job.input) << ")=" << number(half) << " " << inputEdge << "\n";
                deck << "meas tran t_out when v(" << output << ")=" << number(half) << " " << outputEdge << "\n";
                deck << "meas tran t_first when v(" << output << ")=" << firstLevel << " " << outputEdge << "\n";
                deck << "meas tran t_second when v(" << output << ")=" << secondLevel << " " << outputEdge << "\n";
                deck << "meas tran charge integ supply from=0 to=" << stop << "\n";
                deck << "meas tran current_start find supply at=0\n";
                deck << "meas tran current_end find supply at=" << last << "\n";
                deck << "meas tran input_charge integ i(" << source << ") from=0 to=" << stop << "\n";
                deck << "meas tran output_end find v(" << output << ") at=" << last << "\n";
                deck << "let delay = t_out - t_in\n";
                deck << "let transition = t_second - t_first\n";
                deck << "echo \"fostr " << pointKey(s, i, j);
                for (const std::string& name : arcFigures()) deck << " " << name << " $&" << name;
                deck << "\"\n";
                deck << "destroy all\n";
            }
        }
    }
    deck << "quit\n.endc\n.end\n";
    return deck.str();
}

std::string leakageDeck(const CellSpec& cell, const Corner& corner, const DeckSetting& setting,
                        const std::vector<InputState>& states) {
    // gmin at 1e-15 so that the solver's own conductances do not outweigh the devices' leakage
    std::ostringstream deck;
    deck << deckHead(cell.name + " leakage at " + corner.name, cell, corner, setting, "klu gmin=1e-15");
    for (const std::string& input : cell.inputs) {
        std::string node = lower(input);
        deck << ".param level_" << node << "=0\n";
        deck << "v" << node << " " << node << " 0 {level_" << node << "*vdd}\n";
    }

    // power delivered by every source, the inputs' drivers too
    std::string power = "-(" + number(corner.vdd) + "*(i(vvpwr)+i(vvpb))";
    for (const std::string& input : cell.inputs) power += "+v(" + lower(input) + ")*i(v" + lower(input) + ")";
    power += ")";

    deck << "\n.control\n";
    for (std::size_t s = 0; s < states.size(); ++s) {
        for (const auto& [pin, level] : states[s]) deck << "alterparam level_" << lower(pin) << "=" << level << "\n";
        deck << "reset\n";
        deck << "op\n";
        deck << "let leakage = " << power << "\n";
        deck << "echo \"fostr " << s << " leakage $&leakage\"\n";
        deck << "destroy all\n";
    }
    deck << "quit\n.endc\n.end\n";
    return deck.str();
}

}  // namespace fostr::characterise
