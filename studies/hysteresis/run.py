#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import os
import re
import string
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import StudyError, crossings, deck_body, load_corners, models, read_table, run_ngspice  # noqa: E402

CELL = "fostr__schmitt_inv_1"
BENCH = REPOSITORY / "benches" / "schmitt_inv_hysteresis.sp"
CORNER = "tt_025C_1v80"

# input ranges in volts, each swept up and then down
RANGES = ((0.0, 1.8), (0.0, 1.5), (-0.2, 2.0), (0.3, 1.6), (0.8, 1.8), (1.0, 1.8))
RULES = ("1 mV", "200 points")
# the triangle also runs with the bench's own step, which the agreement across ranges is held to
TRIANGLE_RULES = ("bench",) + RULES
POINTS_PER_LEG = 200
STEP_V = 1e-3

# the bench's own legs and step, and the leg of the halved slope
LEG_S = 200e-6
BENCH_STEP_S = 20e-9
SLOW_LEG_S = 400e-6
TOLERANCE_V = 1e-3

# signoff runs sky130 decks in HSPICE compatibility mode; the plain mode is tabulated beside it
MODES = {"hsa": "set ngbehavior=hsa\n", "plain": ""}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
FRESH_START = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping", re.M)
FAILED_MEASURE = re.compile(r"^\s*(Error: measure\s|meas\S*\s.*failed!$)")
NO_CROSSING = re.compile(r"^no window: Y does not (fall|rise) once on the (rising|falling) leg$")


@dataclass
class Result:
    netlist: str
    method: str
    rule: str
    low: float
    high: float
    vplus: float | None = None
    vminus: float | None = None
    notes: list = field(default_factory=list)


def load_corner(path, name):
    for corner in load_corners(path):
        if corner["name"] == name:
            return corner
    raise StudyError(f"{path}: no corner {name}")


def bench_body(path=BENCH):
    return deck_body(path)


# step rules, as a voltage step for .dc and a time step for the triangle

def dc_step(rule, low, high):
    if rule == "1 mV":
        return STEP_V
    if rule == "200 points":
        return (high - low) / POINTS_PER_LEG
    raise StudyError(f"unknown step rule {rule!r}")


def transient_step(rule, low, high, vdd, leg=LEG_S):
    slope = vdd / leg
    if rule == "bench":
        return BENCH_STEP_S
    return dc_step(rule, low, high) / slope


# sweep files and logs

def read_sweep(path):
    return read_table(path, ["v-sweep", "v(y)"], "sweep")


# input values where the output crosses the level, with +1 for a rising output and -1 for a falling one
def input_crossings(points, level):
    return [(row[0], direction) for row, direction in crossings(points, level)]


def ngspice_errors(log):
    errors = []
    for line in log.splitlines():
        if FAILED_MEASURE.match(line) or NO_CROSSING.match(line.strip()):
            continue
        if re.search(r"^\s*(Error|Fatal)\b|^error:|simulation\(s\) aborted|Timestep too small", line):
            errors.append(line.strip())
    return errors


def printed_values(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"cannot parse {line.strip()!r}") from None
    return values


def run_deck(folder, deck, mode):
    log = run_ngspice(folder, "deck.spice", deck, folder, SPICEINIT + MODES[mode])
    errors = ngspice_errors(log)
    if errors:
        raise StudyError(f"{folder}: {errors[0]}")
    return log


# methods

def quasi_static(netlist, name, corner, low, high, rule, build, leg=LEG_S):
    step = transient_step(rule, low, high, corner["vdd"], leg)
    deck = string.Template((HERE / "quasi_static.spice.in").read_text()).substitute(
        corner=corner["name"], models=models(), process=corner["process"], temp=corner["temp"],
        vdd=corner["vdd"], netlist=Path(netlist).resolve(), bench=bench_body(),
        start=f"{low:g}", stop=f"{high:g}", leg=f"{leg:.6g}", step=f"{step:.6g}")
    folder = Path(build) / f"{name}-{corner['name']}-triangle-{low:g}-{high:g}-{rule.replace(' ', '')}-{leg * 1e6:g}us"
    values = printed_values(run_deck(folder, deck, "hsa"))
    result = Result(name, "quasi-static", rule, low, high, values.get("vplus"), values.get("vminus"))
    if result.vplus is None:
        result.notes.append("Y does not fall once on the rising leg")
    if result.vminus is None:
        result.notes.append("Y does not rise once on the falling leg")
    return result


