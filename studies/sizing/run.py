#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import os
import random
import re
import shutil
import string
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import (StudyError, crossings, deck_body, kit_cell, load_corners, models, read_waveform,  # noqa: E402
                    run_ngspice, spread_points)

CELL = "fostr__schmitt_inv_1"
GROUP = "inv_hysteresis"
FIGURES = ("vplus_frac", "vminus_frac", "width_v", "centre_frac")
HOLD_US = 2
# 100 us legs left V+ at sf 1.05 mV above the 200 us value, past the slope check's 1 mV
LEG_US = 200
STEP_NS = 20
SLOPE_TOLERANCE_V = 1e-3

BAND_GROUP = "inv_runt"
BAND_BENCH = REPOSITORY / "benches" / "schmitt_inv_runt.sp"
KIT_LOAD = "sky130_fd_sc_hd__inv_1"
# a band of 1 mV then weighs as the 10 mV of margin that the window rows are sized for
BAND_WEIGHT = 10
# the search measures the band where the drawn inverter of commit 96aba26 had its widest bands, at V- in every
# case; the leaders are confirmed at every point
BAND_POINTS = ("ss_100C_1v60", "sf_n40C_1v80", "fs_n40C_1v80")

# search space in nm; MN2 and MP2 take the width of MN1 and MP1, whose diffusion they share, and a
# feedback device is no wider than that diffusion; MP3 past 630 nm meets the Y contact
PARAMETERS = (
    ("mn1.width", 420, 650),
    ("mn1.length", 150, 2000),
    ("mn2.length", 150, 2000),
    ("mn3.width", 420, 650),
    ("mn3.length", 150, 2000),
    ("mp1.width", 420, 1000),
    ("mp1.length", 150, 2000),
    ("mp2.length", 150, 2000),
    ("mp3.width", 420, 630),
    ("mp3.length", 150, 2000),
)
FEEDBACK = (("mn3.width", "mn1.width"), ("mp3.width", "mp1.width"))
# lengths span more than a decade, so the search moves them on a log scale
LOGARITHMIC = {name for name, _, _ in PARAMETERS if name.endswith(".length")}
GRID_NM = 5
SITE_NM = 460
SEED = 15
POPULATION = 12
GENERATIONS = 8
MAX_SITES = 14
CONFIRMED = 3
REFINE_ROUNDS = 4
WIDTH_STEP_NM = 20
LENGTH_STEP = 0.05
# differential evolution, current-to-best/1/bin
WEIGHT = 0.6
CROSSOVER = 0.8


class NoWindow(StudyError):
    pass


class Refused(StudyError):
    pass


class NoBand(StudyError):
    pass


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
    try:
        points = spread_points(corners, rows)
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None
    return points, rows


def load_band_limits(path):
    corners = load_corners(path)
    data = tomllib.loads(Path(path).read_text())
    rows = [spec for spec in data.get("spec", []) if spec.get("figure", "").startswith(BAND_GROUP + ".")]
    for row in rows:
        if row["figure"] != BAND_GROUP + ".band_mv":
            raise StudyError(f"{path}: row {row['name']} asks for {row['figure']}, which this study does not measure")
        if "max" not in row or "min" in row:
            raise StudyError(f"{path}: row {row['name']} must have a max and no min")
        if row.get("unit") != "mV":
            raise StudyError(f"{path}: row {row['name']} has unit {row.get('unit')!r}, expected 'mV'")
    if not rows:
        raise StudyError(f"{path}: no {BAND_GROUP} rows")
    try:
        points = spread_points(corners, rows)
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None
    return points, rows


# waveform

def read_wave(path):
    return read_waveform(path, ["time", "v(a)", "v(y)"])


def find_crossings(samples, level):
    return [Crossing(row[0], row[1], direction) for row, direction in crossings(samples, level)]


# a waveform that ends early is a broken run; one without a clean crossing a leg is a cell without a window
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
        raise NoWindow(f"Y crosses VDD/2 during the hold at {stray[0].time:.6g} s, so it did not start at VPWR")

    def single(leg_crossings, direction, name):
        if not leg_crossings:
            raise NoWindow(f"Y does not cross VDD/2 on the {name} leg")
        if len(leg_crossings) > 1:
            times = ", ".join(f"{c.time:.6g}" for c in leg_crossings)
            raise NoWindow(f"Y crosses VDD/2 {len(leg_crossings)} times on the {name} leg (at {times} s)")
        if leg_crossings[0].direction != direction:
            raise NoWindow(f"Y crosses VDD/2 the wrong way on the {name} leg")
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


def applies(row, result):
    return "rows" not in result or row["name"] in result["rows"]


