#!/usr/bin/env python3
import argparse
import bisect
import concurrent.futures
import json
import math
import os
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import (ERROR_LINE, FAILED_MEASURE, StudyError, crossings, deck_body, fill_deck,  # noqa: E402
                    group_points, kit_cell, models, read_waveform, run_ngspice)

CELL = "fostr__schmitt_inv_1"
KIT_LOAD = "sky130_fd_sc_hd__inv_1"
GROUP = "inv_runt"
BAND_BENCH = REPOSITORY / "benches" / "schmitt_inv_runt.sp"
NOISE_BENCH = REPOSITORY / "benches" / "schmitt_buf_noise.sp"
THRESHOLDS = {1: "V+", -1: "V-"}

# overdrives from 0.125 mV to 128 mV in steps of a half octave
DELTAS_V = tuple(0.125e-3 * 2 ** (step / 2) for step in range(21))
# below about 8 mV the passage time follows the fold's law, and above about 32 mV the input edge sets it
FIT_V = (8e-3, 32e-3)
FOLD_FIT_V = (0.125e-3, 0.5e-3)
# the root-mean-square residual of the fit, as a fraction of tau
RESIDUAL_BOUND = 0.1
# a level is past the fold when Y leaves its branch within this hold
HOLD_S = 5e-6
BISECTIONS = 22
FOLD_RESOLUTION_V = 10e-6

NOISE_POINT = "ss_100C_1v60"
SEEDS = tuple(range(1, 25))
# a runt is laid to the noise step with the greatest overdrive among those that began within this time before
# the load's first crossing; the step is near the band when it lies within NEAR_V of it
ATTRIBUTION_S = 30e-9
NEAR_V = 5e-3
WAVES_HEADER = ["time", "v(ramp)", "v(a)", "v(y)", "v(out)"]

SECOND_POINT = "ss_100C_1v60"
NODE_LEVELS = 41
NODE_FREQUENCY_HZ = 1e6
# the one-node estimate leaves out the internal nodes; 30% still rejects a halved or doubled tau
SECOND_TOLERANCE = 0.3

FIGURE_LINE = re.compile(r"^\s*(crosses_mv|stays_mv|band_mv)\s*=\s*(.*?)\s*$")


def fill(template, **values):
    return fill_deck(HERE / template, **values)


def load_points(path):
    return group_points(path, GROUP)


def point_named(points, name):
    for point in points:
        if point["name"] == name:
            return point
    raise StudyError(f"no point {name} among the {GROUP} points")


def kit_load(folder):
    return kit_cell(KIT_LOAD, folder)


def header(point, cell, kit):
    return dict(point=point["name"], models=models(), process=point["process"], cell=Path(cell).resolve(),
                kit=Path(kit).resolve(), temp=point["temp"], vdd=point["vdd"])


# logs

def read_log(path, label):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{label}: cannot read {path} ({error.strerror})") from None
    for line in text.splitlines():
        if ERROR_LINE.search(line) and not FAILED_MEASURE.match(line):
            raise StudyError(f"{label}: ngspice reported {line.strip()!r} in {path}")
    return text


def fields(line, types, path, number, label):
    parts = line.split()[1:]
    try:
        if len(parts) != len(types):
            raise ValueError
        values = [kind(part) for kind, part in zip(types, parts)]
        if not all(math.isfinite(value) for value in values):
            raise ValueError
    except ValueError:
        raise StudyError(f"{label}: {path}:{number}: cannot parse {line.strip()!r}") from None
    return values


# held steps

def step_deck(point, cell, kit, senses=(1, -1)):
    return fill("steps.spice.in", **header(point, cell, kit), senses=" ".join(str(sense) for sense in senses),
                far_uv=f"{round(point['vdd'] / 2 * 1e6)}", bisections=BISECTIONS, hold=f"{HOLD_S:g}",
                hold_stop=f"{50e-9 + HOLD_S:g}", hold_step=f"{HOLD_S / 1000:g}",
                deltas=" ".join(f"{delta:.9g}" for delta in reversed(DELTAS_V)))


