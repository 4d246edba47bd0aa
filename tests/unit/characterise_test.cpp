#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "characterise/cells.h"
#include "characterise/characterise.h"
#include "characterise/decks.h"
#include "characterise/measurements.h"
#include "characterise/pool.h"
#include "characterise/tables.h"
#include "check.h"

using namespace fostr::characterise;
namespace fs = std::filesystem;

namespace {

const std::string kCases = FOSTR_CASES;

bool near(double actual, double expected, double tolerance = 1e-9) {
    return std::abs(actual - expected) <= tolerance * std::max(1.0, std::abs(expected));
}

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("fostr_characterise_test_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// one slew, one load
CellSpec pointCell() {
    CellSpec cell;
    cell.name = "probe";
    cell.inputs = {"A"};
    cell.outputs = {{"Y", "(!A)", {{"A", "negative_unate", {}}}}};
    cell.slews = {0.06};
    cell.loads = {0.01};
    return cell;
}

Measurements pointFigures(double outputEnd) {
    Measurements measured;
    measured["0.0.0"] = {{"delay", 2e-10},          {"transition", 1e-10},      {"charge", -2e-14},
                         {"current_start", -1e-12}, {"current_end", -2e-12},    {"input_charge", -1.8e-14},
                         {"output_end", outputEnd}};
    return measured;
}

EdgeGrid oneState(double delay, double transition, double energy) { return {{{delay, transition, energy}}}; }

DeckSetting inverterSetting() {
    return {"/kit/sky130.lib.spice", "/build/extracted/fostr__schmitt_inv_1.spice",
            {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}};
}

std::size_t count(const std::string& text, const std::string& word) {
    std::size_t found = 0;
    for (std::size_t at = text.find(word); at != std::string::npos; at = text.find(word, at + 1)) ++found;
    return found;
}

}  // namespace

// measurements

TEST(parses_printed_figures) {
    Measurements measured = readMeasurements(kCases + "/log_good.txt");
    CHECK_EQ(measured.size(), 2u);
    CHECK(near(figure(measured, "0.0.0", "delay", "log"), 9.54913e-11));
    CHECK(near(figure(measured, "0.0.1", "output_end", "log"), -1.53138e-06));
}

TEST(refuses_ngspice_error) {
    CHECK_THROWS(MeasurementError, readMeasurements(kCases + "/log_failed_measure.txt"), "log_failed_measure.txt:3",
                 "out of interval");
}

TEST(refuses_garbled_number) {
    CHECK_THROWS(MeasurementError, readMeasurements(kCases + "/log_garbled.txt"), "log_garbled.txt:2", "transition",
                 "5.28O17E-11");
}

TEST(refuses_log_without_figures) {
    CHECK_THROWS(MeasurementError, readMeasurements(kCases + "/log_silent.txt"), "no measurement printed");
}

TEST(refuses_missing_log) {
    CHECK_THROWS(MeasurementError, readMeasurements(kCases + "/absent.txt"), "absent.txt", "cannot be read");
}

TEST(refuses_line_without_value) {
    CHECK_THROWS(MeasurementError, parseMeasurements("fostr 0.0.0 delay 1e-10 transition\n", "log"), "log:1",
                 "cannot parse");
    CHECK_THROWS(MeasurementError, parseMeasurements("fostr 0.0.0\n", "log"), "log:1", "cannot parse");
}

TEST(refuses_figure_printed_twice) {
    CHECK_THROWS(MeasurementError, parseMeasurements("fostr 1 leakage 1e-12\nfostr 1 leakage 2e-12\n", "log"),
                 "log:2", "leakage printed twice");
}

TEST(refuses_infinite_value) {
    CHECK_THROWS(MeasurementError, parseMeasurements("fostr 1 leakage inf\n", "log"), "log:1", "leakage");
}

TEST(names_missing_point_and_figure) {
    Measurements measured = parseMeasurements("fostr 0.0.0 delay 1e-10\n", "log");
    CHECK_THROWS(MeasurementError, figure(measured, "0.0.1", "delay", "log"), "nothing printed for 0.0.1");
    CHECK_THROWS(MeasurementError, figure(measured, "0.0.0", "transition", "log"), "0.0.0 has no transition");
}

// tables

TEST(converts_edge_to_liberty_units) {
    Measurements measured = pointFigures(1.79);
    EdgeRun run{&measured, "log", 1.8, false, true};
    EdgeGrid grid = edgeGrid(run, pointCell(), 0);
    CHECK(near(grid[0][0].delay, 0.2));
    CHECK(near(grid[0][0].transition, 0.1));

    // supply charge less the static currents over the window, less the 10 fF load's CV2
    PointWindow window = pointWindow(0.06, 0.01);
    double leakage = -1e-12 * window.start - 2e-12 * (window.stop - window.start);
    double expected = (-1.8 * (-2e-14 - leakage) - 0.01e-12 * 1.8 * 1.8) * 1e12;
    CHECK(near(grid[0][0].energy, expected));
}

TEST(falling_output_keeps_load_charge) {
    Measurements measured = pointFigures(0.01);
    EdgeRun run{&measured, "log", 1.8, true, false};
    PointWindow window = pointWindow(0.06, 0.01);
    double leakage = -1e-12 * window.start - 2e-12 * (window.stop - window.start);
    CHECK(near(edgeGrid(run, pointCell(), 0)[0][0].energy, -1.8 * (-2e-14 - leakage) * 1e12));
}

TEST(output_must_settle_within_one_percent) {
    Measurements inside = pointFigures(1.8 - 0.0179);
    Measurements outside = pointFigures(1.8 - 0.0181);
    CHECK_EQ(edgeGrid({&inside, "log", 1.8, false, true}, pointCell(), 0).size(), 1u);
    CHECK_THROWS(MeasurementError, edgeGrid({&outside, "log", 1.8, false, true}, pointCell(), 0), "0.0.0",
                 "output ends at");

    Measurements low = pointFigures(0.0181);
    CHECK_THROWS(MeasurementError, edgeGrid({&low, "log", 1.8, true, false}, pointCell(), 0), "output ends at");
}

TEST(refuses_transition_of_zero) {
    Measurements measured = pointFigures(1.8);
    measured["0.0.0"]["transition"] = 0;
    CHECK_THROWS(MeasurementError, edgeGrid({&measured, "log", 1.8, false, true}, pointCell(), 0),
                 "transition is not positive");
}

TEST(refuses_missing_figure) {
    Measurements measured = pointFigures(1.8);
    measured["0.0.0"].erase("charge");
    CHECK_THROWS(MeasurementError, edgeGrid({&measured, "log", 1.8, false, true}, pointCell(), 0), "no charge");
}

TEST(slowest_side_state_in_either_order) {
    // the first point is slower in state one, the second in state two
    EdgeGrid first = {{{1.0, 0.10, 0.5}, {3.0, 0.30, 0.9}}};
    EdgeGrid second = {{{2.0, 0.20, 0.6}, {2.5, 0.25, 0.8}}};
    for (const auto& order : {std::vector<EdgeGrid>{first, second}, std::vector<EdgeGrid>{second, first}}) {
        EdgeGrid slowest = slowestSideState(order);
        CHECK_EQ(slowest[0][0].delay, 2.0);
        CHECK_EQ(slowest[0][0].transition, 0.20);
        CHECK_EQ(slowest[0][0].energy, 0.6);
        CHECK_EQ(slowest[0][1].delay, 3.0);
        CHECK_EQ(slowest[0][1].transition, 0.30);
        CHECK_EQ(slowest[0][1].energy, 0.9);
    }
}

TEST(slowest_side_state_refuses_bad_grids) {
    CHECK_THROWS(std::invalid_argument, slowestSideState({}), "no side state");
    CHECK_THROWS(std::invalid_argument, slowestSideState({oneState(1, 1, 1), EdgeGrid{}}), "differ");
    CHECK_THROWS(std::invalid_argument,
                 slowestSideState({oneState(1, 1, 1), EdgeGrid{{{1, 1, 1}, {2, 2, 2}}}}), "differ");
}

TEST(input_capacitance_by_edge) {
    Measurements rising = pointFigures(0);
    CHECK(near(inputCapacitance({&rising, "log", 1.8, true, false}), 0.01));
    Measurements falling = pointFigures(0);
    falling["0.0.0"]["input_charge"] = 1.8e-14;
    CHECK(near(inputCapacitance({&falling, "log", 1.8, false, true}), 0.01));
    CHECK_THROWS(MeasurementError, inputCapacitance({&falling, "log", 1.8, true, false}), "no positive capacitance");
}

TEST(tables_take_the_grid) {
    CellSpec cell = pointCell();
    cell.slews = {0.01, 0.1};
    cell.loads = {0.001, 0.002, 0.004};
    EdgeGrid grid(2, std::vector<EdgePoint>(3));
    for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 3; ++j) grid[i][j] = {10.0 * i + j, 100.0 * i + j, 1000.0 * i + j};
    Table delay = delayTable(cell, grid);
    CHECK_EQ(delay.index1, cell.slews);
    CHECK_EQ(delay.index2, cell.loads);
    CHECK_EQ(delay.values[1][2], 12.0);
    CHECK_EQ(transitionTable(cell, grid).values[1][0], 100.0);
    CHECK_EQ(energyTable(cell, grid).values[0][2], 2.0);
}

