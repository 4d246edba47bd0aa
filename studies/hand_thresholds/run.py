#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import json
import math
import re
import string
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import StudyError, load_corners, models, run_ngspice  # noqa: E402

CELL = "fostr__schmitt_inv_1"
BIAS_V = (1.0, 1.3)
MAX_JOBS = 3

# drain, gate and source that the hand formulas assume
TOPOLOGY = {
    "MN1": ("nstack", "a", "vgnd"),
    "MN2": ("y", "a", "nstack"),
    "MN3": ("vpwr", "y", "nstack"),
    "MP1": ("pstack", "a", "vpwr"),
    "MP2": ("y", "a", "pstack"),
    "MP3": ("vgnd", "y", "pstack"),
}
TOOL_KEYS = ("vdd", "mn1.vt", "mn1.k", "mn2.vt", "mn3.vt", "mn3.k", "mp1.vt", "mp1.k", "mp2.vt", "mp3.vt", "mp3.k")
VALUE_ROWS = {"inv_vplus": "vplus", "inv_vminus": "vminus"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    width: float
    length: float
    multiplier: int

    @property
    def size(self):
        return f"w={self.width:g} l={self.length:g} m={self.multiplier}"


@dataclass(frozen=True)
class Fit:
    vt: float
    k: float


# inputs

def read_devices(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the schematic ({error.strerror})") from error

    devices = {}
    inside = False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == CELL:
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not keyword.startswith("x"):
            raise StudyError(f"{path}:{number}: expected a device instance, got {line!r}")

        name = fields[0][1:].upper()
        if name not in TOPOLOGY:
            raise StudyError(f"{path}:{number}: unknown device {fields[0]}")
        if name in devices:
            raise StudyError(f"{path}:{number}: {name} appears twice")
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) != 5:
            raise StudyError(f"{path}:{number}: expected drain, gate, source, body and model in {line!r}")
        terminals = tuple(node.lower() for node in positional[:3])
        if terminals != TOPOLOGY[name]:
            raise StudyError(f"{path}:{number}: {name} connects {'/'.join(terminals)}, "
                             f"the hand formulas assume {'/'.join(TOPOLOGY[name])}")
        model = positional[4]
        polarity = "n" if "nfet" in model else "p" if "pfet" in model else None
        if polarity is None or polarity != name[1].lower():
            raise StudyError(f"{path}:{number}: {name} uses {model}, not an {name[1].lower()}-channel device")

        parameters = {}
        for field in fields[1:]:
            if "=" in field:
                key, _, value = field.partition("=")
                parameters[key.lower()] = value
        try:
            width = float(parameters["w"])
            length = float(parameters["l"])
            multiplier = int(parameters.get("m", "1"))
        except KeyError as error:
            raise StudyError(f"{path}:{number}: {name} lacks {error.args[0]}=") from None
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot parse the size of {name} in {line!r}") from None
        if width <= 0 or length <= 0 or multiplier < 1:
            raise StudyError(f"{path}:{number}: {name} has a size that is not positive")
        devices[name] = Device(name, model, polarity, width, length, multiplier)

    missing = [name for name in TOPOLOGY if name not in devices]
    if missing:
        raise StudyError(f"{path}: {CELL} lacks {', '.join(missing)}")
    return [devices[name] for name in TOPOLOGY]


def read_values(path, corners):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the ngspice values ({error.strerror}); "
                         "run `signoff sim signoff/fostr.toml inv_hysteresis` first") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise StudyError(f"{path}:1: expected the header '{','.join(VALUES_HEADER)}'")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise StudyError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {fields!r}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
            if not math.isfinite(number_value):
                raise ValueError
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot parse the value {value!r}") from None
        if row not in VALUE_ROWS:
            continue
        if unit != "of VDD":
            raise StudyError(f"{path}:{number}: {row} at {where} has unit {unit!r}, expected 'of VDD'")
        if netlist != "layout":
            raise StudyError(f"{path}:{number}: {row} at {where} comes from the {netlist!r} netlist, "
                             "expected the extracted one ('layout')")
        key = (VALUE_ROWS[row], where)
        if key in values:
            raise StudyError(f"{path}:{number}: {row} at {where} appears twice")
        values[key] = number_value

    found = {}
    for corner in corners:
        lacking = [row for row, figure in VALUE_ROWS.items() if (figure, corner["name"]) not in values]
        if lacking:
            raise StudyError(f"{path}: no {' or '.join(lacking)} at {corner['name']}")
        found[corner["name"]] = {figure: values[(figure, corner["name"])] * corner["vdd"]
                                 for figure in VALUE_ROWS.values()}
    return found