def band_margin(row, band_mv):
    return (row["max"] - band_mv) * 1e-3 * BAND_WEIGHT


def least_band_margin(results, rows):
    worst = None
    for result in results:
        for row in rows:
            if not applies(row, result):
                continue
            for threshold, band in zip(("V+", "V-"), result["bands_mv"]):
                volts = band_margin(row, band)
                if worst is None or volts < worst[0]:
                    worst = (volts, row["name"], f"{result['point']} {threshold}")
    return worst


def lesser(*worsts):
    return min((worst for worst in worsts if worst is not None), key=lambda worst: worst[0])


def least_margin(results, rows):
    worst = None
    for result in results:
        for row in rows:
            if not applies(row, result):
                continue
            value = result["figures"][row["figure"].split(".", 1)[1]]
            volts = margin_volts(row, value, result["vdd"])
            if worst is None or volts < worst[0]:
                worst = (volts, row["name"], result["point"])
    return worst


# runs

def leg_tag(leg_us):
    return f"leg{leg_us:g}us"


def wave_name(point):
    return f"wave_{point['name']}.txt"


# one ngspice process a process corner, looping over its temperatures, because loading the models
# takes longer than one triangle; with reuse, a run whose deck and netlist are those of a finished run
# in the same folder is read, not repeated
def run_points(points, cell, leg_us, build, reuse=False):
    first = points[0]
    if any((point["process"], point["vdd"]) != (first["process"], first["vdd"]) for point in points):
        raise StudyError("one run takes the points of one process and supply")
    folder = Path(build) / f"{first['corner']}-{leg_tag(leg_us)}"
    folder.mkdir(parents=True, exist_ok=True)
    stamp = folder / "finished"

    stop = HOLD_US + 2 * leg_us
    runs = "".join(f"option temp={point['temp']}\ntran {STEP_NS}n {stop:g}u 0 {STEP_NS}n\n"
                   f"wrdata {wave_name(point)} v(a) v(y)\ndestroy all\n" for point in points)
    template = string.Template((HERE / "triangle.spice.in").read_text())
    deck = template.substitute(
        corner=first["corner"],
        models=models(),
        process=first["process"],
        cell=Path(cell).resolve(),
        vdd=first["vdd"],
        hold=f"{HOLD_US:g}",
        top=f"{HOLD_US + leg_us:g}",
        stop=f"{stop:g}",
        runs=runs,
    )
    try:
        inputs = deck + Path(cell).read_text()
    except OSError as error:
        raise StudyError(f"{cell}: cannot read the netlist ({error.strerror})") from None
    if not (reuse and stamp.is_file() and stamp.read_text() == inputs):
        stamp.unlink(missing_ok=True)
        for point in points:
            (folder / wave_name(point)).unlink(missing_ok=True)
        run_ngspice(folder, "triangle.spice", deck, first["corner"])
        stamp.write_text(inputs)

    results = []
    for point in points:
        try:
            vplus, vminus = thresholds(read_wave(folder / wave_name(point)), point["vdd"],
                                       HOLD_US * 1e-6, leg_us * 1e-6)
        except NoWindow as error:
            raise NoWindow(f"{point['name']}: {error}") from None
        except StudyError as error:
            raise StudyError(f"{point['name']}: {error}") from None
        results.append({
            "point": point["name"],
            "corner": point["corner"],
            "temp": point["temp"],
            "vdd": point["vdd"],
            "rows": point["rows"],
            "vplus": vplus,
            "vminus": vminus,
            "figures": figures(vplus, vminus, point["vdd"]),
            "folder": str(folder),
        })
    return results


def run_corner(corner, cell, leg_us, build):
    point = dict(corner, corner=corner["name"], rows=[])
    [result] = run_points([point], cell, leg_us, build)
    return result


def kit_load(build):
    return kit_cell(KIT_LOAD, build)


