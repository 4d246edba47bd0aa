import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "build" / "cmake" / "fostr-layout"
CELL = "fostr__schmitt_inv_1"


def layout(folder, *arguments):
    if not TOOL.is_file():
        pytest.fail(f"{TOOL} is not built; run make layout first")
    return subprocess.run([str(TOOL), "--out", str(folder), *arguments, CELL], capture_output=True, text=True,
                          timeout=60)


def lef_size(folder):
    for line in (folder / "lef" / f"{CELL}.lef").read_text().splitlines():
        if line.strip().startswith("SIZE"):
            return line.split()[1]
    pytest.fail("no SIZE in the LEF")


def test_size_override_reaches_the_layout(tmp_path):
    plain = layout(tmp_path / "plain")
    longer = layout(tmp_path / "longer", "--size", "mn1.length=800")
    assert plain.returncode == 0 and longer.returncode == 0, plain.stderr + longer.stderr
    assert (lef_size(tmp_path / "plain"), lef_size(tmp_path / "longer")) == ("4.140", "5.060")


@pytest.mark.parametrize("setting, message", [
    ("mn9.width=500", "no size named mn9.width"),
    ("mn1.width=5x0", "usage"),
    ("mn1.width=", "usage"),
    ("mn1.width", "usage"),
    ("mn1.width=700", "wider than one finger"),
])
def test_bad_size_settings_fail(tmp_path, setting, message):
    run = layout(tmp_path, "--size", setting)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "gds" / f"{CELL}.gds").exists()


def test_size_without_value_fails(tmp_path):
    run = subprocess.run([str(TOOL), "--out", str(tmp_path), "--size"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 2 and "usage" in run.stderr
