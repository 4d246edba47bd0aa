#!/usr/bin/env python3
import argparse
import re
import sys
import traceback
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

TAP_MASTER = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ROW_SITE = "unithd"
TAP_WIDTH_UM = Fraction("0.46")
TAP_PITCH_UM = Fraction("27.6")
TAP_REACH_UM = Fraction("13.8")

ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
PLACEMENTS = {"PLACED", "FIXED", "COVER", "LOCKED"}
SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES",
            "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS"}

# a tap keeps the rails of its row only when it is mirrored about x exactly as the row is
UNFLIPPED = {"N", "FN"}
FLIPPED = {"S", "FS"}

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|\S+')


class DefError(Exception):
    pass


@dataclass
class Row:
    name: str
    x: int
    y: int
    orientation: str
    sites: int
    step: int
    taps: list = field(default_factory=list)

    @property
    def end(self):
        return self.x + self.sites * self.step


@dataclass
class Tap:
    name: str
    status: str
    x: int = 0
    y: int = 0
    orientation: str = ""


# reading

def words_of(text):
    words = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            if match.group().startswith("#"):
                break
            words.append((number, match.group()))
    return words


def statement(words, position):
    start = position
    while position < len(words) and words[position][1] != ";":
        position += 1
    if position == len(words):
        raise DefError(f"line {words[start][0]}: statement has no closing ';'")
    return [word for _, word in words[start:position]], position + 1


def integer(text, line, what):
    try:
        return int(text)
    except ValueError:
        raise DefError(f"line {line}: cannot parse {what} '{text}'") from None


def parse_row(body, line):
    text = " ".join(body)
    if len(body) < 5 or body[4] not in ORIENTATIONS:
        raise DefError(f"line {line}: cannot parse ROW {text}")
    name, site = body[0], body[1]
    x, y = integer(body[2], line, "ROW x"), integer(body[3], line, "ROW y")
    orientation = body[4]

    rest = body[5:]
    sites = rows = None
    step = (None, None)
    if rest[:1] == ["DO"]:
        if len(rest) < 4 or rest[2] != "BY":
            raise DefError(f"line {line}: cannot parse ROW {text}")
        sites, rows = integer(rest[1], line, "ROW count"), integer(rest[3], line, "ROW count")
        rest = rest[4:]
        if rest[:1] == ["STEP"]:
            if len(rest) < 3:
                raise DefError(f"line {line}: cannot parse ROW {text}")
            step = integer(rest[1], line, "ROW step"), integer(rest[2], line, "ROW step")
            rest = rest[3:]
    if rest and rest[0] != "+":
        raise DefError(f"line {line}: cannot parse ROW {text}")

    if site != ROW_SITE:
        return None
    if sites is None or step[0] is None or rows != 1 or step[1] != 0 or sites < 1 or step[0] <= 0:
        raise DefError(f"line {line}: {ROW_SITE} row {name} is not of the form DO n BY 1 STEP sx 0")
    if orientation not in UNFLIPPED | FLIPPED:
        raise DefError(f"line {line}: {ROW_SITE} row {name} has orientation {orientation}")
    return Row(name, x, y, orientation, sites, step[0])


def parse_component(body, line):
    text = " ".join(body)
    if len(body) < 3 or body[0] != "-" or body[1] == "+" or body[2] == "+":
        raise DefError(f"line {line}: cannot parse component {text}")
    if len(body) > 3 and body[3] != "+":
        raise DefError(f"line {line}: cannot parse component {text}")

    options = []
    for word in body[3:]:
        if word == "+":
            options.append([])
        else:
            options[-1].append(word)

    tap = Tap(body[1], "UNPLACED")
    placements = 0
    for option in options:
        if not option:
            raise DefError(f"line {line}: cannot parse component {text}")
        keyword = option[0]
        if keyword in PLACEMENTS:
            if len(option) != 6 or option[1] != "(" or option[4] != ")" or option[5] not in ORIENTATIONS:
                raise DefError(f"line {line}: cannot parse the placement of {body[1]}")
            tap = Tap(body[1], keyword, integer(option[2], line, "x"), integer(option[3], line, "y"), option[5])
            placements += 1
        elif keyword == "UNPLACED":
            placements += 1
    if placements > 1:
        raise DefError(f"line {line}: {body[1]} has more than one placement")
    return body[2], tap