def dc_leg(netlist, name, corner, start, stop, rule, mode, build):
    step = dc_step(rule, min(start, stop), max(start, stop))
    folder = Path(build) / f"{name}-{corner['name']}-dc-{mode}-{start:g}-{stop:g}-{rule.replace(' ', '')}"
    deck = string.Template((HERE / "dc_sweep.spice.in").read_text()).substitute(
        corner=corner["name"], models=models(), process=corner["process"], temp=corner["temp"],
        vdd=corner["vdd"], netlist=Path(netlist).resolve(), start=f"{start:g}", stop=f"{stop:g}",
        step=f"{math.copysign(step, stop - start):.6g}", sweep="sweep.txt")
    (folder / "sweep.txt").unlink(missing_ok=True)
    log = run_deck(folder, deck, mode)
    return read_sweep(folder / "sweep.txt"), len(FRESH_START.findall(log))


# the reference's first method: an up sweep and a separate down sweep, merged into one curve
def merged_dc(netlist, name, corner, low, high, rule, mode, build):
    half = corner["vdd"] / 2
    result = Result(name, f"merged .dc, {mode}", rule, low, high)
    for start, stop, direction in ((low, high, -1), (high, low, 1)):
        points, fresh = dc_leg(netlist, name, corner, start, stop, rule, mode, build)
        found = input_crossings(points, half)
        wanted = [value for value, sense in found if sense == direction]
        leg = "up" if direction == -1 else "down"
        if wanted:
            if direction == -1:
                result.vplus = wanted[0]
            else:
                result.vminus = wanted[0]
        else:
            result.notes.append(f"Y does not {'fall' if direction == -1 else 'rise'} on the {leg} sweep")
        if len(found) > 1:
            result.notes.append(f"Y crosses VDD/2 {len(found)} times on the {leg} sweep")
        if fresh:
            result.notes.append(f"{fresh} fresh operating points on the {leg} sweep")
    return result


# agreement

def spread(values):
    present = [value for value in values if value is not None]
    if not present:
        raise StudyError("no threshold to compare")
    return max(present) - min(present)


def quasi_static_spreads(results, rule="bench"):
    spreads = {}
    for netlist in sorted({result.netlist for result in results}):
        chosen = [result for result in results
                  if result.netlist == netlist and result.method == "quasi-static" and result.rule == rule]
        spreads[netlist] = (spread([result.vplus for result in chosen]), spread([result.vminus for result in chosen]))
    return spreads


def slope_shifts(standard, slow):
    by_corner = {result["corner"]: result for result in standard}
    shifts = []
    for result in slow:
        if result["corner"] not in by_corner:
            raise StudyError(f"no standard slope run at {result['corner']}")
        other = by_corner[result["corner"]]
        shifts.append((result["corner"], result["vplus"] - other["vplus"], result["vminus"] - other["vminus"]))
    return shifts


def slope_outliers(shifts):
    return [corner for corner, vplus, vminus in shifts if max(abs(vplus), abs(vminus)) > TOLERANCE_V]


# runs

