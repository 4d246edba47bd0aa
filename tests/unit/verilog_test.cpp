#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/verilog.h"
#include "check.h"

using namespace fostr::characterise;

namespace {

void near(double actual, double expected, int line) {
    if (std::fabs(actual - expected) <= 1e-12) return;
    std::ostringstream text;
    text.precision(15);
    text << "got " << actual << ", expected " << expected;
    check::fail(__FILE__, line, text.str());
}

// values[i][j] = base + i / 100 + j / 1000, so that a neighbour of the middle differs from it
Table grid(std::size_t rows, std::size_t columns, double base) {
    Table table;
    for (std::size_t i = 0; i < rows; ++i) table.index1.push_back(0.01 * (i + 1));
    for (std::size_t j = 0; j < columns; ++j) table.index2.push_back(0.001 * (j + 1));
    table.values.assign(rows, std::vector<double>(columns));
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t j = 0; j < columns; ++j) table.values[i][j] = base + i / 100.0 + j / 1000.0;
    return table;
}

TimingArc arc(const std::string& relatedPin, std::size_t rows, std::size_t columns, double riseBase,
              double fallBase) {
    TimingArc timing;
    timing.relatedPin = relatedPin;
    timing.sense = "negative_unate";
    timing.cellRise = grid(rows, columns, riseBase);
    timing.cellFall = grid(rows, columns, fallBase);
    timing.riseTransition = grid(rows, columns, 5);
    timing.fallTransition = grid(rows, columns, 6);
    return timing;
}

// a two-input cell whose arcs from A and B differ by 0.5 ns at every corner
LibraryView corner(const std::string& name, double riseBase, double fallBase, std::size_t rows = 7,
                   std::size_t columns = 7) {
    CellView cell;
    cell.name = "fostr__probe_nand2";
    cell.leakage = {{"", 0.001}};
    cell.inputs = {{"A", 0.002, 0.002, 1.5}, {"B", 0.002, 0.002, 1.5}};
    OutputPin output{"Y", "(!(A&B))", 0.2, 1.5, {}, {}};
    output.timing.push_back(arc("A", rows, columns, riseBase, fallBase));
    output.timing.push_back(arc("B", rows, columns, riseBase + 0.5, fallBase + 0.5));
    cell.outputs.push_back(output);

    CellView other;
    other.name = "fostr__probe_other";

    LibraryView library;
    library.name = "fostr__" + name;
    library.corner = {name, name.substr(0, 2), 1.8, 25};
    library.cells = {other, cell};
    return library;
}

LibraryView fast() { return corner("ff_n40C_1v95", 0.1, 0.15); }
LibraryView typical() { return corner("tt_025C_1v80", 0.2, 0.25); }
LibraryView slow() { return corner("ss_100C_1v60", 0.4, 0.45); }

// 3 by 3 constraint tables, base + i / 100 + j / 1000, and pulse widths base + i / 100
Table constraint(double base) { return grid(3, 3, base); }

Table pulse(double base) {
    Table table;
    table.index1 = {0.01, 0.5, 1.5};
    table.values = {{base, base + 0.01, base + 0.02}};
    return table;
}

InputPin inputPin(const std::string& name, double capacitance) {
    InputPin pin;
    pin.name = name;
    pin.riseCapacitance = pin.fallCapacitance = capacitance;
    pin.maxTransition = 1.5;
    return pin;
}

// a two-stage synchroniser whose every figure moves by step from one corner to the next
LibraryView syncCorner(const std::string& name, double step) {
    InputPin data = inputPin("A", 0.01);
    data.constraints = {{"CLK", "setup_rising", constraint(0.4 + step), constraint(0.3 + step)},
                        {"CLK", "hold_rising", constraint(-0.2 - step), constraint(-0.1 - step)}};
    InputPin clock = inputPin("CLK", 0.002);
    clock.clock = true;
    clock.pulseWidths = {{"Q", pulse(0.15 + step), pulse(0.25 + step)}};

    TimingArc clocked = arc("CLK", 7, 7, 0.3 + step, 0.35 + step);
    clocked.sense = "non_unate";
    clocked.type = "rising_edge";

    CellView cell;
    cell.name = "fostr__probe_sync2";
    cell.flop = Flop{"CLK", "A", "", 2};
    cell.leakage = {{"", 0.001}};
    cell.inputs = {data, clock};
    OutputPin output{"Q", "IQ2", 0.2, 1.5, {clocked}, {}};
    cell.outputs.push_back(output);

    LibraryView library = corner(name, 0.2, 0.25);
    library.cells.push_back(cell);
    return library;
}

