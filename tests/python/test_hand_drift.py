import concurrent.futures
import json
import shutil
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "hand_thresholds"
SCHEMATIC = REPOSITORY / "cells" / "fostr__schmitt_inv_1.spice"
TOOL = REPOSITORY / "build" / "cmake" / "fostr-thresholds"
TEMPS = [-40, 25, 100]
TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}

drift = study_modules.load("hand_thresholds", "drift")
Fit = drift.hand.Fit


# the second device's K does not enter the thresholds
def stack(names, vts, ks):
    first, third = ks
    return {name: Fit(vt, k) for name, vt, k in zip(names, vts, (first, first, third))}


P = ("MP1", "MP2", "MP3")
N = ("MN1", "MN2", "MN3")


# decomposition, worked by hand

def test_vminus_terms_match_a_worked_case():
    # cold: sqrt(bp) = sqrt(225/100) = 1.5, w = 0.6, X = 1.8 + 0.45 - 0.4 - 0.5 = 1.35, V- = 0.76 V
    # hot: every VT 0.1 V lower, sqrt(bp) = 2, w = 2/3, X = 1.45, V- = (2 * 1.4 - 0.35 + 0.3) / 3 = 0.916667 V
    # mean w = 0.633333, mean X = 1.4
    # VT(MP1): -0.633333 * -0.1 = +0.063333     VT(MP2): -0.366667 * -0.1 = +0.036667
    # VT(MP3): +0.366667 * -0.1 = -0.036667     K(MP1): 1.4 * (2/3 - 0.6) = +0.093333, K(MP3) unchanged
    cold = stack(P, (0.5, 0.45, 0.4), (225e-6, 100e-6))
    hot = stack(P, (0.4, 0.35, 0.3), (400e-6, 100e-6))
    terms = drift.decompose("vminus", 1.8, cold, hot)
    assert list(terms) == ["VT(MP1)", "VT(MP2)", "VT(MP3)", "K(MP1)", "K(MP3)"]
    expected = [0.063333, 0.036667, -0.036667, 0.093333, 0.0]
    assert list(terms.values()) == pytest.approx(expected, abs=1e-6)
    assert drift.threshold("vminus", 1.8, cold) == pytest.approx(0.76, abs=1e-12)
    assert drift.threshold("vminus", 1.8, hot) == pytest.approx(0.916667, abs=1e-6)
    assert sum(terms.values()) == pytest.approx(0.916667 - 0.76, abs=1e-6)


def test_vplus_terms_match_a_worked_case():
    # cold: sqrt(bn) = 2, w = 2/3, X = 1.35, V+ = 0.95 V
    # hot: every VT 0.1 V lower, sqrt(bn) = 1.5, w = 0.6, V+ = (1.8 + 0.35 - 0.3 + 1.5 * 0.4) / 2.5 = 0.98 V
    # VT(MN1): 0.633333 * -0.1 = -0.063333     VT(MN2): 0.366667 * -0.1 = -0.036667
    # VT(MN3): -0.366667 * -0.1 = +0.036667    K(MN1): -1.4 * (0.6 - 2/3) = +0.093333
    cold = stack(N, (0.5, 0.45, 0.4), (400e-6, 100e-6))
    hot = stack(N, (0.4, 0.35, 0.3), (225e-6, 100e-6))
    terms = drift.decompose("vplus", 1.8, cold, hot)
    assert list(terms) == ["VT(MN1)", "VT(MN2)", "VT(MN3)", "K(MN1)", "K(MN3)"]
    assert list(terms.values()) == pytest.approx([-0.063333, -0.036667, 0.036667, 0.093333, 0.0], abs=1e-6)
    assert sum(terms.values()) == pytest.approx(0.98 - 0.95, abs=1e-12)


