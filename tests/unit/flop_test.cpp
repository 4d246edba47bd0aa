#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "characterise/flop.h"
#include "characterise/search.h"
#include "characterise/session.h"
#include "characterise/stimulus.h"
#include "characterise/waveform.h"
#include "check.h"

using namespace fostr::characterise;
namespace fs = std::filesystem;

namespace {

const std::string kCases = FOSTR_CASES;
const double kVdd = 1.8;

bool near(double actual, double expected, double tolerance) { return std::abs(actual - expected) <= tolerance; }

// the level of a pwl source at a time
double levelAt(const Wave& wave, double time) {
    const auto& points = wave.points();
    if (time <= points.front().first) return points.front().second;
    for (std::size_t i = 1; i < points.size(); ++i)
        if (time <= points[i].first) {
            auto [t0, v0] = points[i - 1];
            auto [t1, v1] = points[i];
            return t1 == t0 ? v1 : v0 + (v1 - v0) * (time - t0) / (t1 - t0);
        }
    return points.back().second;
}

struct Edge {
    double time;  // 50% point
    bool rising;
    double slew;  // 20% to 80%
};

std::vector<Edge> edgesOf(const Wave& wave) {
    std::vector<Edge> edges;
    const auto& points = wave.points();
    for (std::size_t i = 1; i < points.size(); ++i) {
        auto [t0, v0] = points[i - 1];
        auto [t1, v1] = points[i];
        if ((v0 - kVdd / 2) * (v1 - kVdd / 2) >= 0 && !(v0 < kVdd / 2 && v1 == kVdd / 2)) continue;
        double when = t0 + (kVdd / 2 - v0) / (v1 - v0) * (t1 - t0);
        edges.push_back({when, v1 > v0, 0.6 * (t1 - t0) * kVdd / std::abs(v1 - v0)});
    }
    return edges;
}

// A behavioural flip-flop with active-low clear. Each limit is the offset or width at which clock-to-Q is pushed
// out by exactly 10%; three time constants short of it the flop stores the wrong value.
struct StandInFlop : FlopSimulator {
    double clockToQ = 0.3e-9;
    double clearToQ = 0.2e-9;
    double transition = 0.03e-9;
    double tau = 0.02e-9;
    std::function<double(double dataSlew)> setup = [](double) { return 0.12e-9; };
    double hold = -0.05e-9;
    double highWidth = 0.15e-9;
    double lowWidth = 0.2e-9;
    double clearWidth = 0.25e-9;
    bool settles = true;
    bool stores = true;  // false: the clock is ignored
    std::function<bool(double offset)> accepts = [](double) { return true; };  // data edges it can store
    int runs = 0;

    double pushOut(double margin) const { return 0.1 * std::exp(-margin / tau); }
    bool violated(double margin) const { return margin < -3 * tau; }

