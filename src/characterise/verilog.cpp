#include "characterise/verilog.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace fostr::characterise {

namespace {

struct Arc {
    std::string output;
    const TimingArc* timing;
};

std::string pathName(const std::string& input, const std::string& output, const std::string& when = "") {
    return input + " to " + output + (when.empty() ? "" : " when " + when);
}

const CellView& findCell(const LibraryView& library, const std::string& cell) {
    for (const CellView& view : library.cells)
        if (view.name == cell) return view;
    throw std::invalid_argument("cell " + cell + " is missing from library " + library.name);
}

bool clockedType(const std::string& type) { return type == "rising_edge" || type == "falling_edge"; }

// a specify path carries no condition, so two arcs of one path would give two paths that cannot be told apart
std::vector<Arc> arcsOfKind(const LibraryView& library, const CellView& cell, bool clocked) {
    std::vector<Arc> arcs;
    for (const OutputPin& pin : cell.outputs)
        for (const TimingArc& timing : pin.timing)
            if (clocked ? clockedType(timing.type) : timing.type == "combinational")
                arcs.push_back({pin.name, &timing});

    for (std::size_t i = 0; i < arcs.size(); ++i)
        for (std::size_t j = i + 1; j < arcs.size(); ++j)
            if (arcs[i].output == arcs[j].output && arcs[i].timing->relatedPin == arcs[j].timing->relatedPin)
                throw std::invalid_argument("cell " + cell.name + " in library " + library.name +
                                            " has more than one " + (clocked ? "clocked" : "combinational") +
                                            " arc from " + pathName(arcs[i].timing->relatedPin, arcs[i].output) +
                                            ", which a single specify path cannot hold");
    return arcs;
}

const TimingArc* matching(const std::vector<Arc>& arcs, const Arc& wanted) {
    for (const Arc& arc : arcs)
        if (arc.output == wanted.output && arc.timing->relatedPin == wanted.timing->relatedPin &&
            arc.timing->when == wanted.timing->when && arc.timing->type == wanted.timing->type)
            return arc.timing;
    return nullptr;
}

double middle(const Table& table, const std::string& where) {
    checkTable(table, where);
    return table.values[table.index1.size() / 2][table.index2.size() / 2];
}

double middleOfOne(const Table& table, const std::string& where) {
    checkOneIndexTable(table, where);
    return table.values[0][table.index1.size() / 2];
}

bool plainName(const std::string& text) {
    if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0]))) return false;
    return std::all_of(text.begin(), text.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

std::vector<PathDelay> pathDelays(const std::string& cell, const LibraryView& fast, const LibraryView& typical,
                                  const LibraryView& slow, bool clocked) {
    const LibraryView* libraries[3] = {&fast, &typical, &slow};
    std::vector<Arc> arcs[3];
    for (int corner = 0; corner < 3; ++corner)
        arcs[corner] = arcsOfKind(*libraries[corner], findCell(*libraries[corner], cell), clocked);

    std::vector<PathDelay> delays;
    for (const Arc& arc : arcs[1]) {
        PathDelay path;
        path.input = arc.timing->relatedPin;
        path.output = arc.output;
        if (clocked) {
            const CellView& view = findCell(typical, cell);
            if (!view.flop || !plainName(view.flop->nextState))
                throw std::invalid_argument("cell " + cell + ": the clocked arc " + pathName(path.input, path.output) +
                                            " needs an ff group whose next_state is a pin, to name its data");
            path.edge = arc.timing->type == "rising_edge" ? "posedge" : "negedge";
            path.data = view.flop->nextState;
        }
        for (int corner = 0; corner < 3; ++corner) {
            const LibraryView& library = *libraries[corner];
            const TimingArc* found = matching(arcs[corner], arc);
            if (!found)
                throw std::invalid_argument("cell " + cell + ": arc " +
                                            pathName(path.input, path.output, arc.timing->when) +
                                            " is missing from library " + library.name);
            const std::string where = "library " + library.name + ", cell " + cell + ", pin " + path.output +
                                      ", timing from " + path.input;
            path.rise[corner] = middle(found->cellRise, where + ", cell_rise");
            path.fall[corner] = middle(found->cellFall, where + ", cell_fall");
        }
        delays.push_back(path);
    }

    for (int corner : {0, 2})
        for (const Arc& arc : arcs[corner])
            if (!matching(arcs[1], arc))
                throw std::invalid_argument("cell " + cell + ": library " + libraries[corner]->name + " has arc " +
                                            pathName(arc.timing->relatedPin, arc.output, arc.timing->when) +
                                            ", which library " + typical.name + " lacks");
    return delays;
}

const InputPin* inputNamed(const CellView& cell, const std::string& name) {
    for (const InputPin& pin : cell.inputs)
        if (pin.name == name) return &pin;
    return nullptr;
}

const ConstraintArc* constraintOf(const InputPin& pin, const std::string& relatedPin, const std::string& type) {
    for (const ConstraintArc& arc : pin.constraints)
        if (arc.relatedPin == relatedPin && arc.type == type) return &arc;
    return nullptr;
}

std::string edgeOf(bool rises) { return rises ? "posedge " : "negedge "; }

std::string nanoseconds(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.4f", value);
    std::string result = text;
    if (result == "-0.0000") result.erase(0, 1);
    return result;
}

std::string triple(const double (&values)[3]) {
    return nanoseconds(values[0]) + ":" + nanoseconds(values[1]) + ":" + nanoseconds(values[2]);
}

struct Word {
    std::string text;
    std::size_t position;
};

bool wordCharacter(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }

// keywords and semicolons outside comments, strings and compiler directives
std::vector<Word> words(const std::string& source) {
    std::vector<Word> found;
    std::size_t i = 0;
    const std::size_t size = source.size();
    while (i < size) {
        const char c = source[i];
        const char next = i + 1 < size ? source[i + 1] : '\0';
        if (c == '/' && next == '/') {
            i = source.find('\n', i);
            if (i == std::string::npos) break;
        } else if (c == '/' && next == '*') {
            std::size_t end = source.find("*/", i + 2);
            i = end == std::string::npos ? size : end + 2;
        } else if (c == '"') {
            for (++i; i < size && source[i] != '"'; ++i)
                if (source[i] == '\\') ++i;
            ++i;
        } else if (c == '\\') {
            while (i < size && !std::isspace(static_cast<unsigned char>(source[i]))) ++i;
        } else if (c == '`') {
            for (++i; i < size && wordCharacter(source[i]);) ++i;
        } else if (wordCharacter(c)) {
            std::size_t start = i;
            while (i < size && wordCharacter(source[i])) ++i;
            found.push_back({source.substr(start, i - start), start});
        } else {
            if (c == ';') found.push_back({";", i});
            ++i;
        }
    }
    return found;
}

std::size_t lineStart(const std::string& text, std::size_t position) {
    std::size_t newline = position == 0 ? std::string::npos : text.rfind('\n', position - 1);
    return newline == std::string::npos ? 0 : newline + 1;
}

// the leading blanks of the first body line that is not a compiler directive
std::string bodyIndent(const std::string& source, std::size_t bodyStart, std::size_t bodyEnd) {
    std::size_t at = source.find('\n', bodyStart);
    while (at != std::string::npos && at < bodyEnd) {
        std::size_t start = at + 1;
        std::size_t end = source.find('\n', start);
        if (end == std::string::npos || end > bodyEnd) end = bodyEnd;
        std::size_t first = source.find_first_not_of(" \t", start);
        if (first < end && source[first] != '`') return source.substr(start, first - start);
        at = end < bodyEnd ? end : std::string::npos;
    }
    return "    ";
}

}  // namespace

