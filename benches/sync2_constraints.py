#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "fostr__schmitt_sync2_1"
PIN = "A"
CLOCK = "CLK"
SIZE = 3
MIDDLE = 1

# a 20-80% slew over a full rail-to-rail ramp, as the characteriser takes it
SLEW_SHARE = 0.6

# judgement: push-out, share of a constraint taken away, and distance of a settled level from its rail
PUSH_OUT = 1.1
SHORT = 0.3
SETTLED = 0.1

# prelude, offsets and watch, ns
FAST_SLEW = 0.01
PULSE = 3.0
FIRST_PULSE = 1.0
READY = FIRST_PULSE + 4 * PULSE
LEAD = 0.05
FAR = 3.0
WINDOW = 4.0
MAX_STEP = 0.01

Q_LOAD = "0.5f"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERROR_LINE = re.compile(r"^\s*(Error|Fatal)\b|^error:|simulation\(s\) aborted|Timestep too small", re.IGNORECASE)
COLUMNS = ("time", "a", "clk", "q1", "q")


class BenchError(Exception):
    pass


# liberty

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)


@dataclass
class Group:
    kind: str
    names: tuple
    line: int
    attributes: dict
    complex_attributes: dict
    groups: list

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = []
        line, position = 1, 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if match is None:
                raise BenchError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
            if match.lastgroup in ("string", "punctuation", "word"):
                self.tokens.append((match.lastgroup, match.group(), line))
            line += match.group().count("\n")
            position = match.end()
        self.position = 0

    def take(self, expected):
        if self.position >= len(self.tokens):
            raise BenchError(f"{self.source}: the text ends where {expected} is expected")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def fail(self, token, expected):
        raise BenchError(f"{self.source}:{token[2]}: expected {expected}, found {token[1]!r}")

    def value(self, expected):
        token = self.take(expected)
        if token[0] == "string":
            return token[1][1:-1]
        if token[0] != "word":
            self.fail(token, expected)
        return token[1]

    def mark(self, marks, expected):
        token = self.take(expected)
        if token[0] != "punctuation" or token[1] not in marks:
            self.fail(token, expected)
        return token[1]

    def statement(self, parent):
        token = self.take("a statement")
        if token[0] != "word":
            self.fail(token, "an attribute or a group")
        name = token[1]
        if self.mark(":(", f"':' or '(' after {name}") == ":":
            parent.attributes.setdefault(name, []).append(self.value(f"the value of {name}"))
            self.mark(";", f"';' after the value of {name}")
            return

        names = []
        if self.position < len(self.tokens) and self.tokens[self.position][1] == ")":
            self.position += 1
        else:
            while True:
                names.append(self.value(f"an argument of {name}"))
                if self.mark(",)", f"',' or ')' in {name}") == ")":
                    break
        if self.mark(";{", f"';' or '{{' after {name} (...)") == ";":
            parent.complex_attributes.setdefault(name, []).append(tuple(names))
            return

        group = Group(name, tuple(names), token[2], {}, {}, [])
        while True:
            if self.position >= len(self.tokens):
                raise BenchError(f"{self.source}: {name} ({', '.join(names)}) from line {token[2]} is not closed")
            if self.tokens[self.position][1] == "}":
                self.position += 1
                break
            self.statement(group)
        parent.groups.append(group)

    def library(self):
        top = Group("file", (), 1, {}, {}, [])
        self.statement(top)
        if len(top.groups) != 1 or top.groups[0].kind != "library":
            raise BenchError(f"{self.source}: the file does not begin with a library group")
        if self.position < len(self.tokens):
            raise BenchError(f"{self.source}:{self.tokens[self.position][2]}: text follows the library's closing brace")
        return top.groups[0]


