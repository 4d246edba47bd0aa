import re
import string
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "sync2_benches"
HYSTERESIS = REPOSITORY / "benches" / "schmitt_sync2_hysteresis.sp"
NOISE = REPOSITORY / "benches" / "schmitt_sync2_noise.sp"
RUNT = REPOSITORY / "benches" / "schmitt_sync2_runt.sp"
VDD = 1.8

# the noise bench's falling leg starts after a 2 us hold, the 10 us ramp and a 5 us hold at the top
FALL_START = 17e-6
MID_TOP_HOLD = "14.5e-6"

# each end of a band is the upper end of a bracket 0.25 V / 2**14 wide, so a band reads within one width
RESOLUTION_MV = 250 / 2**14
TOLERANCE_MV = RESOLUTION_MV + 0.005

run = study_modules.load("hysteresis")
checks = study_modules.load("buffer_checks")


# every stand-in moves x only while CLK is low, so each window and band below also shows that CLK is held low
def stand_in(case, **values):
    return string.Template((CASES / f"{case}.spice.in").read_text()).substitute(**values)


def window(vup, vdown):
    return stand_in("hysteretic", vup=vup, vdown=vdown)


def runt_cell(band_up, band_down, low=0, high="v(VPWR, VGND)", dip_down=VDD):
    return stand_in("runt", vup=1.0, vdown=0.8, band_up=band_up / 1000, band_down=band_down / 1000,
                    dip_up=VDD, dip_down=dip_down, low=low, high=high)


