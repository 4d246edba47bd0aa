#include "characterise/liberty.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace fostr::characterise {

namespace {

using Size = std::pair<std::size_t, std::size_t>;

// the order of the kinds is the order of their templates in the header, as in the kit
enum class Kind { inputPower, outputPower, pulseWidth, delay, violation };

bool oneIndex(Kind kind) { return kind == Kind::inputPower || kind == Kind::pulseWidth; }

std::string plain(double value) {
    std::ostringstream text;
    text.precision(17);
    text << value;
    return text.str();
}

std::string number(double value, const std::string& where) {
    if (!std::isfinite(value)) throw std::invalid_argument(where + ": " + plain(value) + " is not a finite number");
    return libertyNumber(value);
}

std::string capacitance(double value, const std::string& where) {
    std::string text = number(value, where);
    if (value < 0) throw std::invalid_argument(where + ": capacitance " + text + " pF is negative");
    return text;
}

std::string quotedList(const std::vector<double>& values) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + libertyNumber(values[i]);
    return '"' + text + '"';
}

// template placeholders count up from 1, as the kit writes them
std::string countingList(std::size_t count) {
    std::string text;
    for (std::size_t i = 1; i <= count; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
    return '"' + text + '"';
}

Size sizeOf(const Table& table) { return {table.index1.size(), table.index2.size()}; }

// the kit's own sizes keep the kit's names, power_outputs_1 (7x7) and power_inputs_1 (7)
std::string templateName(Kind kind, Size size) {
    const std::string rows = std::to_string(size.first);
    const std::string columns = std::to_string(size.second);
    switch (kind) {
    case Kind::inputPower:
        return size.first == 7 ? "power_inputs_1" : "power_inputs_1_" + rows;
    case Kind::outputPower:
        return size == Size{7, 7} ? "power_outputs_1" : "power_outputs_1_" + rows + "_" + columns;
    case Kind::pulseWidth:
        return "constraint_" + rows + "_0_1";
    case Kind::delay:
        return "del_1_" + rows + "_" + columns;
    case Kind::violation:
        return "vio_" + rows + "_" + columns + "_1";
    }
    throw std::logic_error("unknown template kind");
}

std::string arcName(const std::string& group, const std::string& relatedPin, const std::string& when) {
    return group + " from " + relatedPin + (when.empty() ? "" : " when " + when);
}

class Writer {
public:
    void line(int depth, const std::string& text) { out_ << std::string(4 * depth, ' ') << text << '\n'; }
    void open(int depth, const std::string& head) { line(depth, head + " {"); }
    void close(int depth) { line(depth, "}"); }
    void attribute(int depth, const std::string& name, const std::string& value) {
        line(depth, name + " : " + value + ";");
    }
    void quoted(int depth, const std::string& name, const std::string& value) {
        attribute(depth, name, '"' + value + '"');
    }
    void blank() { out_ << '\n'; }
    std::string text() const { return out_.str(); }

    void table(int depth, const std::string& group, Kind kind, const Table& table) {
        open(depth, group + " (\"" + templateName(kind, sizeOf(table)) + "\")");
        line(depth + 1, "index_1(" + quotedList(table.index1) + ");");
        if (!table.index2.empty()) line(depth + 1, "index_2(" + quotedList(table.index2) + ");");
        for (std::size_t row = 0; row < table.values.size(); ++row) {
            std::string text = quotedList(table.values[row]);
            bool last = row + 1 == table.values.size();
            if (row == 0)
                line(depth + 1, "values(" + text + (last ? ");" : ", \\"));
            else
                line(depth + 2, text + (last ? ");" : ", \\"));
        }
        close(depth);
    }

    void tableIfPresent(int depth, const std::string& group, Kind kind, const Table& table) {
        if (present(table)) this->table(depth, group, kind, table);
    }

private:
    std::ostringstream out_;
};

void checkIndex(const std::vector<double>& index, const std::string& where, const char* name) {
    if (index.empty()) throw std::invalid_argument(where + ": " + name + " is empty");
    for (std::size_t i = 0; i < index.size(); ++i) {
        number(index[i], where + ", " + name);
        if (i > 0 && index[i] <= index[i - 1])
            throw std::invalid_argument(where + ": " + name + " is not strictly increasing at entry " +
                                        std::to_string(i) + " (" + libertyNumber(index[i - 1]) + ", " +
                                        libertyNumber(index[i]) + ")");
    }
}

void checkRow(const Table& table, std::size_t row, std::size_t length, const char* indexName,
              const std::string& where) {
    if (table.values[row].size() != length)
        throw std::invalid_argument(where + ": row " + std::to_string(row) + " holds " +
                                    std::to_string(table.values[row].size()) + " values for " +
                                    std::to_string(length) + " entries of " + indexName);
    for (double value : table.values[row]) number(value, where + ", row " + std::to_string(row));
}

void checkShape(const Table& table, const std::string& where, Kind kind, bool mayBeAbsent = false) {
    if (!present(table)) {
        if (!mayBeAbsent) throw std::invalid_argument(where + ": index_1 is empty");
        if (!table.index2.empty() || !table.values.empty())
            throw std::invalid_argument(where + ": index_1 is empty, yet the table holds index_2 or values");
        return;
    }

    checkIndex(table.index1, where, "index_1");
    if (oneIndex(kind)) {
        if (!table.index2.empty())
            throw std::invalid_argument(where + ": index_2 is given for a table of one index");
        if (table.values.size() != 1)
            throw std::invalid_argument(where + ": " + std::to_string(table.values.size()) +
                                        " rows of values for a table of one index");
        checkRow(table, 0, table.index1.size(), "index_1", where);
        return;
    }

    // the constrained pin's slew is in ns, every other index_2 is a load
    checkIndex(table.index2, where, "index_2");
    if (kind != Kind::violation)
        for (double load : table.index2) capacitance(load, where + ", index_2");
    if (table.values.size() != table.index1.size())
        throw std::invalid_argument(where + ": " + std::to_string(table.values.size()) + " rows of values for " +
                                    std::to_string(table.index1.size()) + " entries of index_1");
    for (std::size_t row = 0; row < table.values.size(); ++row)
        checkRow(table, row, table.index2.size(), "index_2", where);
}

void checkConstraint(const Table& rise, const Table& fall, const std::string& where, Kind kind) {
    checkShape(rise, where + ", rise_constraint", kind, true);
    checkShape(fall, where + ", fall_constraint", kind, true);
    if (!present(rise) && !present(fall))
        throw std::invalid_argument(where + ": neither rise_constraint nor fall_constraint is given");
}

void checkFlop(const CellView& cell, const Flop& flop) {
    const std::string where = "cell " + cell.name;
    if (flop.nextState.empty()) throw std::invalid_argument(where + ", ff: next_state is empty");
    if (flop.stages < 1)
        throw std::invalid_argument(where + ", ff: " + std::to_string(flop.stages) +
                                    " stages, where one or more are needed");
    for (const InputPin& pin : cell.inputs) {
        if (pin.name != flop.clockedOn) continue;
        if (!pin.clock)
            throw std::invalid_argument(where + ", pin " + pin.name +
                                        ": the ff is clocked on this pin, but it is not flagged as a clock");
        return;
    }
    throw std::invalid_argument(where + ", ff: clocked_on \"" + flop.clockedOn + "\" names no input pin");
}

bool hasClearFrom(const OutputPin& pin, const std::string& relatedPin) {
    for (const TimingArc& arc : pin.timing)
        if (arc.type == "clear" && arc.relatedPin == relatedPin) return true;
    return false;
}

void checkCell(const CellView& cell) {
    const std::string where = "cell " + cell.name;
    if (cell.leakage.empty()) throw std::invalid_argument(where + ": no leakage state");
    number(cell.area, where + ", area");
    for (const LeakageState& state : cell.leakage) number(state.power, where + ", leakage_power when " + state.when);

    for (const InputPin& pin : cell.inputs) {
        const std::string at = where + ", pin " + pin.name;
        capacitance(pin.riseCapacitance, at + ", rise_capacitance");
        capacitance(pin.fallCapacitance, at + ", fall_capacitance");
        number(pin.maxTransition, at + ", max_transition");
        for (const InputPower& power : pin.power) {
            const std::string powerAt = at + ", internal_power" + (power.when.empty() ? "" : " when " + power.when);
            checkShape(power.risePower, powerAt + ", rise_power", Kind::inputPower);
            checkShape(power.fallPower, powerAt + ", fall_power", Kind::inputPower);
        }
        for (const ConstraintArc& arc : pin.constraints)
            checkConstraint(arc.riseConstraint, arc.fallConstraint,
                            at + ", timing " + arc.type + " from " + arc.relatedPin, Kind::violation);
        for (const PulseWidth& pulse : pin.pulseWidths)
            checkConstraint(pulse.riseConstraint, pulse.fallConstraint, at + ", min_pulse_width", Kind::pulseWidth);
    }
    if (cell.flop) checkFlop(cell, *cell.flop);

    for (const OutputPin& pin : cell.outputs) {
        const std::string at = where + ", pin " + pin.name;
        if (pin.function.empty()) throw std::invalid_argument(at + ": empty function");
        capacitance(pin.maxCapacitance, at + ", max_capacitance");
        number(pin.maxTransition, at + ", max_transition");
        for (const TimingArc& arc : pin.timing) {
            const std::string arcAt = at + ", " + arcName("timing", arc.relatedPin, arc.when);
            const bool clear = arc.type == "clear";
            checkShape(arc.cellRise, arcAt + ", cell_rise", Kind::delay, clear);
            checkShape(arc.cellFall, arcAt + ", cell_fall", Kind::delay);
            checkShape(arc.riseTransition, arcAt + ", rise_transition", Kind::delay, clear);
            checkShape(arc.fallTransition, arcAt + ", fall_transition", Kind::delay);
        }
        for (const PowerArc& arc : pin.power) {
            const std::string arcAt = at + ", " + arcName("internal_power", arc.relatedPin, arc.when);
            checkShape(arc.risePower, arcAt + ", rise_power", Kind::outputPower, hasClearFrom(pin, arc.relatedPin));
            checkShape(arc.fallPower, arcAt + ", fall_power", Kind::outputPower);
        }
    }
}

void writeHeader(Writer& out, const LibraryView& library, const std::set<std::pair<Kind, Size>>& templates) {
    const Corner& corner = library.corner;
    const std::string vdd = number(corner.vdd, "library " + library.name + ", corner voltage");
    const std::string temperature = number(corner.temperature, "library " + library.name + ", corner temperature");
    const std::string one = libertyNumber(1);
    const std::string zero = libertyNumber(0);

    // driver_model is not a standard attribute, so it is declared as the kit declares it
    out.open(0, "library (\"" + library.name + "\")");
    out.line(1, "/* generated by " + library.generator + "; do not edit */");
    out.line(1, "define(driver_model,library,string);");
    out.line(1, "technology(\"cmos\");");
    out.quoted(1, "delay_model", "table_lookup");
    out.quoted(1, "bus_naming_style", "%s[%d]");
    out.quoted(1, "time_unit", "1ns");
    out.quoted(1, "voltage_unit", "1V");
    out.quoted(1, "leakage_power_unit", "1nW");
    out.quoted(1, "current_unit", "1mA");
    out.quoted(1, "pulling_resistance_unit", "1kohm");
    out.line(1, "capacitive_load_unit(" + one + ", \"pf\");");

    out.attribute(1, "default_cell_leakage_power", zero);
    out.attribute(1, "default_fanout_load", one);
    out.attribute(1, "default_inout_pin_cap", zero);
    out.attribute(1, "default_input_pin_cap", zero);
    out.attribute(1, "default_output_pin_cap", zero);
    out.attribute(1, "default_leakage_power_density", zero);
    out.quoted(1, "default_operating_conditions", corner.name);
    out.open(1, "operating_conditions (\"" + corner.name + "\")");
    out.attribute(2, "voltage", vdd);
    out.attribute(2, "process", one);
    out.attribute(2, "temperature", temperature);
    out.quoted(2, "tree_type", "balanced_tree");
    out.close(1);

    for (const auto& [kind, size] : templates) {
        const bool power = kind == Kind::inputPower || kind == Kind::outputPower;
        const char* slewVariable = power                 ? "input_transition_time"
                                   : kind == Kind::delay ? "input_net_transition"
                                                         : "related_pin_transition";
        out.open(1, std::string(power ? "power_lut_template" : "lu_table_template") + " (\"" +
                        templateName(kind, size) + "\")");
        out.quoted(2, "variable_1", slewVariable);
        if (!oneIndex(kind))
            out.quoted(2, "variable_2",
                       kind == Kind::violation ? "constrained_pin_transition" : "total_output_net_capacitance");
        out.line(2, "index_1(" + countingList(size.first) + ");");
        if (!oneIndex(kind)) out.line(2, "index_2(" + countingList(size.second) + ");");
        out.close(1);
    }

    out.line(1, "voltage_map(\"VGND\", " + zero + ");");
    out.line(1, "voltage_map(\"VNB\", " + zero + ");");
    out.line(1, "voltage_map(\"VPB\", " + vdd + ");");
    out.line(1, "voltage_map(\"VPWR\", " + vdd + ");");
    out.quoted(1, "driver_model", "ramp");
    out.attribute(1, "input_threshold_pct_fall", libertyNumber(50));
    out.attribute(1, "input_threshold_pct_rise", libertyNumber(50));
    out.attribute(1, "nom_process", one);
    out.attribute(1, "nom_temperature", temperature);
    out.attribute(1, "nom_voltage", vdd);
    out.attribute(1, "output_threshold_pct_fall", libertyNumber(50));
    out.attribute(1, "output_threshold_pct_rise", libertyNumber(50));
    out.attribute(1, "slew_derate_from_library", one);
    out.attribute(1, "slew_lower_threshold_pct_fall", libertyNumber(20));
    out.attribute(1, "slew_lower_threshold_pct_rise", libertyNumber(20));
    out.attribute(1, "slew_upper_threshold_pct_fall", libertyNumber(80));
    out.attribute(1, "slew_upper_threshold_pct_rise", libertyNumber(80));
}

void writePgPins(Writer& out) {
    struct PgPin {
        const char* name;
        const char* type;
        const char* relation;  // related_bias_pin of a rail, physical_connection of a well
        const char* value;
    };
    static const PgPin pins[] = {
        {"VGND", "primary_ground", "related_bias_pin", "VNB"},
        {"VNB", "pwell", "physical_connection", "device_layer"},
        {"VPB", "nwell", "physical_connection", "device_layer"},
        {"VPWR", "primary_power", "related_bias_pin", "VPB"},
    };
    for (const PgPin& pin : pins) {
        out.open(2, std::string("pg_pin (\"") + pin.name + "\")");
        out.quoted(3, "pg_type", pin.type);
        out.quoted(3, pin.relation, pin.value);
        out.quoted(3, "voltage_name", pin.name);
        out.close(2);
    }
}

// attributes within a group follow the kit's alphabetical order
void writeInput(Writer& out, const InputPin& pin) {
    const std::string degrade = libertyNumber(10);

    out.open(2, "pin (\"" + pin.name + "\")");
    out.attribute(3, "capacitance", libertyNumber((pin.riseCapacitance + pin.fallCapacitance) / 2));
    out.quoted(3, "clock", pin.clock ? "true" : "false");
    out.quoted(3, "direction", "input");
    out.attribute(3, "fall_capacitance", libertyNumber(pin.fallCapacitance));
    for (const InputPower& power : pin.power) {
        out.open(3, "internal_power ()");
        out.table(4, "fall_power", Kind::inputPower, power.fallPower);
        out.table(4, "rise_power", Kind::inputPower, power.risePower);
        if (!power.when.empty()) out.quoted(4, "when", power.when);
        out.close(3);
    }
    out.attribute(3, "max_transition", libertyNumber(pin.maxTransition));
    out.quoted(3, "related_ground_pin", "VGND");
    out.quoted(3, "related_power_pin", "VPWR");
    out.attribute(3, "rise_capacitance", libertyNumber(pin.riseCapacitance));

    for (const ConstraintArc& arc : pin.constraints) {
        out.open(3, "timing ()");
        out.tableIfPresent(4, "fall_constraint", Kind::violation, arc.fallConstraint);
        out.quoted(4, "related_pin", arc.relatedPin);
        out.tableIfPresent(4, "rise_constraint", Kind::violation, arc.riseConstraint);
        out.quoted(4, "timing_type", arc.type);
        out.attribute(4, "violation_delay_degrade_pct", degrade);
        out.close(3);
    }
    for (const PulseWidth& pulse : pin.pulseWidths) {
        out.open(3, "timing ()");
        out.tableIfPresent(4, "fall_constraint", Kind::pulseWidth, pulse.fallConstraint);
        if (!pulse.relatedOutputPin.empty()) out.quoted(4, "related_output_pin", pulse.relatedOutputPin);
        out.quoted(4, "related_pin", pin.name);
        out.tableIfPresent(4, "rise_constraint", Kind::pulseWidth, pulse.riseConstraint);
        out.quoted(4, "timing_type", "min_pulse_width");
        out.attribute(4, "violation_delay_degrade_pct", degrade);
        out.close(3);
    }
    out.close(2);
}

void writeOutput(Writer& out, const OutputPin& pin) {
    out.open(2, "pin (\"" + pin.name + "\")");
    out.quoted(3, "direction", "output");
    out.quoted(3, "function", pin.function);
    for (const PowerArc& arc : pin.power) {
        out.open(3, "internal_power ()");
        out.table(4, "fall_power", Kind::outputPower, arc.fallPower);
        out.quoted(4, "related_pin", arc.relatedPin);
        out.tableIfPresent(4, "rise_power", Kind::outputPower, arc.risePower);
        if (!arc.when.empty()) out.quoted(4, "when", arc.when);
        out.close(3);
    }
    out.attribute(3, "max_capacitance", libertyNumber(pin.maxCapacitance));
    out.attribute(3, "max_transition", libertyNumber(pin.maxTransition));
    out.quoted(3, "power_down_function", "(!VPWR + VGND)");
    out.quoted(3, "related_ground_pin", "VGND");
    out.quoted(3, "related_power_pin", "VPWR");
    for (const TimingArc& arc : pin.timing) {
        out.open(3, "timing ()");
        out.table(4, "cell_fall", Kind::delay, arc.cellFall);
        out.tableIfPresent(4, "cell_rise", Kind::delay, arc.cellRise);
        out.table(4, "fall_transition", Kind::delay, arc.fallTransition);
        out.quoted(4, "related_pin", arc.relatedPin);
        out.tableIfPresent(4, "rise_transition", Kind::delay, arc.riseTransition);
        out.quoted(4, "timing_sense", arc.sense);
        out.quoted(4, "timing_type", arc.type);
        if (!arc.when.empty()) out.quoted(4, "when", arc.when);
        out.close(3);
    }
    out.close(2);
}

void writeCell(Writer& out, const CellView& cell) {
    double leakageSum = 0;
    for (const LeakageState& state : cell.leakage) leakageSum += state.power;

    out.open(1, "cell (\"" + cell.name + "\")");
    for (const LeakageState& state : cell.leakage) {
        out.open(2, "leakage_power ()");
        out.attribute(3, "value", libertyNumber(state.power));
        if (!state.when.empty()) out.quoted(3, "when", state.when);
        out.close(2);
    }
    out.attribute(2, "area", libertyNumber(cell.area));
    out.attribute(2, "cell_leakage_power", libertyNumber(leakageSum / cell.leakage.size()));
    if (cell.flop && cell.flop->stages == 1) {
        out.open(2, "ff (\"IQ\",\"IQ_N\")");
        if (!cell.flop->clear.empty()) out.quoted(3, "clear", cell.flop->clear);
        out.quoted(3, "clocked_on", cell.flop->clockedOn);
        out.quoted(3, "next_state", cell.flop->nextState);
        out.close(2);
    }
    for (int stage = 1; cell.flop && cell.flop->stages > 1 && stage <= cell.flop->stages; ++stage) {
        const std::string state = "IQ" + std::to_string(stage);
        out.open(2, "ff (\"" + state + "\",\"" + state + "N\")");
        if (!cell.flop->clear.empty()) out.quoted(3, "clear", cell.flop->clear);
        out.quoted(3, "clocked_on", cell.flop->clockedOn);
        out.quoted(3, "next_state", stage == 1 ? cell.flop->nextState : "IQ" + std::to_string(stage - 1));
        out.close(2);
    }
    writePgPins(out);

    // pins in name order, as the kit places them
    struct Pin {
        const std::string* name;
        const InputPin* input;
        const OutputPin* output;
    };
    std::vector<Pin> pins;
    for (const InputPin& pin : cell.inputs) pins.push_back({&pin.name, &pin, nullptr});
    for (const OutputPin& pin : cell.outputs) pins.push_back({&pin.name, nullptr, &pin});
    std::stable_sort(pins.begin(), pins.end(), [](const Pin& a, const Pin& b) { return *a.name < *b.name; });
    for (const Pin& pin : pins) {
        if (pin.input)
            writeInput(out, *pin.input);
        else
            writeOutput(out, *pin.output);
    }
    out.close(1);
}

}  // namespace

