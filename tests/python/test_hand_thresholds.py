import json
import re
import subprocess
from pathlib import Path

import pytest

import study_modules

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases" / "hand_thresholds"
TOOL = REPOSITORY / "build" / "cmake" / "fostr-thresholds"
CORNERS = [
    {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
    {"name": "fs_025C_1v80", "process": "fs", "vdd": 1.8, "temp": 25},
]


run = study_modules.load("hand_thresholds")


# two-point fit, worked by hand

@pytest.mark.parametrize("points, vt, k", [
    # K = 200 uA/V², VT = 0.5 V: 200u * 0.5² = 50 uA, 200u * 0.8² = 128 uA
    ([(1.0, 50e-6), (1.3, 128e-6)], 0.5, 200e-6),
    ([(1.3, 128e-6), (1.0, 50e-6)], 0.5, 200e-6),
    # K = 40 uA/V², VT = 0.8 V: 40u * 0.2² = 1.6 uA, 40u * 0.5² = 10 uA
    ([(1.0, 1.6e-6), (1.3, 10e-6)], 0.8, 40e-6),
    ([(1.3, 10e-6), (1.0, 1.6e-6)], 0.8, 40e-6),
])
def test_fit_recovers_the_square_law(points, vt, k):
    fitted = run.fit(points)
    assert fitted.vt == pytest.approx(vt, rel=1e-12)
    assert fitted.k == pytest.approx(k, rel=1e-12)


def test_fit_takes_a_current_that_barely_rises():
    fitted = run.fit([(1.3, 50.5e-6), (1.0, 50e-6)])
    assert fitted.k > 0 and fitted.vt < 1.0


@pytest.mark.parametrize("points, message", [
    ([(1.0, 50e-6), (1.3, 50e-6)], "does not rise"),
    ([(1.3, 50e-6), (1.0, 50e-6)], "does not rise"),
    ([(1.0, 128e-6), (1.3, 50e-6)], "does not rise"),
    ([(1.3, 50e-6), (1.0, 128e-6)], "does not rise"),
    ([(1.0, 0.0), (1.3, 128e-6)], "not positive"),
    ([(1.0, -50e-6), (1.3, 128e-6)], "not positive"),
    ([(1.0, float("nan")), (1.3, 128e-6)], "not positive"),
    ([(1.0, 50e-6), (1.0, 128e-6)], "both bias points"),
])
def test_fit_refuses_currents_that_do_not_rise(points, message):
    with pytest.raises(run.StudyError, match=message):
        run.fit(points)


@pytest.mark.parametrize("bias, vdd", [((1.0, 1.3), 1.6), ((1.0, 1.6), 1.6), ((0.01, 1.3), 1.6)])
def test_bias_within_supply_is_taken(bias, vdd):
    run.check_bias(bias, vdd)


@pytest.mark.parametrize("bias, vdd, message", [
    ((1.0, 1.61), 1.6, "outside"),
    ((1.61, 1.0), 1.6, "outside"),
    ((0.0, 1.3), 1.6, "outside"),
    ((1.3, 1.3), 1.6, "two different"),
])
def test_bias_outside_supply_is_refused(bias, vdd, message):
    with pytest.raises(run.StudyError, match=message):
        run.check_bias(bias, vdd)


# ngspice values

def test_values_are_read_in_volts():
    values = run.read_values(CASES / "values_good.csv", CORNERS)
    assert values["tt_025C_1v80"]["vplus"] == pytest.approx(1.08)
    assert values["tt_025C_1v80"]["vminus"] == pytest.approx(0.72)
    assert values["fs_025C_1v80"]["vplus"] == pytest.approx(1.125)
    assert values["fs_025C_1v80"]["vminus"] == pytest.approx(0.675)


@pytest.mark.parametrize("name, message", [
    ("values_bad_number.csv", r":3: cannot parse the value '0.6x25'"),
    ("values_short_line.csv", r":4: expected 5 fields"),
    ("values_no_header.csv", r":1: expected the header"),
    ("values_missing_corner.csv", r"no inv_vminus at fs_025C_1v80"),
    ("values_twice.csv", r":6: inv_vplus at tt_025C_1v80 appears twice"),
    ("values_schematic.csv", r"'schematic' netlist"),
    ("values_volts.csv", r"unit 'V'"),
    ("values_absent.csv", r"cannot read the ngspice values"),
])
def test_bad_values_are_refused(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_values(CASES / name, CORNERS)


def test_missing_values_fail_the_study_before_any_run(tmp_path, capsys):
    status = run.main(["--values", str(CASES / "values_absent.csv"), "--build", str(tmp_path)])
    assert status == 2
    assert "values_absent.csv: cannot read the ngspice values" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# schematic

def test_sizes_are_read_from_a_drawn_schematic():
    devices = {device.name: device for device in run.read_devices(CASES / "schematic_drawn.spice")}
    assert list(devices) == ["MN1", "MN2", "MN3", "MP1", "MP2", "MP3"]
    assert (devices["MN1"].width, devices["MN1"].length, devices["MN1"].multiplier) == (0.65, 0.4, 2)
    assert (devices["MP1"].width, devices["MP1"].length, devices["MP1"].multiplier) == (0.955, 0.15, 2)
    assert devices["MN3"].multiplier == 1
    assert {device.polarity for name, device in devices.items() if name.startswith("MP")} == {"p"}


@pytest.mark.parametrize("name, message", [
    ("schematic_no_mp3.spice", "lacks MP3"),
    ("schematic_no_length.spice", "MN2 lacks l="),
    ("schematic_mn3_gate_on_a.spice", "MN3 connects vpwr/a/nstack"),
    ("schematic_mp1_nfet.spice", "MP1 uses sky130_fd_pr__nfet_01v8"),
    ("schematic_absent.spice", "cannot read the schematic"),
])
def test_bad_schematics_are_refused(name, message):
    with pytest.raises(run.StudyError, match=message):
        run.read_devices(CASES / name)


# deck and printed values

def test_p_device_gate_sits_below_vdd_and_drain_at_ground():
    [device] = [device for device in run.read_devices(CASES / "schematic_drawn.spice") if device.name == "MP3"]
    gate, drain, instance = run.device_lines(device, 1.3, 1.8)
    assert gate == "vg_mp3_1300mv g_mp3_1300mv 0 0.5"
    assert drain == "vd_mp3_1300mv d_mp3_1300mv 0 0"
    assert instance == ("xmp3_1300mv d_mp3_1300mv g_mp3_1300mv vpwr vpwr "
                        "sky130_fd_pr__pfet_01v8_hvt w=0.445 l=1.545 m=1")


def test_garbled_printed_value_is_refused(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("i(vd_mn1_1000mv) = -4.6e-05\ni(vd_mn1_1300mv) = -1.2e-04junk\n")
    with pytest.raises(run.StudyError, match=":2: cannot parse"):
        run.read_printed(path)


# hand-value tool

def test_tool_input_holds_exactly_the_tool_keys():
    fits = {name: run.Fit(0.5 + index / 100, (index + 1) * 1e-5)
            for index, name in enumerate(["MN1", "MN2", "MN3", "MP1", "MP2", "MP3"])}
    lines = run.tool_input(1.8, fits).splitlines()
    assert lines == [
        "vdd = 1.8",
        "mn1.vt = 0.5", "mn1.k = 1e-05",
        "mn2.vt = 0.51",
        "mn3.vt = 0.52", "mn3.k = 3e-05",
        "mp1.vt = 0.53", "mp1.k = 4e-05",
        "mp2.vt = 0.54",
        "mp3.vt = 0.55", "mp3.k = 6e-05",
    ]


def test_tool_output_is_read():
    assert run.hand_values(CASES / "tool_fixed.sh", CASES / "values_good.csv") == (1.125, 0.675)


@pytest.mark.parametrize("tool, message", [
    ("tool_past_limit.sh", "past a validity limit of the derivation: error: vplus 1.91 V is above vdd"),
    ("tool_bad_input.sh", "the input was refused: error: .*unknown key mn4.vt"),
    ("tool_garbled.sh", "cannot parse the output line 'vminus = about 0.7'"),
    ("tool_no_vminus.sh", "expected vplus and vminus"),
    ("tool_absent.sh", "cannot run"),
])
def test_tool_failure_fails_the_study(tool, message, tmp_path):
    path = tmp_path / "square_law.txt"
    path.write_text("vdd = 1.8\n")
    with pytest.raises(run.StudyError, match=message):
        run.hand_values(CASES / tool, path)


def test_built_tool_takes_the_study_input(tmp_path):
    fits = {"MN1": run.Fit(0.55, 229e-6), "MN2": run.Fit(0.547, 118e-6), "MN3": run.Fit(0.514, 147e-6),
            "MP1": run.Fit(0.77, 290e-6), "MP2": run.Fit(0.804, 139e-6), "MP3": run.Fit(0.865, 38.8e-6)}
    path = tmp_path / "square_law.txt"
    path.write_text("# tt_025C_1v80\n" + run.tool_input(1.8, fits))
    vplus, vminus = run.hand_values(TOOL, path)
    assert 0 < vminus < vplus < 1.8


def test_built_tool_refusal_fails_the_study(tmp_path):
    path = tmp_path / "square_law.txt"
    path.write_text("vdd = 1.8\nmn1.vt = 0.55\n")
    with pytest.raises(run.StudyError, match="the input was refused"):
        run.hand_values(TOOL, path)


def test_built_tool_limit_fails_the_study(tmp_path):
    # bn = 0.01, so V+ = (1.8 + 0.531 - 0.4 + 0.1 * 0.5) / 1.1 = 1.8009 V, above VDD
    fits = {"MN1": run.Fit(0.5, 1e-6), "MN2": run.Fit(0.531, 50e-6), "MN3": run.Fit(0.4, 100e-6),
            "MP1": run.Fit(0.5, 225e-6), "MP2": run.Fit(0.45, 100e-6), "MP3": run.Fit(0.4, 100e-6)}
    path = tmp_path / "square_law.txt"
    path.write_text(run.tool_input(1.8, fits))
    with pytest.raises(run.StudyError, match="past a validity limit .*V\\+ = 1.8009"):
        run.hand_values(TOOL, path)


# fitted VT against the model's own threshold, one short ngspice run

def test_fitted_vt_is_near_the_bsim_vth(tmp_path):
    devices = [device for device in run.read_devices(REPOSITORY / "cells" / "fostr__schmitt_inv_1.spice")
               if device.name in ("MN1", "MP1")]
    results = run.run_corner(CORNERS[0], devices, run.BIAS_V, tmp_path)
    for name in ("MN1", "MP1"):
        vt = results[name]["fit"].vt
        for vth in results[name]["vth"]:
            # a factor of 2 or a lost sign puts VT at least 0.27 V away
            assert abs(vt - vth) < 0.15, f"{name}: fitted VT {vt:.4f} V against vth {vth:.4f} V"


# driver with a stand-in for ngspice

SQUARE_LAW = {"mn1": (0.5, 200e-6), "mn2": (0.52, 100e-6), "mn3": (0.48, 150e-6),
              "mp1": (0.75, 280e-6), "mp2": (0.78, 130e-6), "mp3": (0.85, 40e-6)}


def fake_ngspice(monkeypatch, status=0, drop=None):
    decks = []
    real_run = subprocess.run

    def fake_run(command, **options):
        if command[0] != "ngspice":
            return real_run(command, **options)
        folder = Path(options["cwd"])
        deck = (folder / command[-1]).read_text()
        decks.append(deck)
        assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()
        lines = []
        for device, millivolts in re.findall(r"i\(vd_(\w+?)_(\d+)mv\)", deck):
            vt, k = SQUARE_LAW[device]
            current = k * (int(millivolts) / 1000 - vt) ** 2
            lines.append(f"i(vd_{device}_{millivolts}mv) = {-current if device.startswith('mn') else current:.10e}")
        for vector, device in re.findall(r"(@m\.x(\w+?)_\d+mv\.\S+?\[vth\])", deck):
            lines.append(f"{vector} = {SQUARE_LAW[device][0] + 0.05:.10e}")
        if drop is not None:
            lines = [line for line in lines if not line.startswith(drop)]
        if status == 0:
            (folder / "values.txt").write_text("\n".join(lines) + "\n")
        return subprocess.CompletedProcess(command, status)

    monkeypatch.setattr(subprocess, "run", fake_run)
    return decks


def driver(tmp_path, tool="tool_fixed.sh", values="values_good.csv"):
    return run.main(["--limits", str(CASES / "limits.toml"), "--values", str(CASES / values),
                     "--tool", str(CASES / tool), "--build", str(tmp_path), "--jobs", "1"])


def test_driver_fits_every_device_and_prints_the_table(monkeypatch, tmp_path, capsys):
    decks = fake_ngspice(monkeypatch)
    assert driver(tmp_path) == 0
    assert len(decks) == 2
    assert any(re.search(r"^\.lib \S+ fs$", deck, re.MULTILINE) for deck in decks)

    written = dict(line.split(" = ") for line in (tmp_path / "fs_025C_1v80" / "square_law.txt").read_text().splitlines()
                   if not line.startswith("#"))
    assert list(written) == list(run.TOOL_KEYS)
    for device, (vt, k) in SQUARE_LAW.items():
        assert float(written[f"{device}.vt"]) == pytest.approx(vt, rel=1e-8)
        if f"{device}.k" in written:
            assert float(written[f"{device}.k"]) == pytest.approx(k, rel=1e-8)

    output = capsys.readouterr().out
    # hand 1.125 and 0.675 from the stand-in tool, ngspice 0.6 and 0.4 of 1.8 V at tt
    assert re.search(r"tt_025C_1v80 .* 1\.1250 +1\.0800 +\+45\.0 +0\.6750 +0\.7200 +-45\.0$", output, re.MULTILINE)
    assert re.search(r"fs_025C_1v80 +MP3 +0\.8500 +0\.9000 +0\.9000 +-50\.0 +-50\.0$", output, re.MULTILINE)
    summary = json.loads((tmp_path / "results.json").read_text())
    assert [row["corner"] for row in summary["rows"]] == ["tt_025C_1v80", "fs_025C_1v80"]
    report = (tmp_path / "table.rst").read_text()
    assert ".. list-table:: Hand values against ngspice" in report
    assert "   * - tt_025C_1v80\n     - 1.80\n     - 1.1250\n     - 1.0800\n     - +45.0\n" in report
    assert ".. list-table:: Fitted VT against the BSIM vth at fs_025C_1v80" in report


@pytest.mark.parametrize("status, drop, message", [
    (1, None, "ngspice exited with 1"),
    (3, None, "ngspice exited with 3"),
    (0, "@m.xmp2_1300mv", "ngspice printed no @m.xmp2_1300mv"),
    (0, "i(vd_mn3_1000mv)", "ngspice printed no i(vd_mn3_1000mv)"),
])
def test_driver_fails_on_a_broken_run(monkeypatch, tmp_path, capsys, status, drop, message):
    fake_ngspice(monkeypatch, status, drop)
    assert driver(tmp_path) == 2
    errors = capsys.readouterr().err
    assert "tt_025C_1v80" in errors and "fs_025C_1v80" in errors
    assert message in errors


@pytest.mark.parametrize("tool, message", [
    ("tool_past_limit.sh", "past a validity limit"),
    ("tool_bad_input.sh", "the input was refused"),
    ("tool_absent.sh", "cannot run"),
])
def test_driver_fails_when_the_tool_fails(monkeypatch, tmp_path, capsys, tool, message):
    fake_ngspice(monkeypatch)
    assert driver(tmp_path, tool=tool) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "table.txt").exists()
