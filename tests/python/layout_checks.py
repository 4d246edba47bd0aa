import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk

GRID = 5
SITE_WIDTH = 460
ROW_HEIGHT = 2720

BOUNDARY = (235, 4)
DRAWING = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (64, 20), (78, 44), (93, 44), (94, 20), (95, 20),
           BOUNDARY}
PINS = {(67, 16), (68, 16), (64, 16), (122, 16)}
# lvtn, which only a double-height cell draws, over its upper row's n devices
LOW_THRESHOLD = (125, 44)
LABELS = {(67, 5), (68, 5), (64, 5), (64, 59)}



XOR_LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nwell": (64, 20),
}

MAGIC_TIMEOUT = 120


class LayoutError(Exception):
    pass


def pair_name(pair):
    return f"{pair[0]}/{pair[1]}"


# gds reading

def require_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{what} {path} is missing")
    return path


def read_gds(path):
    path = require_file(path, "GDS file")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise LayoutError(f"GDS file {path} does not start with a HEADER record ({path.stat().st_size} bytes)")
    try:
        return gdstk.read_gds(str(path), unit=1e-9)
    except (OSError, MemoryError, RuntimeError, ValueError) as error:
        raise LayoutError(f"GDS file {path} is truncated or garbled: {error}") from error


def gds_units(path):
    path = require_file(path, "GDS file")
    try:
        info = gdstk.gds_info(str(path))
    except (OSError, MemoryError, RuntimeError, ValueError) as error:
        raise LayoutError(f"GDS file {path} is truncated or garbled: {error}") from error
    return info["unit"], info["precision"]


def top_cell(library, name):
    tops = library.top_level()
    names = sorted(cell.name for cell in tops)
    if names != [name]:
        raise LayoutError(f"expected the single top cell {name}, found {names}")
    return tops[0]


# integer geometry, nm

def nanometres(value, where):
    rounded = round(float(value))
    if abs(float(value) - rounded) > 1e-6:
        raise LayoutError(f"{where}: coordinate {float(value)} nm is not a whole database unit")
    return rounded


def vertices(polygon):
    where = f"polygon on {pair_name((polygon.layer, polygon.datatype))}"
    return [(nanometres(x, where), nanometres(y, where)) for x, y in polygon.points]


def as_rectangle(points):
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
        return None
    if any(x1 != x2 and y1 != y2 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1])):
        return None
    return (xs[0], ys[0], xs[1], ys[1])



def flat_polygons(cell):
    return cell.get_polygons(depth=None)


def shapes_on(cell, pair):
    return [vertices(polygon) for polygon in flat_polygons(cell) if (polygon.layer, polygon.datatype) == pair]



# cell checks

def layer_pairs(cell):
    polygons = {(polygon.layer, polygon.datatype) for polygon in flat_polygons(cell)}
    labels = {(label.layer, label.texttype) for label in cell.get_labels(depth=None)}
    return polygons, labels


def boundary_box(cell):
    shapes = shapes_on(cell, BOUNDARY)
    if len(shapes) != 1:
        raise LayoutError(f"expected one boundary shape on {pair_name(BOUNDARY)}, found {len(shapes)}")
    box = as_rectangle(shapes[0])
    if box is None:
        raise LayoutError(f"boundary on {pair_name(BOUNDARY)} is not a rectangle: {shapes[0]}")
    return box


def off_grid(cell, grid=GRID):
    points = []
    for polygon in flat_polygons(cell):
        where = f"{pair_name((polygon.layer, polygon.datatype))} vertex"
        points += [(where, x, y) for x, y in polygon.points]
    for label in cell.get_labels(depth=None):
        where = f"label {label.text} on {pair_name((label.layer, label.texttype))}"
        points.append((where, *label.origin))

    misses = []
    for where, x, y in points:
        try:
            whole = (nanometres(x, where), nanometres(y, where))
        except LayoutError:
            whole = None
        if whole is None or whole[0] % grid or whole[1] % grid:
            misses.append(f"{where} at ({float(x):g}, {float(y):g}) nm")
    return misses



# klayout xor

