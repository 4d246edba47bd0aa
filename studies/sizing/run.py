#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import string
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import StudyError, crossings, load_corners, models, read_table, run_ngspice  # noqa: E402

CELL = "fostr__schmitt_inv_1"
GROUP = "inv_hysteresis"
FIGURES = ("vplus_frac", "vminus_frac", "width_v", "centre_frac")
HOLD_US = 2
# 100 us legs left V+ at sf 1.05 mV above the 200 us value, past the slope check's 1 mV
LEG_US = 200
STEP_NS = 20
SLOPE_TOLERANCE_V = 1e-3


@dataclass(frozen=True)
class Crossing:
    time: float
    input: float
    direction: int


# limits

def load_limits(path):
    corners = load_corners(path)
    data = tomllib.loads(Path(path).read_text())
    rows = [spec for spec in data.get("spec", []) if spec.get("figure", "").startswith(GROUP + ".")]
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        if figure not in FIGURES:
            raise StudyError(f"{path}: row {row['name']} asks for {row['figure']}, which this study does not measure")
        if "min" not in row and "max" not in row:
            raise StudyError(f"{path}: row {row['name']} has neither min nor max")
        if row.get("unit") not in ("of VDD", "V"):
            raise StudyError(f"{path}: row {row['name']} has unit {row.get('unit')!r}, expected 'of VDD' or 'V'")
    if not rows:
        raise StudyError(f"{path}: no {GROUP} rows")
    return corners, rows


# waveform

def read_wave(path):
    samples = read_table(path, ["time", "v(a)", "v(y)"], "waveform")
    for number, (before, after) in enumerate(zip(samples, samples[1:]), start=3):
        if after[0] <= before[0]:
            raise StudyError(f"{path}:{number}: time does not increase")
    return samples


def find_crossings(samples, level):
    return [Crossing(row[0], row[1], direction) for row, direction in crossings(samples, level)]


def thresholds(samples, vdd, hold, leg):
    top = hold + leg
    stop = hold + 2 * leg
    if samples[-1][0] < stop * (1 - 1e-9):
        raise StudyError(f"the waveform ends at {samples[-1][0]:.6g} s, before the triangle ends at {stop:.6g} s")

    crossings = find_crossings(samples, vdd / 2)
    rising_leg = [c for c in crossings if hold < c.time <= top]
    falling_leg = [c for c in crossings if top < c.time]
    stray = [c for c in crossings if c.time <= hold]
    if stray:
        raise StudyError(f"Y crosses VDD/2 during the hold at {stray[0].time:.6g} s, so it did not start at VPWR")

    def single(leg_crossings, direction, name):
        if not leg_crossings:
            raise StudyError(f"Y does not cross VDD/2 on the {name} leg")
        if len(leg_crossings) > 1:
            times = ", ".join(f"{c.time:.6g}" for c in leg_crossings)
            raise StudyError(f"Y crosses VDD/2 {len(leg_crossings)} times on the {name} leg (at {times} s)")
        if leg_crossings[0].direction != direction:
            raise StudyError(f"Y crosses VDD/2 the wrong way on the {name} leg")
        return leg_crossings[0].input

    return single(rising_leg, -1, "rising"), single(falling_leg, 1, "falling")


# figures and margins

def figures(vplus, vminus, vdd):
    return {
        "vplus_frac": vplus / vdd,
        "vminus_frac": vminus / vdd,
        "width_v": vplus - vminus,
        "centre_frac": ((vplus + vminus) / 2 - vdd / 2) / vdd,
    }


def margin(row, value):
    bounds = []
    if "max" in row:
        bounds.append(row["max"] - value)
    if "min" in row:
        bounds.append(value - row["min"])
    return min(bounds)


# margins in a fraction of VDD are scaled by the corner's VDD, so that every row compares in volts
def margin_volts(row, value, vdd):
    scale = vdd if row["unit"] == "of VDD" else 1.0
    return margin(row, value) * scale


def least_margin(results, rows):
    worst = None
    for result in results:
        for row in rows:
            value = result["figures"][row["figure"].split(".", 1)[1]]
            volts = margin_volts(row, value, result["vdd"])
            if worst is None or volts < worst[0]:
                worst = (volts, row["name"], result["corner"])
    return worst


# runs

def leg_tag(leg_us):
    return f"leg{leg_us:g}us"