# the log holds, for each sense, the probes of the bisection, the fold and one passage for each overdrive
def read_steps(path, label, vdd, senses=(1, -1)):
    text = read_log(path, label)
    found = {sense: {"probes": [], "fold": None, "passages": []} for sense in senses}
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.split()[0] if line.split() else ""
        if word == "probe":
            sense, offset, switched = fields(line, (int, float, float), path, number, label)
            entry = found.get(sense)
            if entry is None or switched not in (0, 1):
                raise StudyError(f"{label}: {path}:{number}: cannot parse {line.strip()!r}")
            entry["probes"].append((offset, int(switched)))
        elif word == "fold":
            sense, low, high = fields(line, (int, float, float), path, number, label)
            if sense not in found or found[sense]["fold"] is not None:
                raise StudyError(f"{label}: {path}:{number}: unexpected {line.strip()!r}")
            found[sense]["fold"] = (low, high)
        elif word == "passage":
            sense, delta, before, elapsed = fields(line, (int, float, float, float), path, number, label)
            if sense not in found:
                raise StudyError(f"{label}: {path}:{number}: cannot parse {line.strip()!r}")
            found[sense]["passages"].append((delta, before, elapsed))

    results = {}
    for sense, entry in found.items():
        where = f"{label} {THRESHOLDS[sense]}"
        probes = entry["probes"]
        if len(probes) != BISECTIONS or entry["fold"] is None:
            raise StudyError(f"{where}: the bisection in {path} is incomplete")
        if probes[0][1] != 0:
            raise StudyError(f"{where}: Y already leaves its branch at VDD/2")
        if probes[1][1] != 1:
            raise StudyError(f"{where}: Y stays on its branch with the input at the rail")
        low, high = entry["fold"]
        if abs(high - low) * 1e-6 > FOLD_RESOLUTION_V:
            raise StudyError(f"{where}: the bisection ends {abs(high - low):.1f} uV wide")
        fold = vdd / 2 + sense * high * 1e-6

        expected = sorted(DELTAS_V, reverse=True)
        deltas = [delta for delta, _, _ in entry["passages"]]
        if len(deltas) != len(expected) or any(abs(a - b) > 1e-6 * b for a, b in zip(deltas, expected)):
            raise StudyError(f"{where}: {path} holds {len(deltas)} passages, not one for each of the "
                             f"{len(expected)} overdrives")
        passages = []
        for delta, before, elapsed in sorted(entry["passages"]):
            if before > 0:
                raise StudyError(f"{where}: Y crossed VDD/2 before the step to {delta * 1e3:.4g} mV")
            if elapsed <= 0:
                raise StudyError(f"{where}: Y never crosses VDD/2 within {HOLD_S * 1e6:g} us of the step to "
                                 f"{delta * 1e3:.4g} mV past the fold")
            passages.append((delta, elapsed))
        results[sense] = {"fold_v": fold, "passages": passages}
    return results


# the slope of passage time against ln(delta) over the deltas from low to high
def fit_tau(passages, low, high):
    chosen = [(delta, elapsed) for delta, elapsed in passages if low * (1 - 1e-6) <= delta <= high * (1 + 1e-6)]
    if len(chosen) < 3:
        raise StudyError(f"{len(chosen)} passages between {low * 1e3:g} mV and {high * 1e3:g} mV, fewer than three")
    xs = [math.log(delta) for delta, _ in chosen]
    ys = [elapsed for _, elapsed in chosen]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    rms = math.sqrt(sum((y - intercept - slope * x) ** 2 for x, y in zip(xs, ys)) / len(xs))
    return {"tau_s": -slope, "rms_s": rms, "count": len(chosen)}


def check_fit(fit, label, bound=RESIDUAL_BOUND):
    if fit["tau_s"] <= 0:
        raise StudyError(f"{label}: the passage time does not fall as the overdrive grows (tau {fit['tau_s']:.4g} s)")
    ratio = fit["rms_s"] / fit["tau_s"]
    if ratio > bound:
        raise StudyError(f"{label}: the log fit leaves a residual of {fit['rms_s'] * 1e9:.4g} ns rms, "
                         f"{ratio:.3f} of tau ({fit['tau_s'] * 1e9:.4g} ns), past {bound:g}")
    return fit


# slope of ln(time) against ln(delta), which is -1/2 at a fold
def fold_exponent(passages, low, high):
    chosen = [(math.log(delta), math.log(elapsed)) for delta, elapsed in passages
              if low * (1 - 1e-6) <= delta <= high * (1 + 1e-6)]
    mean_x = sum(x for x, _ in chosen) / len(chosen)
    mean_y = sum(y for _, y in chosen) / len(chosen)
    return sum((x - mean_x) * (y - mean_y) for x, y in chosen) / sum((x - mean_x) ** 2 for x, _ in chosen)


