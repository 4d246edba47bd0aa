#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import json
import math
import re
import string
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
from common import StudyError, load_corners, models, run_ngspice  # noqa: E402

CELL = "fostr__schmitt_buf_1"
SCHEMATIC = REPOSITORY / "cells" / f"{CELL}.spice"
FIGURE = "buf_skew.skew_pct_10ns"
DEVICES = ("XMN1", "XMN2", "XMN3", "XMN4", "XMP1", "XMP2", "XMP3", "XMP4")
OUTPUT_P = "XMP4"
OUTPUT_P_MODEL = "sky130_fd_pr__pfet_01v8_hvt"
PARAMETER = "xmp4_w"
NODES = {"A": "a", "X": "x", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
REQUIRED_PORTS = ("A", "X", "VPWR", "VGND")
JOBS = 3

# widths of XMP4 in nm: 0.42 to 1.00 um in 20 nm steps, and sky130_fd_sc_hd__buf_1's own 0.79 um
KIT_WIDTH_NM = 790
WIDTHS_NM = tuple(sorted(set(range(420, 1001, 20)) | {KIT_WIDTH_NM}))
GRID_NM = 5
MIN_WIDTH_NM = 420
# one P finger in this row
MAX_WIDTH_NM = 1000

# input: a 10 ns ramp up and down, then a 0.1 ns edge up and down, times in ps
START_PS = 1000
SLOW_PS = 10000
SLOW_HOLD_PS = 20000
FAST_PS = 100
FAST_HOLD_PS = 10000
STEP_PS = 5
LOAD_FF = 10

TAG = "fostr"
MEASURES = ("rise_slow", "fall_slow", "rise_fast", "fall_fast")
# skews that round alike at this resolution are a tie, which tt's skew then settles
RESOLUTION_PCT = 0.01


# limits

def load_limit(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from error
    rows = [spec for spec in data.get("spec", []) if spec.get("figure") == FIGURE and "at" not in spec]
    if len(rows) != 1:
        raise StudyError(f"{path}: expected one {FIGURE} row at the corners' own temperature, found {len(rows)}")
    row = rows[0]
    if not isinstance(row.get("max"), (int, float)) or isinstance(row.get("max"), bool) or "min" in row:
        raise StudyError(f"{path}: row {row.get('name', '?')} must give only a max")
    return row["name"], float(row["max"])


def load_points(path):
    corners = load_corners(path)
    processes = [corner["process"] for corner in corners]
    for process in ("tt", "sf", "fs"):
        if processes.count(process) != 1:
            raise StudyError(f"{path}: expected one {process} corner, found {processes.count(process)}")
    return corners


# netlists

def check_widths(widths_nm):
    for width in widths_nm:
        if width % GRID_NM or not MIN_WIDTH_NM <= width <= MAX_WIDTH_NM:
            raise StudyError(f"width {width} nm is off the {GRID_NM} nm grid or outside "
                             f"{MIN_WIDTH_NM} to {MAX_WIDTH_NM} nm")


def microns(width_nm):
    return f"{width_nm / 1000:g}"


# at least two decimals, and a third for a width on the 5 nm grid
def shown(width_nm):
    text = f"{width_nm / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


def label(width_nm):
    return f"w{width_nm}"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports(text, source):
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.upper())
            return ports
    raise StudyError(f"{source}: no subcircuit {CELL}")


def instance_nodes(text, source):
    ports = subcircuit_ports(text, source)
    unknown = [port for port in ports if port not in NODES]
    if unknown:
        raise StudyError(f"{source}: {CELL} has ports {', '.join(unknown)}, which the study cannot connect")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise StudyError(f"{source}: {CELL} lists {', '.join(repeated)} twice")
    missing = [port for port in REQUIRED_PORTS if port not in ports]
    if missing:
        raise StudyError(f"{source}: {CELL} has no port {', '.join(missing)}")
    return " ".join(NODES[port] for port in ports)


# the device lines of the cell's subcircuit, by name, with their line numbers
def device_lines(text, source):
    lines = text.splitlines()
    inside = False
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) >= 2 and words[1].lower() == CELL
        elif keyword == ".ends":
            inside = False
        elif inside and words[0].upper() in DEVICES:
            found.setdefault(words[0].upper(), []).append(index)
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise StudyError(f"{source}: {CELL} has no {', '.join(missing)}")
    repeated = [name for name in DEVICES if len(found[name]) > 1]
    if repeated:
        raise StudyError(f"{source}: {CELL} has {', '.join(repeated)} more than once")
    return lines, {name: indices[0] for name, indices in found.items()}