def read_components(words, position):
    header, position = statement(words, position)
    if len(header) != 2:
        raise DefError(f"line {words[position - 1][0]}: cannot parse {' '.join(header)}")
    declared = integer(header[1], words[position - 1][0], "COMPONENTS count")

    read = 0
    taps = []
    while True:
        if position >= len(words):
            raise DefError("COMPONENTS has no END COMPONENTS")
        line, word = words[position]
        if word == "END":
            if position + 1 >= len(words) or words[position + 1][1] != "COMPONENTS":
                raise DefError(f"line {line}: END without COMPONENTS inside COMPONENTS")
            position += 2
            break
        body, position = statement(words, position)
        master, tap = parse_component(body, line)
        read += 1
        if master == TAP_MASTER:
            taps.append(tap)

    if read != declared:
        raise DefError(f"COMPONENTS declares {declared} components, {read} were read")
    return taps, position


def skip_section(words, position, keyword):
    line = words[position][0]
    for index in range(position + 1, len(words) - 1):
        if words[index][1] == "END" and words[index + 1][1] == keyword:
            return index + 2
    raise DefError(f"line {line}: {keyword} has no END {keyword}")


def read_def(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DefError(f"cannot read {path}: {error}") from None
    words = words_of(text)

    units = None
    rows = []
    taps = None
    position = 0
    while position < len(words):
        line, word = words[position]
        if word == "END":
            if position + 1 < len(words) and words[position + 1][1] == "DESIGN":
                break
            raise DefError(f"line {line}: unexpected END")
        elif word == "BEGINEXT":
            while position < len(words) and words[position][1] != "ENDEXT":
                position += 1
            if position == len(words):
                raise DefError(f"line {line}: BEGINEXT has no ENDEXT")
            position += 1
        elif word in SECTIONS:
            position = skip_section(words, position, word)
        elif word == "COMPONENTS":
            if taps is not None:
                raise DefError(f"line {line}: second COMPONENTS section")
            taps, position = read_components(words, position)
        else:
            body, position = statement(words, position)
            if word == "UNITS":
                if len(body) != 4 or body[1:3] != ["DISTANCE", "MICRONS"]:
                    raise DefError(f"line {line}: cannot parse {' '.join(body)}")
                units = integer(body[3], line, "UNITS")
                if units <= 0:
                    raise DefError(f"line {line}: UNITS DISTANCE MICRONS must be positive")
            elif word == "ROW":
                row = parse_row(body[1:], line)
                if row is not None:
                    rows.append(row)

    if units is None:
        raise DefError("no UNITS DISTANCE MICRONS")
    if not rows:
        raise DefError(f"no {ROW_SITE} rows")
    if taps is None:
        raise DefError("no COMPONENTS section")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DefError("two rows share a name")
    heights = [row.y for row in rows]
    if len(set(heights)) != len(heights):
        raise DefError(f"two {ROW_SITE} rows share a y, so rows cannot be paired by height")
    return units, sorted(rows, key=lambda row: row.y), taps


# checks

class Checker:
    def __init__(self, units):
        self.units = units
        self.width = TAP_WIDTH_UM * units
        self.pitch = TAP_PITCH_UM * units
        self.reach = TAP_REACH_UM * units

    def um(self, value):
        text = f"{float(Fraction(value) / self.units):.4f}".rstrip("0").rstrip(".")
        return "0" if text == "-0" else text

    def positions(self, row):
        if not row.taps:
            return "no taps"
        return "taps at x " + " ".join(self.um(x) for x in sorted(tap.x for tap in row.taps)) + " um"

    def row_problems(self, row):
        problems = []
        if not row.taps:
            return [f"{row.name} needs at least one tap"]

        for tap in row.taps:
            offset = tap.x - row.x
            if offset < 0 or tap.x + self.width > row.end:
                problems.append(f"{tap.name} at x {self.um(tap.x)} um is outside {row.name}")
            elif offset % row.step:
                problems.append(f"{tap.name} at x {self.um(tap.x)} um is off the site grid of {row.name}")
            allowed = UNFLIPPED if row.orientation in UNFLIPPED else FLIPPED
            if tap.orientation not in allowed:
                problems.append(f"{tap.name} is {tap.orientation} in {row.name}, a {row.orientation} row")

        xs = sorted(tap.x for tap in row.taps)
        centres = [x + self.width / 2 for x in xs]
        start = centres[0] - row.x
        if start > self.reach:
            problems.append(f"{row.name} first tap centre is {self.um(start)} um from the row start, "
                            f"over {self.um(self.reach)} um")
        end = row.end - centres[-1]
        if end > self.reach:
            problems.append(f"{row.name} last tap centre is {self.um(end)} um from the row end, "
                            f"over {self.um(self.reach)} um")
        for left, right in zip(xs, xs[1:]):
            if right - left < self.width:
                problems.append(f"{row.name} taps at x {self.um(left)} and {self.um(right)} um overlap")
            elif right - left > self.pitch:
                problems.append(f"{row.name} taps at x {self.um(left)} and {self.um(right)} um are "
                                f"{self.um(right - left)} um apart, over {self.um(self.pitch)} um")
        return problems

    def widest_gap(self, row):
        xs = sorted(tap.x for tap in row.taps)
        return max((right - left for left, right in zip(xs, xs[1:])), default=None)

    def summary(self, row):
        gap = self.widest_gap(row)
        gap_text = f"widest gap {self.um(gap)} um" if gap is not None else "no gap"
        xs = sorted(tap.x for tap in row.taps)
        start = xs[0] + self.width / 2 - row.x
        end = row.end - xs[-1] - self.width / 2
        return f"{gap_text}, reach {self.um(start)} um at the start and {self.um(end)} um at the end"

    def check_pair(self, bottom, top):
        problems = []
        if bottom.orientation != "N" or top.orientation != "FS":
            problems.append(f"pair is {bottom.orientation} below {top.orientation}, not N below FS")
        problems += self.row_problems(bottom) + self.row_problems(top)

        bottom_xs = {tap.x for tap in bottom.taps}
        top_xs = {tap.x for tap in top.taps}
        for row, extra in ((bottom, bottom_xs - top_xs), (top, top_xs - bottom_xs)):
            if extra:
                listed = " ".join(self.um(x) for x in sorted(extra))
                problems.append(f"tap x {listed} um only in {row.name}")
        if bottom_xs == top_xs and len(bottom.taps) != len(top.taps):
            problems.append(f"{bottom.name} and {top.name} hold different numbers of taps at the same x")

        label = f"{bottom.name} {bottom.orientation} + {top.name} {top.orientation}"
        if problems:
            return False, (f"{label}: FAIL, {bottom.name} {self.positions(bottom)}, "
                           f"{top.name} {self.positions(top)}, " + ", ".join(problems))
        return True, f"{label}: pass, {self.positions(bottom)} in both rows, " + self.summary(bottom)

    def check_alone(self, row):
        problems = self.row_problems(row)
        label = f"{row.name} {row.orientation} (top row without a partner, checked alone)"
        if problems:
            return False, f"{label}: FAIL, {self.positions(row)}, " + ", ".join(problems)
        return True, f"{label}: pass, {self.positions(row)}, " + self.summary(row)


def check(units, rows, taps):
    checker = Checker(units)
    lines = []
    healthy = True
    by_height = {row.y: row for row in rows}

    for tap in taps:
        if tap.status == "UNPLACED":
            lines.append(f"{tap.name}: FAIL, not placed")
            healthy = False
        elif tap.y in by_height:
            by_height[tap.y].taps.append(tap)
        else:
            lines.append(f"{tap.name} at ({checker.um(tap.x)}, {checker.um(tap.y)}) um: FAIL, "
                         f"on no {ROW_SITE} row")
            healthy = False

    # pairs from the bottom, the odd top row on its own
    for index in range(0, len(rows), 2):
        if index + 1 < len(rows):
            passed, line = checker.check_pair(rows[index], rows[index + 1])
        else:
            passed, line = checker.check_alone(rows[index])
        lines.append(line)
        healthy = healthy and passed

    lines.append(f"{len(rows)} {ROW_SITE} rows, {len(taps)} taps: {'pass' if healthy else 'FAIL'}")
    return healthy, lines


def main():
    parser = argparse.ArgumentParser(description=f"Check the {TAP_MASTER} taps of a routed block's DEF.")
    parser.add_argument("def_file", help="DEF written by the flow (6_final.def)")
    arguments = parser.parse_args()

    try:
        units, rows, taps = read_def(arguments.def_file)
        healthy, lines = check(units, rows, taps)
    except DefError as error:
        print(f"check_taps: {arguments.def_file}: {error}", file=sys.stderr)
        return 2
    except Exception:
        # a crash would otherwise leave Python's exit status 1, which reads as a judged failure
        traceback.print_exc()
        return 2

    print("\n".join(lines))
    return 0 if healthy else 1


if __name__ == "__main__":
    sys.exit(main())