def run_steps(point, cell, kit, build):
    label = point["name"]
    folder = Path(build) / f"steps-{label}"
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)
    run_ngspice(folder, "steps.spice", step_deck(point, cell, kit), label)
    results = read_steps(log, label, point["vdd"])
    for sense, result in results.items():
        where = f"{label} {THRESHOLDS[sense]}"
        result["fit"] = check_fit(fit_tau(result["passages"], *FIT_V), where)
        result["fold_exponent"] = fold_exponent(result["passages"], *FOLD_FIT_V)
    return results


# band

# the bench prints the band past V+ and then past V-, or says why it has none
def read_band(path, label):
    text = read_log(path, label)
    reasons = re.findall(r"^no band: (.*)$", text, re.MULTILINE)
    if reasons:
        raise StudyError(f"{label}: the bench found no band: {reasons[0]}")
    figures = {"crosses_mv": [], "stays_mv": [], "band_mv": []}
    thresholds = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
                if not math.isfinite(value):
                    raise ValueError
            except ValueError:
                raise StudyError(f"{label}: {path}:{number}: cannot parse {line.strip()!r}") from None
            figures[match.group(1)].append(value)
        elif line.startswith("bench_thresholds"):
            if thresholds is not None:
                raise StudyError(f"{label}: {path}:{number}: the thresholds are printed twice")
            thresholds = fields(line, (float, float), path, number, label)
    for name, values in figures.items():
        if len(values) != 2:
            raise StudyError(f"{label}: {path} holds {len(values)} values of {name}, expected 2")
    if thresholds is None:
        raise StudyError(f"{label}: {path} does not give the bench's thresholds")
    if any(value < 0 for value in figures["band_mv"]):
        raise StudyError(f"{label}: {path} gives a negative band")
    bands = {}
    for index, sense in enumerate((1, -1)):
        bands[sense] = {name: values[index] for name, values in figures.items()}
        bands[sense]["threshold_v"] = thresholds[index]
    return bands


def run_band(point, cell, kit, bench, build):
    label = point["name"]
    folder = Path(build) / f"band-{label}"
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)
    deck = fill("band.spice.in", **header(point, cell, kit), bench=bench)
    run_ngspice(folder, "band.spice", deck, label)
    return read_band(log, label)


# noise

# the bench's parameters, ramp and noise source, so that the noise is the bench's own
def noise_statement(path=NOISE_BENCH):
    lines = deck_body(path).splitlines()
    kept = [line for line in lines if re.match(r"(\.param\s|vramp\s|vnoise\s)", line, re.IGNORECASE)]
    sources = [line for line in kept if not line.lower().startswith(".param")]
    if [line.split()[0].lower() for line in sources] != ["vramp", "vnoise"] or "trrandom" not in sources[1]:
        raise StudyError(f"{path}: expected one vramp and one vnoise with trrandom")
    return "\n".join(["vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"] + kept)


def run_noise(point, cell, kit, seeds, build, index):
    label = f"{point['name']} seeds {seeds[0]} to {seeds[-1]}"
    folder = Path(build) / f"noise-{point['name']}-{index}"
    for seed in seeds:
        (folder / f"waves_{seed}").unlink(missing_ok=True)
    deck = fill("noise.spice.in", **header(point, cell, kit), seeds=" ".join(str(seed) for seed in seeds),
                noise=noise_statement())
    run_ngspice(folder, "noise.spice", deck, label)
    text = read_log(folder / "ngspice.log", label)
    periods = re.findall(r"^noise_period (\S+)$", text, re.MULTILINE)
    try:
        period = float(periods[0])
        if len(periods) != 1 or not period > 0:
            raise ValueError
    except (ValueError, IndexError):
        raise StudyError(f"{label}: the log does not give one noise period") from None
    return {seed: folder / f"waves_{seed}" for seed in seeds}, period


def read_waves(path):
    return read_waveform(path, WAVES_HEADER)


# the middle of the top of the ramp divides the rising leg from the falling one
def leg_split(rows, vdd):
    top = [row[0] for row in rows if row[1] >= vdd * (1 - 1e-6)]
    if not top:
        raise StudyError(f"the ramp never reaches VDD ({vdd:g} V)")
    return (top[0] + top[-1]) / 2


# excursions of the load's output across the level that return, on each leg, and the time of each leg's
# edge; the first crossing of a pair leaves the state that the leg began in and the second comes back to it
def find_runts(rows, level, split, column=4):
    runts = []
    edges = {}
    for name, sense, span in (("rising", 1, (rows[0][0], split)), ("falling", -1, (split, rows[-1][0]))):
        leg = [(row[0], row[column]) for row in rows if span[0] <= row[0] <= span[1]]
        start_high = leg[0][1] > level
        if start_high != (sense < 0):
            raise StudyError(f"the load starts the {name} leg {'high' if start_high else 'low'}")
        found = [(row[0], direction) for row, direction in crossings(leg, level)]
        for away, back in zip(found[0::2], found[1::2]):
            runts.append({"leg": name, "sense": sense, "start_s": away[0], "end_s": back[0]})
        edges[sense] = found[-1][0] if len(found) % 2 else None
    return runts, edges


