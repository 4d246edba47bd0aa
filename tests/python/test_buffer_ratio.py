import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPOSITORY / "studies"))
from common import crossings, read_table, run_ngspice  # noqa: E402

CASES = REPOSITORY / "tests" / "cases" / "buffer_ratio"
LIMITS = REPOSITORY / "signoff" / "fostr.limits.toml"
BUFFER = REPOSITORY / "cells" / "fostr__schmitt_buf_1.spice"
INVERTER = REPOSITORY / "cells" / "fostr__schmitt_inv_1.spice"
LABELS = {"w420": 420, "w1000": 1000}

run = study_modules.load("buffer_ratio")


def result(width, process, signed, corner=None):
    return {"width_nm": width, "process": process, "corner": corner or f"{process}_025C_1v80",
            "skew_signed_pct_10ns": signed, "skew_pct_10ns": abs(signed)}


def sweep(skews):
    return [result(width, process, signed) for width, by_process in skews.items()
            for process, signed in by_process.items()]


# limits and widths

def test_signoff_limits_give_five_corners_and_the_six_percent_row():
    corners = run.load_points(LIMITS)
    assert [corner["name"] for corner in corners] == [
        "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "sf_025C_1v80", "fs_025C_1v80"]
    assert run.load_limit(LIMITS) == ("buf_skew_10ns", 6.0)


def test_the_row_at_the_corners_own_temperature_is_taken():
    assert run.load_limit(CASES / "limits.toml") == ("buf_skew_10ns", 6.0)


@pytest.mark.parametrize("name, message", [
    ("limits_no_row.toml", "found 0"),
    ("limits_min_row.toml", "must give only a max"),
    ("limits_missing.toml", "limits_missing.toml"),
])
def test_bad_limit_rows_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.load_limit(CASES / name)


def test_corners_without_fs_fail():
    with pytest.raises(run.StudyError, match="expected one fs corner, found 0"):
        run.load_points(CASES / "limits_no_fs.toml")


def test_widths_span_the_finger_on_the_grid():
    assert run.WIDTHS_NM[0] == 420 and run.WIDTHS_NM[-1] == 1000
    assert len(run.WIDTHS_NM) == 31 and 790 in run.WIDTHS_NM
    assert all(width % 5 == 0 for width in run.WIDTHS_NM)
    run.check_widths(run.WIDTHS_NM)


@pytest.mark.parametrize("width", [415, 1005, 792])
def test_widths_off_the_grid_or_the_finger_fail(width):
    with pytest.raises(run.StudyError, match=f"width {width} nm"):
        run.check_widths([width])


# measurements

def test_good_log_gives_every_measure():
    measured = run.read_measures((CASES / "log_good.txt").read_text(), "log_good.txt", LABELS)
    assert measured["w420"] == pytest.approx({"rise_slow": 1.92109e-9, "fall_slow": 2.08934e-9,
                                              "rise_fast": 2.91993e-10, "fall_fast": 2.03944e-10})
    assert measured["w1000"]["fall_fast"] == pytest.approx(2.23789e-10)


@pytest.mark.parametrize("name, message", [
    ("log_garbled.txt", r"log_garbled.txt:25: w1000 fall_slow: '2.16768E-O9' is not a number"),
    ("log_failed_measure.txt", r"log_failed_measure.txt:23: ngspice reports 'Error: measure  fall_fast"),
    ("log_empty_value.txt", r"log_empty_value.txt:27: cannot parse 'fostr w1000 fall_fast'"),
    ("log_missing.txt", "nothing printed for w1000 fall_fast"),
    ("log_repeated.txt", r"log_repeated.txt:18: w420 fall_fast printed twice"),
    ("log_nan.txt", "w420 rise_fast: nan is not finite"),
    ("log_inf.txt", "w420 rise_fast: -inf is not finite"),
    ("log_unexpected.txt", "unexpected measure w980 rise_slow"),
    ("log_unknown_measure.txt", "unexpected measure w1000 rise_slower"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_measures((CASES / name).read_text(), name, LABELS)


def test_an_empty_log_fails():
    with pytest.raises(run.StudyError, match="nothing printed for w420 rise_slow"):
        run.read_measures("", "empty", LABELS)


def test_number_refuses_what_float_would_take():
    assert run.number("-2.5E-10", "here") == -2.5e-10
    for text in ("1_0", " 1", "0x10"):
        with pytest.raises(run.StudyError, match="is not a number"):
            run.number(text, "here")


def delays(**changes):
    values = {"rise_slow": 2e-9, "fall_slow": 2e-9, "rise_fast": 2e-10, "fall_fast": 2e-10}
    values.update(changes)
    return values


# the slow edge's window runs from 5 ns before its 50% point to 25 ns after, the fast edge's from 0.05 to 10.05 ns
@pytest.mark.parametrize("measure, inside, outside", [
    ("rise_slow", 24.99e-9, 25.01e-9),
    ("fall_slow", -4.99e-9, -5.01e-9),
    ("rise_fast", 10.04e-9, 10.06e-9),
    ("fall_fast", -0.049e-9, -0.051e-9),
])
def test_delays_just_either_side_of_their_window(measure, inside, outside):
    run.check_delays(delays(**{measure: inside}), "here")
    with pytest.raises(run.StudyError, match=f"here: {measure} = "):
        run.check_delays(delays(**{measure: outside}), "here")


# signed skew

def test_rise_slower_than_fall_is_a_positive_skew():
    values = run.figures(delays(rise_slow=2.3e-9, fall_slow=2.1e-9, rise_fast=250e-12, fall_fast=200e-12))
    assert values["rise_minus_fall_ns"] == pytest.approx(0.2)
    assert values["skew_signed_pct_10ns"] == pytest.approx(2.0)
    assert values["skew_pct_10ns"] == pytest.approx(2.0)
    assert values["fast_rise_minus_fall_ps"] == pytest.approx(50.0)


def test_fall_slower_than_rise_is_a_negative_skew():
    values = run.figures(delays(rise_slow=1.8e-9, fall_slow=2.45e-9, rise_fast=180e-12, fall_fast=230e-12))
    assert values["rise_minus_fall_ns"] == pytest.approx(-0.65)
    assert values["skew_signed_pct_10ns"] == pytest.approx(-6.5)
    assert values["skew_pct_10ns"] == pytest.approx(6.5)
    assert values["fast_rise_minus_fall_ps"] == pytest.approx(-50.0)


# choice of width

@pytest.mark.parametrize("reverse", [False, True])
def test_choice_when_sf_is_worse(reverse):
    results = sweep({
        420: {"tt": -1.0, "sf": -6.6, "fs": 4.0},
        440: {"tt": -1.1, "sf": -6.7, "fs": 3.9},
        460: {"tt": -1.2, "sf": -6.9, "fs": 3.8},
    })
    if reverse:
        results.reverse()
    assert run.choose(results) == 420


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_when_fs_is_worse(reverse):
    results = sweep({
        420: {"tt": -1.0, "sf": -2.0, "fs": 7.0},
        440: {"tt": -1.1, "sf": -2.2, "fs": 6.1},
        460: {"tt": -1.2, "sf": -2.4, "fs": 6.3},
    })
    if reverse:
        results.reverse()
    assert run.choose(results) == 440


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_balances_sf_against_fs(reverse):
    results = sweep({
        600: {"tt": 0.0, "sf": -4.0, "fs": 5.5},
        620: {"tt": 0.0, "sf": -4.6, "fs": 4.9},
        640: {"tt": 0.0, "sf": -5.2, "fs": 4.3},
    })
    if reverse:
        results.reverse()
    assert run.choose(results) == 620


@pytest.mark.parametrize("reverse", [False, True])
def test_a_tie_at_sf_and_fs_is_settled_by_tt(reverse):
    results = sweep({
        500: {"tt": 2.5, "sf": -5.0, "fs": 4.0},
        520: {"tt": -1.5, "sf": -4.0, "fs": 5.0},
        540: {"tt": 1.8, "sf": -5.0, "fs": 5.0},
    })
    if reverse:
        results.reverse()
    assert run.choose(results) == 520


def test_skews_within_the_resolution_tie():
    results = sweep({500: {"tt": 2.0, "sf": -5.001, "fs": 1.0}, 520: {"tt": 1.0, "sf": -5.003, "fs": 1.0}})
    assert run.choose(results) == 520


def test_a_width_missing_a_corner_fails():
    results = sweep({500: {"tt": 1.0, "sf": -2.0, "fs": 1.0}, 520: {"tt": 1.0, "sf": -2.0}})
    with pytest.raises(run.StudyError, match="0.52 um has no result at fs"):
        run.choose(results)


@pytest.mark.parametrize("chosen, expected", [(420, [420, 440]), (620, [600, 620, 640]), (1000, [980, 1000]),
                                              (790, [780, 790, 800])])
def test_neighbours_on_the_list(chosen, expected):
    assert run.neighbours(run.WIDTHS_NM, chosen) == expected


# netlists

def test_width_is_put_into_xmp4_alone():
    text = (CASES / "schematic.spice").read_text()
    replaced = run.with_width(text, "0.62", "schematic.spice")
    before, after = text.splitlines(), replaced.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [("XMP4 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15",
                        "XMP4 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.62 l=0.15")]


def test_width_parameter_goes_into_the_committed_schematic():
    replaced = run.with_width(BUFFER.read_text(), "{xmp4_w}", BUFFER)
    assert re.search(r"^XMP4 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8_hvt w=\{xmp4_w\} l=0.15$", replaced, re.MULTILINE)
    assert len(re.findall(r"w=\{xmp4_w\}", replaced)) == 1


@pytest.mark.parametrize("name, message", [
    ("schematic_no_xmp4.spice", "fostr__schmitt_buf_1 has no XMP4"),
    ("schematic_no_xmn2.spice", "fostr__schmitt_buf_1 has no XMN2"),
    ("schematic_xmp4_elsewhere.spice", "fostr__schmitt_buf_1 has no XMP4"),
    ("schematic_two_xmp4.spice", "XMP4 more than once"),
    ("schematic_xmp4_no_width.spice", r"schematic_xmp4_no_width.spice:11: XMP4 has 0 w= values"),
    ("schematic_xmp4_lvt.spice", r"schematic_xmp4_lvt.spice:11: XMP4 is not a sky130_fd_pr__pfet_01v8_hvt"),
    ("netlist_other_cell.spice", "no subcircuit fostr__schmitt_buf_1"),
])
def test_schematics_without_the_expected_devices_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.with_width((CASES / name).read_text(), "0.62", name)


def test_ports_are_connected_by_name():
    assert run.instance_nodes(BUFFER.read_text(), BUFFER) == "a vgnd vgnd vpwr vpwr x"
    text = (CASES / "netlist_reordered.spice").read_text()
    assert run.instance_nodes(text, "netlist_reordered.spice") == "vgnd vpwr vgnd vpwr a x"


@pytest.mark.parametrize("name, message", [
    ("netlist_no_x.spice", "has no port X"),
    ("netlist_unknown_port.spice", "has ports Y, which the study cannot connect"),
    ("netlist_other_cell.spice", "no subcircuit fostr__schmitt_buf_1"),
])
def test_netlists_the_study_cannot_connect_fail(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.instance_nodes((CASES / name).read_text(), name)


def test_a_missing_netlist_fails():
    with pytest.raises(run.StudyError, match="cannot read the netlist"):
        run.read_netlist(CASES / "netlist_missing.spice")


# deck

def test_deck_loops_over_the_widths_and_measures_each():
    corner = run.load_points(LIMITS)[3]
    text = run.deck(corner, BUFFER, "a vgnd vgnd vpwr vpwr x", [420, 790])
    assert text.startswith("* fostr__schmitt_buf_1 ")
    assert re.search(r"^\.lib \S+ sf$", text, re.MULTILINE)
    assert re.findall(r"^alterparam xmp4_w=(\S+)$", text, re.MULTILINE) == ["0.42", "0.79"]
    assert "va a 0 pwl(0p 0 1000p 0 11000p 1.8 31000p 1.8 41000p 0 61000p 0 61100p 1.8 71100p 1.8 71200p 0)" in text
    assert "cload x 0 10f" in text
    assert re.findall(r"^tran 5p (\S+) ", text, re.MULTILINE) == ["81200p", "81200p"]
    assert "meas tran fall_fast trig v(a) val=0.9 fall=2 targ v(x) val=0.9 fall=2" in text
    assert len(re.findall(r'^echo "fostr w790 \w+ \$&\w+"$', text, re.MULTILINE)) == 4


def test_deck_of_a_given_netlist_has_no_parameter():
    corner = run.load_points(LIMITS)[0]
    text = run.deck(corner, CASES / "netlist_reordered.spice", "vgnd vpwr vgnd vpwr a x", None)
    assert "alterparam" not in text and ".param" not in text
    assert "xdut vgnd vpwr vgnd vpwr a x fostr__schmitt_buf_1" in text
    assert len(re.findall(r'^echo "fostr netlist ', text, re.MULTILINE)) == 4


# driver with a stand-in for ngspice

REAL_RUN = subprocess.run
BASE = {"tt": -1.0, "sf": -3.0, "fs": 8.0}


# signed skew falls by 1% of the ramp per 100 nm of XMP4, so sf and fs balance at 670 nm, where 660 and 680 tie
def fake_skew(process, width):
    return BASE[process] - (width - 420) / 100


def fake_ngspice(monkeypatch, status=0, drop=None, error=None):
    decks = []

    def fake_run(command, *args, **kwargs):
        if command[0] != "ngspice":
            return REAL_RUN(command, *args, **kwargs)
        folder = Path(kwargs["cwd"])
        deck = (folder / command[-1]).read_text()
        decks.append(deck)
        assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()
        process = re.search(r"^\.lib \S+ (\S+)$", deck, re.MULTILINE).group(1)
        widths = [round(float(value) * 1000) for value in re.findall(r"^alterparam xmp4_w=(\S+)$", deck, re.MULTILINE)]
        lines = []
        for name, width in ([(f"w{width}", width) for width in widths] or [("netlist", 420)]):
            skew = fake_skew(process, width) / 100 * 10e-9
            values = {"rise_slow": 2e-9 + skew / 2, "fall_slow": 2e-9 - skew / 2, "rise_fast": 250e-12,
                      "fall_fast": 200e-12}
            for measure, value in values.items():
                if (process, name, measure) == drop:
                    continue
                lines.append(f"fostr {name} {measure} {value:.5E}")
        if error == process:
            lines.append("Error: measure  rise_slow  trig(TRIG) : out of interval")
        kwargs["stdout"].write("\n".join(lines) + "\n")
        return subprocess.CompletedProcess(command, status)

    monkeypatch.setattr(subprocess, "run", fake_run)
    return decks


def driver(tmp_path, *extra):
    return run.main(["--limits", str(CASES / "limits.toml"), "--build", str(tmp_path), "--jobs", "2", *extra])


def test_driver_chooses_and_writes_the_results(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch)
    assert driver(tmp_path) == 0
    output = capsys.readouterr().out
    assert len(decks) == 3
    assert all(len(re.findall(r"^alterparam", deck, re.MULTILINE)) == 31 for deck in decks)
    assert "w={xmp4_w}" in (tmp_path / "sweep" / "fostr__schmitt_buf_1.spice").read_text()
    assert "chosen XMP4 w = 0.66 um: worse skew of sf and fs 5.60%, tt 3.40%" in output
    assert re.search(r"^  0\.66\s+-3\.40\s+-5\.40\s+\+5\.60\s+5\.60\s+chosen$", output, re.MULTILINE)
    assert re.search(r"^  0\.79\s+-4\.70\s+-6\.70\s+\+4\.30\s+6\.70\s+buf_1$", output, re.MULTILINE)
    assert "buf_skew_10ns (at most 6% of the ramp) is met at every corner" in output

    summary = json.loads((tmp_path / "results.json").read_text())
    assert summary["chosen_width_um"] == 0.66
    assert summary["neighbours_um"] == [0.64, 0.66, 0.68]
    assert len(summary["results"]) == 93
    with open(tmp_path / "results.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert len(rows) == 93
    sf_chosen = next(row for row in rows if row["width_nm"] == "660" and row["corner"] == "sf_025C_1v80")
    assert float(sf_chosen["skew_signed_pct_10ns"]) == pytest.approx(-5.4, abs=1e-3)


def test_driver_says_plainly_when_no_width_meets_the_row(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(BASE, "fs", 10.0)
    fake_ngspice(monkeypatch)
    assert driver(tmp_path) == 1
    captured = capsys.readouterr()
    assert "chosen XMP4 w = 0.76 um: worse skew of sf and fs 6.60%" in captured.out
    assert "is not met: sf_025C_1v80 6.40%, fs_025C_1v80 6.60%" in captured.out
    assert "no width from 0.42 to 1.00 um brings the skew within 6% at both sf and fs; the best of them leaves 6.60%" \
        in captured.out
    assert "the study is not met" in captured.err


@pytest.mark.parametrize("options, message", [
    ({"status": 1}, "ngspice exited with 1"),
    ({"drop": ("sf", "w540", "fall_fast")}, "sf_025C_1v80: "),
    ({"error": "fs"}, "fs_025C_1v80: "),
])
def test_driver_fails_on_a_broken_run(monkeypatch, tmp_path, capsys, options, message):
    fake_ngspice(monkeypatch, **options)
    assert driver(tmp_path) == 2
    errors = capsys.readouterr().err
    assert message in errors
    assert not (tmp_path / "results.json").exists()


def test_driver_fails_on_a_missing_measure_by_name(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, drop=("sf", "w540", "fall_fast"))
    assert driver(tmp_path) == 2
    assert "nothing printed for w540 fall_fast" in capsys.readouterr().err


def test_driver_refuses_a_schematic_without_xmp4(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch)
    assert driver(tmp_path, "--schematic", str(CASES / "schematic_no_xmp4.spice")) == 2
    assert "has no XMP4" in capsys.readouterr().err
    assert decks == []


def test_driver_tabulates_a_given_netlist(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch)
    assert driver(tmp_path, "--netlist", str(CASES / "netlist_reordered.spice")) == 1
    output = capsys.readouterr().out
    assert len(decks) == 3 and all("alterparam" not in deck for deck in decks)
    fs_row = r"^fs_025C_1v80\s+2\.4000\s+1\.6000\s+\+0\.8000\s+8\.00\s+\+8\.00\s+250\.0\s+200\.0\s+\+50\.0$"
    assert re.search(fs_row, output, re.MULTILINE)
    assert "is not met: fs_025C_1v80 8.00%" in output
    summary = json.loads((tmp_path / "netlist.json").read_text())
    assert [entry["corner"] for entry in summary["results"]] == ["tt_025C_1v80", "sf_025C_1v80", "fs_025C_1v80"]


def test_driver_fails_on_a_missing_netlist(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch)
    assert driver(tmp_path, "--netlist", str(CASES / "netlist_missing.spice")) == 2
    assert "cannot read the netlist" in capsys.readouterr().err


# the study's delays at tt against a separate deck, a second kind of simulation

# The buffer is rebuilt from the committed inverter and the two output devices with W written out, the input
# edges are timed differently and X's crossings are read from the waveform. Each delay must agree within 3 ps:
# a factor of 2 would move the 10 ns delays by about 2 ns, and swapping rise and fall moves a delay by the
# rise/fall difference, which must itself exceed twice the tolerance for the check to decide.
TOLERANCE_S = 3e-12
CROSSCHECK_WIDTHS_NM = (420, 1000)

SEPARATE_DECK = """* fostr__schmitt_buf_1 rebuilt from the inverter, XMP4 w={width:g}, {ramp:g} ns edges, tt
.option scale=1e-6
.option reltol=1e-4
.lib "{models}" tt
.include "{inverter}"
.temp 25

vpwr vpwr 0 1.8
va a 0 pwl(0 0 2n 0 {up:g}n 1.8 {down_start:g}n 1.8 {down:g}n 0)
x1 a 0 0 vpwr vpwr y fostr__schmitt_inv_1
xmn4 x y 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
xmp4 x y vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={width:g} l=0.15
cx x 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop:g}n 0 {step}
wrdata wave.txt v(a) v(x)
quit
.endc
.end
"""


def device_lines(path, names):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = " ".join(word if word != "Y" else "y" for word in words)
    return found


def test_buffer_input_stage_is_the_inverter():
    names = ("XMN1", "XMN2", "XMN3", "XMP1", "XMP2", "XMP3")
    inverter = device_lines(INVERTER, names)
    assert sorted(inverter) == sorted(names)
    assert device_lines(BUFFER, names) == inverter


def separate_delays(width_nm, ramp_ns, folder, inverter=INVERTER):
    hold_ns = 20 if ramp_ns > 1 else 8
    up = 2 + ramp_ns
    down_start = up + hold_ns
    down = down_start + ramp_ns
    deck = SEPARATE_DECK.format(width=width_nm / 1000, ramp=ramp_ns, models=run.models(), inverter=inverter,
                                up=up, down_start=down_start, down=down, stop=down + hold_ns,
                                step="5p" if ramp_ns > 1 else "1p")
    (folder / "wave.txt").unlink(missing_ok=True)
    run_ngspice(folder, "separate.spice", deck, f"separate deck in {folder}")
    rows = read_table(folder / "wave.txt", ["time", "v(a)", "v(x)"], "waveform")
    times = {}
    for column, node in ((1, "a"), (2, "x")):
        found = crossings([(row[0], row[column]) for row in rows], 0.9)
        directions = [direction for _, direction in found]
        if directions != [1, -1]:
            pytest.fail(f"{node} crosses 0.9 V with directions {directions} in {folder}, expected a rise then a fall")
        times[node] = (found[0][0][0], found[1][0][0])
    return times["x"][0] - times["a"][0], times["x"][1] - times["a"][1]


# the drawing of commit 96aba26, whose rise and fall differ at both widths so that a swap shows
def test_study_delays_agree_with_a_separate_deck():
    corner = next(corner for corner in run.load_points(LIMITS) if corner["process"] == "tt")
    build = REPOSITORY / "build" / "pytest" / "buffer_ratio"
    build.mkdir(parents=True, exist_ok=True)
    buffer = CASES / "buffer_drawn.spice"
    text = buffer.read_text()
    netlist = build / "fostr__schmitt_buf_1.spice"
    netlist.write_text(run.with_width(text, "{" + run.PARAMETER + "}", buffer))
    study = run.run_corner(corner, netlist, run.instance_nodes(text, buffer), build / "study", CROSSCHECK_WIDTHS_NM)

    inverter = CASES / "inverter_drawn.spice"
    for entry in study:
        width = entry["width_nm"]
        rise_slow, fall_slow = separate_delays(width, 10, build / f"separate_w{width}_10ns", inverter)
        rise_fast, fall_fast = separate_delays(width, 0.1, build / f"separate_w{width}_0p1ns", inverter)
        pairs = [(entry["rise_10ns_ns"] * 1e-9, rise_slow, entry["fall_10ns_ns"] * 1e-9, fall_slow),
                 (entry["rise_fast_ps"] * 1e-12, rise_fast, entry["fall_fast_ps"] * 1e-12, fall_fast)]
        for study_rise, separate_rise, study_fall, separate_fall in pairs:
            print(f"w {width} nm: study rise {study_rise * 1e12:.2f} ps fall {study_fall * 1e12:.2f} ps, "
                  f"separate rise {separate_rise * 1e12:.2f} ps fall {separate_fall * 1e12:.2f} ps")
            if abs(separate_rise - separate_fall) <= 2 * TOLERANCE_S:
                pytest.fail(f"w {width} nm: rise and fall differ by under {2 * TOLERANCE_S * 1e12:g} ps, "
                            "so the check cannot tell them apart")
            assert study_rise == pytest.approx(separate_rise, abs=TOLERANCE_S)
            assert study_fall == pytest.approx(separate_fall, abs=TOLERANCE_S)
