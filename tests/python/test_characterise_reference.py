import concurrent.futures
import math
import re
import sys
from pathlib import Path

import pytest

from liberty_tables import LibertyError, leakage_power, read_liberty, timing_table

REPOSITORY = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPOSITORY / "studies"))
from common import StudyError, crossings, models, read_table, run_ngspice  # noqa: E402

CASES = REPOSITORY / "tests" / "cases" / "characterise"
LIBERTY = REPOSITORY / "build" / "lib" / "fostr__tt_025C_1v80.lib"
NETLIST = REPOSITORY / "build" / "extracted" / "fostr__schmitt_inv_1.spice"
RUNS = REPOSITORY / "build" / "pytest" / "characterise_reference"
CELL = "fostr__schmitt_inv_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_INDEX = 4
LOAD_INDEX = 3
VDD = 1.8
TOLERANCE = 0.02


# decks

def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        if f"@{key}@" not in text:
            raise StudyError(f"{template} has no placeholder @{key}@")
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise StudyError(f"{template} leaves {', '.join(left)} unfilled")
    return text


def require(path, how):
    if not path.is_file():
        raise StudyError(f"{path} is missing: {how}")


# table point

def table_point(library, cell=CELL):
    tables = {name: timing_table(library, cell, "Y", "A", name) for name in TABLES}
    first = tables[TABLES[0]]
    if len(first.index_1) <= SLEW_INDEX or len(first.index_2) <= LOAD_INDEX:
        raise StudyError(f"{TABLES[0]} of {cell} has {len(first.index_1)} by {len(first.index_2)} entries, "
                         f"too few for index_1[{SLEW_INDEX}] and index_2[{LOAD_INDEX}]")
    for name, table in tables.items():
        if (table.index_1, table.index_2) != (first.index_1, first.index_2):
            raise StudyError(f"{name} of {cell} has other indexes than {TABLES[0]}")
    slew = first.index_1[SLEW_INDEX]
    load = first.index_2[LOAD_INDEX]
    return slew, load, {name: table.values[SLEW_INDEX][LOAD_INDEX] for name, table in tables.items()}


# waveform

def read_edges(path):
    rows = read_table(path, ["time", "v(a)", "v(y)"], "waveform")
    for number, (before, after) in enumerate(zip(rows, rows[1:]), start=3):
        if after[0] <= before[0]:
            raise StudyError(f"{path}:{number}: time does not increase")
    return rows


def directions(found):
    return " ".join("rise" if direction > 0 else "fall" for _, direction in found) or "none"


# figures in ns. Y must finish falling before A falls through half supply, so that each crossing belongs to one edge
def edge_figures(rows, vdd):
    inputs = crossings([(row[0], row[1]) for row in rows], vdd / 2)
    if [direction for _, direction in inputs] != [1, -1]:
        raise StudyError(f"A must rise and then fall through {vdd / 2:g} V, it crossed: {directions(inputs)}")
    input_rise, input_fall = (point[0] for point, _ in inputs)

    falls = {}
    rises = {}
    for fraction in (0.2, 0.5, 0.8):
        found = crossings(rows, fraction * vdd)
        if [direction for _, direction in found] != [-1, 1]:
            raise StudyError(f"Y must fall and then rise through {fraction * vdd:g} V, it crossed: "
                             f"{directions(found)}")
        falls[fraction], rises[fraction] = (point[0] for point, _ in found)
        if not falls[fraction] < input_fall < rises[fraction]:
            raise StudyError(f"Y crosses {fraction * vdd:g} V on the wrong side of A's falling edge")

    return {
        "cell_fall": (falls[0.5] - input_rise) * 1e9,
        "fall_transition": (falls[0.2] - falls[0.8]) * 1e9,
        "cell_rise": (rises[0.5] - input_fall) * 1e9,
        "rise_transition": (rises[0.8] - rises[0.2]) * 1e9,
    }