std::string libertyNumber(double value) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(10) << value;
    std::string result = text.str();

    // a small negative value rounds to zero, which is written without its sign
    if (result.find_first_not_of("-0.") == std::string::npos && result[0] == '-') result.erase(0, 1);
    return result;
}

bool present(const Table& table) { return !table.index1.empty(); }

void checkTable(const Table& table, const std::string& where) { checkShape(table, where, Kind::delay); }

void checkOneIndexTable(const Table& table, const std::string& where) { checkShape(table, where, Kind::pulseWidth); }

std::string renderLiberty(const LibraryView& library) {
    std::set<std::pair<Kind, Size>> templates;
    auto use = [&templates](Kind kind, const Table& table) {
        if (present(table)) templates.insert({kind, sizeOf(table)});
    };
    for (const CellView& cell : library.cells) {
        checkCell(cell);
        for (const InputPin& pin : cell.inputs) {
            for (const InputPower& power : pin.power)
                for (const Table* table : {&power.risePower, &power.fallPower}) use(Kind::inputPower, *table);
            for (const ConstraintArc& arc : pin.constraints)
                for (const Table* table : {&arc.riseConstraint, &arc.fallConstraint}) use(Kind::violation, *table);
            for (const PulseWidth& pulse : pin.pulseWidths)
                for (const Table* table : {&pulse.riseConstraint, &pulse.fallConstraint})
                    use(Kind::pulseWidth, *table);
        }
        for (const OutputPin& pin : cell.outputs) {
            for (const TimingArc& arc : pin.timing)
                for (const Table* table : {&arc.cellRise, &arc.cellFall, &arc.riseTransition, &arc.fallTransition})
                    use(Kind::delay, *table);
            for (const PowerArc& arc : pin.power)
                for (const Table* table : {&arc.risePower, &arc.fallPower}) use(Kind::outputPower, *table);
        }
    }

    Writer out;
    writeHeader(out, library, templates);
    for (const CellView& cell : library.cells) {
        out.blank();
        writeCell(out, cell);
    }
    out.blank();
    out.close(0);
    return out.text();
}

void writeText(const std::string& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("cannot open " + path + " for writing");
    file << text;
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path);
}

}  // namespace fostr::characterise