def level_at(times, rows, time_s, column=2):
    index = bisect.bisect_left(times, time_s)
    if index == 0 or index >= len(rows):
        raise StudyError(f"no sample around {time_s:.6g} s")
    before, after = rows[index - 1], rows[index]
    if after[0] == before[0]:
        return after[column]
    fraction = (time_s - before[0]) / (after[0] - before[0])
    return before[column] + fraction * (after[column] - before[column])


# each noise step's overdrive past the threshold of its leg, from the input at the middle of the step
def noise_steps(rows, period, split, thresholds):
    times = [row[0] for row in rows]
    steps = []
    for index in range(int(rows[-1][0] / period + 1e-9)):
        begin = index * period
        sense = 1 if begin + period / 2 < split else -1
        level = level_at(times, rows, begin + period / 2)
        steps.append({"begin_s": begin, "sense": sense, "level_v": level,
                      "overdrive_v": sense * (level - thresholds[sense])})
    return steps


def band_distance(overdrive, band):
    low, high = band
    if overdrive < low:
        return low - overdrive
    if overdrive > high:
        return overdrive - high
    return 0.0


def within(runt, steps, window=ATTRIBUTION_S):
    return [step for step in steps if step["sense"] == runt["sense"] and step["overdrive_v"] > 0
            and runt["start_s"] - window <= step["begin_s"] <= runt["start_s"]]


# the step that began a runt is the one past the threshold of the runt's leg with the greatest overdrive among
# those that began within the window before the first crossing
def cause(runt, steps, window=ATTRIBUTION_S):
    candidates = within(runt, steps, window)
    if not candidates:
        return None
    return max(candidates, key=lambda step: step["overdrive_v"])


def match_runts(runts, steps, bands, near=NEAR_V):
    matched = []
    for runt in runts:
        step = cause(runt, steps)
        past = len(within(runt, steps))
        if step is None:
            matched.append(dict(runt, overdrive_v=None, distance_v=math.inf, predicted=False, past=past))
            continue
        distance = band_distance(step["overdrive_v"], bands[runt["sense"]])
        matched.append(dict(runt, overdrive_v=step["overdrive_v"], step_begin_s=step["begin_s"],
                            distance_v=distance, predicted=distance <= near, past=past))
    return matched


def worst_match(matched):
    if not matched:
        return None
    return max(matched, key=lambda runt: runt["distance_v"])


def band_group(overdrive, band, near=NEAR_V):
    distance = band_distance(overdrive, band)
    if distance == 0:
        return "in the band"
    if distance <= near:
        return "near the band"
    return "below the band" if overdrive < band[0] else "above the band"


# the steps past a threshold up to the load's edge on their leg, each with where its overdrive lies against the
# band, whether a neighbouring step was past the threshold too, and whether it began a runt or the edge
def classify(steps, edges, matched, bands, near=NEAR_V):
    runts = {(runt["sense"], runt.get("step_begin_s")) for runt in matched}
    began = set()
    for sense, edge in edges.items():
        step = cause({"sense": sense, "start_s": edge}, steps) if edge is not None else None
        if step is not None:
            began.add((sense, step["begin_s"]))
    records = []
    for index, step in enumerate(steps):
        edge = edges.get(step["sense"])
        if step["overdrive_v"] <= 0 or (edge is not None and step["begin_s"] > edge):
            continue
        neighbours = [steps[other] for other in (index - 1, index + 1) if 0 <= other < len(steps)]
        key = (step["sense"], step["begin_s"])
        following = steps[index + 1]["overdrive_v"] if index + 1 < len(steps) else None
        group = band_group(step["overdrive_v"], bands[step["sense"]], near)
        records.append({"sense": step["sense"], "begin_s": step["begin_s"], "overdrive_v": step["overdrive_v"],
                        "next_overdrive_v": following, "group": f"{THRESHOLDS[step['sense']]} {group}",
                        "alone": not any(other["sense"] == step["sense"] and other["overdrive_v"] > 0
                                         for other in neighbours),
                        "outcome": "runt" if key in runts else "edge" if key in began else "none"})
    return records


