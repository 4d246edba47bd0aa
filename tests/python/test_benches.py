from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
HYSTERESIS = REPOSITORY / "benches" / "schmitt_inv_hysteresis.sp"
STEPS = REPOSITORY / "benches" / "schmitt_inv_steps.sp"
VDD = 1.8


run = study_modules.load("hysteresis")

# a behavioural stand-in for the cell: its state switches where A crosses a threshold that follows the state
# between vdown (low state) and vup (high state), and Y copies the state less a kick against A's edges
HYSTERETIC = """
.subckt fostr__schmitt_inv_1 A VGND VNB VPB VPWR Y
.param vup={vup} vdown={vdown} low={{{low}*vdd}} high={{{high}*vdd}} kick={kick}
bstate d VGND v = {{low}} + ({{high}} - {{low}}) * (0.5 - 0.5 * tanh(5000 * (v(A, VGND) - {{vdown}}
+ - ({{vup}} - {{vdown}}) * (v(state, VGND) - {{low}}) / ({{high}} - {{low}}))))
rstate d state 1k
cstate state VGND 1p
bout e VGND v = v(state, VGND) - {{kick}} * ddt(v(A, VGND))
rout e Y 1k
cout Y VGND 1p
.ic v(state)={{high}}
.ends
"""


# Y stays at VPWR whatever A does
STUCK = """
.subckt fostr__schmitt_inv_1 A VGND VNB VPB VPWR Y
rpull VPWR Y 1k
cload Y VGND 1p
.ends
"""

# no hysteresis, and Y is low only for 0.8 V < A < 0.9 V and above 1.2 V, so each leg crosses three times
GLITCHING = """
.subckt fostr__schmitt_inv_1 A VGND VNB VPB VPWR Y
bdrive d VGND v = v(VPWR, VGND) * (1 - (0.5 + 0.5 * tanh(200 * (v(A) - 0.8))) * (0.5 - 0.5 * tanh(200 * (v(A) - 0.9)))
+ - (0.5 + 0.5 * tanh(200 * (v(A) - 1.2))))
rdrive d Y 1k
cload Y VGND 1p
.ends
"""


def hysteretic(vup=1.0, vdown=0.8, low=0.0, high=1.0, kick=0.0):
    return HYSTERETIC.format(vup=vup, vdown=vdown, low=low, high=high, kick=kick)


def folder(name):
    return REPOSITORY / "build" / "pytest" / "benches" / name


def simulate(bench, cell, where):
    deck = f"* bench on a stand-in cell\n.param vdd={VDD}\n{cell}\n{run.bench_body(bench)}\n.end\n"
    log = run.run_deck(where, deck, "hsa")
    return run.printed_values(log), log


# hysteresis bench

def test_window_of_a_known_stand_in():
    values, _ = simulate(HYSTERESIS, hysteretic(), folder("window"))
    assert values["vplus"] == pytest.approx(1.0, abs=2e-3)
    assert values["vminus"] == pytest.approx(0.8, abs=2e-3)
    assert values["vplus_frac"] == pytest.approx(1.0 / VDD, abs=2e-3)
    assert values["vminus_frac"] == pytest.approx(0.8 / VDD, abs=2e-3)
    assert values["width_v"] == pytest.approx(0.2, abs=3e-3)
    assert values["centre_frac"] == pytest.approx(0.0, abs=2e-3)


def test_off_centre_window_gives_a_negative_centre():
    values, _ = simulate(HYSTERESIS, hysteretic(vup=1.1, vdown=0.6), folder("off_centre"))
    assert values["width_v"] == pytest.approx(0.5, abs=3e-3)
    assert values["centre_frac"] == pytest.approx((0.85 - 0.9) / VDD, abs=2e-3)


# a cell without a clean crossing on each leg has no window, so only a width of zero is printed
def test_output_that_never_switches_has_no_window():
    values, log = simulate(HYSTERESIS, STUCK, folder("stuck"))
    assert not {"vplus", "vminus", "vplus_frac", "vminus_frac", "centre_frac"} & values.keys()
    assert values["width_v"] == 0
    assert "no window: Y does not fall once on the rising leg" in log
    assert run.ngspice_errors(log) == []


def test_output_that_crosses_three_times_a_leg_has_no_window():
    values, log = simulate(HYSTERESIS, GLITCHING, folder("glitching"))
    assert not {"vplus", "vminus", "vplus_frac", "centre_frac"} & values.keys()
    assert values["width_v"] == 0
    assert "no window: Y does not rise once on the falling leg" in log


# stepped transients

def test_steps_confirm_a_known_stand_in():
    values, _ = simulate(STEPS, hysteretic(), folder("steps"))
    assert values["vplus_confirmed"] == 1
    assert values["vminus_confirmed"] == 1


# the output must end within 10% of VDD of the far rail
@pytest.mark.parametrize("low, high, confirmed", [
    (0.09, 1.0, (1, 1)),
    (0.11, 1.0, (0, 1)),
    (0.0, 0.91, (1, 1)),
    (0.0, 0.89, (1, 0)),
])
def test_switch_must_reach_the_far_rail(low, high, confirmed):
    values, _ = simulate(STEPS, hysteretic(low=low, high=high), folder(f"steps_{low}_{high}"))
    assert (values["vplus_confirmed"], values["vminus_confirmed"]) == confirmed


# the 1 ns edge to V+ - 10 mV pulls Y down by about 0.6 V for each ns of kick while Y must hold high
@pytest.mark.parametrize("kick, confirmed", [(1.2e-9, 1), (1.8e-9, 0)])
def test_hold_must_not_cross_half_supply(kick, confirmed):
    values, _ = simulate(STEPS, hysteretic(kick=kick), folder(f"kick_{kick:g}"))
    assert values["vplus_confirmed"] == confirmed


def test_steps_on_an_output_that_never_switches_confirm_nothing():
    values, _ = simulate(STEPS, STUCK, folder("steps_stuck"))
    assert values["vplus_confirmed"] == 0
    assert values["vminus_confirmed"] == 0
