#pragma once

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/cells.h"
#include "characterise/decks.h"
#include "characterise/liberty.h"
#include "characterise/pool.h"
#include "characterise/search.h"
#include "characterise/session.h"
#include "characterise/stimulus.h"
#include "characterise/tables.h"
#include "characterise/waveform.h"

namespace fostr::characterise {

// ns and pF, as the kit's tables of one corner give them
struct FlopGrid {
    std::vector<double> slews;            // clock and clear slews of the delay tables
    std::vector<double> loads;
    std::vector<double> constraintSlews;  // of both pins of a constraint, and of a pulse
};

FlopGrid flopGrid(const std::string& process);

// one transient: every input's source, the load on the output and the span, in seconds and farads
struct Stimulus {
    std::map<std::string, Wave> inputs;
    double load = 0;
    double stop = 0;
    double maxStep = 0;
};

// runs a transient and returns time, v(pin) of every input and of the output with pins in lower case, the
// current drawn from the supplies as "supply", each input source's current as i(pin) and, for a chain, the
// watched net under the name that watchedSignal gives
class FlopSimulator {
public:
    virtual ~FlopSimulator() = default;
    virtual Waveform simulate(const Stimulus& stimulus) = 0;
};

class SessionSimulator : public FlopSimulator {
public:
    SessionSimulator(Session& session, const FlopSpec& flop) : session_(session), flop_(flop) {}
    Waveform simulate(const Stimulus& stimulus) override;

private:
    Session& session_;
    const FlopSpec& flop_;
    int runs_ = 0;
};

// the column of the net that constraints and pulse widths watch: the output, or a chain's first flop inside
// the cell, v(xdut.q1)
std::string watchedSignal(const FlopSpec& flop);

// the deck a session starts from: models, netlist, supplies, placeholder sources and the load
std::string flopDeck(const FlopSpec& flop, const Corner& corner, const DeckSetting& setting, bool leakage);

// what one corner's characterisation gives, [related slew][load] or [related slew][constrained slew]
struct FlopTables {
    EdgeGrid clockRise, clockFall;  // the output's edges after the clock
    EdgeGrid clear;                 // the output falling after clear, of the slowest side state
    Table setupRise, setupFall, holdRise, holdFall, recovery, removal;
    Table clockHigh, clockLow, clearLow;  // one index
    std::map<std::string, std::vector<InputPower>> inputPower;  // by pin, one for each state
    std::map<std::string, std::pair<double, double>> capacitance;  // pF, rise and fall
    std::vector<LeakageState> leakage;
    std::map<std::string, std::vector<int>> searchProbes;  // probes of every search, by task
};

// a constraint table solved point by point, each search started from the point before it in its row, or from
// the row above for a row's first point; solve takes the related slew, the constrained slew and the start
Table constraintTable(const std::vector<double>& slews,
                      const std::function<double(double, double, std::optional<double>)>& solve);

// a one-index table of the greater width of two starting states, each search started from the same state's
// width at the slew before
Table pulseTable(const std::vector<double>& slews, const std::function<double(double, int, std::optional<double>)>& solve);

// every state of the pins and the output that can occur, each measured with the levels of the inputs and of the
// flops, the first flop first
std::vector<LeakageState> leakageStates(
    const FlopSpec& flop,
    const std::function<double(const std::map<std::string, int>&, const std::vector<int>&)>& measure);

// the tasks that fill the tables of one flop at one corner, each on its own ngspice session in a folder under
// `folder`; the tables must outlive the tasks
std::vector<Task> flopTasks(const FlopSpec& flop, const Corner& corner, const DeckSetting& setting,
                            const std::string& folder, const std::string& ngspice, FlopTables& tables);

// the transients of one flop at one corner, and the judgement of each
class FlopBench {
public:
    FlopBench(const FlopSpec& flop, const FlopGrid& grid, double vdd, FlopSimulator& simulator, std::string job,
              SearchSetting search = {});

    // the output's rising and falling edge after the clock, both in one transient
    std::pair<EdgePoint, EdgePoint> clockToOutput(double slewNs, double loadPf);
    // the output falling after clear, with the clock and data held at the levels given
    EdgePoint clearToOutput(double slewNs, double loadPf, int clockLevel, int dataLevel);