def step_groups(records):
    groups = {}
    for record in records:
        counts = groups.setdefault(record["group"], empty_group())["alone" if record["alone"] else "beside another"]
        counts["steps"] += 1
        if record["outcome"] != "none":
            counts[record["outcome"] + "s"] += 1
    return groups


def empty_group():
    return {kind: {"steps": 0, "runts": 0, "edges": 0} for kind in ("alone", "beside another")}


def merge_groups(total, groups):
    for name, entry in groups.items():
        into = total.setdefault(name, empty_group())
        for kind, counts in entry.items():
            for key, value in counts.items():
                into[kind][key] += value
    return total


def noise_study(waves, period, point, band):
    thresholds = {sense: band[sense]["threshold_v"] for sense in (1, -1)}
    bands = {sense: (band[sense]["crosses_mv"] * 1e-3, band[sense]["stays_mv"] * 1e-3) for sense in (1, -1)}
    matched = []
    groups = {}
    near = []
    for seed, path in sorted(waves.items()):
        try:
            rows = read_waves(path)
            split = leg_split(rows, point["vdd"])
            steps = noise_steps(rows, period, split, thresholds)
            runts, edges = find_runts(rows, point["vdd"] / 2, split)
        except StudyError as error:
            raise StudyError(f"seed {seed}: {error}") from None
        found = match_runts(runts, steps, bands)
        matched += [dict(runt, seed=seed) for runt in found]
        records = classify(steps, edges, found, bands)
        merge_groups(groups, step_groups(records))
        near += [dict(record, seed=seed) for record in records
                 if record["alone"] and record["group"].endswith(("in the band", "near the band"))]
    worst = worst_match(matched)
    return {"point": point["name"], "seeds": sorted(waves), "thresholds_v": thresholds,
            "bands_v": {THRESHOLDS[sense]: value for sense, value in bands.items()},
            "runts": matched, "groups": groups, "alone_near": near, "worst": worst,
            "agrees": bool(matched) and worst["distance_v"] <= NEAR_V}


# second way

def node_deck(point, cell, kit, folds):
    return fill("node.spice.in", **header(point, cell, kit), fold_plus=f"{folds[1]:.9f}",
                fold_minus=f"{folds[-1]:.9f}", levels=NODE_LEVELS, frequency=f"{NODE_FREQUENCY_HZ:g}",
                deltas=" ".join(f"{delta:.9g}" for delta in fit_deltas()))


def fit_deltas():
    return [delta for delta in DELTAS_V if FIT_V[0] * (1 - 1e-6) <= delta <= FIT_V[1] * (1 + 1e-6)]


def passage_at(passages, delta):
    for entry, elapsed in passages:
        if abs(entry - delta) <= 1e-6 * delta:
            return elapsed
    raise StudyError(f"no passage at {delta * 1e3:.4g} mV")


def read_node(path, label):
    text = read_log(path, label)
    levels = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("node "):
            sense, delta, held, current, capacitance = fields(line, (int, float, float, float, float), path,
                                                              number, label)
            levels.setdefault((sense, delta), []).append((held, current, capacitance))
    for sense in (1, -1):
        for delta in fit_deltas():
            key = next((entry for entry in levels if entry[0] == sense and abs(entry[1] - delta) <= 1e-6 * delta),
                       None)
            if key is None or len(levels[key]) != NODE_LEVELS:
                raise StudyError(f"{label}: {path} lacks the levels of {THRESHOLDS[sense]} at "
                                 f"{delta * 1e3:.4g} mV")
    return levels


# the time for the stage's own current to carry Y from its rail to VDD/2, as the sum of C dV / I
def charge_time(levels, sense, label):
    total = 0.0
    for (v0, i0, c0), (v1, i1, c1) in zip(levels, levels[1:]):
        for current, capacitance, held in ((i0, c0, v0), (i1, c1, v1)):
            # i(vy) is positive where the stage drives Y up
            if sense * current >= 0:
                raise StudyError(f"{label}: the stage does not drive Y towards VDD/2 at {held:.4f} V, where "
                                 f"it would rest")
            if capacitance <= 0:
                raise StudyError(f"{label}: the capacitance at Y is {capacitance:.4g} F at {held:.4f} V")
        total += 0.5 * (c0 / abs(i0) + c1 / abs(i1)) * abs(v1 - v0)
    return total


