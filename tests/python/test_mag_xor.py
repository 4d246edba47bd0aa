import pytest

from layout_checks import LayoutError, describe_xor, magic_gds, xor_layouts

# nsdm, psdm and npc are left out because Magic grows the implants by its own rules


def test_magic_gds_matches_core(layout_cell):
    core = layout_cell.gds
    magic = magic_gds(layout_cell.mag, layout_cell.scratch("magic_gds"))
    differences = xor_layouts(magic, core, layout_cell.name)
    assert not differences, f"Magic's GDS of {layout_cell.name} differs from the core's:\n" + describe_xor(differences)


# cases of the checks

def test_case_xor_equal(cases):
    assert xor_layouts(cases / "xor_case.gds", cases / "xor_case.gds", "xor_case") == {}


def test_case_xor_sliver(cases):
    differences = xor_layouts(cases / "xor_case.gds", cases / "xor_sliver.gds", "xor_case")
    assert differences == {"li1 67/20": (1, [(170, 0, 175, 510)])}
    assert "(170, 0)-(175, 510)" in describe_xor(differences)


def test_case_xor_wrong_cell(cases):
    with pytest.raises(LayoutError, match="has no cell other_case"):
        xor_layouts(cases / "xor_case.gds", cases / "xor_sliver.gds", "other_case")


def test_case_xor_truncated(cases):
    with pytest.raises(LayoutError, match=r"KLayout cannot read .*truncated\.gds"):
        xor_layouts(cases / "xor_case.gds", cases / "truncated.gds", "xor_case")


def test_case_magic_round_trip(cases, tmp_path):
    magic = magic_gds(cases / "xor_case.mag", tmp_path / "xor_case")
    assert xor_layouts(magic, cases / "xor_case.gds", "xor_case") == {}
    assert "li1 67/20" in xor_layouts(magic, cases / "xor_sliver.gds", "xor_case")


def test_case_magic_writes_mask_hint(cases, tmp_path):
    import klayout.db as db

    magic = magic_gds(cases / "hint_case.mag", tmp_path / "hint_case")
    layout = db.Layout()
    layout.read(str(magic))
    hvtp = db.Region(layout.cell("hint_case").begin_shapes_rec(layout.layer(78, 44)))
    assert [polygon.bbox() for polygon in hvtp.each()] == [db.Box(0, 1250, 460, 2720)]


def test_case_magic_garbled(cases, tmp_path):
    with pytest.raises(LayoutError, match="format error"):
        magic_gds(cases / "garbled.mag", tmp_path / "garbled")


def test_case_magic_missing(cases, tmp_path):
    with pytest.raises(LayoutError, match=r"Magic file .*absent\.mag is missing"):
        magic_gds(cases / "absent.mag", tmp_path / "absent")


def test_case_magic_timeout(cases, tmp_path):
    with pytest.raises(LayoutError, match="did not finish"):
        magic_gds(cases / "xor_case.mag", tmp_path / "slow", timeout=0.01)
