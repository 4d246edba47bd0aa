#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(REPOSITORY / "tests" / "python"))
from common import ERROR_LINE, FAILED_MEASURE, StudyError, fill_deck, models, run_ngspice  # noqa: E402
from liberty_tables import LibertyError, read_liberty, timing_table  # noqa: E402

CELL = "sky130_fd_sc_hd__dfrtp_1"
POINT = "tt_025C_1v80"
PROCESS = "tt"
TEMP = 25
VDD = 1.8
NETLIST = REPOSITORY / "build" / "kit_reference" / "extracted" / f"{CELL}.spice"
EXTRACT = (f"signoff extract signoff/kit_reference.toml {CELL} --to build/kit_reference/extracted "
           f"--out build/kit_reference/extract")

# the middle point of the kit's 3 by 3 constraint tables
CLOCK_SLEW_S = 0.5e-9
DATA_SLEW_S = 0.5e-9
TABLE_INDEX = 1
LOAD_PF = 0.0005
PUSH_OUT = 1.1
# a run is settled when Q ends within this share of VDD of a rail and does not cross VDD/2 in the same share at
# the end of the transient
SETTLED = 0.1

RELEASE_S = 0.5e-9
FAST_S = 20e-12
CLOCK_S = 5e-9
STOP_S = 10e-9
STEP_S = 100e-12
REFERENCE_S = 3e-9


def picoseconds(first, last, step=5):
    return tuple(count * 1e-12 for count in range(first, last + step, step))


# setup moves D ahead of the clock and hold moves it after, and both pass from the least offset up
SWEEPS = {
    "setup": {"timing_type": "setup_rising", "direction": -1, "stores": 1,
              "offsets": picoseconds(-100, 300),
              "clock_before": "0 0", "data_before": "0 0"},
    "hold": {"timing_type": "hold_rising", "direction": 1, "stores": 0,
             "offsets": picoseconds(-300, 100),
             # a fast clock pulse loads 1 and D then falls, well before the swept edge
             "clock_before": f"0 0 1.5e-09 0 {1.5e-9 + FAST_S:g} {VDD:g} 2.5e-09 {VDD:g} {2.5e-9 + FAST_S:g} 0",
             "data_before": f"0 {VDD:g} 3e-09 {VDD:g} {3e-9 + FAST_S:g} 0"},
}



def fill(template, **values):
    return fill_deck(HERE / template, **values)


def sweep_offsets(kind):
    return (REFERENCE_S,) + SWEEPS[kind]["offsets"]


def sweep_deck(kind, netlist):
    sweep = SWEEPS[kind]
    return fill("sweep.spice.in", kind=kind, point=POINT, models=models(), process=PROCESS,
                netlist=Path(netlist).resolve(), temp=TEMP, vdd=f"{VDD:g}", clock_slew=f"{CLOCK_SLEW_S:g}",
                data_slew=f"{DATA_SLEW_S:g}", clock=f"{CLOCK_S:g}", stop=f"{STOP_S:g}",
                direction=sweep["direction"], load=f"{LOAD_PF:g}p", step=f"{STEP_S:g}",
                reset=f"0 0 {RELEASE_S:g} 0 {RELEASE_S + FAST_S:g} {VDD:g}",
                clock_before=sweep["clock_before"], data_before=sweep["data_before"],
                offsets=" ".join(f"{offset:.6g}" for offset in sweep_offsets(kind)))


# log

def read_sweep(path, kind, offsets=None):
    offsets = sweep_offsets(kind) if offsets is None else offsets
    path = Path(path)
    label = f"{kind} sweep"
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{label}: cannot read {path} ({error.strerror})") from None

    header = None
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR_LINE.search(line) and not FAILED_MEASURE.match(line):
            raise StudyError(f"{label}: ngspice reported {line.strip()!r} in {path}:{number}")
        words = line.split()
        if not words or words[0] not in ("sweep", "point"):
            continue
        try:
            if words[0] == "sweep":
                if len(words) != 5 or words[1] != kind or header is not None:
                    raise ValueError
                header = {"vdd": float(words[2]), "clock_s": float(words[3]), "stop_s": float(words[4])}
                values = header.values()
            else:
                if len(words) != 5 or header is None:
                    raise ValueError
                values = [float(word) for word in words[1:]]
                points.append(dict(zip(("offset_s", "q_before", "q_end", "last_s"), values)))
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise StudyError(f"{label}: {path}:{number}: cannot parse {line.strip()!r}") from None

    if header is None:
        raise StudyError(f"{label}: {path} has no '{kind}' sweep line")
    if len(points) != len(offsets):
        raise StudyError(f"{label}: {path} holds {len(points)} points, not the {len(offsets)} listed offsets")
    for index, (point, offset) in enumerate(zip(points, offsets), start=1):
        if abs(point["offset_s"] - offset) > 1e-15:
            raise StudyError(f"{label}: point {index} of {path} is at {point['offset_s'] * 1e12:g} ps, the list has "
                             f"{offset * 1e12:g} ps there")
    return {"kind": kind, **header, "reference": points[0], "points": points[1:]}