LibraryView syncFast() { return syncCorner("ff_n40C_1v95", 0); }
LibraryView syncTypical() { return syncCorner("tt_025C_1v80", 0.1); }
LibraryView syncSlow() { return syncCorner("ss_100C_1v60", 0.3); }

CellView& syncOf(LibraryView& library) { return library.cells.back(); }

const char* const kSync = "fostr__probe_sync2";

TimingArc& arcOf(LibraryView& library, std::size_t index) { return library.cells[1].outputs[0].timing[index]; }

const char* const kCell = "fostr__probe_nand2";

const char* const kSource =
    "`timescale 1ns / 1ps\n"
    "/* module shadow; endmodule */\n"
    "module fostr__probe_nand2 (\n"
    "    output wire Y,\n"
    "    input  wire A,\n"
    "    input  wire B\n"
    ");\n"
    "\n"
    "    assign Y = ~(A & B);  // a specify block follows\n"
    "\n"
    "endmodule\n";

}  // namespace

// [3][3] of a 7x7 table, between neighbours that differ from it in both directions
TEST(specify_delays_take_middle_entry) {
    std::vector<PathDelay> delays = specifyDelays(kCell, fast(), typical(), slow());
    CHECK_EQ(delays.size(), std::size_t{2});
    if (delays.size() != 2) return;

    CHECK_EQ(delays[0].input, "A");
    CHECK_EQ(delays[0].output, "Y");
    near(delays[0].rise[1], 0.2 + 0.03 + 0.003, __LINE__);
    near(delays[0].fall[1], 0.25 + 0.03 + 0.003, __LINE__);
    near(delays[0].rise[1], typical().cells[1].outputs[0].timing[0].cellRise.values[3][3], __LINE__);

    CHECK_EQ(delays[1].input, "B");
    CHECK_EQ(delays[1].output, "Y");
    near(delays[1].rise[1], 0.7 + 0.03 + 0.003, __LINE__);
    near(delays[1].fall[1], 0.75 + 0.03 + 0.003, __LINE__);
}

// n/2 of each index: [1][1] of 2x3, [2][1] of 4x2, [0][0] of 1x1
TEST(specify_delays_middle_of_other_sizes) {
    struct Case {
        std::size_t rows, columns;
        double offset;
    };
    for (Case size : {Case{2, 3, 0.011}, Case{4, 2, 0.021}, Case{1, 1, 0}}) {
        std::vector<PathDelay> delays =
            specifyDelays(kCell, corner("ff_n40C_1v95", 0.1, 0.15, size.rows, size.columns),
                          corner("tt_025C_1v80", 0.2, 0.25, size.rows, size.columns),
                          corner("ss_100C_1v60", 0.4, 0.45, size.rows, size.columns));
        CHECK_EQ(delays.size(), std::size_t{2});
        if (delays.empty()) continue;
        near(delays[0].rise[1], 0.2 + size.offset, __LINE__);
        near(delays[0].fall[1], 0.25 + size.offset, __LINE__);
    }
}

TEST(specify_delays_corner_slots) {
    std::vector<PathDelay> delays = specifyDelays(kCell, fast(), typical(), slow());
    CHECK_EQ(delays.size(), std::size_t{2});
    if (delays.empty()) return;
    near(delays[0].rise[0], 0.133, __LINE__);
    near(delays[0].rise[1], 0.233, __LINE__);
    near(delays[0].rise[2], 0.433, __LINE__);
    near(delays[0].fall[0], 0.183, __LINE__);
    near(delays[0].fall[1], 0.283, __LINE__);
    near(delays[0].fall[2], 0.483, __LINE__);

    // the slots follow the arguments, not the size of the values
    delays = specifyDelays(kCell, slow(), typical(), fast());
    CHECK_EQ(delays.size(), std::size_t{2});
    if (delays.empty()) return;
    near(delays[0].rise[0], 0.433, __LINE__);
    near(delays[0].rise[2], 0.133, __LINE__);
    near(delays[0].fall[0], 0.483, __LINE__);
    near(delays[0].fall[2], 0.183, __LINE__);
}

