import math
import os
import re
import string
import subprocess
import tomllib
from pathlib import Path

# ngspice reads .spiceinit from the working folder before the deck; sky130 decks need the hsa mode
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class StudyError(Exception):
    pass


def models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    return kit / "libs.tech" / "combined" / "sky130.lib.spice"


def load_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from error

    corners = data.get("corner", [])
    if not corners:
        raise StudyError(f"{path}: no corners")
    for corner in corners:
        missing = {"name", "process", "vdd", "temp"} - corner.keys()
        if missing:
            raise StudyError(f"{path}: corner {corner.get('name', '?')} lacks {', '.join(sorted(missing))}")
    return corners


# the kit's corner names: tt_025C_1v80, ff_n40C_1v95
def point_name(process, temp, vdd):
    degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{process}_{degrees}C_{vdd:.2f}".replace(".", "v")


# every corner at its own temperature, and again at each temperature that a row names in its at table;
# each point lists the rows that hold there
def spread_points(corners, rows):
    points = {}
    for corner in corners:
        for row in rows:
            at = row.get("at", {})
            unknown = set(at) - {"temp"}
            if unknown:
                raise StudyError(f"row {row['name']} varies {', '.join(sorted(unknown))}, which the studies do not")
            temps = at.get("temp", [corner["temp"]])
            if not isinstance(temps, list) or not temps or not all(isinstance(t, int) for t in temps):
                raise StudyError(f"row {row['name']}: at.temp must be a list of whole degrees")
            for temp in temps:
                key = (corner["name"], temp)
                if key not in points:
                    points[key] = {"name": point_name(corner["process"], temp, corner["vdd"]),
                                   "corner": corner["name"], "process": corner["process"],
                                   "vdd": corner["vdd"], "temp": temp, "rows": []}
                points[key]["rows"].append(row["name"])
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    return sorted(points.values(), key=lambda point: (order[point["corner"]], point["temp"]))

# the points of the rows whose figures belong to one bench
def group_points(path, group):
    corners = load_corners(path)
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from error
    rows = [spec for spec in data.get("spec", []) if spec.get("figure", "").startswith(group + ".")]
    if not rows:
        raise StudyError(f"{path}: no {group} rows")
    try:
        return spread_points(corners, rows)
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None


# one kit cell's schematic, cut from the library's netlist
def kit_cell(name, folder):
    library = models().parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise StudyError(f"{library}: cannot read the kit's netlists ({error.strerror})") from None
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"{library}: no subcircuit {name}")
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(match.group(0) + "\n")
    return path


# a bench without its title line and .end, to be run under another header
def deck_body(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the bench ({error.strerror})") from error
    if not lines or not lines[0].startswith("*"):
        raise StudyError(f"{path}: no title line")
    if lines[-1].strip().lower() != ".end":
        raise StudyError(f"{path}: the deck does not end with .end")
    return "\n".join(lines[1:-1])


# a whitespace table as wrdata writes it: one header line, then rows of finite numbers
def read_table(path, header, noun):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the {noun} ({error.strerror})") from error

    if not lines or lines[0].split() != header:
        raise StudyError(f"{path}:1: expected the header '{' '.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = tuple(float(field) for field in line.split())
            if len(values) != len(header) or not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot parse {line!r}") from None
        rows.append(values)
    if len(rows) < 2:
        raise StudyError(f"{path}: fewer than two rows")
    return rows


# a table of samples in time, which ngspice may end with the last breakpoint written twice
def read_waveform(path, header):
    rows = read_table(path, header, "waveform")
    for number, (before, after) in enumerate(zip(rows, rows[1:]), start=3):
        if after[0] < before[0]:
            raise StudyError(f"{path}:{number}: time goes back from {before[0]:.8g} s to {after[0]:.8g} s")
    return rows


# rows where the last column crosses the level, interpolated in every column, with +1 rising and -1 falling
def crossings(rows, level):
    found = []
    for before, after in zip(rows, rows[1:]):
        if before[-1] >= level > after[-1]:
            direction = -1
        elif before[-1] < level <= after[-1]:
            direction = 1
        else:
            continue
        fraction = (level - before[-1]) / (after[-1] - before[-1])
        found.append((tuple(a + fraction * (b - a) for a, b in zip(before, after)), direction))
    return found



# one batch run in its own folder; the log lands beside the deck
def run_ngspice(folder, deck, text, label, spiceinit=SPICEINIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    # ngspice reads .spiceinit from the working folder before the deck
    (folder / ".spiceinit").write_text(spiceinit)
    log = folder / "ngspice.log"
    with open(log, "w") as output:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise StudyError("ngspice is not on PATH") from None
    if status != 0:
        raise StudyError(f"{label}: ngspice exited with {status}, see {log}")
    return log.read_text()


# an ngspice line that voids a run, unless it is a measure that a search expects to fail
ERROR_LINE = re.compile(r"^\s*(Error|Fatal)\b|^error:|simulation\(s\) aborted|Timestep too small")
FAILED_MEASURE = re.compile(r"^\s*(Error: measure\s|meas\S*\s.*failed!$)")


# decks use %name, because ngspice's own syntax is full of $ and braces
class Deck(string.Template):
    delimiter = "%"


def fill_deck(path, **values):
    try:
        return Deck(Path(path).read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise StudyError(f"{Path(path).name}: cannot fill in {error}") from None

