import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
SCRIPT = REPOSITORY / "benches" / "sync2_constraints.py"
CASES = REPOSITORY / "tests" / "cases" / "sync2_constraints"
SCHEMATIC = REPOSITORY / "cells" / "fostr__schmitt_sync2_1.spice"
RUNS = REPOSITORY / "build" / "pytest" / "sync2_constraints"
VDD = 1.8


def load_bench():
    spec = importlib.util.spec_from_file_location("sync2_constraints", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def signoff_environment(folder, header="header.spice", netlist="cells.spice", corner="tt_025C_1v80", vdd=VDD):
    folder.mkdir(parents=True, exist_ok=True)
    return os.environ | {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": "25",
                         "SIGNOFF_PROCESS": corner[:2], "SIGNOFF_DIR": str(folder),
                         "SIGNOFF_HEADER": str(folder / header), "SIGNOFF_NETLIST": str(folder / netlist)}


def run_script(environment, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=REPOSITORY, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# liberty

def test_middle_point_and_its_slews():
    table = bench.constraints(bench.read_liberty(CASES / "good.lib"))
    assert table["setup_rising", True] == bench.Constraint(0.51, 0.4, 0.6)
    assert table["setup_rising", False] == bench.Constraint(0.53, 0.4, 0.6)
    assert table["hold_rising", True] == bench.Constraint(-0.21, 0.4, 0.6)
    assert table["hold_rising", False] == bench.Constraint(-0.23, 0.4, 0.6)


# the template names the clock's transition as variable_2, so index_2 holds the clock's slews
def test_template_variables_decide_which_index_is_the_clock():
    table = bench.constraints(bench.read_liberty(CASES / "variables_swapped.lib"))
    assert table["setup_rising", True] == bench.Constraint(0.51, 0.6, 0.4)


@pytest.mark.parametrize("case, message", [
    ("absent.lib", "cannot read the Liberty file"),
    ("garbled.lib", "expected"),
    ("truncated.lib", "is not closed"),
    ("not_a_number.lib", "cannot read"),
    ("other_cell.lib", 'no cell "fostr__schmitt_sync2_1"'),
    ("no_pin_a.lib", 'no pin "A"'),
    ("no_hold_arc.lib", "no hold_rising arc from CLK"),
    ("hold_from_other_pin.lib", "no hold_rising arc from CLK"),
    ("two_setup_arcs.lib", "setup_rising arc from CLK on pin A of fostr__schmitt_sync2_1 is given 2 times"),
    ("zero_slew.lib", "the middle slews must be positive"),
    ("two_by_three.lib", "holds 2 rows of values, not 3"),
    ("index_of_four.lib", "index_2 holds 4 entries, not 3"),
    ("delay_template.lib", "not the two pin transitions"),
    ("picoseconds.lib", "not 1ns"),
])
def test_liberty_without_a_usable_arc_fails_before_any_simulation(case, message, tmp_path):
    result = run_script(signoff_environment(tmp_path), "--liberty", str(CASES / case))
    assert result.returncode != 0
    assert message in result.stderr
    assert "stores_at_table" not in result.stdout and "disturbed_short" not in result.stdout
    assert not any(tmp_path.iterdir())


def test_committed_liberty_of_the_corner_is_read_by_default(tmp_path):
    result = run_script(signoff_environment(tmp_path, corner="nokit_025C_1v80"))
    assert result.returncode != 0
    assert "lib/fostr__nokit_025C_1v80.lib: cannot read the Liberty file" in result.stderr


def test_corner_is_put_into_a_given_liberty_path(tmp_path):
    result = run_script(signoff_environment(tmp_path, corner="nokit_025C_1v80"), "--liberty", str(tmp_path / "{corner}.lib"))
    assert result.returncode != 0
    assert f"{tmp_path}/nokit_025C_1v80.lib: cannot read the Liberty file" in result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_signoff_variable_fails(name, tmp_path):
    environment = signoff_environment(tmp_path)
    del environment[name]
    result = run_script(environment, "--liberty", str(CASES / "good.lib"))
    assert result.returncode != 0
    assert f"{name} is not set" in result.stderr


def test_garbled_supply_fails(tmp_path):
    result = run_script(signoff_environment(tmp_path, vdd="1.8V"), "--liberty", str(CASES / "good.lib"))
    assert result.returncode != 0
    assert "SIGNOFF_VDD is '1.8V', not a number" in result.stderr


# stimulus

def crossing(wave, level, after=0.0):
    for (t0, v0), (t1, v1) in zip(wave.points, wave.points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            at = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            if at > after:
                return at
    return None


def ramp_time(wave, after):
    for (t0, v0), (t1, v1) in zip(wave.points, wave.points[1:]):
        if t1 > after and v0 != v1:
            return t1 - t0
    return None


CONSTRAINT = bench.Constraint(0.4, 0.5, 0.9)


@pytest.mark.parametrize("rises", [True, False])
def test_setup_puts_a_its_offset_before_the_clock(rises):
    shape = bench.probe("setup_rising", rises, 0.37, CONSTRAINT, VDD)
    assert crossing(shape.clock, VDD / 2, bench.READY) == pytest.approx(shape.edge)
    assert crossing(shape.a, VDD / 2) == pytest.approx(shape.edge - 0.37)
    assert ramp_time(shape.clock, bench.READY) == pytest.approx(0.5 / 0.6)
    assert ramp_time(shape.a, 0) == pytest.approx(0.9 / 0.6)
    assert (shape.start, shape.expected) == ((0, 1) if rises else (1, 0))
    assert shape.a.points[1][0] >= bench.READY


@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("offset", [-0.6, 0.2])
def test_hold_changes_a_back_its_offset_after_the_clock(rises, offset):
    shape = bench.probe("hold_rising", rises, offset, CONSTRAINT, VDD)
    stored = 0 if rises else 1
    first = crossing(shape.a, VDD / 2)
    assert first < shape.edge - 2
    assert crossing(shape.a, VDD / 2, first + 0.01) == pytest.approx(shape.edge + offset)
    assert (shape.start, shape.expected) == (1 - stored, stored)
    assert shape.a.points[-1][1] == (1 - stored) * VDD
    assert shape.a.points[1][0] >= bench.READY


def test_prelude_gives_two_fast_pulses_and_the_watch_ends_at_the_second_edge():
    shape = bench.probe("setup_rising", True, 0.4, CONSTRAINT, VDD)
    crossings = []
    at = 0.0
    while (found := crossing(shape.clock, VDD / 2, at)) is not None:
        crossings.append(found)
        at = found + 0.01
    assert crossings[:4] == pytest.approx([1.0, 4.0, 7.0, 10.0])
    assert crossings[4] == pytest.approx(shape.edge)
    second = crossings[6]
    assert shape.window == pytest.approx(second - 0.5 / 0.6 / 2)
    assert shape.stop > second + 0.5 / 0.6


@pytest.mark.parametrize("value, short", [(0.5, 0.35), (-0.2, -0.26), (0.0, 0.0)])
def test_short_takes_thirty_percent_of_the_margin_away(value, short):
    assert bench.short_of(value) == pytest.approx(short)


# judgement

REFERENCE = 0.300


@pytest.mark.parametrize("delay, pushed", [(1.101 * REFERENCE, True), (1.099 * REFERENCE, False)],
                         ids=["just_past", "just_under"])
def test_push_out_either_side_of_ten_percent(delay, pushed):
    assert bench.pushed_out(delay, REFERENCE) is pushed
    assert bench.disturbed(bench.Outcome(VDD, delay, VDD), 1, REFERENCE, VDD) is pushed


@pytest.mark.parametrize("q1_end, delay", [(0.0, 0.2), (0.9, 0.2), (VDD, None)],
                         ids=["wrong_rail", "between_rails", "no_crossing"])
def test_wrong_or_undecided_q1_is_disturbed_however_fast(q1_end, delay):
    assert bench.disturbed(bench.Outcome(q1_end, delay, VDD), 1, REFERENCE, VDD)


@pytest.mark.parametrize("q_end, expected, stored", [
    (VDD, 1, True), (0.0, 0, True), (0.0, 1, False), (VDD, 0, False), (0.9, 1, False), (0.17, 0, True), (0.19, 0, False),
])
def test_q_must_end_within_a_tenth_of_the_expected_rail(q_end, expected, stored):
    assert bench.stores(bench.Outcome(VDD, 0.3, q_end), expected, VDD) is stored


@pytest.mark.parametrize("flags, result", [([1, 1, 1, 1], 1), ([1, 0, 1, 1], 0), ([1, 1, 0, 1], 0), ([0, 1, 1, 1], 0),
                                           ([1, 1, 1, 0], 0)])
def test_one_case_that_fails_fails_the_figure_wherever_it_stands(flags, result):
    assert bench.all_hold(flags) == result


def test_no_case_is_no_figure():
    with pytest.raises(bench.BenchError):
        bench.all_hold([])


@pytest.mark.parametrize("result", [bench.Outcome(0.0, 0.3, VDD), bench.Outcome(VDD, None, VDD),
                                    bench.Outcome(VDD, 0.3, 0.0), bench.Outcome(VDD, -0.1, VDD)],
                         ids=["q1_wrong", "q1_still", "q_wrong", "before_the_edge"])
def test_reference_that_does_not_store_stops_the_bench(result):
    with pytest.raises(bench.BenchError, match="far from the edge"):
        bench.reference_delay(result, 1, VDD, "setup_rise_reference")


# waveforms as read_wave returns them: time in ns, a, clk, q1, q

def rows(*points):
    return [(time, 0.0, 0.0, q1, q) for time, q1, q in points]


def test_last_crossing_of_q1_is_taken_whether_the_glitch_comes_first_or_last():
    shape = bench.probe("setup_rising", True, 0.4, CONSTRAINT, VDD)
    edge = shape.edge
    early_glitch = rows((0, 0, 0), (edge + 0.1, 0, 0), (edge + 0.2, VDD, 0), (edge + 0.3, 0, 0), (edge + 0.5, 0, 0),
                        (edge + 0.6, VDD, 0), (shape.stop, VDD, VDD))
    clean = rows((0, 0, 0), (edge + 0.5, 0, 0), (edge + 0.6, VDD, 0), (shape.stop, VDD, VDD))
    late_glitch = rows((0, 0, 0), (edge + 0.1, 0, 0), (edge + 0.2, VDD, 0), (edge + 0.5, VDD, 0), (edge + 0.6, 0, 0),
                       (edge + 0.7, VDD, 0), (shape.stop, VDD, VDD))
    assert bench.outcome(early_glitch, shape, VDD).q1_delay == pytest.approx(0.55)
    assert bench.outcome(clean, shape, VDD).q1_delay == pytest.approx(0.55)
    assert bench.outcome(late_glitch, shape, VDD).q1_delay == pytest.approx(0.65)


@pytest.mark.parametrize("q1, q", [(VDD, 0.0), (0.0, VDD), (0.9, 0.0)])
def test_prelude_that_does_not_load_the_start_level_stops_the_bench(q1, q):
    shape = bench.probe("setup_rising", True, 0.4, CONSTRAINT, VDD)
    with pytest.raises(bench.BenchError, match="the prelude left"):
        bench.outcome(rows((0, q1, q), (bench.READY + 1, q1, q), (shape.stop, VDD, VDD)), shape, VDD)


def write_wave(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("lines, message", [
    ([" time v(a) v(clk) v(xdut.q1) v(q)", " 0 0 0 0 0", " 1e-9 0 0 nan 0"], "cannot parse"),
    ([" time v(a) v(clk) v(xdut.q1) v(q)", " 0 0 0 0 0", " 1e-9 0 0 0"], "cannot parse"),
    ([" time v(a) v(clk) v(xdut.q1)", " 0 0 0 0", " 1e-9 0 0 0"], "expected a header"),
    ([" time v(a) v(clk) v(xdut.q1) v(q)", " 0 0 0 0 0"], "fewer than two rows"),
    ([" time v(a) v(clk) v(xdut.q1) v(q)", " 1e-9 0 0 0 0", " 0 0 0 0 0"], "time goes back"),
])
def test_garbled_waveform_fails(lines, message, tmp_path):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_wave(write_wave(tmp_path / "wave.txt", lines))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read the waveform"):
        bench.read_wave(tmp_path / "wave.txt")


# end to end on the schematic, under a header like the one signoff writes

NGSPICE = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def prepare(name, setup, hold, netlist=True):
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f'* tt_025C_1v80\n.lib "{models()}" tt\n.option scale=1e-6\n.option seed=1\n'
                                         f".temp 25\n.param vdd={VDD}\n")
    if netlist:
        shutil.copyfile(SCHEMATIC, folder / "cells.spice")
    good = (CASES / "good.lib").read_text()
    for old, new in (("0.5100", setup[0]), ("0.5300", setup[1]), ("-0.2100", hold[0]), ("-0.2300", hold[1])):
        good = good.replace(old, f"{new:.4f}")
    liberty = folder / "hand.lib"
    liberty.write_text(good.replace("0.01, 0.4, 1.5", "0.01, 0.5, 1.5").replace("0.01, 0.6, 1.5", "0.01, 0.5, 1.5"))
    return signoff_environment(folder), liberty


# a bisection with this bench's probes on the schematic at tt, 0.5 ns slews, put the least setup that keeps q1's
# push-out within 10% at 0.289 ns (A rising) and 0.284 ns (A falling) and the least hold at -0.282 ns and -0.238 ns.
# a table 10 to 30 ps above those stores, and 30% short of it lies below them.
@NGSPICE
def test_tight_liberty_stores_and_is_disturbed_short():
    environment, liberty = prepare("tight", (0.30, 0.30), (-0.25, -0.21))
    result = run_script(environment, "--liberty", str(liberty))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"stores_at_table": 1, "disturbed_short": 1}
    assert len(list(Path(environment["SIGNOFF_DIR"]).glob("*/wave.txt"))) == 12


# 30% short of 0.5 ns is 0.35 ns, still past the setup found, and a hold of 0 ns has no margin to take away;
# the header and netlist are given relative to the project's root, where the command starts
@NGSPICE
def test_loose_liberty_stores_but_is_not_disturbed_short():
    environment, liberty = prepare("loose", (0.5, 0.5), (0.0, 0.0))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environment[name] = str(Path(environment[name]).relative_to(REPOSITORY))
    result = run_script(environment, "--liberty", str(liberty))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"stores_at_table": 1, "disturbed_short": 0}


@NGSPICE
def test_setup_far_too_short_does_not_store():
    environment, liberty = prepare("too_short", (-1.0, -1.0), (0.0, 0.0))
    result = run_script(environment, "--liberty", str(liberty))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["stores_at_table"] == 0


@NGSPICE
def test_failed_simulation_exits_non_zero():
    environment, liberty = prepare("no_netlist", (0.5, 0.5), (0.0, 0.0), netlist=False)
    result = run_script(environment, "--liberty", str(liberty))
    assert result.returncode != 0
    assert "setup_rise_reference" in result.stderr
    assert "stores_at_table" not in result.stdout