# XMP4's w replaced by value, which is a width in um or a parameter in braces
def with_width(text, value, source):
    instance_nodes(text, source)
    lines, found = device_lines(text, source)
    index = found[OUTPUT_P]
    line = lines[index]
    words = line.split()
    if len(words) < 6 or words[5].lower() != OUTPUT_P_MODEL:
        raise StudyError(f"{source}:{index + 1}: {OUTPUT_P} is not a {OUTPUT_P_MODEL}")
    widths = re.findall(r"(?<=\s)w=\S+", line, re.IGNORECASE)
    if len(widths) != 1:
        raise StudyError(f"{source}:{index + 1}: {OUTPUT_P} has {len(widths)} w= values, expected one")
    lines[index] = re.sub(r"(?<=\s)w=\S+", lambda _: f"w={value}", line, flags=re.IGNORECASE)
    return "\n".join(lines) + "\n"


def read_netlist(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the netlist ({error.strerror})") from None


# deck

def edges(vdd):
    level = f"{vdd:g}"
    points = [(0, "0"), (START_PS, "0")]
    for ramp, hold in ((SLOW_PS, SLOW_HOLD_PS), (FAST_PS, FAST_HOLD_PS)):
        start = points[-1][0]
        points += [(start + ramp, level), (start + ramp + hold, level), (start + 2 * ramp + hold, "0"),
                   (start + 2 * ramp + 2 * hold, "0")]
    stop_ps = points.pop()[0]
    return " ".join(f"{point}p {value}" for point, value in points), stop_ps


def measure_lines(name, vdd):
    half = f"{vdd / 2:g}"
    direction = "rise" if name.startswith("rise") else "fall"
    count = 1 if name.endswith("slow") else 2
    edge = f"{direction}={count}"
    return f"meas tran {name} trig v(a) val={half} {edge} targ v(x) val={half} {edge}"


def runs_block(labels, vdd, stop_ps):
    block = []
    for name, width_nm in labels:
        if width_nm is not None:
            block += [f"alterparam {PARAMETER}={microns(width_nm)}", "reset"]
        block.append(f"tran {STEP_PS}p {stop_ps}p 0 {STEP_PS}p")
        block += [measure_lines(measure, vdd) for measure in MEASURES]
        block += [f'echo "{TAG} {name} {measure} $&{measure}"' for measure in MEASURES]
        block.append("destroy all")
    return "\n".join(block)


def deck(corner, netlist, nodes, widths_nm):
    pwl, stop_ps = edges(corner["vdd"])
    labels = [(label(width), width) for width in widths_nm] if widths_nm else [("netlist", None)]
    parameters = f".param {PARAMETER}={microns(widths_nm[0])}" if widths_nm else ""
    template = string.Template((HERE / "ramp.spice.in").read_text())
    return template.substitute(corner=corner["name"], models=models(), process=corner["process"],
                               netlist=Path(netlist).resolve(), temp=corner["temp"], parameters=parameters,
                               vdd=f"{corner['vdd']:g}", edges=pwl, nodes=nodes, load=f"{LOAD_FF}f",
                               runs=runs_block(labels, corner["vdd"], stop_ps))


# measurements

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def number(text, where):
    if NUMBER.fullmatch(text):
        return float(text)
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise StudyError(f"{where}: {text} is not finite")
    raise StudyError(f"{where}: {text!r} is not a number")


# tagged lines that the deck echoes, one a label and measure; any error that ngspice reports fails the run
def read_measures(text, source, labels):
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{line_number}"
        if line.startswith("Error"):
            raise StudyError(f"{where}: ngspice reports {line.strip()!r}")
        fields = line.split()
        if not fields or fields[0] != TAG:
            continue
        if len(fields) != 4:
            raise StudyError(f"{where}: cannot parse {line.strip()!r}")
        _, name, measure, value = fields
        if name not in labels or measure not in MEASURES:
            raise StudyError(f"{where}: unexpected measure {name} {measure}")
        if (name, measure) in found:
            raise StudyError(f"{where}: {name} {measure} printed twice")
        found[(name, measure)] = number(value, f"{where}: {name} {measure}")
    missing = [f"{name} {measure}" for name in labels for measure in MEASURES if (name, measure) not in found]
    if missing:
        raise StudyError(f"{source}: nothing printed for {', '.join(missing)}")
    return {name: {measure: found[(name, measure)] for measure in MEASURES} for name in labels}


# X's edge must fall after its input edge starts and before the next input edge starts
def check_delays(measures, where):
    for measure, value in measures.items():
        ramp, hold = (SLOW_PS, SLOW_HOLD_PS) if measure.endswith("slow") else (FAST_PS, FAST_HOLD_PS)
        if not -ramp / 2 < value * 1e12 < ramp / 2 + hold:
            raise StudyError(f"{where}: {measure} = {value:.6g} s puts X's edge outside its input edge's window")


def figures(measures):
    difference = measures["rise_slow"] - measures["fall_slow"]
    signed = difference / (SLOW_PS * 1e-12) * 100
    return {
        "rise_10ns_ns": measures["rise_slow"] * 1e9,
        "fall_10ns_ns": measures["fall_slow"] * 1e9,
        "rise_minus_fall_ns": difference * 1e9,
        "skew_signed_pct_10ns": signed,
        "skew_pct_10ns": abs(signed),
        "rise_fast_ps": measures["rise_fast"] * 1e12,
        "fall_fast_ps": measures["fall_fast"] * 1e12,
        "fast_rise_minus_fall_ps": (measures["rise_fast"] - measures["fall_fast"]) * 1e12,
    }


# runs

# one ngspice process a corner, looping over the widths with alterparam, because loading the models takes
# longer than a width's two transients; widths of None run the netlist as it is
def run_corner(corner, netlist, nodes, folder, widths_nm=None):
    folder = Path(folder)
    text = deck(corner, netlist, nodes, widths_nm)
    log = run_ngspice(folder, "ramp.spice", text, corner["name"])
    labels = {label(width): width for width in widths_nm} if widths_nm else {"netlist": None}
    try:
        measured = read_measures(log, folder / "ngspice.log", labels)
        results = []
        for name, width in labels.items():
            check_delays(measured[name], f"{folder / 'ngspice.log'}: {name}")
            results.append({"corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
                            "temp": corner["temp"], "width_nm": width, **figures(measured[name])})
    except StudyError as error:
        raise StudyError(f"{corner['name']}: {error}") from None
    return results


def study(corners, netlist, nodes, build, jobs, widths_nm=None):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_corner, corner, netlist, nodes, Path(build) / corner["name"], widths_nm)
                   for corner in corners]
    results = []
    errors = []
    for future in futures:
        try:
            results.extend(future.result())
        except StudyError as error:
            errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return results