def test_gain_term_is_shared_by_the_change_of_each_ln_k():
    # sqrt(bp) from 1.5 (225/100) to 2 (200/50), VT fixed, so V- moves by 1.35 * (2/3 - 0.6) = 0.09 V
    # ln(sqrt(bp)) moves by ln(4/3) = 0.287682, of which 0.5 ln(200/225) = -0.058892 is MP1's and 0.5 ln 2 = 0.346574 MP3's
    # K(MP1): 0.09 * -0.058892 / 0.287682 = -0.018424, K(MP3): 0.09 * 0.346574 / 0.287682 = +0.108424
    cold = stack(P, (0.5, 0.45, 0.4), (225e-6, 100e-6))
    hot = stack(P, (0.5, 0.45, 0.4), (200e-6, 50e-6))
    terms = drift.decompose("vminus", 1.8, cold, hot)
    assert terms["K(MP1)"] == pytest.approx(-0.018424, abs=1e-6)
    assert terms["K(MP3)"] == pytest.approx(0.108424, abs=1e-6)
    assert [terms[f"VT({name})"] for name in P] == [0.0, 0.0, 0.0]
    assert sum(terms.values()) == pytest.approx(0.85 - 0.76, abs=1e-12)


def test_gains_that_fall_together_give_opposite_terms():
    # bp stays 2.25, so w = 0.6 and the slope of w against ln(sqrt(bp)) is w (1 - w) = 0.24
    # K(MP1): 1.35 * 0.24 * 0.5 ln 0.5 = -0.112290, K(MP3) the opposite
    cold = stack(P, (0.5, 0.45, 0.4), (225e-6, 100e-6))
    hot = stack(P, (0.5, 0.45, 0.4), (112.5e-6, 50e-6))
    terms = drift.decompose("vminus", 1.8, cold, hot)
    assert terms["K(MP1)"] == pytest.approx(-0.112290, abs=1e-6)
    assert terms["K(MP3)"] == pytest.approx(0.112290, abs=1e-6)
    assert sum(terms.values()) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("figure", ["vplus", "vminus"])
def test_terms_add_up_to_the_change_of_the_fitted_case(figure):
    fits, _ = drift.read_fits(CASES / "drift_fits_good.csv", TEMPS)
    for cold, hot in [(-40, 25), (25, 100), (-40, 100)]:
        terms = drift.decompose(figure, 1.8, fits[cold], fits[hot])
        change = drift.threshold(figure, 1.8, fits[hot]) - drift.threshold(figure, 1.8, fits[cold])
        assert sum(terms.values()) == pytest.approx(change, abs=1e-12)


def test_drift_table_sums_to_the_hand_drift():
    fits, _ = drift.read_fits(CASES / "drift_fits_good.csv", TEMPS)
    ngspice = drift.read_thresholds(CASES / "drift_thresholds_good.csv", TEMPS)
    hand = {temp: {figure: drift.threshold(figure, 1.8, fits[temp]) for figure in drift.FIGURES} for temp in TEMPS}
    found = drift.drifts(TEMPS, 1.8, fits, hand, ngspice)
    assert [(entry["cold"], entry["hot"]) for entry in found] == [(-40, 25), (25, 100)]
    for entry in found:
        for figure in drift.FIGURES:
            assert entry[figure]["sum"] == pytest.approx(entry[figure]["hand"], abs=1e-14)
    # ngspice V- rises 0.7052 - 0.6403 = 64.9 mV over 65 K
    assert found[0]["vminus"]["ngspice"] == pytest.approx(0.998e-3, abs=1e-6)
    assert found[1]["vminus"]["dominant"][0] == "VT(MP1)"


# largest term

@pytest.mark.parametrize("terms, name", [
    ({"VT(MP1)": 1.5e-3, "K(MP3)": 0.2e-3}, "VT(MP1)"),
    ({"K(MP3)": 0.2e-3, "VT(MP1)": 1.5e-3}, "VT(MP1)"),
    ({"VT(MP1)": 0.2e-3, "K(MP3)": 1.5e-3}, "K(MP3)"),
    ({"K(MP3)": 1.5e-3, "VT(MP1)": 0.2e-3}, "K(MP3)"),
    ({"K(MP1)": -0.9e-3, "VT(MP2)": 0.5e-3}, "K(MP1)"),
    ({"VT(MP2)": 0.5e-3, "K(MP1)": -0.9e-3}, "K(MP1)"),
    ({"K(MP1)": -0.5e-3, "VT(MP2)": 0.9e-3}, "VT(MP2)"),
    ({"VT(MP2)": 0.9e-3, "K(MP1)": -0.5e-3}, "VT(MP2)"),
])
def test_largest_term_is_the_largest_magnitude(terms, name):
    assert drift.dominant(terms) == (name, terms[name])


