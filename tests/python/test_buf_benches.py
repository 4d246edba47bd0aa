import re
import string
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "buf_benches"
HYSTERESIS = REPOSITORY / "benches" / "schmitt_buf_hysteresis.sp"
SKEW = REPOSITORY / "benches" / "schmitt_buf_skew.sp"
NOISE = REPOSITORY / "benches" / "schmitt_buf_noise.sp"
VDD = 1.8
CELL = "fostr__schmitt_buf_1"
KIT = "sky130_fd_sc_hd__buf_1"

# the noise bench's falling leg starts after a 2 us hold, the 10 us ramp and a 5 us hold at the top
FALL_START = 17e-6
MID_TOP_HOLD = "14.5e-6"

# the stand-in's 5 kohm output into the bench's 10 fF reaches 50% 0.69 RC after it switches
OUTPUT_NS = 0.69 * 5e3 * 10e-15 * 1e9

run = study_modules.load("hysteresis")
checks = study_modules.load("buffer_checks")


def stand_in(case, name, **values):
    return string.Template((CASES / f"{case}.spice.in").read_text()).substitute(name=name, **values)


def window(name, vup, vdown):
    return stand_in("hysteretic", name, vup=vup, vdown=vdown)


# thresholds that delay the rise and the fall on a linear ramp by the given percentages of the ramp
def skewed(name, rise_pct, fall_pct):
    return window(name, VDD / 2 + rise_pct / 100 * VDD, VDD / 2 - fall_pct / 100 * VDD)


