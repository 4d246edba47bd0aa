import json
import re
import subprocess
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "kit_switching"
LIMITS = REPOSITORY / "signoff" / "fostr.limits.toml"
VDD = 1.8

run = study_modules.load("kit_switching")


def result(point, vdd, switching):
    return {"point": point, "vdd": vdd, "vm": switching, "vm_up": switching, "vm_down": switching,
            "offset_mv": (switching - vdd / 2) * 1000, "skew_pct": run.switching_skew(switching, vdd)}


# points

def test_signoff_limits_give_thirteen_points():
    names = [point["name"] for point in run.load_points(LIMITS)]
    assert names == [
        "tt_n40C_1v80", "tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ss_100C_1v60",
        "ff_n40C_1v95", "ff_100C_1v95", "sf_n40C_1v80", "sf_025C_1v80", "sf_100C_1v80",
        "fs_n40C_1v80", "fs_025C_1v80", "fs_100C_1v80"]


def test_only_the_window_rows_spread_the_points():
    points = run.load_points(CASES / "limits.toml")
    assert [point["name"] for point in points] == [
        "tt_n40C_1v80", "tt_025C_1v80", "tt_100C_1v80", "sf_n40C_1v80", "sf_025C_1v80", "sf_100C_1v80"]


@pytest.mark.parametrize("name, message", [
    ("limits_no_rows.toml", "no inv_hysteresis rows"),
    ("limits_missing.toml", "limits_missing.toml"),
])
def test_bad_limits_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.load_points(CASES / name)


# sweeps

def test_up_sweep_crossing_is_interpolated():
    switching = run.switching_point(run.read_sweep(CASES / "sweep_up.txt"), VDD, rising=True)
    assert switching == pytest.approx(0.80 + 0.01 * 0.7 / 1.3)


def test_down_sweep_crossing_is_interpolated():
    switching = run.switching_point(run.read_sweep(CASES / "sweep_down.txt"), VDD, rising=False)
    assert switching == pytest.approx(0.81 - 0.01 * 0.7 / 1.5)


@pytest.mark.parametrize("name, rising, message", [
    ("sweep_no_switch.txt", True, "does not cross VDD/2 on the up sweep"),
    ("sweep_twice.txt", True, "3 times on the up sweep"),
    ("sweep_inverted.txt", True, "the wrong way on the up sweep"),
    ("sweep_short.txt", True, "not between 0 and 1.8 V"),
    ("sweep_up.txt", False, "not between 0 and 1.8 V"),
    ("sweep_down.txt", True, "not between 0 and 1.8 V"),
])
def test_sweeps_without_one_clean_crossing_fail(name, rising, message):
    with pytest.raises(run.StudyError, match=message):
        run.switching_point(run.read_sweep(CASES / name), VDD, rising)


def test_a_sweep_that_turns_back_fails():
    rows = [(0.0, 0.0), (0.9, 0.2), (0.8, 1.7), (1.8, 1.8)]
    with pytest.raises(run.StudyError, match="does not rise steadily at 0.8 V"):
        run.switching_point(rows, VDD, rising=True)


@pytest.mark.parametrize("name, message", [
    ("sweep_garbled.txt", r"sweep_garbled.txt:4: cannot parse"),
    ("sweep_other_vector.txt", "header"),
    ("sweep_missing.txt", "cannot read the sweep"),
])
def test_unreadable_sweeps_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_sweep(CASES / name)


def test_sweeps_just_within_a_millivolt_agree():
    assert run.agreed_point(0.8, 0.8 - 0.00099) == pytest.approx(0.8 - 0.000495)
    assert run.agreed_point(0.8 - 0.00099, 0.8) == pytest.approx(0.8 - 0.000495)


@pytest.mark.parametrize("up, down", [(0.8, 0.8 - 0.00101), (0.8 - 0.00101, 0.8)])
def test_sweeps_just_past_a_millivolt_apart_fail(up, down):
    with pytest.raises(run.StudyError, match="1.010 mV apart"):
        run.agreed_point(up, down)


# skew