// decks

TEST(reads_subcircuit_ports_in_order) {
    std::string netlist = check::readFile(kCases + "/extracted_inv.spice");
    CHECK_EQ(subcircuitPorts(netlist, "fostr__schmitt_inv_1"),
             std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    CHECK_EQ(subcircuitPorts(".SUBCKT cell A Y params: w=1\n", "cell"), std::vector<std::string>{"A", "Y"});
    CHECK_THROWS(std::runtime_error, subcircuitPorts(netlist, "fostr__schmitt_buf_1"), "no subcircuit fostr__schmitt_buf_1");
    CHECK_THROWS(std::runtime_error, subcircuitPorts(".subckt cell\n", "cell"), "has no ports");
}

TEST(input_states_and_conditions) {
    std::vector<InputState> states = allInputStates({"A", "B"});
    CHECK_EQ(states.size(), 4u);
    CHECK_EQ(whenCondition(states[0]), "!A&!B");
    CHECK_EQ(whenCondition(states[1]), "A&!B");
    CHECK_EQ(whenCondition(states[2]), "!A&B");
    CHECK_EQ(whenCondition(states[3]), "A&B");
    CHECK_EQ(pointKey(1, 2, 3), "1.2.3");
}

TEST(point_window_scales_with_slew_and_load) {
    PointWindow window = pointWindow(0.6, 0.01);
    CHECK(near(window.ramp, 1e-9));
    CHECK(near(window.start, 1.02e-9));
    CHECK(near(window.stop, 1.02e-9 + 1e-9 + 2e-9 + 5e-9));
    CHECK(near(window.maxStep, 5e-11));
}

TEST(arc_deck_for_rising_input) {
    const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    CellSpec cell = pointCell();
    ArcJob job{"A", true, "Y", false, {{}}};
    std::string deck = arcDeck(cell, corner, inverterSetting(), job);
    CHECK(deck.rfind("* probe A rising at tt_025C_1v80\n", 0) == 0);
    CHECK(count(deck, ".lib \"/kit/sky130.lib.spice\" tt\n") == 1);
    CHECK(count(deck, ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09\n") == 1);
    CHECK(count(deck, "xdut a vgnd vnb vpb vpwr y probe\n") == 1);
    for (const char* supply : {"vvgnd vgnd 0 0\n", "vvnb vnb 0 0\n", "vvpb vpb 0 {vdd}\n", "vvpwr vpwr 0 {vdd}\n"})
        CHECK(count(deck, supply) == 1);
    CHECK(count(deck, "va a 0 pwl(0 0 {start} 0 {start+ramp} {vdd})\n") == 1);
    CHECK(count(deck, "meas tran t_in when v(a)=0.9 rise=1\n") == 1);
    CHECK(count(deck, "meas tran t_first when v(y)=1.44 fall=1\n") == 1);
    CHECK(count(deck, "meas tran t_second when v(y)=0.36 fall=1\n") == 1);
    CHECK(count(deck, "\ntran ") == 1);
    CHECK(count(deck, "echo \"fostr 0.0.0 delay $&delay transition $&transition") == 1);
}

TEST(arc_deck_runs_every_point_and_state) {
    const Corner corner{"ss_100C_1v60", "ss", 1.6, 100};
    CellSpec cell = pointCell();
    cell.slews = {0.01, 0.1};
    cell.loads = {0.001, 0.002, 0.004};
    ArcJob job{"A", false, "Y", true, {{}, {}}};
    std::string deck = arcDeck(cell, corner, inverterSetting(), job);
    CHECK_EQ(count(deck, "\ntran "), 12u);
    CHECK_EQ(count(deck, "\nreset\n"), 12u);
    CHECK(count(deck, "echo \"fostr 1.1.2 ") == 1);
    CHECK(count(deck, "va a 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0)\n") == 1);
    CHECK(count(deck, "meas tran t_first when v(y)=0.32 rise=1\n") == 12);
    CHECK(count(deck, "abstol=1.6e-09") == 1);
}

TEST(arc_deck_refuses_pin_missing_from_netlist) {
    const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    DeckSetting setting = inverterSetting();
    setting.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X"};
    CHECK_THROWS(std::invalid_argument, arcDeck(pointCell(), corner, setting, {"A", true, "Y", false, {{}}}),
                 "port X is neither");
    setting.ports = {"VGND", "VNB", "VPB", "VPWR", "Y"};
    CHECK_THROWS(std::invalid_argument, arcDeck(pointCell(), corner, setting, {"A", true, "Y", false, {{}}}),
                 "input A is not a port");
}

TEST(leakage_deck_solves_each_state) {
    const Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    std::string deck = leakageDeck(pointCell(), corner, inverterSetting(), allInputStates({"A"}));
    CHECK(count(deck, ".option klu gmin=1e-15\n") == 1);
    CHECK_EQ(count(deck, "\nop\n"), 2u);
    CHECK(count(deck, "alterparam level_a=1\n") == 1);
    CHECK(count(deck, "let leakage = -(1.8*(i(vvpwr)+i(vvpb))+v(a)*i(va))\n") == 2);
    CHECK(count(deck, "echo \"fostr 1 leakage $&leakage\"") == 1);
}

// cells

TEST(geometric_grid_ends_exactly) {
    std::vector<double> grid = geometricGrid(0.01, 50, 7);
    CHECK_EQ(grid.size(), 7u);
    CHECK_EQ(grid.front(), 0.01);
    CHECK_EQ(grid.back(), 50.0);
    CHECK_EQ(grid[3], 0.7071);
    CHECK_THROWS(std::invalid_argument, geometricGrid(0.01, 0.01, 7), "first < last");
    CHECK_THROWS(std::invalid_argument, geometricGrid(0, 1, 7), "first < last");
    CHECK_THROWS(std::invalid_argument, geometricGrid(0.01, 1, 1), "first < last");
}

TEST(schmitt_inputs_reach_fifty_nanoseconds) {
    CHECK_EQ(cellSpec("fostr__schmitt_inv_1").slews.back(), 50.0);
    CHECK_EQ(cellSpec("fostr__schmitt_inv_1").slews.size(), 7u);
    CHECK_EQ(cellSpec("fostr__schmitt_inv_1").loads.size(), 7u);
    CHECK_THROWS(std::invalid_argument, cellSpec("nokit_inv_1"), "no characterisation set-up for cell nokit_inv_1");
}

// pool

TEST(pool_keeps_job_order) {
    fs::path root = scratch("order");
    std::vector<Job> jobs;
    for (int i = 0; i < 5; ++i)
        jobs.push_back({"job" + std::to_string(i), (root / ("folder" + std::to_string(i))).string(),
                        "* deck " + std::to_string(i) + "\n"});
    std::vector<JobRun> runs = runJobs(jobs, 2, kCases + "/fake_ngspice_echo.sh");
    CHECK_EQ(runs.size(), 5u);
    for (int i = 0; i < 5; ++i) {
        CHECK_EQ(runs[i].name, "job" + std::to_string(i));
        CHECK_EQ(runs[i].status, 0);
        CHECK_EQ(check::readFile(runs[i].log), "* deck " + std::to_string(i) + " in folder" + std::to_string(i) + "\n");
        CHECK(check::readFile((root / ("folder" + std::to_string(i)) / ".spiceinit").string()).find("set num_threads=1\n") !=
              std::string::npos);
    }
}

TEST(pool_reports_failures) {
    fs::path root = scratch("failures");
    std::vector<Job> jobs = {{"one", (root / "one").string(), "* one\n"}};
    CHECK_EQ(runJobs(jobs, 1, kCases + "/fake_ngspice_fails.sh")[0].status, 1);
    CHECK(runJobs(jobs, 1, (root / "absent").string())[0].status != 0);
    CHECK_THROWS(std::invalid_argument, runJobs(jobs, 0, "ngspice"), "at least one worker");
}

// whole runs on a stand-in ngspice

namespace {

Setting standInSetting(const std::string& name, const std::string& program, int workers) {
    fs::path root = scratch(name);
    fs::create_directories(root / "extracted");
    fs::copy_file(kCases + "/extracted_inv.spice", root / "extracted" / "fostr__schmitt_inv_1.spice");
    Setting setting;
    setting.build = root.string();
    setting.modelLibrary = "/kit/sky130.lib.spice";
    setting.corners = {libertyCorners()[0]};
    setting.workers = workers;
    setting.ngspice = kCases + "/" + program;
    return setting;
}

}  // namespace

TEST(characterisation_fails_on_failed_job) {
    Setting setting = standInSetting("failed_job", "fake_ngspice_fails.sh", 2);
    CHECK_THROWS(CharacterisationError, characterise({"fostr__schmitt_inv_1"}, setting),
                 "tt_025C_1v80/fostr__schmitt_inv_1/A_rise_Y exited with 1", "leakage exited with 1");
}

TEST(characterisation_fails_without_measurements) {
    Setting setting = standInSetting("silent", "fake_ngspice_silent.sh", 1);
    CHECK_THROWS(MeasurementError, characterise({"fostr__schmitt_inv_1"}, setting), "no measurement printed");
}

TEST(characterisation_fails_without_netlist) {
    fs::path root = scratch("no_netlist");
    Setting setting;
    setting.build = root.string();
    setting.corners = {libertyCorners()[0]};
    CHECK_THROWS(CharacterisationError, characterise({"fostr__schmitt_inv_1"}, setting),
                 "fostr__schmitt_inv_1.spice: cannot be read");
}

TEST_MAIN()