def test_largest_term_of_nothing_is_refused():
    with pytest.raises(drift.StudyError, match="no terms"):
        drift.dominant({})


@pytest.mark.parametrize("hot_k, name", [
    # VT(MP1) falls by 0.1 V and X goes from 1.35 to 1.45 in every case
    # K(MP1) halves: w from 0.6 to 0.5147, K(MP1) = 1.4 * -0.0853 = -0.119 V against VT(MP1) 0.557 * 0.1 = +0.056 V
    ((112.5e-6, 100e-6), "K(MP1)"),
    # gains fixed: VT(MP1) = 0.6 * 0.1 = +0.060 V and no K term
    ((225e-6, 100e-6), "VT(MP1)"),
    # K(MP3) halves: w from 0.6 to 0.6796, K(MP3) = 1.4 * 0.0796 = +0.111 V against VT(MP1) 0.640 * 0.1 = +0.064 V
    ((225e-6, 50e-6), "K(MP3)"),
])
def test_largest_term_follows_the_parameter_that_moves_most(hot_k, name):
    cold = stack(P, (0.5, 0.45, 0.4), (225e-6, 100e-6))
    hot = stack(P, (0.4, 0.45, 0.4), hot_k)
    assert drift.dominant(drift.decompose("vminus", 1.8, cold, hot))[0] == name


# limits

@pytest.mark.parametrize("gap", [0.0, 0.9e-6, -0.9e-6])
def test_tool_within_a_microvolt_of_the_formula_is_taken(gap):
    drift.check_formula("vminus", 25, 0.7, 0.7 + gap)


@pytest.mark.parametrize("gap", [1.1e-6, -1.1e-6])
def test_tool_past_a_microvolt_from_the_formula_is_refused(gap):
    with pytest.raises(drift.StudyError, match="vminus at 25 C: the tool gives .* more than 1 uV apart"):
        drift.check_formula("vminus", 25, 0.7, 0.7 + gap)


def test_temperatures_are_sorted():
    assert drift.check_temps([100, -40, 25]) == [-40, 25, 100]
    assert drift.check_temps([25, 26]) == [25, 26]


@pytest.mark.parametrize("temps, message", [
    ([25], "at least two temperatures"),
    ([], "at least two temperatures"),
    ([25, 100, 25], "appears twice"),
])
def test_temperatures_that_give_no_drift_are_refused(temps, message):
    with pytest.raises(drift.StudyError, match=message):
        drift.check_temps(temps)


def test_points_carry_the_kit_names():
    assert [point["name"] for point in drift.points(TT, TEMPS)] == ["tt_n40C_1v80", "tt_025C_1v80", "tt_100C_1v80"]


# fit and threshold tables

def test_fit_table_is_read():
    fits, vth = drift.read_fits(CASES / "drift_fits_good.csv", TEMPS)
    assert list(fits) == TEMPS
    assert fits[25]["MP3"] == Fit(0.8654, 38.8e-6)
    assert vth[100]["MP1"] == [0.6975, 0.7000]


def test_fit_table_may_hold_more_temperatures_than_asked():
    fits, _ = drift.read_fits(CASES / "drift_fits_good.csv", [25, 100])
    assert list(fits) == [25, 100]


