import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "buffer_checks"
LIMITS = REPOSITORY / "signoff" / "fostr.limits.toml"
VDD = 1.8
LEVEL = VDD / 2
SPLIT = 17e-6
RAMP = 100e-9
TEMP = 25
X, XK = 2, 3

run = study_modules.load("buffer_checks")


def counts(name):
    rows = run.read_waves(CASES / name)
    return run.count_edges(rows, X, LEVEL, SPLIT), run.count_edges(rows, XK, LEVEL, SPLIT)


# edge count

@pytest.mark.parametrize("name, x, xk", [
    ("waves_clean.txt", (1, 1), (1, 1)),
    ("waves_chatter_rising.txt", (3, 1), (5, 1)),
    ("waves_chatter_falling.txt", (1, 3), (1, 5)),
    ("waves_stuck.txt", (0, 0), (0, 0)),
])
def test_edges_are_counted_on_each_leg(name, x, xk):
    assert counts(name) == (x, xk)


# the bench takes a sample as high only above VDD/2, and puts an edge on the leg of its later sample
def test_level_and_split_follow_the_bench():
    rows = [(0.0, 0.0, 0.0), (1.0, 0.0, LEVEL), (2.0, 0.0, LEVEL + 1e-9), (3.0, 0.0, 0.0), (4.0, 0.0, 0.0)]
    assert run.count_edges(rows, 2, LEVEL, 2.0) == (0, 2)
    assert run.count_edges(rows, 2, LEVEL, 2.5) == (1, 1)
    assert run.count_edges(rows, 2, LEVEL, 3.5) == (2, 0)


def test_repeated_time_points_are_read():
    rows = [(0.0, 0.0, 0.0, 0.0), (1.0, 0.0, 0.0, 0.0), (1.0, 0.0, 1.8, 0.0), (2.0, 0.0, 1.8, 0.0)]
    assert run.count_edges(rows, X, LEVEL, 1.5) == (1, 0)


@pytest.mark.parametrize("split", [0.0, -1.0, 4.0, 5.0])
def test_split_outside_the_waveform_fails(split):
    rows = [(0.0, 0.0, 0.0), (1.0, 0.0, 1.8), (4.0, 0.0, 0.0)]
    with pytest.raises(run.StudyError, match="does not contain the falling ramp's start"):
        run.count_edges(rows, 2, LEVEL, split)


@pytest.mark.parametrize("name, message", [
    ("waves_garbled.txt", r"waves_garbled.txt:5: cannot parse"),
    ("waves_missing_column.txt", r"waves_missing_column.txt:6: cannot parse"),
    ("waves_other_vectors.txt", r"expected the header 'time v\(a\) v\(x\) v\(xk\)'"),
    ("waves_backwards.txt", r"waves_backwards.txt:5: time goes back from 7e-06 s to 6e-06 s"),
    ("waves_absent.txt", "cannot read the waveform"),
])
def test_unreadable_waveforms_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_waves(CASES / name)


# deck parameters

@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("10n", 10e-9), ("0.1", 0.1), ("5e-6", 5e-6), ("2000n", 2e-6), ("0.01m", 1e-5),
    ("1meg", 1e6), ("1MEG", 1e6), ("1.5k", 1500.0), ("100mV", 0.1), ("10ns", 1e-8), ("3p", 3e-12),
    ("4f", 4e-15), ("1mil", 25.4e-6), ("-.5u", -0.5e-6), ("2G", 2e9), ("1T", 1e12), ("7", 7.0),
])
def test_spice_numbers_with_suffixes(text, value):
    assert run.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "{hold}", "2..5u", "abc", "e5"])
def test_text_that_is_not_a_spice_number_fails(text):
    with pytest.raises(ValueError):
        run.spice_number(text)


def test_fall_start_is_the_sum_of_the_holds_and_the_ramp():
    assert run.fall_start(CASES / "noise_deck.sp") == pytest.approx(SPLIT, rel=1e-12)


def test_the_noise_bench_splits_after_its_hold_ramp_and_top_hold():
    params = run.read_params(run.NOISE_DECK)
    expected = sum(run.spice_number(params[name]) for name in ("hold", "ramp", "top_hold"))
    assert run.fall_start(run.NOISE_DECK) == pytest.approx(expected, rel=1e-12)
    assert run.fall_start(run.NOISE_DECK) > 0


def test_continuation_lines_are_read():
    params = run.read_params(CASES / "noise_deck.sp")
    assert params["top_hold"] == "5e-6"
    assert params["noise_step"] == "10ns"
    assert "supply" not in params


def test_the_skew_bench_ramp_is_read():
    assert run.param_value(run.read_params(run.SKEW_DECK), "long", run.SKEW_DECK) == pytest.approx(RAMP)


