#!/usr/bin/env python3
import argparse
import csv
import math
import string
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import StudyError, models, run_ngspice  # noqa: E402

TRANSIENTS = 20
PERIOD = 5e-9
CORNER = {"process": "ss", "vdd": 1.6, "temperature": 100}

# windows of one transient: the first flop over one clock edge, or Q after three
WINDOWS = {"none": None, "one_edge": PERIOD, "three_periods": 3.5 * PERIOD}

# transients a corner, by the plan's methods: 7x7 delay tables for each output edge, 3x3 constraint tables
# bisected in 10 steps for both data edges, 10 steps for each pulse width
DELAY_POINTS = 49
CONSTRAINT_POINTS = 9
STEPS = 10
CELLS = {
    "fostr__schmitt_inv_1": {"kind": "measured"},
    "fostr__schmitt_buf_1": {"kind": "as_inverter"},
    "fostr__schmitt_sync2_1": {"kind": "flop", "clock_to_q": 2 * DELAY_POINTS,
                               "constraints": 2 * 2 * CONSTRAINT_POINTS * STEPS, "pulses": 2 * STEPS, "jobs": 9},
    "fostr__schmitt_sync3r_1": {"kind": "flop", "clock_to_q": 3 * DELAY_POINTS,
                                "constraints": (2 * 2 + 2) * CONSTRAINT_POINTS * STEPS, "pulses": 3 * STEPS,
                                "jobs": 13},
    "fostr__mhdff_1": {"kind": "flop", "clock_to_q": 2 * DELAY_POINTS,
                       "constraints": 2 * 2 * CONSTRAINT_POINTS * STEPS, "pulses": 2 * STEPS, "jobs": 9},
}
CORNERS = 3
CORES = 2


def kit_netlist():
    path = models().parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise StudyError(f"{path}: the kit's cell netlists are missing")
    return path


def deck(window, transients):
    loop = []
    if window is not None:
        for step in range(transients):
            # a new data offset each time, as a bisection would set it
            loop += [f"alterparam offset={300e-12 - step * 10e-12:.6g}", "reset",
                     f"tran {window / 100:.6g} {window:.6g} 0 {window / 100:.6g}", "destroy all"]
    template = string.Template((HERE / "chain.spice.in").read_text())
    return template.substitute(models=models(), kit_netlist=kit_netlist(), process=CORNER["process"],
                               abstol=f"{CORNER['vdd'] * 1e-9:.6g}", temperature=CORNER["temperature"],
                               vdd=CORNER["vdd"], period=f"{PERIOD:.6g}", loop="\n".join(loop))


def timed_run(folder, name, window):
    begin = time.monotonic()
    run_ngspice(folder / name, "chain.spice", deck(window, TRANSIENTS), name)
    return time.monotonic() - begin


def read_times(path):
    try:
        with open(path) as table:
            rows = list(csv.DictReader(table, delimiter="\t"))
        times = {row["job"]: float(row["seconds"]) for row in rows}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: cannot read the job times ({error})") from None
    if not all(math.isfinite(seconds) and seconds >= 0 for seconds in times.values()):
        raise StudyError(f"{path}: a job time is negative or not finite")
    inverter = [seconds for job, seconds in times.items() if "/fostr__schmitt_inv_1/" in job]
    if len(inverter) != 3 * CORNERS:
        raise StudyError(f"{path}: expected {3 * CORNERS} jobs of fostr__schmitt_inv_1, found {len(inverter)}")
    return sum(inverter)


def project(load, one_edge, three_periods, inverter):
    rows = []
    for cell, plan in CELLS.items():
        if plan["kind"] in ("measured", "as_inverter"):
            rows.append((cell, 3, 2 * DELAY_POINTS, inverter))
            continue
        transients = plan["clock_to_q"] + plan["constraints"] + plan["pulses"]
        per_corner = (plan["clock_to_q"] * three_periods + (plan["constraints"] + plan["pulses"]) * one_edge
                      + plan["jobs"] * load)
        rows.append((cell, plan["jobs"], transients, CORNERS * per_corner))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--times", default=REPOSITORY / "build" / "characterise" / "times.tsv")
    parser.add_argument("--out", default=REPOSITORY / "build" / "studies" / "characterisation_budget")
    arguments = parser.parse_args()
    folder = Path(arguments.out)

    inverter = read_times(arguments.times)
    seconds = {name: timed_run(folder, name, window) for name, window in WINDOWS.items()}
    load = seconds["none"]
    one_edge = (seconds["one_edge"] - load) / TRANSIENTS
    three_periods = (seconds["three_periods"] - load) / TRANSIENTS
    rows = project(load, one_edge, three_periods, inverter)

    lines = [f"model load and parse, no transient: {load:.2f} s",
             f"one clock edge of three flops at ss: {one_edge:.3f} s a transient",
             f"three and a half periods of three flops at ss: {three_periods:.3f} s a transient",
             f"fostr__schmitt_inv_1, measured: {inverter:.1f} s of ngspice at three corners", "",
             "cell\tjobs a corner\ttransients a corner\tseconds, three corners"]
    lines += [f"{cell}\t{jobs}\t{transients}\t{cell_seconds:.0f}" for cell, jobs, transients, cell_seconds in rows]
    total = sum(row[3] for row in rows)
    lines.append(f"all five cells on {CORES} cores: {total / CORES / 60:.1f} min")

    report = "\n".join(lines) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "budget.txt").write_text(report)
    print(report, end="")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"characterisation budget: {error}")