@pytest.mark.parametrize("switching, expected", [(0.99, 10.0), (0.81, -10.0), (0.9, 0.0)])
def test_switching_point_above_half_vdd_delays_the_rising_edge(switching, expected):
    assert run.switching_skew(switching, VDD) == pytest.approx(expected, abs=1e-12)


def test_window_skew_by_hand():
    assert run.implied_skew(1.134, 0.672, VDD) == pytest.approx(0.006 / 1.8 * 100)
    assert run.implied_skew(1.0, 0.7, VDD) == pytest.approx(-0.1 / 1.8 * 100)
    assert run.implied_skew(0.9, 0.7, 1.6) == pytest.approx(0.0, abs=1e-12)


# on a ramp of 1 the rising edge is delayed by V+ - 0.5 and the falling one by 0.5 - V-
def test_window_skew_is_twice_the_centre():
    vplus, vminus = 0.66, 0.38
    assert run.implied_skew(vplus, vminus, 1.0) == pytest.approx(((vplus - 0.5) - (0.5 - vminus)) * 100)
    assert run.implied_skew(vplus, vminus, 1.0) == pytest.approx(2 * ((vplus + vminus) / 2 - 0.5) * 100)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_is_the_largest_magnitude(reverse):
    results = [result("fs_100C_1v80", VDD, 0.926), result("sf_n40C_1v80", VDD, 0.683),
               result("tt_025C_1v80", VDD, 0.803)]
    if reverse:
        results.reverse()
    assert run.worst_point(results)["point"] == "sf_n40C_1v80"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_counts_a_positive_skew(reverse):
    results = [result("a", VDD, 0.95), result("b", VDD, 0.86)]
    if reverse:
        results.reverse()
    assert run.worst_point(results)["point"] == "a"


# thresholds

def six_points():
    return [result(point["name"], point["vdd"], 0.8) for point in run.load_points(CASES / "limits.toml")]


def test_thresholds_by_point_are_read():
    thresholds = run.read_thresholds(CASES / "thresholds_point.json")
    assert len(thresholds) == 6
    assert thresholds["sf_n40C_1v80"] == {"vdd": 1.8, "vplus": 1.146, "vminus": 0.616}


def test_thresholds_by_corner_are_read():
    thresholds = run.read_thresholds(CASES / "thresholds_corner.json")
    assert thresholds["tt_025C_1v80"] == {"vdd": 1.8, "vplus": 1.1025, "vminus": 0.7025}


def test_comparison_pairs_points_by_name():
    rows = {row["point"]: row for row in run.compare(six_points(), run.read_thresholds(CASES / "thresholds_point.json"))}
    assert rows["sf_n40C_1v80"]["schmitt_skew_pct"] == pytest.approx((1.146 + 0.616 - 1.8) / 1.8 * 100)
    assert rows["sf_n40C_1v80"]["kit_skew_pct"] == pytest.approx(-0.2 / 1.8 * 100)
    assert rows["tt_100C_1v80"]["schmitt_skew_pct"] == pytest.approx(0.02 / 1.8 * 100)