def printed(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def simulate(bench, cell, kit, name):
    where = REPOSITORY / "build" / "pytest" / "buf_benches" / name
    deck = (f"* bench on stand-in cells\n.option seed=1\n.param vdd={VDD}\n{cell}\n{kit}\n"
            f"{run.bench_body(bench)}\n.end\n")
    log = run.run_deck(where, deck, "hsa")
    return printed(log), log, where


# hysteresis bench

# each case sits within the tolerance of its hand values, so a case past a limit reads past it
@pytest.mark.parametrize("vup, vdown", [
    (1.0, 0.8),
    (0.655 * VDD, 0.8),
    (1.0, 0.345 * VDD),
    (1.02, 0.775),
], ids=["centred", "vplus_past", "vminus_past", "narrow"])
def test_window_of_a_known_stand_in(vup, vdown):
    values, log, _ = simulate(HYSTERESIS, window(CELL, vup, vdown), window(KIT, 0.8, 0.8), f"window_{vup:g}_{vdown:g}")
    assert values["vplus"] == pytest.approx([vup], abs=1e-3)
    assert values["vminus"] == pytest.approx([vdown], abs=1e-3)
    assert values["vplus_frac"] == pytest.approx([vup / VDD], abs=1e-3)
    assert values["vminus_frac"] == pytest.approx([vdown / VDD], abs=1e-3)
    assert values["width_v"] == pytest.approx([vup - vdown], abs=2e-3)
    assert values["centre_frac"] == pytest.approx([(vup + vdown) / (2 * VDD) - 0.5], abs=3e-4)
    assert values["kit_vplus_frac"] == pytest.approx([0.8 / VDD], abs=1e-3)
    assert values["kit_vminus_frac"] == pytest.approx([0.8 / VDD], abs=1e-3)
    assert run.ngspice_errors(log) == []


def test_centre_just_past_the_limit_reads_past_it():
    high, _, _ = simulate(HYSTERESIS, window(CELL, 1.1558, 0.7558), window(KIT, 0.8, 0.8), "centre_past_high")
    low, _, _ = simulate(HYSTERESIS, window(CELL, 1.0442, 0.6442), window(KIT, 0.8, 0.8), "centre_past_low")
    assert high["centre_frac"][0] > 0.03
    assert low["centre_frac"][0] < -0.03


def test_output_that_never_switches_has_no_window():
    values, log, _ = simulate(HYSTERESIS, stand_in("stuck", CELL), window(KIT, 0.8, 0.8), "stuck")
    assert not {"vplus", "vminus", "vplus_frac", "vminus_frac", "centre_frac"} & values.keys()
    assert values["width_v"] == [0]
    assert "no window: X does not rise once on the rising leg" in log
    assert values["kit_vplus_frac"] == pytest.approx([0.8 / VDD], abs=1e-3)
    assert run.ngspice_errors(log) == []


def test_output_that_crosses_three_times_a_leg_has_no_window():
    values, log, _ = simulate(HYSTERESIS, stand_in("glitching", CELL), window(KIT, 0.8, 0.8), "glitching")
    assert not {"vplus", "vminus", "vplus_frac", "vminus_frac", "centre_frac"} & values.keys()
    assert values["width_v"] == [0]
    assert "no window: X does not fall once on the falling leg" in log


def test_kit_buffer_that_never_switches_prints_no_switching_point():
    values, log, _ = simulate(HYSTERESIS, window(CELL, 1.0, 0.8), stand_in("stuck", KIT), "kit_stuck")
    assert not {"kit_vplus_frac", "kit_vminus_frac"} & values.keys()
    assert "no switching point: the kit buffer does not rise once on the rising leg" in log
    assert values["width_v"] == pytest.approx([0.2], abs=2e-3)


# skew bench

def test_skew_of_a_known_stand_in():
    values, log, _ = simulate(SKEW, skewed(CELL, 4, 1), skewed(KIT, -5, 5), "skew_known")
    assert values["rise_ns_10ns"] == pytest.approx([0.4 + OUTPUT_NS], abs=0.01)
    assert values["fall_ns_10ns"] == pytest.approx([0.1 + OUTPUT_NS], abs=0.01)
    assert values["skew_pct_10ns"] == pytest.approx([3.0], abs=0.1)
    assert values["rise_ns_100ns"] == pytest.approx([4.0 + OUTPUT_NS], abs=0.06)
    assert values["fall_ns_100ns"] == pytest.approx([1.0 + OUTPUT_NS], abs=0.06)
    assert values["skew_pct_100ns"] == pytest.approx([3.0], abs=0.1)
    assert values["kit_rise_ns_100ns"] == pytest.approx([-5.0 + OUTPUT_NS], abs=0.06)
    assert values["kit_skew_pct_100ns"] == pytest.approx([10.0], abs=0.1)
    assert values["ratio_to_kit_100ns"] == pytest.approx([0.3], abs=0.01)
    # on the 0.1 ns edges the stand-in's state settles within one 20 ps step of the bench
    assert 4 + OUTPUT_NS * 1000 <= values["stage_rise_ps"][0] <= 24 + OUTPUT_NS * 1000
    assert 1 + OUTPUT_NS * 1000 <= values["stage_fall_ps"][0] <= 21 + OUTPUT_NS * 1000
    assert run.ngspice_errors(log) == []


@pytest.mark.parametrize("rise_pct, fall_pct", [(6.2, 0), (0, 6.2), (5.8, 0), (0, 5.8)])
def test_skew_just_either_side_of_the_limit(rise_pct, fall_pct):
    values, _, _ = simulate(SKEW, skewed(CELL, rise_pct, fall_pct), skewed(KIT, -5, 5), f"skew_{rise_pct:g}_{fall_pct:g}")
    skew = abs(rise_pct - fall_pct)
    assert values["skew_pct_10ns"] == pytest.approx([skew], abs=0.1)
    assert values["skew_pct_100ns"] == pytest.approx([skew], abs=0.1)
    for ramp in ("10ns", "100ns"):
        slower_rise = values[f"rise_ns_{ramp}"][0] > values[f"fall_ns_{ramp}"][0]
        assert slower_rise == (rise_pct > fall_pct)


@pytest.mark.parametrize("cell, kit, ratio", [((2, 0), (8, 0), 0.25), ((8, 0), (0, 2), 4.0)])
def test_ratio_to_the_kit_in_both_orders(cell, kit, ratio):
    values, _, _ = simulate(SKEW, skewed(CELL, *cell), skewed(KIT, *kit), f"ratio_{ratio:g}")
    assert values["ratio_to_kit_100ns"] == pytest.approx([ratio], rel=0.03)


def test_output_that_never_switches_prints_no_skew():
    values, log, _ = simulate(SKEW, stand_in("stuck", CELL), skewed(KIT, -5, 5), "skew_stuck")
    missing = {"rise_ns_10ns", "fall_ns_10ns", "skew_pct_10ns", "rise_ns_100ns", "fall_ns_100ns", "skew_pct_100ns",
               "stage_rise_ps", "stage_fall_ps", "ratio_to_kit_100ns"}
    assert not missing & values.keys()
    assert "no skew: X misses an edge of the 10 ns ramps" in log
    assert "no skew: X misses an edge of the 100 ns ramps" in log
    assert values["kit_skew_pct_100ns"] == pytest.approx([10.0], abs=0.1)
    assert run.ngspice_errors(log) == []


def test_kit_buffer_that_never_switches_gives_no_ratio():
    values, log, _ = simulate(SKEW, skewed(CELL, 2, 0), stand_in("stuck", KIT), "skew_kit_stuck")
    assert not {"kit_skew_pct_10ns", "kit_skew_pct_100ns", "ratio_to_kit_100ns"} & values.keys()
    assert "no ratio: an edge of the 100 ns ramps is missing" in log
    assert values["skew_pct_100ns"] == pytest.approx([2.0], abs=0.1)


# noise bench

def edges(values, name):
    return values[f"{name}output_edges_per_input_edge"]


def test_wide_window_gives_one_edge_a_leg_and_a_comparator_many():
    values, log, _ = simulate(NOISE, window(CELL, 1.2, 0.6), window(KIT, 0.9, 0.9), "noise_wide")
    assert edges(values, "") == [1, 1]
    assert len(edges(values, "kit_")) == 2
    assert all(count > 1 for count in edges(values, "kit_"))
    assert run.ngspice_errors(log) == []


# the thresholds change halfway through the hold at the top, so only one leg sees the comparator
@pytest.mark.parametrize("vup, vdown, leg", [
    (f"(time < {MID_TOP_HOLD} ? 0.9 : 1.2)", f"(time < {MID_TOP_HOLD} ? 0.9 : 0.6)", 0),
    (f"(time < {MID_TOP_HOLD} ? 1.2 : 0.9)", f"(time < {MID_TOP_HOLD} ? 0.6 : 0.9)", 1),
], ids=["rising", "falling"])
def test_chatter_on_one_leg_fails_that_leg_only(vup, vdown, leg):
    values, _, _ = simulate(NOISE, window(CELL, vup, vdown), window(KIT, 1.2, 0.6), f"noise_chatter_{leg}")
    counts = edges(values, "")
    assert len(counts) == 2
    assert counts[leg] > 1
    assert counts[1 - leg] == 1
    assert edges(values, "kit_") == [1, 1]


def test_output_that_never_switches_counts_no_edge():
    values, _, _ = simulate(NOISE, stand_in("stuck", CELL), window(KIT, 1.2, 0.6), "noise_stuck")
    assert edges(values, "") == [0, 0]


def test_glitching_output_counts_more_than_one_edge_a_leg():
    values, _, _ = simulate(NOISE, stand_in("glitching", CELL), window(KIT, 1.2, 0.6), "noise_glitching")
    counts = edges(values, "")
    assert len(counts) == 2
    assert all(count >= 3 for count in counts)


def test_saved_waveform_holds_the_noise_and_the_same_count():
    values, _, where = simulate(NOISE, window(CELL, 0.9, 0.9), window(KIT, 1.2, 0.6), "noise_saved")
    rows = run.read_table(where / "noise_waves.txt", ["time", "v(a)", "v(x)", "v(xk)"], "waveform")
    inputs = [row[1] for row in rows]
    assert -0.1 <= min(inputs) < -0.09
    assert VDD + 0.09 < max(inputs) <= VDD + 0.1

    for column, name in ((2, ""), (3, "kit_")):
        assert list(checks.count_edges(rows, column, VDD / 2, FALL_START)) == edges(values, name)
    assert edges(values, "")[0] > 1
