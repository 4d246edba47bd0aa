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

// a specify path carries no condition, so two arcs of one path would give two paths that cannot be told apart
std::vector<Arc> combinationalArcs(const LibraryView& library, const CellView& cell) {
    std::vector<Arc> arcs;
    for (const OutputPin& pin : cell.outputs)
        for (const TimingArc& timing : pin.timing)
            if (timing.type == "combinational") arcs.push_back({pin.name, &timing});

    for (std::size_t i = 0; i < arcs.size(); ++i)
        for (std::size_t j = i + 1; j < arcs.size(); ++j)
            if (arcs[i].output == arcs[j].output && arcs[i].timing->relatedPin == arcs[j].timing->relatedPin)
                throw std::invalid_argument("cell " + cell.name + " in library " + library.name +
                                            " has more than one combinational arc from " +
                                            pathName(arcs[i].timing->relatedPin, arcs[i].output) +
                                            ", which a single specify path cannot hold");
    return arcs;
}

const TimingArc* matching(const std::vector<Arc>& arcs, const Arc& wanted) {
    for (const Arc& arc : arcs)
        if (arc.output == wanted.output && arc.timing->relatedPin == wanted.timing->relatedPin &&
            arc.timing->when == wanted.timing->when)
            return arc.timing;
    return nullptr;
}

double middle(const Table& table, const std::string& where) {
    checkTable(table, where);
    return table.values[table.index1.size() / 2][table.index2.size() / 2];
}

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
    const LibraryView* libraries[3] = {&fast, &typical, &slow};
    std::vector<Arc> arcs[3];
    for (int corner = 0; corner < 3; ++corner)
        arcs[corner] = combinationalArcs(*libraries[corner], findCell(*libraries[corner], cell));

    std::vector<PathDelay> delays;
    for (const Arc& arc : arcs[1]) {
        PathDelay path;
        path.input = arc.timing->relatedPin;
        path.output = arc.output;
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

std::string renderVerilog(const std::string& source, const std::vector<PathDelay>& delays,
                          const std::string& generatedNote) {
    if (generatedNote.find('\n') != std::string::npos)
        throw std::invalid_argument("the generated note must be a single line");
    if (delays.empty()) throw std::invalid_argument("no path delays to write into a specify block");
    for (const PathDelay& path : delays)
        for (const double* values : {path.rise, path.fall})
            for (int slot = 0; slot < 3; ++slot)
                if (!std::isfinite(values[slot]))
                    throw std::invalid_argument("path " + pathName(path.input, path.output) +
                                                " has a delay that is not a finite number");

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
    for (const PathDelay& path : delays)
        block += inner + "(" + path.input + " => " + path.output + ") = (" + triple(path.rise) + ", " +
                 triple(path.fall) + ");\n";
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