    // least offsets in ns, each from a bisection started at the neighbour's value where there is one
    double setup(bool dataRises, double clockSlewNs, double dataSlewNs, std::optional<double> neighbour);
    double hold(bool dataRises, double clockSlewNs, double dataSlewNs, std::optional<double> neighbour);
    double recovery(double clockSlewNs, double clearSlewNs, std::optional<double> neighbour);
    double removal(double clockSlewNs, double clearSlewNs, std::optional<double> neighbour);
    // widths between 50% points; the output starts at the level given
    double clockHigh(double slewNs, int startLevel, std::optional<double> neighbour);
    double clockLow(double slewNs, int startLevel, std::optional<double> neighbour);
    double clearLow(double slewNs, int clockLevel, std::optional<double> neighbour);

    // energy of a pin's edges in pJ with no output changing, and the charge it draws as pF
    struct InputEdges {
        double riseEnergy, fallEnergy, riseCapacitance, fallCapacitance;
    };
    InputEdges clockEdges(double slewNs, int level);
    InputEdges dataEdges(double slewNs, int clockLevel);
    InputEdges clearEdges(double slewNs);

    // nW, of the state given by the levels of the inputs and of the flops, the first flop first
    double leakage(const std::map<std::string, int>& inputs, const std::vector<int>& stages);

    // The sources that leave each flop at its level, first flop first, with the clock and data then at theirs.
    // A chain is loaded by one clock pulse a flop, its data set before each pulse to the level that the pulse
    // moves into the first flop. ready is when the stages may be watched.
    Stimulus prelude(const std::vector<int>& stages, int clockLevel, int dataLevel, bool clearHeld, double loadPf,
                     double& ready) const;

    const std::vector<int>& searchProbes() const { return probes_; }

    // a transient of a constraint or pulse search at one offset
    struct Probe {
        Stimulus stimulus;  // its stop is set from the window
        double ready = 0;   // s, the end of the prelude, from which the output is watched
        double edge = 0;    // s, the edge the output answers
        double last = 0;    // s, the end of the last ramp
        int expected = 0;   // the watched net's level at the end
        bool switches = true;
        // a failure that shows only once a latch left hovering resolves, so the transient watches far longer
        bool late = false;
        // a chain's output as well, which must then end at this level, pushed out by at most 10% of its own delay
        std::optional<int> outputExpected;
        std::vector<int> stages;  // the prelude's levels, which a chain's probe checks at ready
    };

private:
    struct PulseStart {
        int output, clockLevel, dataLevel;  // output is the watched net's level at the start
        int expected;     // the watched net's level at the end
        bool answersEnd;  // the output answers the pulse's last edge
        bool late;
        bool bothSwitch;  // a chain's flops start at alternate levels, and the output is judged as well
    };

    struct Response {
        double delay;       // s
        double transition;  // s
    };

    struct Reference {
        Response watched;
        std::optional<Response> output;
    };

    bool chained() const { return flop_.stages > 1; }
    // every flop at one level, or alternating so that each of them switches on the next clock edge
    std::vector<int> levels(int first, bool alternate = false) const;
    std::string nameOf(const std::string& signal) const;
    double settleTime(double loadPf) const;
    Waveform run(Stimulus stimulus, const std::string& point);
    void checkReady(const Waveform& wave, double ready, const std::vector<int>& stages,
                    const std::string& point) const;
    void checkQuiet(const Waveform& wave, double from, const std::string& point) const;
    Response response(const Waveform& wave, const std::string& signal, const Probe& probe, int expected,
                      const std::string& point) const;
    Reference reference(const std::string& key, const std::function<Probe(double)>& make, double far,
                        const std::string& point);
    bool passes(const Probe& probe, const Reference& reference, const std::string& point);
    double pulseWidth(const std::string& point, const std::string& pin, double slewNs, const PulseStart& state,
                      std::optional<double> neighbour);
    double search(const std::string& point, Bracket cold, std::optional<double> neighbour,
                  const std::function<Probe(double)>& make, const Reference& reference);
    EdgePoint outputEdge(const Waveform& wave, double edge, double from, double to, bool rises, double loadPf,
                         const std::string& point) const;
    double energy(const Waveform& wave, double from, double edge, double to) const;
    double charge(const Waveform& wave, const std::string& pin, double from, double to) const;
    std::string where(const std::string& point) const;

    const FlopSpec& flop_;
    std::string watched_;
    FlopGrid grid_;
    double vdd_;
    FlopSimulator& simulator_;
    std::string job_;
    SearchSetting search_;
    std::vector<int> probes_;
    std::map<std::string, Reference> references_;
};

// the Liberty cell of a flop from its tables
CellView flopView(const FlopSpec& flop, const FlopGrid& grid, const FlopTables& tables, double area);

}  // namespace fostr::characterise
