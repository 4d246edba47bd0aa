import re
import subprocess
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "sizing"

run = study_modules.load("sizing")
REAL_RUN = subprocess.run

START = {"mn1.width": 650, "mn1.length": 450, "mn2.length": 435, "mn3.width": 430, "mn3.length": 150,
         "mp1.width": 970, "mp1.length": 155, "mp2.length": 170, "mp3.width": 420, "mp3.length": 300}


@pytest.fixture(scope="module")
def rows():
    return run.load_band_limits(CASES / "limits_bands.toml")[1]


def bands(point, vplus, vminus, rows=None):
    entry = {"point": point, "bands_mv": [vplus, vminus]}
    if rows is not None:
        entry["rows"] = rows
    return entry


# limits

def test_only_band_rows_of_the_inverter_are_taken():
    points, rows = run.load_band_limits(CASES / "limits_bands.toml")
    assert [row["name"] for row in rows] == ["inv_runt_band", "inv_runt_band_temp"]
    assert [point["name"] for point in points] == [
        "tt_n40C_1v80", "tt_025C_1v80", "tt_100C_1v80", "sf_n40C_1v80", "sf_025C_1v80", "sf_100C_1v80"]


def test_signoff_limits_hold_the_band_at_thirteen_points():
    points, rows = run.load_band_limits(REPOSITORY / "signoff" / "fostr.limits.toml")
    assert len(points) == 13
    assert {point["name"] for point in points} >= set(run.BAND_POINTS)
    assert sorted(row["name"] for row in rows) == ["inv_runt_band", "inv_runt_band_temp"]