def read_liberty(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the Liberty file ({error})") from None
    return Parser(text, str(path)).library()


def one(groups, what):
    if not groups:
        raise BenchError(f"no {what}")
    if len(groups) > 1:
        raise BenchError(f"{what} is given {len(groups)} times")
    return groups[0]


def attribute(group, name, what):
    values = group.attributes.get(name, [])
    if len(values) != 1:
        raise BenchError(f"{what} sets {name} {len(values)} times, not once")
    return values[0]


def numbers(text, what):
    try:
        values = [float(entry) for entry in text.split(",")]
    except ValueError:
        raise BenchError(f"{what}: cannot read {text!r} as numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{what}: {text!r} holds a value that is not finite")
    return values


def index(table, template, name, what):
    found = table.complex_attributes.get(name) or template.complex_attributes.get(name)
    if not found or len(found) != 1 or len(found[0]) != 1:
        raise BenchError(f"{what}: {name} must be given once, as one quoted list")
    values = numbers(found[0][0], f"{what}, {name}")
    if len(values) != SIZE:
        raise BenchError(f"{what}: {name} holds {len(values)} entries, not {SIZE}")
    return values


@dataclass(frozen=True)
class Constraint:
    value: float       # ns, at the middle grid point
    clock_slew: float  # ns
    data_slew: float   # ns


# the middle point of one constraint table; the template's variables tell which index is the clock's slew
def middle_point(library, table, what):
    if not table.names:
        raise BenchError(f"{what} names no template")
    template = one(library.children("lu_table_template", table.names[0]), f'lu_table_template "{table.names[0]}"')
    variables = (attribute(template, "variable_1", what + " template"), attribute(template, "variable_2", what + " template"))
    if sorted(variables) != ["constrained_pin_transition", "related_pin_transition"]:
        raise BenchError(f"{what}: the template's variables are {', '.join(variables)}, not the two pin transitions")
    indexes = [index(table, template, name, what) for name in ("index_1", "index_2")]
    rows = table.complex_attributes.get("values")
    if not rows or len(rows) != 1:
        raise BenchError(f"{what} has no values")
    if len(rows[0]) != SIZE:
        raise BenchError(f"{what} holds {len(rows[0])} rows of values, not {SIZE}")
    values = [numbers(row, f"{what}, row {number}") for number, row in enumerate(rows[0], start=1)]
    if any(len(row) != SIZE for row in values):
        raise BenchError(f"{what} holds a row without {SIZE} values")
    slews = dict(zip(variables, (indexes[0][MIDDLE], indexes[1][MIDDLE])))
    if min(slews.values()) <= 0:
        raise BenchError(f"{what}: the middle slews must be positive")
    return Constraint(values[MIDDLE][MIDDLE], slews["related_pin_transition"], slews["constrained_pin_transition"])


# (timing type, A rises) -> Constraint
def constraints(library):
    unit = library.attributes.get("time_unit", ["1ns"])
    if unit != ["1ns"]:
        raise BenchError(f"the library's time_unit is {', '.join(unit)}, not 1ns")
    cell = one(library.children("cell", CELL), f'cell "{CELL}"')
    pin = one(cell.children("pin", PIN), f'pin "{PIN}" in cell "{CELL}"')
    found = {}
    for kind in ("setup_rising", "hold_rising"):
        arcs = [arc for arc in pin.children("timing")
                if CLOCK in " ".join(arc.attributes.get("related_pin", [])).split()
                and arc.attributes.get("timing_type") == [kind]]
        arc = one(arcs, f"{kind} arc from {CLOCK} on pin {PIN} of {CELL}")
        for rises, table in ((True, "rise_constraint"), (False, "fall_constraint")):
            what = f"{table} of the {kind} arc of {CELL}/{PIN}"
            found[kind, rises] = middle_point(library, one(arc.children(table), what), what)
    return found


# stimulus

class Wave:
    def __init__(self, level, vdd):
        self.vdd = vdd
        self.points = [(0.0, level)]

    def add(self, at, level):
        last = self.points[-1]
        if at <= last[0]:
            raise BenchError(f"a source's edges overlap: a point at {at:.4f} ns follows one at {last[0]:.4f} ns")
        self.points.append((at, level))

    # a ramp centred on at, whose 20-80% time is slew for a full swing
    def to(self, at, slew, level):
        ramp = slew / SLEW_SHARE * abs(level - self.points[-1][1]) / self.vdd
        if ramp == 0:
            return self
        self.add(at - ramp / 2, self.points[-1][1])
        self.add(at + ramp / 2, level)
        return self

    def pwl(self):
        return " ".join(f"{time * 1e-9:.12g} {level:.9g}" for time, level in self.points)


@dataclass
class Probe:
    a: Wave
    clock: Wave
    edge: float      # ns, CLK's first rising 50% point
    window: float    # ns, the end of q1's watch, where CLK's second rising edge begins
    stop: float      # ns
    start: int       # A's level, q1 and Q through the prelude
    expected: int    # q1 after the first edge and Q after the second


# A changes offset before CLK's 50% point (setup) or offset after it (hold); rises is the edge at the offset
def probe(kind, rises, offset, constraint, vdd):
    clock_ramp = constraint.clock_slew / SLEW_SHARE
    data_ramp = constraint.data_slew / SLEW_SHARE
    changed = 1 if rises else 0
    far = (clock_ramp + data_ramp) / 2 + FAR
    if kind == "setup_rising":
        start, expected = 1 - changed, changed
        events = [(-offset, changed)]
    else:
        # the prelude loads the level that A changes back to, so that the first edge must switch q1
        start, expected = changed, 1 - changed
        events = [(-max(far, data_ramp + FAR - offset), expected), (offset, changed)]

    edge = READY + LEAD + max([clock_ramp / 2] + [data_ramp / 2 - at for at, _ in events])
    high = clock_ramp + WINDOW
    second = edge + 2 * high

    clock = Wave(0.0, vdd)
    for rise in (FIRST_PULSE, FIRST_PULSE + 2 * PULSE):
        clock.to(rise, FAST_SLEW, vdd).to(rise + PULSE, FAST_SLEW, 0.0)
    clock.to(edge, constraint.clock_slew, vdd).to(edge + high, constraint.clock_slew, 0.0)
    clock.to(second, constraint.clock_slew, vdd)
    a = Wave(start * vdd, vdd)
    for at, level in events:
        a.to(edge + at, constraint.data_slew, level * vdd)
    return Probe(a, clock, edge, second - clock_ramp / 2, second + high - clock_ramp / 2, start, expected)


def short_of(value):
    return value - SHORT * abs(value)


def far_offset(constraint):
    return (constraint.clock_slew + constraint.data_slew) / (2 * SLEW_SHARE) + FAR


# simulation

DECK = """* {cell} {label} at {corner}
.include "{header}"
.include "{netlist}"
.option method=gear klu

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl({a})
vclk clk 0 pwl({clock})
xdut a clk vgnd vgnd vpwr vpwr q {cell}
cq q 0 {load}

.control
tran 1p {stop} 0 {step}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt v(a) v(clk) v(xdut.q1) v(q)
.endc
.end
"""


@dataclass
class Setting:
    folder: Path
    header: str
    netlist: str
    corner: str
    vdd: float


def simulate(setting, label, probe):
    folder = setting.folder / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(DECK.format(
        cell=CELL, label=label, corner=setting.corner, header=setting.header, netlist=setting.netlist,
        vdd=f"{setting.vdd:.9g}", a=probe.a.pwl(), clock=probe.clock.pwl(), load=Q_LOAD,
        stop=f"{probe.stop * 1e-9:.12g}", step=f"{MAX_STEP * 1e-9:.12g}"))
    log = folder / "deck.log"
    with open(log, "w") as output:
        try:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
    if status != 0:
        raise BenchError(f"{label}: ngspice exited with {status}, see {log}")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"{label}: {errors[0]} (see {log})")
    rows = read_wave(wave)
    if rows[-1][0] < probe.stop * (1 - 1e-6):
        raise BenchError(f"{wave}: the transient stopped at {rows[-1][0]:.4f} ns, short of {probe.stop:.4f} ns")
    return rows


