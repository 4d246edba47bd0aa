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


def result(point, vdd, vplus, vminus, rows=None):
    entry = {"point": point, "vdd": vdd, "vplus": vplus, "vminus": vminus,
             "figures": run.figures(vplus, vminus, vdd)}
    if rows is not None:
        entry["rows"] = rows
    return entry


# limits

def test_only_hysteresis_rows_are_taken():
    points, rows = run.load_limits(CASES / "limits.toml")
    assert [entry["name"] for entry in rows] == ["inv_vplus", "inv_vminus", "inv_width", "inv_centre",
                                                 "inv_centre_temp"]
    assert [point["name"] for point in points] == [
        "tt_n40C_1v80", "tt_025C_1v80", "tt_100C_1v80", "sf_n40C_1v80", "sf_025C_1v80", "sf_100C_1v80"]


def test_rows_hold_at_their_own_points():
    points = {point["name"]: point for point in run.load_limits(CASES / "limits.toml")[0]}
    assert points["tt_025C_1v80"]["rows"] == ["inv_vplus", "inv_vminus", "inv_width", "inv_centre"]
    assert points["sf_n40C_1v80"]["rows"] == ["inv_centre_temp"]
    assert (points["sf_100C_1v80"]["temp"], points["sf_100C_1v80"]["corner"]) == (100, "sf_025C_1v80")


def test_signoff_limits_hold_thirteen_points_and_eight_rows():
    points, rows = run.load_limits(REPOSITORY / "signoff" / "fostr.limits.toml")
    assert len(points) == 13
    assert {point["name"] for point in points} >= {"ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"}
    assert sorted(entry["name"] for entry in rows) == sorted(
        f"inv_{figure}{suffix}" for figure in ("vplus", "vminus", "width", "centre") for suffix in ("", "_temp"))
    ss_hot = next(point for point in points if point["name"] == "ss_100C_1v60")
    assert len(ss_hot["rows"]) == 8


