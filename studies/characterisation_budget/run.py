#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import StudyError, models, run_ngspice  # noqa: E402

FLOP = "sky130_fd_sc_hd__dfrtp_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
TASKS = ("setup", "hold", "clock_pulses", "clear_constraints", "clear", "clock", "leakage")
WITHOUT_CLEAR = tuple(task for task in TASKS if not task.startswith("clear"))
SEARCHES = ("setup", "hold", "clock_pulses", "clear_constraints")
INVERTER_JOBS = 3
CORES = 2

# the time that extraction and characterisation have on 2 cores
STAGE_MINUTES = 15

# transistors of the kit's flop, counted in its extracted netlist
FLOP_TRANSISTORS = 28
# estimated counts of the synchronisers' parts
SCHMITT_BUFFER_TRANSISTORS = 8
INVERTER_TRANSISTORS = 2
PLAIN_FLOP_TRANSISTORS = 22
RESET_FLOP_TRANSISTORS = 26
CLOCK_BUFFER_TRANSISTORS = 4
SYNC2_TRANSISTORS = (SCHMITT_BUFFER_TRANSISTORS + INVERTER_TRANSISTORS + 2 * PLAIN_FLOP_TRANSISTORS
                     + CLOCK_BUFFER_TRANSISTORS)
SYNC3R_TRANSISTORS = (SCHMITT_BUFFER_TRANSISTORS + INVERTER_TRANSISTORS + 3 * RESET_FLOP_TRANSISTORS
                      + CLOCK_BUFFER_TRANSISTORS)
# an assumed count for the hardened flop
MHDFF_TRANSISTORS = 32
# Q of a synchroniser follows one clock edge a stage, so its clock-to-Q transients run that many times as long
SYNC2_CLOCK_EDGES = 2
SYNC3R_CLOCK_EDGES = 3

CELLS = {
    "fostr__schmitt_inv_1": {"basis": "measured"},
    "fostr__schmitt_buf_1": {"basis": "as the inverter"},
    "fostr__schmitt_sync2_1": {"tasks": WITHOUT_CLEAR, "transistors": SYNC2_TRANSISTORS,
                               "clock_edges": SYNC2_CLOCK_EDGES},
    "fostr__schmitt_sync3r_1": {"tasks": TASKS, "transistors": SYNC3R_TRANSISTORS,
                                "clock_edges": SYNC3R_CLOCK_EDGES},
    "fostr__mhdff_1": {"tasks": WITHOUT_CLEAR, "transistors": MHDFF_TRANSISTORS, "clock_edges": 1},
}
COMBINATIONAL = "inverter and buffer jobs"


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
    expected = INVERTER_JOBS * len(CORNERS)
    if len(inverter) != expected:
        raise StudyError(f"{path}: expected {expected} jobs of fostr__schmitt_inv_1, found {len(inverter)}")
    return sum(inverter)