def second_way(point, cell, kit, build, steps):
    label = f"{point['name']} node"
    folder = Path(build) / f"node-{point['name']}"
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)
    folds = {sense: steps[sense]["fold_v"] for sense in (1, -1)}
    run_ngspice(folder, "node.spice", node_deck(point, cell, kit, folds), label)
    levels = read_node(log, label)
    results = {}
    for sense in (1, -1):
        times = []
        for delta in fit_deltas():
            key = next(entry for entry in levels if entry[0] == sense and abs(entry[1] - delta) <= 1e-6 * delta)
            times.append((delta, charge_time(levels[key], sense, f"{label} {THRESHOLDS[sense]}")))
        fit = fit_tau(times, *FIT_V)
        tau = steps[sense]["fit"]["tau_s"]
        held = [(delta, passage_at(steps[sense]["passages"], delta)) for delta, _ in times]
        results[THRESHOLDS[sense]] = {"times": times, "tau_s": fit["tau_s"], "rms_s": fit["rms_s"],
                                      "steps_tau_s": tau, "steps_times": held,
                                      "agrees": abs(fit["tau_s"] - tau) <= SECOND_TOLERANCE * tau}
    return results


# the passage time at an overdrive between two of the list, interpolated in ln(delta)
def passage_between(passages, delta):
    for (low, before), (high, after) in zip(passages, passages[1:]):
        if low <= delta <= high:
            return before + math.log(delta / low) / math.log(high / low) * (after - before)
    return None


# the bench counts its overdrives from its triangle's thresholds, which lie past the fold; counted from the fold,
# its least crossing and least staying overdrives land on the held steps' passage times
def bench_on_steps(result, band, sense):
    offset = sense * (band["threshold_v"] - result["fold_v"])
    return {"offset_v": offset,
            "crosses_s": passage_between(result["passages"], band["crosses_mv"] * 1e-3 + offset),
            "stays_s": passage_between(result["passages"], band["stays_mv"] * 1e-3 + offset)}


# report

def layout(heads, body):
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) if column else cell.ljust(width)
                               for column, (cell, width) in enumerate(zip(line, widths))).rstrip()
                     for line in [heads] + body)


def main_table(points, steps, bands):
    heads = ["point"]
    for name in THRESHOLDS.values():
        heads += [f"{name} fold (V)", "tau (ns)", "rms/tau", "fold exp", "band (mV)", "crosses (mV)"]
    body = []
    for point in points:
        line = [point["name"]]
        for sense in THRESHOLDS:
            result = steps.get(point["name"], {}).get(sense)
            band = bands.get(point["name"], {}).get(sense)
            if result:
                line += [f"{result['fold_v']:.5f}", f"{result['fit']['tau_s'] * 1e9:.2f}",
                         f"{result['fit']['rms_s'] / result['fit']['tau_s']:.3f}", f"{result['fold_exponent']:.3f}"]
            else:
                line += ["fails", "", "", ""]
            line += [f"{band['band_mv']:.2f}", f"{band['crosses_mv']:.2f}"] if band else ["none", ""]
        body.append(line)
    return layout(heads, body)


def bench_table(points, steps, bands):
    heads = ["point"]
    for name in THRESHOLDS.values():
        heads += [f"{name} bench past fold (mV)", "crosses at (ns)", "stays at (ns)"]
    body = []
    for point in points:
        line = [point["name"]]
        for sense in THRESHOLDS:
            result = steps.get(point["name"], {}).get(sense)
            band = bands.get(point["name"], {}).get(sense)
            if not (result and band):
                line += ["", "", ""]
                continue
            found = bench_on_steps(result, band, sense)
            line += [f"{found['offset_v'] * 1e3:.2f}"]
            line += ["outside" if found[key] is None else f"{found[key] * 1e9:.2f}" for key in ("crosses_s", "stays_s")]
        body.append(line)
    return layout(heads, body)


def passage_table(result):
    heads = ["delta (mV)", "V+ (ns)", "V- (ns)", "V+ slope (ns)", "V- slope (ns)"]
    body = []
    plus, minus = result[1]["passages"], result[-1]["passages"]
    for index, ((delta, up), (_, down)) in enumerate(zip(plus, minus)):
        line = [f"{delta * 1e3:.4g}", f"{up * 1e9:.2f}", f"{down * 1e9:.2f}"]
        if index + 1 < len(plus):
            step = math.log(plus[index + 1][0] / delta)
            line += [f"{(up - plus[index + 1][1]) / step * 1e9:.2f}",
                     f"{(down - minus[index + 1][1]) / step * 1e9:.2f}"]
        else:
            line += ["", ""]
        body.append(line)
    return layout(heads, body)


