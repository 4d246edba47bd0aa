#!/usr/bin/env python3
import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import ERROR_LINE, FAILED_MEASURE, StudyError, load_corners, read_waveform  # noqa: E402

CELL = "fostr__schmitt_buf_1"
KIT = "sky130_fd_sc_hd__buf_1"
CONFIG = "signoff/fostr.toml"
LAYOUT = REPOSITORY / "build" / "gds" / f"{CELL}.gds"
NOISE_DECK = REPOSITORY / "benches" / "schmitt_buf_noise.sp"
SKEW_DECK = REPOSITORY / "benches" / "schmitt_buf_skew.sp"
NOISE_CORNER = "tt_025C_1v80"
SKEW_CORNER = "sf_025C_1v80"

WAVES = "noise_waves.txt"
WAVES_HEADER = ["time", "v(a)", "v(x)", "v(xk)"]
COUNTS = {CELL: ("output_edges_per_input_edge", 2), KIT: ("kit_output_edges_per_input_edge", 3)}
LEGS = ("rising", "falling")
SKEW_FIGURES = ("rise_ns_100ns", "fall_ns_100ns", "stage_rise_ps", "stage_fall_ps")

# The quasi-static centre misses the dynamic one, by about a fifth of the skew at sf. 30% of the hand value
# leaves room for that and still rejects a halved or doubled skew (off by 50% or more) and a swapped sign (200%).
TOLERANCE = 0.3

TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


# deck parameters

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)


# letters after the scale factor are a unit, as ngspice reads them (10ns is 10n)
def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def read_params(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the deck ({error.strerror})") from error

    statements = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+") and statements:
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])

    params = {}
    for number, line in statements:
        match = re.match(r"\s*\.param\s+(.*)", line, re.IGNORECASE)
        if not match:
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", match.group(1)):
            name = name.lower()
            if name in params:
                raise StudyError(f"{path}:{number}: .param {name} is set twice")
            params[name] = value
    return params


def param_value(params, name, path):
    if name not in params:
        raise StudyError(f"{path}: no .param {name}")
    try:
        return spice_number(params[name])
    except ValueError:
        raise StudyError(f"{path}: .param {name}={params[name]} is not a number") from None


# the bench splits its counts at its own fall_start, so that must be the same sum
def fall_start(path):
    params = read_params(path)
    start = sum(param_value(params, name, path) for name in ("hold", "ramp", "top_hold"))
    if "fall_start" not in params:
        raise StudyError(f"{path}: no .param fall_start")
    if re.sub(r"\s", "", params["fall_start"]).lower() != "{hold+ramp+top_hold}":
        raise StudyError(f"{path}: fall_start is {params['fall_start']}, not {{hold+ramp+top_hold}}")
    return start


# run logs

def read_log(path, expected, temp):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the run log ({error.strerror})") from error

    problems = []
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line) and not FAILED_MEASURE.match(line)]
    if errors:
        problems.append(f"ngspice reported {errors[0]!r}")
    temps = set(TEMPERATURE_LINE.findall(text))
    if len(temps) != 1:
        problems.append(f"expected one analysis temperature, found {len(temps)}")
    else:
        stated = temps.pop()
        try:
            if abs(float(stated) - temp) > 1e-6:
                problems.append(f"the run is at {stated} C, not {temp} C")
        except ValueError:
            problems.append(f"cannot parse the analysis temperature {stated!r}")

    found = {name: [] for name in expected}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        try:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            problems.append(f"line {number}: cannot parse {line.strip()!r}")
            continue
        found[match.group(1)].append(value)
    for name, count in expected.items():
        printed = len(found[name])
        if printed == 0:
            problems.append(f"no {name}")
        elif printed != count:
            problems.append(f"{name} is printed {printed} times, expected {count}")

    if problems:
        raise StudyError(f"{path}: " + "; ".join(problems))
    return found


def whole_count(value, name, path):
    if value < 0 or not value.is_integer():
        raise StudyError(f"{path}: {name} = {value:g} is not a count of edges")
    return int(value)


# edge count

def read_waves(path):
    return read_waveform(path, WAVES_HEADER)


