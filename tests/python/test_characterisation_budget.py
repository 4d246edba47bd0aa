import pytest

from study_modules import REPOSITORY, load

budget = load("characterisation_budget")
CASES = REPOSITORY / "tests" / "cases" / "characterisation_budget"
FLOP = "sky130_fd_sc_hd__dfrtp_1"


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


def test_flop_times_are_read_by_corner_and_task():
    times = budget.read_flop_times(CASES / "flop_good.tsv")
    assert list(times) == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    assert times["tt_025C_1v80"]["clock"] == 178
    assert times["ss_100C_1v60"]["hold"] == 122
    assert times["ff_n40C_1v95"]["leakage"] == 24
    assert all(len(tasks) == 7 for tasks in times.values())


@pytest.mark.parametrize("name, message", [
    ("flop_missing_task.tsv", f"flop_missing_task.tsv: no row for ss_100C_1v60/{FLOP}/hold$"),
    ("flop_repeated_task.tsv", f"flop_repeated_task.tsv:12: ss_100C_1v60/{FLOP}/clock_pulses is repeated"),
    ("flop_unknown_task.tsv", f"flop_unknown_task.tsv:5: unknown job 'tt_025C_1v80/{FLOP}/removal'"),
    ("flop_garbled.tsv", "flop_garbled.tsv:7: cannot parse"),
    ("flop_negative.tsv", f"flop_negative.tsv:18: ff_n40C_1v95/{FLOP}/clock_pulses takes -0.1 s, negative"),
    ("times_good.tsv", "times_good.tsv:2: unknown job 'tt_025C_1v80/fostr__schmitt_inv_1/A_rise_Y'"),
    ("dfrtp_header_good.spice", "dfrtp_header_good.spice:1: expected the header"),
    ("absent.tsv", "absent.tsv: cannot read the flop's job times"),
])
def test_bad_flop_times_fail(name, message):
    with pytest.raises(budget.StudyError, match=message):
        budget.read_flop_times(CASES / name)


# a load of 10 s, and transient parts at tt and ff of 28 s for setup, 56 hold, 84 clock_pulses,
# 112 clear_constraints, 140 clear, 168 clock and 14 leakage, twice these at ss, so 4 times each over three corners
def test_projection_by_hand():
    flop = budget.read_flop_times(CASES / "flop_good.tsv")
    rows = {cell: (basis, tasks, kinds) for cell, basis, tasks, kinds in budget.project(flop, 100, 10)}
    assert rows["fostr__schmitt_inv_1"] == ("measured", 3, {"inverter and buffer jobs": 100})
    assert rows["fostr__schmitt_buf_1"] == ("as the inverter", 3, {"inverter and buffer jobs": 100})

    # 58 transistors, clock twice: 5 loads a corner and 58 x 4 x (1 + 2 + 3 + 2 x 6 + 0.5)
    basis, tasks, kinds = rows["fostr__schmitt_sync2_1"]
    assert tasks == 5 and set(kinds) == {"setup", "hold", "clock_pulses", "clock", "leakage"}
    assert kinds["clock"] == pytest.approx(30 + 4 * 58 * 12)
    assert sum(kinds.values()) == pytest.approx(150 + 4 * 58 * 18.5)
    assert basis == f"{FLOP} x 58/28, no clear tasks, clock x2"

    # 92 transistors, clock three times: 7 loads a corner and 92 x 4 x (1 + 2 + 3 + 4 + 5 + 3 x 6 + 0.5)
    basis, tasks, kinds = rows["fostr__schmitt_sync3r_1"]
    assert tasks == 7 and set(kinds) == set(budget.TASKS)
    assert kinds["clear"] == pytest.approx(30 + 4 * 92 * 5)
    assert sum(kinds.values()) == pytest.approx(210 + 4 * 92 * 33.5)
    assert basis == f"{FLOP} x 92/28, clock x3"

    # 32 transistors, one clock edge: 5 loads a corner and 32 x 4 x (1 + 2 + 3 + 6 + 0.5)
    basis, tasks, kinds = rows["fostr__mhdff_1"]
    assert tasks == 5 and "clear" not in kinds
    assert kinds["clock"] == pytest.approx(30 + 4 * 32 * 6)
    assert sum(kinds.values()) == pytest.approx(150 + 4 * 32 * 12.5)
    assert basis == f"{FLOP} x 32/28, no clear tasks"