TEST(specify_delays_skip_other_arc_types) {
    LibraryView typicalCorner = typical();
    TimingArc clocked = arcOf(typicalCorner, 0);
    clocked.relatedPin = "CLK";
    clocked.type = "rising_edge";
    typicalCorner.cells[1].outputs[0].timing.push_back(clocked);

    std::vector<PathDelay> delays = specifyDelays(kCell, fast(), typicalCorner, slow());
    CHECK_EQ(delays.size(), std::size_t{2});
    for (const PathDelay& path : delays) CHECK(path.input != "CLK");
}

TEST(missing_cell_refused) {
    LibraryView empty = fast();
    empty.cells.erase(empty.cells.begin() + 1);
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, empty, typical(), slow()), kCell,
                 "fostr__ff_n40C_1v95");

    empty = typical();
    empty.cells.erase(empty.cells.begin() + 1);
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, fast(), empty, slow()), kCell, "fostr__tt_025C_1v80");

    empty = slow();
    empty.cells.erase(empty.cells.begin() + 1);
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, fast(), typical(), empty), kCell, "fostr__ss_100C_1v60");

    CHECK_THROWS(std::invalid_argument, specifyDelays("fostr__absent_inv", fast(), typical(), slow()),
                 "fostr__absent_inv");
}

TEST(missing_arc_refused) {
    LibraryView lacking = fast();
    lacking.cells[1].outputs[0].timing.pop_back();
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, lacking, typical(), slow()), kCell, "B to Y",
                 "missing from library fostr__ff_n40C_1v95");

    lacking = slow();
    lacking.cells[1].outputs[0].timing.erase(lacking.cells[1].outputs[0].timing.begin());
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, fast(), typical(), lacking), kCell, "A to Y",
                 "missing from library fostr__ss_100C_1v60");

    // an arc of another condition is another arc
    LibraryView conditioned = typical();
    arcOf(conditioned, 0).when = "B";
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, fast(), conditioned, slow()), kCell, "A to Y when B",
                 "missing from library fostr__ff_n40C_1v95");
}

TEST(arcs_disagree_refused) {
    LibraryView extra = fast();
    TimingArc third = arcOf(extra, 0);
    third.relatedPin = "C";
    extra.cells[1].outputs[0].timing.push_back(third);
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, extra, typical(), slow()), kCell, "C to Y",
                 "fostr__ff_n40C_1v95", "fostr__tt_025C_1v80 lacks");

    extra = slow();
    extra.cells[1].outputs[0].timing.push_back(third);
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, fast(), typical(), extra), kCell, "C to Y",
                 "fostr__ss_100C_1v60", "fostr__tt_025C_1v80 lacks");
}

TEST(arcs_of_one_path_refused) {
    LibraryView conditioned = typical();
    TimingArc second = arcOf(conditioned, 0);
    arcOf(conditioned, 0).when = "B";
    second.when = "!B";
    conditioned.cells[1].outputs[0].timing.push_back(second);
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, fast(), conditioned, slow()), kCell, "A to Y",
                 "more than one combinational arc");
}

TEST(unreadable_table_refused) {
    LibraryView broken = slow();
    arcOf(broken, 1).cellRise.values[6].pop_back();
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, fast(), typical(), broken), kCell,
                 "fostr__ss_100C_1v60", "timing from B", "cell_rise", "row 6");

    broken = fast();
    arcOf(broken, 0).cellFall.values[0][0] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(std::invalid_argument, specifyDelays(kCell, broken, typical(), slow()), kCell,
                 "fostr__ff_n40C_1v95", "timing from A", "cell_fall", "not a finite number");
}