@pytest.mark.parametrize("name, message", [
    ("limits_unknown_figure.toml", "does not measure"),
    ("limits_bad_unit.toml", "unit 'mV'"),
    ("limits_missing.toml", "limits_missing.toml"),
    ("limits_at_supply.toml", "varies vdd"),
])
def test_bad_limits_are_refused(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.load_limits(CASES / name)


# crossing finder

def test_clean_triangle_gives_both_thresholds():
    vplus, vminus = run.thresholds(run.read_wave(CASES / "wave_clean.txt"), VDD, HOLD, LEG)
    assert vplus == pytest.approx(1.134)
    assert vminus == pytest.approx(0.672)


# ngspice writes the last breakpoint twice at times
def test_repeated_last_time_is_read():
    vplus, vminus = run.thresholds(run.read_wave(CASES / "wave_repeated_end.txt"), VDD, HOLD, LEG)
    assert (vplus, vminus) == (pytest.approx(1.134), pytest.approx(0.672))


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
    ("wave_time_back.txt", r"wave_time_back.txt:5: time goes back"),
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
    ("inv_centre_temp", 0.0499, True),
    ("inv_centre_temp", 0.0501, False),
    ("inv_centre_temp", -0.0499, True),
    ("inv_centre_temp", -0.0501, False),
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


# a row is judged only at the points that it names
@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_skips_rows_that_do_not_hold_at_a_point(rows, reverse):
    cold = result("sf_n40C_1v80", VDD, 1.2, 0.58, rows=["inv_centre_temp"])
    nominal = result("sf_025C_1v80", VDD, 1.12, 0.645, rows=["inv_vplus", "inv_vminus", "inv_width", "inv_centre"])
    results = [nominal, cold][::-1] if reverse else [nominal, cold]
    volts, name, point = run.least_margin(results, rows)
    assert (name, point) == ("inv_vminus", "sf_025C_1v80")
    assert volts == pytest.approx(0.645 - 0.35 * VDD)


# at 1.6 V a centre margin of 0.0035 of VDD is 5.6 mV, more than the 5 mV width margin
@pytest.mark.parametrize("centre_frac, expected", [(0.0265, "inv_width"), (0.0275, "inv_centre")])
def test_least_margin_compares_rows_in_volts(rows, centre_frac, expected):
    middle = 0.8 + centre_frac * 1.6
    name = run.least_margin([result("ss_100C_1v60", 1.6, middle + 0.1275, middle - 0.1275)], rows)[1]
    assert name == expected


# slope check

@pytest.mark.parametrize("reverse", [False, True])
def test_slope_shifts_pair_points_by_name(reverse):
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

REAL_RUN = subprocess.run


def stretched_wave(name, stop):
    stretch = (stop - HOLD) / (2 * LEG)
    lines = (CASES / name).read_text().splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        time = float(fields[0])
        if time > HOLD:
            time = HOLD + (time - HOLD) * stretch
        out.append(" ".join([f"{time:.8e}"] + fields[1:]))
    return "\n".join(out) + "\n"


# waves maps a point name to its waveform case, with None for the rest
def fake_ngspice(monkeypatch, wave=None, status=0, waves=None):
    decks = []

    def fake_run(command, *args, **kwargs):
        if command[0] != "ngspice":
            return REAL_RUN(command, *args, **kwargs)
        folder = Path(kwargs["cwd"])
        deck = (folder / command[-1]).read_text()
        decks.append(deck)
        assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()
        stop = float(re.search(r"^tran \S+ (\S+)u", deck, re.MULTILINE).group(1)) * 1e-6
        for output in re.findall(r"^wrdata (\S+)", deck, re.MULTILINE):
            point = output.removeprefix("wave_").removesuffix(".txt")
            name = (waves or {}).get(point, wave)
            if name is not None:
                (folder / output).write_text(stretched_wave(name, stop))
        return subprocess.CompletedProcess(command, status)

    monkeypatch.setattr(subprocess, "run", fake_run)
    return decks


def driver(tmp_path, *extra):
    return run.main(["--limits", str(CASES / "limits.toml"), "--build", str(tmp_path), "--jobs", "1",
                     "--cell", str(REPOSITORY / "cells" / "fostr__schmitt_inv_1.spice"), "--no-bands", *extra])


def test_driver_prints_the_table_and_least_margin(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch, "wave_clean.txt")
    assert driver(tmp_path) == 0
    output = capsys.readouterr().out
    assert "least margin +36.00 mV, inv_vplus at tt_025C_1v80" in output
    assert len(decks) == 2
    assert any(re.search(r"^\.lib \S+ sf$", deck, re.MULTILINE) for deck in decks)
    assert all(".ic v(y)=1.8" in deck and "uic" not in deck for deck in decks)
    assert all(re.findall(r"^option temp=(\S+)", deck, re.MULTILINE) == ["-40", "25", "100"] for deck in decks)
    summary = json.loads((tmp_path / "results-leg200us.json").read_text())
    assert [entry["point"] for entry in summary["results"]] == [
        "tt_n40C_1v80", "tt_025C_1v80", "tt_100C_1v80", "sf_n40C_1v80", "sf_025C_1v80", "sf_100C_1v80"]
    assert [entry["vplus"] for entry in summary["results"]] == pytest.approx([1.134] * 6)


def test_driver_runs_a_chosen_point(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch, "wave_clean.txt")
    assert driver(tmp_path, "--point", "sf_n40C_1v80") == 0
    [deck] = decks
    assert re.findall(r"^option temp=(\S+)", deck, re.MULTILINE) == ["-40"]
    assert driver(tmp_path, "--point", "sf_n41C_1v80") == 2
    assert "unknown point sf_n41C_1v80" in capsys.readouterr().err


def test_driver_slope_check_runs_both_legs(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, "wave_clean.txt")
    assert driver(tmp_path, "--slope-check") == 0
    output = capsys.readouterr().out
    assert "tt_025C_1v80  V+ +0.00 mV  V- +0.00 mV" in output
    assert "sf_n40C_1v80  V+ +0.00 mV  V- +0.00 mV" in output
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
    assert re.search(r"tt_\w+_1v80", errors) and re.search(r"sf_\w+_1v80", errors)
    assert message in errors


def test_driver_names_the_point_whose_wave_is_missing(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, "wave_clean.txt", waves={"sf_100C_1v80": "wave_truncated.txt"})
    assert driver(tmp_path) == 2
    assert "sf_100C_1v80: the waveform ends at" in capsys.readouterr().err


def test_driver_reports_a_row_not_met(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, "wave_clean.txt")
    monkeypatch.setattr(run, "figures", lambda vplus, vminus, vdd: {
        "vplus_frac": 0.6501, "vminus_frac": 0.4, "width_v": 0.4, "centre_frac": 0.0})
    assert driver(tmp_path) == 1
    assert "not met" in capsys.readouterr().err


# candidate sizes

START = {"mn1.width": 650, "mn1.length": 450, "mn2.length": 435, "mn3.width": 430, "mn3.length": 150,
         "mp1.width": 970, "mp1.length": 155, "mp2.length": 170, "mp3.width": 420, "mp3.length": 300}


def test_sizes_of_the_committed_schematic():
    assert set(run.read_sizes(REPOSITORY / "cells" / "fostr__schmitt_inv_1.spice")) == set(START)


def test_written_schematic_reads_back(tmp_path):
    text = run.schematic(START)
    assert "XMN1 nstack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.45 m=2" in text
    assert "XMP2 Y A pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.17\n" in text
    written = tmp_path / "schematic.spice"
    written.write_text(text)
    assert run.read_sizes(written) == START


@pytest.mark.parametrize("name, message", [
    ("schematic_no_mp3.spice", "no size for MP3"),
    ("schematic_unequal_stack.spice", "share the width"),
    ("schematic_missing.spice", "cannot read the schematic"),
])
def test_bad_schematics_are_refused(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_sizes(CASES / name)


def test_width_in_sites_from_the_lef():
    assert run.sites_of(CASES / "lef_good.lef") == 9


@pytest.mark.parametrize("name, message", [
    ("lef_part_site.lef", "not a whole number of sites"),
    ("lef_no_size.lef", "no SIZE"),
    ("lef_missing.lef", "cannot read the LEF"),
])
def test_bad_lefs_are_refused(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.sites_of(CASES / name)


def test_generator_stand_in_gives_sites(tmp_path):
    assert run.draw(START, CASES / "tool_draws.sh", tmp_path) == 8
    assert run.draw(dict(START, **{"mn1.length": 900}), CASES / "tool_draws.sh", tmp_path) == 11


def test_generator_refusal_is_a_refused_candidate(tmp_path):
    with pytest.raises(run.Refused, match="MP3 too wide for the Y contact below it"):
        run.draw(START, CASES / "tool_refuses.sh", tmp_path)


@pytest.mark.parametrize("tool, message", [
    ("tool_crashes.sh", "exited with 139"),
    ("tool_silent_failure.sh", "exited with 1"),
    ("tool_missing.sh", "tool_missing.sh"),
])
def test_generator_failures_stop_the_study(tmp_path, tool, message):
    with pytest.raises(run.StudyError, match=message) as caught:
        run.draw(START, CASES / tool, tmp_path)
    assert not isinstance(caught.value, run.Refused)


def test_size_arguments_give_the_stack_partners_their_widths():
    arguments = run.size_arguments(START)
    assert "mn2.width=650" in arguments and "mp2.width=970" in arguments
    assert len(arguments) == 24


# search

@pytest.mark.parametrize("value, expected", [(147, 150), (152.4, 150), (152.6, 155), (1203, 900), (433, 435)])
def test_snap_to_grid_and_bounds(value, expected):
    assert run.snap(value, 150, 900) == expected


def test_feedback_devices_are_no_wider_than_their_stack():
    sizes = run.drawable(dict(START, **{"mn3.width": 600, "mn1.width": 500, "mp3.width": 600}))
    assert (sizes["mn3.width"], sizes["mp3.width"]) == (500, 600)


@pytest.mark.parametrize("first, second", [
    ({"status": "measured", "margin_v": 0.002}, {"status": "measured", "margin_v": 0.001}),
    ({"status": "measured", "margin_v": -0.2}, {"status": "no window"}),
    ({"status": "no window"}, {"status": "refused"}),
])
def test_better_candidate_in_both_orders(first, second):
    assert run.better(first, second)
    assert not run.better(second, first)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_index_by_rank(reverse):
    members = ["refused", "closed", "worse", "better"]
    scores = [{"status": "refused"}, {"status": "no window"}, {"status": "measured", "margin_v": -0.011},
              {"status": "measured", "margin_v": -0.009}]
    if reverse:
        members.reverse()
        scores.reverse()
    assert members[run.best_index(scores)] == "better"


@pytest.mark.parametrize("name, value", [("mp3.length", 900), ("mp3.width", 630)])
def test_scale_round_trip(name, value):
    assert run.unscaled(name, run.scaled(name, value)) == pytest.approx(value)
    assert (run.scaled(name, value) == value) == (name not in run.LOGARITHMIC)


def archive_entry(margin, sites, length):
    return {"status": "measured", "margin_v": margin, "sites": sites, "least_row": "inv_width",
            "least_point": "tt_025C_1v80", "sizes": dict(START, **{"mn1.length": length})}


@pytest.mark.parametrize("reverse", [False, True])
def test_best_by_width_keeps_the_best_that_fits(reverse):
    narrow = archive_entry(-0.010, 8, 450)
    wide = archive_entry(0.004, 10, 800)
    archive = [wide, narrow] if reverse else [narrow, wide]
    best = run.best_by_width(archive + [{"status": "refused", "sizes": START}])
    assert best[8] is narrow and best[9] is narrow and best[10] is wide


@pytest.mark.parametrize("reverse", [False, True])
def test_leaders_by_margin_then_width(reverse):
    entries = [archive_entry(0.003, 10, 800), archive_entry(0.003, 9, 700), archive_entry(0.005, 10, 600),
               {"status": "no window", "sizes": START}]
    if reverse:
        entries.reverse()
    assert [entry["sizes"]["mn1.length"] for entry in run.leaders(entries, 2)] == [600, 700]


TARGET = {name: (low + high) // 2 // 5 * 5 for name, low, high in run.PARAMETERS}


def distance_evaluator(calls):
    def evaluate(candidates, floors=None):
        calls.append(len(candidates))
        return [{"status": "measured", "margin_v": -sum(abs(sizes[name] - TARGET[name]) for name in TARGET) / 1e4}
                for sizes in candidates]
    return evaluate


def test_search_is_fixed_by_its_seed_and_count():
    runs = []
    for _ in range(2):
        calls = []
        members, scores = run.differential_evolution(distance_evaluator(calls), START, 7, 6, 5)
        runs.append(members)
        assert calls == [6] * 6
    assert runs[0] == runs[1]
    other, _ = run.differential_evolution(distance_evaluator([]), START, 8, 6, 5)
    assert other != runs[0]


def test_search_improves_on_its_start():
    start_score = distance_evaluator([])([START])[0]["margin_v"]
    members, scores = run.differential_evolution(distance_evaluator([]), START, 7, 8, 20)
    assert max(score["margin_v"] for score in scores) > start_score
    assert all(all(sizes[feedback] <= sizes[stack] for feedback, stack in run.FEEDBACK) for sizes in members)


def test_refinement_improves_within_its_rounds():
    calls = []
    evaluate = distance_evaluator(calls)
    start = dict(TARGET, **{"mn1.width": TARGET["mn1.width"] + 40, "mp3.length": 400})
    [start_score] = evaluate([start])
    best, score = run.refine(evaluate, start, start_score, 6)
    assert score["margin_v"] > start_score["margin_v"]
    assert best["mn1.width"] == TARGET["mn1.width"]
    assert len(calls) == 7 and all(count <= 2 * len(run.PARAMETERS) for count in calls[1:])


def test_refinement_keeps_a_start_it_cannot_better():
    evaluate = distance_evaluator([])
    [score] = evaluate([TARGET])
    best, best_score = run.refine(evaluate, TARGET, score, 3)
    assert best == TARGET and best_score == score


def test_search_needs_four_members():
    with pytest.raises(run.StudyError, match="four members"):
        run.differential_evolution(distance_evaluator([]), START, 7, 3, 1)


def evaluator(tmp_path, tool="tool_draws.sh"):
    points, rows = run.load_limits(CASES / "limits.toml")
    return run.Evaluator(points, rows, CASES / tool, tmp_path, jobs=1)


def test_evaluator_measures_each_candidate_once(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, "wave_clean.txt")
    evaluate = evaluator(tmp_path)
    first, again = evaluate([START, dict(START)])
    assert first is again
    assert first["status"] == "measured" and first["sites"] == 8
    assert first["margin_v"] == pytest.approx(0.036)
    assert len(decks) == 2
    evaluate([START])
    assert len(decks) == 2


def test_finished_runs_are_reused_only_with_the_same_inputs(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, "wave_clean.txt")
    points, _ = run.load_limits(CASES / "limits.toml")
    tt = [point for point in points if point["corner"] == "tt_025C_1v80"]
    netlist = tmp_path / "cell.spice"
    netlist.write_text(run.schematic(START))
    first = run.run_points(tt, netlist, 200, tmp_path, reuse=True)
    again = run.run_points(tt, netlist, 200, tmp_path, reuse=True)
    assert len(decks) == 1 and [entry["vplus"] for entry in again] == [entry["vplus"] for entry in first]
    run.run_points(tt, netlist, 200, tmp_path)
    assert len(decks) == 2
    netlist.write_text(run.schematic(dict(START, **{"mp3.length": 350})))
    run.run_points(tt, netlist, 200, tmp_path, reuse=True)
    assert len(decks) == 3


def test_missing_netlist_stops_the_run(tmp_path):
    points, _ = run.load_limits(CASES / "limits.toml")
    with pytest.raises(run.StudyError, match="cannot read the netlist"):
        run.run_points(points[:1], tmp_path / "absent.spice", 200, tmp_path)


def test_evaluator_marks_a_closed_window(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "wave_clean.txt", waves={"sf_100C_1v80": "wave_no_switch.txt"})
    [entry] = evaluator(tmp_path)([START])
    assert entry["status"] == "no window"
    assert "sf_100C_1v80" in entry["reason"]


def test_evaluator_stops_on_a_garbled_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "wave_clean.txt", waves={"tt_n40C_1v80": "wave_garbled.txt"})
    with pytest.raises(run.StudyError, match="cannot parse"):
        evaluator(tmp_path)([START])