def check_bias(bias, vdd):
    # at |Vgs| up to VDD the drain at VDD keeps every device saturated
    for value in bias:
        if not 0 < value <= vdd:
            raise StudyError(f"bias point {value:g} V is outside 0 to VDD ({vdd:g} V)")
    if len(set(bias)) != 2:
        raise StudyError(f"expected two different bias points, got {', '.join(f'{value:g}' for value in bias)}")


# square law

def fit(points):
    (v1, i1), (v2, i2) = sorted(points)
    if v1 == v2:
        raise StudyError(f"both bias points are at {v1:g} V")
    for value in (i1, i2):
        if not (math.isfinite(value) and value > 0):
            raise StudyError(f"drain current {value:g} A is not positive")
    if i2 <= i1:
        raise StudyError(f"drain current does not rise from {v1:g} V to {v2:g} V ({i1:g} A, then {i2:g} A)")
    slope = (math.sqrt(i2) - math.sqrt(i1)) / (v2 - v1)
    return Fit(v1 - math.sqrt(i1) / slope, slope * slope)


# runs

def tag(bias):
    return f"{bias * 1000:.0f}mv"


def instance(device, bias):
    return f"x{device.name.lower()}_{tag(bias)}"


def drain_source(device, bias):
    return f"vd_{device.name.lower()}_{tag(bias)}"


def vth_vector(device, bias):
    return f"@m.{instance(device, bias)}.m{device.model}[vth]"


def device_lines(device, bias, vdd):
    label = f"{device.name.lower()}_{tag(bias)}"
    if device.polarity == "n":
        gate, drain, rail = bias, vdd, "0"
    else:
        gate, drain, rail = vdd - bias, 0, "vpwr"
    return [
        f"vg_{label} g_{label} 0 {gate:.6g}",
        f"{drain_source(device, bias)} d_{label} 0 {drain:.6g}",
        f"{instance(device, bias)} d_{label} g_{label} {rail} {rail} {device.model} {device.size}",
    ]


def deck(corner, devices, bias):
    lines = []
    for device in devices:
        for value in bias:
            lines += device_lines(device, value, corner["vdd"])
    template = string.Template((HERE / "devices.spice.in").read_text())
    return template.substitute(
        corner=corner["name"],
        models=models(),
        process=corner["process"],
        temp=corner["temp"],
        vdd=corner["vdd"],
        devices="\n".join(lines),
        currents=" ".join(f"i({drain_source(device, value)})" for device in devices for value in bias),
        thresholds=" ".join(vth_vector(device, value) for device in devices for value in bias),
        output="values.txt",
    )


