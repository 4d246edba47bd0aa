from pathlib import Path

import pytest

from study_modules import REPOSITORY, load

budget = load("characterisation_budget")
CASES = REPOSITORY / "tests" / "cases" / "characterisation_budget"


def test_inverter_jobs_are_summed():
    assert budget.read_times(CASES / "times_good.tsv") == pytest.approx(9 * 10.5)


@pytest.mark.parametrize("name, message", [
    ("times_missing_job.tsv", "expected 9 jobs of fostr__schmitt_inv_1, found 8"),
    ("times_garbled.tsv", "cannot read the job times"),
    ("times_short_row.tsv", "cannot read the job times"),
    ("times_negative.tsv", "negative or not finite"),
    ("absent.tsv", "cannot read the job times"),
])
def test_bad_times_fail(name, message):
    with pytest.raises(budget.StudyError, match=message):
        budget.read_times(CASES / name)


# load 5 s, 0.5 s a one-edge transient, 1.5 s a three-period one, 100 s for the inverter
def test_projection_by_hand():
    rows = {cell: (jobs, transients, seconds) for cell, jobs, transients, seconds in budget.project(5, 0.5, 1.5, 100)}
    assert rows["fostr__schmitt_inv_1"] == (3, 98, 100)
    assert rows["fostr__schmitt_buf_1"] == (3, 98, 100)
    # 98 clock-to-Q transients, 360 constraint and 20 pulse-width steps, 9 model loads, at three corners
    assert rows["fostr__schmitt_sync2_1"] == (9, 478, pytest.approx(3 * (98 * 1.5 + 380 * 0.5 + 9 * 5)))
    # 147 clock-to-Q transients, 540 constraint and 30 pulse-width steps, 13 model loads
    assert rows["fostr__schmitt_sync3r_1"] == (13, 717, pytest.approx(3 * (147 * 1.5 + 570 * 0.5 + 13 * 5)))


def test_deck_loops_over_its_transients():
    deck = budget.deck(5e-9, 3)
    assert deck.count("\nreset\n") == 3
    assert deck.count("\ntran 5e-11 5e-09 0 5e-11\n") == 3
    assert "alterparam offset=2.8e-10\n" in deck
    assert "\ntran " not in budget.deck(None, 3)
    assert ".lib \"" in deck and "sky130.lib.spice\" ss\n" in deck
