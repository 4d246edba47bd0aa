import os
from pathlib import Path

import pytest

from liberty_tables import LibertyError, leakage_power, read_liberty, timing_table

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "characterise"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
               / "sky130_fd_sc_hd__tt_025C_1v80.lib")


@pytest.fixture(scope="module")
def good():
    return read_liberty(CASES / "reader_good.lib")


# tables

def test_table_keeps_rows_along_index_1(good):
    table = timing_table(good, "reader_inv", "Y", "A", "cell_rise")
    assert table.index_1 == (0.02, 0.2, 2.0)
    assert table.index_2 == (0.003, 0.006, 0.012, 0.024)
    assert len(table.values) == 3 and all(len(row) == 4 for row in table.values)
    assert table.values[2][0] == 1.31
    assert table.values[0][3] == 1.14
    assert table.values[1][2] == 1.23


def test_table_without_indexes_takes_its_template(good):
    table = timing_table(good, "reader_inv", "Y", "A", "cell_fall")
    assert table.index_1 == (0.01, 0.1, 1.0)
    assert table.index_2 == (0.001, 0.002, 0.004, 0.008)
    assert table.values[2][1] == 2.32


def test_arc_is_chosen_by_related_pin(good):
    assert timing_table(good, "reader_nand2", "Y", "A", "cell_rise").values[0][0] == 3.11
    assert timing_table(good, "reader_nand2", "Y", "B", "cell_rise").values[0][0] == 4.11


def test_leakage_is_chosen_by_state(good):
    assert leakage_power(good, "reader_inv", "A") == 0.00145261
    assert leakage_power(good, "reader_inv", "!A") == 0.00283228
    assert leakage_power(good, "reader_nand2", "A&B") == 0.5


# constraint arcs share their related pin, so they are told apart by timing_type
@pytest.fixture(scope="module")
def constraints():
    return read_liberty(CASES / "reader_constraints.lib")


@pytest.mark.parametrize("timing_type, name, row, column, value", [
    ("setup_rising", "rise_constraint", 1, 1, 2.22),
    ("setup_rising", "fall_constraint", 1, 2, 1.23),
    ("hold_rising", "rise_constraint", 1, 1, -4.22),
    ("hold_rising", "fall_constraint", 2, 0, -3.31),
])
def test_constraint_is_chosen_by_timing_type(constraints, timing_type, name, row, column, value):
    table = timing_table(constraints, "reader_dfrtp", "D", "CLK", name, timing_type=timing_type)
    assert table.index_1 == (0.01, 0.5, 1.5)
    assert table.values[row][column] == value


def test_constraints_without_timing_type_are_ambiguous(constraints):
    with pytest.raises(LibertyError, match="2 groups match rise_constraint table in the arcs from CLK"):
        timing_table(constraints, "reader_dfrtp", "D", "CLK", "rise_constraint")


def test_missing_timing_type_is_named(constraints):
    with pytest.raises(LibertyError, match=r'pin \("D"\) .* has no recovery_rising arc from CLK'):
        timing_table(constraints, "reader_dfrtp", "D", "CLK", "rise_constraint", timing_type="recovery_rising")


def test_timing_type_given_twice_is_refused(constraints):
    with pytest.raises(LibertyError, match="sets timing_type 2 times"):
        timing_table(constraints, "reader_dfrtp", "Q", "CLK", "cell_rise", timing_type="rising_edge")


def test_arc_without_timing_type_is_combinational(good):
    table = timing_table(good, "reader_inv", "Y", "A", "cell_rise", timing_type="combinational")
    assert table.values[1][2] == 1.23
    with pytest.raises(LibertyError, match="has no setup_rising arc from A"):
        timing_table(good, "reader_inv", "Y", "A", "cell_rise", timing_type="setup_rising")


# missing entries

@pytest.mark.parametrize("cell, pin, related_pin, table, message", [
    ("reader_buf", "Y", "A", "cell_rise", 'no cell "reader_buf"'),
    ("reader_inv", "Z", "A", "cell_rise", 'no pin "Z" of cell "reader_inv"'),
    ("reader_inv", "Y", "B", "cell_rise", "no timing arc from B"),
    ("reader_inv", "Y", "A", "rise_transition", "no rise_transition table"),
])
def test_missing_table_is_named(good, cell, pin, related_pin, table, message):
    with pytest.raises(LibertyError, match=message):
        timing_table(good, cell, pin, related_pin, table)


def test_missing_state_is_named(good):
    with pytest.raises(LibertyError, match='no leakage_power when "B"'):
        leakage_power(good, "reader_inv", "B")


# garbled files

@pytest.mark.parametrize("name, message", [
    ("reader_unclosed.lib", r'library \("reader_tt_025C_1v80"\) at .*:1 is not closed'),
    ("reader_extra_brace.lib", r"reader_extra_brace.lib:53: 'cell' follows the closing brace of library"),
    ("reader_no_semicolon.lib", r"reader_no_semicolon.lib:27: expected ';' after the value of area"),
    ("reader_open_quote.lib", r"reader_open_quote.lib:24: cannot read"),
    ("reader_missing.lib", "cannot read the Liberty file"),
])
def test_garbled_file_is_refused(name, message):
    with pytest.raises(LibertyError, match=message):
        read_liberty(CASES / name)


@pytest.mark.parametrize("name, table, message", [
    ("reader_short_row.lib", "cell_rise", r"row 2 of cell_rise .* holds 3 values, index_2 has 4 entries"),
    ("reader_row_count.lib", "cell_fall", r"holds 2 rows of values, index_1 has 3 entries"),
    ("reader_bad_number.lib", "cell_rise", r"row 3 of cell_rise .* cannot read"),
    ("reader_no_template.lib", "cell_fall", r"has no index_1, nor has its template"),
    ("reader_index_order.lib", "cell_rise", r"index_2 of cell_rise .* does not increase"),
    ("reader_not_finite.lib", "cell_rise", r"row 1 of cell_rise .* holds a value that is not finite"),
    ("reader_twice.lib", "cell_rise", r"2 groups match cell_rise table in the arcs from A"),
])
def test_garbled_table_is_refused(name, table, message):
    library = read_liberty(CASES / name)
    with pytest.raises(LibertyError, match=message):
        timing_table(library, "reader_nand2" if name == "reader_twice.lib" else "reader_inv", "Y", "A", table)


def test_state_given_twice_is_refused():
    library = read_liberty(CASES / "reader_twice.lib")
    with pytest.raises(LibertyError, match='2 groups match leakage_power when "A"'):
        leakage_power(library, "reader_inv", "A")


# the kit's own Liberty, whose layout the characteriser copies
def test_kit_inverter_reads_as_printed():
    library = read_liberty(KIT_LIBERTY)
    table = timing_table(library, "sky130_fd_sc_hd__inv_1", "Y", "A", "cell_rise")
    assert table.index_1[4] == 0.282311
    assert table.index_2[3] == 0.00952062
    assert table.values[4][3] == 0.1863159
    assert timing_table(library, "sky130_fd_sc_hd__inv_1", "Y", "A", "fall_transition").values[6][0] == 0.1370231
    assert leakage_power(library, "sky130_fd_sc_hd__inv_1", "A") == 0.0104575
    assert leakage_power(library, "sky130_fd_sc_hd__inv_1", "!A") == 0.0001958
