from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CELL = REPOSITORY / "cells" / "fostr__schmitt_inv_1.spice"
OFFSET_V = 0.01

STEP_DECK = """* fostr__schmitt_inv_1 stepped transients, tt
.option scale=1e-6
.option reltol=1e-4
.lib {models} tt
.include {cell}
.temp 25
.param start=0 level=0

vpwr vpwr 0 1.8
va a 0 pwl(0 {{start}} 2u {{start}} 2.01u {{level}} 22u {{level}})
x1 a 0 0 vpwr vpwr y fostr__schmitt_inv_1

.control
set num_threads=1
{runs}quit
.endc
.end
"""


def final_outputs(text, names):
    values = {}
    for line in text.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0] in names:
            values[fields[0]] = float(fields[1])
    missing = sorted(set(names) - values.keys())
    if missing:
        pytest.fail(f"ngspice printed no value for {', '.join(missing)}")
    return values


def test_final_outputs_refuses_a_missing_value():
    with pytest.raises(pytest.fail.Exception, match="final_b"):
        final_outputs("final_a = 1.8\n", ["final_a", "final_b"])


# the quasi-static thresholds of the sizing study against stepped transients, a second kind of simulation
def test_quasi_static_thresholds_agree_with_steps():
    run = study_modules.load("sizing")
    corners, _ = run.load_limits(REPOSITORY / "signoff" / "fostr.limits.toml")
    tt = next(corner for corner in corners if corner["name"] == "tt_025C_1v80")
    vdd = tt["vdd"]
    build = REPOSITORY / "build" / "pytest" / "sizing_crosscheck"
    quasi_static = run.run_corner(tt, CELL, float(run.LEG_US), build)

    # A starts at a rail, which sets the state, then steps 10 mV either side of each threshold
    steps = {
        "final_vplus_above": (0.0, quasi_static["vplus"] + OFFSET_V),
        "final_vplus_below": (0.0, quasi_static["vplus"] - OFFSET_V),
        "final_vminus_below": (vdd, quasi_static["vminus"] - OFFSET_V),
        "final_vminus_above": (vdd, quasi_static["vminus"] + OFFSET_V),
    }
    runs = "".join(
        f"alterparam start={start:.4f}\nalterparam level={level:.4f}\nreset\ntran 10n 22u\n"
        f"let {name} = v(y)[length(v(y)) - 1]\nprint {name}\n"
        for name, (start, level) in steps.items())
    deck = STEP_DECK.format(models=run.models(), cell=CELL, runs=runs)
    log = run.run_ngspice(build / "steps", "steps.spice", deck, "stepped transients")

    final = final_outputs(log, steps)
    assert final["final_vplus_above"] < 0.1 * vdd
    assert final["final_vplus_below"] > 0.9 * vdd
    assert final["final_vminus_below"] > 0.9 * vdd
    assert final["final_vminus_above"] < 0.1 * vdd