def printed_value(log, name):
    found = re.findall(rf"^{name} = (.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"ngspice printed {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise StudyError(f"cannot read {name} = {found[0]!r}") from None
    if not math.isfinite(value):
        raise StudyError(f"{name} = {found[0]} is not finite")
    return value


def within(reference, value, tolerance=TOLERANCE):
    return abs(value - reference) <= tolerance * abs(reference)


# runs

def run_edges(netlist, slew, load):
    folder = RUNS / "edges"
    (folder / "edges.txt").unlink(missing_ok=True)
    text = fill(CASES / "reference_edges.sp", {"MODELS": models(), "NETLIST": netlist, "SLEW": slew, "LOAD": load})
    run_ngspice(folder, "reference_edges.sp", text, "reference edges")
    return edge_figures(read_edges(folder / "edges.txt"), VDD)


def run_leakage(netlist):
    text = fill(CASES / "leakage_op.sp", {"MODELS": models(), "NETLIST": netlist})
    return printed_value(run_ngspice(RUNS / "leakage", "leakage_op.sp", text, "leakage"), "leakage_nw")


def run_reference(liberty=LIBERTY, netlist=NETLIST):
    require(liberty, "run the characteriser")
    require(netlist, "run `make extract`")
    library = read_liberty(liberty)
    slew, load, table = table_point(library)
    leakage = leakage_power(library, CELL, "A")

    # two single-threaded ngspice runs side by side, each in its own folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        edges = pool.submit(run_edges, netlist, slew, load)
        measured_leakage = pool.submit(run_leakage, netlist)
        return {"slew": slew, "load": load, "table": table, "edges": edges.result(),
                "leakage": leakage, "measured_leakage": measured_leakage.result()}


# a missing build or a failed run is raised inside each test, so that it reports as a failure
@pytest.fixture(scope="module")
def reference():
    try:
        return run_reference()
    except (StudyError, LibertyError) as error:
        return error


def outcome(reference):
    if isinstance(reference, Exception):
        raise reference
    return reference


# tt library against the decks

@pytest.mark.parametrize("name", TABLES)
def test_timing_agrees_with_reference_deck(reference, name):
    result = outcome(reference)
    measured = result["edges"][name]
    table = result["table"][name]
    assert within(measured, table), (
        f"{name} at {result['slew']:g} ns, {result['load']:g} pF: Liberty {table:.5f} ns, "
        f"reference deck {measured:.5f} ns, {(table / measured - 1) * 100:+.2f}%")


def test_leakage_agrees_with_reference_deck(reference):
    result = outcome(reference)
    measured = result["measured_leakage"]
    table = result["leakage"]
    assert within(measured, table), (
        f'leakage_power when "A": Liberty {table:.6g} nW, reference deck {measured:.6g} nW, '
        f"{(table / measured - 1) * 100:+.2f}%")


# missing inputs

@pytest.mark.parametrize("liberty, netlist, message", [
    (CASES / "reference_missing.lib", NETLIST, "reference_missing.lib is missing"),
    (CASES / "reference_point.lib", CASES / "reference_missing.spice", "reference_missing.spice is missing"),
])
def test_missing_input_fails(liberty, netlist, message):
    with pytest.raises(StudyError, match=message):
        run_reference(liberty, netlist)


# decks

def test_decks_take_exactly_their_placeholders():
    values = {"MODELS": "models.spice", "NETLIST": "cell.spice", "SLEW": 2.5, "LOAD": 0.004}
    assert ".param vdd=1.8 slew=2.5n load=0.004p" in fill(CASES / "reference_edges.sp", values)
    with pytest.raises(StudyError, match="leaves @LOAD@ unfilled"):
        fill(CASES / "reference_edges.sp", {key: values[key] for key in ("MODELS", "NETLIST", "SLEW")})
    with pytest.raises(StudyError, match="has no placeholder @SLEW@"):
        fill(CASES / "leakage_op.sp", values)


# table point

def test_point_takes_each_table_at_the_same_indexes():
    slew, load, table = table_point(read_liberty(CASES / "reference_point.lib"))
    assert (slew, load) == (2.5, 0.004)
    assert table == {"cell_rise": 1.54, "cell_fall": 2.54, "rise_transition": 3.54, "fall_transition": 4.54}


@pytest.mark.parametrize("name, cell, message", [
    ("reference_point_mismatch.lib", CELL, "rise_transition of fostr__schmitt_inv_1 has other indexes"),
    ("reference_point_small.lib", CELL, "has 4 by 4 entries, too few"),
])
def test_point_refuses_other_tables(name, cell, message):
    with pytest.raises(StudyError, match=message):
        table_point(read_liberty(CASES / name), cell)


# waveform

def test_edges_of_a_known_waveform():
    figures = edge_figures(read_edges(CASES / "reference_wave_good.txt"), VDD)
    assert figures == pytest.approx({"cell_fall": 2.0, "fall_transition": 0.6, "cell_rise": 2.5,
                                     "rise_transition": 1.2})


@pytest.mark.parametrize("name, message", [
    ("reference_wave_no_rise.txt", "Y must fall and then rise through 0.36 V, it crossed: fall$"),
    ("reference_wave_glitch.txt", "Y must fall and then rise through 0.36 V, it crossed: fall rise fall rise"),
    ("reference_wave_late_fall.txt", "Y crosses 0.36 V on the wrong side of A's falling edge"),
    ("reference_wave_time_back.txt", "reference_wave_time_back.txt:6: time does not increase"),
    ("reference_wave_garbled.txt", "reference_wave_garbled.txt:7: cannot parse"),
    ("reference_wave_other_vector.txt", "expected the header 'time v\\(a\\) v\\(y\\)'"),
    ("reference_wave_missing.txt", "cannot read the waveform"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(StudyError, match=message):
        edge_figures(read_edges(CASES / name), VDD)


def test_input_that_never_falls_fails():
    rows = [(0.0, 0.0, 1.8), (1e-9, 1.8, 1.8), (2e-9, 1.8, 0.0)]
    with pytest.raises(StudyError, match="A must rise and then fall through 0.9 V, it crossed: rise$"):
        edge_figures(rows, VDD)


# leakage log

def test_leakage_is_read_from_the_log():
    assert printed_value((CASES / "leakage_log_good.txt").read_text(), "leakage_nw") == 1.45267e-3


@pytest.mark.parametrize("name, message", [
    ("leakage_log_none.txt", "printed leakage_nw 0 times"),
    ("leakage_log_twice.txt", "printed leakage_nw 2 times"),
    ("leakage_log_garbled.txt", "cannot read leakage_nw"),
])
def test_bad_leakage_log_fails(name, message):
    with pytest.raises(StudyError, match=message):
        printed_value((CASES / name).read_text(), "leakage_nw")


# tolerance

@pytest.mark.parametrize("value, agrees", [
    (1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False),
])
def test_tolerance_is_two_percent_either_way(value, agrees):
    assert within(1.0, value) is agrees
