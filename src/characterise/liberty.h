#pragma once

#include <optional>
#include <string>
#include <vector>

namespace fostr::characterise {

struct Corner {
    std::string name;     // as the kit's Liberty names it, tt_025C_1v80
    std::string process;  // model section: tt, ss or ff
    double vdd = 0;       // V
    double temperature = 0;  // C
};

// index_1 is the input slew and index_2 the output load; values[i][j] belongs to index_1[i], index_2[j].
// A table with one index has index2 empty and a single row of values; a table with no index is absent.
struct Table {
    std::vector<double> index1;  // ns
    std::vector<double> index2;  // pF, or ns for the constrained pin's slew
    std::vector<std::vector<double>> values;
};

bool present(const Table& table);

// combinational, rising_edge or clear; a clear arc has only cellFall and fallTransition
struct TimingArc {
    std::string relatedPin;
    std::string sense;  // positive_unate, negative_unate or non_unate
    std::string type = "combinational";
    std::string when;   // empty: every side state
    Table cellRise, cellFall, riseTransition, fallTransition;  // ns
};

struct PowerArc {
    std::string relatedPin;
    std::string when;
    Table risePower, fallPower;  // pJ a transition; a clear arc has no risePower
};

// setup_rising, hold_rising, recovery_rising or removal_rising against relatedPin, with the kit's vio template:
// index_1 the related pin's slew, index_2 the constrained pin's; rise and fall name the constrained pin's edge
struct ConstraintArc {
    std::string relatedPin;
    std::string type;
    Table riseConstraint, fallConstraint;  // ns, either may be absent
};

// min_pulse_width of the pin's own pulses, one index: the pin's slew; rise is the high pulse, fall the low one
struct PulseWidth {
    std::string relatedOutputPin;
    Table riseConstraint, fallConstraint;  // ns, either may be absent
};

// energy drawn when the pin switches and no output does, one index: the pin's slew
struct InputPower {
    std::string when;
    Table risePower, fallPower;  // pJ a transition
};

struct InputPin {
    std::string name;
    double riseCapacitance = 0;  // pF
    double fallCapacitance = 0;  // pF
    double maxTransition = 0;    // ns
    bool clock = false;
    std::vector<InputPower> power;
    std::vector<ConstraintArc> constraints;
    std::vector<PulseWidth> pulseWidths;  // none or one
};

// the ff group of an edge-triggered cell, as ("IQ","IQ_N"); a chain of stages is one group a stage, ("IQ1","IQ1N")
// storing nextState and each later one storing the stage before it
struct Flop {
    std::string clockedOn;
    std::string nextState;
    std::string clear;  // empty when the cell has no clear
    int stages = 1;
};

struct OutputPin {
    std::string name;
    std::string function;  // Liberty syntax, (!A)
    double maxCapacitance = 0;  // pF
    double maxTransition = 0;   // ns
    std::vector<TimingArc> timing;
    std::vector<PowerArc> power;
};

struct LeakageState {
    std::string when;  // Liberty syntax, !A
    double power = 0;  // nW
};

struct CellView {
    std::string name;
    double area = 0;  // um2
    std::optional<Flop> flop;
    std::vector<LeakageState> leakage;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
};

struct LibraryView {
    std::string name;  // fostr__tt_025C_1v80
    Corner corner;
    std::string generator;  // named in the file's comment
    std::vector<CellView> cells;
};

std::string renderLiberty(const LibraryView& library);
void writeText(const std::string& path, const std::string& text);

// fixed notation with 10 decimals, as the kit writes its numbers
std::string libertyNumber(double value);

// throws std::invalid_argument starting with where when the table cannot be written
void checkTable(const Table& table, const std::string& where);
void checkOneIndexTable(const Table& table, const std::string& where);

}  // namespace fostr::characterise
