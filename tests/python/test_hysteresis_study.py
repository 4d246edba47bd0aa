import subprocess
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "hysteresis"
EXTRACTED = REPOSITORY / "build" / "extracted" / "fostr__schmitt_inv_1.spice"
SCHEMATIC = REPOSITORY / "cells" / "fostr__schmitt_inv_1.spice"


run = study_modules.load("hysteresis")


def result(netlist="extracted", method="quasi-static", rule="bench", vplus=None, vminus=None, low=0.0, high=1.8):
    return run.Result(netlist, method, rule, low, high, vplus, vminus)


# sweep files

def test_clean_sweep_is_read():
    points = run.read_sweep(CASES / "sweep_clean.txt")
    assert points[0] == (0.0, 1.8)
    assert len(points) == 5


@pytest.mark.parametrize("name, message", [
    ("sweep_garbled.txt", r"sweep_garbled.txt:4: cannot parse"),
    ("sweep_nan.txt", r"sweep_nan.txt:3: cannot parse"),
    ("sweep_other_vector.txt", "header"),
    ("sweep_one_point.txt", "fewer than two rows"),
    ("sweep_missing.txt", "cannot read the sweep"),
])
def test_unreadable_sweeps_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_sweep(CASES / name)


def test_crossing_is_interpolated_on_the_input():
    [(value, direction)] = run.input_crossings(run.read_sweep(CASES / "sweep_clean.txt"), 0.9)
    assert direction == -1
    assert value == pytest.approx(1.0 + 0.1 * 0.7 / 1.5)


def test_down_sweep_gives_a_rising_crossing():
    [(value, direction)] = run.input_crossings([(1.8, 0.0), (0.75, 0.2), (0.7, 1.7)], 0.9)
    assert direction == 1
    assert value == pytest.approx(0.75 - 0.05 * 0.7 / 1.5)


def test_every_crossing_of_a_jumping_sweep_is_kept():
    points = [(0.70, 1.8), (0.71, 0.0), (0.82, 0.0), (0.83, 1.8), (1.09, 1.8), (1.10, 0.0)]
    assert [direction for _, direction in run.input_crossings(points, 0.9)] == [-1, 1, -1]


# step rules

def test_step_rules():
    assert run.dc_step("1 mV", 0.0, 1.8) == pytest.approx(1e-3)
    assert run.dc_step("200 points", -0.2, 2.0) == pytest.approx(0.011)
    assert run.transient_step("1 mV", 0.0, 1.8, 1.8) == pytest.approx(200e-6 / 1800)
    assert run.transient_step("200 points", 0.0, 1.5, 1.8) == pytest.approx(1.5 / 1.8 * 200e-6 / 200)
    assert run.transient_step("bench", 0.3, 1.6, 1.8) == pytest.approx(20e-9)


def test_unknown_step_rule_fails():
    with pytest.raises(run.StudyError, match="unknown step rule"):
        run.dc_step("100 points", 0.0, 1.8)


# spreads and slope shifts

@pytest.mark.parametrize("values", [[1.0890, 1.0900], [1.0900, 1.0890], [1.0895, None, 1.0890, 1.0900]])
def test_spread_is_greatest_less_least_in_any_order(values):
    assert run.spread(values) == pytest.approx(0.001)


def test_spread_of_nothing_fails():
    with pytest.raises(run.StudyError, match="no threshold"):
        run.spread([None, None])


def test_spreads_take_only_the_quasi_static_runs_of_one_rule():
    results = [
        result(vplus=1.0893, vminus=0.7052),
        result(vplus=1.0894, vminus=None, low=0.8),
        result(rule="200 points", vplus=1.0851, vminus=0.7052),
        result(method="merged .dc, hsa", rule="1 mV", vplus=0.7055, vminus=1.0915),
        result(netlist="schematic", vplus=1.0917, vminus=0.7058),
    ]
    spreads = run.quasi_static_spreads(results)
    assert spreads["extracted"] == pytest.approx((0.0001, 0.0))
    assert spreads["schematic"] == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_slope_shifts_pair_corners_by_name(reverse):
    standard = [{"corner": "tt", "vplus": 1.0893, "vminus": 0.7052}, {"corner": "ss", "vplus": 0.9612, "vminus": 0.6479}]
    slow = [{"corner": "ss", "vplus": 0.9616, "vminus": 0.6476}, {"corner": "tt", "vplus": 1.0890, "vminus": 0.7055}]
    if reverse:
        standard.reverse()
    shifts = {corner: (vplus, vminus) for corner, vplus, vminus in run.slope_shifts(standard, slow)}
    assert shifts["tt"] == pytest.approx((-0.0003, 0.0003))
    assert shifts["ss"] == pytest.approx((0.0004, -0.0003))


