import json
import re
import subprocess
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "sizing"
HOLD = 2e-6
LEG = 100e-6
VDD = 1.8


run = study_modules.load("sizing")


@pytest.fixture(scope="module")
def rows():
    return run.load_limits(CASES / "limits.toml")[1]


def row(rows, name):
    return next(entry for entry in rows if entry["name"] == name)


def result(corner, vdd, vplus, vminus):
    return {"corner": corner, "vdd": vdd, "vplus": vplus, "vminus": vminus,
            "figures": run.figures(vplus, vminus, vdd)}


# limits

def test_only_hysteresis_rows_are_taken():
    corners, rows = run.load_limits(CASES / "limits.toml")
    assert [corner["name"] for corner in corners] == ["tt_025C_1v80", "sf_025C_1v80"]
    assert [entry["name"] for entry in rows] == ["inv_vplus", "inv_vminus", "inv_width", "inv_centre"]


def test_signoff_limits_hold_five_corners_and_four_rows():
    corners, rows = run.load_limits(REPOSITORY / "signoff" / "fostr.limits.toml")
    assert {corner["name"] for corner in corners} == {
        "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "sf_025C_1v80", "fs_025C_1v80"}
    assert sorted(entry["name"] for entry in rows) == ["inv_centre", "inv_vminus", "inv_vplus", "inv_width"]


@pytest.mark.parametrize("name, message", [
    ("limits_unknown_figure.toml", "does not measure"),
    ("limits_bad_unit.toml", "unit 'mV'"),
    ("limits_missing.toml", "limits_missing.toml"),
])
def test_bad_limits_are_refused(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.load_limits(CASES / name)


# crossing finder

def test_clean_triangle_gives_both_thresholds():
    vplus, vminus = run.thresholds(run.read_wave(CASES / "wave_clean.txt"), VDD, HOLD, LEG)
    assert vplus == pytest.approx(1.134)
    assert vminus == pytest.approx(0.672)


def test_crossing_is_interpolated_between_samples():
    [crossing] = run.find_crossings([(0.0, 1.0, 1.7), (1.0, 1.1, 0.1)], 0.9)
    assert crossing.direction == -1
    assert crossing.time == pytest.approx(0.5)
    assert crossing.input == pytest.approx(1.05)


def test_sample_on_the_level_counts_once():
    falling = [(0.0, 0.0, 1.7), (1.0, 0.1, 0.9), (2.0, 0.2, 0.1)]
    rising = [(time, level, VDD - output) for time, level, output in falling]
    for samples, direction in ((falling, -1), (rising, 1)):
        crossings = run.find_crossings(samples, 0.9)
        assert [crossing.direction for crossing in crossings] == [direction]
        assert crossings[0].input == pytest.approx(0.1)


@pytest.mark.parametrize("name, message", [
    ("wave_no_switch.txt", "does not cross VDD/2 on the rising leg"),
    ("wave_ringing.txt", "3 times on the rising leg"),
    ("wave_started_low.txt", "during the hold"),
    ("wave_truncated.txt", "ends at"),
])
def test_waveforms_without_one_clean_crossing_a_leg_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.thresholds(run.read_wave(CASES / name), VDD, HOLD, LEG)


@pytest.mark.parametrize("name, message", [
    ("wave_garbled.txt", r"wave_garbled.txt:4: cannot parse"),
    ("wave_nan.txt", r"wave_nan.txt:4: cannot parse"),
    ("wave_other_vectors.txt", "header"),
    ("wave_missing.txt", "cannot read the waveform"),
])
def test_unreadable_waveforms_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_wave(CASES / name)


# figures and margins

def test_figures_of_a_window():
    values = run.figures(1.134, 0.672, VDD)
    assert values["vplus_frac"] == pytest.approx(0.63)
    assert values["vminus_frac"] == pytest.approx(0.672 / VDD)
    assert values["width_v"] == pytest.approx(0.462)
    assert values["centre_frac"] == pytest.approx(0.003 / VDD)


@pytest.mark.parametrize("name, value, passes", [
    ("inv_vplus", 0.6499, True),
    ("inv_vplus", 0.6501, False),
    ("inv_vminus", 0.3501, True),
    ("inv_vminus", 0.3499, False),
    ("inv_width", 0.2501, True),
    ("inv_width", 0.2499, False),
    ("inv_centre", 0.0299, True),
    ("inv_centre", 0.0301, False),
    ("inv_centre", -0.0299, True),
    ("inv_centre", -0.0301, False),
])
def test_margin_just_either_side_of_each_limit(rows, name, value, passes):
    assert (run.margin(row(rows, name), value) >= 0) == passes


@pytest.mark.parametrize("fraction, passes", [(0.6499, True), (0.6501, False)])
def test_vplus_from_volts_either_side_of_the_limit(rows, fraction, passes):
    values = run.figures(fraction * VDD, 0.7, VDD)
    assert (run.margin(row(rows, "inv_vplus"), values["vplus_frac"]) >= 0) == passes


@pytest.mark.parametrize("value, expected", [(0.025, 0.005), (-0.025, 0.005), (0.01, 0.02), (-0.01, 0.02)])
def test_centre_margin_is_taken_to_the_nearer_bound(rows, value, expected):
    assert run.margin(row(rows, "inv_centre"), value) == pytest.approx(expected)


def test_margin_in_volts_scales_only_fractions(rows):
    assert run.margin_volts(row(rows, "inv_vplus"), 0.64, 1.6) == pytest.approx(0.016)
    assert run.margin_volts(row(rows, "inv_width"), 0.26, 1.6) == pytest.approx(0.010)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_picks_the_worse_corner(rows, reverse):
    results = [result("tt_025C_1v80", VDD, 1.10, 0.70), result("fs_025C_1v80", VDD, 1.161, 0.69)]
    if reverse:
        results.reverse()
    volts, name, corner = run.least_margin(results, rows)
    assert (name, corner) == ("inv_vplus", "fs_025C_1v80")
    assert volts == pytest.approx(0.009)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_picks_the_worse_row(rows, reverse):
    ordered = list(reversed(rows)) if reverse else rows
    volts, name, corner = run.least_margin([result("sf_025C_1v80", VDD, 1.10, 0.632)], ordered)
    assert (name, corner) == ("inv_vminus", "sf_025C_1v80")
    assert volts == pytest.approx(0.002)


# at 1.6 V a centre margin of 0.0035 of VDD is 5.6 mV, more than the 5 mV width margin
@pytest.mark.parametrize("centre_frac, expected", [(0.0265, "inv_width"), (0.0275, "inv_centre")])
def test_least_margin_compares_rows_in_volts(rows, centre_frac, expected):
    middle = 0.8 + centre_frac * 1.6
    name = run.least_margin([result("ss_100C_1v60", 1.6, middle + 0.1275, middle - 0.1275)], rows)[1]
    assert name == expected


# slope check

@pytest.mark.parametrize("reverse", [False, True])
def test_slope_shifts_pair_corners_by_name(reverse):
    standard = [result("tt_025C_1v80", VDD, 1.1, 0.7), result("ss_100C_1v60", 1.6, 1.0, 0.65)]
    slow = [result("ss_100C_1v60", 1.6, 1.0004, 0.6497), result("tt_025C_1v80", VDD, 1.0999, 0.7002)]
    if reverse:
        standard.reverse()
    shifts = {corner: (vplus, vminus) for corner, vplus, vminus in run.slope_shifts(slow, standard)}
    assert shifts["tt_025C_1v80"] == pytest.approx((-0.0001, 0.0002))
    assert shifts["ss_100C_1v60"] == pytest.approx((0.0004, -0.0003))


def test_slope_outliers_are_past_one_millivolt():
    shifts = [("a", 0.0009, -0.0009), ("b", 0.0011, 0.0), ("c", 0.0, -0.0011), ("d", -0.0002, 0.0003)]
    assert run.slope_outliers(shifts) == ["b", "c"]


# driver with a stand-in for ngspice

def fake_ngspice(monkeypatch, wave=None, status=0):
    decks = []

    def fake_run(command, cwd, stdout, stderr):
        folder = Path(cwd)
        deck = (folder / command[-1]).read_text()
        decks.append(deck)
        assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()
        if wave is not None:
            stop = float(re.search(r"^tran \S+ (\S+)u", deck, re.MULTILINE).group(1)) * 1e-6
            stretch = (stop - HOLD) / (2 * LEG)
            lines = (CASES / wave).read_text().splitlines()
            out = [lines[0]]
            for line in lines[1:]:
                fields = line.split()
                time = float(fields[0])
                if time > HOLD:
                    time = HOLD + (time - HOLD) * stretch
                out.append(" ".join([f"{time:.8e}"] + fields[1:]))
            (folder / "wave.txt").write_text("\n".join(out) + "\n")
        return subprocess.CompletedProcess(command, status)

    monkeypatch.setattr(subprocess, "run", fake_run)
    return decks


def driver(tmp_path, *extra):
    return run.main(["--limits", str(CASES / "limits.toml"), "--build", str(tmp_path), "--jobs", "1", *extra])


def test_driver_prints_the_table_and_least_margin(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch, "wave_clean.txt")
    assert driver(tmp_path) == 0
    output = capsys.readouterr().out
    assert "least margin +36.00 mV, inv_vplus at tt_025C_1v80" in output
    assert any(re.search(r"^\.lib \S+ sf$", deck, re.MULTILINE) for deck in decks)
    assert all(".ic v(y)=1.8" in deck and "uic" not in deck for deck in decks)
    summary = json.loads((tmp_path / "results-leg200us.json").read_text())
    assert [entry["vplus"] for entry in summary["results"]] == pytest.approx([1.134, 1.134])


def test_driver_slope_check_runs_both_legs(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, "wave_clean.txt")
    assert driver(tmp_path, "--slope-check") == 0
    output = capsys.readouterr().out
    assert "tt_025C_1v80  V+ +0.00 mV  V- +0.00 mV" in output
    assert (tmp_path / "sf_025C_1v80-leg400us" / "triangle.spice").is_file()


@pytest.mark.parametrize("wave, status, message", [
    ("wave_clean.txt", 1, "ngspice exited with 1"),
    (None, 0, "cannot read the waveform"),
    ("wave_garbled.txt", 0, "cannot parse"),
    ("wave_no_switch.txt", 0, "does not cross VDD/2 on the rising leg"),
])
def test_driver_fails_on_a_broken_run(monkeypatch, tmp_path, capsys, wave, status, message):
    fake_ngspice(monkeypatch, wave, status)
    assert driver(tmp_path) == 2
    errors = capsys.readouterr().err
    assert "tt_025C_1v80" in errors and "sf_025C_1v80" in errors
    assert message in errors


def test_driver_reports_a_row_not_met(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, "wave_clean.txt")
    monkeypatch.setattr(run, "figures", lambda vplus, vminus, vdd: {
        "vplus_frac": 0.6501, "vminus_frac": 0.4, "width_v": 0.4, "centre_frac": 0.0})
    assert driver(tmp_path) == 1
    assert "not met" in capsys.readouterr().err
