import math
import re

import pytest

import study_modules

from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "regeneration"
VDD = 1.8
PERIOD = 10e-9

run = study_modules.load("regeneration")


def fit_range(passages):
    return run.fit_tau(passages, *run.FIT_V)


# an exact log law inside the fit range, with the pattern below added; the pattern is orthogonal to a line
# in ln(delta), so it leaves the slope alone and sets the residual
def log_law(tau, residual=0.0):
    inside = [delta for delta in run.DELTAS_V if run.FIT_V[0] * (1 - 1e-9) <= delta <= run.FIT_V[1] * (1 + 1e-9)]
    assert len(inside) == 5
    pattern = dict(zip(inside, (1, -1, 0, -1, 1)))
    scale = residual * tau / math.sqrt(0.8)
    passages = []
    for delta in run.DELTAS_V:
        elapsed = tau * math.log(0.5 / delta)
        if delta in pattern:
            elapsed += scale * pattern[delta]
        else:
            # far from the range the times bend as a fold's do, which the fit must not see
            elapsed *= 3
        passages.append((delta, elapsed))
    return passages


# fit

def test_overdrives_are_half_octaves_and_the_range_ends_on_them():
    ratios = {round(after / before, 9) for before, after in zip(run.DELTAS_V, run.DELTAS_V[1:])}
    assert ratios == {round(math.sqrt(2), 9)}
    assert run.DELTAS_V[0] == pytest.approx(0.125e-3)
    assert run.DELTAS_V[-1] == pytest.approx(0.128)
    assert run.FIT_V[0] in run.DELTAS_V and run.FIT_V[1] in run.DELTAS_V


def test_exact_log_law_gives_its_tau_and_no_residual():
    fit = run.check_fit(fit_range(log_law(7e-9)), "tt_025C_1v80 V+")
    assert fit["tau_s"] == pytest.approx(7e-9, rel=1e-9)
    assert fit["rms_s"] == pytest.approx(0.0, abs=1e-18)
    assert fit["count"] == 5


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_residual_either_side_of_the_bound(share, passes):
    fit = fit_range(log_law(7e-9, share * run.RESIDUAL_BOUND))
    assert fit["tau_s"] == pytest.approx(7e-9, rel=1e-9)
    assert fit["rms_s"] / fit["tau_s"] == pytest.approx(share * run.RESIDUAL_BOUND, rel=1e-9)
    if passes:
        run.check_fit(fit, "ss_100C_1v60 V-")
    else:
        with pytest.raises(run.StudyError, match=r"ss_100C_1v60 V-: the log fit leaves a residual .* past 0.1"):
            run.check_fit(fit, "ss_100C_1v60 V-")


def test_time_that_grows_with_the_overdrive_fails():
    passages = [(delta, 1e-9 * math.log(delta / 1e-4)) for delta in run.DELTAS_V]
    with pytest.raises(run.StudyError, match="does not fall as the overdrive grows"):
        run.check_fit(fit_range(passages), "ff_n40C_1v95 V+")


def test_fold_law_has_exponent_minus_one_half():
    passages = [(delta, 3e-9 / math.sqrt(delta / 1e-3)) for delta in run.DELTAS_V]
    assert run.fold_exponent(passages, *run.FOLD_FIT_V) == pytest.approx(-0.5)


def test_bench_overdrive_counts_from_the_fold():
    passages = [(delta, 2e-9 * math.log(0.5 / delta)) for delta in run.DELTAS_V]
    result = {"fold_v": 0.68, "passages": passages}
    band = {"threshold_v": 0.676, "crosses_mv": 4.0, "stays_mv": 200.0}
    found = run.bench_on_steps(result, band, -1)
    assert found["offset_v"] == pytest.approx(0.004)
    assert found["crosses_s"] == pytest.approx(2e-9 * math.log(0.5 / 0.008))
    assert found["stays_s"] is None


# held-step logs

def test_clean_log_gives_folds_and_every_passage():
    results = run.read_steps(CASES / "steps_clean.txt", "tt_025C_1v80", VDD)
    assert results[1]["fold_v"] == pytest.approx(0.9 + 0.248123)
    assert results[-1]["fold_v"] == pytest.approx(0.9 - 0.056741)
    for sense, tau in ((1, 6e-9), (-1, 12e-9)):
        assert [delta for delta, _ in results[sense]["passages"]] == pytest.approx(list(run.DELTAS_V))
        assert run.check_fit(fit_range(results[sense]["passages"]), "tt")["tau_s"] == pytest.approx(tau, rel=1e-5)