BAND_LINE = re.compile(r"^band_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


# the bench prints the band past V+, then past V-, or a line that says why there is none
def read_bands(log, label):
    reasons = re.findall(r"^no band: (.*)$", log, re.MULTILINE)
    if reasons:
        raise NoBand(f"{label}: {reasons[0]}")
    try:
        bands = [float(value) for value in BAND_LINE.findall(log)]
    except ValueError:
        raise StudyError(f"{label}: cannot parse a band in the log") from None
    if len(bands) != 2 or not all(math.isfinite(band) and band >= 0 for band in bands):
        raise StudyError(f"{label}: expected two bands in the log, found {bands}")
    return bands


def run_band(point, cell, kit, body, build, reuse=False):
    folder = Path(build) / f"band-{point['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    stamp = folder / "finished"
    deck = (f"* {CELL} runt band at {point['name']}\n.option scale=1e-6\n.lib {models()} {point['process']}\n"
            f".include {Path(cell).resolve()}\n.include {Path(kit).resolve()}\n.temp {point['temp']}\n"
            f".param vdd={point['vdd']}\n{body}\n.end\n")
    try:
        inputs = deck + Path(cell).read_text()
    except OSError as error:
        raise StudyError(f"{cell}: cannot read the netlist ({error.strerror})") from None
    log = folder / "ngspice.log"
    if not (reuse and stamp.is_file() and stamp.read_text() == inputs):
        stamp.unlink(missing_ok=True)
        run_ngspice(folder, "band.spice", deck, point["name"])
        stamp.write_text(inputs)
    try:
        text = log.read_text()
    except OSError as error:
        raise StudyError(f"{log}: cannot read the log ({error.strerror})") from None
    return {"point": point["name"], "corner": point["corner"], "temp": point["temp"], "vdd": point["vdd"],
            "rows": point["rows"], "bands_mv": read_bands(text, point["name"])}


def band_study(cell, points, kit, body, build, jobs, reuse=False):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_band, point, cell, kit, body, build, reuse) for point in points]
    return [future.result() for future in futures]


def by_corner(points):
    groups = {}
    for point in points:
        groups.setdefault(point["corner"], []).append(point)
    return list(groups.values())


def study(cell, points, legs_us, build, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(leg, group[0]["corner"]): pool.submit(run_points, group, cell, leg, build)
                   for leg in legs_us for group in by_corner(points)}
    results = {leg: [] for leg in legs_us}
    errors = []
    for (leg, name), future in futures.items():
        try:
            results[leg].extend(future.result())
        except StudyError as error:
            errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    order = [point["name"] for point in points]
    for leg in legs_us:
        results[leg].sort(key=lambda result: order.index(result["point"]))
    return results


def slope_shifts(slow, fast):
    by_point = {result["point"]: result for result in fast}
    shifts = []
    for result in slow:
        other = by_point[result["point"]]
        shifts.append((result["point"], result["vplus"] - other["vplus"], result["vminus"] - other["vminus"]))
    return shifts


def slope_outliers(shifts):
    return [point for point, vplus, vminus in shifts if max(abs(vplus), abs(vminus)) > SLOPE_TOLERANCE_V]


# candidate sizes

def devices(sizes):
    return {
        "MN1": (sizes["mn1.width"], sizes["mn1.length"]),
        "MN2": (sizes["mn1.width"], sizes["mn2.length"]),
        "MN3": (sizes["mn3.width"], sizes["mn3.length"]),
        "MP1": (sizes["mp1.width"], sizes["mp1.length"]),
        "MP2": (sizes["mp1.width"], sizes["mp2.length"]),
        "MP3": (sizes["mp3.width"], sizes["mp3.length"]),
    }


NETS = {
    "MN1": ("nstack A VGND VNB", "sky130_fd_pr__nfet_01v8", 2),
    "MN2": ("Y A nstack VNB", "sky130_fd_pr__nfet_01v8", 1),
    "MN3": ("VPWR Y nstack VNB", "sky130_fd_pr__nfet_01v8", 1),
    "MP1": ("pstack A VPWR VPB", "sky130_fd_pr__pfet_01v8_hvt", 2),
    "MP2": ("Y A pstack VPB", "sky130_fd_pr__pfet_01v8_hvt", 1),
    "MP3": ("VGND Y pstack VPB", "sky130_fd_pr__pfet_01v8_hvt", 1),
}


def schematic(sizes):
    lines = [f"* {CELL}", "* sizes in um, so simulate with .option scale=1e-6; MN1 and MP1 are two fingers each", "",
             f".subckt {CELL} A VGND VNB VPB VPWR Y"]
    for name, (width, length) in devices(sizes).items():
        nets, model, fingers = NETS[name]
        line = f"X{name} {nets} {model} w={width / 1000:g} l={length / 1000:g}"
        lines.append(line + (f" m={fingers}" if fingers > 1 else ""))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


DEVICE_LINE = re.compile(r"^X(M[NP][123])\s.*\sw=([0-9.]+)\s+l=([0-9.]+)", re.MULTILINE)