def rst_table(points, steps, bands):
    heads = ["Point", "V+ tau (ns)", "V+ band (mV)", "V- tau (ns)", "V- band (mV)"]
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {heads[0]}"]
    lines += [f"     - {head}" for head in heads[1:]]
    for point in points:
        lines.append(f"   * - {point['name']}")
        for sense in THRESHOLDS:
            result = steps.get(point["name"], {}).get(sense)
            band = bands.get(point["name"], {}).get(sense)
            lines.append(f"     - {result['fit']['tau_s'] * 1e9:.2f}" if result else "     - fails")
            lines.append(f"     - {band['band_mv']:.2f}" if band else "     - none")
    return "\n".join(lines) + "\n"


def noise_report(noise):
    lines = [f"noise at {noise['point']}, seeds {noise['seeds'][0]} to {noise['seeds'][-1]}, overdrive of each 10 ns "
             f"step from the bench's thresholds (V+ {noise['thresholds_v'][1]:.5f} V, "
             f"V- {noise['thresholds_v'][-1]:.5f} V)"]
    for name, (low, high) in noise["bands_v"].items():
        lines.append(f"band past {name}: {low * 1e3:.2f} to {high * 1e3:.2f} mV")
    body = [[str(runt["seed"]), runt["leg"], f"{runt['start_s'] * 1e6:.4f}",
             f"{(runt['end_s'] - runt['start_s']) * 1e9:.2f}", str(runt["past"]),
             "none" if runt["overdrive_v"] is None else f"{runt['overdrive_v'] * 1e3:.2f}",
             f"{runt['distance_v'] * 1e3:.2f}", "yes" if runt["predicted"] else "NO"]
            for runt in noise["runts"]]
    lines.append(layout(["seed", "leg", "start (us)", "length (ns)", "steps past", "overdrive (mV)",
                         "from band (mV)", "predicted"], body) if body else "no runts")
    body = [[name] + [str(entry[kind][key]) for kind in ("alone", "beside another")
                      for key in ("steps", "runts", "edges")] for name, entry in sorted(noise["groups"].items())]
    lines.append("steps past a threshold up to the load's edge on their leg; alone means that neither neighbour was "
                 "past it, and a step begins a runt or the edge when it is the greatest overdrive within "
                 f"{ATTRIBUTION_S * 1e9:g} ns before the load's crossing")
    lines.append(layout(["overdrive", "alone", "runts", "edges", "beside another", "runts", "edges"], body))
    body = [[str(record["seed"]), THRESHOLDS[record["sense"]], f"{record['begin_s'] * 1e6:.3f}",
             f"{record['overdrive_v'] * 1e3:.2f}",
             "none" if record["next_overdrive_v"] is None else f"{record['next_overdrive_v'] * 1e3:.2f}",
             record["outcome"]]
            for record in noise["alone_near"]]
    lines.append("steps alone in or near the band, with the overdrive of the step after them")
    lines.append(layout(["seed", "threshold", "begin (us)", "overdrive (mV)", "next (mV)", "began"], body)
                 if body else "none")
    worst = noise["worst"]
    if worst:
        lines.append(f"worst runt: seed {worst['seed']} at {worst['start_s'] * 1e6:.4f} us, "
                     f"{worst['distance_v'] * 1e3:.2f} mV from the band (near is within {NEAR_V * 1e3:g} mV)")
    lines.append(f"result: {'agree' if noise['agrees'] else 'DISAGREE'}")
    return lines


def second_report(second, point):
    lines = [f"second way at {point}: C dV / I at Y held by a source, from the rail to VDD/2, against the held steps"]
    for name, result in second.items():
        body = [[f"{delta * 1e3:.4g}", f"{node * 1e9:.2f}", f"{steps * 1e9:.2f}"]
                for (delta, node), (_, steps) in zip(result["times"], result["steps_times"])]
        lines.append(name)
        lines.append(layout(["delta (mV)", "C dV / I (ns)", "held step (ns)"], body))
        lines.append(f"tau {result['tau_s'] * 1e9:.2f} ns against {result['steps_tau_s'] * 1e9:.2f} ns, "
                     f"{(result['tau_s'] / result['steps_tau_s'] - 1) * 100:+.1f}% "
                     f"(tolerance {SECOND_TOLERANCE * 100:g}%): {'agree' if result['agrees'] else 'DISAGREE'}")
    return lines