std::vector<PathDelay> specifyDelays(const std::string& cell, const LibraryView& fast, const LibraryView& typical,
                                     const LibraryView& slow) {
    return pathDelays(cell, fast, typical, slow, false);
}

std::vector<PathDelay> clockedDelays(const std::string& cell, const LibraryView& fast, const LibraryView& typical,
                                     const LibraryView& slow) {
    return pathDelays(cell, fast, typical, slow, true);
}

std::vector<TimingCheck> timingChecks(const std::string& cell, const LibraryView& fast, const LibraryView& typical,
                                      const LibraryView& slow) {
    const LibraryView* libraries[3] = {&fast, &typical, &slow};
    const CellView* views[3];
    for (int corner = 0; corner < 3; ++corner) views[corner] = &findCell(*libraries[corner], cell);
    auto pinAt = [&](int corner, const std::string& name) {
        const InputPin* pin = inputNamed(*views[corner], name);
        if (!pin)
            throw std::invalid_argument("cell " + cell + ": pin " + name + " is missing from library " +
                                        libraries[corner]->name);
        return pin;
    };
    auto tableOf = [](const ConstraintArc& arc, bool rises) -> const Table& {
        return rises ? arc.riseConstraint : arc.fallConstraint;
    };

    std::vector<TimingCheck> checks;
    for (const InputPin& pin : views[1]->inputs) {
        for (const ConstraintArc& arc : pin.constraints) {
            const std::size_t split = arc.type.find('_');
            const std::string kind = arc.type.substr(0, split);
            const std::string clockEdge = split == std::string::npos ? "" : arc.type.substr(split + 1);
            const std::string what = "cell " + cell + ", pin " + pin.name + ": " + arc.type + " from " + arc.relatedPin;
            if (clockEdge != "rising" && clockEdge != "falling")
                throw std::invalid_argument(what + " is no constraint that a timing check can hold");
            const std::string partnerKind = kind == "setup"      ? "hold"
                                            : kind == "hold"     ? "setup"
                                            : kind == "recovery" ? "removal"
                                            : kind == "removal"  ? "recovery"
                                                                 : "";
            if (partnerKind.empty())
                throw std::invalid_argument(what + " is no constraint that a timing check can hold");
            const std::string partnerType = partnerKind + "_" + clockEdge;
            if (!constraintOf(pin, arc.relatedPin, partnerType))
                throw std::invalid_argument(what + " has no " + partnerType + ", which its timing check needs");
            if (kind == "hold" || kind == "removal") continue;

            const bool setup = kind == "setup";
            for (bool rises : {true, false}) {
                if (!present(tableOf(arc, rises))) continue;
                const std::string clock = edgeOf(clockEdge == "rising") + arc.relatedPin;
                const std::string constrained = edgeOf(rises) + pin.name;
                TimingCheck check;
                check.task = setup ? "$setuphold" : "$recrem";
                check.reference = setup ? clock : constrained;
                check.data = setup ? constrained : clock;
                for (int corner = 0; corner < 3; ++corner) {
                    const InputPin* at = pinAt(corner, pin.name);
                    const std::string where = "library " + libraries[corner]->name + ", " + what;
                    const ConstraintArc* first = constraintOf(*at, arc.relatedPin, arc.type);
                    const ConstraintArc* second = constraintOf(*at, arc.relatedPin, partnerType);
                    if (!first || !second)
                        throw std::invalid_argument("cell " + cell + ": " + (first ? partnerType : arc.type) + " of " +
                                                    pin.name + " from " + arc.relatedPin + " is missing from library " +
                                                    libraries[corner]->name);
                    const char* side = rises ? ", rise_constraint" : ", fall_constraint";
                    check.first[corner] = middle(tableOf(*first, rises), where + side);
                    check.second[corner] = middle(tableOf(*second, rises), where + ", " + partnerType + side);
                }
                checks.push_back(check);
            }
        }

        for (const PulseWidth& pulse : pin.pulseWidths) {
            for (bool high : {true, false}) {
                if (!present(high ? pulse.riseConstraint : pulse.fallConstraint)) continue;
                TimingCheck check;
                check.task = "$width";
                check.reference = edgeOf(high) + pin.name;
                for (int corner = 0; corner < 3; ++corner) {
                    const InputPin* at = pinAt(corner, pin.name);
                    if (at->pulseWidths.empty())
                        throw std::invalid_argument("cell " + cell + ": min_pulse_width of " + pin.name +
                                                    " is missing from library " + libraries[corner]->name);
                    const PulseWidth& found = at->pulseWidths.front();
                    check.first[corner] =
                        middleOfOne(high ? found.riseConstraint : found.fallConstraint,
                                    "library " + libraries[corner]->name + ", cell " + cell + ", pin " + pin.name +
                                        ", min_pulse_width" + (high ? ", rise_constraint" : ", fall_constraint"));
                }
                checks.push_back(check);
            }
        }
    }

    // a check that only another corner holds would be lost
    for (int corner : {0, 2})
        for (const InputPin& pin : views[corner]->inputs) {
            const InputPin* typicalPin = inputNamed(*views[1], pin.name);
            for (const ConstraintArc& arc : pin.constraints)
                if (!typicalPin || !constraintOf(*typicalPin, arc.relatedPin, arc.type))
                    throw std::invalid_argument("cell " + cell + ": library " + libraries[corner]->name + " has " +
                                                arc.type + " of " + pin.name + " from " + arc.relatedPin +
                                                ", which library " + typical.name + " lacks");
            if (!pin.pulseWidths.empty() && (!typicalPin || typicalPin->pulseWidths.empty()))
                throw std::invalid_argument("cell " + cell + ": library " + libraries[corner]->name +
                                            " has min_pulse_width of " + pin.name + ", which library " +
                                            typical.name + " lacks");
        }
    return checks;
}

