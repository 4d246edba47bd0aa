#!/usr/bin/env python3
# writes the implant enclosure cases into the folder given; the tests call it for a fresh copy each run

import datetime
from pathlib import Path

import gdstk

STAMP = datetime.datetime(1970, 1, 1)

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)


def rectangle(left, bottom, right, top, pair):
    return gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000), layer=pair[0], datatype=pair[1])


def write(folder, name, *shapes):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.new_cell(name).add(*shapes)
    library.write_gds(str(folder / f"{name}.gds"), timestamp=STAMP)


def around(left, bottom, right, top, pair, margin):
    return rectangle(left - margin, bottom - margin, right + margin, top + margin, pair)


def write_cases(folder):
    folder = Path(folder)
    device = (0, 0, 1000, 500)

    # each implant at the limit and 5 nm short of it on the right
    for name, layer, implant in (("p_diff", DIFF, PSDM), ("p_tap", TAP, PSDM), ("n_diff", DIFF, NSDM),
                                 ("n_tap", TAP, NSDM)):
        write(folder, f"{name}_at_limit", rectangle(*device, layer), around(*device, implant, 125))
        write(folder, f"{name}_short", rectangle(*device, layer),
              rectangle(-125, -125, 1120, 625, implant))

    # p diffusion butted on the right to an n tap, each implant stopping at the junction
    butted = [rectangle(*device, DIFF), rectangle(-125, -125, 1000, 625, PSDM),
              rectangle(1000, 0, 1500, 500, TAP), rectangle(1000, -125, 1625, 625, NSDM)]
    write(folder, "butted", *butted)
    write(folder, "unbutted", *butted[:2])

    # psdm one step of 5 nm lower right of the diffusion's lower left corner, as the synchroniser's was
    step = gdstk.Polygon([(x / 1000, y / 1000) for x, y in
                          ((-500, -120), (0, -120), (0, -125), (1125, -125), (1125, 625), (-500, 625))],
                         layer=PSDM[0], datatype=PSDM[1])
    write(folder, "corner_step", rectangle(*device, DIFF), step)

    # broken inputs
    write(folder, "no_diffusion", rectangle(*device, PSDM))
    write(folder, "no_implant", rectangle(*device, DIFF))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 10)