@pytest.mark.parametrize("name, message", [
    ("drift_fits_missing_temp.csv", r"no fit of MN1, MN2, MN3, MP1, MP2, MP3 at 100 C"),
    ("drift_fits_missing_mp3.csv", r"no fit of MP3 at 100 C"),
    ("drift_fits_bad_number.csv", r":11: VT of MP1 '0.77OO' is not a number"),
    ("drift_fits_not_finite.csv", r":9: K of MN2 'nan' is not a number"),
    ("drift_fits_short_line.csv", r":6: expected 6 fields"),
    ("drift_fits_twice.csv", r":17: MP1 at 100 C appears twice"),
    ("drift_fits_negative.csv", r":13: MP3 at 25 C has a VT or K that is not positive"),
    ("drift_fits_fraction.csv", r":2: temperature '-40.5' is not whole degrees"),
    ("drift_fits_bad_header.csv", r":1: expected the header"),
    ("drift_fits_absent.csv", r"cannot read the fit table"),
])
def test_bad_fit_tables_are_refused(name, message):
    with pytest.raises(drift.StudyError, match=message):
        drift.read_fits(CASES / name, TEMPS)


def test_threshold_table_is_read():
    ngspice = drift.read_thresholds(CASES / "drift_thresholds_good.csv", TEMPS)
    assert ngspice[-40] == {"vplus": 1.0761, "vminus": 0.6403}


@pytest.mark.parametrize("name, message", [
    ("drift_thresholds_missing_temp.csv", r"no thresholds at 25 C"),
    ("drift_thresholds_bad_number.csv", r":4: vminus '0.77 V' is not a number"),
    ("drift_thresholds_absent.csv", r"cannot read the ngspice thresholds"),
])
def test_bad_threshold_tables_are_refused(name, message):
    with pytest.raises(drift.StudyError, match=message):
        drift.read_thresholds(CASES / name, TEMPS)


# driver

def reuse(tmp_path, fits="drift_fits_good.csv", thresholds="drift_thresholds_good.csv"):
    shutil.copy(CASES / fits, tmp_path / "fits.csv")
    shutil.copy(CASES / thresholds, tmp_path / "thresholds.csv")
    return drift.main(["--limits", str(CASES / "limits.toml"), "--build", str(tmp_path), "--tool", str(TOOL), "--reuse"])


def test_driver_splits_the_drift_with_the_built_tool(tmp_path, capsys):
    assert reuse(tmp_path) == 0
    summary = json.loads((tmp_path / "results.json").read_text())
    for entry in summary["drift"]:
        span = entry["hot"] - entry["cold"]
        for figure in drift.FIGURES:
            # the tool rounds to nine digits, and each end may differ from the formula by up to 1 uV
            assert entry[figure]["sum"] == pytest.approx(entry[figure]["hand"], abs=2e-6 / span)
    report = (tmp_path / "table.rst").read_text()
    for title in ("Fitted VT and K over temperature", "Thresholds over temperature", "Threshold drift",
                  "Terms of dV+/dT", "Terms of dV-/dT", "Fitted VT drift against the BSIM vth drift, -40 to 100 C"):
        assert f".. list-table:: {title}\n" in report
    assert "largest term: -40 to 25 C VT(MP1)" in capsys.readouterr().out


@pytest.mark.parametrize("fits, thresholds, message", [
    ("drift_fits_missing_temp.csv", "drift_thresholds_good.csv", "no fit of MN1, MN2, MN3, MP1, MP2, MP3 at 100 C"),
    ("drift_fits_bad_number.csv", "drift_thresholds_good.csv", "'0.77OO' is not a number"),
    ("drift_fits_good.csv", "drift_thresholds_missing_temp.csv", "no thresholds at 25 C"),
])
def test_driver_fails_on_a_bad_table(tmp_path, capsys, fits, thresholds, message):
    assert reuse(tmp_path, fits, thresholds) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


