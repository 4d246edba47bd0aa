#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import ERROR_LINE, FAILED_MEASURE, StudyError, fill_deck, kit_cell, models, run_ngspice  # noqa: E402

CELL = "fostr__schmitt_sync2_1"
KIT = "sky130_fd_sc_hd__dfrtp_1"
SCHEMATIC = REPOSITORY / "cells" / f"{CELL}.spice"
SENSES = {1: "D rising", -1: "D falling"}
LATCHES = {0: "master", 1: "slave"}

# the clock buffer and the first flop, copied from the schematic by name
CLOCK_DEVICES = ("XMN5", "XMP5", "XMN6", "XMP6")
FLOP_DEVICES = tuple(f"XM{kind}{number}" for number in range(10, 21) for kind in "NP")
# q1's load is the second flop's first clocked inverter, with its sources on the rails so that it drives m2
LOAD_DEVICES = {"XMP31": "VPWR", "XMN31": "VGND"}
PORTS = "CLK x VGND VNB VPB VPWR q1"
N_LVT = "sky130_fd_pr__nfet_01v8_lvt"
N_STANDARD = "sky130_fd_pr__nfet_01v8"

# the first flop as drawn has p devices 0.64 um wide and lvt n devices
VARIANTS = {
    "p0.42": {"p_width": 0.42, "n_model": N_LVT},
    "p0.64": {"p_width": 0.64, "n_model": N_LVT},
    "p0.84": {"p_width": 0.84, "n_model": N_LVT},
    "p1.00": {"p_width": 1.0, "n_model": N_LVT},
    "p0.84-nfet": {"p_width": 0.84, "n_model": N_STANDARD},
}
DRAWN = "p0.64"
SUBJECTS = tuple(VARIANTS) + ("kit",)

# The step is at most a tenth of the least tau at each point. The window holds clock-to-Q 1e-17 s from the
# boundary with a tenth to spare (see RESOLVED_SHARE), and the kit's slave at ss -40 C needs a longer one. The
# load pulse is the clock's prelude that stores the old level.
POINTS = {
    "tt_025C_1v80": {"process": "tt", "vdd": 1.8, "temp": 25, "step_s": 3e-12, "load_s": (0.15e-9, 0.5e-9),
                     "clock_s": 1e-9, "window_s": 1.5e-9},
    "ss_n40C_1v60": {"process": "ss", "vdd": 1.6, "temp": -40, "step_s": 20e-12, "load_s": (0.45e-9, 1.5e-9),
                     "clock_s": 3e-9, "window_s": 25e-9},
    "ss_100C_1v60": {"process": "ss", "vdd": 1.6, "temp": 100, "step_s": 5e-12, "load_s": (0.225e-9, 0.75e-9),
                     "clock_s": 1.5e-9, "window_s": 3e-9},
}
WINDOWS_S = {("kit", "ss_n40C_1v60"): 40e-9}
RUNS = ([(subject, point) for subject in (DRAWN, "kit") for point in POINTS]
        + [(variant, point) for variant in VARIANTS if variant != DRAWN for point in ("tt_025C_1v80", "ss_n40C_1v60")])

# edges are 10% to 90% in 0.1 ns, tanh-shaped
SLEW_S = 0.1e-9
EDGE_S = SLEW_S / (2 * math.atanh(0.8))
LOAD_F = 2e-15
# q_before is read this long ahead of the clock's middle
BEFORE_S = 0.1e-9

# the master's bracket is the offset of D's middle from the clock's, and the slave's is the width of the clock pulse
# with D at the master's early end; each closes to 5.6e-19 s, under 0.6% of the least offset
BRACKETS = {0: (-400e-12, 200e-12), 1: (600e-12, 0.0)}
SIDES = {0: -1, 1: 1}
BISECTIONS = 30
OFFSETS_S = tuple(10 ** (exponent / 4) for exponent in range(-64, -55))
RESIDUAL_BOUND = 0.05
# A bisection probe that has not settled by the end of its window lies closer to the boundary than the offset whose
# fitted clock-to-Q fills the window. It takes the side of VDD/2 that Q ends on only when that offset is under this
# share of the least offset, which then moves the bracket's middle by less than that.
RESOLVED_SHARE = 0.1
SETTLED = 0.1