@pytest.mark.parametrize("name, message", [
    ("noise_deck_no_top_hold.sp", "no .param top_hold"),
    ("noise_deck_other_split.sp", r"fall_start is \{hold\+ramp\}, not \{hold\+ramp\+top_hold\}"),
    ("noise_deck_twice.sp", r"noise_deck_twice.sp:4: .param ramp is set twice"),
    ("noise_deck_expression.sp", r".param ramp=\{4\*hold\} is not a number"),
    ("noise_deck_absent.sp", "cannot read the deck"),
])
def test_bad_decks_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.fall_start(CASES / name)


# run logs

NOISE_FIGURES = {"output_edges_per_input_edge": 2, "kit_output_edges_per_input_edge": 2}
SKEW_FIGURES = dict.fromkeys(run.SKEW_FIGURES, 1)


def test_logs_are_read():
    noise = run.read_log(CASES / "noise_log.txt", NOISE_FIGURES, TEMP)
    assert noise == {"output_edges_per_input_edge": [3, 1], "kit_output_edges_per_input_edge": [5, 1]}
    skew = run.read_log(CASES / "skew_log.txt", SKEW_FIGURES, TEMP)
    assert skew == {"rise_ns_100ns": [11.2041], "fall_ns_100ns": [16.6031],
                    "stage_rise_ps": [283.8], "stage_fall_ps": [326.5]}
    assert run.read_log(CASES / "hysteresis_log.txt", {"centre_frac": 1}, TEMP) == {"centre_frac": [-0.0328375]}