# the search starts from the sizes of the committed schematic
def read_sizes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the schematic ({error.strerror})") from error
    found = {name: (round(float(width) * 1000), round(float(length) * 1000))
             for name, width, length in DEVICE_LINE.findall(text)}
    missing = sorted(set(NETS) - found.keys())
    if missing:
        raise StudyError(f"{path}: no size for {', '.join(missing)}")
    sizes = {
        "mn1.width": found["MN1"][0], "mn1.length": found["MN1"][1], "mn2.length": found["MN2"][1],
        "mn3.width": found["MN3"][0], "mn3.length": found["MN3"][1],
        "mp1.width": found["MP1"][0], "mp1.length": found["MP1"][1], "mp2.length": found["MP2"][1],
        "mp3.width": found["MP3"][0], "mp3.length": found["MP3"][1],
    }
    if found["MN2"][0] != sizes["mn1.width"] or found["MP2"][0] != sizes["mp1.width"]:
        raise StudyError(f"{path}: MN2 and MP2 must share the width of MN1 and MP1")
    return sizes


def key(sizes):
    return tuple(sizes[name] for name, _, _ in PARAMETERS)


def size_arguments(sizes):
    arguments = []
    for name, value in sorted(dict(sizes, **{"mn2.width": sizes["mn1.width"],
                                               "mp2.width": sizes["mp1.width"]}).items()):
        arguments += ["--size", f"{name}={value}"]
    return arguments


