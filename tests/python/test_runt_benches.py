import re
import string
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "runt_benches"
INVERTER_RUNT = REPOSITORY / "benches" / "schmitt_inv_runt.sp"
BUFFER_RUNT = REPOSITORY / "benches" / "schmitt_buf_runt.sp"
INVERTER_NOISE = REPOSITORY / "benches" / "schmitt_inv_noise.sp"
VDD = 1.8

# each end of a band is the upper end of a bracket 0.25 V / 2**14 wide, so a band reads within one width
RESOLUTION_MV = 250 / 2**14
TOLERANCE_MV = RESOLUTION_MV + 0.005

run = study_modules.load("hysteresis")


def stand_in(case, **values):
    return string.Template((CASES / f"{case}.spice.in").read_text()).substitute(**values)


# bands are in mV, a dip is how far a runt takes the output from its rail, and low and high are the latched levels
def runt_cell(case, band_up, band_down, dip_up=VDD, dip_down=VDD, low=0, high="v(VPWR, VGND)"):
    return stand_in(case, vup=1.0, vdown=0.8, band_up=band_up / 1000, band_down=band_down / 1000,
                    dip_up=dip_up, dip_down=dip_down, low=low, high=high)


def load(threshold=VDD / 2, c_out="100f"):
    return stand_in("kit_inv", threshold=threshold, c_out=c_out)


def hysteretic(vup, vdown, depth=0):
    return stand_in("hysteretic_inv", vup=vup, vdown=vdown, depth=depth)