# push-out

def evaluate(sweep):
    kind = sweep["kind"]
    stores = SWEEPS[kind]["stores"]
    vdd = sweep["vdd"]
    late = sweep["stop_s"] * (1 - SETTLED)

    def outcome(point):
        where = f"{kind} offset {point['offset_s'] * 1e12:.0f} ps"
        if abs(point["q_before"] - (1 - stores) * vdd) > SETTLED * vdd:
            raise StudyError(f"{where}: Q is at {point['q_before']:.4g} V before the clock, not {1 - stores}")
        if point["q_end"] >= (1 - SETTLED) * vdd:
            stored = 1
        elif point["q_end"] <= SETTLED * vdd:
            stored = 0
        else:
            raise StudyError(f"{where}: unsettled, Q ends at {point['q_end']:.4g} V")
        crossed = point["last_s"] >= 0
        if crossed and point["last_s"] > late:
            raise StudyError(f"{where}: unsettled, Q last crosses VDD/2 at {point['last_s'] * 1e9:.4g} ns, "
                             f"in the last {SETTLED:.0%} of the {sweep['stop_s'] * 1e9:g} ns window")
        if crossed and point["last_s"] <= sweep["clock_s"]:
            raise StudyError(f"{where}: Q last crosses VDD/2 at {point['last_s'] * 1e9:.4g} ns, ahead of the clock's "
                             f"50% point")
        if stored == stores and not crossed:
            raise StudyError(f"{where}: Q ends at {stored} without crossing VDD/2")
        clock_to_q = point["last_s"] - sweep["clock_s"] if stored == stores else None
        return {"offset_s": point["offset_s"], "stored": stored, "clock_to_q_s": clock_to_q}

    reference = outcome(sweep["reference"])
    if reference["clock_to_q_s"] is None:
        raise StudyError(f"{kind}: the reference offset of {REFERENCE_S * 1e9:g} ns stores {reference['stored']}, "
                         f"not {stores}")
    limit = PUSH_OUT * reference["clock_to_q_s"]
    results = []
    for point in sweep["points"]:
        result = outcome(point)
        result["passes"] = result["clock_to_q_s"] is not None and result["clock_to_q_s"] <= limit
        results.append(result)
    return {"kind": kind, "reference": reference, "limit_s": limit, "results": results}


# the boundary is interpolated linearly in clock-to-Q between the last failing and the first passing offset.
# Where the failing offset stores the wrong value there is nothing to interpolate, so the passing offset itself
# is taken, which is late by at most one step.
def boundary(evaluated):
    kind = evaluated["kind"]
    results = evaluated["results"]
    changes = [(before, after) for before, after in zip(results, results[1:]) if before["passes"] != after["passes"]]
    if not changes:
        state = "passes" if results[0]["passes"] else "fails"
        raise StudyError(f"{kind}: every offset from {results[0]['offset_s'] * 1e12:.0f} ps to "
                         f"{results[-1]['offset_s'] * 1e12:.0f} ps {state}, so the list does not bracket the boundary")
    if len(changes) > 1 or changes[0][0]["passes"]:
        places = ", ".join(f"{before['offset_s'] * 1e12:.0f} ps to {after['offset_s'] * 1e12:.0f} ps "
                           f"({'pass' if before['passes'] else 'fail'} to {'pass' if after['passes'] else 'fail'})"
                           for before, after in changes)
        raise StudyError(f"{kind}: expected one change from fail to pass along the list, found {places}")

    failing, passing = changes[0]
    limit = evaluated["limit_s"]
    if failing["clock_to_q_s"] is None:
        offset = passing["offset_s"]
    else:
        share = (failing["clock_to_q_s"] - limit) / (failing["clock_to_q_s"] - passing["clock_to_q_s"])
        offset = failing["offset_s"] + share * (passing["offset_s"] - failing["offset_s"])
    return {"kind": kind, "offset_s": offset, "failing": failing, "passing": passing,
            "wrong_below": failing["clock_to_q_s"] is None}


def run_sweep(kind, netlist, build):
    folder = Path(build) / kind
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)
    began = time.monotonic()
    run_ngspice(folder, "sweep.spice", sweep_deck(kind, netlist), f"{kind} sweep")
    elapsed = time.monotonic() - began
    evaluated = evaluate(read_sweep(log, kind))
    return {**evaluated, "boundary": boundary(evaluated), "elapsed_s": elapsed}


def run_sweeps(netlist, build):
    if not Path(netlist).is_file():
        raise StudyError(f"{netlist} is missing: run `{EXTRACT}`")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SWEEPS)) as pool:
        futures = {kind: pool.submit(run_sweep, kind, netlist, build) for kind in SWEEPS}
        return {kind: future.result() for kind, future in futures.items()}