TEST(clocked_delays_take_middle_entry) {
    std::vector<PathDelay> delays = clockedDelays(kSync, syncFast(), syncTypical(), syncSlow());
    CHECK_EQ(delays.size(), std::size_t{1});
    if (delays.empty()) return;
    CHECK_EQ(delays[0].input, std::string("CLK"));
    CHECK_EQ(delays[0].output, std::string("Q"));
    CHECK_EQ(delays[0].edge, std::string("posedge"));
    CHECK_EQ(delays[0].data, std::string("A"));
    near(delays[0].rise[0], 0.333, __LINE__);
    near(delays[0].rise[1], 0.433, __LINE__);
    near(delays[0].rise[2], 0.633, __LINE__);
    near(delays[0].fall[0], 0.383, __LINE__);
    near(delays[0].fall[2], 0.683, __LINE__);

    // no combinational path, and no clocked path in a combinational cell
    CHECK(specifyDelays(kSync, syncFast(), syncTypical(), syncSlow()).empty());
    CHECK(clockedDelays(kCell, fast(), typical(), slow()).empty());
}

TEST(clocked_delays_refused_without_the_data) {
    LibraryView plain = syncTypical();
    syncOf(plain).flop.reset();
    CHECK_THROWS(std::invalid_argument, clockedDelays(kSync, syncFast(), plain, syncSlow()), kSync, "CLK to Q",
                 "ff group whose next_state is a pin");
    syncOf(plain).flop = Flop{"CLK", "(A&B)", "", 1};
    CHECK_THROWS(std::invalid_argument, clockedDelays(kSync, syncFast(), plain, syncSlow()), kSync,
                 "ff group whose next_state is a pin");

    LibraryView falling = syncSlow();
    syncOf(falling).outputs[0].timing[0].type = "falling_edge";
    CHECK_THROWS(std::invalid_argument, clockedDelays(kSync, syncFast(), syncTypical(), falling), kSync, "CLK to Q",
                 "missing from library fostr__ss_100C_1v60");
}

TEST(timing_checks_take_middle_entry) {
    std::vector<TimingCheck> checks = timingChecks(kSync, syncFast(), syncTypical(), syncSlow());
    CHECK_EQ(checks.size(), std::size_t{4});
    if (checks.size() != 4) return;
    CHECK_EQ(checks[0].task, std::string("$setuphold"));
    CHECK_EQ(checks[0].reference, std::string("posedge CLK"));
    CHECK_EQ(checks[0].data, std::string("posedge A"));
    near(checks[0].first[0], 0.411, __LINE__);
    near(checks[0].first[1], 0.511, __LINE__);
    near(checks[0].first[2], 0.711, __LINE__);
    near(checks[0].second[0], -0.189, __LINE__);
    near(checks[0].second[2], -0.489, __LINE__);
    CHECK_EQ(checks[1].data, std::string("negedge A"));
    near(checks[1].first[1], 0.411, __LINE__);
    near(checks[1].second[1], -0.189, __LINE__);
    CHECK_EQ(checks[2].task, std::string("$width"));
    CHECK_EQ(checks[2].reference, std::string("posedge CLK"));
    CHECK(checks[2].data.empty());
    near(checks[2].first[0], 0.16, __LINE__);
    near(checks[2].first[2], 0.46, __LINE__);
    CHECK_EQ(checks[3].reference, std::string("negedge CLK"));
    near(checks[3].first[1], 0.36, __LINE__);

    // the corners' slots follow the arguments
    checks = timingChecks(kSync, syncSlow(), syncTypical(), syncFast());
    near(checks[0].first[0], 0.711, __LINE__);
    near(checks[0].first[2], 0.411, __LINE__);
    CHECK(timingChecks(kCell, fast(), typical(), slow()).empty());
}