# the first flop's master resolves while CLK is high and its slave while CLK is low
PHASES_S = {0: 5e-9, 1: 4e-9}


# netlists

def schematic_devices(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the schematic ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    devices = {}
    for line in lines:
        words = line.split()
        if words[0].upper().startswith("X") and not line.lower().startswith(".subckt"):
            if words[0] in devices:
                raise StudyError(f"{path}: {words[0]} appears twice")
            devices[words[0]] = words
    return devices


def device_line(words, width=None, model=None):
    if len(words) < 7 or not any(word.startswith("w=") for word in words[6:]):
        raise StudyError(f"{words[0]}: expected drain, gate, source, bulk, model and w=, found {' '.join(words)!r}")
    words = list(words)
    if model:
        words[5] = model
    if width is not None:
        words = [f"w={width:g}" if word.startswith("w=") else word for word in words]
    return " ".join(words)


def flop_name(variant):
    return "flop1_" + variant.replace(".", "v").replace("-", "_")


def flop_netlist(devices, variant):
    settings = VARIANTS[variant]
    missing = [name for name in CLOCK_DEVICES + FLOP_DEVICES + tuple(LOAD_DEVICES) if name not in devices]
    if missing:
        raise StudyError(f"the schematic lacks {', '.join(missing)}")

    lines = [f".subckt {flop_name(variant)} {PORTS}", "* clock buffer"]
    lines += [device_line(devices[name]) for name in CLOCK_DEVICES]
    lines.append("* first flop")
    for name in FLOP_DEVICES:
        words = devices[name]
        if len(words) < 7:
            raise StudyError(f"{name}: cannot read {' '.join(words)!r} as a device")
        if words[5].startswith("sky130_fd_pr__pfet"):
            lines.append(device_line(words, width=settings["p_width"]))
        elif words[5] == N_LVT:
            lines.append(device_line(words, model=settings["n_model"]))
        else:
            raise StudyError(f"{name} is a {words[5]}, not an lvt n or a p device")
    lines.append("* the second flop's first clocked inverter as q1's load")
    for name, rail in LOAD_DEVICES.items():
        words = list(devices[name])
        if words[2] != "q1":
            raise StudyError(f"{name}'s gate is {words[2]}, not q1")
        words[3] = rail
        lines.append(device_line(words))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# the widths that the deck prints, so that a netlist read at the wrong scale fails; the kit gives w=420000u, which
# is 0.42 um under the schematic's .option scale=1e-6 as well
def width_vectors(subject):
    if subject == "kit":
        return {"kit X19": "@m.xkit.x19.msky130_fd_pr__pfet_01v8_hvt[w]",
                "kit X2": "@m.xkit.x2.msky130_fd_pr__nfet_01v8[w]"}
    model = VARIANTS[subject]["n_model"]
    return {"flop XMP15": "@m.xflop.xmp15.msky130_fd_pr__pfet_01v8_hvt[w]",
            "flop XMN15": f"@m.xflop.xmn15.m{model}[w]",
            "flop XMN5": f"@m.xflop.xmn5.m{N_LVT}[w]"}


def expected_widths(subject):
    if subject == "kit":
        return {"kit X19": 1.0e-6, "kit X2": 0.64e-6}
    return {"flop XMP15": VARIANTS[subject]["p_width"] * 1e-6, "flop XMN15": 0.42e-6, "flop XMN5": 0.42e-6}


def label(subject):
    return KIT if subject == "kit" else f"first flop of {CELL} ({subject})"


# deck

def instance(subject):
    if subject == "kit":
        return f"xkit clk d vpwr vgnd vnb vpb vpwr q {KIT}\ncq q 0 {LOAD_F:g}", "q"
    return f"xflop clk d vgnd vnb vpb vpwr q1 {flop_name(subject)}", "q1"


def window(subject, point):
    return WINDOWS_S.get((subject, point), POINTS[point]["window_s"])


def settle_deck(subject, point, netlist):
    corner = POINTS[point]
    lines, output = instance(subject)
    clock = corner["clock_s"]
    stop = clock + window(subject, point)
    data_early, data_late = BRACKETS[0]
    pulse_long, pulse_short = BRACKETS[1]
    return fill_deck(HERE / "settle.spice.in", label=label(subject), point=point, models=models(),
                     process=corner["process"], netlist=Path(netlist).resolve(), temp=corner["temp"],
                     vdd=f"{corner['vdd']:g}", half=f"{corner['vdd'] / 2:g}", band=f"{SETTLED * corner['vdd']:g}",
                     edge=f"{EDGE_S:.9g}", load_rise=f"{corner['load_s'][0]:g}", load_fall=f"{corner['load_s'][1]:g}",
                     clock=f"{clock:g}", instance=lines, output=output,
                     widths=" ".join(width_vectors(subject).values()), bisections=BISECTIONS,
                     offsets=" ".join(f"{offset:.9g}" for offset in OFFSETS_S), data_early=f"{data_early:g}",
                     data_late=f"{data_late:g}", pulse_long=f"{pulse_long:g}", pulse_short=f"{pulse_short:g}",
                     step=f"{corner['step_s']:g}", stop=f"{stop:.9g}", final=f"{stop - corner['step_s']:.9g}",
                     before=f"{clock - BEFORE_S:.9g}")


# log

WIDTH_LINE = re.compile(r"^(@m\.\S+\[w\])\s*=\s*(\S+)\s*$")


def numbers(words, line, path, number, label):
    try:
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise ValueError
    except ValueError:
        raise StudyError(f"{label}: {path}:{number}: cannot parse {line.strip()!r}") from None
    return values


# the widths, the header and every run of each sweep, keyed by data edge and latch
def read_log(path, label):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{label}: cannot read {path} ({error.strerror})") from None

    widths = {}
    header = None
    sweeps = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR_LINE.search(line) and not FAILED_MEASURE.match(line):
            raise StudyError(f"{label}: ngspice reported {line.strip()!r} in {path}:{number}")
        match = WIDTH_LINE.match(line.strip())
        if match:
            widths[match.group(1)] = numbers([match.group(2)], line, path, number, label)[0]
            continue
        words = line.split()
        if not words or words[0] not in ("settle", "sweep", "run"):
            continue
        garbled = StudyError(f"{label}: {path}:{number}: cannot parse {line.strip()!r}")
        if words[0] == "settle":
            if len(words) != 4 or header is not None:
                raise garbled
            vdd, clock, stop = numbers(words[1:], line, path, number, label)
            header = {"vdd": vdd, "clock_s": clock, "stop_s": stop}
        elif words[0] == "sweep":
            if len(words) != 3 or header is None:
                raise garbled
            try:
                key = (int(words[1]), int(words[2]))
            except ValueError:
                raise garbled from None
            if key[0] not in SENSES or key[1] not in LATCHES or key in sweeps:
                raise garbled
            current = sweeps[key] = []
        else:
            if len(words) != 6 or current is None:
                raise garbled
            index, value_ps, before, end = numbers(words[1:5], line, path, number, label)
            late = None if words[5] == "none" else numbers(words[5:], line, path, number, label)[0] * 1e-12
            if index != len(current):
                raise StudyError(f"{label}: {path}:{number}: run {index:g} follows {len(current)} runs")
            current.append({"value_s": value_ps * 1e-12, "before_v": before, "end_v": end, "late_s": late})
    if header is None:
        raise StudyError(f"{label}: {path} holds no settle line, so ngspice did not reach the sweeps")
    return {"widths": widths, **header, "sweeps": sweeps}


# outcome of one run

# Taken means that Q ends on the new side of VDD/2, and settled that it ends within SETTLED of VDD of that side's
# rail and entered that band before the last SETTLED of the window. A run's time is its last entry into the band,
# so a taken run's time is its clock-to-Q.
def outcome(run, vdd, sense, window, where):
    old = vdd * (1 - sense) / 2
    new = vdd - old
    band = SETTLED * vdd
    if abs(run["before_v"] - old) > band:
        raise StudyError(f"{where}: Q is at {run['before_v']:.4g} V before the clock, not {old:g} V")
    taken = sense * (run["end_v"] - vdd / 2) > 0
    late = run["late_s"]
    if late is not None and late <= 0:
        raise StudyError(f"{where}: Q enters the band of its rail {-late * 1e12:.4g} ps ahead of the clock's middle")
    railed = abs(run["end_v"] - (new if taken else old)) <= band
    settled = railed and (late is None or late <= (1 - SETTLED) * window)
    if settled and taken and late is None:
        raise StudyError(f"{where}: Q reaches the new level without entering its band after the clock")
    if not railed:
        problem = f"Q ends at {run['end_v']:.4g} V"
    elif not settled:
        problem = (f"Q enters the band of its rail at {late * 1e9:.4g} ns after the clock, in the last "
                   f"{SETTLED:.0%} of the {window * 1e9:g} ns window")
    else:
        problem = None
    return {"taken": taken, "settled": settled, "problem": problem, "clock_to_q_s": late if taken else None}


def settled(result, where):
    if not result["settled"]:
        raise StudyError(f"{where}: unsettled, {result['problem']}")
    return result


def same_value(found, expected):
    return abs(found - expected) <= 1e-5 * abs(expected) + 1e-15


# fit

# clock-to-Q = nominal + tau ln(T0 / offset) by least squares over the listed offsets; the nominal clock-to-Q is
# that of the bracket's early end
def fit_settling(points, nominal):
    if len(points) < 3:
        raise StudyError(f"{len(points)} offsets, fewer than three")
    xs = [math.log(offset) for offset, _ in points]
    ys = [delay for _, delay in points]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    intercept = mean_y - slope * mean_x
    rms = math.sqrt(sum((y - intercept - slope * x) ** 2 for x, y in zip(xs, ys)) / len(xs))
    tau = -slope
    t0 = math.exp((intercept - nominal) / tau) if tau > 0 else None
    return {"tau_s": tau, "t0_s": t0, "rms_s": rms, "nominal_s": nominal, "count": len(points)}


def check_fit(fit, where, bound=RESIDUAL_BOUND):
    if fit["tau_s"] <= 0:
        raise StudyError(f"{where}: clock-to-Q does not grow as the offset shrinks (tau {fit['tau_s'] * 1e12:.4g} ps)")
    ratio = fit["rms_s"] / fit["tau_s"]
    if ratio > bound:
        raise StudyError(f"{where}: the log fit leaves a residual of {fit['rms_s'] * 1e12:.4g} ps rms, {ratio:.3f} of "
                         f"tau ({fit['tau_s'] * 1e12:.4g} ps), past {bound:g}")
    return fit


# the offset whose fitted clock-to-Q reaches the last SETTLED of the window
def window_reach(fit, window):
    return fit["t0_s"] * math.exp((fit["nominal_s"] - (1 - SETTLED) * window) / fit["tau_s"])


# the data edge with the larger tau sets the latch's figures
def worst_edge(fits):
    if not fits:
        raise StudyError("no data edge has a fit")
    sense = max(fits, key=lambda key: fits[key]["tau_s"])
    return {"sense": sense, **fits[sense]}


# each latch's own tau over the clock phase in which it resolves
def mtbf_exponents(master_tau, slave_tau):
    high = PHASES_S[0] / master_tau
    low = PHASES_S[1] / slave_tau
    return {"high": high, "low": low, "sum": high + low}


# one sweep

def sweep_result(runs, sense, latch, vdd, window, where):
    where = f"{where} {SENSES[sense]} {LATCHES[latch]}"
    expected = 2 + BISECTIONS + len(OFFSETS_S)
    if len(runs) != expected:
        raise StudyError(f"{where}: {len(runs)} runs, not the {expected} of both ends, {BISECTIONS} bisections and "
                         f"{len(OFFSETS_S)} offsets")
    new_end, old_end = BRACKETS[latch]
    noun = "D at" if latch == 0 else "a clock pulse of"
    for run, value in zip(runs, (new_end, old_end)):
        if not same_value(run["value_s"], value):
            raise StudyError(f"{where}: an end of the bracket is at {run['value_s'] * 1e12:.6g} ps, not "
                             f"{value * 1e12:g} ps")
    first = settled(outcome(runs[0], vdd, sense, window, f"{where} at {new_end * 1e12:g} ps"), where)
    if not first["taken"]:
        raise StudyError(f"{where}: {noun} {new_end * 1e12:g} ps does not store the new level")
    if settled(outcome(runs[1], vdd, sense, window, f"{where} at {old_end * 1e12:g} ps"), where)["taken"]:
        raise StudyError(f"{where}: {noun} {old_end * 1e12:g} ps already stores the new level")

    low, high = new_end, old_end
    unsettled = []
    for trial, run in enumerate(runs[2:2 + BISECTIONS], start=1):
        middle = (low + high) / 2
        if not same_value(run["value_s"], middle):
            raise StudyError(f"{where}: bisection {trial} is at {run['value_s'] * 1e12:.6g} ps, not the bracket's "
                             f"middle {middle * 1e12:.6g} ps")
        result = outcome(run, vdd, sense, window, f"{where} bisection {trial}")
        if not result["settled"]:
            unsettled.append((trial, result["problem"]))
        if result["taken"]:
            low = middle
        else:
            high = middle
    middle = (low + high) / 2

    points = []
    for offset, run in zip(OFFSETS_S, runs[2 + BISECTIONS:]):
        if abs(run["value_s"] - offset) > 1e-4 * offset:
            raise StudyError(f"{where}: the run for {offset:.3g} s lies {run['value_s']:.6g} s past the boundary")
        result = settled(outcome(run, vdd, sense, window, f"{where} at {offset:.3g} s"), f"{where} at {offset:.3g} s")
        if not result["taken"]:
            raise StudyError(f"{where}: {offset:.3g} s past the boundary does not store the new level")
        points.append((offset, result["clock_to_q_s"]))
    fit = check_fit(fit_settling(points, first["clock_to_q_s"]), where)
    reach = window_reach(fit, window)
    if unsettled and reach >= RESOLVED_SHARE * min(OFFSETS_S):
        trial, problem = unsettled[0]
        raise StudyError(f"{where} bisection {trial}: unsettled, {problem}, and the window reaches only "
                         f"{reach:.3g} s from the boundary")
    return {"boundary_s": middle, "width_s": abs(high - low), "points": points, "fit": fit, "reach_s": reach,
            "unsettled": [trial for trial, _ in unsettled]}


def check_widths(found, subject, label):
    vectors = width_vectors(subject)
    for device, expected in expected_widths(subject).items():
        width = found.get(vectors[device])
        if width is None:
            raise StudyError(f"{label}: the deck does not print the width of {device}")
        if abs(width - expected) > 1e-3 * expected:
            raise StudyError(f"{label}: {device} is {width * 1e6:.4g} um wide, not {expected * 1e6:.4g} um, so the "
                             f"netlist's sizes are not in um under .option scale=1e-6")
    return {device: found[vectors[device]] for device in vectors}


def evaluate(log, subject, point):
    where = f"{subject} {point}"
    corner = POINTS[point]
    widths = check_widths(log["widths"], subject, where)
    if abs(log["vdd"] - corner["vdd"]) > 1e-9 or not same_value(log["clock_s"], corner["clock_s"]):
        raise StudyError(f"{where}: the log is for {log['vdd']:g} V with the clock at {log['clock_s']:g} s")
    span = log["stop_s"] - log["clock_s"]
    latches = {}
    for latch in LATCHES:
        edges = {}
        for sense in SENSES:
            runs = log["sweeps"].get((sense, latch))
            if runs is None:
                raise StudyError(f"{where}: no {SENSES[sense]} {LATCHES[latch]} sweep")
            edges[sense] = sweep_result(runs, sense, latch, corner["vdd"], span, where)
        latches[latch] = {"edges": edges, "worst": worst_edge({sense: edge["fit"] for sense, edge in edges.items()})}
    exponents = mtbf_exponents(latches[0]["worst"]["tau_s"], latches[1]["worst"]["tau_s"])
    return {"subject": subject, "point": point, "widths": widths, "latches": latches, "exponents": exponents}


def run_deck(subject, point, devices, build):
    where = f"{subject} {point}"
    folder = Path(build) / f"{subject}-{point}"
    folder.mkdir(parents=True, exist_ok=True)
    if subject == "kit":
        netlist = kit_cell(KIT, folder)
    else:
        netlist = folder / "flop.spice"
        netlist.write_text(flop_netlist(devices, subject))
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)
    began = time.monotonic()
    run_ngspice(folder, "settle.spice", settle_deck(subject, point, netlist), where)
    return {**evaluate(read_log(log, where), subject, point), "elapsed_s": time.monotonic() - began}