def read_printed(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: ngspice wrote no values ({error.strerror})") from error

    printed = {}
    for number, line in enumerate(lines, start=1):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise StudyError(f"{path}:{number}: cannot parse {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot parse {line!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: {match.group(1)} is not finite")
        printed[match.group(1).lower()] = value
    return printed


def run_corner(corner, devices, bias, build):
    folder = Path(build) / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "values.txt"
    output.unlink(missing_ok=True)
    run_ngspice(folder, "devices.spice", deck(corner, devices, bias), corner["name"])

    printed = read_printed(output)
    results = {}
    for device in devices:
        sign = -1 if device.polarity == "n" else 1
        currents, thresholds = [], []
        for value in bias:
            current = f"i({drain_source(device, value)})"
            vector = vth_vector(device, value)
            for name in (current, vector):
                if name not in printed:
                    raise StudyError(f"{corner['name']}: ngspice printed no {name}, see {folder / 'ngspice.log'}")
            # i(v) is positive into the source's positive node, so an n drain at VDD draws a negative one
            currents.append(sign * printed[current])
            thresholds.append(printed[vector])
        try:
            fitted = fit(list(zip(bias, currents)))
        except StudyError as error:
            raise StudyError(f"{corner['name']} {device.name}: {error}") from None
        results[device.name] = {"currents": currents, "vth": thresholds, "fit": fitted}
    return results


# hand values

def tool_input(vdd, fits):
    values = {"vdd": vdd}
    for name in ("MN1", "MN2", "MN3", "MP1", "MP2", "MP3"):
        values[f"{name.lower()}.vt"] = fits[name].vt
        if name in ("MN1", "MN3", "MP1", "MP3"):
            values[f"{name.lower()}.k"] = fits[name].k
    return "".join(f"{key} = {values[key]:.9g}\n" for key in TOOL_KEYS)


def hand_values(tool, path):
    try:
        run = subprocess.run([str(tool), str(path)], capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"cannot run {tool} ({error.strerror}); build it with "
                         "`cmake --build build/cmake --target fostr-thresholds`") from None
    message = run.stderr.strip() or "no message"
    if run.returncode == 1:
        raise StudyError(f"{tool} {path}: a hand value is past a validity limit of the derivation: {message}")
    if run.returncode == 2:
        raise StudyError(f"{tool} {path}: the input was refused: {message}")
    if run.returncode != 0:
        raise StudyError(f"{tool} {path}: exited with {run.returncode}: {message}")

    printed = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(vplus|vminus) = (\S+)", line.strip())
        try:
            if not match or match.group(1) in printed:
                raise ValueError
            printed[match.group(1)] = float(match.group(2))
            if not math.isfinite(printed[match.group(1)]):
                raise ValueError
        except ValueError:
            raise StudyError(f"{tool} {path}: cannot parse the output line {line!r}") from None
    if set(printed) != {"vplus", "vminus"}:
        raise StudyError(f"{tool} {path}: expected vplus and vminus, got {run.stdout.strip()!r}")
    return printed["vplus"], printed["vminus"]


def study(corners, devices, bias, build, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner["name"]: pool.submit(run_corner, corner, devices, bias, build) for corner in corners}
    results, errors = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except StudyError as error:
            errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return results


# report

def rows(corners, fits, hand, ngspice):
    body = []
    for corner in corners:
        name = corner["name"]
        line = {"corner": name, "vdd": corner["vdd"],
                "devices": {device: {"vt": fit.vt, "k": fit.k} for device, fit in fits[name].items()}}
        for figure in ("vplus", "vminus"):
            line[f"hand_{figure}"] = hand[name][figure]
            line[f"ngspice_{figure}"] = ngspice[name][figure]
            line[f"{figure}_difference"] = hand[name][figure] - ngspice[name][figure]
        body.append(line)
    return body


def columns(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in lines)


def table(body):
    names = list(body[0]["devices"])
    heads = ["corner", "VDD"]
    heads += [f"{name} {quantity}" for name in names for quantity in ("VT", "K")]
    heads += ["hand V+", "ngspice V+", "dV+ (mV)", "hand V-", "ngspice V-", "dV- (mV)"]
    lines = [heads]
    for line in body:
        cells = [line["corner"], f"{line['vdd']:.2f}"]
        for name in names:
            cells += [f"{line['devices'][name]['vt']:.4f}", f"{line['devices'][name]['k'] * 1e6:.1f}u"]
        for figure in ("vplus", "vminus"):
            cells += [f"{line[f'hand_{figure}']:.4f}", f"{line[f'ngspice_{figure}']:.4f}",
                      f"{line[f'{figure}_difference'] * 1000:+.1f}"]
        lines.append(cells)
    return columns(lines)


def list_table(title, heads, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [heads] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def rst_tables(body, corners, results, bias):
    names = list(body[0]["devices"])
    heads = ["Corner"] + names
    vt = [[line["corner"]] + [f"{line['devices'][name]['vt']:.3f}" for name in names] for line in body]
    k = [[line["corner"]] + [f"{line['devices'][name]['k'] * 1e6:.1f}" for name in names] for line in body]
    hand_heads = ["Corner", "VDD (V)", "Hand V+ (V)", "ngspice V+ (V)", "Difference (mV)",
                  "Hand V- (V)", "ngspice V- (V)", "Difference (mV)"]
    hand = [[line["corner"], f"{line['vdd']:.2f}",
             f"{line['hand_vplus']:.4f}", f"{line['ngspice_vplus']:.4f}", f"{line['vplus_difference'] * 1000:+.1f}",
             f"{line['hand_vminus']:.4f}", f"{line['ngspice_vminus']:.4f}", f"{line['vminus_difference'] * 1000:+.1f}"]
            for line in body]
    tables = [list_table("Fitted VT (V)", heads, vt), list_table("Fitted K (uA/V²)", heads, k),
              list_table("Hand values against ngspice", hand_heads, hand)]

    check_heads = ["Device", "Fitted VT (V)", *(f"vth at {value:g} V (V)" for value in bias),
                   *(f"VT − vth at {value:g} V (mV)" for value in bias)]
    for corner in corners:
        lines = []
        for name, result in results[corner["name"]].items():
            fitted = result["fit"].vt
            lines.append([name, f"{fitted:.4f}", *(f"{value:.4f}" for value in result["vth"]),
                          *(f"{(fitted - value) * 1000:+.1f}" for value in result["vth"])])
        tables.append(list_table(f"Fitted VT against the BSIM vth at {corner['name']}", check_heads, lines))
    return "\n".join(tables)


def vth_table(corners, results, bias):
    lines = [["corner", "device", "fitted VT", *(f"vth at {value:g} V" for value in bias),
              *(f"VT - vth at {value:g} V (mV)" for value in bias)]]
    for corner in corners:
        for name, result in results[corner["name"]].items():
            vt = result["fit"].vt
            lines.append([corner["name"], name, f"{vt:.4f}", *(f"{value:.4f}" for value in result["vth"]),
                          *(f"{(vt - value) * 1000:+.1f}" for value in result["vth"])])
    return columns(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Hand V+ and V- of {CELL} from square-law fits of its devices, against ngspice.",
        epilog="Exit status 2 means that a run, an input or the hand-value tool failed. "
               "The size of a difference never fails the study.")
    parser.add_argument("--schematic", default=REPOSITORY / "cells" / f"{CELL}.spice", type=Path)
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--values", default=REPOSITORY / "build" / "signoff" / "fostr.sim.inv_hysteresis" / "spec" / "values.csv",
                        type=Path, help="values.csv of `signoff sim signoff/fostr.toml inv_hysteresis`")
    parser.add_argument("--tool", default=REPOSITORY / "build" / "cmake" / "fostr-thresholds", type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "hand_thresholds", type=Path)
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--jobs", default=MAX_JOBS, type=int, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)

    try:
        corners = load_corners(args.limits)
        if args.corner:
            unknown = set(args.corner) - {corner["name"] for corner in corners}
            if unknown:
                raise StudyError(f"unknown corner {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner["name"] in args.corner]
        for corner in corners:
            check_bias(BIAS_V, corner["vdd"])
        devices = read_devices(args.schematic)
        ngspice = read_values(args.values, corners)

        results = study(corners, devices, BIAS_V, args.build, args.jobs)
        fits, hand = {}, {}
        for corner in corners:
            name = corner["name"]
            fits[name] = {device: result["fit"] for device, result in results[name].items()}
            path = args.build / name / "square_law.txt"
            path.write_text(f"# {CELL} at {name}, square-law fits at |Vgs| = "
                            f"{BIAS_V[0]:g} V and {BIAS_V[1]:g} V, |Vds| = VDD\n" + tool_input(corner["vdd"], fits[name]))
            vplus, vminus = hand_values(args.tool, path)
            hand[name] = {"vplus": vplus, "vminus": vminus}
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    body = rows(corners, fits, hand, ngspice)
    text = table(body)
    checks = vth_table(corners, results, BIAS_V)
    print(f"{CELL} from {args.schematic}, |Vgs| = {BIAS_V[0]:g} V and {BIAS_V[1]:g} V, |Vds| = VDD, "
          f"ngspice values from {args.values}")
    print("VT in V, K in A/V², thresholds in V")
    print(text)
    print()
    print("fitted VT against the BSIM vth at the same bias")
    print(checks)

    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "table.txt").write_text(text + "\n\n" + checks + "\n")
    (args.build / "table.rst").write_text(rst_tables(body, corners, results, BIAS_V))
    summary = {"schematic": str(args.schematic), "values": str(args.values), "tool": str(args.tool),
               "bias_v": list(BIAS_V), "rows": body,
               "devices": {name: {device: {"currents": result["currents"], "vth": result["vth"]}
                                  for device, result in corner_results.items()}
                           for name, corner_results in results.items()}}
    (args.build / "results.json").write_text(json.dumps(summary, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
