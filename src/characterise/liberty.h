#pragma once

#include <string>
#include <vector>

namespace fostr::characterise {

struct Corner {
    std::string name;     // as the kit's Liberty names it, tt_025C_1v80
    std::string process;  // model section: tt, ss or ff
    double vdd = 0;       // V
    double temperature = 0;  // C
};

// index_1 is the input slew and index_2 the output load; values[i][j] belongs to index_1[i], index_2[j]
struct Table {
    std::vector<double> index1;  // ns
    std::vector<double> index2;  // pF
    std::vector<std::vector<double>> values;
};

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
    Table risePower, fallPower;  // pJ a transition
};

struct InputPin {
    std::string name;
    double riseCapacitance = 0;  // pF
    double fallCapacitance = 0;  // pF
    double maxTransition = 0;    // ns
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

}  // namespace fostr::characterise
