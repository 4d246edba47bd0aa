#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/liberty.h"
#include "check.h"

using namespace fostr::characterise;

namespace {

const double kNotANumber = std::numeric_limits<double>::quiet_NaN();
const double kInfinity = std::numeric_limits<double>::infinity();

bool hasLine(const std::string& text, const std::string& line) {
    for (const std::string& candidate : check::splitLines(text))
        if (candidate == line) return true;
    return false;
}

int countLines(const std::string& text, const std::string& line) {
    int count = 0;
    for (const std::string& candidate : check::splitLines(text)) count += candidate == line;
    return count;
}

// values[i][j] = base + i + j / 10, so that every entry differs
Table grid(std::size_t rows, std::size_t columns, double base) {
    Table table;
    for (std::size_t i = 0; i < rows; ++i) table.index1.push_back(0.01 * (i + 1));
    for (std::size_t j = 0; j < columns; ++j) table.index2.push_back(0.001 * (j + 1));
    table.values.assign(rows, std::vector<double>(columns));
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t j = 0; j < columns; ++j) table.values[i][j] = base + i + j / 10.0;
    return table;
}

// one index of slews, values base + i / 100
Table slewTable(std::size_t entries, double base) {
    Table table;
    table.values.emplace_back();
    for (std::size_t i = 0; i < entries; ++i) {
        table.index1.push_back(0.01 * (i + 1));
        table.values[0].push_back(base + i / 100.0);
    }
    return table;
}

InputPin input(const std::string& name, double riseCapacitance, double fallCapacitance) {
    InputPin pin;
    pin.name = name;
    pin.riseCapacitance = riseCapacitance;
    pin.fallCapacitance = fallCapacitance;
    pin.maxTransition = 1.5;
    return pin;
}

CellView probeInverter() {
    const std::vector<double> slews{0.01, 1.5};
    const std::vector<double> loads{0.0005, 0.0035653, 0.181284};

    TimingArc timing;
    timing.relatedPin = "A";
    timing.sense = "negative_unate";
    timing.cellRise = {slews, loads, {{0.0203433, 0.0388749, 1.0383745}, {0.1833476, 0.2904738, 1.6968695}}};
    timing.cellFall = {slews, loads, {{0.0143656, 0.0252454, 0.6168033}, {0.0317479, 0.1188517, 1.2016104}}};
    timing.riseTransition = {slews, loads, {{0.0145424, 0.0395425, 1.4687663}, {0.1521643, 0.2319170, 1.4983498}}};
    timing.fallTransition = {slews, loads, {{0.0078064, 0.0214097, 0.8034127}, {0.1370231, 0.1933634, 0.9242953}}};

    PowerArc power;
    power.relatedPin = "A";
    power.risePower = {slews, loads, {{0.0077341, 0.0130076, 0.2980101}, {0.0117396, 0.0162555, 0.2963656}}};
    power.fallPower = {slews, loads, {{-0.0020153, -0.0066826, -0.2943854}, {0.0018716, -0.0040818, -0.2941599}}};

    CellView cell;
    cell.name = "fostr__probe_inv";
    cell.area = 3.7536;
    cell.leakage = {{"A", 0.0104575}, {"!A", 0.0001958}};
    cell.inputs = {input("A", 0.00239, 0.002214)};
    cell.outputs = {{"Y", "(!A)", 0.181284, 1.49835, {timing}, {power}}};
    return cell;
}

CellView probeAnd() {
    const std::vector<double> slews{0.01, 0.5, 1.5};
    const std::vector<double> loads{0.0005, 0.1};

    TimingArc timing;
    timing.relatedPin = "A";
    timing.sense = "positive_unate";
    timing.when = "B";
    timing.cellRise = {slews, loads, {{0.05, 0.25}, {0.09, 0.3}, {0.15, 0.4}}};
    timing.cellFall = {slews, loads, {{0.06, 0.2}, {0.1, 0.26}, {0.18, 0.35}}};
    timing.riseTransition = {slews, loads, {{0.02, 0.4}, {0.05, 0.42}, {0.1, 0.45}}};
    timing.fallTransition = {slews, loads, {{0.015, 0.3}, {0.04, 0.31}, {0.09, 0.33}}};

    PowerArc power;
    power.relatedPin = "A";
    power.when = "B";
    power.risePower = {{0.01}, loads, {{0.004, 0.0045}}};
    power.fallPower = {{0.01}, loads, {{-0.001, 0.0002}}};

    CellView cell;
    cell.name = "fostr__probe_and2";
    cell.area = 6.256;
    cell.leakage = {{"!A&!B", 0.002}, {"!A&B", 0.003}, {"A&!B", 0.004}, {"A&B", 0.011}};
    cell.inputs = {input("A", 0.0015, 0.0016), input("B", 0.0017, 0.0015)};
    cell.outputs = {{"X", "(A&B)", 0.3, 1.5, {timing}, {power}}};
    return cell;
}

