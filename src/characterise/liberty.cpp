#include "characterise/liberty.h"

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

std::string delayTemplate(Size size) {
    return "del_1_" + std::to_string(size.first) + "_" + std::to_string(size.second);
}

// the kit's 7x7 power template keeps its own name; other sizes carry theirs
std::string powerTemplate(Size size) {
    if (size == Size{7, 7}) return "power_outputs_1";
    return "power_outputs_1_" + std::to_string(size.first) + "_" + std::to_string(size.second);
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

    void table(int depth, const std::string& group, const std::string& templateName, const Table& table) {
        open(depth, group + " (\"" + templateName + "\")");
        line(depth + 1, "index_1(" + quotedList(table.index1) + ");");
        line(depth + 1, "index_2(" + quotedList(table.index2) + ");");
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

private:
    std::ostringstream out_;
};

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
    }

    for (const OutputPin& pin : cell.outputs) {
        const std::string at = where + ", pin " + pin.name;
        if (pin.function.empty()) throw std::invalid_argument(at + ": empty function");
        capacitance(pin.maxCapacitance, at + ", max_capacitance");
        number(pin.maxTransition, at + ", max_transition");
        for (const TimingArc& arc : pin.timing) {
            const std::string arcAt = at + ", " + arcName("timing", arc.relatedPin, arc.when);
            checkTable(arc.cellRise, arcAt + ", cell_rise");
            checkTable(arc.cellFall, arcAt + ", cell_fall");
            checkTable(arc.riseTransition, arcAt + ", rise_transition");
            checkTable(arc.fallTransition, arcAt + ", fall_transition");
        }
        for (const PowerArc& arc : pin.power) {
            const std::string arcAt = at + ", " + arcName("internal_power", arc.relatedPin, arc.when);
            checkTable(arc.risePower, arcAt + ", rise_power");
            checkTable(arc.fallPower, arcAt + ", fall_power");
        }
    }
}

void writeHeader(Writer& out, const LibraryView& library, const std::set<Size>& delaySizes,
                 const std::set<Size>& powerSizes) {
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

    auto writeTemplate = [&](const std::string& group, const std::string& name, const char* slewVariable, Size size) {
        out.open(1, group + " (\"" + name + "\")");
        out.quoted(2, "variable_1", slewVariable);
        out.quoted(2, "variable_2", "total_output_net_capacitance");
        out.line(2, "index_1(" + countingList(size.first) + ");");
        out.line(2, "index_2(" + countingList(size.second) + ");");
        out.close(1);
    };
    for (Size size : powerSizes)
        writeTemplate("power_lut_template", powerTemplate(size), "input_transition_time", size);
    for (Size size : delaySizes) writeTemplate("lu_table_template", delayTemplate(size), "input_net_transition", size);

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
    writePgPins(out);

    for (const InputPin& pin : cell.inputs) {
        out.open(2, "pin (\"" + pin.name + "\")");
        out.attribute(3, "capacitance", libertyNumber((pin.riseCapacitance + pin.fallCapacitance) / 2));
        out.quoted(3, "clock", "false");
        out.quoted(3, "direction", "input");
        out.attribute(3, "fall_capacitance", libertyNumber(pin.fallCapacitance));
        out.attribute(3, "max_transition", libertyNumber(pin.maxTransition));
        out.quoted(3, "related_ground_pin", "VGND");
        out.quoted(3, "related_power_pin", "VPWR");
        out.attribute(3, "rise_capacitance", libertyNumber(pin.riseCapacitance));
        out.close(2);
    }

    for (const OutputPin& pin : cell.outputs) {
        out.open(2, "pin (\"" + pin.name + "\")");
        out.quoted(3, "direction", "output");
        out.quoted(3, "function", pin.function);
        for (const PowerArc& arc : pin.power) {
            out.open(3, "internal_power ()");
            out.table(4, "fall_power", powerTemplate(sizeOf(arc.fallPower)), arc.fallPower);
            out.quoted(4, "related_pin", arc.relatedPin);
            out.table(4, "rise_power", powerTemplate(sizeOf(arc.risePower)), arc.risePower);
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
            out.table(4, "cell_fall", delayTemplate(sizeOf(arc.cellFall)), arc.cellFall);
            out.table(4, "cell_rise", delayTemplate(sizeOf(arc.cellRise)), arc.cellRise);
            out.table(4, "fall_transition", delayTemplate(sizeOf(arc.fallTransition)), arc.fallTransition);
            out.quoted(4, "related_pin", arc.relatedPin);
            out.table(4, "rise_transition", delayTemplate(sizeOf(arc.riseTransition)), arc.riseTransition);
            out.quoted(4, "timing_sense", arc.sense);
            out.quoted(4, "timing_type", arc.type);
            if (!arc.when.empty()) out.quoted(4, "when", arc.when);
            out.close(3);
        }
        out.close(2);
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

void checkTable(const Table& table, const std::string& where) {
    for (const auto& [index, name] : {std::pair{&table.index1, "index_1"}, std::pair{&table.index2, "index_2"}}) {
        if (index->empty()) throw std::invalid_argument(where + ": " + name + " is empty");
        for (std::size_t i = 0; i < index->size(); ++i) {
            number((*index)[i], where + ", " + name);
            if (i > 0 && (*index)[i] <= (*index)[i - 1])
                throw std::invalid_argument(where + ": " + name + " is not strictly increasing at entry " +
                                            std::to_string(i) + " (" + libertyNumber((*index)[i - 1]) + ", " +
                                            libertyNumber((*index)[i]) + ")");
        }
    }
    for (double load : table.index2) capacitance(load, where + ", index_2");

    if (table.values.size() != table.index1.size())
        throw std::invalid_argument(where + ": " + std::to_string(table.values.size()) + " rows of values for " +
                                    std::to_string(table.index1.size()) + " entries of index_1");
    for (std::size_t row = 0; row < table.values.size(); ++row) {
        if (table.values[row].size() != table.index2.size())
            throw std::invalid_argument(where + ": row " + std::to_string(row) + " holds " +
                                        std::to_string(table.values[row].size()) + " values for " +
                                        std::to_string(table.index2.size()) + " entries of index_2");
        for (double value : table.values[row]) number(value, where + ", row " + std::to_string(row));
    }
}

std::string renderLiberty(const LibraryView& library) {
    std::set<Size> delaySizes;
    std::set<Size> powerSizes;
    for (const CellView& cell : library.cells) {
        checkCell(cell);
        for (const OutputPin& pin : cell.outputs) {
            for (const TimingArc& arc : pin.timing)
                for (const Table* table : {&arc.cellRise, &arc.cellFall, &arc.riseTransition, &arc.fallTransition})
                    delaySizes.insert(sizeOf(*table));
            for (const PowerArc& arc : pin.power)
                for (const Table* table : {&arc.risePower, &arc.fallPower}) powerSizes.insert(sizeOf(*table));
        }
    }

    Writer out;
    writeHeader(out, library, delaySizes, powerSizes);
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