def run_corner(corner, cell, leg_us, build):
    folder = Path(build) / f"{corner['name']}-{leg_tag(leg_us)}"
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)

    template = string.Template((HERE / "triangle.spice.in").read_text())
    deck = template.substitute(
        corner=corner["name"],
        models=models(),
        process=corner["process"],
        cell=Path(cell).resolve(),
        temp=corner["temp"],
        vdd=corner["vdd"],
        hold=f"{HOLD_US:g}",
        top=f"{HOLD_US + leg_us:g}",
        stop=f"{HOLD_US + 2 * leg_us:g}",
        step=STEP_NS,
        wave=wave.name,
    )
    run_ngspice(folder, "triangle.spice", deck, corner["name"])

    try:
        vplus, vminus = thresholds(read_wave(wave), corner["vdd"], HOLD_US * 1e-6, leg_us * 1e-6)
    except StudyError as error:
        raise StudyError(f"{corner['name']}: {error}") from None
    return {
        "corner": corner["name"],
        "vdd": corner["vdd"],
        "vplus": vplus,
        "vminus": vminus,
        "figures": figures(vplus, vminus, corner["vdd"]),
        "folder": str(folder),
    }


def study(cell, corners, legs_us, build, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(leg, corner["name"]): pool.submit(run_corner, corner, cell, leg, build)
                   for leg in legs_us for corner in corners}
    results = {leg: [] for leg in legs_us}
    errors = []
    for (leg, name), future in futures.items():
        try:
            results[leg].append(future.result())
        except StudyError as error:
            errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return results


def slope_shifts(slow, fast):
    by_corner = {result["corner"]: result for result in fast}
    shifts = []
    for result in slow:
        other = by_corner[result["corner"]]
        shifts.append((result["corner"], result["vplus"] - other["vplus"], result["vminus"] - other["vminus"]))
    return shifts


def slope_outliers(shifts):
    return [corner for corner, vplus, vminus in shifts if max(abs(vplus), abs(vminus)) > SLOPE_TOLERANCE_V]


# report

def table(results, rows):
    heads = ["corner", "V+ (V)", "V+/VDD", "V- (V)", "V-/VDD", "width (V)", "centre/VDD"]
    heads += [f"{row['name']} (mV)" for row in rows]
    body = []
    for result in results:
        values = result["figures"]
        line = [result["corner"], f"{result['vplus']:.4f}", f"{values['vplus_frac']:.4f}",
                f"{result['vminus']:.4f}", f"{values['vminus_frac']:.4f}",
                f"{values['width_v']:.4f}", f"{values['centre_frac']:+.4f}"]
        for row in rows:
            volts = margin_volts(row, values[row["figure"].split(".", 1)[1]], result["vdd"])
            line.append(f"{volts * 1000:+.2f}")
        body.append(line)
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [heads] + body)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Quasi-static hysteresis of {CELL} at the signoff corners.",
        epilog="Exit status 1 means a row or the slope check is not met, 2 that a run or its output failed.")
    parser.add_argument("--cell", default=REPOSITORY / "cells" / f"{CELL}.spice", type=Path)
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "sizing", type=Path)
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--leg", default=float(LEG_US), type=float, help="length of each triangle leg in us")
    parser.add_argument("--slope-check", action="store_true",
                        help=f"also run legs twice as long and require both thresholds within {SLOPE_TOLERANCE_V * 1000:g} mV")
    parser.add_argument("--jobs", default=min(5, os.cpu_count() or 1), type=int)
    args = parser.parse_args(argv)

    legs = [args.leg, 2 * args.leg] if args.slope_check else [args.leg]
    try:
        corners, rows = load_limits(args.limits)
        if args.corner:
            unknown = set(args.corner) - {corner["name"] for corner in corners}
            if unknown:
                raise StudyError(f"unknown corner {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner["name"] in args.corner]
        if not args.cell.is_file():
            raise StudyError(f"{args.cell}: no such schematic")

        began = time.monotonic()
        results = study(args.cell, corners, legs, args.build, args.jobs)
        elapsed = time.monotonic() - began
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    print(f"{CELL} from {args.cell}, {len(corners)} corners, {len(corners) * len(legs)} runs in {elapsed:.1f} s")
    for leg in legs:
        worst = least_margin(results[leg], rows)
        print()
        print(f"legs of {leg:g} us")
        print(table(results[leg], rows))
        print(f"least margin {worst[0] * 1000:+.2f} mV, {worst[1]} at {worst[2]}")
        summary = {"cell": str(args.cell), "leg_us": leg, "step_ns": STEP_NS, "hold_us": HOLD_US,
                   "results": results[leg], "least_margin_v": worst[0], "least_row": worst[1], "least_corner": worst[2]}
        (args.build / f"results-{leg_tag(leg)}.json").write_text(json.dumps(summary, indent=2) + "\n")
        if worst[0] < 0:
            status = 1

    if args.slope_check:
        print()
        print(f"threshold shift from {legs[0]:g} us to {legs[1]:g} us legs")
        shifts = slope_shifts(results[legs[1]], results[legs[0]])
        for corner, vplus, vminus in shifts:
            print(f"{corner}  V+ {vplus * 1000:+.2f} mV  V- {vminus * 1000:+.2f} mV")
        for corner in slope_outliers(shifts):
            print(f"{corner}: a threshold moved by more than {SLOPE_TOLERANCE_V * 1000:g} mV", file=sys.stderr)
            status = 1

    if status == 1:
        print("the study is not met", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