def study(netlists, corner, build, jobs, methods, triangle_rules=TRIANGLE_RULES):
    tasks = []
    for name, path in netlists.items():
        for low, high in RANGES:
            if "quasi-static" in methods:
                for rule in triangle_rules:
                    tasks.append((quasi_static, (path, name, corner, low, high, rule, build)))
            if "dc" in methods:
                for rule in RULES:
                    for mode in MODES:
                        tasks.append((merged_dc, (path, name, corner, low, high, rule, mode, build)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
    return [future.result() for future in futures]


def slope_study(netlist, corners, build, jobs):
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for leg in (LEG_S, SLOW_LEG_S):
            for corner in corners:
                runs[(leg, corner["name"])] = pool.submit(
                    quasi_static, netlist, "extracted", corner, 0.0, corner["vdd"], "bench", build, leg)
    results = {LEG_S: [], SLOW_LEG_S: []}
    for (leg, name), future in runs.items():
        result = future.result()
        if result.vplus is None or result.vminus is None:
            raise StudyError(f"{name}: the triangle with {leg * 1e6:g} us legs found no window: {'; '.join(result.notes)}")
        results[leg].append({"corner": name, "vplus": result.vplus, "vminus": result.vminus})
    return results


# report

def cell(value):
    return "none" if value is None else f"{value:.4f}"


def table(results):
    heads = ["netlist", "method", "step", "range (V)", "V+ (V)", "V- (V)", "notes"]
    body = [[result.netlist, result.method, result.rule, f"{result.low:g} to {result.high:g}",
             cell(result.vplus), cell(result.vminus), "; ".join(result.notes)] for result in results]
    return columns([heads] + body)


# one threshold with the ranges down the side and each method and step rule across
def matrix(results, netlist, threshold):
    chosen = [result for result in results if result.netlist == netlist]
    methods = list(dict.fromkeys((result.method, result.rule) for result in chosen))
    lines = [["range (V)"] + [f"{method}, {rule}" for method, rule in methods]]
    for low, high in RANGES:
        line = [f"{low:g} to {high:g}"]
        for method, rule in methods:
            found = [result for result in chosen
                     if (result.method, result.rule, result.low, result.high) == (method, rule, low, high)]
            line.append(cell(getattr(found[0], threshold)) if found else "")
        lines.append(line)
    return columns(lines)


def columns(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Quasi-static triangle against merged .dc sweeps for {CELL} over a fixed list of ranges.",
        epilog="Exit status 1 means the quasi-static thresholds or the slope check moved by more than 1 mV, "
               "2 that a run or its output failed.")
    parser.add_argument("--extracted", default=REPOSITORY / "build" / "extracted" / f"{CELL}.spice", type=Path)
    parser.add_argument("--schematic", default=REPOSITORY / "cells" / f"{CELL}.spice", type=Path)
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "hysteresis", type=Path)
    parser.add_argument("--methods", default="quasi-static,dc,slope",
                        help="comma-separated subset of quasi-static, dc and slope")
    parser.add_argument("--jobs", default=min(4, os.cpu_count() or 1), type=int)
    args = parser.parse_args(argv)

    methods = set(args.methods.split(","))
    unknown = methods - {"quasi-static", "dc", "slope"}
    if unknown:
        parser.error(f"unknown method {', '.join(sorted(unknown))}")

    status = 0
    began = time.monotonic()
    try:
        netlists = {"extracted": args.extracted, "schematic": args.schematic}
        for name, path in netlists.items():
            if not path.is_file():
                raise StudyError(f"{path}: no {name} netlist (the extracted one comes from 'make extract')")
        corner = load_corner(args.limits, CORNER)
        results = study(netlists, corner, args.build, args.jobs, methods)
        spreads = quasi_static_spreads(results) if "quasi-static" in methods else {}
        slopes = None
        if "slope" in methods:
            slopes = slope_study(args.extracted, load_corners(args.limits), args.build, args.jobs)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{CELL} at {CORNER}, {len(results)} range and method pairs in {time.monotonic() - began:.1f} s")
    print(table(results))
    for netlist in netlists:
        for threshold, label in (("vplus", "V+"), ("vminus", "V-")):
            print(f"\n{label} (V) on the {netlist} netlist")
            print(matrix(results, netlist, threshold))
    print()
    summary = {"results": [result.__dict__ for result in results]}
    for netlist, (vplus, vminus) in spreads.items():
        print(f"quasi-static spread on the {netlist} netlist: V+ {vplus * 1000:.2f} mV, V- {vminus * 1000:.2f} mV")
        if max(vplus, vminus) > TOLERANCE_V:
            print(f"{netlist}: the quasi-static thresholds move by more than {TOLERANCE_V * 1000:g} mV", file=sys.stderr)
            status = 1
    summary["spreads"] = spreads
    if slopes is not None:
        shifts = slope_shifts(slopes[LEG_S], slopes[SLOW_LEG_S])
        print(f"threshold shift from {LEG_S * 1e6:g} us to {SLOW_LEG_S * 1e6:g} us legs, extracted netlist")
        for corner, vplus, vminus in shifts:
            print(f"{corner}  V+ {vplus * 1000:+.2f} mV  V- {vminus * 1000:+.2f} mV")
        for corner in slope_outliers(shifts):
            print(f"{corner}: a threshold moved by more than {TOLERANCE_V * 1000:g} mV", file=sys.stderr)
            status = 1
        summary["slope"] = {"runs": slopes, "shifts": shifts}
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "results.json").write_text(json.dumps(summary, indent=2, default=str) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