LibraryView library(std::vector<CellView> cells) {
    LibraryView view;
    view.name = "fostr__tt_025C_1v80";
    view.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    view.generator = "fostr-characterise";
    view.cells = std::move(cells);
    return view;
}

// the inverter with every table of one size
CellView squareInverter(std::size_t size) {
    CellView cell = probeInverter();
    TimingArc& timing = cell.outputs[0].timing[0];
    timing.cellRise = grid(size, size, 1);
    timing.cellFall = grid(size, size, 2);
    timing.riseTransition = grid(size, size, 3);
    timing.fallTransition = grid(size, size, 4);
    cell.outputs[0].power[0].risePower = grid(size, size, 5);
    cell.outputs[0].power[0].fallPower = grid(size, size, -6);
    return cell;
}

// a reset flop in the kit's dfrtp layout, with its constraint and pulse tables at the kit's sizes
CellView probeFlop() {
    InputPin clock = input("CLK", 0.001871, 0.001706);
    clock.clock = true;
    clock.power = {{"", slewTable(7, 0.0162), slewTable(7, 0.0248)}};
    clock.pulseWidths = {{"Q", slewTable(3, 0.1544), slewTable(3, 0.2104)}};

    ConstraintArc setup{"CLK", "setup_rising", grid(3, 3, 0.0569), grid(3, 3, 0.107)};
    ConstraintArc hold{"CLK", "hold_rising", grid(3, 3, -2.0322), grid(3, 3, -2.0395)};
    InputPin data = input("D", 0.002006, 0.001949);
    data.power = {{"", slewTable(7, -0.0608), slewTable(7, 0.0061)}};
    data.constraints = {setup, hold};

    ConstraintArc recovery{"CLK", "recovery_rising", grid(3, 3, -2.2287), {}};
    ConstraintArc removal{"CLK", "removal_rising", grid(3, 3, 0.3011), {}};
    InputPin reset = input("RESET_B", 0.003632, 0.003561);
    reset.power = {{"", slewTable(7, -0.0054), slewTable(7, 0.0048)}};
    reset.constraints = {recovery, removal};
    reset.pulseWidths = {{"Q", {}, slewTable(3, 0.1808)}};

    TimingArc clocked;
    clocked.relatedPin = "CLK";
    clocked.sense = "non_unate";
    clocked.type = "rising_edge";
    clocked.cellRise = grid(2, 2, 0.2807);
    clocked.cellFall = grid(2, 2, 0.3205);
    clocked.riseTransition = grid(2, 2, 0.0279);
    clocked.fallTransition = grid(2, 2, 0.0276);

    TimingArc clear;
    clear.relatedPin = "RESET_B";
    clear.sense = "positive_unate";
    clear.type = "clear";
    clear.cellFall = grid(2, 2, 0.1586);
    clear.fallTransition = grid(2, 2, 0.0303);

    PowerArc clockedPower{"CLK", "", grid(2, 2, 0.0181), grid(2, 2, 0.0171)};
    PowerArc clearPower{"RESET_B", "", {}, grid(2, 2, 0.0157)};

    CellView cell;
    cell.name = "fostr__probe_dfrtp";
    cell.area = 25.024;
    cell.flop = Flop{"CLK", "D", "!RESET_B"};
    cell.leakage = {{"RESET_B&CLK&D&!Q", 0.0154627}, {"!RESET_B&!CLK&!D&!Q", 0.0137594}};
    cell.inputs = {clock, data, reset};
    cell.outputs = {{"Q", "IQ", 0.174876, 1.501018, {clocked, clear}, {clockedPower, clearPower}}};
    return cell;
}