@pytest.mark.parametrize("name, message", [
    ("limits_band_unit.toml", "unit 'V'"),
    ("limits_band_min.toml", "a max and no min"),
    ("limits_band_figure.toml", "does not measure"),
    ("limits.toml", "no inv_runt rows"),
    ("limits_missing.toml", "limits_missing.toml"),
])
def test_bad_band_limits_are_refused(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.load_band_limits(CASES / name)


# log

def test_both_bands_are_read_in_order():
    assert run.read_bands((CASES / "band_log_clean.txt").read_text(), "tt") == [0.0, 1.35422]


def test_a_bench_without_a_band_gives_its_reason():
    with pytest.raises(run.NoBand, match="tt: an overdrive of 0.2 V does not complete"):
        run.read_bands((CASES / "band_log_no_band.txt").read_text(), "tt")


@pytest.mark.parametrize("name, message", [
    ("band_log_one_band.txt", r"expected two bands in the log, found \[0.0\]"),
    ("band_log_garbled.txt", "cannot parse a band"),
    ("band_log_nan.txt", "expected two bands"),
])
def test_unreadable_logs_fail(name, message):
    with pytest.raises(run.StudyError, match=message) as caught:
        run.read_bands((CASES / name).read_text(), "tt")
    assert not isinstance(caught.value, run.NoBand)


def test_an_empty_log_fails():
    with pytest.raises(run.StudyError, match="found \\[\\]"):
        run.read_bands("", "tt")


# margins

@pytest.mark.parametrize("band, passes", [(0.99, True), (1.01, False), (0.0, True)])
def test_band_margin_just_either_side_of_the_limit(rows, band, passes):
    margin = run.band_margin(rows[0], band)
    assert (margin >= 0) == passes
    assert margin == pytest.approx((1.0 - band) * 1e-3 * run.BAND_WEIGHT)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_band_margin_picks_the_worse_point(rows, reverse):
    results = [bands("tt_025C_1v80", 0.0, 0.4), bands("sf_025C_1v80", 0.0, 1.2)]
    if reverse:
        results.reverse()
    volts, name, where = run.least_band_margin(results, rows)
    assert where == "sf_025C_1v80 V-"
    assert volts == pytest.approx(-0.2e-3 * run.BAND_WEIGHT)


@pytest.mark.parametrize("vplus, vminus, where", [(1.5, 0.2, "V+"), (0.2, 1.5, "V-")])
def test_least_band_margin_picks_the_worse_threshold(rows, vplus, vminus, where):
    assert run.least_band_margin([bands("tt_025C_1v80", vplus, vminus)], rows)[2] == f"tt_025C_1v80 {where}"


def test_least_band_margin_skips_rows_that_do_not_hold_at_a_point(rows):
    loose = dict(rows[1], max=5.0)
    results = [bands("tt_n40C_1v80", 0.0, 3.0, rows=["inv_runt_band_temp"])]
    assert run.least_band_margin(results, [rows[0], loose])[1] == "inv_runt_band_temp"


@pytest.mark.parametrize("reverse", [False, True])
def test_lesser_of_window_and_band(reverse):
    window = (0.004, "inv_width", "tt_025C_1v80")
    band = (-0.002, "inv_runt_band", "tt_025C_1v80 V-")
    pair = [band, window] if reverse else [window, band]
    assert run.lesser(*pair) == band
    assert run.lesser(window, None) == window


@pytest.mark.parametrize("first, second", [
    ({"status": "measured", "margin_v": -0.2}, {"status": "no band"}),
    ({"status": "no band"}, {"status": "no window"}),
])
def test_a_candidate_without_a_band_ranks_between(first, second):
    assert run.better(first, second)
    assert not run.better(second, first)


def test_leaders_and_widths_skip_candidates_without_their_band():
    banded = {"status": "measured", "band": "measured", "margin_v": -0.004, "sites": 10, "sizes": START}
    bounded = {"status": "measured", "band": "not measured", "margin_v": 0.003, "sites": 9,
               "sizes": dict(START, **{"mn1.length": 500})}
    assert run.leaders([bounded, banded], 2) == [banded]
    assert run.best_by_width([bounded, banded]) == {sites: banded for sites in range(10, run.MAX_SITES + 1)}


# the kit's load

def test_kit_load_is_cut_from_the_library(tmp_path):
    text = run.kit_load(tmp_path).read_text()
    assert text.startswith(f".subckt {run.KIT_LOAD} A VGND VNB VPB VPWR Y\n")
    assert text.rstrip().endswith(".ends")
    assert text.count(".subckt") == 1


def test_kit_load_without_the_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(run.StudyError, match="cannot read the kit's netlists"):
        run.kit_load(tmp_path)


# evaluation

def fake_ngspice(monkeypatch, window_margin_v, band_logs, extract_status=0):
    decks = []
    vdd = 1.8
    vplus = vdd / 2 + 0.125 + window_margin_v
    vminus = vdd / 2 - 0.125

    def fake_run(command, *args, **kwargs):
        if command[:2] == ["signoff", "extract"]:
            netlist = Path(kwargs["cwd"]) / "build" / "extracted" / f"{run.CELL}.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(f"* extracted stand-in\n.subckt {run.CELL} A VGND VNB VPB VPWR Y\n.ends\n")
            return subprocess.CompletedProcess(command, extract_status)
        if command[0] != "ngspice":
            return REAL_RUN(command, *args, **kwargs)
        folder = Path(kwargs["cwd"])
        deck = (folder / command[-1]).read_text()
        decks.append(deck)
        point = re.search(r"runt band at (\S+)", deck)
        if point:
            kwargs["stdout"].write((CASES / band_logs.get(point.group(1), "band_log_clean.txt")).read_text())
            return subprocess.CompletedProcess(command, 0)
        stop = float(re.search(r"^tran \S+ (\S+)u", deck, re.MULTILINE).group(1)) * 1e-6
        hold, leg = 2e-6, (stop - 2e-6) / 2
        lines = ["time v(a) v(y)", f"0 0 {vdd}", f"{hold} 0 {vdd}"]
        lines += [f"{hold + leg * vplus / vdd * 0.999} {vplus * 0.999} {vdd}",
                  f"{hold + leg * vplus / vdd * 1.001} {vplus * 1.001} 0",
                  f"{hold + leg} {vdd} 0",
                  f"{hold + leg + leg * (vdd - vminus) / vdd * 0.999} {vminus * 1.001} 0",
                  f"{hold + leg + leg * (vdd - vminus) / vdd * 1.001} {vminus * 0.999} {vdd}",
                  f"{stop} 0 {vdd}"]
        for output in re.findall(r"^wrdata (\S+)", deck, re.MULTILINE):
            (folder / output).write_text("\n".join(lines) + "\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(subprocess, "run", fake_run)
    return decks


def evaluator(tmp_path, band_points=("sf_n40C_1v80",), extracted=False):
    points, rows = run.load_limits(CASES / "limits_bands.toml")
    band_all, band_rows = run.load_band_limits(CASES / "limits_bands.toml")
    chosen = [point for point in band_all if point["name"] in band_points]
    return run.Evaluator(points, rows, CASES / "tool_draws.sh", tmp_path, jobs=1, band_points=chosen,
                         band_rows=band_rows, band_body="", kit=tmp_path / "load.spice", extracted=extracted)


def band_decks(decks):
    return [deck for deck in decks if "runt band at" in deck]


def test_first_members_get_their_band(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, 0.02, {"sf_n40C_1v80": "band_log_clean.txt"})
    [entry] = evaluator(tmp_path)([START])
    assert entry["band"] == "measured" and len(band_decks(decks)) == 1
    assert entry["window_margin_v"] == pytest.approx(0.02, abs=1e-3)
    assert entry["least_row"] == "inv_runt_band_temp" and entry["least_point"] == "sf_n40C_1v80 V-"
    assert entry["margin_v"] == pytest.approx(-0.35422e-3 * run.BAND_WEIGHT)


@pytest.mark.parametrize("bound, measured", [(0.019, True), (0.021, False), (None, True)])
def test_band_is_measured_only_where_the_window_could_still_win(monkeypatch, tmp_path, bound, measured):
    decks = fake_ngspice(monkeypatch, 0.02, {})
    [entry] = evaluator(tmp_path)([START], [bound])
    assert (entry["band"] == "measured") == measured
    assert len(band_decks(decks)) == (1 if measured else 0)
    if not measured:
        assert entry["margin_v"] == entry["window_margin_v"]
        assert not run.complete(entry)


def test_a_candidate_asked_again_with_a_lower_bound_gets_its_band(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, 0.02, {})
    evaluate = evaluator(tmp_path)
    [first] = evaluate([START], [0.05])
    assert first["band"] == "not measured"
    [again] = evaluate([START], [0.0])
    assert again is first and again["band"] == "measured"
    assert len(band_decks(decks)) == 1


def test_a_bench_without_a_band_marks_the_candidate(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, 0.02, {"sf_n40C_1v80": "band_log_no_band.txt"})
    [entry] = evaluator(tmp_path)([START])
    assert entry["status"] == "no band" and "does not complete" in entry["reason"]


def test_a_garbled_band_log_stops_the_search(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, 0.02, {"sf_n40C_1v80": "band_log_garbled.txt"})
    with pytest.raises(run.StudyError, match="cannot parse a band"):
        evaluator(tmp_path)([START])


def test_extracted_candidates_are_run_on_their_own_netlist(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, 0.02, {})
    [entry] = evaluator(tmp_path, extracted=True)([START])
    assert entry["netlist"].endswith(f"extracted/build/extracted/{run.CELL}.spice")
    assert all(entry["netlist"] in deck for deck in decks) and len(band_decks(decks)) == 1


def test_a_failed_extraction_stops_the_search(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, 0.02, {}, extract_status=1)
    with pytest.raises(run.StudyError, match="signoff extract failed"):
        evaluator(tmp_path, extracted=True)([START])


def test_schematic_candidates_are_run_on_their_schematic(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, 0.02, {})
    [entry] = evaluator(tmp_path)([START])
    assert entry["netlist"].endswith(f"{run.CELL}.spice") and "extracted" not in entry["netlist"]
    assert "XMP3 VGND Y pstack VPB" in Path(entry["netlist"]).read_text()


def test_evaluator_refuses_candidates_past_fourteen_sites(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, 0.02, {})
    [entry] = evaluator(tmp_path)([dict(START, **{"mn1.length": 2000})])
    assert entry["status"] == "refused" and "15 sites, more than 14" in entry["reason"]
    assert decks == []


# driver

def driver(tmp_path, *extra):
    return run.main(["--limits", str(CASES / "limits_bands.toml"), "--build", str(tmp_path), "--jobs", "1",
                     "--cell", str(REPOSITORY / "cells" / "fostr__schmitt_inv_1.spice"), *extra])


def test_driver_tabulates_the_bands(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch, 0.02, {"sf_n40C_1v80": "band_log_clean.txt"})
    assert driver(tmp_path) == 1
    out = capsys.readouterr().out
    assert "least band margin -0.354 mV, inv_runt_band_temp at tt_n40C_1v80 V-" in out
    assert len(band_decks(decks)) == 6


def test_driver_without_a_band_bench_fails(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, 0.02, {})
    assert driver(tmp_path, "--band-bench", str(tmp_path / "absent.sp")) == 2
    assert "cannot read the bench" in capsys.readouterr().err


def test_driver_with_a_bench_that_gives_no_band_fails(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, 0.02, {"tt_025C_1v80": "band_log_no_band.txt"})
    assert driver(tmp_path) == 2
    assert "tt_025C_1v80: an overdrive of 0.2 V does not complete" in capsys.readouterr().err


# confirmation of the leaders

def confirm(tmp_path, band_logs, monkeypatch):
    fake_ngspice(monkeypatch, 0.02, band_logs)
    points, rows = run.load_limits(CASES / "limits_bands.toml")
    band_points, band_rows = run.load_band_limits(CASES / "limits_bands.toml")
    bands = run.Bands(band_points, band_rows, "", tmp_path / "load.spice")
    leader = {"sizes": START, "sites": 8, "margin_v": 0.001}
    return run.confirm([leader], points, rows, bands, CASES / "tool_draws.sh", tmp_path, 1)


def test_a_leader_is_confirmed_with_its_bands_at_every_point(monkeypatch, tmp_path):
    [record] = confirm(tmp_path, {}, monkeypatch)
    assert record["status"] == "measured" and len(record["band_results"]) == 6
    assert record["least_row"] == "inv_runt_band_temp" and record["search_margin_v"] == 0.001


def test_a_leader_without_a_band_is_reported(monkeypatch, tmp_path):
    [record] = confirm(tmp_path, {"tt_100C_1v80": "band_log_no_band.txt"}, monkeypatch)
    assert record["status"] == "no band" and "tt_100C_1v80" in record["reason"]
    assert record["margin_v"] == float("-inf") and record["window_margin_v"] == pytest.approx(0.02, abs=1e-3)