# as the bench counts them: a sample is high above the level, and an edge belongs to the leg of its later sample
def count_edges(rows, column, level, split):
    if not rows[0][0] < split < rows[-1][0]:
        raise StudyError(f"the waveform runs from {rows[0][0]:.6g} s to {rows[-1][0]:.6g} s, "
                         f"which does not contain the falling ramp's start at {split:.6g} s")
    rising = falling = 0
    for before, after in zip(rows, rows[1:]):
        if (before[column] > level) != (after[column] > level):
            if after[0] < split:
                rising += 1
            else:
                falling += 1
    return rising, falling


def noise_check(folder, deck, vdd, temp):
    split = fall_start(deck)
    log = Path(folder) / "run.log"
    printed = read_log(log, {name: 2 for name, _ in COUNTS.values()}, temp)
    rows = read_waves(Path(folder) / WAVES)

    lines = []
    for cell, (name, column) in COUNTS.items():
        counted = count_edges(rows, column, vdd / 2, split)
        for leg, bench, waveform in zip(LEGS, printed[name], counted):
            bench = whole_count(bench, name, log)
            lines.append({"cell": cell, "leg": leg, "bench": bench, "waveform": waveform, "agrees": bench == waveform})
    # a count of one edge everywhere leaves the chatter, which the check is for, untried
    if max(max(line["bench"], line["waveform"]) for line in lines) <= 1:
        raise StudyError(f"{folder}: no leg has more than one output edge, so the count of chatter is untried")
    return {"split_s": split, "vdd": vdd, "lines": lines, "agrees": all(line["agrees"] for line in lines)}


# skew

# signed skew in % of the ramp: X's rise delay less its fall delay, negative when X rises the sooner
def hand_skew(centre_frac, stage_rise_ps, stage_fall_ps, ramp_s):
    return (2 * centre_frac * ramp_s + (stage_rise_ps - stage_fall_ps) * 1e-12) / ramp_s * 100


def bench_skew(rise_ns, fall_ns, ramp_s):
    return (rise_ns - fall_ns) * 1e-9 / ramp_s * 100


def skew_agrees(hand, bench, tolerance=TOLERANCE):
    return abs(bench - hand) <= tolerance * abs(hand)


def skew_check(hysteresis_folder, skew_folder, deck, temp):
    ramp = param_value(read_params(deck), "long", deck)
    centre = read_log(Path(hysteresis_folder) / "run.log", {"centre_frac": 1}, temp)["centre_frac"][0]
    figures = {name: values[0] for name, values in
               read_log(Path(skew_folder) / "run.log", dict.fromkeys(SKEW_FIGURES, 1), temp).items()}

    hand = hand_skew(centre, figures["stage_rise_ps"], figures["stage_fall_ps"], ramp)
    bench = bench_skew(figures["rise_ns_100ns"], figures["fall_ns_100ns"], ramp)
    return {"ramp_s": ramp, "centre_frac": centre, **figures, "hand_pct": hand, "bench_pct": bench,
            "tolerance": TOLERANCE, "agrees": skew_agrees(hand, bench)}


# signoff runs

def run_folder(runs, bench, corner):
    return Path(runs) / f"fostr.sim.{bench}" / "spec" / bench / corner


def run_bench(bench, corner, runs, logs):
    folder = run_folder(runs, bench, corner)
    for name in ("run.log", WAVES):
        (folder / name).unlink(missing_ok=True)
    if not LAYOUT.is_file():
        raise StudyError(f"{LAYOUT} is missing, which signoff sim extracts: run `make layout` first")

    logs.mkdir(parents=True, exist_ok=True)
    log = logs / f"{bench}.log"
    with open(log, "w") as output:
        try:
            status = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=REPOSITORY,
                                    stdout=output, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise StudyError("signoff is not on PATH") from None
    # signoff exits 1 for a missed row, as buf_centre is at sf, so the run is judged by its own log
    if status not in (0, 1):
        raise StudyError(f"signoff sim {bench} --corner {corner} exited with {status}, see {log}")
    return folder


def corner_of(corners, name):
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise StudyError(f"no corner {name} in the limits")


# report

# words to the left, numbers to the right
def layout(heads, body, words):
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.ljust(width) if column < words else cell.rjust(width)
                               for column, (cell, width) in enumerate(zip(line, widths))).rstrip()
                     for line in [heads] + body)