def read_klayout(path):
    import klayout.db as db

    path = require_file(path, "GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"KLayout cannot read {path}: {error}") from error
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LayoutError(f"{path} has a database unit of {layout.dbu} um, expected 0.001")
    return layout


def layer_region(layout, cell, pair):
    import klayout.db as db

    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def xor_layouts(first_path, second_path, cell_name, layers=XOR_LAYERS, shown=5):
    layouts = [read_klayout(first_path), read_klayout(second_path)]
    cells = []
    for path, layout in zip((first_path, second_path), layouts):
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        cells.append(cell)

    differences = {}
    for name, pair in layers.items():
        first = layer_region(layouts[0], cells[0], pair)
        second = layer_region(layouts[1], cells[1], pair)
        difference = first ^ second
        if not difference.is_empty():
            boxes = [polygon.bbox() for polygon in difference.each()]
            boxes.sort(key=lambda box: (box.bottom, box.left))
            differences[f"{name} {pair_name(pair)}"] = (
                len(boxes), [(box.left, box.bottom, box.right, box.top) for box in boxes[:shown]])
    return differences


def describe_xor(differences):
    lines = []
    for layer, (count, boxes) in differences.items():
        listed = ", ".join(f"({left}, {bottom})-({right}, {top})" for left, bottom, right, top in boxes)
        lines.append(f"{layer}: {count} differing regions, first {listed} nm")
    return "\n".join(lines)


# magic

MAGIC_NOTES = (
    re.compile(r'^"\S+" has a zero timestamp; it should be written out$'),
    re.compile(r"^\s*to establish a correct timestamp\.$"),
    # Magic 8.3.629 prints this for any MASKHINTS property, the kit's tap cell included, and still
    # writes the hinted box whole; a case in test_mag_xor.py reads the box back
    re.compile(r"^Mask-hint property number of values is not divisible by four\.  Truncated\.$"),
)
DONE = "fostr: script done"
# the outer VGND rails of a double-height cell are pieces of one port, which the row above joins
JOINED_PORTS = ("VGND",)
PIECES = re.compile(r'^Feedback #\d+: Label "(\S+)" attached to more than one unconnected node: \S+$')
WARNING_TOTAL = re.compile(r"^Total of (\d+) warnings?\.$")
DEVICE_LINE = re.compile(r"^X\S+ (?:\S+ ){4}(sky130_fd_pr__\S+)\b(.*)$")


def magic_rcfile():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return require_file(root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc", "Magic start-up file")


# Magic's extraction feedback, which `feedback find` prints; each entry must be a label of a port in pieces
def pieces_only(stdout):
    entries = [line for line in stdout.splitlines() if line.startswith("Feedback #")]
    for entry in entries:
        found = PIECES.match(entry)
        if found is None or found.group(1) not in JOINED_PORTS:
            raise LayoutError(f"Magic's extraction reported: {entry}")
    return len(entries)


def run_magic(mag_path, folder, commands, timeout, pieces=False):
    mag_path = require_file(Path(mag_path).resolve(), "Magic file")
    cell = mag_path.stem
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    rcfile = magic_rcfile()

    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / "script.tcl"
    script.write_text(f"load {{{mag_path}}}\n{commands}\nputs stdout {{{DONE}}}\nquit -noprompt\n")

    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    environment = dict(os.environ, PDK_ROOT=str(rcfile.parents[3]))
    try:
        run = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"Magic did not finish {cell} within {timeout} s") from error
    (folder / "magic.stdout").write_text(run.stdout)
    (folder / "magic.stderr").write_text(run.stderr)

    def fail(why):
        tail = "\n".join((run.stdout.splitlines() + run.stderr.splitlines())[-15:])
        raise LayoutError(f"Magic on {mag_path}: {why}\n{tail}")

    # the core writes timestamp 0 to keep its output reproducible, and Magic notes that on stderr
    allowed = pieces_only(run.stdout) if pieces else 0
    complaints = [line for line in run.stderr.splitlines()
                  if line.strip() and not any(note.match(line) for note in MAGIC_NOTES)]
    if allowed:
        complaints = [line for line in complaints
                      if not (WARNING_TOTAL.match(line) and int(WARNING_TOTAL.match(line).group(1)) == allowed)]
    complaints += [line for line in run.stdout.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if run.returncode != 0:
        fail(f"exit code {run.returncode}")
    if complaints:
        fail("errors reported: " + " | ".join(complaints))
    if f"Cell {cell} read from path" not in run.stdout:
        fail(f"cell {cell} was not read")
    if DONE not in run.stdout.splitlines():
        fail("the script stopped before its end")
    return folder, fail


def magic_gds(mag_path, folder, timeout=MAGIC_TIMEOUT):
    output = Path(folder).resolve() / f"{Path(mag_path).stem}.gds"
    _, fail = run_magic(mag_path, folder, f"gds write {{{output}}}", timeout)
    if not output.is_file() or output.stat().st_size == 0:
        fail(f"no GDS written at {output}")
    return output


def device_sizes(text, where):
    sizes = {}
    for word in text.split():
        key, _, value = word.partition("=")
        if key in ("w", "l", "m"):
            try:
                sizes[key] = float(value)
            except ValueError:
                raise LayoutError(f"{where}: cannot read {word!r}") from None
    if "w" not in sizes or "l" not in sizes:
        raise LayoutError(f"{where}: a device without w or l")
    return sizes


# each device of the .mag as Magic extracts it: (model, w, l) in um, one entry a finger
def magic_devices(mag_path, folder, timeout=MAGIC_TIMEOUT):
    netlist = Path(folder).resolve() / "devices.spice"
    listing = "for {set entry 1} {$entry <= [feedback count]} {incr entry} {feedback find $entry}"
    folder, fail = run_magic(mag_path, folder,
                             f"extract path {{{Path(folder).resolve()}}}\nextract all\n{listing}\next2spice lvs\n"
                             f"ext2spice -o {{{netlist}}}", timeout, pieces=True)
    if not netlist.is_file():
        fail(f"no netlist written at {netlist}")
    devices = []
    for number, line in enumerate(netlist.read_text().splitlines(), 1):
        found = DEVICE_LINE.match(line)
        if found:
            sizes = device_sizes(found.group(2), f"{netlist}:{number}")
            devices.append((found.group(1), round(sizes["w"], 4), round(sizes["l"], 4)))
        elif line.startswith(("X", "M")):
            raise LayoutError(f"{netlist}:{number}: cannot read the device {line!r}")
    return sorted(devices)


# the hand schematic's devices, one entry a finger where m says so
def schematic_devices(path, cell):
    path = require_file(path, "schematic")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return sorted(devices)
        elif inside and words and words[0].upper().startswith("X"):
            if len(words) < 6:
                raise LayoutError(f"{path}:{number}: cannot read the device {line!r}")
            sizes = device_sizes(" ".join(words[6:]), f"{path}:{number}")
            count = sizes.get("m", 1)
            if count != int(count) or count < 1:
                raise LayoutError(f"{path}:{number}: m={count} is not a whole count")
            devices += [(words[5], round(sizes["w"], 4), round(sizes["l"], 4))] * int(count)
    raise LayoutError(f"{path} has no complete .subckt {cell}")