// the flop with every new table at sizes other than the kit's
CellView oddFlop() {
    CellView cell = probeFlop();
    cell.name = "fostr__probe_dfrtp_odd";
    for (InputPin& pin : cell.inputs) {
        for (InputPower& power : pin.power) {
            power.risePower = slewTable(3, 0.01);
            power.fallPower = slewTable(3, 0.02);
        }
        for (ConstraintArc& arc : pin.constraints) {
            if (present(arc.riseConstraint)) arc.riseConstraint = grid(2, 3, 0.1);
            if (present(arc.fallConstraint)) arc.fallConstraint = grid(2, 3, 0.2);
        }
        for (PulseWidth& pulse : pin.pulseWidths) {
            if (present(pulse.riseConstraint)) pulse.riseConstraint = slewTable(2, 0.3);
            if (present(pulse.fallConstraint)) pulse.fallConstraint = slewTable(2, 0.4);
        }
    }
    return cell;
}

InputPin& pinNamed(CellView& cell, const std::string& name) {
    for (InputPin& pin : cell.inputs)
        if (pin.name == name) return pin;
    throw std::logic_error("no input pin " + name);
}

// the flop as a two-stage synchroniser: no clear, A for D, and Q from the second stage
CellView probeSync() {
    CellView cell = probeFlop();
    cell.name = "fostr__probe_sync2";
    cell.flop = Flop{"CLK", "A", "", 2};
    cell.inputs.pop_back();
    pinNamed(cell, "D").name = "A";
    cell.outputs[0].function = "IQ2";
    cell.outputs[0].timing.pop_back();
    cell.outputs[0].power.pop_back();
    cell.leakage = {{"!CLK&!A&!Q", 0.0154627}, {"CLK&A&Q", 0.0137594}};
    return cell;
}

// the lines of the first group opened by head, up to its closing brace
std::vector<std::string> group(const std::string& text, const std::string& head) {
    const std::vector<std::string> lines = check::splitLines(text);
    std::vector<std::string> found;
    for (const std::string& line : lines) {
        if (found.empty() && line != head) continue;
        found.push_back(line);
        if (line == head.substr(0, head.find_first_not_of(' ')) + "}") break;
    }
    return found;
}