def read_flop_times(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the flop's job times ({error.strerror}), "
                         f"run `make time` in studies/characterisation_budget") from None
    if not lines or lines[0] != "job\tseconds":
        raise StudyError(f"{path}:1: expected the header 'job<tab>seconds'")

    times = {corner: {} for corner in CORNERS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        try:
            if len(fields) != 2:
                raise ValueError
            seconds = float(fields[1])
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot parse {line!r}") from None
        parts = fields[0].split("/")
        if len(parts) != 3 or parts[0] not in times or parts[1] != FLOP or parts[2] not in TASKS:
            raise StudyError(f"{path}:{number}: unknown job {fields[0]!r}")
        corner, _, task = parts
        if task in times[corner]:
            raise StudyError(f"{path}:{number}: {fields[0]} is repeated")
        if not math.isfinite(seconds) or seconds < 0:
            raise StudyError(f"{path}:{number}: {fields[0]} takes {fields[1]} s, negative or not finite")
        times[corner][task] = seconds

    missing = [f"{corner}/{FLOP}/{task}" for corner in CORNERS for task in TASKS if task not in times[corner]]
    if missing:
        raise StudyError(f"{path}: no row for {', '.join(missing)}")
    return times


# the models and the flop's netlist, to be read with no analysis
def header_deck(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise StudyError(f"{netlist}: cannot read the flop's netlist ({error.strerror}), "
                         f"run `make kit-reference` at the top level") from None
    ports = None
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", FLOP]:
            ports = fields[2:]
    if not ports:
        raise StudyError(f"{netlist}: no .subckt {FLOP} line with ports")
    return "\n".join([f"* {FLOP} deck header at tt, nothing run",
                      f".lib \"{models()}\" tt",
                      f".include \"{Path(netlist).resolve()}\"",
                      ".option scale=1e-6",
                      ".temp 25",
                      f"xdut {' '.join(ports)} {FLOP}",
                      ".control", "quit", ".endc", ".end", ""])


def measure_load(netlist, folder):
    deck = header_deck(netlist)
    begin = time.monotonic()
    run_ngspice(Path(folder) / "load", "header.spice", deck, "model load")
    return time.monotonic() - begin


# only the transient part scales with the cell, the model load does not
def scaled_task(seconds, load, scale, job):
    transient = seconds - load
    if transient < 0:
        raise StudyError(f"{job} takes {seconds:.1f} s, less than the model load of {load:.1f} s")
    return load + scale * transient


def basis(plan):
    if "basis" in plan:
        return plan["basis"]
    words = [f"{FLOP} x {plan['transistors']}/{FLOP_TRANSISTORS}"]
    if plan["tasks"] != TASKS:
        words.append("no clear tasks")
    if plan["clock_edges"] != 1:
        words.append(f"clock x{plan['clock_edges']}")
    return ", ".join(words)


# rows of cell, basis, tasks a corner and seconds at three corners by task kind
def project(flop, inverter, load):
    rows = []
    for cell, plan in CELLS.items():
        if "basis" in plan:
            rows.append((cell, basis(plan), INVERTER_JOBS, {COMBINATIONAL: inverter}))
            continue

        kinds = {}
        for task in plan["tasks"]:
            scale = plan["transistors"] / FLOP_TRANSISTORS
            if task == "clock":
                scale *= plan["clock_edges"]
            kinds[task] = sum(scaled_task(flop[corner][task], load, scale, f"{corner}/{FLOP}/{task}")
                              for corner in CORNERS)
        rows.append((cell, basis(plan), len(plan["tasks"]), kinds))
    return rows


def dominant(kinds):
    if not kinds:
        raise StudyError("no task kinds to rank")
    ranked = sorted(kinds.items(), key=lambda item: item[1], reverse=True)
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise StudyError(f"{ranked[0][0]} and {ranked[1][0]} tie at {ranked[0][1]:.1f} s")
    return ranked[0]


def search_share(kinds):
    total = sum(kinds.values())
    if not total > 0:
        raise StudyError("no time to share")
    return sum(seconds for kind, seconds in kinds.items() if kind in SEARCHES) / total


def minutes_on_cores(seconds):
    return seconds / CORES / 60


def within_budget(seconds):
    return minutes_on_cores(seconds) <= STAGE_MINUTES


def report(flop, inverter, load, flop_path, inverter_path):
    lines = [f"model load: {load:.1f} s, one ngspice session on the {FLOP} deck header at tt with nothing run",
             "only the transient part of a task, its time less the model load, is scaled", "",
             f"{FLOP} on {CORES} cores, seconds a task ({flop_path})",
             "task\t" + "\t".join(CORNERS)]
    lines += [f"{task}\t" + "\t".join(f"{flop[corner][task]:.1f}" for corner in CORNERS) for task in TASKS]
    lines += ["all tasks\t" + "\t".join(f"{sum(flop[corner].values()):.1f}" for corner in CORNERS), "",
              f"fostr__schmitt_inv_1: {inverter:.1f} s at three corners ({inverter_path})", "",
              f"synchroniser parts in transistors: Schmitt buffer {SCHMITT_BUFFER_TRANSISTORS}, "
              f"inverter {INVERTER_TRANSISTORS}, flop {PLAIN_FLOP_TRANSISTORS} or {RESET_FLOP_TRANSISTORS} "
              f"with reset, clock buffer {CLOCK_BUFFER_TRANSISTORS}",
              f"fostr__mhdff_1: {MHDFF_TRANSISTORS} transistors assumed",
              f"clock task: x{SYNC2_CLOCK_EDGES} and x{SYNC3R_CLOCK_EDGES} in the synchronisers, "
              "whose Q follows that many clock edges", "",
              "cell\tbasis\ttasks a corner\tseconds, three corners"]

    rows = project(flop, inverter, load)
    kinds = {}
    for cell, cell_basis, tasks, cell_kinds in rows:
        lines.append(f"{cell}\t{cell_basis}\t{tasks}\t{sum(cell_kinds.values()):.0f}")
        for kind, seconds in cell_kinds.items():
            kinds[kind] = kinds.get(kind, 0) + seconds

    total = sum(kinds.values())
    minutes = minutes_on_cores(total)
    verdict = "within" if within_budget(total) else "over"
    kind, kind_seconds = dominant(kinds)
    lines += ["", f"all five cells on {CORES} cores, packed without gaps: {minutes:.1f} min, "
                  f"{verdict} the {STAGE_MINUTES} min stage budget",
              f"largest task kind: {kind}, {kind_seconds:.0f} s of {total:.0f} s ({kind_seconds / total:.0%})",
              f"constraint and pulse-width searches ({', '.join(SEARCHES)}): {search_share(kinds):.0%}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--times", default=REPOSITORY / "build" / "characterise" / "times.tsv")
    parser.add_argument("--flop-times", default=REPOSITORY / "build" / "studies" / "characterisation_budget" / "dfrtp"
                        / "characterise" / "times.tsv")
    parser.add_argument("--netlist", default=REPOSITORY / "build" / "kit_reference" / "extracted" / f"{FLOP}.spice")
    parser.add_argument("--out", default=REPOSITORY / "build" / "studies" / "characterisation_budget")
    arguments = parser.parse_args()
    folder = Path(arguments.out)

    inverter = read_times(arguments.times)
    flop = read_flop_times(arguments.flop_times)
    load = measure_load(arguments.netlist, folder)
    text = report(flop, inverter, load, arguments.flop_times, arguments.times)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "budget.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"characterisation budget: {error}")
