from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "constraint_sweep"
LIBERTY = REPOSITORY / "build" / "kit_reference" / "lib" / "kit_reference__tt_025C_1v80.lib"
RUNS = REPOSITORY / "build" / "pytest" / "constraint_sweep"

# both sides run the same netlist under the same definitions, so what is left is the characteriser's bisection
# and the interpolation here, each good to a few ps. 10 ps still tells a halved or doubled constraint, and the
# kit's D-falling tables lie 63 ps (hold) and 118 ps (setup) from its D-rising ones.
TOLERANCE_NS = 0.010

run = study_modules.load("constraint_sweep")

OFFSETS = {"setup": (3e-9,) + run.picoseconds(90, 115), "hold": (3e-9,) + run.picoseconds(-90, -65)}


def case(name):
    kind = name.split("_")[0]
    return run.read_sweep(CASES / name, kind, OFFSETS[kind])


def found(name):
    return run.boundary(run.evaluate(case(name)))


def within(swept, table, tolerance=TOLERANCE_NS):
    return abs(table - swept) <= tolerance


# the study's own lists

@pytest.mark.parametrize("kind, first, last", [("setup", -100, 300), ("hold", -300, 100)])
def test_offsets_are_five_picoseconds_apart(kind, first, last):
    offsets = run.SWEEPS[kind]["offsets"]
    assert offsets[0] == pytest.approx(first * 1e-12) and offsets[-1] == pytest.approx(last * 1e-12)
    assert all(after - before == pytest.approx(5e-12) for before, after in zip(offsets, offsets[1:]))
    assert run.sweep_offsets(kind)[0] == run.REFERENCE_S


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_deck_is_filled_and_lists_every_offset(kind):
    deck = run.sweep_deck(kind, "cell.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* sky130_fd_sc_hd__dfrtp_1 ") and lines[-1] == ".end"
    assert "%" not in deck
    assert '.lib "' in deck and '" tt' in deck
    listed = next(line for line in lines if line.startswith("foreach offset ")).split()[2:]
    assert [float(word) for word in listed] == pytest.approx(run.sweep_offsets(kind), abs=1e-16)


# push-out

def test_boundary_just_past_ten_percent_is_interpolated_above_it():
    result = found("setup_just_past.txt")
    assert (result["failing"]["offset_s"], result["passing"]["offset_s"]) == pytest.approx((105e-12, 110e-12))
    assert result["offset_s"] == pytest.approx(105e-12 + 5e-12 * 0.1 / 10.1, abs=1e-16)
    assert not result["wrong_below"]


def test_boundary_just_short_of_ten_percent_passes_that_offset():
    result = found("setup_just_short.txt")
    assert (result["failing"]["offset_s"], result["passing"]["offset_s"]) == pytest.approx((100e-12, 105e-12))
    assert result["offset_s"] == pytest.approx(100e-12 + 5e-12 * 40 / 40.1, abs=1e-16)


def test_hold_boundary_is_interpolated():
    evaluated = run.evaluate(case("hold_good.txt"))
    assert evaluated["reference"]["clock_to_q_s"] == pytest.approx(470e-12)
    assert [result["stored"] for result in evaluated["results"]] == [1, 1, 0, 0, 0, 0]
    result = run.boundary(evaluated)
    assert result["offset_s"] == pytest.approx(-80e-12 + 5e-12 * 43 / 50, abs=1e-16)


def test_wrong_value_below_takes_the_passing_offset():
    result = found("setup_wrong_below.txt")
    assert result["wrong_below"]
    assert result["offset_s"] == pytest.approx(105e-12)


@pytest.mark.parametrize("name, message", [
    ("setup_all_pass.txt", "every offset from 90 ps to 115 ps passes, so the list does not bracket"),
    ("hold_never_passes.txt", "every offset from -90 ps to -65 ps fails, so the list does not bracket"),
    ("setup_two_changes.txt", "found 90 ps to 95 ps \\(fail to pass\\), 95 ps to 100 ps \\(pass to fail\\), "
                              "100 ps to 105 ps \\(fail to pass\\)"),
    ("setup_inverted.txt", "found 95 ps to 100 ps \\(pass to fail\\)$"),
])
def test_list_without_one_boundary_fails(name, message):
    with pytest.raises(run.StudyError, match=message):
        found(name)