def test_slope_shift_without_its_standard_run_fails():
    with pytest.raises(run.StudyError, match="no standard slope run at ff"):
        run.slope_shifts([{"corner": "tt", "vplus": 1.0, "vminus": 0.7}], [{"corner": "ff", "vplus": 1.0, "vminus": 0.7}])


def test_slope_outliers_are_past_one_millivolt():
    shifts = [("a", 0.0009, -0.0009), ("b", 0.0011, 0.0), ("c", 0.0, -0.0011), ("d", -0.0002, 0.0003)]
    assert run.slope_outliers(shifts) == ["b", "c"]


# ngspice logs

def test_failed_measures_and_missing_crossings_are_not_errors():
    log = ("Error: measure  t_rise  when(WHEN) : out of interval\n"
           " meas tran t_rise when v(y)=0.9 rise=1 failed!\n"
           "no window: Y does not rise once on the falling leg\n"
           "vplus = 1.0893000e+00\n")
    assert run.ngspice_errors(log) == []
    assert run.printed_values(log) == {"vplus": pytest.approx(1.0893)}


@pytest.mark.parametrize("line", [
    "Error: TSTOP is invalid, must be greater than zero.",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-04",
    "error: something else went wrong",
])
def test_other_errors_are_kept(line):
    assert run.ngspice_errors(f"vplus = 1.0\n{line}\n") == [line.strip()]


def test_garbled_printed_value_fails():
    with pytest.raises(run.StudyError, match="cannot parse"):
        run.printed_values("vplus = 1.08.9\n")


# inputs

def test_bench_body_drops_the_title_and_the_end():
    lines = run.bench_body().splitlines()
    title = run.BENCH.read_text().splitlines()[0]
    assert title not in lines
    assert lines[-1] == ".endc"
    assert any(line.startswith("xdut ") for line in lines)


@pytest.mark.parametrize("name, message", [
    ("bench_no_end.sp", "does not end with .end"),
    ("bench_no_title.sp", "no title line"),
    ("bench_missing.sp", "cannot read the bench"),
])
def test_bad_benches_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.bench_body(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("limits_no_tt.toml", "no corner tt_025C_1v80"),
    ("limits_tt_without_temp.toml", "lacks temp"),
    ("limits_missing.toml", "limits_missing.toml"),
])
def test_bad_corners_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.load_corner(CASES / name, "tt_025C_1v80")


def test_missing_netlist_fails(tmp_path):
    status = subprocess.run(
        ["python3", str(REPOSITORY / "studies" / "hysteresis" / "run.py"), "--extracted", str(tmp_path / "none.spice"),
         "--build", str(tmp_path), "--methods", "quasi-static"], capture_output=True, text=True)
    assert status.returncode == 2
    assert "no extracted netlist" in status.stderr


# ngspice leaves with status 0 from quit, so the error line alone must fail the run
def test_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 1\n.control\ntran 1n 0\nquit 0\n.endc\n.end\n"
    with pytest.raises(run.StudyError, match="TSTOP is invalid"):
        run.run_deck(tmp_path / "broken", deck, "hsa")


def test_ngspice_exit_status_fails_the_run(tmp_path):
    with pytest.raises(run.StudyError, match="exited with 1"):
        run.run_deck(tmp_path / "broken", "* broken\nv1 a 0 1\n.control\ntran 1n 0\n.endc\n.end\n", "hsa")


# the bench's triangle over every range, on both netlists, with the bench's own step
def test_quasi_static_thresholds_agree_across_ranges():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; 'make extract' writes it")
    corner = run.load_corner(REPOSITORY / "signoff" / "fostr.limits.toml", run.CORNER)
    netlists = {"extracted": EXTRACTED, "schematic": SCHEMATIC}
    build = REPOSITORY / "build" / "pytest" / "hysteresis"
    results = run.study(netlists, corner, build, 4, {"quasi-static"}, triangle_rules=("bench",))
    assert len(results) == 2 * len(run.RANGES)
    assert all(result.vplus is not None for result in results)
    assert sum(result.vminus is not None for result in results) == 2 * 4
    for netlist, (vplus, vminus) in run.quasi_static_spreads(results).items():
        assert vplus <= run.TOLERANCE_V, f"V+ moves by {vplus * 1000:.2f} mV on the {netlist} netlist"
        assert vminus <= run.TOLERANCE_V, f"V- moves by {vminus * 1000:.2f} mV on the {netlist} netlist"
