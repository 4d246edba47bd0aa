#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import string
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import StudyError, crossings, group_points, models, read_table, run_ngspice  # noqa: E402

CELL = "sky130_fd_sc_hd__buf_1"
GROUP = "inv_hysteresis"
STEP_V = 1e-3
# a buffer has no hysteresis, so its up and down sweeps must cross within this
AGREEMENT_V = 1e-3
JOBS = 3


# points

def load_points(path):
    return group_points(path, GROUP)


def kit_netlist():
    path = models().parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise StudyError(f"{path}: the kit's cell netlists are missing")
    return path


# sweeps

def read_sweep(path):
    return read_table(path, ["v-sweep", "v(x)"], "sweep")


# the input where X crosses VDD/2 on a sweep from one rail to the other
def switching_point(rows, vdd, rising):
    low, high = (rows[0][0], rows[-1][0]) if rising else (rows[-1][0], rows[0][0])
    if abs(low) > STEP_V / 2 or abs(high - vdd) > STEP_V / 2:
        raise StudyError(f"the sweep runs from {rows[0][0]:.6g} V to {rows[-1][0]:.6g} V, not between 0 and {vdd:g} V")
    for before, after in zip(rows, rows[1:]):
        if (after[0] <= before[0]) if rising else (after[0] >= before[0]):
            raise StudyError(f"the input does not {'rise' if rising else 'fall'} steadily at {after[0]:.6g} V")

    name = "up" if rising else "down"
    found = crossings(rows, vdd / 2)
    if not found:
        raise StudyError(f"X does not cross VDD/2 on the {name} sweep")
    if len(found) > 1:
        inputs = ", ".join(f"{row[0]:.4f}" for row, _ in found)
        raise StudyError(f"X crosses VDD/2 {len(found)} times on the {name} sweep (at {inputs} V)")
    row, direction = found[0]
    if direction != (1 if rising else -1):
        raise StudyError(f"X crosses VDD/2 the wrong way on the {name} sweep")
    return row[0]


def agreed_point(up, down):
    if abs(up - down) > AGREEMENT_V:
        raise StudyError(f"the up sweep switches at {up:.5f} V and the down sweep at {down:.5f} V, "
                         f"{abs(up - down) * 1000:.3f} mV apart, more than {AGREEMENT_V * 1000:g} mV")
    return (up + down) / 2


# skew

# Rise minus fall delay from the input's 50% point, in % of a slow linear ramp from rail to rail, for an input
# that switches at vplus going up and at vminus going down. Positive means the rising input edge is delayed more
# than the falling one. For an inverter the rising input edge is the output's falling edge.
def implied_skew(vplus, vminus, vdd):
    return (vplus + vminus - vdd) / vdd * 100


def switching_skew(switching, vdd):
    return implied_skew(switching, switching, vdd)


def worst_point(results):
    return max(results, key=lambda result: abs(result["skew_pct"]))


# runs

def run_point(point, build):
    folder = Path(build) / point["name"]
    up, down = folder / "up.txt", folder / "down.txt"
    for path in (up, down):
        path.unlink(missing_ok=True)

    template = string.Template((HERE / "dc_sweep.spice.in").read_text())
    deck = template.substitute(point=point["name"], models=models(), kit_netlist=kit_netlist(),
                               process=point["process"], temp=point["temp"], vdd=f"{point['vdd']:g}",
                               step=f"{STEP_V:g}", up=up.name, down=down.name)
    run_ngspice(folder, "dc_sweep.spice", deck, point["name"])

    try:
        vdd = point["vdd"]
        switching_up = switching_point(read_sweep(up), vdd, rising=True)
        switching_down = switching_point(read_sweep(down), vdd, rising=False)
        switching = agreed_point(switching_up, switching_down)
    except StudyError as error:
        raise StudyError(f"{point['name']}: {error}") from None
    return {
        "point": point["name"],
        "corner": point["corner"],
        "process": point["process"],
        "vdd": vdd,
        "temp": point["temp"],
        "vm_up": switching_up,
        "vm_down": switching_down,
        "vm": switching,
        "offset_mv": (switching - vdd / 2) * 1000,
        "skew_pct": switching_skew(switching, vdd),
        "folder": str(folder),
    }


def study(points, build, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, point, build) for point in points]
    results = []
    errors = []
    for future in futures:
        try:
            results.append(future.result())
        except StudyError as error:
            errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return results


# schmitt thresholds