def printed(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*", line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def simulate(bench, cell, name):
    where = REPOSITORY / "build" / "pytest" / "sync2_benches" / name
    deck = f"* bench on a stand-in cell\n.option seed=1\n.param vdd={VDD}\n{cell}\n{run.bench_body(bench)}\n.end\n"
    log = run.run_deck(where, deck, "hsa")
    return printed(log), log, where


# hysteresis bench

@pytest.mark.parametrize("vup, vdown", [
    (1.0, 0.8),
    (0.655 * VDD, 0.8),
    (1.0, 0.345 * VDD),
    (1.02, 0.775),
], ids=["centred", "vplus_past", "vminus_past", "narrow"])
def test_window_of_a_known_stand_in(vup, vdown):
    values, log, _ = simulate(HYSTERESIS, window(vup, vdown), f"window_{vup:g}_{vdown:g}")
    assert values["vplus"] == pytest.approx([vup], abs=1e-3)
    assert values["vminus"] == pytest.approx([vdown], abs=1e-3)
    assert values["vplus_frac"] == pytest.approx([vup / VDD], abs=1e-3)
    assert values["vminus_frac"] == pytest.approx([vdown / VDD], abs=1e-3)
    assert values["width_v"] == pytest.approx([vup - vdown], abs=2e-3)
    assert values["centre_frac"] == pytest.approx([(vup + vdown) / (2 * VDD) - 0.5], abs=3e-4)
    assert run.ngspice_errors(log) == []


def test_centre_just_past_the_limit_reads_past_it():
    high, _, _ = simulate(HYSTERESIS, window(1.1558, 0.7558), "centre_past_high")
    low, _, _ = simulate(HYSTERESIS, window(1.0442, 0.6442), "centre_past_low")
    assert high["centre_frac"][0] > 0.03
    assert low["centre_frac"][0] < -0.03


def test_x_that_never_switches_has_no_window():
    values, log, _ = simulate(HYSTERESIS, stand_in("stuck"), "stuck")
    assert not {"vplus", "vminus", "vplus_frac", "vminus_frac", "centre_frac"} & values.keys()
    assert values["width_v"] == [0]
    assert "no window: x does not rise once on the rising leg" in log
    assert run.ngspice_errors(log) == []


def test_window_on_q_instead_of_x_is_not_seen():
    values, log, _ = simulate(HYSTERESIS, stand_in("window_on_q"), "window_on_q")
    assert values["width_v"] == [0]
    assert "no window: x does not rise once on the rising leg" in log


def test_x_that_crosses_three_times_a_leg_has_no_window():
    values, log, _ = simulate(HYSTERESIS, stand_in("glitching"), "glitching")
    assert not {"vplus", "vminus", "vplus_frac", "vminus_frac", "centre_frac"} & values.keys()
    assert values["width_v"] == [0]
    assert "no window: x does not fall once on the falling leg" in log


# noise bench

def edges(values):
    return values["output_edges_per_input_edge"]


def test_wide_window_gives_one_edge_a_leg():
    values, log, _ = simulate(NOISE, window(1.2, 0.6), "noise_wide")
    assert edges(values) == [1, 1]
    assert -0.1 <= values["input_min"][0] < -0.09
    assert VDD + 0.09 < values["input_max"][0] <= VDD + 0.1
    assert run.ngspice_errors(log) == []


# the thresholds change halfway through the hold at the top, so only one leg sees the comparator
@pytest.mark.parametrize("vup, vdown, leg", [
    (f"(time < {MID_TOP_HOLD} ? 0.9 : 1.2)", f"(time < {MID_TOP_HOLD} ? 0.9 : 0.6)", 0),
    (f"(time < {MID_TOP_HOLD} ? 1.2 : 0.9)", f"(time < {MID_TOP_HOLD} ? 0.6 : 0.9)", 1),
], ids=["rising", "falling"])
def test_chatter_on_one_leg_fails_that_leg_only(vup, vdown, leg):
    values, _, _ = simulate(NOISE, window(vup, vdown), f"noise_chatter_{leg}")
    counts = edges(values)
    assert len(counts) == 2
    assert counts[leg] > 1
    assert counts[1 - leg] == 1


def test_x_that_never_switches_counts_no_edge():
    values, _, _ = simulate(NOISE, stand_in("stuck"), "noise_stuck")
    assert edges(values) == [0, 0]


def test_edges_on_q_instead_of_x_are_not_counted():
    values, _, _ = simulate(NOISE, stand_in("window_on_q"), "noise_window_on_q")
    assert edges(values) == [0, 0]


def test_glitching_x_counts_more_than_one_edge_a_leg():
    values, _, _ = simulate(NOISE, stand_in("glitching"), "noise_glitching")
    counts = edges(values)
    assert len(counts) == 2
    assert all(count >= 3 for count in counts)


def test_saved_waveform_holds_the_noise_and_the_same_count():
    values, _, where = simulate(NOISE, window(0.9, 0.9), "noise_saved")
    rows = run.read_table(where / "noise_waves.txt", ["time", "v(a)", "v(xdut.x)"], "waveform")
    inputs = [row[1] for row in rows]
    assert -0.1 <= min(inputs) < -0.09
    assert VDD + 0.09 < max(inputs) <= VDD + 0.1
    assert list(checks.count_edges(rows, 2, VDD / 2, FALL_START)) == edges(values)
    assert edges(values)[0] > 1


# runt bench

@pytest.mark.parametrize("band", [1.05, 0.95], ids=["over", "under"])
def test_band_just_either_side_of_the_limit(band):
    values, log, _ = simulate(RUNT, runt_cell(band, band), f"runt_{band:g}")
    assert values["band_mv"] == pytest.approx([band, band], abs=TOLERANCE_MV)
    assert all((value > 1.0) == (band > 1.0) for value in values["band_mv"])
    assert "no band:" not in log
    assert run.ngspice_errors(log) == []


@pytest.mark.parametrize("band_up, band_down", [(0.3, 2.0), (2.0, 0.3)], ids=["wider_at_vminus", "wider_at_vplus"])
def test_unequal_bands_print_in_threshold_order(band_up, band_down):
    values, _, _ = simulate(RUNT, runt_cell(band_up, band_down), f"runt_{band_up:g}_{band_down:g}")
    assert values["band_mv"] == pytest.approx([band_up, band_down], abs=TOLERANCE_MV)
    assert len(values["crosses_mv"]) == len(values["stays_mv"]) == 2


# the latch needs 300 mV past one threshold, beyond the search's 0.2 V, so neither band may be printed
@pytest.mark.parametrize("band_up, band_down", [(300, 0.5), (0.5, 300)], ids=["at_vplus", "at_vminus"])
def test_overdrive_that_never_completes_gives_no_band(band_up, band_down):
    values, log, _ = simulate(RUNT, runt_cell(band_up, band_down), f"runt_incomplete_{band_up:g}")
    assert "no band: an overdrive of 0.2 V does not complete the transition" in log
    assert not {"crosses_mv", "stays_mv", "band_mv"} & values.keys()
    assert len(values["vplus"]) == len(values["vminus"]) == 1


# x latches high at 1.3 V, so y is left at 0.5 V
def test_x_left_between_the_rails_gives_no_band():
    values, log, _ = simulate(RUNT, runt_cell(0.5, 0.5, high=1.3, dip_down=1.3), "runt_between_rails")
    assert re.search(r"^no band: at an overdrive of \S+ V y or x was left between the rails$", log, re.MULTILINE)
    assert not {"crosses_mv", "stays_mv", "band_mv"} & values.keys()