def printed(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*", line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def simulate(bench, name, *cells):
    where = REPOSITORY / "build" / "pytest" / "runt_benches" / name
    deck = (f"* bench on stand-in cells\n.option seed=1\n.param vdd={VDD}\n" + "\n".join(cells)
            + f"\n{run.bench_body(bench)}\n.end\n")
    log = run.run_deck(where, deck, "hsa")
    return printed(log), log


def no_band(values):
    return not {"crosses_mv", "stays_mv", "band_mv"} & values.keys()


RUNT_BENCHES = [
    pytest.param(INVERTER_RUNT, "runt_inv", id="inverter"),
    pytest.param(BUFFER_RUNT, "runt_buf", id="buffer"),
]


# runt benches

@pytest.mark.parametrize("bench, case", RUNT_BENCHES)
@pytest.mark.parametrize("band", [1.05, 0.95], ids=["over", "under"])
def test_band_just_either_side_of_the_limit(bench, case, band):
    values, log = simulate(bench, f"{case}_{band:g}", runt_cell(case, band, band), load())
    assert values["band_mv"] == pytest.approx([band, band], abs=TOLERANCE_MV)
    assert all((value > 1.0) == (band > 1.0) for value in values["band_mv"])
    assert "no band:" not in log
    assert run.ngspice_errors(log) == []


@pytest.mark.parametrize("bench, case", RUNT_BENCHES)
@pytest.mark.parametrize("band_up, band_down", [(0.3, 2.0), (2.0, 0.3)], ids=["wider_at_vminus", "wider_at_vplus"])
def test_unequal_bands_print_in_threshold_order(bench, case, band_up, band_down):
    values, _ = simulate(bench, f"{case}_{band_up:g}_{band_down:g}", runt_cell(case, band_up, band_down), load())
    assert values["band_mv"] == pytest.approx([band_up, band_down], abs=TOLERANCE_MV)
    assert len(values["crosses_mv"]) == len(values["stays_mv"]) == 2


# Y dips to 1.0 V, which the load's 1.2 V threshold sees although VDD/2 would not
def test_runt_between_half_supply_and_the_load_threshold_counts():
    values, _ = simulate(INVERTER_RUNT, "runt_seen", runt_cell("runt_inv", 2.0, 0.5, dip_up=0.8), load(1.2))
    assert values["band_mv"] == pytest.approx([2.0, 0.5], abs=TOLERANCE_MV)


# Y dips to 0.8 V, past VDD/2 but short of the load's 0.6 V threshold
def test_dip_past_half_supply_that_misses_the_load_threshold_does_not_count():
    values, _ = simulate(INVERTER_RUNT, "dip_unseen", runt_cell("runt_inv", 2.0, 0.5, dip_up=1.0), load(0.6))
    assert values["band_mv"] == pytest.approx([0.0, 0.5], abs=TOLERANCE_MV)
    assert values["crosses_mv"][0] == pytest.approx(values["stays_mv"][0], abs=TOLERANCE_MV)


# the latch needs 300 mV past one threshold, beyond the search's 0.2 V, so neither band may be printed
@pytest.mark.parametrize("bench, case", RUNT_BENCHES)
@pytest.mark.parametrize("band_up, band_down", [(300, 0.5), (0.5, 300)], ids=["at_vplus", "at_vminus"])
def test_overdrive_that_never_completes_gives_no_band(bench, case, band_up, band_down):
    values, log = simulate(bench, f"{case}_incomplete_{band_up:g}", runt_cell(case, band_up, band_down), load())
    assert "no band: an overdrive of 0.2 V does not complete the transition" in log
    assert no_band(values)
    assert len(values["vplus"]) == len(values["vminus"]) == 1


# the inverter's latched low level is 0.5 V, which a load reads as low, and the buffer's high level is 1.3 V
@pytest.mark.parametrize("bench, case, levels, message", [
    (INVERTER_RUNT, "runt_inv", {"low": 0.5, "dip_down": 1.3}, "Y or the load was left between the rails"),
    (BUFFER_RUNT, "runt_buf", {"high": 1.3, "dip_down": 1.3}, "y or X was left between the rails"),
], ids=["inverter", "buffer"])
def test_output_left_between_the_rails_gives_no_band(bench, case, levels, message):
    values, log = simulate(bench, f"{case}_between_rails", runt_cell(case, 0.5, 0.5, **levels), load())
    assert re.search(rf"^no band: at an overdrive of \S+ V {message}$", log, re.MULTILINE)
    assert no_band(values)


# the load's output through 1 kohm into 1.5 nF takes microseconds to reach a rail, past the first watch of 1 us
def test_output_that_settles_late_is_waited_for():
    values, log = simulate(INVERTER_RUNT, "runt_inv_late", runt_cell("runt_inv", 0.5, 0.5, dip_up=0, dip_down=0),
                           load(c_out="1.5n"))
    assert "no band" not in log
    assert values["band_mv"] == pytest.approx([0, 0], abs=TOLERANCE_MV)


# inverter noise bench

def edges(values, prefix=""):
    return values[f"{prefix}output_edges_per_input_edge"]


def test_wide_window_gives_one_edge_a_leg_and_the_kit_chain_many():
    values, log = simulate(INVERTER_NOISE, "noise_clean", hysteretic(1.2, 0.6), load())
    assert edges(values) == [1, 1]
    assert len(edges(values, "kit_")) == 2
    assert all(count > 1 for count in edges(values, "kit_"))
    assert -0.1 <= values["input_min"][0] < -0.09
    assert VDD + 0.09 < values["input_max"][0] <= VDD + 0.1
    assert run.ngspice_errors(log) == []


def test_comparator_without_window_counts_many_edges_a_leg():
    values, _ = simulate(INVERTER_NOISE, "noise_glitching", hysteretic(0.9, 0.9), load())
    counts = edges(values)
    assert len(counts) == 2
    assert all(count >= 3 and count % 2 == 1 for count in counts)


def test_output_that_never_switches_counts_no_edge():
    values, _ = simulate(INVERTER_NOISE, "noise_stuck", hysteretic(5.0, 4.0), load())
    assert edges(values) == [0, 0]


# a 20 ns dip of Y at 5 us, on the rising leg
def test_runt_between_half_supply_and_the_load_threshold_adds_two_edges():
    values, _ = simulate(INVERTER_NOISE, "noise_runt_seen", hysteretic(1.2, 0.6, depth=0.8), load(1.2))
    assert edges(values) == [3, 1]


def test_dip_past_half_supply_that_misses_the_load_threshold_adds_no_edge():
    values, _ = simulate(INVERTER_NOISE, "noise_dip_unseen", hysteretic(1.2, 0.6, depth=1.0), load(0.6))
    assert edges(values) == [1, 1]