def test_driver_takes_sizes_from_the_schematic_and_runs_the_netlist_given(monkeypatch, tmp_path):
    fits, vth = drift.read_fits(CASES / "drift_fits_good.csv", TEMPS)
    ngspice = drift.read_thresholds(CASES / "drift_thresholds_good.csv", TEMPS)
    netlist = tmp_path / "redrawn.spice"
    netlist.write_text("* stand-in for an extracted netlist\n")
    calls = []

    def operating(point, devices, bias, build):
        calls.append(("devices", point["name"], {device.name: device.size for device in devices}))
        return {name: {"fit": fits[point["temp"]][name], "vth": vth[point["temp"]][name]} for name in drift.DEVICES}

    def triangle(point, cell, leg_us, build):
        calls.append(("triangle", point["name"], Path(cell), leg_us))
        return dict(ngspice[point["temp"]])

    monkeypatch.setattr(drift.hand, "run_corner", operating)
    monkeypatch.setattr(drift.sizing, "run_corner", triangle)
    build = tmp_path / "run"
    status = drift.main(["--limits", str(CASES / "limits.toml"), "--schematic", str(CASES / "schematic_resized.spice"),
                         "--netlist", str(netlist), "--build", str(build), "--tool", str(TOOL), "--jobs", "1"])
    assert status == 0
    names = ["tt_n40C_1v80", "tt_025C_1v80", "tt_100C_1v80"]
    assert sorted(call[1] for call in calls if call[0] == "triangle") == sorted(names)
    assert {call[2:] for call in calls if call[0] == "triangle"} == {(netlist, 200)}
    assert all(call[2]["MP3"] == "w=0.42 l=0.5 m=1" for call in calls if call[0] == "devices")

    # the tables written by the run give the same report again without ngspice
    first = (build / "table.rst").read_text()
    assert drift.main(["--limits", str(CASES / "limits.toml"), "--build", str(build), "--tool", str(TOOL), "--reuse"]) == 0
    assert (build / "table.rst").read_text() == first


def test_driver_refuses_a_missing_netlist(tmp_path, capsys):
    status = drift.main(["--limits", str(CASES / "limits.toml"), "--netlist", str(tmp_path / "absent.spice"),
                         "--build", str(tmp_path / "run"), "--tool", str(TOOL)])
    assert status == 2
    assert "absent.spice: no such netlist" in capsys.readouterr().err


# second route: the model's own vth over temperature, set from the control block

VTH_DECK = """\
* MP1 alone at |Vgs| = 1.0 V, |Vds| = VDD, two temperatures in one run
.lib {models} tt

vpwr vpwr 0 1.8
vg g 0 0.8
vd d 0 0
xmp1 d g vpwr vpwr {model} {size}

.control
set num_threads=1
set numdgt=10
option temp={cold}
op
print @m.xmp1.m{model}[vth] > cold.txt
option temp={hot}
op
print @m.xmp1.m{model}[vth] > hot.txt
.endc
.end
"""


def test_fitted_vt_drift_of_mp1_follows_the_bsim_vth(tmp_path):
    [device] = [device for device in drift.hand.read_devices(SCHEMATIC) if device.name == "MP1"]
    cold, hot = drift.points(TT, [-40, 100])
    deck = VTH_DECK.format(models=drift.hand.models(), model=device.model, size=device.size,
                           cold=cold["temp"], hot=hot["temp"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        fitted = [pool.submit(drift.hand.run_corner, point, [device], drift.hand.BIAS_V, tmp_path / "fits")
                  for point in (cold, hot)]
        direct = pool.submit(drift.hand.run_ngspice, tmp_path / "vth", "vth.spice", deck, "MP1 vth")
        fitted = [future.result()["MP1"] for future in fitted]
        direct.result()
    vector = f"@m.xmp1.m{device.model}[vth]"
    vth = [drift.hand.read_printed(tmp_path / "vth" / name)[vector] for name in ("cold.txt", "hot.txt")]
    span = hot["temp"] - cold["temp"]

    # option temp in the control block and .temp in the deck agree on vth at 1.0 V
    for result, value in zip(fitted, vth):
        assert value == pytest.approx(result["vth"][0], abs=1e-4)

    # the fit gave -2.023 mV/K and vth -2.015 mV/K; a factor of 2 is 100% or 50% off and a swapped sign 200%
    vt_slope = (fitted[1]["fit"].vt - fitted[0]["fit"].vt) / span
    vth_slope = (vth[1] - vth[0]) / span
    assert vth_slope < 0
    assert abs(vt_slope - vth_slope) < 0.2 * abs(vth_slope), \
        f"fitted VT(MP1) moves {vt_slope * 1000:+.3f} mV/K, vth {vth_slope * 1000:+.3f} mV/K"