TEST(timing_checks_of_clear_pulses_and_one_edge) {
    LibraryView libraries[3] = {syncFast(), syncTypical(), syncSlow()};
    for (LibraryView& library : libraries) {
        InputPin reset = inputPin("RESET_B", 0.003);
        reset.constraints = {{"CLK", "recovery_rising", constraint(-0.2), {}}, {"CLK", "removal_rising", constraint(0.5), {}}};
        reset.pulseWidths = {{"Q", {}, pulse(0.3)}};
        syncOf(library).inputs.push_back(reset);
        syncOf(library).inputs[0].constraints[0].fallConstraint = {};
        syncOf(library).inputs[0].constraints[1].fallConstraint = {};
    }
    std::vector<TimingCheck> checks = timingChecks(kSync, libraries[0], libraries[1], libraries[2]);
    CHECK_EQ(checks.size(), std::size_t{5});
    if (checks.size() != 5) return;
    CHECK_EQ(checks[0].data, std::string("posedge A"));
    CHECK_EQ(checks[3].task, std::string("$recrem"));
    CHECK_EQ(checks[3].reference, std::string("posedge RESET_B"));
    CHECK_EQ(checks[3].data, std::string("posedge CLK"));
    near(checks[3].first[1], -0.189, __LINE__);
    near(checks[3].second[1], 0.511, __LINE__);
    CHECK_EQ(checks[4].reference, std::string("negedge RESET_B"));
    near(checks[4].first[1], 0.31, __LINE__);
}

TEST(timing_checks_refused_when_incomplete) {
    LibraryView lone = syncTypical();
    syncOf(lone).inputs[0].constraints.pop_back();
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, syncFast(), lone, syncSlow()), kSync,
                 "pin A: setup_rising from CLK has no hold_rising");

    lone = syncTypical();
    syncOf(lone).inputs[0].constraints.erase(syncOf(lone).inputs[0].constraints.begin());
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, syncFast(), lone, syncSlow()), kSync,
                 "hold_rising from CLK has no setup_rising");

    LibraryView odd = syncTypical();
    syncOf(odd).inputs[0].constraints[0].type = "nochange_high_high";
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, syncFast(), odd, syncSlow()), kSync,
                 "nochange_high_high from CLK is no constraint that a timing check can hold");

    LibraryView lacking = syncSlow();
    syncOf(lacking).inputs[0].constraints.pop_back();
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, syncFast(), syncTypical(), lacking), kSync,
                 "hold_rising of A from CLK is missing from library fostr__ss_100C_1v60");

    lacking = syncFast();
    syncOf(lacking).inputs[1].pulseWidths.clear();
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, lacking, syncTypical(), syncSlow()), kSync,
                 "min_pulse_width of CLK is missing from library fostr__ff_n40C_1v95");

    lacking = syncFast();
    syncOf(lacking).inputs.pop_back();
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, lacking, syncTypical(), syncSlow()), kSync,
                 "pin CLK is missing from library fostr__ff_n40C_1v95");

    LibraryView extra = syncSlow();
    syncOf(extra).inputs[0].constraints[0].relatedPin = "CLK2";
    syncOf(extra).inputs[0].constraints[1].relatedPin = "CLK2";
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, syncFast(), syncTypical(), extra), kSync,
                 "missing from library fostr__ss_100C_1v60");

    LibraryView broken = syncFast();
    syncOf(broken).inputs[1].pulseWidths[0].riseConstraint.values[0].pop_back();
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, broken, syncTypical(), syncSlow()), kSync,
                 "fostr__ff_n40C_1v95", "min_pulse_width, rise_constraint", "row 0 holds 2 values for 3 entries");

    broken = syncSlow();
    syncOf(broken).inputs[0].constraints[1].riseConstraint.values[1][1] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(std::invalid_argument, timingChecks(kSync, syncFast(), syncTypical(), broken), kSync,
                 "fostr__ss_100C_1v60", "hold_rising, rise_constraint", "not a finite number");
}