def finite(entry, key, path, name):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{path}: {name} has no finite {key}")
    return float(value)


# an entry is named by its point before its corner, because a per-point entry can carry both
def read_thresholds(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{path}: cannot read the thresholds ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: not JSON ({error})") from None

    entries = data.get("results") if isinstance(data, dict) else None
    if not isinstance(entries, list) or not entries:
        raise StudyError(f"{path}: no list of results")
    thresholds = {}
    for index, entry in enumerate(entries):
        name = entry.get("point", entry.get("corner")) if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise StudyError(f"{path}: result {index} names neither a point nor a corner")
        if name in thresholds:
            raise StudyError(f"{path}: {name} appears twice")
        thresholds[name] = {key: finite(entry, key, path, name) for key in ("vdd", "vplus", "vminus")}
    return thresholds


def compare(results, thresholds):
    ours = [result["point"] for result in results]
    missing = [f"{name} is not in the thresholds" for name in ours if name not in thresholds]
    missing += [f"{name} is not among the study's points" for name in thresholds if name not in ours]
    if missing:
        raise StudyError("\n".join(missing))

    rows = []
    for result in results:
        schmitt = thresholds[result["point"]]
        if abs(schmitt["vdd"] - result["vdd"]) > 1e-9:
            raise StudyError(f"{result['point']}: the thresholds were taken at {schmitt['vdd']:g} V, "
                             f"the study runs at {result['vdd']:g} V")
        rows.append({"point": result["point"], "vdd": result["vdd"],
                     "vplus": schmitt["vplus"], "vminus": schmitt["vminus"],
                     "schmitt_skew_pct": implied_skew(schmitt["vplus"], schmitt["vminus"], result["vdd"]),
                     "kit_skew_pct": result["skew_pct"]})
    return rows


# report

def layout(heads, body):
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [heads] + body)


def table(results):
    heads = ["point", "VDD (V)", "Vm (V)", "Vm - VDD/2 (mV)", "up - down (mV)", "skew (%)"]
    body = [[result["point"], f"{result['vdd']:.2f}", f"{result['vm']:.4f}", f"{result['offset_mv']:+.1f}",
             f"{(result['vm_up'] - result['vm_down']) * 1000:+.3f}", f"{result['skew_pct']:+.1f}"]
            for result in results]
    return layout(heads, body)


def comparison_table(rows):
    heads = ["point", "VDD (V)", "V+ (V)", "V- (V)", "schmitt skew (%)", f"{CELL} skew (%)"]
    body = [[row["point"], f"{row['vdd']:.2f}", f"{row['vplus']:.4f}", f"{row['vminus']:.4f}",
             f"{row['schmitt_skew_pct']:+.1f}", f"{row['kit_skew_pct']:+.1f}"] for row in rows]
    return layout(heads, body)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"DC switching point of {CELL} and the rise/fall skew it implies on a slow ramp.",
        epilog="Skew is rise delay less fall delay of the rising and falling input edges, in % of the ramp. "
               "Exit status 2 means a run, its output or the thresholds file failed.")
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "kit_switching", type=Path)
    parser.add_argument("--thresholds", type=Path,
                        help="results JSON of the sizing study, whose V+ and V- are compared point by point")
    parser.add_argument("--jobs", default=JOBS, type=int)
    args = parser.parse_args(argv)

    try:
        points = load_points(args.limits)
        thresholds = read_thresholds(args.thresholds) if args.thresholds else None
        began = time.monotonic()
        results = study(points, args.build, args.jobs)
        elapsed = time.monotonic() - began
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    worst = worst_point(results)
    print(f"{CELL} from {kit_netlist()}, {len(points)} points in {elapsed:.1f} s")
    print(table(results))
    print(f"worst skew {worst['skew_pct']:+.1f}% at {worst['point']}")
    summary = {"cell": CELL, "netlist": str(kit_netlist()), "models": str(models()), "step_v": STEP_V,
               "results": results, "worst_point": worst["point"], "worst_skew_pct": worst["skew_pct"]}

    status = 0
    if thresholds is not None:
        try:
            rows = compare(results, thresholds)
        except StudyError as error:
            print(f"error: {args.thresholds}: {error}", file=sys.stderr)
            status = 2
        else:
            print()
            print(f"implied skew from {args.thresholds}")
            print(comparison_table(rows))
            summary["thresholds"] = {"file": str(args.thresholds), "rows": rows}

    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "results.json").write_text(json.dumps(summary, indent=2) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