// the library's opening lines, up to the first cell
std::vector<std::string> header(const std::string& text) {
    std::vector<std::string> lines;
    for (const std::string& line : check::splitLines(text)) {
        if (line.rfind("    cell (", 0) == 0) break;
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> templateHeads(const std::string& text) {
    std::vector<std::string> heads;
    for (const std::string& line : header(text))
        if (line.find("_template (") != std::string::npos) heads.push_back(line);
    return heads;
}

bool mentions(const std::vector<std::string>& lines, const std::string& word) {
    for (const std::string& line : lines)
        if (line.find(word) != std::string::npos) return true;
    return false;
}

}  // namespace

// the expected text follows the kit's sky130_fd_sc_hd__tt_025C_1v80.lib group by group
TEST(small_library_matches_expected) {
    const std::string expected = check::readFile(FOSTR_SOURCE_DIR "/tests/cases/characterise/small_library.lib");
    const std::string text = renderLiberty(library({probeInverter(), probeAnd()}));
    CHECK_LINES(text, expected);
    CHECK(text.find("driver_waveform") == std::string::npos);
}

TEST(templates_of_kit_size) {
    const std::string text = renderLiberty(library({squareInverter(7)}));
    CHECK_EQ(countLines(text, "    lu_table_template (\"del_1_7_7\") {"), 1);
    CHECK_EQ(countLines(text, "    power_lut_template (\"power_outputs_1\") {"), 1);
    CHECK_EQ(countLines(text, "        index_1(\"1, 2, 3, 4, 5, 6, 7\");"), 2);
    CHECK_EQ(countLines(text, "        index_2(\"1, 2, 3, 4, 5, 6, 7\");"), 2);
    CHECK_EQ(countLines(text, "                cell_rise (\"del_1_7_7\") {"), 1);
    CHECK_EQ(countLines(text, "                rise_power (\"power_outputs_1\") {"), 1);
    CHECK(hasLine(text, "                    values(\"1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, "
                        "1.4000000000, 1.5000000000, 1.6000000000\", \\"));
    CHECK(hasLine(text, "                        \"7.0000000000, 7.1000000000, 7.2000000000, 7.3000000000, "
                        "7.4000000000, 7.5000000000, 7.6000000000\");"));
}

TEST(one_template_per_size) {
    CellView second = squareInverter(2);
    second.name = "fostr__probe_inv_2";
    const std::string text = renderLiberty(library({squareInverter(7), second, squareInverter(7)}));
    CHECK_EQ(countLines(text, "    lu_table_template (\"del_1_7_7\") {"), 1);
    CHECK_EQ(countLines(text, "    lu_table_template (\"del_1_2_2\") {"), 1);
    CHECK_EQ(countLines(text, "    power_lut_template (\"power_outputs_1\") {"), 1);
    CHECK_EQ(countLines(text, "    power_lut_template (\"power_outputs_1_2_2\") {"), 1);
    CHECK_EQ(countLines(text, "                cell_fall (\"del_1_2_2\") {"), 1);
    CHECK_EQ(countLines(text, "                cell_fall (\"del_1_7_7\") {"), 2);
}

TEST(number_formatting) {
    CHECK_EQ(libertyNumber(0.0143656), "0.0143656000");
    CHECK_EQ(libertyNumber(-0.0020153), "-0.0020153000");
    CHECK_EQ(libertyNumber(25), "25.0000000000");
    CHECK_EQ(libertyNumber(-40), "-40.0000000000");
    CHECK_EQ(libertyNumber(1234.5), "1234.5000000000");
    CHECK_EQ(libertyNumber(0), "0.0000000000");

    // the tenth decimal rounds, and a negative value that rounds to zero loses its sign
    CHECK_EQ(libertyNumber(0.00000000006), "0.0000000001");
    CHECK_EQ(libertyNumber(0.00000000004), "0.0000000000");
    CHECK_EQ(libertyNumber(-0.00000000006), "-0.0000000001");
    CHECK_EQ(libertyNumber(-0.00000000004), "0.0000000000");
    CHECK_EQ(libertyNumber(-0.0), "0.0000000000");
}

TEST(corner_in_header) {
    LibraryView view = library({probeInverter()});
    view.name = "fostr__ss_n40C_1v60";
    view.corner = {"ss_n40C_1v60", "ss", 1.6, -40};
    const std::string text = renderLiberty(view);
    CHECK_EQ(check::splitLines(text).at(0), "library (\"fostr__ss_n40C_1v60\") {");
    CHECK(hasLine(text, "    default_operating_conditions : \"ss_n40C_1v60\";"));
    CHECK(hasLine(text, "    operating_conditions (\"ss_n40C_1v60\") {"));
    CHECK(hasLine(text, "        voltage : 1.6000000000;"));
    CHECK(hasLine(text, "        temperature : -40.0000000000;"));
    CHECK(hasLine(text, "    nom_temperature : -40.0000000000;"));
    CHECK(hasLine(text, "    nom_voltage : 1.6000000000;"));
    CHECK(hasLine(text, "    voltage_map(\"VPWR\", 1.6000000000);"));
    CHECK(hasLine(text, "    voltage_map(\"VPB\", 1.6000000000);"));
}

TEST(cell_leakage_power_is_mean_of_states) {
    CellView cell = probeInverter();
    cell.leakage = {{"A", 0.0104}, {"!A", 0.0002}};
    CHECK(hasLine(renderLiberty(library({cell})), "        cell_leakage_power : 0.0053000000;"));
    cell.leakage = {{"!A", 0.0002}, {"A", 0.0104}};
    CHECK(hasLine(renderLiberty(library({cell})), "        cell_leakage_power : 0.0053000000;"));

    cell.leakage = {{"", 0.0071}};
    const std::string text = renderLiberty(library({cell}));
    CHECK(hasLine(text, "        cell_leakage_power : 0.0071000000;"));
    CHECK(text.find("when : \"\"") == std::string::npos);
}

TEST(input_capacitance_is_mean_of_edges) {
    CellView cell = probeInverter();
    cell.inputs[0].riseCapacitance = 0.0024;
    cell.inputs[0].fallCapacitance = 0.0020;
    std::string text = renderLiberty(library({cell}));
    CHECK(hasLine(text, "            capacitance : 0.0022000000;"));
    CHECK(hasLine(text, "            rise_capacitance : 0.0024000000;"));
    CHECK(hasLine(text, "            fall_capacitance : 0.0020000000;"));

    cell.inputs[0].riseCapacitance = 0.0020;
    cell.inputs[0].fallCapacitance = 0.0024;
    text = renderLiberty(library({cell}));
    CHECK(hasLine(text, "            capacitance : 0.0022000000;"));
    CHECK(hasLine(text, "            rise_capacitance : 0.0020000000;"));
    CHECK(hasLine(text, "            fall_capacitance : 0.0024000000;"));
}

TEST(power_values_may_be_negative) {
    CellView cell = probeInverter();
    cell.outputs[0].power[0].risePower.values[1][2] = -0.5;
    CHECK(hasLine(renderLiberty(library({cell})), "                        \"0.0117396000, 0.0162555000, "
                                                  "-0.5000000000\");"));
}

TEST(values_not_matching_index_refused) {
    CellView cell = probeInverter();
    cell.outputs[0].timing[0].cellRise.values.pop_back();
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y", "cell_rise",
                 "1 rows");

    cell = probeInverter();
    cell.outputs[0].timing[0].cellFall.values.push_back({0.1, 0.2, 0.3});
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y", "cell_fall",
                 "3 rows");

    cell = probeInverter();
    cell.outputs[0].power[0].fallPower.values[1].pop_back();
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y",
                 "internal_power from A", "fall_power", "row 1");

    cell = probeAnd();
    cell.outputs[0].timing[0].riseTransition.values[2].push_back(0.5);
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({probeInverter(), cell})), "fostr__probe_and2",
                 "pin X", "timing from A when B", "rise_transition", "row 2");
}