# liberty

# the rise_constraint of D against CLK at the middle point, in ns
def liberty_value(library, kind):
    try:
        unit = library.attribute("time_unit")
        if unit != "1ns":
            raise StudyError(f"{library} gives times in {unit}, not 1ns")
        table = timing_table(library, CELL, "D", "CLK", "rise_constraint", timing_type=SWEEPS[kind]["timing_type"])
    except LibertyError as error:
        raise StudyError(str(error)) from None
    # index_1 is the clock's slew and index_2 the data's, as in the kit's vio template
    for axis, slew in (("index_1", CLOCK_SLEW_S), ("index_2", DATA_SLEW_S)):
        values = getattr(table, axis)
        if len(values) <= TABLE_INDEX or abs(values[TABLE_INDEX] - slew * 1e9) > 1e-9:
            raise StudyError(f"{SWEEPS[kind]['timing_type']} rise_constraint of {CELL}: {axis}[{TABLE_INDEX}] is "
                             f"not {slew * 1e9:g} ns")
    return table.values[TABLE_INDEX][TABLE_INDEX]


def liberty_values(path):
    if not Path(path).is_file():
        raise StudyError(f"{path} is missing: run the characteriser on signoff/kit_reference.toml")
    try:
        library = read_liberty(path)
    except LibertyError as error:
        raise StudyError(str(error)) from None
    return {kind: liberty_value(library, kind) for kind in SWEEPS}


# report

def layout(heads, body):
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [heads] + body)


def near_rows(sweep, count=4):
    results = sweep["results"]
    at = results.index(sweep["boundary"]["passing"])
    body = []
    for result in results[max(0, at - count):at + count]:
        if result["clock_to_q_s"] is None:
            line = ["wrong", ""]
        else:
            line = [f"{result['clock_to_q_s'] * 1e12:.1f}",
                    f"{(result['clock_to_q_s'] / sweep['reference']['clock_to_q_s'] - 1) * 100:+.1f}"]
        body.append([f"{result['offset_s'] * 1e12:.0f}", str(result["stored"])] + line
                    + ["pass" if result["passes"] else "fail"])
    return layout(["offset (ps)", "Q", "clock-to-Q (ps)", "push-out (%)", ""], body)


def report(sweeps, netlist, liberty=None):
    lines = [f"{CELL} from {netlist} at {POINT}, CLK and D slews {CLOCK_SLEW_S * 1e9:g} ns, "
             f"load {LOAD_PF:g} pF, boundary at {(PUSH_OUT - 1):.0%} push-out of clock-to-Q"]
    for kind, sweep in sweeps.items():
        offsets = SWEEPS[kind]["offsets"]
        found = sweep["boundary"]
        how = ("the offset below stores the wrong value, so the passing offset is taken" if found["wrong_below"]
               else "interpolated in clock-to-Q")
        lines += ["", f"{kind}: {len(offsets)} offsets from {offsets[0] * 1e12:.0f} ps to {offsets[-1] * 1e12:.0f} ps "
                      f"in {sweep['elapsed_s']:.1f} s, reference clock-to-Q "
                      f"{sweep['reference']['clock_to_q_s'] * 1e12:.1f} ps at {REFERENCE_S * 1e9:g} ns",
                  near_rows(sweep),
                  f"{kind} {found['offset_s'] * 1e9:.4f} ns, {how}"]
    if liberty:
        body = [[kind, f"{sweeps[kind]['boundary']['offset_s'] * 1e9:.4f}", f"{value:.4f}",
                 f"{(value - sweeps[kind]['boundary']['offset_s'] * 1e9) * 1e3:+.1f}"]
                for kind, value in liberty["values"].items()]
        lines += ["", f"against {liberty['path']}, rise_constraint at index ({TABLE_INDEX}, {TABLE_INDEX})",
                  layout(["", "swept (ns)", "Liberty (ns)", "Liberty - swept (ps)"], body)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Setup and hold of {CELL} for D rising at {POINT}, from a fixed sweep of the D-to-CLK offset.",
        epilog="Exit status 2 means that a run, a log, the boundary search or the Liberty file failed.")
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    parser.add_argument("--liberty", type=Path, help="Liberty file whose setup_rising and hold_rising are compared")
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "constraint_sweep", type=Path)
    args = parser.parse_args(argv)

    for name in ("report.txt", "results.json"):
        (args.build / name).unlink(missing_ok=True)
    try:
        liberty = {"path": args.liberty, "values": liberty_values(args.liberty)} if args.liberty else None
        sweeps = run_sweeps(args.netlist, args.build)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    text = report(sweeps, args.netlist, liberty)
    print(text, end="")
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "report.txt").write_text(text)
    summary = {"cell": CELL, "netlist": str(args.netlist), "point": POINT, "sweeps": sweeps,
               "liberty": liberty}
    (args.build / "results.json").write_text(json.dumps(summary, indent=2, default=str) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