# the generator refuses what it cannot draw; its LEF gives the width in sites
def draw(sizes, tool, folder):
    folder = Path(folder)
    try:
        run = subprocess.run([str(tool), "--out", str(folder), *size_arguments(sizes), CELL],
                             capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{tool}: {error.strerror}") from None
    if run.returncode == 1 and run.stderr.startswith("fostr-layout: "):
        raise Refused(run.stderr.strip().removeprefix("fostr-layout: "))
    if run.returncode != 0:
        raise StudyError(f"{tool} exited with {run.returncode}: {run.stderr.strip()}")
    return sites_of(folder / "lef" / f"{CELL}.lef")


def sites_of(lef):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise StudyError(f"{lef}: cannot read the LEF ({error.strerror})") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise StudyError(f"{lef}: no SIZE")
    width_nm = round(float(match.group(1)) * 1000)
    if width_nm % SITE_NM:
        raise StudyError(f"{lef}: width {match.group(1)} um is not a whole number of sites")
    return width_nm // SITE_NM


# search

def snap(value, low, high):
    return min(high, max(low, int(round(value / GRID_NM)) * GRID_NM))


def drawable(sizes):
    for feedback, stack in FEEDBACK:
        sizes[feedback] = min(sizes[feedback], sizes[stack])
    return sizes


def scaled(name, value):
    return math.log(value) if name in LOGARITHMIC else value


def unscaled(name, value):
    return math.exp(value) if name in LOGARITHMIC else value


def random_sizes(rng):
    return drawable({name: snap(unscaled(name, rng.uniform(scaled(name, low), scaled(name, high))), low, high)
                     for name, low, high in PARAMETERS})


def best_index(scores):
    return max(range(len(scores)), key=lambda number: rank(scores[number]))


def mutant(members, scores, index, rng):
    best = members[best_index(scores)]
    others = [number for number in range(len(members)) if number != index]
    first, second = (members[number] for number in rng.sample(others, 2))
    current = members[index]
    forced = rng.randrange(len(PARAMETERS))
    trial = {}
    for position, (name, low, high) in enumerate(PARAMETERS):
        if position == forced or rng.random() < CROSSOVER:
            moved = scaled(name, current[name]) + WEIGHT * (scaled(name, best[name]) - scaled(name, current[name])) \
                + WEIGHT * (scaled(name, first[name]) - scaled(name, second[name]))
            trial[name] = snap(unscaled(name, moved), low, high)
        else:
            trial[name] = current[name]
    return drawable(trial)


# a measured candidate beats one without a band, which beats one without a window, which beats one that
# cannot be drawn within the width
def rank(score):
    order = {"refused": 0, "no window": 1, "no band": 2, "measured": 3}
    return order[score["status"]], score.get("margin_v", -math.inf)


# a trial needs its band only where its window margin could still beat the score it is compared with,
# because the band can only lower a candidate's margin
def floor(score):
    return score["margin_v"] if score["status"] == "measured" else None


def better(trial, incumbent):
    return rank(trial) >= rank(incumbent)


def differential_evolution(evaluate, start, seed, population, generations):
    if population < 4:
        raise StudyError("differential evolution needs at least four members")
    rng = random.Random(seed)
    members = [dict(start)] + [random_sizes(rng) for _ in range(population - 1)]
    scores = evaluate(members)
    for _ in range(generations):
        trials = [mutant(members, scores, index, rng) for index in range(population)]
        trial_scores = evaluate(trials, [floor(score) for score in scores])
        for index, (trial, score) in enumerate(zip(trials, trial_scores)):
            if better(score, scores[index]):
                members[index], scores[index] = trial, score
    return members, scores


# compass search from the best member: every size one step either way, the best neighbour taken
# while it improves, the steps halved when none does
def refine(evaluate, start, start_score, rounds):
    steps = {name: LENGTH_STEP if name in LOGARITHMIC else WIDTH_STEP_NM for name, _, _ in PARAMETERS}
    current, score = start, start_score
    for _ in range(rounds):
        neighbours = []
        for name, low, high in PARAMETERS:
            for sign in (1, -1):
                moved = unscaled(name, scaled(name, current[name]) + sign * steps[name])
                trial = drawable(dict(current, **{name: snap(moved, low, high)}))
                if key(trial) != key(current) and all(key(trial) != key(other) for other in neighbours):
                    neighbours.append(trial)
        if not neighbours:
            break
        scores = evaluate(neighbours, [floor(score)] * len(neighbours))
        best = best_index(scores)
        if rank(scores[best]) > rank(score):
            current, score = neighbours[best], scores[best]
        else:
            steps = {name: step / 2 for name, step in steps.items()}
    return current, score


class Evaluator:
    def __init__(self, points, rows, tool, build, jobs, leg_us=LEG_US, max_sites=MAX_SITES, band_points=(),
                 band_rows=(), band_body=None, kit=None, extracted=False):
        self.points = points
        self.rows = rows
        self.tool = tool
        self.build = Path(build)
        self.jobs = jobs
        self.leg_us = leg_us
        self.max_sites = max_sites
        self.band_points = list(band_points)
        self.band_rows = list(band_rows)
        self.band_body = band_body
        self.kit = kit
        self.extracted = extracted
        self.archive = {}

    def folder(self, sizes):
        return self.build / "candidates" / "-".join(str(value) for value in key(sizes))

    # the schematic, or the netlist that signoff extract writes from the candidate's own layout
    def netlist(self, sizes):
        if self.extracted:
            return extract(sizes, self.tool, self.folder(sizes) / "extracted")
        netlist = self.folder(sizes) / f"{CELL}.spice"
        netlist.write_text(schematic(sizes))
        return netlist

    def __call__(self, candidates, floors=None):
        fresh = []
        for sizes in candidates:
            if key(sizes) in self.archive or any(key(sizes) == key(other) for other in fresh):
                continue
            fresh.append(sizes)

        measured = []
        for sizes in fresh:
            entry = {"sizes": dict(sizes)}
            try:
                entry["sites"] = draw(sizes, self.tool, self.folder(sizes) / "layout")
                if entry["sites"] > self.max_sites:
                    raise Refused(f"{entry['sites']} sites, more than {self.max_sites}")
            except Refused as error:
                entry.update(status="refused", reason=str(error))
            else:
                measured.append(entry)
            self.archive[key(sizes)] = entry

        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            netlists = list(pool.map(self.netlist, [entry["sizes"] for entry in measured]))
            futures = []
            for entry, netlist in zip(measured, netlists):
                entry["netlist"] = str(netlist)
                for group in by_corner(self.points):
                    futures.append((entry, pool.submit(run_points, group, netlist, self.leg_us,
                                                       self.folder(entry["sizes"]), reuse=True)))
            results = {}
            for entry, future in futures:
                try:
                    results.setdefault(id(entry), []).extend(future.result())
                except NoWindow as error:
                    entry.setdefault("reasons", []).append(str(error))
        for entry in measured:
            if entry.get("reasons"):
                entry.update(status="no window", reason="; ".join(entry.pop("reasons")))
                continue
            worst = least_margin(results[id(entry)], self.rows)
            entry.update(status="measured", margin_v=worst[0], least_row=worst[1], least_point=worst[2],
                         window_margin_v=worst[0], results=results[id(entry)])
            if self.band_points:
                entry["band"] = "not measured"

        self.measure_bands(candidates, floors)
        return [self.archive[key(sizes)] for sizes in candidates]

    def measure_bands(self, candidates, floors):
        if not self.band_points:
            return
        wanted = []
        for number, sizes in enumerate(candidates):
            entry = self.archive[key(sizes)]
            if entry["status"] != "measured" or entry["band"] == "measured" or entry in wanted:
                continue
            bound = floors[number] if floors else None
            if bound is None or entry["window_margin_v"] >= bound:
                wanted.append(entry)

        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = []
            for entry in wanted:
                for point in self.band_points:
                    futures.append((entry, pool.submit(run_band, point, entry["netlist"], self.kit, self.band_body,
                                                       self.folder(entry["sizes"]), reuse=True)))
            bands = {}
            for entry, future in futures:
                try:
                    bands.setdefault(id(entry), []).append(future.result())
                except NoBand as error:
                    entry.setdefault("reasons", []).append(str(error))
        for entry in wanted:
            if entry.get("reasons"):
                entry.update(status="no band", reason="; ".join(entry.pop("reasons")))
                continue
            worst = lesser(least_margin(entry["results"], self.rows),
                           least_band_margin(bands[id(entry)], self.band_rows))
            entry.update(band="measured", band_results=bands[id(entry)], margin_v=worst[0], least_row=worst[1],
                         least_point=worst[2])


# a candidate whose band was not measured carries its window margin, which only bounds its score from above
def complete(entry):
    return entry["status"] == "measured" and entry.get("band", "measured") == "measured"


def best_by_width(archive, max_sites=MAX_SITES):
    best = {}
    for entry in archive:
        if not complete(entry):
            continue
        for sites in range(entry["sites"], max_sites + 1):
            if sites not in best or entry["margin_v"] > best[sites]["margin_v"]:
                best[sites] = entry
    return dict(sorted(best.items()))


def leaders(archive, count):
    measured = [entry for entry in archive if complete(entry)]
    return sorted(measured, key=lambda entry: (-entry["margin_v"], entry["sites"], key(entry["sizes"])))[:count]


# confirmation on the netlist that signoff extract writes from the candidate's own layout

CANDIDATE_CONFIG = """kind = "cells"
kit = "sky130"

[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
parasitics = "rc"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
"""


def extract(sizes, tool, folder):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    (folder / "signoff").mkdir()
    (folder / "cells" / f"{CELL}.spice").write_text(schematic(sizes))
    (folder / "signoff" / "candidate.toml").write_text(CANDIDATE_CONFIG.format(cell=CELL))
    draw(sizes, tool, folder / "build")
    with open(folder / "extract.log", "w") as log:
        try:
            status = subprocess.run(["signoff", "extract", "signoff/candidate.toml", CELL], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise StudyError("signoff is not on PATH") from None
    netlist = folder / "build" / "extracted" / f"{CELL}.spice"
    if status != 0 or not netlist.is_file():
        raise StudyError(f"signoff extract failed for the candidate in {folder}, see {folder / 'extract.log'}")
    return netlist


def confirm(entries, points, rows, bands, tool, build, jobs):
    confirmed = []
    for rank_number, entry in enumerate(entries, start=1):
        folder = Path(build) / "confirm" / f"rank{rank_number}"
        netlist = extract(entry["sizes"], tool, folder)
        results = study(netlist, points, [LEG_US], folder, jobs)[LEG_US]
        record = {"sizes": entry["sizes"], "sites": entry["sites"], "search_margin_v": entry["margin_v"],
                  "results": results, "netlist": str(netlist)}
        try:
            band_results = band_study(netlist, bands.points, bands.kit, bands.body, folder, jobs)
        except NoBand as error:
            worst = least_margin(results, rows)
            record.update(status="no band", reason=str(error), margin_v=-math.inf, least_row="no band",
                          least_point=str(error), window_margin_v=worst[0])
        else:
            worst = lesser(least_margin(results, rows), least_band_margin(band_results, bands.rows))
            record.update(status="measured", margin_v=worst[0], least_row=worst[1], least_point=worst[2],
                          band_results=band_results)
        confirmed.append(record)
    return confirmed


# report

def table(results, rows):
    heads = ["point", "V+ (V)", "V+/VDD", "V- (V)", "V-/VDD", "width (V)", "centre/VDD"]
    heads += [f"{row['name']} (mV)" for row in rows]
    body = []
    for result in results:
        values = result["figures"]
        line = [result["point"], f"{result['vplus']:.4f}", f"{values['vplus_frac']:.4f}",
                f"{result['vminus']:.4f}", f"{values['vminus_frac']:.4f}",
                f"{values['width_v']:.4f}", f"{values['centre_frac']:+.4f}"]
        for row in rows:
            if applies(row, result):
                volts = margin_volts(row, values[row["figure"].split(".", 1)[1]], result["vdd"])
                line.append(f"{volts * 1000:+.2f}")
            else:
                line.append("")
        body.append(line)
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [heads] + body)


def band_table(results, rows):
    heads = ["point", "V+ band (mV)", "V- band (mV)", "least band margin (mV)"]
    body = []
    for result in results:
        worst = least_band_margin([result], rows)
        body.append([result["point"], f"{result['bands_mv'][0]:.3f}", f"{result['bands_mv'][1]:.3f}",
                     f"{worst[0] / BAND_WEIGHT * 1000:+.3f}"])
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [heads] + body)