TEST(empty_index_refused) {
    CellView cell = probeInverter();
    cell.outputs[0].timing[0].riseTransition = {{}, {0.001}, {}};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y",
                 "rise_transition", "index_1 is empty");

    cell = probeInverter();
    cell.outputs[0].power[0].risePower = {{0.01}, {}, {{}}};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y", "rise_power",
                 "index_2 is empty");
}

TEST(index_not_increasing_refused) {
    CellView cell = probeInverter();
    cell.outputs[0].timing[0].fallTransition.index1 = {0.5, 0.5};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y",
                 "fall_transition", "index_1 is not strictly increasing");

    cell = probeInverter();
    cell.outputs[0].timing[0].cellRise.index2 = {0.0005, 0.181284, 0.0035653};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y", "cell_rise",
                 "index_2 is not strictly increasing");

    // the smallest step still counts as increasing
    cell = probeInverter();
    cell.outputs[0].timing[0].cellRise.index1 = {0.5, std::nextafter(0.5, 1.0)};
    CHECK(renderLiberty(library({cell})).find("cell_rise") != std::string::npos);
}

TEST(value_not_finite_refused) {
    CellView cell = probeInverter();
    cell.outputs[0].timing[0].cellFall.values[0][1] = kNotANumber;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y", "cell_fall",
                 "not a finite number");

    cell = probeInverter();
    cell.outputs[0].power[0].fallPower.values[1][0] = -kInfinity;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y", "fall_power",
                 "not a finite number");

    cell = probeInverter();
    cell.outputs[0].timing[0].riseTransition.index1[1] = kInfinity;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y",
                 "rise_transition", "index_1", "not a finite number");

    cell = probeInverter();
    cell.inputs[0].maxTransition = kNotANumber;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin A",
                 "max_transition", "not a finite number");

    cell = probeInverter();
    cell.leakage[1].power = kInfinity;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "leakage_power when !A",
                 "not a finite number");

    cell = probeInverter();
    cell.area = kNotANumber;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "area",
                 "not a finite number");
}

TEST(cell_without_leakage_refused) {
    CellView cell = probeInverter();
    cell.leakage.clear();
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "no leakage state");
}

TEST(output_without_function_refused) {
    CellView cell = probeAnd();
    cell.outputs[0].function.clear();
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_and2", "pin X",
                 "empty function");
}

TEST(negative_capacitance_refused) {
    const double justBelowZero = -1e-12;

    CellView cell = probeAnd();
    cell.inputs[1].riseCapacitance = justBelowZero;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_and2", "pin B",
                 "rise_capacitance", "negative");

    cell = probeAnd();
    cell.inputs[0].fallCapacitance = justBelowZero;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_and2", "pin A",
                 "fall_capacitance", "negative");

    cell = probeAnd();
    cell.outputs[0].maxCapacitance = justBelowZero;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_and2", "pin X",
                 "max_capacitance", "negative");

    cell = probeInverter();
    cell.outputs[0].timing[0].cellRise.index2[0] = justBelowZero;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_inv", "pin Y", "cell_rise",
                 "index_2", "negative");

    // zero is a capacitance
    cell = probeAnd();
    cell.inputs[1].riseCapacitance = 0;
    cell.outputs[0].timing[0].cellRise.index2[0] = 0;
    CHECK(hasLine(renderLiberty(library({cell})), "            rise_capacitance : 0.0000000000;"));
}