@pytest.mark.parametrize("name, message", [
    ("thresholds_missing_point.json", "sf_n40C_1v80 is not in the thresholds"),
    ("thresholds_extra_point.json", "tt_000C_1v80 is not among the study's points"),
    ("thresholds_corner.json", "tt_n40C_1v80 is not in the thresholds"),
    ("thresholds_other_vdd.json", "sf_025C_1v80: the thresholds were taken at 1.6 V"),
])
def test_comparison_fails_on_an_unpaired_point(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.compare(six_points(), run.read_thresholds(CASES / name))


def test_comparison_fails_on_a_point_the_run_lacks():
    with pytest.raises(run.StudyError, match="tt_100C_1v80 is not among the study's points"):
        run.compare(six_points()[:2] + six_points()[3:], run.read_thresholds(CASES / "thresholds_point.json"))


@pytest.mark.parametrize("name, message", [
    ("thresholds_garbled.json", "not JSON"),
    ("thresholds_missing.json", "cannot read the thresholds"),
    ("thresholds_no_vplus.json", "tt_100C_1v80 has no finite vplus"),
    ("thresholds_twice.json", "tt_n40C_1v80 appears twice"),
])
def test_bad_thresholds_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_thresholds(CASES / name)


def test_thresholds_without_results_fail(tmp_path):
    for text in ('{"results": []}', '[1, 2]', '{"results": [{"vdd": 1.8, "vplus": 1.1, "vminus": 0.7}]}'):
        path = tmp_path / "thresholds.json"
        path.write_text(text)
        with pytest.raises(run.StudyError, match="no list of results|names neither"):
            run.read_thresholds(path)


# driver with a stand-in for ngspice

def sweep_text(start, stop, vdd, switching):
    count = round(abs(stop - start) / 1e-3)
    lines = [" v-sweep         v(x)"]
    for index in range(count + 1):
        level = start + (stop - start) * index / count
        output = min(vdd, max(0.0, vdd / 2 + 50 * (level - switching)))
        lines.append(f" {level:.8e}  {output:.8e}")
    return "\n".join(lines) + "\n"


def fake_ngspice(monkeypatch, switching=0.8, apart=0.0, status=0):
    decks = []

    def fake_run(command, cwd, stdout, stderr):
        folder = Path(cwd)
        deck = (folder / command[-1]).read_text()
        decks.append(deck)
        assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()
        vdd = float(re.search(r"^vpwr vpwr 0 (\S+)$", deck, re.MULTILINE).group(1))
        (folder / "up.txt").write_text(sweep_text(0.0, vdd, vdd, switching))
        (folder / "down.txt").write_text(sweep_text(vdd, 0.0, vdd, switching - apart))
        return subprocess.CompletedProcess(command, status)

    monkeypatch.setattr(subprocess, "run", fake_run)
    return decks


def driver(tmp_path, *extra):
    return run.main(["--limits", str(CASES / "limits.toml"), "--build", str(tmp_path), "--jobs", "1", *extra])


def test_driver_prints_the_table_and_worst_point(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch)
    assert driver(tmp_path) == 0
    output = capsys.readouterr().out
    assert re.search(r"sf_n40C_1v80\s+1\.80\s+0\.8000\s+-100\.0\s+\+0\.000\s+-11\.1$", output, re.MULTILINE)
    assert "worst skew -11.1% at tt_n40C_1v80" in output
    assert len(decks) == 6
    assert all(".option scale=1e-6" in deck and str(run.kit_netlist()) in deck for deck in decks)
    assert any(re.search(r"^\.lib \S+ sf$", deck, re.MULTILINE) and ".temp -40" in deck for deck in decks)
    summary = json.loads((tmp_path / "results.json").read_text())
    assert [entry["vm"] for entry in summary["results"]] == pytest.approx([0.8] * 6)


def test_driver_puts_the_schmitt_skew_beside(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch)
    assert driver(tmp_path, "--thresholds", str(CASES / "thresholds_point.json")) == 0
    output = capsys.readouterr().out
    assert re.search(r"tt_100C_1v80\s+1\.80\s+1\.1100\s+0\.7100\s+\+1\.1\s+-11\.1$", output, re.MULTILINE)
    summary = json.loads((tmp_path / "results.json").read_text())
    assert len(summary["thresholds"]["rows"]) == 6


@pytest.mark.parametrize("name, message", [
    ("thresholds_missing_point.json", "sf_n40C_1v80 is not in the thresholds"),
    ("thresholds_garbled.json", "not JSON"),
    ("thresholds_missing.json", "cannot read the thresholds"),
])
def test_driver_fails_on_bad_thresholds(monkeypatch, tmp_path, capsys, name, message):
    fake_ngspice(monkeypatch)
    assert driver(tmp_path, "--thresholds", str(CASES / name)) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("apart, status, message", [
    (0.0011, 0, "1.100 mV apart"),
    (0.0, 1, "ngspice exited with 1"),
])
def test_driver_fails_on_a_broken_run(monkeypatch, tmp_path, capsys, apart, status, message):
    fake_ngspice(monkeypatch, apart=apart, status=status)
    assert driver(tmp_path) == 2
    errors = capsys.readouterr().err
    assert "tt_n40C_1v80" in errors and "sf_100C_1v80" in errors
    assert message in errors


def test_driver_fails_when_ngspice_writes_no_sweep(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(subprocess, "run", lambda command, cwd, stdout, stderr:
                        subprocess.CompletedProcess(command, 0))
    assert driver(tmp_path) == 2
    assert "cannot read the sweep" in capsys.readouterr().err


# a transient on a slow ramp against the DC switching point, a second kind of simulation

RAMP_S = 100e-9
START_S = 5e-9
TOP_S = 100e-9
LOAD_F = 10e-15
# On a slow ramp X lags the input's passage through Vm by over a nanosecond on each edge, and the two lags
# differ by a fraction of a nanosecond, well under 0.5% of the ramp. Doubling the skew or flipping its sign at
# sf -40 C would move it by about 24 or 48 points.
TOLERANCE_PCT = 0.5

RAMP_DECK = """* sky130_fd_sc_hd__buf_1 on a {ramp:g} ns ramp up and down, {point}
.option scale=1e-6
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 {rise_start:g}n 0 {rise_end:g}n {vdd} {fall_start:g}n {vdd} {fall_end:g}n 0 {stop:g}n 0)
x1 a vgnd vgnd vpwr vpwr x sky130_fd_sc_hd__buf_1
cx x 0 {load:g}f

.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:g}n 0 20p
wrdata wave.txt v(a) v(x)
quit
.endc
.end
"""


# the rising then the falling crossing of one column of (time, a, x) at the level
def edge_times(rows, column, level):
    found = run.crossings([(row[0], row[column]) for row in rows], level)
    directions = [direction for _, direction in found]
    if directions != [1, -1]:
        pytest.fail(f"column {column} crosses {level:g} V with directions {directions}, expected a rise then a fall")
    return found[0][0][0], found[1][0][0]


def test_edge_times_refuse_a_missing_edge():
    rows = [(0.0, 0.0, 0.0), (1.0, 1.8, 0.0), (2.0, 1.8, 1.8), (3.0, 0.0, 1.8)]
    assert edge_times(rows, 1, 0.9) == pytest.approx((0.5, 2.5))
    with pytest.raises(pytest.fail.Exception, match=r"directions \[1\]"):
        edge_times(rows, 2, 0.9)


def test_ramp_skew_agrees_with_the_switching_point():
    point = next(point for point in run.load_points(LIMITS) if point["name"] == "sf_n40C_1v80")
    build = REPOSITORY / "build" / "pytest" / "kit_switching"
    dc = run.run_point(point, build / "dc")

    ramp_ns = RAMP_S * 1e9
    rise_start = START_S * 1e9
    fall_start = rise_start + ramp_ns + TOP_S * 1e9
    deck = RAMP_DECK.format(
        ramp=ramp_ns, point=point["name"], models=run.models(), process=point["process"],
        netlist=run.kit_netlist(), temp=point["temp"], vdd=point["vdd"], load=LOAD_F * 1e15,
        rise_start=rise_start, rise_end=rise_start + ramp_ns, fall_start=fall_start,
        fall_end=fall_start + ramp_ns, stop=fall_start + ramp_ns + 50)
    folder = build / "ramp"
    (folder / "wave.txt").unlink(missing_ok=True)
    run.run_ngspice(folder, "ramp.spice", deck, "ramp transient")
    rows = run.read_table(folder / "wave.txt", ["time", "v(a)", "v(x)"], "waveform")

    level = point["vdd"] / 2
    input_rise, input_fall = edge_times(rows, 1, level)
    output_rise, output_fall = edge_times(rows, 2, level)
    rise_delay = output_rise - input_rise
    fall_delay = output_fall - input_fall
    skew = (rise_delay - fall_delay) / RAMP_S * 100
    print(f"{point['name']}: rise delay {rise_delay * 1e9:.3f} ns, fall delay {fall_delay * 1e9:.3f} ns, "
          f"ramp skew {skew:+.2f}%, DC implied skew {dc['skew_pct']:+.2f}%")
    assert skew == pytest.approx(dc["skew_pct"], abs=TOLERANCE_PCT)