TEST(render_synchroniser_source) {
    const std::string source = check::readFile(FOSTR_SOURCE_DIR "/cells/fostr__schmitt_sync2_1.v");
    const std::string expected =
        check::readFile(FOSTR_SOURCE_DIR "/tests/cases/characterise/fostr__schmitt_sync2_1.v");
    PathDelay path{"CLK", "Q", {0.2731, 0.3702, 0.5894}, {0.2655, 0.3614, 0.5733}, "posedge", "A"};
    std::vector<TimingCheck> checks = {
        {"$setuphold", "posedge CLK", "posedge A", {0.3012, 0.4197, 0.7355}, {-0.2214, -0.3058, -0.5349}},
        {"$setuphold", "posedge CLK", "negedge A", {0.2688, 0.3741, 0.6553}, {-0.1807, -0.2499, -0.4371}},
        {"$width", "posedge CLK", "", {0.1402, 0.1963, 0.3318}, {}},
        {"$width", "negedge CLK", "", {0.1877, 0.2576, 0.4302}, {}},
    };
    CHECK_LINES(renderVerilog(source, {path},
                              "generated by fostr-characterise from cells/fostr__schmitt_sync2_1.v; do not edit",
                              checks),
                expected);
}

TEST(render_of_unusable_checks_refused) {
    PathDelay path{"CLK", "Q", {1, 2, 3}, {4, 5, 6}, "posedge", "A"};
    TimingCheck check{"$setuphold", "posedge CLK", "posedge A", {1, 2, 3}, {-1, -2, -3}};
    CHECK(renderVerilog(kSource, {path}, "note", {check}).find("$setuphold(posedge CLK, posedge A, "
                                                              "1.0000:2.0000:3.0000, -1.0000:-2.0000:-3.0000);") !=
          std::string::npos);

    TimingCheck broken = check;
    broken.second[2] = std::numeric_limits<double>::infinity();
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {path}, "note", {broken}), "$setuphold on posedge CLK",
                 "not a finite number");
    broken = check;
    broken.data.clear();
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {path}, "note", {broken}), "has no data event");
    broken = {"$width", "posedge CLK", "posedge A", {1, 2, 3}, {}};
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {path}, "note", {broken}), "has a data event");
    broken = {"$period", "posedge CLK", "", {1, 2, 3}, {}};
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {path}, "note", {broken}),
                 "$period is not $setuphold, $recrem or $width");

    PathDelay odd = path;
    odd.edge = "anyedge";
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {odd}, "note"), "CLK to Q", "edge anyedge");
    odd = path;
    odd.data = "";
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {odd}, "note"), "CLK to Q", "names no data pin");

    // checks alone make no specify block
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {}, "note", {check}), "no path delays");
}

TEST(render_inserts_block) {
    PathDelay first{"A", "Y", {0.0201, 0.0903, 0.2187}, {0.0183, 0.0983, 0.245}};
    PathDelay second{"B", "Y", {0.1, 0.2, 0.3}, {0.4, 0.5, 0.6}};
    const std::string expected =
        "// generated by fostr-characterise; do not edit\n"
        "`timescale 1ns / 1ps\n"
        "/* module shadow; endmodule */\n"
        "module fostr__probe_nand2 (\n"
        "    output wire Y,\n"
        "    input  wire A,\n"
        "    input  wire B\n"
        ");\n"
        "\n"
        "    assign Y = ~(A & B);  // a specify block follows\n"
        "\n"
        "    specify\n"
        "        (A => Y) = (0.0201:0.0903:0.2187, 0.0183:0.0983:0.2450);\n"
        "        (B => Y) = (0.1000:0.2000:0.3000, 0.4000:0.5000:0.6000);\n"
        "    endspecify\n"
        "\n"
        "endmodule\n";
    CHECK_LINES(renderVerilog(kSource, {first, second}, "generated by fostr-characterise; do not edit"), expected);
}