// the flop's groups and attribute order follow the kit's sky130_fd_sc_hd__dfrtp_1, without its sim_opt lines
TEST(small_flop_library_matches_expected) {
    const std::string text = renderLiberty(library({probeInverter(), probeFlop()}));
    const std::string expected =
        check::readFile(FOSTR_SOURCE_DIR "/tests/cases/characterise/small_flop_library.lib");
    CHECK_LINES(text, expected);
    CHECK(text.find("sim_opt") == std::string::npos);
    CHECK(text.find("scalar") == std::string::npos);
}

TEST(flop_templates_declared_once) {
    const std::string text = renderLiberty(library({probeFlop(), oddFlop(), probeInverter()}));
    CHECK_EQ(templateHeads(text), std::vector<std::string>{
                                      "    power_lut_template (\"power_inputs_1_3\") {",
                                      "    power_lut_template (\"power_inputs_1\") {",
                                      "    power_lut_template (\"power_outputs_1_2_2\") {",
                                      "    power_lut_template (\"power_outputs_1_2_3\") {",
                                      "    lu_table_template (\"constraint_2_0_1\") {",
                                      "    lu_table_template (\"constraint_3_0_1\") {",
                                      "    lu_table_template (\"del_1_2_2\") {",
                                      "    lu_table_template (\"del_1_2_3\") {",
                                      "    lu_table_template (\"vio_2_3_1\") {",
                                      "    lu_table_template (\"vio_3_3_1\") {",
                                  });
    CHECK_EQ(countLines(text, "                fall_constraint (\"vio_3_3_1\") {"), 2);
    CHECK_EQ(countLines(text, "                fall_constraint (\"vio_2_3_1\") {"), 2);

    // the order of the cells does not move a template
    const std::string swapped = renderLiberty(library({probeInverter(), oddFlop(), probeFlop()}));
    CHECK_EQ(header(swapped), header(text));
}

TEST(one_index_table_without_index_2) {
    const std::string text = renderLiberty(library({probeFlop()}));
    CHECK_EQ(group(text, "    lu_table_template (\"constraint_3_0_1\") {"),
             std::vector<std::string>{
                 "    lu_table_template (\"constraint_3_0_1\") {",
                 "        variable_1 : \"related_pin_transition\";",
                 "        index_1(\"1, 2, 3\");",
                 "    }",
             });
    CHECK_EQ(group(text, "    power_lut_template (\"power_inputs_1\") {"),
             std::vector<std::string>{
                 "    power_lut_template (\"power_inputs_1\") {",
                 "        variable_1 : \"input_transition_time\";",
                 "        index_1(\"1, 2, 3, 4, 5, 6, 7\");",
                 "    }",
             });
    CHECK_EQ(group(text, "                rise_constraint (\"constraint_3_0_1\") {"),
             std::vector<std::string>{
                 "                rise_constraint (\"constraint_3_0_1\") {",
                 "                    index_1(\"0.0100000000, 0.0200000000, 0.0300000000\");",
                 "                    values(\"0.1544000000, 0.1644000000, 0.1744000000\");",
                 "                }",
             });

    const std::string odd = renderLiberty(library({oddFlop()}));
    CHECK_EQ(group(odd, "                fall_power (\"power_inputs_1_3\") {"),
             std::vector<std::string>{
                 "                fall_power (\"power_inputs_1_3\") {",
                 "                    index_1(\"0.0100000000, 0.0200000000, 0.0300000000\");",
                 "                    values(\"0.0200000000, 0.0300000000, 0.0400000000\");",
                 "                }",
             });
}

TEST(clear_arc_writes_fall_tables_only) {
    CellView cell = probeFlop();
    OutputPin& q = cell.outputs[0];
    q.timing.erase(q.timing.begin());
    q.power.erase(q.power.begin());
    const std::vector<std::string> pin = group(renderLiberty(library({cell})), "        pin (\"Q\") {");
    CHECK(mentions(pin, "cell_fall (\"del_1_2_2\")"));
    CHECK(mentions(pin, "fall_transition (\"del_1_2_2\")"));
    CHECK(mentions(pin, "fall_power (\"power_outputs_1_2_2\")"));
    CHECK(mentions(pin, "timing_type : \"clear\";"));
    CHECK(mentions(pin, "timing_sense : \"positive_unate\";"));
    CHECK(!mentions(pin, "cell_rise"));
    CHECK(!mentions(pin, "rise_transition"));
    CHECK(!mentions(pin, "rise_power"));
}