# choice

def by_width(results):
    table = {}
    for result in results:
        table.setdefault(result["width_nm"], {})[result["process"]] = result
    return dict(sorted(table.items()))


def steps(value):
    return round(value / RESOLUTION_PCT)


def worst_of_skewed(processes):
    return max(processes["sf"]["skew_pct_10ns"], processes["fs"]["skew_pct_10ns"])


# the width whose worse skew of sf and fs is least, then the one with less skew at tt, then the narrower
def choose(results):
    candidates = []
    for width, processes in by_width(results).items():
        missing = [process for process in ("sf", "fs", "tt") if process not in processes]
        if missing:
            raise StudyError(f"width {shown(width)} um has no result at {', '.join(missing)}")
        candidates.append(((steps(worst_of_skewed(processes)), steps(processes["tt"]["skew_pct_10ns"]), width), width))
    if not candidates:
        raise StudyError("no results to choose from")
    return min(candidates)[1]


def neighbours(widths_nm, chosen):
    ordered = sorted(widths_nm)
    index = ordered.index(chosen)
    return ordered[max(0, index - 1):index + 2]


def failures(results, limit):
    return [result for result in results if result["skew_pct_10ns"] > limit]


# report

def layout(heads, body):
    widths = [max(len(line[column]) for line in [heads] + body) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [heads] + body)


