import os
from pathlib import Path

from layout_checks import BOUNDARY, ROW_HEIGHT, LayoutError, layer_region, read_klayout

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
ENCLOSURE = 125

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / \
    "sky130_fd_sc_hd.gds"
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def region(layout, cell, pair):
    return layer_region(layout, cell, pair).merged()


# psd.5a, psd.5b, nsd.5a and nsd.5b: implant around diffusion and tap, except along a butted junction
def enclosure_misses(layout, cell, distance=ENCLOSURE):
    import klayout.db as db

    diff, tap = region(layout, cell, DIFF), region(layout, cell, TAP)
    implants = {"psd": region(layout, cell, PSDM), "nsd": region(layout, cell, NSDM)}
    if diff.is_empty() and tap.is_empty():
        raise LayoutError(f"{cell.name} has no diffusion or tap to judge")
    if all(implant.is_empty() for implant in implants.values()):
        raise LayoutError(f"{cell.name} has neither psdm nor nsdm")

    active = (diff + tap).merged()
    misses = []
    for name, other in (("psd", "nsd"), ("nsd", "psd")):
        implant = implants[name]
        covered = active & implant
        butted = (active & implants[other]).edges()
        edges = covered.edges() - butted

        # an edge that lies on the implant's own edge is enclosed by nothing
        pairs = implant.edges().enclosing_check(edges, distance, False, db.Metrics.Euclidian)
        inner = [pair.second for pair in pairs.each()] + list((edges & implant.edges()).each())
        for edge in inner:
            kind = "5a" if not (db.Edges([edge]) & diff.edges()).is_empty() else "5b"
            centre = edge.bbox().center()
            misses.append((f"{name}.{kind}", centre.x, centre.y))
    return sorted(set(misses), key=lambda miss: (miss[1], miss[2], miss[0]))


def file_misses(path, name=None):
    layout = read_klayout(path)
    cell = layout.cell(name) if name else layout.top_cell()
    if cell is None:
        raise LayoutError(f"{path} has no cell {name}")
    return enclosure_misses(layout, cell)


# every cell beside itself in each flip, double-height cells beside stacked single-height ones,
# and a stacked pair of kit taps at each row end
def abutment_rows(paths, tap_path=KIT_GDS):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for path in list(paths) + [tap_path]:
        source = read_klayout(path)
        wanted = KIT_TAP if path == tap_path else None
        source_cell = source.cell(wanted) if wanted else source.top_cell()
        if source_cell is None:
            raise LayoutError(f"{path} has no cell {wanted}")
        target = layout.create_cell(source_cell.name)
        target.copy_tree(source_cell)
        # the kit's GDS draws no boundary
        box = db.Box(0, 0, 460, ROW_HEIGHT) if wanted else region(layout, target, BOUNDARY).bbox()
        if box.empty() or box.left != 0 or box.bottom != 0 or box.top not in (ROW_HEIGHT, 2 * ROW_HEIGHT):
            raise LayoutError(f"{path}: {source_cell.name} has no boundary of one or two rows from the origin")
        cells[source_cell.name] = (target, box.width(), box.height())

    top = layout.create_cell("abutment_rows")
    tap = cells.pop(KIT_TAP)
    singles = [entry for entry in cells.values() if entry[2] == ROW_HEIGHT]
    doubles = [entry for entry in cells.values() if entry[2] == 2 * ROW_HEIGHT]

    # flip is (about the x axis, about the y axis), within the cell's own box
    def place(entry, x, y, flip):
        cell, width, height = entry
        vertical, horizontal = flip
        transform = db.Trans(2 if horizontal else 0, vertical != horizontal, x + (width if horizontal else 0),
                             y + (height if vertical else 0))
        top.insert(db.CellInstArray(cell.cell_index(), transform))
        return width

    def stack(entry, x, y):
        place(entry, x, y, (False, False))
        return place(entry, x, y + ROW_HEIGHT, (True, False))

    # two single-height rows, the upper one flipped, and two double-height rows above them
    flips = [(False, False), (False, False), (False, True), (False, True), (False, False)]
    x = stack(tap, 0, 0)
    for entry in singles:
        for flip in flips:
            place(entry, x, 0, flip)
            x += place(entry, x, ROW_HEIGHT, (True, flip[1]))
    stack(tap, x, 0)
    for row, y in enumerate((2 * ROW_HEIGHT, 4 * ROW_HEIGHT)):
        x = stack(tap, 0, y)
        for entry in doubles:
            for flip in flips:
                x += place(entry, x, y, (row == 1, flip[1]))
            for single in singles:
                x += stack(single, x, y)
        stack(tap, x, y)
    return layout, top