TEST(flop_without_clear_has_no_clear_line) {
    CellView cell = probeFlop();
    cell.flop->clear.clear();
    CHECK_EQ(group(renderLiberty(library({cell})), "        ff (\"IQ\",\"IQ_N\") {"),
             std::vector<std::string>{
                 "        ff (\"IQ\",\"IQ_N\") {",
                 "            clocked_on : \"CLK\";",
                 "            next_state : \"D\";",
                 "        }",
             });
}

TEST(chained_flop_writes_a_group_a_stage) {
    const std::string text = renderLiberty(library({probeSync()}));
    const std::vector<std::string> cell = group(text, "    cell (\"fostr__probe_sync2\") {");
    auto first = std::find(cell.begin(), cell.end(), "        cell_leakage_power : 0.0146110500;");
    auto last = std::find(cell.begin(), cell.end(), "        pg_pin (\"VGND\") {");
    CHECK(first != cell.end() && last != cell.end());
    if (first == cell.end() || last == cell.end()) return;
    CHECK_EQ(std::vector<std::string>(first + 1, last), std::vector<std::string>{
                                                            "        ff (\"IQ1\",\"IQ1N\") {",
                                                            "            clocked_on : \"CLK\";",
                                                            "            next_state : \"A\";",
                                                            "        }",
                                                            "        ff (\"IQ2\",\"IQ2N\") {",
                                                            "            clocked_on : \"CLK\";",
                                                            "            next_state : \"IQ1\";",
                                                            "        }",
                                                        });
    CHECK(hasLine(text, "            function : \"IQ2\";"));
    CHECK(!mentions(cell, "IQ_N"));
    CHECK(mentions(group(text, "        pin (\"A\") {"), "timing_type : \"setup_rising\";"));
    CHECK(mentions(group(text, "        pin (\"A\") {"), "timing_type : \"hold_rising\";"));
    CHECK(mentions(group(text, "        pin (\"CLK\") {"), "timing_type : \"min_pulse_width\";"));
    CHECK(mentions(group(text, "        pin (\"Q\") {"), "timing_type : \"rising_edge\";"));

    // a third stage with a clear, which every stage takes
    CellView reset = probeSync();
    reset.flop = Flop{"CLK", "A", "!RESET_B", 3};
    reset.inputs.push_back(probeFlop().inputs.back());
    const std::vector<std::string> third = group(renderLiberty(library({reset})), "        ff (\"IQ3\",\"IQ3N\") {");
    CHECK_EQ(third, std::vector<std::string>{
                        "        ff (\"IQ3\",\"IQ3N\") {",
                        "            clear : \"!RESET_B\";",
                        "            clocked_on : \"CLK\";",
                        "            next_state : \"IQ2\";",
                        "        }",
                    });
    CHECK(mentions(group(renderLiberty(library({reset})), "        ff (\"IQ1\",\"IQ1N\") {"), "clear : \"!RESET_B\";"));
}

TEST(flop_without_a_stage_refused) {
    CellView cell = probeSync();
    cell.flop->stages = 0;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_sync2", "ff",
                 "0 stages, where one or more are needed");
    cell.flop->stages = -1;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "-1 stages");
}

TEST(negative_constraint_values_written) {
    const std::string text = renderLiberty(library({probeFlop()}));
    CHECK(hasLine(text, "                    values(\"-2.0395000000, -1.9395000000, -1.8395000000\", \\"));
    CHECK(hasLine(text, "                        \"-0.0322000000, 0.0678000000, 0.1678000000\");"));
    CHECK(hasLine(text, "                    values(\"-0.0608000000, -0.0508000000, -0.0408000000, -0.0308000000, "
                        "-0.0208000000, -0.0108000000, -0.0008000000\");"));
}

TEST(constraint_without_tables_refused) {
    CellView cell = probeFlop();
    pinNamed(cell, "D").constraints[0].riseConstraint = {};
    CHECK(hasLine(renderLiberty(library({cell})), "                timing_type : \"setup_rising\";"));
    pinNamed(cell, "D").constraints[0].fallConstraint = {};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin D",
                 "timing setup_rising from CLK", "neither rise_constraint nor fall_constraint");

    cell = probeFlop();
    pinNamed(cell, "CLK").pulseWidths[0].fallConstraint = {};
    CHECK(hasLine(renderLiberty(library({cell})), "                related_output_pin : \"Q\";"));
    pinNamed(cell, "CLK").pulseWidths[0].riseConstraint = {};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin CLK",
                 "min_pulse_width", "neither rise_constraint nor fall_constraint");
}

