import pytest

from conftest import build_folder, cell_names, written_cases
from implant_enclosure import KIT_TAP, abutment_rows, enclosure_misses, file_misses, region
from layout_checks import BOUNDARY, ROW_HEIGHT, LayoutError

KNOWN_MISSES = {}


@pytest.fixture(scope="module")
def implant_cases(tmp_path_factory):
    return written_cases(tmp_path_factory, "implants")


# real cells, alone and abutted

def test_cell_implants_enclose_diffusion(layout_cell):
    assert file_misses(layout_cell.gds, layout_cell.name) == []


def test_abutted_rows_implants_enclose_diffusion():
    paths = [build_folder() / "gds" / f"{name}.gds" for name in cell_names()]
    layout, top = abutment_rows(paths)
    assert enclosure_misses(layout, top) == []


# cases of the check

@pytest.mark.parametrize("name", ["p_diff", "p_tap", "n_diff", "n_tap"])
def test_case_at_limit_passes(implant_cases, name):
    assert file_misses(implant_cases / f"{name}_at_limit.gds") == []


@pytest.mark.parametrize("name, rule", [("p_diff", "psd.5a"), ("p_tap", "psd.5b"), ("n_diff", "nsd.5a"),
                                        ("n_tap", "nsd.5b")])
def test_case_short_of_limit_fails(implant_cases, name, rule):
    assert file_misses(implant_cases / f"{name}_short.gds") == [(rule, 1000, 250)]


def test_case_butted_junction_passes(implant_cases):
    assert file_misses(implant_cases / "butted.gds") == []


def test_case_junction_without_its_tap_fails(implant_cases):
    assert file_misses(implant_cases / "unbutted.gds") == [("psd.5a", 1000, 250)]


def test_case_step_beside_a_corner_fails(implant_cases):
    assert [rule for rule, _, _ in file_misses(implant_cases / "corner_step.gds")] == ["psd.5a"]


@pytest.mark.parametrize("name, message", [("absent", "is missing"), ("garbled", "cannot read"),
                                           ("no_diffusion", "no diffusion or tap"),
                                           ("no_implant", "neither psdm nor nsdm")])
def test_case_broken_input_fails(implant_cases, name, message):
    with pytest.raises(LayoutError, match=message):
        file_misses(implant_cases / f"{name}.gds")


def test_case_absent_cell_fails(implant_cases):
    with pytest.raises(LayoutError, match="has no cell nokit_cell"):
        file_misses(implant_cases / "butted.gds", "nokit_cell")


# the arrangement, on two hand-made cells of one and two rows

def test_case_rows_abut_without_overlap(implant_cases, tmp_path):
    import gdstk

    paths = []
    for name, height in (("single", ROW_HEIGHT), ("double", 2 * ROW_HEIGHT)):
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        library.new_cell(name).add(gdstk.rectangle((0, 0), (0.92, height / 1000), layer=BOUNDARY[0],
                                                   datatype=BOUNDARY[1]))
        paths.append(tmp_path / f"{name}.gds")
        library.write_gds(str(paths[-1]))
    layout, top = abutment_rows(paths)

    import klayout.db as db

    boxes = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        box = db.Box(0, 0, 460, ROW_HEIGHT) if cell.name == KIT_TAP else region(layout, cell, BOUNDARY).bbox()
        boxes.append(box.transformed(instance.trans))
    outline = db.Region(boxes).merged()
    assert outline.area() == sum(box.area() for box in boxes)
    assert outline.count() == 1 and outline.bbox().top == 6 * ROW_HEIGHT


def test_case_rows_refuse_a_cell_without_boundary(implant_cases):
    with pytest.raises(LayoutError, match="no boundary"):
        abutment_rows([implant_cases / "butted.gds"])
