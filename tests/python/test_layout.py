
import pytest

from layout_checks import (
    BOUNDARY, DRAWING, GRID, LABELS, LOW_THRESHOLD, PINS, ROW_HEIGHT, SITE_WIDTH, LayoutError, boundary_box,
    gds_units, layer_pairs, off_grid, pair_name, read_gds, top_cell)

KNOWN_MISSES = {}


def gds_top(layout_cell):
    return top_cell(read_gds(layout_cell.gds), layout_cell.name)


# real cells

def test_gds_reads_back(layout_cell):
    library = read_gds(layout_cell.gds)
    assert library.cells, f"{layout_cell.gds} holds no cells"


def test_database_unit(layout_cell):
    unit, precision = gds_units(layout_cell.gds)
    assert (unit, precision) == pytest.approx((1e-6, 1e-9), rel=1e-9), \
        f"user unit {unit} m and database unit {precision} m, expected 1 um and 1 nm"


def test_single_top_cell(layout_cell):
    assert gds_top(layout_cell).name == layout_cell.name


def test_layer_set(layout_cell):
    polygons, labels = layer_pairs(gds_top(layout_cell))
    expected = DRAWING | PINS
    if boundary_box(gds_top(layout_cell))[3] == 2 * ROW_HEIGHT:
        expected = expected | {LOW_THRESHOLD}

    def listed(pairs):
        return sorted(pair_name(pair) for pair in pairs) or "none"

    assert polygons == expected, f"extra shapes on {listed(polygons - expected)}, none on {listed(expected - polygons)}"
    assert labels == LABELS, f"extra labels on {listed(labels - LABELS)}, none on {listed(LABELS - labels)}"


def test_boundary(layout_cell):
    left, bottom, right, top = boundary_box(gds_top(layout_cell))
    assert (left, bottom) == (0, 0) and top in (ROW_HEIGHT, 2 * ROW_HEIGHT), \
        f"boundary {pair_name(BOUNDARY)} is ({left}, {bottom})-({right}, {top}) nm, not one or two rows from (0, 0)"
    assert right > 0 and right % SITE_WIDTH == 0, f"cell width {right} nm is not a multiple of {SITE_WIDTH} nm"


def test_vertices_on_grid(layout_cell):
    misses = off_grid(gds_top(layout_cell))
    assert not misses, f"{len(misses)} points off the {GRID} nm grid: " + "; ".join(misses[:10])


# cases of the checks

def case_top(cases, name):
    return top_cell(read_gds(cases / f"{name}.gds"), name)


def test_case_on_grid(cases):
    assert off_grid(case_top(cases, "on_grid")) == []


def test_case_vertex_off_grid(cases):
    misses = off_grid(case_top(cases, "vertex_off_grid"))
    assert misses == ["67/20 vertex at (341, 170) nm"]


def test_case_missing_gds(cases):
    with pytest.raises(LayoutError, match=r"GDS file .*absent\.gds is missing"):
        read_gds(cases / "absent.gds")


def test_case_truncated_gds(cases):
    with pytest.raises(LayoutError, match=r"truncated\.gds is truncated or garbled"):
        read_gds(cases / "truncated.gds")


def test_case_not_gds(cases):
    with pytest.raises(LayoutError, match=r"garbled\.mag does not start with a HEADER record"):
        read_gds(cases / "garbled.mag")
