#!/usr/bin/env python3
# writes the layout check cases into the folder given; the tests call it for a fresh copy each run

import datetime
import sys
from pathlib import Path

import gdstk

# the epoch timestamp keeps the files byte for byte reproducible
STAMP = datetime.datetime(1970, 1, 1)

MAGIC_HEADER = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"


def um(*nanometres):
    return [value / 1000 for value in nanometres]


def rectangle(left, bottom, right, top, layer, datatype):
    return gdstk.rectangle(um(left, bottom), um(right, top), layer=layer, datatype=datatype)


def write(folder, name, *shapes, cell=None):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.new_cell(cell or name).add(*shapes)
    path = folder / f"{name}.gds"
    library.write_gds(str(path), timestamp=STAMP)
    return path


def write_cases(folder):
    folder = Path(folder)

    # grid: an L of li1, then the same with one vertex 1 nm off
    corner = [(0, 0), (340, 0), (340, 170), (170, 170), (170, 510), (0, 510)]
    write(folder, "on_grid", gdstk.Polygon([um(*point) for point in corner], layer=67, datatype=20))
    corner[2] = (341, 170)
    write(folder, "vertex_off_grid", gdstk.Polygon([um(*point) for point in corner], layer=67, datatype=20))

    # xor: one li1 strip and the same strip 5 nm wider, with a met1 pad that matches
    pad = (0, 680, 460, 920, 68, 20)
    base = folder / "xor_case.gds"
    write(folder, "xor_case", rectangle(0, 0, 170, 510, 67, 20), rectangle(*pad))
    write(folder, "xor_sliver", rectangle(0, 0, 175, 510, 67, 20), rectangle(*pad), cell="xor_case")
    (folder / "xor_case.mag").write_text(
        MAGIC_HEADER + "<< locali >>\nrect 0 0 34 102\n<< metal1 >>\nrect 0 136 92 184\n<< end >>\n")

    # an hvtp mask hint, which Magic has no drawing type for
    (folder / "hint_case.mag").write_text(
        MAGIC_HEADER + "<< locali >>\nrect 0 0 34 102\n<< properties >>\nstring MASKHINTS_HVTP 0 250 92 544\n"
        "<< end >>\n")

    # one p device, high-threshold and standard
    for name, channel in (("hvt_case", "pmoshvt"), ("svt_case", "pmos")):
        (folder / f"{name}.mag").write_text(
            MAGIC_HEADER + "<< nwell >>\nrect -40 -40 140 124\n<< pdiff >>\nrect 0 0 40 84\nrect 70 0 110 84\n"
            f"<< {channel} >>\nrect 40 0 70 84\n<< poly >>\nrect 40 -26 70 0\nrect 40 84 70 110\n<< end >>\n")

    # broken inputs
    data = base.read_bytes()
    (folder / "truncated.gds").write_bytes(data[: len(data) // 2])
    (folder / "garbled.mag").write_text(MAGIC_HEADER + "<< locali >>\nrect 0 0 34 102\nrect 0 0\n<< end >>\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    write_cases(Path(sys.argv[1]))