# rows of time in ns and the voltages of COLUMNS
def read_wave(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the waveform ({error.strerror})") from None
    if not lines or len(lines[0].split()) != len(COLUMNS) or lines[0].split()[0] != "time":
        raise BenchError(f"{path}:1: expected a header of {len(COLUMNS)} columns starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
            if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot parse {line!r}") from None
        if rows and values[0] * 1e9 < rows[-1][0]:
            raise BenchError(f"{path}:{number}: time goes back")
        rows.append((values[0] * 1e9, *values[1:]))
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    return rows


def value_at(rows, column, at):
    # the transient's last point may fall a rounding error short of its stop
    if rows[-1][0] < at <= rows[-1][0] * (1 + 1e-6):
        return rows[-1][column]
    for before, after in zip(rows, rows[1:]):
        if before[0] <= at <= after[0]:
            if after[0] == before[0]:
                return after[column]
            share = (at - before[0]) / (after[0] - before[0])
            return before[column] + share * (after[column] - before[column])
    raise BenchError(f"the waveform does not reach {at:.4f} ns")


def last_crossing(rows, column, level, start, end):
    found = None
    for before, after in zip(rows, rows[1:]):
        if after[0] < start or before[0] > end:
            continue
        if (before[column] - level) * (after[column] - level) < 0 or (after[column] == level != before[column]):
            share = (level - before[column]) / (after[column] - before[column])
            found = before[0] + share * (after[0] - before[0])
    return found


# judgement

def level(value, vdd):
    if value > (1 - SETTLED) * vdd:
        return 1
    if value < SETTLED * vdd:
        return 0
    return None


@dataclass(frozen=True)
class Outcome:
    q1_end: float
    q1_delay: float | None  # ns from CLK's 50% point to q1's last crossing of VDD/2
    q_end: float


def outcome(rows, probe, vdd):
    ready = value_at(rows, 3, READY), value_at(rows, 4, READY)
    if any(level(value, vdd) != probe.start for value in ready):
        raise BenchError(f"the prelude left q1 at {ready[0]:.3f} V and Q at {ready[1]:.3f} V, not at {probe.start}")
    crossing = last_crossing(rows, 3, vdd / 2, READY, probe.window)
    return Outcome(value_at(rows, 3, probe.window), None if crossing is None else crossing - probe.edge,
                   value_at(rows, 4, probe.stop))


def stores(result, expected, vdd):
    return level(result.q_end, vdd) == expected


def pushed_out(delay, reference):
    return delay > PUSH_OUT * reference


def disturbed(result, expected, reference, vdd):
    if level(result.q1_end, vdd) != expected or result.q1_delay is None:
        return True
    return pushed_out(result.q1_delay, reference)


def all_hold(flags):
    flags = list(flags)
    if not flags:
        raise BenchError("nothing to judge")
    return int(all(flags))


def reference_delay(result, expected, vdd, label):
    if level(result.q1_end, vdd) != expected or result.q1_delay is None or not result.q1_delay > 0:
        raise BenchError(f"{label}: with A far from the edge q1 does not switch to {expected} after CLK")
    if not stores(result, expected, vdd):
        raise BenchError(f"{label}: with A far from the edge Q is not {expected} after two CLK edges")
    return result.q1_delay


CASES = (("setup_rising", True, "setup_rise"), ("setup_rising", False, "setup_fall"),
         ("hold_rising", True, "hold_rise"), ("hold_rising", False, "hold_fall"))


def judge(setting, table):
    stored, disturbances = [], []
    for kind, rises, name in CASES:
        constraint = table[kind, rises]
        results = {}
        for label, offset in (("reference", far_offset(constraint)), ("table", constraint.value),
                              ("short", short_of(constraint.value))):
            shape = probe(kind, rises, offset, constraint, setting.vdd)
            results[label] = outcome(simulate(setting, f"{name}_{label}", shape), shape, setting.vdd)
        expected = shape.expected
        reference = reference_delay(results["reference"], expected, setting.vdd, f"{name}_reference")
        short = results["short"]
        stored.append(stores(results["table"], expected, setting.vdd))
        disturbances.append(disturbed(short, expected, reference, setting.vdd))

        if level(short.q1_end, setting.vdd) != expected or short.q1_delay is None:
            seen = f"q1 ends at {short.q1_end:.3f} V, not at {expected}"
        else:
            seen = (f"q1 switches {short.q1_delay * 1e3:.1f} ps after CLK, against {reference * 1e3:.1f} ps with A far "
                    f"from the edge ({100 * (short.q1_delay / reference - 1):+.1f}%)")
        print(f"{name}: {constraint.value:.4f} ns at CLK slew {constraint.clock_slew:g} ns and A slew "
              f"{constraint.data_slew:g} ns, where Q ends at {results['table'].q_end:.3f} V and "
              f"{'holds' if stored[-1] else 'misses'} {expected}; 30% short, at {short_of(constraint.value):.4f} ns, "
              f"{seen}, so {'disturbed' if disturbances[-1] else 'undisturbed'}")
    return all_hold(stored), all_hold(disturbances)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"setup and hold of {CELL} at the middle point of its Liberty")
    parser.add_argument("--liberty", default="lib/fostr__{corner}.lib", help="{corner} stands for $SIGNOFF_CORNER")
    args = parser.parse_args(argv)
    try:
        corner = environment("SIGNOFF_CORNER")
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
        # ngspice runs in a folder of its own, so every path is made absolute
        setting = Setting(Path(environment("SIGNOFF_DIR")).resolve(), str(Path(environment("SIGNOFF_HEADER")).resolve()),
                          str(Path(environment("SIGNOFF_NETLIST")).resolve()), corner, vdd)
        table = constraints(read_liberty(args.liberty.replace("{corner}", corner)))
        stores_at_table, disturbed_short = judge(setting, table)
    except BenchError as error:
        print(f"sync2_constraints: {error}", file=sys.stderr)
        return 1
    print(f"stores_at_table = {stores_at_table}")
    print(f"disturbed_short = {disturbed_short}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
