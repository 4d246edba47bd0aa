import pytest

from layout_checks import (
    LayoutError, describe_xor, magic_devices, magic_gds, pieces_only, schematic_devices, xor_layouts)

# nsdm, psdm and npc are left out because Magic grows the implants by its own rules


def test_magic_gds_matches_core(layout_cell):
    core = layout_cell.gds
    magic = magic_gds(layout_cell.mag, layout_cell.scratch("magic_gds"))
    differences = xor_layouts(magic, core, layout_cell.name)
    assert not differences, f"Magic's GDS of {layout_cell.name} differs from the core's:\n" + describe_xor(differences)


# the XOR cannot tell a standard p device from a high-threshold one, so the devices are compared too
def test_magic_devices_match_schematic(layout_cell):
    devices = magic_devices(layout_cell.mag, layout_cell.scratch("magic_devices"))
    assert devices == schematic_devices(layout_cell.schematic, layout_cell.name)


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


@pytest.mark.parametrize("name, model", [("hvt_case", "sky130_fd_pr__pfet_01v8_hvt"), ("svt_case", "sky130_fd_pr__pfet_01v8")])
def test_case_magic_device_models(cases, tmp_path, name, model):
    assert magic_devices(cases / f"{name}.mag", tmp_path / name) == [(model, 0.42, 0.15)]


CASE_SCHEMATIC = """* case
.subckt other A Y
XM9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=9 l=9
.ends
.subckt case A VGND VNB VPB VPWR Y
XMN1 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.45 m=2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.97 l=0.155
.ends
"""


def test_case_schematic_devices(tmp_path):
    deck = tmp_path / "case.spice"
    deck.write_text(CASE_SCHEMATIC)
    assert schematic_devices(deck, "case") == [
        ("sky130_fd_pr__nfet_01v8", 0.65, 0.45), ("sky130_fd_pr__nfet_01v8", 0.65, 0.45),
        ("sky130_fd_pr__pfet_01v8_hvt", 0.97, 0.155)]


@pytest.mark.parametrize("change, message", [
    (("l=0.45 m=2", "l=0.4x5 m=2"), "cannot read 'l=0.4x5'"),
    (("l=0.45 m=2", "m=2"), "without w or l"),
    (("m=2", "m=1.5"), "not a whole count"),
    (("VPWR Y\n", "VPWR Y\nXbad\n"), "cannot read the device"),
    (("l=0.155\n.ends\n", "l=0.155\n"), "no complete .subckt case"),
])
def test_case_schematic_devices_garbled(tmp_path, change, message):
    deck = tmp_path / "case.spice"
    text = CASE_SCHEMATIC.replace(*change)
    assert text != CASE_SCHEMATIC
    deck.write_text(text)
    with pytest.raises(LayoutError, match=message):
        schematic_devices(deck, "case")


def test_case_magic_devices_of_garbled_mag(cases, tmp_path):
    with pytest.raises(LayoutError, match="format error"):
        magic_devices(cases / "garbled.mag", tmp_path / "garbled")


def test_case_feedback_of_vgnd_in_pieces_is_counted():
    stdout = ('Feedback #1: Label "VGND" attached to more than one unconnected node: a_110_47#\n'
              'Feedback #2: Label "VGND" attached to more than one unconnected node: a_95_957#\n')
    assert pieces_only(stdout) == 2
    assert pieces_only("") == 0


@pytest.mark.parametrize("line", [
    'Feedback #1: Label "VPWR" attached to more than one unconnected node: a_110_47#',
    'Feedback #1: Illegal overlap (types do not connect)',
    'Feedback #1: Label "VGND" attached to more than one unconnected node:',
])
def test_case_other_feedback_fails(line):
    with pytest.raises(LayoutError, match="extraction reported"):
        pieces_only('Feedback #2: Label "VGND" attached to more than one unconnected node: a_1_2#\n' + line + "\n")