    Waveform simulate(const Stimulus& stimulus) override {
        ++runs;
        const Wave& clock = stimulus.inputs.at("CLK");
        const Wave& data = stimulus.inputs.at("D");
        const Wave& clear = stimulus.inputs.at("RESET_B");
        std::vector<Edge> clockEdges = edgesOf(clock), dataEdges = edgesOf(data), clearEdges = edgesOf(clear);

        // output changes as (50% time, level)
        std::vector<std::pair<double, int>> changes;
        int q = 0;
        double lastFall = -1;
        for (std::size_t c = 0; c < clockEdges.size(); ++c) {
            const Edge& edge = clockEdges[c];
            if (!edge.rising) {
                lastFall = edge.time;
                continue;
            }
            if (levelAt(clear, edge.time) < kVdd / 2 || !stores) continue;

            // the data edge nearest the clock decides; the flop stores the new level when the edge comes before
            // the point halfway between the setup and the negated hold
            double setupMargin = 1e-6, holdMargin = 1e-6;
            int captured = levelAt(data, edge.time) > kVdd / 2;
            const Edge* nearest = nullptr;
            for (const Edge& change : dataEdges)
                if (!nearest || std::abs(change.time - edge.time) < std::abs(nearest->time - edge.time)) nearest = &change;
            if (nearest && std::abs(nearest->time - edge.time) < 1e-6) {
                double offset = edge.time - nearest->time;
                double limit = setup(nearest->slew);
                if (offset >= (limit - hold) / 2 && accepts(offset)) {
                    captured = nearest->rising;
                    setupMargin = offset - limit;
                } else {
                    captured = !nearest->rising;
                    holdMargin = -offset - hold;
                }
            }
            double lowMargin = lastFall < 0 ? 1e-6 : edge.time - lastFall - lowWidth;
            if (violated(lowMargin)) captured = q;
            double highMargin = 1e-6;
            if (c + 1 < clockEdges.size() && !clockEdges[c + 1].rising)
                highMargin = clockEdges[c + 1].time - edge.time - highWidth;
            if (violated(highMargin)) captured = q;

            double delay = clockToQ * (1 + pushOut(setupMargin) + pushOut(holdMargin) + pushOut(lowMargin) +
                                       pushOut(highMargin));
            if (captured != q) changes.push_back({edge.time + delay, captured});
            q = captured;
        }
        for (std::size_t c = 0; c < clearEdges.size(); ++c) {
            if (clearEdges[c].rising) continue;
            double width = c + 1 < clearEdges.size() ? clearEdges[c + 1].time - clearEdges[c].time : 1e-6;
            double at = clearEdges[c].time + clearToQ * (1 + pushOut(width - clearWidth));
            changes.push_back({at, 0});
            // a pulse too short lets the stored one come back
            if (violated(width - clearWidth)) changes.push_back({clearEdges[c + 1].time + clearToQ, 1});
        }
        std::sort(changes.begin(), changes.end());

        // the output as ramps, on the union of every corner's time
        std::set<double> times = {0.0, stimulus.stop};
        for (const auto& [name, wave] : stimulus.inputs)
            for (const auto& point : wave.points())
                if (point.first < stimulus.stop) times.insert(point.first);
        double ramp = transition / 0.6;
        Wave output(changes.empty() || levelAt(clear, 0) > kVdd / 2 ? 0 : 0, kVdd);
        int level = 0;
        for (const auto& [at, to] : changes) {
            if (to == level) continue;
            output.to(at, transition, to ? kVdd : 0);
            level = to;
            times.insert(at - ramp / 2);
            times.insert(at);
            times.insert(at + ramp / 2);
        }
        if (!settles) {
            output.to(stimulus.stop - 0.01e-9, 0.001e-9, kVdd / 2);
            times.insert(stimulus.stop - 0.01e-9);
        }
        for (double t = 0; t < stimulus.stop; t += 0.05e-9) times.insert(t);

        std::vector<std::string> names = {"time", "v(q)", "supply"};
        std::vector<std::vector<double>> columns(3);
        for (const auto& entry : stimulus.inputs) {
            std::string pin = entry.first;
            std::transform(pin.begin(), pin.end(), pin.begin(), ::tolower);
            names.push_back("v(" + pin + ")");
            names.push_back("i_" + pin);
            columns.emplace_back();
            columns.emplace_back();
        }
        for (double t : times) {
            if (t > stimulus.stop) continue;
            columns[0].push_back(t);
            columns[1].push_back(levelAt(output, t));
            columns[2].push_back(0);
            std::size_t k = 3;
            for (const auto& entry : stimulus.inputs) {
                columns[k++].push_back(levelAt(entry.second, t));
                columns[k++].push_back(0);
            }
        }
        return Waveform(names, columns, "stand-in");
    }
};

FlopSpec standInSpec() { return {"standin_dfrtp", "CLK", "D", "RESET_B", "Q", 15e3, 1, ""}; }

// A behavioural chain of two flops on one clock, without clear. The first takes A by the stand-in's setup and
// hold. Each flop has its own least high and low clock pulse, at which its clock-to-output is pushed out by
// exactly 10%; three time constants short of it the flop keeps its old value.
struct StandInChain : FlopSimulator {
    double clockToQ[2] = {0.25e-9, 0.35e-9};
    double transition = 0.03e-9;
    double tau = 0.02e-9;
    double setup = 0.45e-9;
    double hold = -0.3e-9;
    double highWidth[2] = {0.15e-9, 0.15e-9};
    double lowWidth[2] = {0.2e-9, 0.2e-9};
    std::vector<double> supply = {0, 0};  // A, drawn with the first flop and the output at 1
    int runs = 0;