@dataclass(frozen=True)
class Bands:
    points: list
    rows: list
    body: str
    kit: Path


def load_bands(args):
    points, rows = load_band_limits(args.limits)
    return Bands(points, rows, deck_body(args.band_bench), kit_load(args.build))


def sizes_line(sizes):
    return " ".join(f"{name}={value}" for name, value in sizes.items())


def check(args, points, rows, bands):
    legs = [args.leg, 2 * args.leg] if args.slope_check else [args.leg]
    if not args.cell.is_file():
        raise StudyError(f"{args.cell}: no such netlist")
    began = time.monotonic()
    results = study(args.cell, points, legs, args.build, args.jobs)
    band_results = band_study(args.cell, bands.points, bands.kit, bands.body, args.build, args.jobs) \
        if bands.points else []
    elapsed = time.monotonic() - began

    status = 0
    print(f"{CELL} from {args.cell}, {len(points)} points, {len(points) * len(legs)} triangles in {elapsed:.1f} s")
    for leg in legs:
        worst = least_margin(results[leg], rows)
        print()
        print(f"legs of {leg:g} us")
        print(table(results[leg], rows))
        print(f"least margin {worst[0] * 1000:+.2f} mV, {worst[1]} at {worst[2]}")
        summary = {"cell": str(args.cell), "leg_us": leg, "step_ns": STEP_NS, "hold_us": HOLD_US,
                   "results": results[leg], "least_margin_v": worst[0], "least_row": worst[1], "least_point": worst[2]}
        (args.build / f"results-{leg_tag(leg)}.json").write_text(json.dumps(summary, indent=2) + "\n")
        if worst[0] < 0:
            status = 1

    if band_results:
        worst = least_band_margin(band_results, bands.rows)
        print()
        print(f"runt bands from {args.band_bench.name}, at most {max(row['max'] for row in bands.rows):g} mV")
        print(band_table(band_results, bands.rows))
        print(f"least band margin {worst[0] / BAND_WEIGHT * 1000:+.3f} mV, {worst[1]} at {worst[2]}")
        (args.build / "bands.json").write_text(json.dumps(band_results, indent=2) + "\n")
        if worst[0] < 0:
            status = 1

    if args.slope_check:
        print()
        print(f"threshold shift from {legs[0]:g} us to {legs[1]:g} us legs")
        shifts = slope_shifts(results[legs[1]], results[legs[0]])
        for point, vplus, vminus in shifts:
            print(f"{point}  V+ {vplus * 1000:+.2f} mV  V- {vminus * 1000:+.2f} mV")
        for point in slope_outliers(shifts):
            print(f"{point}: a threshold moved by more than {SLOPE_TOLERANCE_V * 1000:g} mV", file=sys.stderr)
            status = 1
    return status