@pytest.mark.parametrize("name, expected, message", [
    ("noise_log_once.txt", NOISE_FIGURES, "kit_output_edges_per_input_edge is printed 1 times, expected 2"),
    ("skew_log_twice.txt", SKEW_FIGURES, "rise_ns_100ns is printed 2 times, expected 1"),
    ("hysteresis_log_no_window.txt", {"centre_frac": 1}, "no centre_frac"),
    ("skew_log_garbled.txt", SKEW_FIGURES, r"line 18: cannot parse 'stage_fall_ps = 3.26.50000e\+02'"),
    ("skew_log_nan.txt", SKEW_FIGURES, r"cannot parse 'fall_ns_100ns = nan'"),
    ("skew_log_aborted.txt", SKEW_FIGURES, "ngspice reported 'Error: no such vector x'"),
    ("hysteresis_log_cold.txt", {"centre_frac": 1}, "the run is at -40.000000 C, not 25 C"),
    ("absent_log.txt", {"centre_frac": 1}, "cannot read the run log"),
])
def test_bad_logs_fail(name, expected, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_log(CASES / name, expected, TEMP)


def test_a_log_without_a_temperature_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("centre_frac = -3.283750e-02\n")
    with pytest.raises(run.StudyError, match="expected one analysis temperature, found 0"):
        run.read_log(path, {"centre_frac": 1}, TEMP)


def test_a_failed_measure_is_not_an_ngspice_error(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                    "Error: measure  kit_t_fall  :  no such value\ncentre_frac = -3.283750e-02\n")
    assert run.read_log(path, {"centre_frac": 1}, TEMP) == {"centre_frac": [-0.0328375]}


def run_case(folder, log, waves):
    shutil.copy(CASES / log, folder / "run.log")
    shutil.copy(CASES / waves, folder / run.WAVES)
    return folder


def test_noise_check_pairs_the_bench_and_the_waveform(tmp_path):
    result = run.noise_check(run_case(tmp_path, "noise_log.txt", "waves_chatter_rising.txt"),
                             CASES / "noise_deck.sp", VDD, TEMP)
    assert result["agrees"]
    assert [(line["cell"], line["leg"], line["bench"], line["waveform"]) for line in result["lines"]] == [
        (run.CELL, "rising", 3, 3), (run.CELL, "falling", 1, 1), (run.KIT, "rising", 5, 5), (run.KIT, "falling", 1, 1)]


def test_noise_check_marks_each_disagreeing_leg(tmp_path):
    result = run.noise_check(run_case(tmp_path, "noise_log.txt", "waves_chatter_falling.txt"),
                             CASES / "noise_deck.sp", VDD, TEMP)
    assert not result["agrees"]
    assert [line["agrees"] for line in result["lines"]] == [False, False, False, False]


def test_a_fractional_count_fails(tmp_path):
    with pytest.raises(run.StudyError, match="output_edges_per_input_edge = 2.5 is not a count of edges"):
        run.noise_check(run_case(tmp_path, "noise_log_fraction.txt", "waves_chatter_rising.txt"),
                        CASES / "noise_deck.sp", VDD, TEMP)


# hand skew

def test_hand_skew_of_the_sf_run():
    assert run.hand_skew(-0.0328375, 283.8, 326.5, RAMP) == pytest.approx(-6.6102, abs=1e-4)
    assert run.bench_skew(11.2041, 16.6031, RAMP) == pytest.approx(-5.399, abs=1e-4)
    assert run.skew_agrees(run.hand_skew(-0.0328375, 283.8, 326.5, RAMP), run.bench_skew(11.2041, 16.6031, RAMP))


def test_rise_faster_than_fall_and_the_reverse_have_opposite_signs():
    assert run.hand_skew(-0.03, 300, 300, RAMP) < 0 < run.hand_skew(0.03, 300, 300, RAMP)
    assert run.hand_skew(0.0, 200, 400, RAMP) < 0 < run.hand_skew(0.0, 400, 200, RAMP)
    assert run.bench_skew(11.0, 16.0, RAMP) < 0 < run.bench_skew(16.0, 11.0, RAMP)
    assert run.bench_skew(11.0, 16.0, RAMP) == pytest.approx(-run.bench_skew(16.0, 11.0, RAMP))


@pytest.mark.parametrize("hand", [-6.6, 6.6])
@pytest.mark.parametrize("share, agrees", [(0.71, True), (0.69, False), (1.29, True), (1.31, False)])
def test_tolerance_edges(hand, share, agrees):
    assert run.skew_agrees(hand, hand * share) is agrees


@pytest.mark.parametrize("hand, bench", [(-6.6, 5.4), (6.6, -5.4), (-6.6, 6.6)])
def test_a_swapped_sign_fails(hand, bench):
    assert not run.skew_agrees(hand, bench)


def test_swapped_rise_and_fall_fail():
    hand = run.hand_skew(-0.0328375, 283.8, 326.5, RAMP)
    assert not run.skew_agrees(hand, run.bench_skew(16.6031, 11.2041, RAMP))


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("hand", [-6.6, 6.6])
def test_a_factor_of_two_fails(hand, factor):
    assert not run.skew_agrees(hand, hand * factor)


def test_a_zero_hand_skew_agrees_with_nothing_else():
    assert not run.skew_agrees(0.0, 0.01)


# driver with a stand-in for signoff

def fake_signoff(monkeypatch, tmp_path, waves="waves_chatter_rising.txt", noise="noise_log.txt",
                 hysteresis="hysteresis_log.txt", skew="skew_log.txt", status=1):
    runs = tmp_path / "runs"
    layout = tmp_path / "layout.gds"
    layout.write_text("")
    monkeypatch.setattr(run, "LAYOUT", layout)
    monkeypatch.setattr(run, "NOISE_DECK", CASES / "noise_deck.sp")
    monkeypatch.setattr(run, "SKEW_DECK", CASES / "skew_deck.sp")
    files = {"buf_noise": {"run.log": noise, run.WAVES: waves}, "buf_hysteresis": {"run.log": hysteresis},
             "buf_skew": {"run.log": skew}}
    commands = []

    def fake_run(command, cwd, stdout, stderr):
        commands.append(command)
        bench, corner = command[3], command[5]
        folder = run.run_folder(runs, bench, corner)
        folder.mkdir(parents=True, exist_ok=True)
        for name, case in files[bench].items():
            if case is not None:
                shutil.copy(CASES / case, folder / name)
        return subprocess.CompletedProcess(command, status)

    monkeypatch.setattr(subprocess, "run", fake_run)
    return runs, commands


def driver(tmp_path, runs):
    return run.main(["--limits", str(LIMITS), "--runs", str(runs), "--build", str(tmp_path / "study")])


def test_driver_reports_both_checks(monkeypatch, tmp_path, capsys):
    runs, commands = fake_signoff(monkeypatch, tmp_path)
    assert driver(tmp_path, runs) == 0
    assert commands == [["signoff", "sim", "signoff/fostr.toml", "buf_noise", "--corner", "tt_025C_1v80"],
                        ["signoff", "sim", "signoff/fostr.toml", "buf_hysteresis", "--corner", "sf_025C_1v80"],
                        ["signoff", "sim", "signoff/fostr.toml", "buf_skew", "--corner", "sf_025C_1v80"]]
    output = capsys.readouterr().out
    report = (tmp_path / "study" / "report.txt").read_text()
    assert report == output
    assert re.search(r"^sky130_fd_sc_hd__buf_1\s+rising\s+5\s+5\s+yes$", report, re.MULTILINE)
    assert "-6.61%" in report and "-5.40%" in report
    assert "a negative skew means that X rises sooner than it falls" in report
    assert report.count("result: agree") == 2
    summary = json.loads((tmp_path / "study" / "results.json").read_text())
    assert summary["skew"]["hand_pct"] == pytest.approx(-6.6102, abs=1e-4)
    assert summary["failures"] == {}


def test_driver_fails_on_a_count_that_disagrees(monkeypatch, tmp_path, capsys):
    runs, _ = fake_signoff(monkeypatch, tmp_path, waves="waves_chatter_falling.txt")
    assert driver(tmp_path, runs) == 1
    report = capsys.readouterr().out
    assert re.search(r"^fostr__schmitt_buf_1\s+rising\s+3\s+1\s+NO$", report, re.MULTILINE)
    assert "result: DISAGREE" in report


def test_driver_fails_on_a_skew_that_disagrees(monkeypatch, tmp_path, capsys):
    swapped = tmp_path / "skew_swapped.txt"
    text = (CASES / "skew_log.txt").read_text()
    swapped.write_text(text.replace("rise_ns_100ns = 1.1204100e+01", "rise_ns_100ns = 1.6603100e+01")
                       .replace("fall_ns_100ns = 1.6603100e+01", "fall_ns_100ns = 1.1204100e+01"))
    runs, _ = fake_signoff(monkeypatch, tmp_path, skew=str(swapped))
    assert driver(tmp_path, runs) == 1
    assert "+5.40%" in capsys.readouterr().out


def test_driver_fails_when_no_leg_chatters(monkeypatch, tmp_path, capsys):
    quiet = tmp_path / "noise_quiet.txt"
    quiet.write_text((CASES / "noise_log.txt").read_text().replace("e = 3.0000000e+00", "e = 1.0000000e+00")
                     .replace("e = 5.0000000e+00", "e = 1.0000000e+00"))
    runs, _ = fake_signoff(monkeypatch, tmp_path, waves="waves_clean.txt", noise=str(quiet))
    assert driver(tmp_path, runs) == 2
    assert "the count of chatter is untried" in capsys.readouterr().out


@pytest.mark.parametrize("files, message", [
    ({"waves": None}, "cannot read the waveform"),
    ({"noise": None}, "cannot read the run log"),
    ({"hysteresis": "hysteresis_log_no_window.txt"}, "no centre_frac"),
    ({"skew": "skew_log_twice.txt"}, "rise_ns_100ns is printed 2 times"),
])
def test_driver_fails_on_a_missing_file_or_figure(monkeypatch, tmp_path, capsys, files, message):
    runs, _ = fake_signoff(monkeypatch, tmp_path, **files)
    assert driver(tmp_path, runs) == 2
    output = capsys.readouterr().out
    assert message in output
    assert "cannot run" in (tmp_path / "study" / "report.txt").read_text()


def test_driver_does_not_read_a_run_left_from_before(monkeypatch, tmp_path, capsys):
    runs, _ = fake_signoff(monkeypatch, tmp_path, waves=None)
    stale = run.run_folder(runs, "buf_noise", "tt_025C_1v80")
    stale.mkdir(parents=True)
    shutil.copy(CASES / "waves_chatter_rising.txt", stale / run.WAVES)
    assert driver(tmp_path, runs) == 2
    assert "cannot read the waveform" in capsys.readouterr().out


def test_driver_fails_when_signoff_cannot_read_its_configuration(monkeypatch, tmp_path, capsys):
    runs, _ = fake_signoff(monkeypatch, tmp_path, status=2)
    assert driver(tmp_path, runs) == 2
    assert "exited with 2" in capsys.readouterr().out


def test_driver_removes_an_earlier_report(monkeypatch, tmp_path, capsys):
    runs, _ = fake_signoff(monkeypatch, tmp_path)
    (tmp_path / "study").mkdir()
    (tmp_path / "study" / "report.txt").write_text("result: agree\n")
    (tmp_path / "study" / "results.json").write_text("{}\n")
    assert run.main(["--limits", str(CASES / "limits_absent.toml"), "--runs", str(runs),
                     "--build", str(tmp_path / "study")]) == 2
    assert not (tmp_path / "study" / "report.txt").exists()
    assert not (tmp_path / "study" / "results.json").exists()
    assert "limits_absent.toml" in capsys.readouterr().err


def test_driver_fails_without_the_layout(monkeypatch, tmp_path, capsys):
    runs, commands = fake_signoff(monkeypatch, tmp_path)
    monkeypatch.setattr(run, "LAYOUT", tmp_path / "absent.gds")
    assert driver(tmp_path, runs) == 2
    assert "run `make layout` first" in capsys.readouterr().out
    assert commands == []