    double pushOut(double margin) const { return 0.1 * std::exp(-margin / tau); }
    bool violated(double margin) const { return margin < -3 * tau; }

    Waveform simulate(const Stimulus& stimulus) override {
        ++runs;
        const Wave& clock = stimulus.inputs.at("CLK");
        const Wave& data = stimulus.inputs.at("A");
        std::vector<Edge> clockEdges = edgesOf(clock), dataEdges = edgesOf(data);

        std::vector<std::pair<double, int>> changes[2];
        int q[2] = {0, 0};
        double lastFall = -1;
        for (std::size_t c = 0; c < clockEdges.size(); ++c) {
            const Edge& edge = clockEdges[c];
            if (!edge.rising) {
                lastFall = edge.time;
                continue;
            }
            double setupMargin = 1e-6, holdMargin = 1e-6;
            int captured = levelAt(data, edge.time) > kVdd / 2;
            const Edge* nearest = nullptr;
            for (const Edge& change : dataEdges)
                if (!nearest || std::abs(change.time - edge.time) < std::abs(nearest->time - edge.time)) nearest = &change;
            if (nearest && std::abs(nearest->time - edge.time) < 1e-6) {
                double offset = edge.time - nearest->time;
                if (offset >= (setup - hold) / 2) {
                    captured = nearest->rising;
                    setupMargin = offset - setup;
                } else {
                    captured = !nearest->rising;
                    holdMargin = -offset - hold;
                }
            }

            int next[2] = {captured, q[0]};
            for (int k : {0, 1}) {
                double lowMargin = lastFall < 0 ? 1e-6 : edge.time - lastFall - lowWidth[k];
                double highMargin = 1e-6;
                if (c + 1 < clockEdges.size() && !clockEdges[c + 1].rising)
                    highMargin = clockEdges[c + 1].time - edge.time - highWidth[k];
                if (violated(lowMargin) || violated(highMargin)) next[k] = q[k];
                double delay = clockToQ[k] * (1 + pushOut(lowMargin) + pushOut(highMargin) +
                                              (k == 0 ? pushOut(setupMargin) + pushOut(holdMargin) : 0));
                if (next[k] != q[k]) changes[k].push_back({edge.time + delay, next[k]});
            }
            q[0] = next[0];
            q[1] = next[1];
        }

        std::set<double> times = {0.0, stimulus.stop};
        for (const auto& [name, wave] : stimulus.inputs)
            for (const auto& point : wave.points())
                if (point.first < stimulus.stop) times.insert(point.first);
        double ramp = transition / 0.6;
        std::vector<Wave> outputs;
        for (int k : {0, 1}) {
            Wave output(0, kVdd);
            int level = 0;
            std::sort(changes[k].begin(), changes[k].end());
            for (const auto& [at, to] : changes[k]) {
                if (to == level) continue;
                output.to(at, transition, to ? kVdd : 0);
                level = to;
                for (double t : {at - ramp / 2, at, at + ramp / 2}) times.insert(t);
            }
            outputs.push_back(output);
        }
        for (double t = 0; t < stimulus.stop; t += 0.05e-9) times.insert(t);

        std::vector<std::string> names = {"time", "v(q)", "v(xdut.q1)", "supply"};
        std::vector<std::vector<double>> columns(4);
        for (const auto& entry : stimulus.inputs) {
            std::string pin = entry.first;
            std::transform(pin.begin(), pin.end(), pin.begin(), ::tolower);
            names.push_back("v(" + pin + ")");
            names.push_back("i_" + pin);
            columns.emplace_back();
            columns.emplace_back();
        }
        for (double t : times) {
            if (t > stimulus.stop) continue;
            double first = levelAt(outputs[0], t), last = levelAt(outputs[1], t);
            columns[0].push_back(t);
            columns[1].push_back(last);
            columns[2].push_back(first);
            columns[3].push_back(-(supply[0] * first + supply[1] * last) / kVdd);
            std::size_t k = 4;
            for (const auto& entry : stimulus.inputs) {
                columns[k++].push_back(levelAt(entry.second, t));
                columns[k++].push_back(0);
            }
        }
        return Waveform(names, columns, "stand-in chain");
    }
};

FlopSpec chainSpec() { return {"standin_sync2", "CLK", "A", "", "Q", 20e3, 2, "q1"}; }

// rising edges of a source before a time
int risesBefore(const Wave& wave, double time) {
    int count = 0;
    for (const Edge& edge : edgesOf(wave)) count += edge.rising && edge.time < time;
    return count;
}

FlopGrid standInGrid() { return {{0.01, 0.5}, {0.0005, 0.01}, {0.01, 0.5, 1.5}}; }

// the kit's dfrtp_1 setup at ss_100C_1v60 for a 10 ps clock, along the data slews 0.01, 2.5 and 5 ns
double kitSetupRow(double dataSlew) {
    if (dataSlew < 1e-9) return 0.1283428e-9;
    if (dataSlew < 4e-9) return 0.7578105e-9;
    return 1.0768210e-9;
}

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("fostr_flop_test_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

}  // namespace

// waveforms

TEST(waveform_reads_wrdata_text) {
    Waveform wave = parseWaveform(" time v(q) supply\n 0 0 -1e-12\n 1e-9 0.9 -2e-12\n 2e-9 1.8 -1e-12\n", "probe");
    CHECK(near(wave.at("v(q)", 0.5e-9), 0.45, 1e-12));
    CHECK(near(*wave.lastCrossing("v(q)", 0.9, 0), 1e-9, 1e-18));
    CHECK(near(wave.integral("supply", 0, 2e-9), -3e-21, 1e-30));
    CHECK_EQ(wave.crossings("v(q)", 0.45).size(), 1u);
}

TEST(waveform_last_crossing_after_a_swing_back) {
    Waveform wave = parseWaveform("time v(q)\n0 0\n1 1.8\n2 0\n3 1.8\n", "probe");
    std::vector<Crossing> all = wave.crossings("v(q)", 0.9);
    CHECK_EQ(all.size(), 3u);
    CHECK(all[0].rising && !all[1].rising && all[2].rising);
    CHECK(near(*wave.lastCrossing("v(q)", 0.9, 0), 2.5, 1e-12));
    CHECK(near(*wave.firstCrossing("v(q)", 0.9, false, 0), 1.5, 1e-12));
}

TEST(waveform_garbled_line_refused) {
    CHECK_THROWS(WaveformError, parseWaveform("time v(q)\n0 0\n1 one\n", "probe"), "probe:3", "one is not a number");
}

TEST(waveform_short_line_refused) {
    CHECK_THROWS(WaveformError, parseWaveform("time v(q) supply\n0 0 0\n1 1\n", "probe"), "probe:3",
                 "2 fields for 3 columns");
}

TEST(waveform_without_header_refused) {
    CHECK_THROWS(WaveformError, parseWaveform("0 0\n1 1\n", "probe"), "no header line");
}

TEST(waveform_missing_file_refused) {
    CHECK_THROWS(WaveformError, readWaveform(kCases + "/absent_probe.txt"), "absent_probe.txt: cannot be read");
}

TEST(waveform_missing_signal_refused) {
    Waveform wave = parseWaveform("time v(q)\n0 0\n1 1\n", "probe");
    CHECK_THROWS(WaveformError, wave.at("v(d)", 0.5), "no signal v(d)");
}

// sources

TEST(edge_spans_its_slew_over_sixty_percent) {
    Wave wave(0, kVdd);
    wave.to(1e-9, 0.06e-9, kVdd);
    CHECK_EQ(wave.points().size(), 3u);
    CHECK(near(wave.points()[1].first, 0.95e-9, 1e-18));
    CHECK(near(wave.points()[2].first, 1.05e-9, 1e-18));
}

TEST(narrow_pulse_is_a_triangle) {
    Wave wave(0, kVdd);
    wave.pulse(1e-9, 0.05e-9, 0.06e-9);
    CHECK_EQ(wave.points().size(), 4u);
    CHECK(near(wave.points()[2].second, kVdd * 0.75, 1e-9));
    CHECK(near(wave.points()[2].first, 1.025e-9, 1e-18));
}

TEST(overlapping_edges_refused) {
    Wave wave(0, kVdd);
    wave.to(1e-9, 0.6e-9, kVdd);
    CHECK_THROWS(std::invalid_argument, wave.to(1.2e-9, 0.6e-9, 0), "overlap");
}

// search

TEST(search_stops_just_past_the_boundary) {
    SearchResult result = searchBoundary([](double offset) { return offset >= 0.1234; }, {-0.5, 1.0}, {}, "probe");
    CHECK(result.value >= 0.1234 && result.value <= 0.1234 + 0.001);
    CHECK(result.probes <= 14);
}

TEST(search_widens_upwards_from_a_missed_bracket) {
    // the kit's ss setup row: a bracket about 0.128 ns never holds the 0.758 ns that follows it
    SearchResult result =
        searchBoundary([](double offset) { return offset >= 0.7578; }, {0.128 - 0.05, 0.128 + 0.05}, {}, "probe");
    CHECK(result.value >= 0.7578 && result.value <= 0.7588);
}

TEST(search_widens_downwards_to_a_sign_change) {
    SearchResult result =
        searchBoundary([](double offset) { return offset >= -0.3052; }, {0.128 - 0.05, 0.128 + 0.05}, {}, "probe");
    CHECK(result.value >= -0.3052 && result.value <= -0.3042);
}

TEST(search_that_never_passes_fails) {
    CHECK_THROWS(SearchError, searchBoundary([](double) { return false; }, {-0.5, 1.0}, {}, "setup at 0.5 ns"),
                 "setup at 0.5 ns", "no boundary within 24 probes");
}

TEST(search_that_always_passes_fails) {
    CHECK_THROWS(SearchError, searchBoundary([](double) { return true; }, {-0.5, 1.0}, {}, "hold"), "hold",
                 "no boundary");
}

TEST(search_out_of_probes_fails) {
    SearchSetting few;
    few.probes = 6;
    CHECK_THROWS(SearchError, searchBoundary([](double offset) { return offset >= 0.3; }, {-0.5, 1.0}, few, "setup"),
                 "no boundary within 6 probes");
}

// tables from a behavioural flop

TEST(setup_and_hold_just_past_the_stand_in) {
    StandInFlop flop;
    FlopSpec spec = standInSpec();
    FlopBench bench(spec, standInGrid(), kVdd, flop, "stand-in");
    for (bool rises : {true, false}) {
        double setup = bench.setup(rises, 0.01, 0.5, std::nullopt);
        CHECK(setup >= 0.120 && setup <= 0.121);
        double hold = bench.hold(rises, 0.01, 0.5, std::nullopt);
        CHECK(hold >= -0.050 && hold <= -0.049);
    }
}

TEST(pulse_widths_just_past_the_stand_in) {
    StandInFlop flop;
    FlopSpec spec = standInSpec();
    FlopBench bench(spec, standInGrid(), kVdd, flop, "stand-in");
    for (int start : {0, 1}) {
        double high = bench.clockHigh(0.01, start, std::nullopt);
        CHECK(high >= 0.150 && high <= 0.151);
        double low = bench.clockLow(0.01, start, std::nullopt);
        CHECK(low >= 0.200 && low <= 0.201);
    }
    double clear = bench.clearLow(0.01, 0, std::nullopt);
    CHECK(clear >= 0.250 && clear <= 0.251);
}

TEST(warm_start_follows_the_kit_ss_setup_row) {
    StandInFlop flop;
    flop.setup = kitSetupRow;
    FlopSpec spec = standInSpec();
    FlopGrid grid{{0.01}, {0.0005}, {0.01, 2.5, 5.0}};
    FlopBench bench(spec, grid, kVdd, flop, "stand-in");
    Table table = constraintTable(grid.constraintSlews, [&](double clock, double data, std::optional<double> near) {
        return bench.setup(true, clock, data, near);
    });
    for (const auto& row : table.values) {
        CHECK(row[0] >= 0.1283 && row[0] <= 0.1294);
        CHECK(row[1] >= 0.7578 && row[1] <= 0.7589);
        CHECK(row[2] >= 1.0768 && row[2] <= 1.0779);
    }
}

TEST(flop_that_never_stores_fails_at_its_reference) {
    StandInFlop flop;
    flop.stores = false;
    FlopSpec spec = standInSpec();
    FlopBench bench(spec, standInGrid(), kVdd, flop, "stand-in");
    CHECK_THROWS(MeasurementError, bench.setup(true, 0.01, 0.5, std::nullopt), "stand-in, setup, data rising",
                 "at the reference offset the output does not end at 1");
}

TEST(flop_whose_boundary_runs_away_cannot_be_bracketed) {
    // it stores only in a narrow band about the reference offset, which each widened bracket jumps over
    StandInFlop flop;
    flop.accepts = [](double offset) { return offset > 2.3e-9 && offset < 2.5e-9; };
    FlopSpec spec = standInSpec();
    FlopBench bench(spec, standInGrid(), kVdd, flop, "stand-in");
    CHECK_THROWS(SearchError, bench.setup(true, 0.01, 0.5, std::nullopt), "stand-in, setup, data rising",
                 "no boundary within 24 probes");
}

TEST(flop_left_metastable_fails_naming_the_point) {
    StandInFlop flop;
    FlopSpec spec = standInSpec();
    FlopBench bench(spec, standInGrid(), kVdd, flop, "stand-in");
    bench.setup(true, 0.01, 0.5, std::nullopt);
    flop.settles = false;
    CHECK_THROWS(MeasurementError, bench.setup(true, 0.01, 0.5, 0.12), "stand-in, setup, data rising",
                 "clock slew 0.01 ns, data slew 0.5 ns", "has not settled");
}

TEST(clock_to_output_of_the_stand_in) {
    StandInFlop flop;
    FlopSpec spec = standInSpec();
    FlopBench bench(spec, standInGrid(), kVdd, flop, "stand-in");
    auto [rise, fall] = bench.clockToOutput(0.01, 0.0005);
    CHECK(near(rise.delay, 0.3, 1e-6) && near(fall.delay, 0.3, 1e-6));
    CHECK(near(rise.transition, 0.03, 1e-6) && near(fall.transition, 0.03, 1e-6));
    CHECK(near(bench.clearToOutput(0.01, 0.0005, 0, 1).delay, 0.2, 1e-6));
}

TEST(unsettled_table_point_refused) {
    StandInFlop flop;
    flop.settles = false;
    FlopSpec spec = standInSpec();
    FlopBench bench(spec, standInGrid(), kVdd, flop, "stand-in");
    CHECK_THROWS(MeasurementError, bench.clockToOutput(0.01, 0.0005), "clock slew 0.01 ns",
                 "not within 2% of VDD of its rail");
}

TEST(pulse_table_takes_the_wider_side_in_either_order) {
    for (double first : {0.3, 0.2}) {
        double second = 0.5 - first;
        Table table = pulseTable({0.01, 0.5}, [&](double, int side, std::optional<double>) {
            return side == 0 ? first : second;
        });
        CHECK_EQ(table.values.size(), 1u);
        CHECK(near(table.values[0][0], 0.3, 1e-12) && near(table.values[0][1], 0.3, 1e-12));
        CHECK(table.index2.empty());
    }
}

TEST(constraint_table_starts_each_point_from_its_neighbour) {
    std::vector<std::optional<double>> starts;
    Table table = constraintTable({0.01, 0.5}, [&](double clock, double data, std::optional<double> near) {
        starts.push_back(near);
        return clock * 10 + data;
    });
    CHECK_EQ(starts.size(), 4u);
    CHECK(!starts[0]);
    CHECK(near(*starts[1], 0.11, 1e-12) && near(*starts[2], 0.11, 1e-12) && near(*starts[3], 5.01, 1e-12));
    CHECK(near(table.values[1][1], 5.5, 1e-12));
}

// chains

TEST(chain_prelude_sets_the_first_flop_and_the_output) {
    StandInChain chain;
    FlopSpec spec = chainSpec();
    FlopBench bench(spec, standInGrid(), kVdd, chain, "stand-in");
    for (int clockLevel : {0, 1})
        for (std::vector<int> stages : {std::vector<int>{1, 0}, std::vector<int>{0, 1}, std::vector<int>{1, 1}}) {
            double ready = 0;
            Stimulus stimulus = bench.prelude(stages, clockLevel, 1 - stages.front(), false, 0.0005, ready);
            const Wave& clock = stimulus.inputs.at("CLK");
            const Wave& data = stimulus.inputs.at("A");
            CHECK_EQ(risesBefore(clock, ready), 2);
            CHECK(near(levelAt(clock, ready), clockLevel * kVdd, 1e-9));
            CHECK(near(levelAt(data, ready), (1 - stages.front()) * kVdd, 1e-9));
            CHECK_EQ(stimulus.inputs.count("RESET_B"), 0u);

            stimulus.stop = ready;
            Waveform wave = chain.simulate(stimulus);
            CHECK(near(wave.at("v(xdut.q1)", ready), stages.front() * kVdd, 1e-9));
            CHECK(near(wave.at("v(q)", ready), stages.back() * kVdd, 1e-9));
        }
}

TEST(chain_prelude_with_garbled_levels_refused) {
    StandInChain chain;
    FlopSpec spec = chainSpec();
    FlopBench bench(spec, standInGrid(), kVdd, chain, "stand-in");
    double ready = 0;
    CHECK_THROWS(std::invalid_argument, bench.prelude({1}, 0, 0, false, 0.0005, ready), "standin_sync2",
                 "1 levels for 2 flops");
    CHECK_THROWS(std::invalid_argument, bench.prelude({0, 0}, 0, 0, true, 0.0005, ready), "standin_sync2",
                 "has no clear");

    spec.watched.clear();
    CHECK_THROWS(std::invalid_argument, FlopBench(spec, standInGrid(), kVdd, chain, "stand-in"), "standin_sync2",
                 "needs a watched net");
    spec = chainSpec();
    spec.stages = 0;
    CHECK_THROWS(std::invalid_argument, FlopBench(spec, standInGrid(), kVdd, chain, "stand-in"), "at least one stage");
}

TEST(chain_setup_and_hold_are_the_first_flops) {
    StandInChain chain;
    FlopSpec spec = chainSpec();
    FlopBench bench(spec, standInGrid(), kVdd, chain, "stand-in");
    for (bool rises : {true, false}) {
        double setup = bench.setup(rises, 0.01, 0.5, std::nullopt);
        CHECK(setup >= 0.450 && setup <= 0.451);
        double hold = bench.hold(rises, 0.01, 0.5, std::nullopt);
        CHECK(hold >= -0.300 && hold <= -0.299);
    }
}

TEST(chain_clock_to_output_is_the_last_flops) {
    StandInChain chain;
    FlopSpec spec = chainSpec();
    FlopBench bench(spec, standInGrid(), kVdd, chain, "stand-in");
    auto [rise, fall] = bench.clockToOutput(0.01, 0.0005);
    CHECK(near(rise.delay, 0.35, 1e-6) && near(fall.delay, 0.35, 1e-6));
    CHECK(near(rise.transition, 0.03, 1e-6) && near(fall.transition, 0.03, 1e-6));
}

TEST(chain_pulse_widths_are_the_slower_flops_in_either_order) {
    for (int slower : {0, 1}) {
        StandInChain chain;
        chain.highWidth[slower] = 0.25e-9;
        chain.lowWidth[slower] = 0.3e-9;
        FlopSpec spec = chainSpec();
        FlopBench bench(spec, standInGrid(), kVdd, chain, "stand-in");
        for (int start : {0, 1}) {
            double high = bench.clockHigh(0.01, start, std::nullopt);
            CHECK(high >= 0.250 && high <= 0.251);
            double low = bench.clockLow(0.01, start, std::nullopt);
            CHECK(low >= 0.300 && low <= 0.301);
        }
    }
}

TEST(chain_leakage_is_the_mean_over_the_first_flop) {
    std::vector<std::vector<int>> asked;
    std::vector<LeakageState> states =
        leakageStates(chainSpec(), [&](const std::map<std::string, int>& inputs, const std::vector<int>& stages) {
            asked.push_back(stages);
            return 1.0 + inputs.at("CLK") + 10.0 * inputs.at("A") + 100.0 * stages[0] + 1000.0 * stages[1];
        });
    CHECK_EQ(asked.size(), 16u);
    CHECK_EQ(states.size(), 8u);
    CHECK_EQ(states[0].when, std::string("!CLK&!A&!Q"));
    CHECK(near(states[0].power, 51, 1e-12));
    CHECK_EQ(states[7].when, std::string("CLK&A&Q"));
    CHECK(near(states[7].power, 1062, 1e-12));

    // one flop keeps its own states, the output's level alone
    std::vector<LeakageState> single = leakageStates(standInSpec(), [](const std::map<std::string, int>&,
                                                                       const std::vector<int>& stages) {
        return double(stages.size());
    });
    CHECK_EQ(single.size(), 12u);
    for (const LeakageState& state : single) CHECK(near(state.power, 1, 1e-12));
}

TEST(chain_view_has_a_group_a_stage_and_the_last_as_output) {
    FlopSpec spec = chainSpec();
    FlopGrid grid = standInGrid();
    FlopTables tables;
    EdgeGrid edges(grid.slews.size(), std::vector<EdgePoint>(grid.loads.size(), EdgePoint{0.3, 0.03, 0.01}));
    tables.clockRise = tables.clockFall = edges;
    Table constraint = constraintTable(grid.constraintSlews, [](double, double, std::optional<double>) { return 0.4; });
    tables.setupRise = tables.setupFall = constraint;
    tables.holdRise = tables.holdFall = constraint;
    Table pulse = pulseTable(grid.constraintSlews, [](double, int, std::optional<double>) { return 0.2; });
    tables.clockHigh = tables.clockLow = pulse;
    Table power{grid.slews, {}, {std::vector<double>(grid.slews.size(), 0.001)}};
    tables.inputPower["CLK"] = {{"", power, power}};
    tables.inputPower["A"] = {{"!CLK", power, power}, {"CLK", power, power}};
    tables.capacitance["CLK"] = {0.002, 0.002};
    tables.capacitance["A"] = {0.01, 0.01};
    tables.leakage = {{"!CLK&!A&!Q", 0.01}};

    CellView view = flopView(spec, grid, tables, 55.0528);
    CHECK(view.flop && view.flop->stages == 2 && view.flop->nextState == "A" && view.flop->clear.empty());
    CHECK_EQ(view.outputs.size(), 1u);
    CHECK_EQ(view.outputs[0].function, std::string("IQ2"));
    CHECK_EQ(view.outputs[0].timing.size(), 1u);
    CHECK_EQ(view.inputs.size(), 2u);
    CHECK_EQ(view.inputs[0].name, std::string("A"));
    CHECK_EQ(view.inputs[0].constraints.size(), 2u);
    CHECK(view.inputs[1].clock && view.inputs[1].pulseWidths.size() == 1);

    LibraryView library;
    library.name = "standin__tt_025C_1v80";
    library.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    library.cells = {view};
    CHECK(renderLiberty(library).find("ff (\"IQ2\",\"IQ2N\")") != std::string::npos);
}

TEST(chain_without_its_watched_net_fails_the_task) {
    fs::path folder = scratch("no_watched_net");
    FlopSpec spec = chainSpec();
    DeckSetting setting{kCases + "/no_models.lib", kCases + "/sync_without_q1.spice",
                        {"A", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"}};
    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    FlopTables tables;
    std::vector<Task> tasks = flopTasks(spec, corner, setting, folder.string(), "ngspice", tables);
    std::vector<Task> setup;
    for (const Task& task : tasks)
        if (task.name == "tt_025C_1v80/standin_sync2/setup") setup.push_back(task);
    CHECK_EQ(setup.size(), 1u);
    CHECK_THROWS(std::runtime_error, runTasks(setup, 1), "tt_025C_1v80/standin_sync2/setup",
                 "setup, data rising, clock slew 0.01 ns", "no such vector xdut.q1",
                 "standin_sync2 has no net q1 to watch");
}

// sessions

TEST(session_with_an_ngspice_that_dies_fails) {
    fs::path folder = scratch("dies");
    CHECK_THROWS(SessionError, Session(folder.string(), "* probe\n.end\n", kCases + "/fake_ngspice_fails.sh"),
                 "ngspice ended before it had run its commands");
}

TEST(session_reports_an_ngspice_error) {
    fs::path folder = scratch("error");
    Session session(folder.string(), "* probe\n.end\n", kCases + "/fake_ngspice_pipe.sh");
    CHECK_EQ(session.run({"echo fostr 0 delay 1"}).back(), std::string("fostr 0 delay 1"));
    CHECK_THROWS(SessionError, session.run({"tran bogus"}), "ngspice reports Error: tran bogus");
}

TEST_MAIN()