def outcome(future, errors):
    try:
        return future.result()
    except StudyError as error:
        errors.append(str(error))
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Regeneration time constant and runt band of {CELL} at the {GROUP} points, the band's "
                    f"prediction of runts under line noise, and a one-node estimate of tau.",
        epilog="Exit status 1 means that the noise prediction or the second way disagrees, 2 that a run, a log or "
               "a fit failed, which the report then names.")
    parser.add_argument("--cell", type=Path, default=REPOSITORY / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "regeneration", type=Path)
    parser.add_argument("--jobs", default=min(3, os.cpu_count() or 1), type=int, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    for name in ("report.txt", "results.json", "table.rst"):
        (args.build / name).unlink(missing_ok=True)
    began = time.monotonic()
    try:
        if not args.cell.is_file():
            raise StudyError(f"{args.cell}: no such netlist")
        if args.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        points = load_points(args.limits)
        noise_point = point_named(points, NOISE_POINT)
        second_point = point_named(points, SECOND_POINT)
        kit = kit_load(args.build)
        # read once, so that every point runs the same text even while the bench is being edited
        bench = deck_body(BAND_BENCH)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # the noise runs are the longest, so they start first
    groups = [sorted(SEEDS[index::args.jobs]) for index in range(min(args.jobs, len(SEEDS)))]
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        noise_futures = [pool.submit(run_noise, noise_point, args.cell, kit, group, args.build, index)
                         for index, group in enumerate(groups)]
        step_futures = {point["name"]: pool.submit(run_steps, point, args.cell, kit, args.build) for point in points}
        band_futures = {point["name"]: pool.submit(run_band, point, args.cell, kit, bench, args.build)
                        for point in points}
        steps = {name: result for name, future in step_futures.items()
                 if (result := outcome(future, errors)) is not None}
        node_future = None
        if SECOND_POINT in steps:
            node_future = pool.submit(second_way, second_point, args.cell, kit, args.build, steps[SECOND_POINT])
        bands = {name: result for name, future in band_futures.items()
                 if (result := outcome(future, errors)) is not None}
        noise_runs = [result for future in noise_futures if (result := outcome(future, errors)) is not None]
        second = outcome(node_future, errors) if node_future else None

    noise = None
    waves = {seed: path for found, _ in noise_runs for seed, path in found.items()}
    periods = {period for _, period in noise_runs}
    if len(noise_runs) == len(groups) and NOISE_POINT in bands:
        try:
            if len(periods) != 1:
                raise StudyError(f"the runs give noise periods of {sorted(periods)}")
            noise = noise_study(waves, periods.pop(), noise_point, bands[NOISE_POINT])
        except StudyError as error:
            errors.append(f"{NOISE_POINT} noise: {error}")
    elapsed = time.monotonic() - began

    lines = [f"{CELL} from {args.cell}, {len(points)} points, {len(SEEDS)} noise seeds, {args.jobs} runs at a time, "
             f"{elapsed:.0f} s",
             f"tau is the slope of the passage time against ln(delta) from {FIT_V[0] * 1e3:g} mV to "
             f"{FIT_V[1] * 1e3:g} mV past the fold (Y leaves its branch within {HOLD_S * 1e6:g} us there); "
             f"the fold exponent is the slope of ln(time) against ln(delta) from {FOLD_FIT_V[0] * 1e3:g} mV to "
             f"{FOLD_FIT_V[1] * 1e3:g} mV; the band and its least crossing overdrive are the inv_runt bench's own",
             "", main_table(points, steps, bands), "",
             "the bench's least crossing and least staying overdrives, counted from the fold, on the held steps' "
             "passage times",
             bench_table(points, steps, bands), ""]
    if SECOND_POINT in steps:
        lines += [f"passage times at {SECOND_POINT}, with the slope against ln(delta) to the next overdrive",
                  passage_table(steps[SECOND_POINT]), ""]
    lines += noise_report(noise) if noise else [f"noise at {NOISE_POINT}: cannot run"]
    lines.append("")
    lines += second_report(second, SECOND_POINT) if second else [f"second way at {SECOND_POINT}: cannot run"]
    if errors:
        lines += ["", "failures:"] + errors
    text = "\n".join(lines) + "\n"
    print(text, end="")

    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "report.txt").write_text(text)
    (args.build / "table.rst").write_text(rst_table(points, steps, bands))
    summary = {"cell": str(args.cell), "elapsed_s": elapsed, "fit_v": FIT_V, "residual_bound": RESIDUAL_BOUND,
               "hold_s": HOLD_S, "steps": steps, "bands": bands, "noise": noise, "second_way": second,
               "failures": errors}
    (args.build / "results.json").write_text(json.dumps(summary, indent=2, default=str) + "\n")
    if errors:
        return 2
    agreed = noise["agrees"] and all(result["agrees"] for result in second.values())
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