def verdict(result):
    return "agree" if result["agrees"] else "DISAGREE"


def noise_report(result):
    body = [[line["cell"], line["leg"], str(line["bench"]), str(line["waveform"]), "yes" if line["agrees"] else "NO"]
            for line in result["lines"]]
    return [f"noisy edges at {NOISE_CORNER}: crossings of VDD/2 ({result['vdd'] / 2:g} V) counted from {WAVES}, "
            f"split where the falling ramp starts ({result['split_s'] * 1e6:g} us)",
            layout(["cell", "leg", "bench", "waveform", "agree"], body, 2),
            f"result: {verdict(result)}"]


def skew_report(result):
    ramp_ns = result["ramp_s"] * 1e9
    gap = abs(result["bench_pct"] - result["hand_pct"])
    share = f"{gap / abs(result['hand_pct']) * 100:.1f}%" if result["hand_pct"] else "all"
    pairs = [("centre_frac (buf_hysteresis)", f"{result['centre_frac']:+.5f} of VDD"),
             ("stage_rise_ps, stage_fall_ps (buf_skew)",
              f"{result['stage_rise_ps']:.1f} ps, {result['stage_fall_ps']:.1f} ps"),
             ("hand, 2 centre_frac T + stage rise - stage fall", f"{result['hand_pct']:+.2f}%"),
             (f"bench, rise_ns_{ramp_ns:g}ns - fall_ns_{ramp_ns:g}ns", f"{result['bench_pct']:+.2f}%"),
             ("difference", f"{gap:.2f} points, {share} of the hand value "
                            f"(tolerance {result['tolerance'] * 100:g}%)")]
    width = max(len(label) for label, _ in pairs)
    return [f"skew at {SKEW_CORNER} on a {ramp_ns:g} ns ramp T, as (rise delay - fall delay) / T x 100",
            "rise is X rising and fall is X falling, and a negative skew means that X rises sooner than it falls",
            *(f"{label.ljust(width)}  {value}" for label, value in pairs),
            f"result: {verdict(result)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"The noisy-edge count of {CELL} and {KIT} against their saved waveform, and the skew of "
                    f"{CELL} against a hand formula, from runs of signoff sim.",
        epilog="Exit status 1 means that a comparison disagrees, 2 that a run, a file or a figure is missing or "
               "cannot be read.")
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--runs", default=REPOSITORY / "build" / "signoff", type=Path,
                        help="the folder where signoff sim leaves its runs")
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "buffer_checks", type=Path)
    args = parser.parse_args(argv)

    # a report left from an earlier run must not stand for this one
    for name in ("report.txt", "results.json"):
        (args.build / name).unlink(missing_ok=True)

    began = time.monotonic()
    results = {}
    failures = {}
    try:
        corners = load_corners(args.limits)
        noise_corner = corner_of(corners, NOISE_CORNER)
        skew_corner = corner_of(corners, SKEW_CORNER)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        folder = run_bench("buf_noise", NOISE_CORNER, args.runs, args.build)
        results["noise"] = noise_check(folder, NOISE_DECK, noise_corner["vdd"], noise_corner["temp"])
    except StudyError as error:
        failures["noise"] = str(error)
    try:
        hysteresis = run_bench("buf_hysteresis", SKEW_CORNER, args.runs, args.build)
        skew = run_bench("buf_skew", SKEW_CORNER, args.runs, args.build)
        results["skew"] = skew_check(hysteresis, skew, SKEW_DECK, skew_corner["temp"])
    except StudyError as error:
        failures["skew"] = str(error)

    lines = [f"{CELL} beside {KIT}, signoff sim {CONFIG} on the extracted netlists, {time.monotonic() - began:.0f} s", ""]
    lines += noise_report(results["noise"]) if "noise" in results else ["noisy edges: cannot run", failures["noise"]]
    lines.append("")
    lines += skew_report(results["skew"]) if "skew" in results else ["skew: cannot run", failures["skew"]]
    text = "\n".join(lines) + "\n"
    print(text, end="")

    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "report.txt").write_text(text)
    (args.build / "results.json").write_text(json.dumps({**results, "failures": failures}, indent=2) + "\n")
    if failures:
        return 2
    return 0 if all(result["agrees"] for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