@pytest.mark.parametrize("name, message", [
    ("setup_unsettled.txt", "setup offset 100 ps: unsettled, Q ends at 0.97 V"),
    ("hold_late.txt", "hold offset -70 ps: unsettled, Q last crosses VDD/2 at 9.2 ns"),
    ("hold_not_loaded.txt", "hold offset -80 ps: Q is at 1.62e-09 V before the clock, not 1"),
    ("setup_reference_wrong.txt", "the reference offset of 3 ns stores 0, not 1"),
])
def test_bad_point_fails(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.evaluate(case(name))


# the settled band and the late share of the window, either side of each limit
@pytest.mark.parametrize("q_end, last_s, message", [
    (1.8 * 0.9 + 1e-4, 5.5e-9, None),
    (1.8 * 0.9 - 1e-4, 5.5e-9, "unsettled, Q ends at 1.62 V"),
    (1.8 * 0.1 - 1e-4, 5.5e-9, None),
    (1.8 * 0.1 + 1e-4, 5.5e-9, "unsettled, Q ends at 0.1801 V"),
    (1.8, 9e-9 - 1e-12, None),
    (1.8, 9e-9 + 1e-12, "unsettled, Q last crosses VDD/2 at 9.001 ns"),
    (1.8, -1, "Q ends at 1 without crossing VDD/2"),
    (1.8, 5e-9, "ahead of the clock's 50% point"),
])
def test_settling_limits(q_end, last_s, message):
    reference = {"offset_s": 3e-9, "q_before": 0.0, "q_end": 1.8, "last_s": 5.4e-9}
    point = {"offset_s": 1e-10, "q_before": 0.0, "q_end": q_end, "last_s": last_s}
    sweep = {"kind": "setup", "vdd": 1.8, "clock_s": 5e-9, "stop_s": 10e-9, "reference": reference, "points": [point]}
    if message is None:
        run.evaluate(sweep)
    else:
        with pytest.raises(run.StudyError, match=message):
            run.evaluate(sweep)


# logs

@pytest.mark.parametrize("name, message", [
    ("setup_garbled.txt", r"setup_garbled.txt:14: cannot parse 'point 1e-10 1.2E-10 1.8 5.48E-O9'"),
    ("setup_truncated.txt", "holds 4 points, not the 7 listed offsets"),
    ("setup_swapped.txt", "point 3 of .* is at 100 ps, the list has 95 ps there"),
    ("setup_error.txt", "ngspice reported 'doAnalyses: TRAN:  Timestep too small"),
    ("setup_missing.txt", "cannot read .*setup_missing.txt"),
    ("setup_no_header.txt", "setup_no_header.txt has no 'setup' sweep line"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(run.StudyError, match=message):
        case(name)


def test_log_of_the_other_sweep_fails():
    with pytest.raises(run.StudyError, match="hold_good.txt:2: cannot parse 'sweep hold"):
        run.read_sweep(CASES / "hold_good.txt", "setup", OFFSETS["hold"])


def test_missing_netlist_names_the_extraction(tmp_path):
    with pytest.raises(run.StudyError, match="dfrtp_missing.spice is missing: run `signoff extract "
                                             "signoff/kit_reference.toml sky130_fd_sc_hd__dfrtp_1 "):
        run.run_sweeps(CASES / "dfrtp_missing.spice", tmp_path)


# liberty

def liberty_case(tmp_path, old=None, new=None):
    text = (CASES / "constraints.lib").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "constraints.lib"
    path.write_text(text)
    return path


def test_liberty_gives_the_middle_point(tmp_path):
    assert run.liberty_values(liberty_case(tmp_path)) == {"setup": 0.0850078, "hold": -0.0626973}


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "gives times in 1ps, not 1ns"),
    ('timing_type : "hold_rising"', 'timing_type : "removal_rising"', "has no hold_rising arc from CLK"),
    ('index_1("0.0100000000, 0.5000000000, 1.5000000000");\n                    index_2("0.0100000000, 0.5000000000',
     'index_1("0.0100000000, 0.6000000000, 1.5000000000");\n                    index_2("0.0100000000, 0.5000000000',
     r"rise_constraint of sky130_fd_sc_hd__dfrtp_1: index_1\[1\] is not 0.5 ns"),
])
def test_other_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(run.StudyError, match=message):
        run.liberty_values(liberty_case(tmp_path, old, new))


def test_missing_liberty_is_named():
    with pytest.raises(run.StudyError, match="constraints_missing.lib is missing"):
        run.liberty_values(CASES / "constraints_missing.lib")


@pytest.mark.parametrize("table, agrees", [
    (0.1099, True), (0.1101, False), (0.0901, True), (0.0899, False),
])
def test_tolerance_is_ten_picoseconds_either_way(table, agrees):
    assert within(0.1, table) is agrees


# tt sweeps against the characteriser

@pytest.fixture(scope="module")
def swept():
    try:
        values = run.liberty_values(LIBERTY)
        return values, run.run_sweeps(run.NETLIST, RUNS)
    except run.StudyError as error:
        return error


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_agrees_with_liberty(swept, kind):
    if isinstance(swept, Exception):
        raise swept
    values, sweeps = swept
    measured = sweeps[kind]["boundary"]["offset_s"] * 1e9
    table = values[kind]
    assert within(measured, table), (
        f"{run.SWEEPS[kind]['timing_type']} rise_constraint at (1, 1): Liberty {table:.4f} ns, swept "
        f"{measured:.4f} ns, {(table - measured) * 1e3:+.1f} ps, tolerance {TOLERANCE_NS * 1e3:g} ps")