def sweep_table(results, corners, chosen):
    heads = ["W (um)"] + [f"{corner['process']} (%)" for corner in corners] + ["worse of sf, fs (%)", ""]
    body = []
    for width, processes in by_width(results).items():
        notes = [note for note, match in (("chosen", width == chosen), ("buf_1", width == KIT_WIDTH_NM)) if match]
        body.append([shown(width)]
                    + [f"{processes[corner['process']]['skew_signed_pct_10ns']:+.2f}" for corner in corners]
                    + [f"{worst_of_skewed(processes):.2f}", ", ".join(notes)])
    return layout(heads, body)


# a given netlist has no swept width, so its table has no width column
def detail_table(results):
    swept = any(result["width_nm"] is not None for result in results)
    heads = ["corner", "rise (ns)", "fall (ns)", "rise - fall (ns)", "skew (%)", "signed (%)",
             "fast rise (ps)", "fast fall (ps)", "fast rise - fall (ps)"]
    body = []
    for result in results:
        body.append([result["corner"], f"{result['rise_10ns_ns']:.4f}", f"{result['fall_10ns_ns']:.4f}",
                     f"{result['rise_minus_fall_ns']:+.4f}", f"{result['skew_pct_10ns']:.2f}",
                     f"{result['skew_signed_pct_10ns']:+.2f}", f"{result['rise_fast_ps']:.1f}",
                     f"{result['fall_fast_ps']:.1f}", f"{result['fast_rise_minus_fall_ps']:+.1f}"])
        if swept:
            body[-1].insert(0, shown(result["width_nm"]))
    return layout(["W (um)"] + heads if swept else heads, body)


COLUMNS = ("width_nm", "corner", "process", "vdd", "temp", "rise_10ns_ns", "fall_10ns_ns", "rise_minus_fall_ns",
           "skew_signed_pct_10ns", "skew_pct_10ns", "rise_fast_ps", "fall_fast_ps", "fast_rise_minus_fall_ps")


