import subprocess
import sys
from pathlib import Path

import pytest

from conftest import routed_file

REPOSITORY = Path(__file__).resolve().parents[2]
SCRIPT = REPOSITORY / "block" / "check_taps.py"
CASES = REPOSITORY / "tests" / "cases" / "block_taps"


def check(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def lines_of(run, start):
    return [line for line in run.stdout.splitlines() if line.startswith(start)]


# judged cases

# A tap centre on the site grid lies an odd multiple of 0.23 um from either end of its row, so it can never be
# exactly 13.8 um away. The reach cases use 13.57 um, the farthest on-grid distance, and 14.03 um, one site more.
@pytest.mark.parametrize("name, status, expected", [
    ("pair_healthy", 0, ["ROW_0 N + ROW_1 FS: pass, taps at x 1.38 28.98 um in both rows"]),
    ("gap_at_pitch", 0, ["ROW_0 N + ROW_1 FS: pass", "widest gap 27.6 um"]),
    ("gap_over_pitch", 1, ["ROW_0 taps at x 4.6 and 32.66 um are 28.06 um apart, over 27.6 um",
                           "ROW_1 taps at x 4.6 and 32.66 um are 28.06 um apart, over 27.6 um"]),
    ("start_reach_inside", 0, ["ROW_0 N + ROW_1 FS: pass", "reach 13.57 um at the start"]),
    ("start_reach_over", 1, ["ROW_0 first tap centre is 14.03 um from the row start, over 13.8 um",
                             "ROW_1 first tap centre is 14.03 um from the row start, over 13.8 um"]),
    ("end_reach_inside", 0, ["ROW_0 N + ROW_1 FS: pass", "13.57 um at the end"]),
    ("end_reach_over", 1, ["ROW_0 last tap centre is 14.03 um from the row end, over 13.8 um",
                           "ROW_1 last tap centre is 14.03 um from the row end, over 13.8 um"]),
    ("pair_extra_bottom", 1, ["tap x 13.8 um only in ROW_0"]),
    ("pair_extra_top", 1, ["tap x 13.8 um only in ROW_1"]),
    ("row_without_tap", 1, ["ROW_0 N + ROW_1 FS: pass", "ROW_2 needs at least one tap"]),
    ("odd_top_row", 0, ["ROW_0 N + ROW_1 FS: pass",
                        "ROW_2 N (top row without a partner, checked alone): pass"]),
    ("tap_off_grid", 1, ["TAP_0 at x 13.57 um is off the site grid of ROW_0",
                         "TAP_1 at x 22.77 um is off the site grid of ROW_0",
                         "TAP_2 at x 13.57 um is off the site grid of ROW_1",
                         "TAP_3 at x 22.77 um is off the site grid of ROW_1"]),
    ("tap_on_no_row", 1, ["TAP_4 at (13.8, 1.36) um: FAIL, on no unithd row", "ROW_0 N + ROW_1 FS: pass"]),
    ("tap_wrong_orientation", 1, ["TAP_3 is N in ROW_1, a FS row"]),
    ("pair_flipped", 1, ["ROW_0 FS + ROW_1 N: FAIL", "pair is FS below N, not N below FS"]),
])
def test_cases_are_judged(name, status, expected):
    run = check(CASES / f"{name}.def.txt")
    assert run.returncode == status, run.stdout + run.stderr
    for text in expected:
        assert text in run.stdout
    verdict = "pass" if status == 0 else "FAIL"
    assert run.stdout.splitlines()[-1].endswith(f"taps: {verdict}")


# the off-grid taps put their centres exactly 13.8 um from the row's start and end, which is within reach
def test_reach_of_exactly_the_limit_passes():
    run = check(CASES / "tap_off_grid.def.txt")
    assert "from the row start" not in run.stdout
    assert "from the row end" not in run.stdout


def test_every_row_or_pair_gets_one_line():
    run = check(CASES / "odd_top_row.def.txt")
    assert len(lines_of(run, "ROW_")) == 2
    run = check(CASES / "row_without_tap.def.txt")
    assert lines_of(run, "ROW_2 N (top row without a partner, checked alone): FAIL")


# inputs that cannot be judged

@pytest.mark.parametrize("name, message", [
    ("absent", "cannot read"),
    ("row_garbled", "line 8: cannot parse ROW ROW_1 unithd 0 FS"),
    ("components_count", "COMPONENTS declares 5 components, 4 were read"),
    ("no_units", "no UNITS DISTANCE MICRONS"),
    ("no_rows", "no unithd rows"),
])
def test_unreadable_inputs_exit_2(name, message):
    run = check(CASES / f"{name}.def.txt")
    assert run.returncode == 2, run.stdout + run.stderr
    assert message in run.stderr
    assert run.stdout == ""


# routed block

def test_frontend_taps_hold():
    run = check(routed_file("6_final.def"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert lines_of(run, "ROW_16 N (top row without a partner, checked alone): pass")
