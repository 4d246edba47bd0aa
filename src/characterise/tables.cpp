#include "characterise/tables.h"

#include <cmath>

#include "characterise/decks.h"

namespace fostr::characterise {

namespace {

Table emptyTable(const CellSpec& cell) {
    Table table;
    table.index1 = cell.slews;
    table.index2 = cell.loads;
    return table;
}

template <typename Pick>
Table tableOf(const CellSpec& cell, const EdgeGrid& grid, Pick pick) {
    Table table = emptyTable(cell);
    for (const auto& row : grid) {
        std::vector<double> values;
        for (const EdgePoint& point : row) values.push_back(pick(point));
        table.values.push_back(values);
    }
    return table;
}

}  // namespace

EdgeGrid edgeGrid(const EdgeRun& run, const CellSpec& cell, std::size_t state) {
    const Measurements& measured = *run.measurements;
    EdgeGrid grid(cell.slews.size(), std::vector<EdgePoint>(cell.loads.size()));
    for (std::size_t i = 0; i < cell.slews.size(); ++i) {
        for (std::size_t j = 0; j < cell.loads.size(); ++j) {
            std::string key = pointKey(state, i, j);
            auto value = [&](const char* name) { return figure(measured, key, name, run.source); };

            double end = value("output_end");
            double rail = run.outputRises ? run.vdd : 0;
            if (std::abs(end - rail) > 0.01 * run.vdd)
                throw MeasurementError(run.source + ": " + key + " output ends at " + std::to_string(end) +
                                       " V, not within 1% of VDD of its rail");

            EdgePoint& point = grid[i][j];
            point.delay = value("delay") * 1e9;
            point.transition = value("transition") * 1e9;
            if (!(point.transition > 0))
                throw MeasurementError(run.source + ": " + key + " transition is not positive");

            // static current at each end stands for the leakage before and after the edge
            PointWindow window = pointWindow(cell.slews[i], cell.loads[j]);
            double leakageCharge =
                value("current_start") * window.start + value("current_end") * (window.stop - window.start);
            double supplied = -run.vdd * (value("charge") - leakageCharge);
            double load = run.outputRises ? cell.loads[j] * 1e-12 * run.vdd * run.vdd : 0;
            point.energy = (supplied - load) * 1e12;
        }
    }
    return grid;
}

EdgeGrid slowestSideState(const std::vector<EdgeGrid>& states) {
    if (states.empty()) throw std::invalid_argument("no side state to choose from");
    EdgeGrid slowest = states.front();
    for (const EdgeGrid& grid : states) {
        if (grid.size() != slowest.size()) throw std::invalid_argument("side states differ in their grids");
        for (std::size_t i = 0; i < grid.size(); ++i) {
            if (grid[i].size() != slowest[i].size()) throw std::invalid_argument("side states differ in their grids");
            for (std::size_t j = 0; j < grid[i].size(); ++j)
                if (grid[i][j].delay > slowest[i][j].delay) slowest[i][j] = grid[i][j];
        }
    }
    return slowest;
}

double inputCapacitance(const EdgeRun& run) {
    double charge = figure(*run.measurements, pointKey(0, 0, 0), "input_charge", run.source);
    // a rising input draws charge out of its source, which ngspice counts as negative current
    double capacitance = (run.inputRises ? -charge : charge) / run.vdd * 1e12;
    if (!(capacitance > 0)) throw MeasurementError(run.source + ": input charge gives no positive capacitance");
    return capacitance;
}

Table delayTable(const CellSpec& cell, const EdgeGrid& grid) {
    return tableOf(cell, grid, [](const EdgePoint& point) { return point.delay; });
}

Table transitionTable(const CellSpec& cell, const EdgeGrid& grid) {
    return tableOf(cell, grid, [](const EdgePoint& point) { return point.transition; });
}

Table energyTable(const CellSpec& cell, const EdgeGrid& grid) {
    return tableOf(cell, grid, [](const EdgePoint& point) { return point.energy; });
}

}  // namespace fostr::characterise