# report

def layout(heads, body):
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [heads] + body)


def picoseconds(value):
    return f"{value * 1e12:.1f}"


SUMMARY_HEADS = ["", "master D rise (ps)", "master D fall (ps)", "T0 (ps)", "slave D rise (ps)", "slave D fall (ps)",
                 "rms/tau", "5 ns/master", "4 ns/slave", "sum", "master/kit", "slave/kit"]


def summary_row(name, result, kit=None):
    master, slave = result["latches"][0], result["latches"][1]
    residual = max(edge["fit"]["rms_s"] / edge["fit"]["tau_s"]
                   for latch in result["latches"].values() for edge in latch["edges"].values())
    exponents = result["exponents"]
    row = [name, picoseconds(master["edges"][1]["fit"]["tau_s"]), picoseconds(master["edges"][-1]["fit"]["tau_s"]),
           f"{master['worst']['t0_s'] * 1e12:.2f}", picoseconds(slave["edges"][1]["fit"]["tau_s"]),
           picoseconds(slave["edges"][-1]["fit"]["tau_s"]), f"{residual:.3f}", f"{exponents['high']:.1f}",
           f"{exponents['low']:.1f}", f"{exponents['sum']:.1f}"]
    if kit:
        row += [f"{result['latches'][latch]['worst']['tau_s'] / kit['latches'][latch]['worst']['tau_s']:.2f}"
                for latch in LATCHES]
    else:
        row += ["", ""]
    return row