TEST(one_index_table_with_two_rows_refused) {
    CellView cell = probeFlop();
    Table& pulse = pinNamed(cell, "CLK").pulseWidths[0].riseConstraint;
    pulse.values.push_back(pulse.values[0]);
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin CLK",
                 "min_pulse_width, rise_constraint", "2 rows of values for a table of one index");

    cell = probeFlop();
    pinNamed(cell, "D").power[0].fallPower.values.clear();
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin D",
                 "internal_power, fall_power", "0 rows of values for a table of one index");

    cell = probeFlop();
    pinNamed(cell, "RESET_B").power[0].risePower.values[0].pop_back();
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin RESET_B",
                 "rise_power", "row 0 holds 6 values for 7 entries of index_1");

    cell = probeFlop();
    pinNamed(cell, "RESET_B").pulseWidths[0].fallConstraint.index2 = {0.001};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin RESET_B",
                 "fall_constraint", "index_2 is given for a table of one index");

    // the public check, which the Verilog writer relies on, still wants two indices
    CHECK_THROWS(std::invalid_argument, checkTable(slewTable(3, 0.1), "probe"), "probe", "index_2 is empty");
}

TEST(constraint_value_not_finite_refused) {
    CellView cell = probeFlop();
    pinNamed(cell, "D").constraints[1].fallConstraint.values[2][0] = kNotANumber;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin D",
                 "timing hold_rising from CLK, fall_constraint", "row 2", "not a finite number");

    cell = probeFlop();
    pinNamed(cell, "RESET_B").pulseWidths[0].fallConstraint.values[0][1] = -kInfinity;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin RESET_B",
                 "min_pulse_width, fall_constraint", "not a finite number");

    cell = probeFlop();
    pinNamed(cell, "CLK").power[0].risePower.index1[6] = kInfinity;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin CLK",
                 "rise_power, index_1", "not a finite number");
}

TEST(flop_clock_not_an_input_refused) {
    CellView cell = probeFlop();
    cell.flop->clockedOn = "Q";
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp",
                 "clocked_on \"Q\" names no input pin");

    cell.flop->clockedOn.clear();
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp",
                 "clocked_on \"\" names no input pin");

    cell = probeFlop();
    cell.flop->nextState.clear();
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp",
                 "next_state is empty");
}

TEST(clock_pin_not_flagged_refused) {
    CellView cell = probeFlop();
    pinNamed(cell, "CLK").clock = false;
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin CLK",
                 "not flagged as a clock");

    // a clock that no ff names is written as flagged
    cell = probeInverter();
    cell.inputs[0].clock = true;
    CHECK(hasLine(renderLiberty(library({cell})), "            clock : \"true\";"));
}

TEST(absent_table_refused_where_required) {
    CellView cell = probeFlop();
    cell.outputs[0].timing[0].cellRise = {};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin Q",
                 "timing from CLK, cell_rise", "index_1 is empty");

    cell = probeFlop();
    cell.outputs[0].timing[1].fallTransition = {};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin Q",
                 "timing from RESET_B, fall_transition", "index_1 is empty");

    cell = probeFlop();
    cell.outputs[0].power[0].risePower = {};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin Q",
                 "internal_power from CLK, rise_power", "index_1 is empty");

    cell = probeFlop();
    cell.outputs[0].power[1].fallPower = {};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin Q",
                 "internal_power from RESET_B, fall_power", "index_1 is empty");

    cell = probeFlop();
    pinNamed(cell, "D").power[0].risePower = {};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin D",
                 "internal_power, rise_power", "index_1 is empty");

    // an absent table holds nothing else
    cell = probeFlop();
    cell.outputs[0].timing[1].cellRise.values = {{0.1}};
    CHECK_THROWS(std::invalid_argument, renderLiberty(library({cell})), "fostr__probe_dfrtp", "pin Q",
                 "timing from RESET_B, cell_rise", "index_1 is empty, yet the table holds index_2 or values");
}

TEST(write_text_round_trip) {
    const std::string path = "liberty_test_written.lib";
    const std::string text = renderLiberty(library({probeInverter()}));
    writeText(path, text);
    CHECK_EQ(check::readFile(path), text);
}

TEST(write_text_to_missing_folder_refused) {
    CHECK_THROWS(std::runtime_error, writeText("no_such_folder/fostr.lib", "library"), "no_such_folder/fostr.lib");
}

TEST_MAIN()