def search(args, points, rows, bands):
    if not args.tool.is_file():
        raise StudyError(f"{args.tool}: no layout generator, run make layout first")
    start = read_sizes(args.start)
    band_points = [point for point in bands.points if point["name"] in BAND_POINTS]
    if len(band_points) != len(BAND_POINTS):
        raise StudyError(f"the band rows do not hold at every point of {', '.join(BAND_POINTS)}")
    evaluator = Evaluator(points, rows, args.tool, args.build, args.jobs, band_points=band_points,
                          band_rows=bands.rows, band_body=bands.body, kit=bands.kit, extracted=args.extracted)
    began = time.monotonic()
    members, scores = differential_evolution(evaluator, start, args.seed, args.population, args.generations)
    leader = best_index(scores)
    refine(evaluator, members[leader], scores[leader], args.refine)
    archive = list(evaluator.archive.values())
    best = leaders(archive, CONFIRMED)
    if not best:
        raise StudyError("no candidate has a window and a band at every point")
    confirmed = confirm(best, points, rows, bands, args.tool, args.build, args.jobs)
    elapsed = time.monotonic() - began

    counts = {status: sum(entry["status"] == status for entry in archive)
              for status in ("measured", "no window", "no band", "refused")}
    banded = sum(complete(entry) for entry in archive)
    print(f"{CELL}: seed {args.seed}, {args.population} members, {args.generations} generations, "
          f"{args.refine} rounds of refinement, "
          f"{len(archive)} distinct candidates ({counts['measured']} measured, {banded} of them with their band, "
          f"{counts['no window']} without a window, {counts['no band']} without a band, {counts['refused']} "
          f"refused by the generator or past {MAX_SITES} sites) in {elapsed:.0f} s")
    print(f"bands at {', '.join(BAND_POINTS)}, weighed {BAND_WEIGHT} times, on the "
          f"{'RC-extracted netlist' if args.extracted else 'schematic'} of each candidate")
    print(f"start  {sizes_line(start)}")
    print()
    print(f"best least margin on the {'RC-extracted netlist' if args.extracted else 'schematic'} by cell width, "
          f"among candidates with their band")
    for sites, entry in best_by_width(archive).items():
        print(f"  up to {sites:2d} sites  {entry['margin_v'] * 1000:+7.2f} mV  {entry['least_row']} at "
              f"{entry['least_point']}  ({entry['sites']} sites: {sizes_line(entry['sizes'])})")
    print()
    print("leaders confirmed on the RC-extracted netlist")
    for number, entry in enumerate(confirmed, start=1):
        print(f"  rank {number}  {entry['sites']} sites  in the search {entry['search_margin_v'] * 1000:+7.2f} mV  "
              f"extracted {entry['margin_v'] * 1000:+7.2f} mV  {entry['least_row']} at {entry['least_point']}")
    banded = [entry for entry in confirmed if entry["status"] == "measured"]
    if not banded:
        raise StudyError("no leader has a band at every point on its extracted netlist")
    chosen = max(banded, key=lambda entry: (entry["margin_v"], -entry["sites"]))
    print()
    print(f"chosen  {chosen['sites']} sites  {sizes_line(chosen['sizes'])}")
    print(table(chosen["results"], rows))
    print(band_table(chosen["band_results"], bands.rows))
    print(f"least margin {chosen['margin_v'] * 1000:+.2f} mV, {chosen['least_row']} at {chosen['least_point']}")
    print()
    print(schematic(chosen["sizes"]), end="")

    summary = {"seed": args.seed, "population": args.population, "generations": args.generations,
               "refine": args.refine, "band_points": list(BAND_POINTS), "band_weight": BAND_WEIGHT,
               "extracted": args.extracted,
               "leg_us": LEG_US, "start": start, "archive": archive, "confirmed": confirmed, "chosen": chosen}
    (args.build / "search.json").write_text(json.dumps(summary, indent=2) + "\n")
    return 0 if chosen["margin_v"] >= 0 else 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Sizing search and quasi-static hysteresis of {CELL} at the signoff corners and temperatures.",
        epilog="Without --cell the search runs from its seed. Exit status 1 means a row or the slope check is not "
               "met, 2 that a run or its output failed.")
    parser.add_argument("--cell", type=Path, help="tabulate this netlist instead of searching")
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "sizing", type=Path)
    parser.add_argument("--point", action="append", help="run only this point, such as sf_n40C_1v80 (repeatable)")
    parser.add_argument("--leg", default=float(LEG_US), type=float, help="length of each triangle leg in us")
    parser.add_argument("--slope-check", action="store_true",
                        help=f"also run legs twice as long and require both thresholds within {SLOPE_TOLERANCE_V * 1000:g} mV")
    parser.add_argument("--band-bench", default=BAND_BENCH, type=Path, help="runt band bench whose body is run")
    parser.add_argument("--no-bands", action="store_true", help="with --cell, tabulate the window rows only")
    parser.add_argument("--extracted", action="store_true",
                        help="search on the netlist that signoff extract writes from each candidate's layout")
    parser.add_argument("--start", default=HERE / "start.spice", type=Path,
                        help="schematic whose sizes start the search")
    parser.add_argument("--tool", default=REPOSITORY / "build" / "cmake" / "fostr-layout", type=Path)
    parser.add_argument("--seed", default=SEED, type=int)
    parser.add_argument("--population", default=POPULATION, type=int)
    parser.add_argument("--generations", default=GENERATIONS, type=int)
    parser.add_argument("--refine", default=REFINE_ROUNDS, type=int, help="rounds of compass search after the evolution")
    parser.add_argument("--jobs", default=min(5, os.cpu_count() or 1), type=int)
    args = parser.parse_args(argv)

    try:
        points, rows = load_limits(args.limits)
        if args.point:
            unknown = set(args.point) - {point["name"] for point in points}
            if unknown:
                raise StudyError(f"unknown point {', '.join(sorted(unknown))}")
            points = [point for point in points if point["name"] in args.point]
        args.build.mkdir(parents=True, exist_ok=True)
        if args.cell and args.no_bands:
            bands = Bands([], [], "", Path())
        else:
            bands = load_bands(args)
            if args.point:
                bands = Bands([point for point in bands.points if point["name"] in args.point], bands.rows,
                              bands.body, bands.kit)
        status = check(args, points, rows, bands) if args.cell else search(args, points, rows, bands)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if status == 1:
        print("the study is not met", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