TEST(render_follows_body_indent) {
    const std::string source =
        "module probe (output wire Y, input wire A);\n"
        "\tassign Y = ~A;\n"
        "endmodule\n";
    const std::string expected =
        "// note\n"
        "module probe (output wire Y, input wire A);\n"
        "\tassign Y = ~A;\n"
        "\n"
        "\tspecify\n"
        "\t\t(A => Y) = (1.0000:2.0000:3.0000, 4.0000:5.0000:6.0000);\n"
        "\tendspecify\n"
        "\n"
        "endmodule\n";
    PathDelay path{"A", "Y", {1, 2, 3}, {4, 5, 6}};
    CHECK_LINES(renderVerilog(source, {path}, "note"), expected);

    const std::string flat = "module probe (output wire Y, input wire A);\nassign Y = ~A; endmodule\n";
    const std::string flatExpected =
        "// note\n"
        "module probe (output wire Y, input wire A);\n"
        "assign Y = ~A; \n"
        "\n"
        "specify\n"
        "    (A => Y) = (1.0000:2.0000:3.0000, 4.0000:5.0000:6.0000);\n"
        "endspecify\n"
        "\n"
        "endmodule\n";
    CHECK_LINES(renderVerilog(flat, {path}, "note"), flatExpected);
}

TEST(render_schmitt_inverter_source) {
    const std::string source = check::readFile(FOSTR_SOURCE_DIR "/cells/fostr__schmitt_inv_1.v");
    const std::string expected = check::readFile(FOSTR_SOURCE_DIR "/tests/cases/characterise/fostr__schmitt_inv_1.v");
    PathDelay path{"A", "Y", {0.0201, 0.0903, 0.2187}, {0.0183, 0.0983, 0.2450}};
    CHECK_LINES(renderVerilog(source, {path},
                              "generated by fostr-characterise from cells/fostr__schmitt_inv_1.v; do not edit"),
                expected);
}

TEST(render_delay_formatting) {
    const std::string source = "module probe (output wire Y, input wire A);\n    assign Y = ~A;\nendmodule\n";
    PathDelay path{"A", "Y", {0.00004, 0.00005, 1.23456}, {-0.00004, -0.0125, 12.5}};
    const std::string text = renderVerilog(source, {path}, "note");
    CHECK(text.find("        (A => Y) = (0.0000:0.0001:1.2346, 0.0000:-0.0125:12.5000);\n") != std::string::npos);
}

TEST(render_without_endmodule_refused) {
    PathDelay path{"A", "Y", {1, 2, 3}, {4, 5, 6}};
    CHECK_THROWS(std::invalid_argument,
                 renderVerilog("module probe (output wire Y, input wire A);\n    assign Y = ~A;\n", {path}, "note"),
                 "probe", "no endmodule");
    CHECK_THROWS(std::invalid_argument,
                 renderVerilog("module probe (output wire Y, input wire A);\n    assign Y = ~A;\n// endmodule\n",
                               {path}, "note"),
                 "probe", "no endmodule");
    CHECK_THROWS(std::invalid_argument, renderVerilog("", {path}, "note"), "no endmodule");
}

TEST(render_of_two_modules_refused) {
    PathDelay path{"A", "Y", {1, 2, 3}, {4, 5, 6}};
    const std::string two = std::string(kSource) + "module second (output wire Z);\n    assign Z = 1'b0;\nendmodule\n";
    CHECK_THROWS(std::invalid_argument, renderVerilog(two, {path}, "note"), "2 modules");
}

TEST(render_of_source_with_specify_refused) {
    PathDelay path{"A", "Y", {1, 2, 3}, {4, 5, 6}};
    const std::string timed = renderVerilog(kSource, {path}, "note");
    CHECK_THROWS(std::invalid_argument, renderVerilog(timed, {path}, "note"), "fostr__probe_nand2",
                 "already has a specify block");
}

TEST(render_of_unusable_delays_refused) {
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {}, "note"), "no path delays");

    PathDelay path{"B", "Y", {1, 2, 3}, {4, 5, std::numeric_limits<double>::infinity()}};
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {path}, "note"), "B to Y", "not a finite number");

    path = {"B", "Y", {std::numeric_limits<double>::quiet_NaN(), 2, 3}, {4, 5, 6}};
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {path}, "note"), "B to Y", "not a finite number");
}

TEST(render_with_note_of_two_lines_refused) {
    PathDelay path{"A", "Y", {1, 2, 3}, {4, 5, 6}};
    CHECK_THROWS(std::invalid_argument, renderVerilog(kSource, {path}, "first\nsecond"), "single line");
}

TEST_MAIN()