def test_report_totals_the_projection():
    flop = budget.read_flop_times(CASES / "flop_good.tsv")
    text = budget.report(flop, 100, 10, "flop.tsv", "times.tsv")
    total = 200 + 150 + 4 * 58 * 18.5 + 210 + 4 * 92 * 33.5 + 150 + 4 * 32 * 12.5
    clock = 90 + 4 * (58 * 12 + 92 * 18 + 32 * 6)
    assert f"{total / 2 / 60:.1f} min, over the 15 min stage budget" in text
    assert f"largest task kind: clock, {clock:.0f} s of {total:.0f} s" in text
    assert "clock\t178.0\t346.0\t178.0\n" in text


def test_load_is_not_scaled():
    assert budget.scaled_task(24, 10, 3, "job") == pytest.approx(10 + 3 * 14)
    assert budget.scaled_task(24, 24, 3, "job") == 24
    with pytest.raises(budget.StudyError, match="job takes 24.0 s, less than the model load of 24.1 s"):
        budget.scaled_task(24, 24.1, 3, "job")


def test_task_shorter_than_the_load_fails():
    flop = budget.read_flop_times(CASES / "flop_good.tsv")
    with pytest.raises(budget.StudyError, match=f"tt_025C_1v80/{FLOP}/leakage takes 24.0 s"):
        budget.project(flop, 100, 24.1)


@pytest.mark.parametrize("kinds, largest", [
    ({"clock": 2.0, "setup": 1.0}, "clock"),
    ({"setup": 1.0, "clock": 2.0}, "clock"),
    ({"clock": 1.0, "setup": 2.0}, "setup"),
    ({"setup": 2.0, "clock": 1.0}, "setup"),
])
def test_largest_kind(kinds, largest):
    assert budget.dominant(kinds)[0] == largest


@pytest.mark.parametrize("kinds, message", [
    ({"clock": 2.0, "setup": 2.0}, "clock and setup tie"),
    ({}, "no task kinds"),
])
def test_undecided_kind_fails(kinds, message):
    with pytest.raises(budget.StudyError, match=message):
        budget.dominant(kinds)


def test_budget_limit():
    assert budget.within_budget(2 * 15 * 60)
    assert not budget.within_budget(2 * 15 * 60 + 0.1)


def test_header_deck_instantiates_the_flop():
    deck = budget.header_deck(CASES / "dfrtp_header_good.spice")
    assert deck.startswith(f"* {FLOP} ")
    assert f"\nxdut CLK D RESET_B VGND VNB VPB VPWR Q {FLOP}\n" in deck
    assert "sky130.lib.spice\" tt\n" in deck
    assert "\n.control\nquit\n.endc\n.end\n" in deck
    assert "\ntran " not in deck


@pytest.mark.parametrize("name, message", [
    ("dfrtp_header_no_subckt.spice", f"no .subckt {FLOP} line"),
    ("absent.spice", "cannot read the flop's netlist"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(budget.StudyError, match=message):
        budget.header_deck(CASES / name)


def test_search_share_counts_only_the_searches():
    kinds = {"setup": 30, "hold": 20, "clock_pulses": 10, "clear_constraints": 15, "clock": 25, "leakage": 0,
             budget.COMBINATIONAL: 100}
    assert budget.search_share(kinds) == pytest.approx(75 / 200)


def test_search_share_of_nothing_fails():
    with pytest.raises(budget.StudyError, match="no time to share"):
        budget.search_share({"setup": 0, "clock": 0})

