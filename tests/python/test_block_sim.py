import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import pytest

from conftest import patched_copy, routed_file

REPOSITORY = Path(__file__).resolve().parents[2]
TESTBENCH = REPOSITORY / "tests" / "block" / "frontend_tb.v"
RTL = REPOSITORY / "block" / "frontend.v"
CASES = REPOSITORY / "tests" / "cases" / "block_sim"
FOSTR_MODELS = [REPOSITORY / "verilog" / f"fostr__{name}.v" for name in ("schmitt_buf_1", "schmitt_inv_1")]
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
SUMMARY = re.compile(r"^frontend_tb: (\d+) checks, (\d+) errors$", re.MULTILINE)
CHECKS = 414

WRONG_DESIGNS = {
    "level_one_flop.patch": "level taken after one flop",
    "rise_fall_swapped.patch": "rise and fall swapped",
    "reset_one_edge.patch": "reset synchroniser released after one edge",
    "reset_synchronous.patch": "line flops reset synchronously",
}


class Result(NamedTuple):
    status: int
    checks: int
    errors: int
    log: str


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def simulate(folder, design, kit=False):
    sources = [TESTBENCH, *FOSTR_MODELS]
    options = []
    if kit:
        sources += [KIT_MODELS / "primitives.v", KIT_MODELS / "sky130_fd_sc_hd.v"]
        options += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    sources.append(design)
    for source in sources:
        if not source.is_file():
            pytest.fail(f"{source} is missing")

    # the Schmitt cells' delays are in specify blocks, which Icarus ignores without -gspecify.
    # The timescale warning is off because the block has none and takes the models' 1 ns.
    image = folder / "frontend_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2005", "-gspecify", "-Ttyp", "-Wall", "-Wno-timescale", *options,
         "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert compiled.stdout + compiled.stderr == "", f"iverilog warned:\n{compiled.stdout}{compiled.stderr}"

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=60, cwd=folder)
    log = run.stdout + run.stderr
    summaries = SUMMARY.findall(run.stdout)
    assert len(summaries) == 1, f"expected one summary line, vvp exited with {run.returncode}:\n{log}"
    checks, errors = map(int, summaries[0])
    return Result(run.returncode, checks, errors, log)


def assert_passes(result):
    assert result.errors == 0, result.log
    assert result.status == 0, result.log
    assert result.checks == CHECKS, result.log


# the block as written and as routed

def test_rtl_passes(tmp_path):
    assert_passes(simulate(tmp_path, RTL))


def test_routed_netlist_passes(tmp_path):
    assert_passes(simulate(tmp_path, routed_file("6_final.v"), kit=True))


# wrong designs that the testbench must reject

def test_every_wrong_design_is_listed():
    assert sorted(path.name for path in CASES.iterdir()) == sorted(WRONG_DESIGNS)


@pytest.mark.parametrize("name", sorted(WRONG_DESIGNS), ids=lambda name: name.removesuffix(".patch"))
def test_wrong_design_is_caught(tmp_path, name):
    result = simulate(tmp_path, patched_copy(RTL, CASES / name, tmp_path, "block/frontend.v"))
    assert result.checks == CHECKS, result.log
    assert result.errors > 0, f"{WRONG_DESIGNS[name]} passed the testbench:\n{result.log}"
    assert result.status != 0, f"{result.errors} errors, but vvp exited with 0:\n{result.log}"