def write_results(build, stem, summary, results):
    build.mkdir(parents=True, exist_ok=True)
    (build / f"{stem}.json").write_text(json.dumps(summary, indent=2) + "\n")
    with open(build / f"{stem}.csv", "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(results)


def verdict(results, row, limit):
    missed = failures(results, limit)
    if not missed:
        return f"{row} (at most {limit:g}% of the ramp) is met at every corner", 0
    places = ", ".join(f"{result['corner']} {result['skew_pct_10ns']:.2f}%" for result in missed)
    return f"{row} (at most {limit:g}% of the ramp) is not met: {places}", 1


def sweep(args, corners, row, limit):
    check_widths(WIDTHS_NM)
    text = read_netlist(args.schematic)
    nodes = instance_nodes(text, args.schematic)
    netlist = args.build / "sweep" / f"{CELL}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(with_width(text, "{" + PARAMETER + "}", args.schematic))

    began = time.monotonic()
    results = study(corners, netlist, nodes, args.build / "sweep", args.jobs, WIDTHS_NM)
    elapsed = time.monotonic() - began

    order = {corner["name"]: index for index, corner in enumerate(corners)}
    results.sort(key=lambda result: (result["width_nm"], order[result["corner"]]))
    chosen = choose(results)
    table = by_width(results)
    beside = neighbours(WIDTHS_NM, chosen)
    detail = [result for result in results if result["width_nm"] in beside + [KIT_WIDTH_NM]]

    print(f"{CELL} from {args.schematic} with {OUTPUT_P} w swept, {len(WIDTHS_NM)} widths at "
          f"{len(corners)} corners in {elapsed:.1f} s")
    print()
    print(f"signed skew on the {SLOW_PS / 1000:g} ns ramp, rise - fall delay in % of the ramp")
    print(sweep_table(results, corners, chosen))
    print()
    print(detail_table(detail))
    print()
    worst = worst_of_skewed(table[chosen])
    print(f"chosen {OUTPUT_P} w = {shown(chosen)} um: worse skew of sf and fs {worst:.2f}%, "
          f"tt {table[chosen]['tt']['skew_pct_10ns']:.2f}%")
    line, status = verdict([result for result in results if result["width_nm"] == chosen], row, limit)
    print(line)
    if worst > limit:
        print(f"no width from {shown(WIDTHS_NM[0])} to {shown(WIDTHS_NM[-1])} um brings the skew within {limit:g}% "
              f"at both sf and fs; the best of them leaves {worst:.2f}%")

    summary = {"cell": CELL, "schematic": str(args.schematic), "models": str(models()), "row": row,
               "limit_pct": limit, "ramp_ns": SLOW_PS / 1000, "fast_edge_ns": FAST_PS / 1000,
               "load_ff": LOAD_FF, "widths_um": [width / 1000 for width in WIDTHS_NM],
               "chosen_width_um": chosen / 1000, "neighbours_um": [width / 1000 for width in beside],
               "worse_of_sf_fs_pct": worst, "elapsed_s": elapsed, "results": results}
    write_results(args.build, "results", summary, results)
    return status


def check(args, corners, row, limit):
    text = read_netlist(args.netlist)
    nodes = instance_nodes(text, args.netlist)
    began = time.monotonic()
    results = study(corners, args.netlist, nodes, args.build / "netlist", args.jobs)
    elapsed = time.monotonic() - began

    print(f"{CELL} from {args.netlist} at {len(corners)} corners in {elapsed:.1f} s")
    print(detail_table(results))
    line, status = verdict(results, row, limit)
    print(line)
    summary = {"cell": CELL, "netlist": str(args.netlist), "models": str(models()), "row": row, "limit_pct": limit,
               "ramp_ns": SLOW_PS / 1000, "fast_edge_ns": FAST_PS / 1000, "load_ff": LOAD_FF,
               "elapsed_s": elapsed, "results": results}
    write_results(args.build, "netlist", summary, results)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Width of {CELL}'s output p device ({OUTPUT_P}) for equal rise and fall delay on a "
                    f"{SLOW_PS / 1000:g} ns ramp into {LOAD_FF} fF, chosen at sf and fs.",
        epilog="Skew is rise delay less fall delay of X from the input's 50% point, in % of the ramp. "
               "Exit status 1 means the skew row is not met at a corner, 2 that a run or its output failed.")
    parser.add_argument("--netlist", type=Path, help="tabulate this netlist as it is instead of sweeping the width")
    parser.add_argument("--schematic", default=SCHEMATIC, type=Path, help="schematic whose XMP4 width is swept")
    parser.add_argument("--limits", default=REPOSITORY / "signoff" / "fostr.limits.toml", type=Path)
    parser.add_argument("--build", default=REPOSITORY / "build" / "studies" / "buffer_ratio", type=Path)
    parser.add_argument("--jobs", default=JOBS, type=int)
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        corners = load_points(args.limits)
        row, limit = load_limit(args.limits)
        status = check(args, corners, row, limit) if args.netlist else sweep(args, corners, row, limit)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if status == 1:
        print("the study is not met", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