std::string renderVerilog(const std::string& source, const std::vector<PathDelay>& delays,
                          const std::string& generatedNote, const std::vector<TimingCheck>& checks) {
    if (generatedNote.find('\n') != std::string::npos)
        throw std::invalid_argument("the generated note must be a single line");
    if (delays.empty()) throw std::invalid_argument("no path delays to write into a specify block");
    for (const PathDelay& path : delays) {
        for (const double* values : {path.rise, path.fall})
            for (int slot = 0; slot < 3; ++slot)
                if (!std::isfinite(values[slot]))
                    throw std::invalid_argument("path " + pathName(path.input, path.output) +
                                                " has a delay that is not a finite number");
        if (!path.edge.empty() && path.edge != "posedge" && path.edge != "negedge")
            throw std::invalid_argument("path " + pathName(path.input, path.output) + " has an edge " + path.edge +
                                        ", not posedge or negedge");
        if (!path.edge.empty() && !plainName(path.data))
            throw std::invalid_argument("clocked path " + pathName(path.input, path.output) +
                                        " names no data pin");
    }
    for (const TimingCheck& check : checks) {
        const bool pair = check.task == "$setuphold" || check.task == "$recrem";
        if (!pair && check.task != "$width")
            throw std::invalid_argument("timing check " + check.task + " is not $setuphold, $recrem or $width");
        if (pair == check.data.empty())
            throw std::invalid_argument("timing check " + check.task + " on " + check.reference +
                                        (pair ? " has no data event" : " has a data event"));
        for (const double* values : {check.first, check.second})
            for (int slot = 0; slot < 3; ++slot)
                if (!std::isfinite(values[slot]))
                    throw std::invalid_argument("timing check " + check.task + " on " + check.reference +
                                                " has a limit that is not a finite number");
    }

    std::vector<Word> found = words(source);
    std::string moduleName = "(unnamed)";
    int modules = 0;
    int endmodules = 0;
    std::size_t moduleStart = 0;
    std::size_t headerEnd = std::string::npos;
    std::size_t endmodule = std::string::npos;
    for (std::size_t i = 0; i < found.size(); ++i) {
        const std::string& word = found[i].text;
        if (word == "module" || word == "macromodule") {
            ++modules;
            moduleStart = found[i].position;
            if (i + 1 < found.size()) moduleName = found[i + 1].text;
            for (std::size_t j = i + 1; j < found.size() && headerEnd == std::string::npos; ++j)
                if (found[j].text == ";") headerEnd = found[j].position;
        } else if (word == "endmodule") {
            ++endmodules;
            endmodule = found[i].position;
        } else if (word == "specify") {
            throw std::invalid_argument("module " + moduleName + " already has a specify block");
        }
    }
    if (endmodules == 0) throw std::invalid_argument("module " + moduleName + " has no endmodule");
    if (modules != 1 || endmodules != 1)
        throw std::invalid_argument("the source holds " + std::to_string(std::max(modules, endmodules)) +
                                    " modules, where exactly one is expected");
    if (headerEnd == std::string::npos || headerEnd > endmodule) headerEnd = moduleStart;

    const std::string indent = bodyIndent(source, headerEnd, endmodule);
    const std::string inner = indent + (indent.empty() ? "    " : indent);
    std::string block = indent + "specify\n";
    for (const PathDelay& path : delays) {
        const std::string head = path.edge.empty()
                                     ? path.input + " => " + path.output
                                     : path.edge + " " + path.input + " => (" + path.output + " +: " + path.data + ")";
        block += inner + "(" + head + ") = (" + triple(path.rise) + ", " + triple(path.fall) + ");\n";
    }
    for (const TimingCheck& check : checks) {
        block += inner + check.task + "(" + check.reference;
        if (!check.data.empty()) block += ", " + check.data;
        block += ", " + triple(check.first);
        if (!check.data.empty()) block += ", " + triple(check.second);
        block += ");\n";
    }
    block += indent + "endspecify\n\n";

    // the block goes on lines of its own, after a blank line
    const std::size_t start = lineStart(source, endmodule);
    const bool alone = source.find_first_not_of(" \t", start) == endmodule;
    std::string before = source.substr(0, alone ? start : endmodule);
    if (!alone) before += "\n";
    if (before.size() < 2 || before.compare(before.size() - 2, 2, "\n\n") != 0) before += "\n";

    return "// " + generatedNote + "\n" + before + block + source.substr(alone ? start : endmodule);
}

}  // namespace fostr::characterise
