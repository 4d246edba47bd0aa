#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import importlib.util
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import StudyError, load_corners, point_name  # noqa: E402


def load_study(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hand = load_study(HERE / "run.py", "hand_thresholds_run")
sizing = load_study(HERE.parent / "sizing" / "run.py", "sizing_run")

CELL = hand.CELL
CORNER = "tt_025C_1v80"
TEMPS = (-40, 25, 100)
FIGURES = ("vplus", "vminus")
STACKS = {"vplus": ("MN1", "MN2", "MN3"), "vminus": ("MP1", "MP2", "MP3")}
DEVICES = STACKS["vplus"] + STACKS["vminus"]
# the tool prints nine digits, so a larger gap means that the formulas here are not the tool's
FORMULA_TOLERANCE_V = 1e-6
FITS_HEADER = ["temp", "device", "vt", "k"] + [f"vth_{hand.tag(value)}" for value in hand.BIAS_V]
THRESHOLDS_HEADER = ["temp", "vplus", "vminus"]


# inputs

def check_temps(temps):
    if len(temps) < 2:
        raise StudyError(f"the drift needs at least two temperatures, got {len(temps)}")
    if len(set(temps)) != len(temps):
        raise StudyError(f"a temperature appears twice in {', '.join(str(temp) for temp in temps)}")
    return sorted(temps)


def number(text, path, line, what):
    try:
        value = float(text)
        if not math.isfinite(value):
            raise ValueError
    except ValueError:
        raise StudyError(f"{path}:{line}: {what} {text!r} is not a number") from None
    return value


def whole_degrees(text, path, line):
    try:
        return int(text)
    except ValueError:
        raise StudyError(f"{path}:{line}: temperature {text!r} is not whole degrees") from None


def read_csv(path, header, noun):
    path = Path(path)
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise StudyError(f"{path}: cannot read the {noun} ({error.strerror})") from error
    if not lines or lines[0] != header:
        raise StudyError(f"{path}:1: expected the header '{','.join(header)}'")
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise StudyError(f"{path}:{line}: expected {len(header)} fields, got {fields!r}")
        yield line, fields


def read_fits(path, temps):
    fits, vth = {}, {}
    for line, fields in read_csv(path, FITS_HEADER, "fit table"):
        temp = whole_degrees(fields[0], path, line)
        device = fields[1]
        if device not in DEVICES:
            raise StudyError(f"{path}:{line}: unknown device {device!r}")
        if device in fits.get(temp, {}):
            raise StudyError(f"{path}:{line}: {device} at {temp} C appears twice")
        vt = number(fields[2], path, line, f"VT of {device}")
        k = number(fields[3], path, line, f"K of {device}")
        if vt <= 0 or k <= 0:
            raise StudyError(f"{path}:{line}: {device} at {temp} C has a VT or K that is not positive")
        fits.setdefault(temp, {})[device] = hand.Fit(vt, k)
        vth.setdefault(temp, {})[device] = [number(text, path, line, f"vth of {device}") for text in fields[4:]]

    for temp in temps:
        missing = [device for device in DEVICES if device not in fits.get(temp, {})]
        if missing:
            raise StudyError(f"{path}: no fit of {', '.join(missing)} at {temp} C")
    return {temp: fits[temp] for temp in temps}, {temp: vth[temp] for temp in temps}


def read_thresholds(path, temps):
    found = {}
    for line, fields in read_csv(path, THRESHOLDS_HEADER, "ngspice thresholds"):
        temp = whole_degrees(fields[0], path, line)
        if temp in found:
            raise StudyError(f"{path}:{line}: {temp} C appears twice")
        found[temp] = {figure: number(text, path, line, figure) for figure, text in zip(FIGURES, fields[1:])}
    missing = [str(temp) for temp in temps if temp not in found]
    if missing:
        raise StudyError(f"{path}: no thresholds at {', '.join(missing)} C")
    return {temp: found[temp] for temp in temps}


def write_fits(path, fits, vth):
    lines = [FITS_HEADER]
    for temp, devices in fits.items():
        for device, fitted in devices.items():
            lines.append([temp, device, f"{fitted.vt:.9g}", f"{fitted.k:.9g}", *(f"{value:.9g}" for value in vth[temp][device])])
    with open(path, "w", newline="") as output:
        csv.writer(output, lineterminator="\n").writerows(lines)


def write_thresholds(path, ngspice):
    lines = [THRESHOLDS_HEADER] + [[temp, f"{values['vplus']:.9g}", f"{values['vminus']:.9g}"]
                                   for temp, values in ngspice.items()]
    with open(path, "w", newline="") as output:
        csv.writer(output, lineterminator="\n").writerows(lines)


# hand formulas

def stack(figure, fits):
    first, second, third = (fits[name] for name in STACKS[figure])
    return first.vt, second.vt, third.vt, first.k, third.k


def threshold(figure, vdd, fits):
    vt1, vt2, vt3, k1, k3 = stack(figure, fits)
    root = math.sqrt(k1 / k3)
    if figure == "vplus":
        return (vdd + vt2 - vt3 + root * vt1) / (1 + root)
    return (root * (vdd - vt1) - vt2 + vt3) / (1 + root)


def check_formula(figure, temp, formula, tool):
    if abs(formula - tool) > FORMULA_TOLERANCE_V:
        raise StudyError(f"{figure} at {temp} C: the tool gives {tool:.9f} V and the formula {formula:.9f} V, "
                         f"more than {FORMULA_TOLERANCE_V * 1e6:g} uV apart")


def term_names(figure):
    first, second, third = STACKS[figure]
    return [f"VT({first})", f"VT({second})", f"VT({third})", f"K({first})", f"K({third})"]


# With w = sqrt(b) / (1 + sqrt(b)) and X = VDD + VT2 - VT3 - VT1, V+ = VDD + VT2 - VT3 - w X and
# V- = w X + VT3 - VT2. Both are bilinear in w and the thresholds, so partial derivatives taken at the mean
# of the two ends add up to the change exactly. w depends on ln(K1) - ln(K3) alone, and its change is
# shared between K1 and K3 by their share of that difference.
def decompose(figure, vdd, cold, hot):
    sign = 1 if figure == "vplus" else -1
    ends = [stack(figure, fits) for fits in (cold, hot)]
    weights, excesses, logs = [], [], []
    for vt1, vt2, vt3, k1, k3 in ends:
        root = math.sqrt(k1 / k3)
        weights.append(root / (1 + root))
        excesses.append(vdd + vt2 - vt3 - vt1)
        logs.append((math.log(k1), math.log(k3)))

    weight = sum(weights) / 2
    excess = sum(excesses) / 2
    change_vt = [after - before for before, after in zip(ends[0][:3], ends[1][:3])]
    change_k1 = logs[1][0] - logs[0][0]
    change_k3 = logs[1][1] - logs[0][1]
    change_ratio = (change_k1 - change_k3) / 2
    if change_ratio == 0:
        slope = weight * (1 - weight)
    else:
        slope = (weights[1] - weights[0]) / change_ratio

    terms = [
        sign * weight * change_vt[0],
        sign * (1 - weight) * change_vt[1],
        -sign * (1 - weight) * change_vt[2],
        -sign * excess * slope * change_k1 / 2,
        sign * excess * slope * change_k3 / 2,
    ]
    return dict(zip(term_names(figure), terms))


def dominant(terms):
    if not terms:
        raise StudyError("no terms to compare")
    name = max(terms, key=lambda key: abs(terms[key]))
    return name, terms[name]


def parameter_changes(figure, cold, hot):
    first, second, third = STACKS[figure]
    changes = {f"VT({name})": hot[name].vt - cold[name].vt for name in (first, second, third)}
    changes.update({f"K({name})": math.log(hot[name].k / cold[name].k) for name in (first, third)})
    return changes


def intervals(temps):
    return list(zip(temps, temps[1:]))


def drifts(temps, vdd, fits, hand_values, ngspice):
    found = []
    for cold, hot in intervals(temps):
        span = hot - cold
        entry = {"cold": cold, "hot": hot}
        for figure in FIGURES:
            terms = {name: value / span for name, value in decompose(figure, vdd, fits[cold], fits[hot]).items()}
            entry[figure] = {
                "hand": (hand_values[hot][figure] - hand_values[cold][figure]) / span,
                "ngspice": (ngspice[hot][figure] - ngspice[cold][figure]) / span,
                "terms": terms,
                "sum": sum(terms.values()),
                "changes": {name: value / span for name, value in parameter_changes(figure, fits[cold], fits[hot]).items()},
                "dominant": dominant(terms),
            }
        found.append(entry)
    return found


# runs

def points(corner, temps):
    return [{"name": point_name(corner["process"], temp, corner["vdd"]), "process": corner["process"],
             "vdd": corner["vdd"], "temp": temp} for temp in temps]


def simulate(points_, devices, netlist, build, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # the triangles take longest, so they start first
        triangles = {point["temp"]: pool.submit(sizing.run_corner, point, netlist, sizing.LEG_US, build / "triangle")
                     for point in points_}
        operating = {point["temp"]: pool.submit(hand.run_corner, point, devices, hand.BIAS_V, build / "devices")
                     for point in points_}
    fits, vth, ngspice, errors = {}, {}, {}, []
    for temp in triangles:
        try:
            result = operating[temp].result()
            fits[temp] = {name: result[name]["fit"] for name in DEVICES}
            vth[temp] = {name: result[name]["vth"] for name in DEVICES}
        except StudyError as error:
            errors.append(str(error))
        try:
            result = triangles[temp].result()
            ngspice[temp] = {"vplus": result["vplus"], "vminus": result["vminus"]}
        except StudyError as error:
            errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return fits, vth, ngspice


def hand_thresholds(points_, fits, tool, build):
    found = {}
    for point in points_:
        temp = point["temp"]
        folder = build / "devices" / point["name"]
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "square_law.txt"
        path.write_text(f"# {CELL} at {point['name']}, square-law fits at |Vgs| = "
                        f"{hand.BIAS_V[0]:g} V and {hand.BIAS_V[1]:g} V, |Vds| = VDD\n"
                        + hand.tool_input(point["vdd"], fits[temp]))
        vplus, vminus = hand.hand_values(tool, path)
        for figure, value in (("vplus", vplus), ("vminus", vminus)):
            check_formula(figure, temp, threshold(figure, point["vdd"], fits[temp]), value)
        found[temp] = {"vplus": vplus, "vminus": vminus}
    return found


# report

def span_label(entry):
    return f"{entry['cold']} to {entry['hot']} C"


def change_text(name, value):
    # thresholds in mV/K, gains as the change of ln K in %/K
    return f"{value * 1000:+.3f} mV/K" if name.startswith("VT") else f"{value * 100:+.3f} %/K"


def text_report(temps, fits, vth, hand_values, ngspice, found):
    lines = [["temp (C)", "device", "VT (V)", "K (uA/V²)", *(f"vth at {value:g} V" for value in hand.BIAS_V)]]
    for temp in temps:
        for name in DEVICES:
            lines.append([str(temp), name, f"{fits[temp][name].vt:.4f}", f"{fits[temp][name].k * 1e6:.1f}",
                          *(f"{value:.4f}" for value in vth[temp][name])])
    blocks = [hand.columns(lines)]

    lines = [["temp (C)", "hand V+", "ngspice V+", "hand V-", "ngspice V-"]]
    for temp in temps:
        lines.append([str(temp), *(f"{source[temp][figure]:.4f}" for figure in FIGURES for source in (hand_values, ngspice))])
    blocks.append(hand.columns(lines))

    lines = [["span", "hand dV+/dT", "ngspice dV+/dT", "hand dV-/dT", "ngspice dV-/dT", "(mV/K)"]]
    for entry in found:
        lines.append([span_label(entry), *(f"{entry[figure][source] * 1000:+.3f}" for figure in FIGURES
                                           for source in ("hand", "ngspice")), ""])
    blocks.append(hand.columns(lines))

    for figure in FIGURES:
        lines = [["term", *(f"{span_label(entry)}: parameter" for entry in found),
                  *(f"{span_label(entry)}: term (mV/K)" for entry in found)]]
        for name in term_names(figure):
            lines.append([name, *(change_text(name, entry[figure]["changes"][name]) for entry in found),
                          *(f"{entry[figure]['terms'][name] * 1000:+.3f}" for entry in found)])
        lines.append(["sum", *("" for _ in found), *(f"{entry[figure]['sum'] * 1000:+.3f}" for entry in found)])
        lines.append(["hand", *("" for _ in found), *(f"{entry[figure]['hand'] * 1000:+.3f}" for entry in found)])
        title = "V+" if figure == "vplus" else "V-"
        largest = ", ".join(f"{span_label(entry)} {entry[figure]['dominant'][0]} "
                            f"{entry[figure]['dominant'][1] * 1000:+.3f} mV/K" for entry in found)
        blocks.append(f"d{title}/dT by parameter, largest term: {largest}\n" + hand.columns(lines))

    coldest, hottest = temps[0], temps[-1]
    span = hottest - coldest
    lines = [["device", "fitted dVT/dT", *(f"d vth/dT at {value:g} V" for value in hand.BIAS_V), "(mV/K)"]]
    for name in DEVICES:
        lines.append([name, f"{(fits[hottest][name].vt - fits[coldest][name].vt) / span * 1000:+.3f}",
                      *(f"{(hot - cold) / span * 1000:+.3f}" for cold, hot in zip(vth[coldest][name], vth[hottest][name])),
                      ""])
    blocks.append(f"fitted VT against the BSIM vth, {coldest} to {hottest} C\n" + hand.columns(lines))
    return "\n\n".join(blocks)


def rst_report(temps, fits, vth, hand_values, ngspice, found):
    heads = ["Device", *(f"VT at {temp} C (V)" for temp in temps), *(f"K at {temp} C (uA/V²)" for temp in temps)]
    lines = [[name, *(f"{fits[temp][name].vt:.4f}" for temp in temps), *(f"{fits[temp][name].k * 1e6:.1f}" for temp in temps)]
             for name in DEVICES]
    tables = [hand.list_table("Fitted VT and K over temperature", heads, lines)]

    heads = ["Temperature (C)", "Hand V+ (V)", "ngspice V+ (V)", "Hand V- (V)", "ngspice V- (V)"]
    lines = [[str(temp), *(f"{source[temp][figure]:.4f}" for figure in FIGURES for source in (hand_values, ngspice))]
             for temp in temps]
    tables.append(hand.list_table("Thresholds over temperature", heads, lines))

    heads = ["Span", "Hand dV+/dT (mV/K)", "ngspice dV+/dT (mV/K)", "Hand dV-/dT (mV/K)", "ngspice dV-/dT (mV/K)"]
    lines = [[span_label(entry), *(f"{entry[figure][source] * 1000:+.3f}" for figure in FIGURES for source in ("hand", "ngspice"))]
             for entry in found]
    tables.append(hand.list_table("Threshold drift", heads, lines))

    for figure in FIGURES:
        title = "V+" if figure == "vplus" else "V-"
        heads = ["Parameter", *(f"Parameter drift, {span_label(entry)}" for entry in found),
                 *(f"Term, {span_label(entry)} (mV/K)" for entry in found)]
        lines = [[name, *(change_text(name, entry[figure]["changes"][name]) for entry in found),
                  *(f"{entry[figure]['terms'][name] * 1000:+.3f}" for entry in found)] for name in term_names(figure)]
        lines.append(["Sum of terms", *("" for _ in found), *(f"{entry[figure]['sum'] * 1000:+.3f}" for entry in found)])
        lines.append([f"Hand d{title}/dT", *("" for _ in found), *(f"{entry[figure]['hand'] * 1000:+.3f}" for entry in found)])
        tables.append(hand.list_table(f"Terms of d{title}/dT", heads, lines))

    coldest, hottest = temps[0], temps[-1]
    span = hottest - coldest
    heads = ["Device", "Fitted dVT/dT (mV/K)", *(f"BSIM d vth/dT at {value:g} V (mV/K)" for value in hand.BIAS_V)]
    lines = [[name, f"{(fits[hottest][name].vt - fits[coldest][name].vt) / span * 1000:+.3f}",
              *(f"{(hot - cold) / span * 1000:+.3f}" for cold, hot in zip(vth[coldest][name], vth[hottest][name]))]
             for name in DEVICES]
    tables.append(hand.list_table(f"Fitted VT drift against the BSIM vth drift, {coldest} to {hottest} C", heads, lines))
    return "\n".join(tables)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Drift of the hand V+ and V- of {CELL} with temperature, split by device parameter, against ngspice.",
        epilog="Exit status 2 means that a run, an input or the hand-value tool failed. "
               "The size of a difference never fails the study.")
    parser.add_argument("--schematic", default=REPOSITORY / "cells" / f"{CELL}.spice", type=Path,
                        help="schematic that gives the device sizes")
    parser.add_argument("--netlist", default=REPOSITORY / "build" / "extracted" / f"{CELL}.spice", type=Path,
                        help="netlist of the triangle runs, by default the extracted one of `make extract`")
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--corner", default=CORNER, help="process and VDD are this corner's")
    parser.add_argument("--temp", action="append", type=int, help=f"temperature in C (repeatable, default {TEMPS})")
    parser.add_argument("--tool", default=REPOSITORY / "build" / "cmake" / "fostr-thresholds", type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "hand_thresholds" / "drift", type=Path)
    parser.add_argument("--jobs", default=hand.MAX_JOBS, type=int, choices=range(1, hand.MAX_JOBS + 1))
    parser.add_argument("--reuse", action="store_true",
                        help="read fits.csv and thresholds.csv of an earlier run in --build instead of running ngspice")
    args = parser.parse_args(argv)

    try:
        temps = check_temps(args.temp or list(TEMPS))
        corners = {corner["name"]: corner for corner in load_corners(args.limits)}
        if args.corner not in corners:
            raise StudyError(f"unknown corner {args.corner}")
        corner = corners[args.corner]
        hand.check_bias(hand.BIAS_V, corner["vdd"])
        chosen = points(corner, temps)

        if args.reuse:
            fits, vth = read_fits(args.build / "fits.csv", temps)
            ngspice = read_thresholds(args.build / "thresholds.csv", temps)
        else:
            devices = hand.read_devices(args.schematic)
            if not args.netlist.is_file():
                raise StudyError(f"{args.netlist}: no such netlist; run `make extract` first")
            fits, vth, ngspice = simulate(chosen, devices, args.netlist, args.build, args.jobs)
            args.build.mkdir(parents=True, exist_ok=True)
            write_fits(args.build / "fits.csv", fits, vth)
            write_thresholds(args.build / "thresholds.csv", ngspice)

        hand_values = hand_thresholds(chosen, fits, args.tool, args.build)
        found = drifts(temps, corner["vdd"], fits, hand_values, ngspice)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    text = text_report(temps, fits, vth, hand_values, ngspice, found)
    source = "fits.csv and thresholds.csv of an earlier run" if args.reuse else f"{args.schematic} and {args.netlist}"
    print(f"{CELL} at {corner['process']} {corner['vdd']:g} V from {source}")
    print(text)
    (args.build / "table.txt").write_text(text + "\n")
    (args.build / "table.rst").write_text(rst_report(temps, fits, vth, hand_values, ngspice, found))
    summary = {"schematic": str(args.schematic), "netlist": str(args.netlist), "corner": corner["name"],
               "temps": temps, "hand": hand_values, "ngspice": ngspice,
               "fits": {temp: {name: {"vt": fitted.vt, "k": fitted.k} for name, fitted in devices.items()}
                        for temp, devices in fits.items()},
               "drift": [{"cold": entry["cold"], "hot": entry["hot"],
                          **{figure: {**entry[figure], "dominant": list(entry[figure]["dominant"])} for figure in FIGURES}}
                         for entry in found]}
    (args.build / "results.json").write_text(json.dumps(summary, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