# a retried run leaves a failed measure in the log, which is not an error
def test_failed_measure_before_a_retry_is_read():
    results = run.read_steps(CASES / "steps_failed_measure.txt", "tt_025C_1v80", VDD)
    assert len(results[1]["passages"]) == len(run.DELTAS_V)


@pytest.mark.parametrize("name, message", [
    ("steps_absent.txt", r"^tt_025C_1v80: cannot read .*steps_absent.txt"),
    ("steps_garbled.txt", r"^tt_025C_1v80: .*steps_garbled.txt:123: cannot parse 'passage -1 0.016"),
    ("steps_never.txt", r"^tt_025C_1v80 V-: Y never crosses VDD/2 within 5 us of the step to 2 mV"),
    ("steps_before.txt", r"^tt_025C_1v80 V\+: Y crossed VDD/2 before the step to 64 mV"),
    ("steps_stuck.txt", r"^tt_025C_1v80 V-: Y stays on its branch with the input at the rail"),
    ("steps_timestep.txt", r"^tt_025C_1v80: ngspice reported 'doAnalyses: TRAN:  Timestep too small"),
    ("steps_cut.txt", r"^tt_025C_1v80 V-: the bisection .* is incomplete"),
])
def test_bad_logs_fail_with_the_point_named(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_steps(CASES / name, "tt_025C_1v80", VDD)


def test_passage_missing_from_the_log_fails(tmp_path):
    text = (CASES / "steps_clean.txt").read_text()
    cut = tmp_path / "steps.log"
    cut.write_text(re.sub(r"^passage 1 0\.022627417 .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(run.StudyError, match=r"tt_025C_1v80 V\+: .* holds 20 passages, not one for each of the 21"):
        run.read_steps(cut, "tt_025C_1v80", VDD)


# band logs

def test_band_log_gives_both_bands_and_the_bench_thresholds():
    bands = run.read_band(CASES / "band_clean.txt", "ss_100C_1v60")
    assert bands[1] == {"crosses_mv": 30.963, "stays_mv": 30.963, "band_mv": 0.0, "threshold_v": 0.946984}
    assert bands[-1] == {"crosses_mv": 18.5577, "stays_mv": 23.6694, "band_mv": 5.1117, "threshold_v": 0.67756}


@pytest.mark.parametrize("name, message", [
    ("band_absent.txt", r"^ss_100C_1v60: cannot read"),
    ("band_no_band.txt", r"^ss_100C_1v60: the bench found no band: the triangle finds no window"),
    ("band_garbled.txt", r"^ss_100C_1v60: .*band_garbled.txt:18: cannot parse 'stays_mv"),
    ("band_no_thresholds.txt", r"^ss_100C_1v60: .* does not give the bench's thresholds"),
    ("band_one_sense.txt", r"^ss_100C_1v60: .* holds 1 values of crosses_mv, expected 2"),
])
def test_bad_band_logs_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_band(CASES / name, "ss_100C_1v60")


# decks

def test_band_deck_holds_the_bench_body_as_it_is(tmp_path):
    body = run.deck_body(run.BAND_BENCH)
    deck = run.fill("band.spice.in", point="tt_025C_1v80", models="m", process="tt", cell="c", kit="k", temp=25,
                    vdd=1.8, bench=body)
    assert body in deck
    assert deck.rstrip().endswith(".end")


def test_step_deck_leaves_no_placeholder():
    point = {"name": "tt_025C_1v80", "process": "tt", "temp": 25, "vdd": 1.8}
    deck = run.step_deck(point, Path("cell.spice"), Path("kit.spice"))
    assert not re.search(r"%\w", deck)
    assert "repeat 22" in deck and "set high = 900000" in deck
    assert "foreach delta 0.128 0.090509668 " in deck


def test_noise_statement_is_the_bench_own():
    statement = run.noise_statement()
    assert "trrandom(1 {noise_step} 0 {noise} 0)" in statement
    assert ".param hold=2u ramp=10u top_hold=5u noise=0.1 noise_step=10n" in statement


def test_noise_deck_without_its_source_fails():
    with pytest.raises(run.StudyError, match="expected one vramp and one vnoise with trrandom"):
        run.noise_statement(CASES / "noise_deck_no_source.sp")


# second way

def test_charge_time_of_a_constant_current():
    levels = [(0.9 * index / 40, 2e-6, 8e-15) for index in range(41)]
    assert run.charge_time(levels, -1, "ss") == pytest.approx(8e-15 * 0.9 / 2e-6)
    falling = [(1.8 - 0.9 * index / 40, -2e-6, 8e-15) for index in range(41)]
    assert run.charge_time(falling, 1, "ss") == pytest.approx(8e-15 * 0.9 / 2e-6)


def test_current_away_from_the_middle_fails():
    levels = [(0.9 * index / 40, 2e-6 if index != 7 else -1e-9, 8e-15) for index in range(41)]
    with pytest.raises(run.StudyError, match=r"ss V-: the stage does not drive Y towards VDD/2 at 0.1575 V"):
        run.charge_time(levels, -1, "ss V-")


# noise prediction on synthetic waveforms: a 0.6 us ramp up, a 0.2 us top and a 0.6 us ramp down, with the
# input held at the levels given for chosen 10 ns steps, and runts of the load's output at chosen times

THRESHOLDS = {1: 1.0, -1: 0.7}
BANDS = {1: (0.0, 0.0), -1: (18.6e-3, 23.7e-3)}


def waveform(levels, runts, edges=(0.45e-6, 1.25e-6)):
    rows = []
    for index in range(1601):
        time_s = index * 1e-9
        ramp = VDD * min(max(time_s / 0.6e-6, 0.0), 1.0) if time_s < 0.7e-6 else \
            VDD * min(max((1.4e-6 - time_s) / 0.6e-6, 0.0), 1.0)
        step = int(time_s / PERIOD + 1e-9)
        level = levels.get(step, ramp)
        high = edges[0] <= time_s < edges[1]
        for start, end in runts:
            if start <= time_s < end:
                high = not high
        rows.append((time_s, ramp, level, 0.0, VDD if high else 0.0))
    return rows


def write_waves(path, rows):
    lines = [" time v(ramp) v(a) v(y) v(out)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def steps_of(rows):
    split = run.leg_split(rows, VDD)
    return run.noise_steps(rows, PERIOD, split, THRESHOLDS), split


def test_runts_and_edges_on_each_leg():
    rows = waveform({}, [(0.2e-6, 0.203e-6), (0.9e-6, 0.902e-6), (0.95e-6, 0.951e-6)])
    runts, edges = run.find_runts(rows, VDD / 2, run.leg_split(rows, VDD))
    assert [runt["leg"] for runt in runts] == ["rising", "falling", "falling"]
    assert [runt["start_s"] for runt in runts] == pytest.approx([0.2e-6, 0.9e-6, 0.95e-6], abs=1e-9)
    assert edges[1] == pytest.approx(0.45e-6, abs=1e-9) and edges[-1] == pytest.approx(1.25e-6, abs=1e-9)


def test_leg_without_its_edge_has_none():
    rows = waveform({}, [(0.9e-6, 0.902e-6)], edges=(0.45e-6, 2e-6))
    runts, edges = run.find_runts(rows, VDD / 2, run.leg_split(rows, VDD))
    assert len(runts) == 1 and edges[-1] is None


def test_overdrive_counts_past_the_threshold_of_each_leg():
    rows = waveform({20: 1.012, 100: 0.679}, [])
    steps, split = steps_of(rows)
    assert split == pytest.approx(0.7e-6)
    assert steps[20]["sense"] == 1 and steps[20]["overdrive_v"] == pytest.approx(0.012)
    assert steps[100]["sense"] == -1 and steps[100]["overdrive_v"] == pytest.approx(0.021)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_step_with_the_greater_overdrive_is_taken(reverse):
    levels = {88: 0.688, 89: 0.678} if not reverse else {88: 0.678, 89: 0.688}
    rows = waveform(levels, [(0.9e-6, 0.902e-6)])
    steps, split = steps_of(rows)
    [runt], _ = run.find_runts(rows, VDD / 2, split)
    step = run.cause(runt, steps)
    assert step["begin_s"] == pytest.approx((89 if not reverse else 88) * PERIOD)
    assert step["overdrive_v"] == pytest.approx(0.022)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_runt_is_the_one_furthest_from_the_band(reverse):
    # one runt after a step 21 mV past V-, in the band, and one after a step 35 mV past, 11.3 mV above it
    first, second = (0.679, 0.665) if not reverse else (0.665, 0.679)
    rows = waveform({89: first, 99: second}, [(0.9e-6, 0.902e-6), (1.0e-6, 1.002e-6)])
    steps, split = steps_of(rows)
    matched = run.match_runts(run.find_runts(rows, VDD / 2, split)[0], steps, BANDS)
    assert [runt["predicted"] for runt in matched] == ([True, False] if not reverse else [False, True])
    worst = run.worst_match(matched)
    assert worst["overdrive_v"] == pytest.approx(0.035)
    assert worst["distance_v"] == pytest.approx(0.035 - 23.7e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_predicted_runts(reverse):
    # 16.6 mV and 25.0 mV past V-, 2.0 mV and 1.3 mV outside the band
    first, second = (0.6834, 0.675) if not reverse else (0.675, 0.6834)
    rows = waveform({89: first, 99: second}, [(0.9e-6, 0.902e-6), (1.0e-6, 1.002e-6)])
    steps, split = steps_of(rows)
    matched = run.match_runts(run.find_runts(rows, VDD / 2, split)[0], steps, BANDS)
    assert all(runt["predicted"] for runt in matched)
    assert run.worst_match(matched)["distance_v"] == pytest.approx(18.6e-3 - 16.6e-3)


# steps on the ramp after the load's edge are left out, and a step past the threshold beside another is
# counted apart from one alone
def test_steps_are_grouped_before_the_edge_only():
    rows = waveform({89: 0.679, 99: 0.679, 100: 0.675}, [(0.9e-6, 0.902e-6)])
    steps, split = steps_of(rows)
    runts, edges = run.find_runts(rows, VDD / 2, split)
    groups = run.step_groups(run.classify(steps, edges, run.match_runts(runts, steps, BANDS), BANDS))
    assert groups["V- in the band"]["alone"] == {"steps": 1, "runts": 1, "edges": 0}
    assert groups["V- in the band"]["beside another"] == {"steps": 1, "runts": 0, "edges": 0}
    assert groups["V- near the band"]["beside another"]["steps"] == 2
    ramp_past = [step for step in steps if step["sense"] == -1 and step["overdrive_v"] > 0
                 and step["begin_s"] > 1.01e-6]
    counted = sum(entry[kind]["steps"] for name, entry in groups.items() if name.startswith("V-")
                  for kind in entry)
    assert counted == 3 + sum(step["begin_s"] <= edges[-1] for step in ramp_past)
    # the ramp's steps of 30 mV reach 55 mV past V- within 30 ns before the edge at 1.25 us
    assert sum(entry[kind]["edges"] for name, entry in groups.items() if name.startswith("V-") for kind in entry) == 1
    assert groups["V- above the band"]["beside another"]["edges"] == 1


def test_runt_without_a_step_past_the_threshold_is_not_predicted():
    rows = waveform({}, [(1.1e-6, 1.102e-6)])
    steps, split = steps_of(rows)
    [runt] = run.match_runts(run.find_runts(rows, VDD / 2, split)[0], steps, BANDS)
    assert runt["predicted"] is False and runt["overdrive_v"] is None


def test_noise_study_on_written_waveforms(tmp_path):
    waves = {}
    for seed, levels in ((1, {89: 0.679}), (2, {89: 0.679, 99: 0.665})):
        runts = [(0.9e-6, 0.902e-6)] + ([(1.0e-6, 1.002e-6)] if seed == 2 else [])
        waves[seed] = tmp_path / f"waves_{seed}"
        write_waves(waves[seed], waveform(levels, runts))
    band = {sense: {"crosses_mv": low * 1e3, "stays_mv": high * 1e3, "threshold_v": THRESHOLDS[sense]}
            for sense, (low, high) in BANDS.items()}
    point = {"name": "ss_100C_1v60", "vdd": VDD}
    noise = run.noise_study(waves, PERIOD, point, band)
    assert len(noise["runts"]) == 3
    assert noise["worst"]["seed"] == 2 and noise["agrees"] is False
    assert noise["groups"]["V- in the band"]["alone"] == {"steps": 2, "runts": 2, "edges": 0}
    assert noise["groups"]["V- above the band"]["alone"] == {"steps": 1, "runts": 1, "edges": 0}
    assert noise["groups"]["V- above the band"]["beside another"]["runts"] == 0
    assert [(record["seed"], record["outcome"]) for record in noise["alone_near"]] == [(1, "runt"), (2, "runt")]


def test_noise_without_runts_is_not_a_pass(tmp_path):
    path = tmp_path / "waves_1"
    write_waves(path, waveform({89: 0.679}, []))
    band = {sense: {"crosses_mv": low * 1e3, "stays_mv": high * 1e3, "threshold_v": THRESHOLDS[sense]}
            for sense, (low, high) in BANDS.items()}
    noise = run.noise_study({1: path}, PERIOD, {"name": "ss_100C_1v60", "vdd": VDD}, band)
    assert noise["runts"] == [] and noise["agrees"] is False


def test_waveform_that_starts_switched_fails():
    rows = waveform({}, [], edges=(0.0, 1.25e-6))
    with pytest.raises(run.StudyError, match="the load starts the rising leg high"):
        run.find_runts(rows, VDD / 2, run.leg_split(rows, VDD))