def point_table(point, results, runs):
    kit = results.get(("kit", point))
    body = []
    for subject in SUBJECTS:
        if (subject, point) not in runs:
            continue
        result = results.get((subject, point))
        if result is None:
            body.append([KIT if subject == "kit" else subject, "failed"] + [""] * (len(SUMMARY_HEADS) - 2))
        elif subject == "kit":
            body.append(summary_row(KIT, result))
        else:
            body.append(summary_row(subject, result, kit))
    return layout(SUMMARY_HEADS, body)


def curve_table(result):
    body = []
    for latch, found in result["latches"].items():
        for sense, edge in found["edges"].items():
            body.append([f"{LATCHES[latch]}, {SENSES[sense]}", f"{edge['boundary_s'] * 1e12:.4f}",
                         picoseconds(edge["fit"]["nominal_s"])] + [picoseconds(delay) for _, delay in edge["points"]])
    return layout(["", "boundary (ps)", "nominal"] + [f"{offset:.3g}" for offset in OFFSETS_S], body)


def report(results, errors, elapsed, jobs, runs=RUNS):
    lines = [f"settling of the first flop of {CELL} and of {KIT} on their schematics, {len(runs)} decks, {jobs} "
             f"runs at a time, {elapsed:.0f} s",
             f"CLK and D edges {SLEW_S * 1e9:g} ns from 10% to 90%; q1 is loaded by XMP31 and XMN31 as an inverter "
             f"and Q of {KIT} by {LOAD_F * 1e15:g} fF",
             f"master: D's offset from CLK bisected from {BRACKETS[0][0] * 1e12:g} ps to {BRACKETS[0][1] * 1e12:g} ps "
             f"in {BISECTIONS} steps with CLK held high; slave: the width of the CLK pulse bisected from "
             f"{BRACKETS[1][0] * 1e12:g} ps to {BRACKETS[1][1] * 1e12:g} ps with D {-BRACKETS[0][0] * 1e12:g} ps "
             f"ahead",
             f"clock-to-Q runs from CLK's middle to Q's last entry into the band {SETTLED:g} VDD from its new rail; tau "
             f"from clock-to-Q = nominal + tau ln(T0/offset) at {len(OFFSETS_S)} offsets from {OFFSETS_S[0]:.3g} s "
             f"to {OFFSETS_S[-1]:.3g} s past the boundary, nominal at the bracket's early end, residual bound "
             f"{RESIDUAL_BOUND:g} of tau; T0 of the master's slower edge; the exponents and the ratios take the "
             f"slower edge of each latch",
             "time steps " + ", ".join(f"{corner['step_s'] * 1e12:g} ps at {point}"
                                       for point, corner in POINTS.items())]
    for point in POINTS:
        if any(run_point == point for _, run_point in runs):
            lines += ["", point, "tau of each latch and data edge", point_table(point, results, runs)]
    lines += ["", "clock-to-Q (ps) at each offset (s) past the boundary"]
    for key in runs:
        if key in results:
            lines += ["", f"{key[0]} {key[1]} in {results[key]['elapsed_s']:.0f} s", curve_table(results[key])]
    if errors:
        lines += ["", "failures:"] + errors
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Settling time constants of the master and slave of the first flop of {CELL} and of its "
                    f"variants, beside {KIT}, from clock-to-data and clock-pulse sweeps on the schematic netlists.",
        epilog="Exit status 2 means that a run, a log or a fit failed, which the report then names.")
    parser.add_argument("--schematic", default=SCHEMATIC, type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "settling_probe", type=Path)
    parser.add_argument("--jobs", default=3, type=int, help="ngspice runs at a time, 1 to 4")
    parser.add_argument("--only", nargs="+", metavar="SUBJECT:POINT", help="run these decks only")
    args = parser.parse_args(argv)

    for name in ("report.txt", "results.json"):
        (args.build / name).unlink(missing_ok=True)
    began = time.monotonic()
    try:
        if not 1 <= args.jobs <= 4:
            raise StudyError("--jobs must be 1 to 4")
        runs = RUNS
        if args.only:
            runs = [tuple(item.split(":", 1)) for item in args.only]
            unknown = [":".join(key) for key in runs if key not in RUNS]
            if unknown:
                raise StudyError(f"no such deck: {', '.join(unknown)}")
        devices = schematic_devices(args.schematic)
        for subject in {subject for subject, _ in runs} - {"kit"}:
            flop_netlist(devices, subject)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = {}
    errors = []
    # the slow decks start first
    order = sorted(runs, key=lambda key: (key[1] != "ss_n40C_1v60", key[0] != "kit"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(run_deck, *key, devices, args.build) for key in order}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except StudyError as error:
                errors.append(str(error))
    elapsed = time.monotonic() - began

    text = report(results, errors, elapsed, args.jobs, runs)
    print(text, end="")
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "report.txt").write_text(text)
    summary = {"schematic": str(args.schematic), "elapsed_s": elapsed, "offsets_s": OFFSETS_S,
               "residual_bound": RESIDUAL_BOUND, "phases_s": PHASES_S,
               "runs": [{"subject": subject, "point": point, **result}
                        for (subject, point), result in results.items()],
               "failures": errors}
    (args.build / "results.json").write_text(json.dumps(summary, indent=2, default=str) + "\n")
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
