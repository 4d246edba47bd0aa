#include "characterise/characterise.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>

#include "cells/library.h"
#include "characterise/cells.h"
#include "characterise/decks.h"
#include "characterise/flop.h"
#include "characterise/measurements.h"
#include "characterise/tables.h"

namespace fostr::characterise {

namespace {

namespace fs = std::filesystem;

std::string readText(const fs::path& path) {
    std::ifstream file(path);
    if (!file) throw CharacterisationError(path.string() + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// a given area is taken only for a cell that has none of its own, so that it cannot hide a drawn one
double drawnArea(const CellSpec& spec, const Setting& setting) {
    auto given = setting.areas.find(spec.name);
    std::unique_ptr<Cell> cell;
    if (spec.area <= 0) {
        try {
            cell = cells::makeCell(spec.name);
        } catch (const std::invalid_argument& error) {
            if (given != setting.areas.end()) return given->second;
            throw CharacterisationError(std::string(error.what()) + ", so the area of " + spec.name +
                                        " is unknown; a run on its schematic must give it with --area");
        }
    }
    if (given != setting.areas.end())
        throw CharacterisationError(spec.name + " has an area of its own, so --area cannot give it one");
    if (spec.area > 0) return spec.area;
    const Rect& box = cell->boundary();
    return double(box.width()) * double(box.height()) / 1e6;
}

struct EdgeJob {
    std::size_t job;  // index into the pool's list
    ArcJob arc;
};

struct CellJobs {
    const CellSpec* spec = nullptr;
    FlopTables* flop = nullptr;
    std::vector<EdgeJob> edges;
    std::size_t leakage = 0;
    std::vector<InputState> states;
};

std::string edgeName(const ArcJob& arc) {
    return arc.input + (arc.inputRises ? "_rise" : "_fall") + "_" + arc.output;
}

const EdgeJob& findEdge(const CellJobs& jobs, const std::string& input, bool inputRises, const std::string& output) {
    for (const EdgeJob& edge : jobs.edges)
        if (edge.arc.input == input && edge.arc.inputRises == inputRises && edge.arc.output == output) return edge;
    throw CharacterisationError("no job for " + input + " to " + output);
}

}  // namespace

Outcome characterise(const std::vector<std::string>& cellNames, const Setting& setting) {
    std::vector<Job> jobs;
    std::vector<Task> tasks;
    std::vector<std::vector<CellJobs>> plan(setting.corners.size());
    std::map<std::string, double> areas;
    std::vector<std::unique_ptr<FlopTables>> flops;
    fs::path root = fs::absolute(setting.build);
    fs::path extracted = setting.extracted.empty() ? root / "extracted" : fs::absolute(setting.extracted);

    // decks
    for (std::size_t c = 0; c < setting.corners.size(); ++c) {
        const Corner& corner = setting.corners[c];
        for (const std::string& name : cellNames) {
            const CellSpec& spec = cellSpec(name);
            if (!areas.count(name)) areas[name] = drawnArea(spec, setting);
            fs::path netlist = extracted / (name + ".spice");
            DeckSetting deck{setting.modelLibrary, netlist.string(), subcircuitPorts(readText(netlist), name)};
            fs::path folder = root / "characterise" / corner.name / name;

            CellJobs cellJobs;
            cellJobs.spec = &spec;
            if (spec.flop) {
                flops.push_back(std::make_unique<FlopTables>());
                cellJobs.flop = flops.back().get();
                for (Task& task : flopTasks(*spec.flop, corner, deck, folder.string(), setting.ngspice, *cellJobs.flop))
                    tasks.push_back(task);
                plan[c].push_back(cellJobs);
                continue;
            }
            for (const OutputSpec& output : spec.outputs) {
                for (const ArcSpec& arcSpec : output.arcs) {
                    for (bool rises : {true, false}) {
                        ArcJob arc;
                        arc.input = arcSpec.input;
                        arc.inputRises = rises;
                        arc.output = output.name;
                        arc.outputRises = arcSpec.sense == "positive_unate" ? rises : !rises;
                        arc.sideStates = arcSpec.sideStates.empty() ? std::vector<InputState>{{}} : arcSpec.sideStates;
                        std::string jobName = edgeName(arc);
                        cellJobs.edges.push_back({jobs.size(), arc});
                        jobs.push_back({corner.name + "/" + name + "/" + jobName, (folder / jobName).string(),
                                        arcDeck(spec, corner, deck, arc)});
                    }
                }
            }
            cellJobs.states = allInputStates(spec.inputs);
            cellJobs.leakage = jobs.size();
            jobs.push_back({corner.name + "/" + name + "/leakage", (folder / "leakage").string(),
                            leakageDeck(spec, corner, deck, cellJobs.states)});
            plan[c].push_back(cellJobs);
        }
    }

    Outcome outcome;
    outcome.runs = runJobs(jobs, setting.workers, setting.ngspice);
    std::string failed;
    for (const JobRun& run : outcome.runs)
        if (run.status != 0) failed += "\n  " + run.name + " exited with " + std::to_string(run.status) + ", see " + run.log;
    if (!failed.empty()) throw CharacterisationError("ngspice failed:" + failed);
    try {
        for (const JobRun& run : runTasks(tasks, setting.workers)) outcome.runs.push_back(run);
    } catch (const std::exception& error) {
        throw CharacterisationError(error.what());
    }

    // merge in the order of corners and cells as given, whatever order the jobs finished in
    std::vector<Measurements> measured(jobs.size());
    auto measurementsOf = [&](std::size_t job) -> const Measurements& {
        if (measured[job].empty()) measured[job] = readMeasurements(outcome.runs[job].log);
        return measured[job];
    };
    for (std::size_t c = 0; c < setting.corners.size(); ++c) {
        const Corner& corner = setting.corners[c];
        LibraryView library;
        library.name = setting.library + "__" + corner.name;
        library.corner = corner;
        for (const CellJobs& cellJobs : plan[c]) {
            const CellSpec& spec = *cellJobs.spec;
            if (cellJobs.flop) {
                library.cells.push_back(
                    flopView(*spec.flop, flopGrid(corner.process), *cellJobs.flop, areas.at(spec.name)));
                continue;
            }
            CellView view;
            view.name = spec.name;
            view.area = areas.at(spec.name);

            auto runOf = [&](const EdgeJob& edge) {
                return EdgeRun{&measurementsOf(edge.job), outcome.runs[edge.job].log, corner.vdd, edge.arc.inputRises,
                               edge.arc.outputRises};
            };

            // leakage, W to nW
            const Measurements& leakage = measurementsOf(cellJobs.leakage);
            for (std::size_t s = 0; s < cellJobs.states.size(); ++s)
                view.leakage.push_back({whenCondition(cellJobs.states[s]),
                                        figure(leakage, std::to_string(s), "leakage", outcome.runs[cellJobs.leakage].log) *
                                            1e9});

            for (const std::string& input : spec.inputs) {
                InputPin pin;
                pin.name = input;
                pin.maxTransition = spec.slews.back();
                bool found = false;
                for (const EdgeJob& edge : cellJobs.edges) {
                    if (edge.arc.input != input) continue;
                    double capacitance = inputCapacitance(runOf(edge));
                    (edge.arc.inputRises ? pin.riseCapacitance : pin.fallCapacitance) = capacitance;
                    found = true;
                }
                if (!found) throw CharacterisationError(spec.name + ": input " + input + " has no arc to measure it by");
                view.inputs.push_back(pin);
            }

            for (const OutputSpec& output : spec.outputs) {
                OutputPin pin;
                pin.name = output.name;
                pin.function = output.function;
                pin.maxCapacitance = spec.loads.back();
                for (const ArcSpec& arcSpec : output.arcs) {
                    bool positive = arcSpec.sense == "positive_unate";
                    const EdgeJob& outputRise = findEdge(cellJobs, arcSpec.input, positive, output.name);
                    const EdgeJob& outputFall = findEdge(cellJobs, arcSpec.input, !positive, output.name);
                    auto slowest = [&](const EdgeJob& edge) {
                        std::vector<EdgeGrid> grids;
                        EdgeRun run = runOf(edge);
                        for (std::size_t s = 0; s < edge.arc.sideStates.size(); ++s)
                            grids.push_back(edgeGrid(run, spec, s));
                        return slowestSideState(grids);
                    };
                    EdgeGrid rise = slowest(outputRise);
                    EdgeGrid fall = slowest(outputFall);

                    TimingArc timing;
                    timing.relatedPin = arcSpec.input;
                    timing.sense = arcSpec.sense;
                    timing.cellRise = delayTable(spec, rise);
                    timing.cellFall = delayTable(spec, fall);
                    timing.riseTransition = transitionTable(spec, rise);
                    timing.fallTransition = transitionTable(spec, fall);
                    pin.timing.push_back(timing);

                    PowerArc power;
                    power.relatedPin = arcSpec.input;
                    power.risePower = energyTable(spec, rise);
                    power.fallPower = energyTable(spec, fall);
                    pin.power.push_back(power);

                    for (const Table* table : {&timing.riseTransition, &timing.fallTransition})
                        for (const auto& row : table->values)
                            for (double value : row) pin.maxTransition = std::max(pin.maxTransition, value);
                }
                view.outputs.push_back(pin);
            }
            library.cells.push_back(view);
        }
        outcome.libraries.push_back(library);
    }
    return outcome;
}

}  // namespace fostr::characterise
