import subprocess
import sys
from pathlib import Path

import pytest

from conftest import patched_copy, routed_file

REPOSITORY = Path(__file__).resolve().parents[2]
CHECK = REPOSITORY / "block" / "check_ports.py"
CASES = REPOSITORY / "tests" / "cases" / "block_ports"
PORTS = [f"line[{bit}]" for bit in range(8)] + ["rst_n"]
INSTANCES = [f"\\g_line[{bit}].u_line_buf" for bit in range(8)] + ["u_rst_inv", "u_rst_buf"]


# each case but the healthy netlist is a patch of it, applied to a copy named as the case
def case(name, folder):
    patch = CASES / name.replace(".v", ".patch")
    if not patch.is_file():
        return CASES / name
    return patched_copy(CASES / "healthy.v", patch, folder, name)


def check(*arguments):
    return subprocess.run([sys.executable, str(CHECK), *map(str, arguments)], capture_output=True, text=True,
                          timeout=60)


def verdicts(run):
    rows = {}
    for line in run.stdout.splitlines():
        if line.startswith("instance "):
            continue
        port, verdict, detail = line.split(maxsplit=2)
        rows[port] = (verdict, detail)
    assert list(rows) == PORTS, run.stdout
    return rows


def instance_verdicts(run):
    rows = {}
    for line in run.stdout.splitlines():
        if line.startswith("instance "):
            _, name, verdict, detail = line.split(maxsplit=3)
            rows[name] = (verdict, detail)
    assert list(rows) == INSTANCES, run.stdout
    return rows


# passing netlists

def test_healthy_netlist_passes():
    run = check(CASES / "healthy.v")
    assert run.returncode == 0, run.stdout + run.stderr
    rows = verdicts(run)
    for bit in range(8):
        assert rows[f"line[{bit}]"] == ("pass", f"\\g_line[{bit}].u_line_buf  fostr__schmitt_buf_1 A")
    assert rows["rst_n"] == ("pass", "u_rst_inv fostr__schmitt_inv_1 A")
    assert {verdict for verdict, _ in instance_verdicts(run).values()} == {"pass"}
    assert run.stderr == ""


def test_assign_aliases_are_followed(tmp_path):
    run = check(case("alias.v", tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    rows = verdicts(run)
    assert rows["line[2]"] == ("pass", "\\g_line[2].u_line_buf  fostr__schmitt_buf_1 A through line_in2")
    assert rows["rst_n"] == ("pass", "u_rst_inv fostr__schmitt_inv_1 A through rst_pad, rst_pad_b")


# a reader that took the scalar \line[0] for the port bit would count its inverter and tie cell as loads
def test_escaped_scalar_is_not_the_port_bit(tmp_path):
    run = check(case("escaped_scalar_extra.v", tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert verdicts(run)["line[0]"] == ("pass", "\\g_line[0].u_line_buf  fostr__schmitt_buf_1 A")


# failing netlists: the faulty port fails and every other port still passes

@pytest.mark.parametrize("name, port, detail", [
    ("kit_buffer_line3.v", "line[3]", "input4 sky130_fd_sc_hd__buf_1 A, expected one load fostr__schmitt_buf_1 A"),
    ("two_loads_line5.v", "line[5]",
     "2 loads: \\g_line[5].u_line_buf  fostr__schmitt_buf_1 A, _18_ sky130_fd_sc_hd__inv_1 A"),
    ("rst_n_unloaded.v", "rst_n", "no load"),
    ("rst_n_wrong_master.v", "rst_n", "u_rst_inv fostr__schmitt_buf_1 A, expected one load fostr__schmitt_inv_1 A"),
    ("line0_output_pin.v", "line[0]", "\\g_line[0].u_line_buf  fostr__schmitt_buf_1 X"),
    ("escaped_scalar_instead.v", "line[0]", "no load"),
    ("shorted_to_output.v", "line[6]", "shorted to port level[1]"),
])
def test_faulty_port_fails(tmp_path, name, port, detail):
    run = check(case(name, tmp_path))
    assert run.returncode == 1, run.stdout + run.stderr
    rows = verdicts(run)
    verdict, found = rows.pop(port)
    assert verdict == "FAIL"
    assert found.startswith(detail), found
    assert {verdict for verdict, _ in rows.values()} == {"pass"}


# a Fostr instance that the flow removed or swapped fails, though every port still passes
@pytest.mark.parametrize("name, detail", [
    ("rst_buf_removed.v", "missing, expected fostr__schmitt_buf_1"),
    ("rst_buf_kit_master.v", "sky130_fd_sc_hd__buf_1, expected fostr__schmitt_buf_1"),
])
def test_lost_fostr_instance_fails(tmp_path, name, detail):
    run = check(case(name, tmp_path))
    assert run.returncode == 1, run.stdout + run.stderr
    assert {verdict for verdict, _ in verdicts(run).values()} == {"pass"}
    rows = instance_verdicts(run)
    assert rows.pop("u_rst_buf") == ("FAIL", detail)
    assert {verdict for verdict, _ in rows.values()} == {"pass"}


# netlists that cannot be judged

@pytest.mark.parametrize("name, message", [
    ("absent.v", "absent.v: cannot read the netlist"),
    ("no_module.v", "no_module.v: no module"),
    ("garbled.v", "garbled.v:59: cannot parse: expected ')', found '.'"),
    ("port_absent.v", "port_absent.v: rst_n is not a port"),
    ("bus_too_narrow.v", "bus_too_narrow.v: line[7] is not a bit of the input line"),
    ("concatenation.v", "concatenation.v:59: concatenation on pin B of _17_"),
    ("positional.v", "positional.v:58: positional connection on _17_"),
    ("second_module.v", "second_module.v:69: a second module"),
    ("undeclared_net.v", "undeclared_net.v:27: net clknet_0_clk is not declared"),
])
def test_unjudged_netlist_exits_2(tmp_path, name, message):
    run = check(case(name, tmp_path))
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout == ""
    assert message in run.stderr


def test_folder_instead_of_netlist_exits_2():
    run = check(CASES)
    assert run.returncode == 2 and "cannot read the netlist" in run.stderr


def test_netlist_that_is_not_text_exits_2(tmp_path):
    netlist = tmp_path / "latin1.v"
    netlist.write_bytes((CASES / "healthy.v").read_bytes().replace(b"frontend after", b"frontend \xe0 after"))
    run = check(netlist)
    assert run.returncode == 2 and "cannot read the netlist" in run.stderr


def test_no_netlist_argument_exits_2():
    run = check()
    assert run.returncode == 2 and "usage" in run.stderr


# the routed block

def test_routed_frontend_passes():
    run = check(routed_file("6_final.v"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert {verdict for verdict, _ in verdicts(run).values()} == {"pass"}
    assert {verdict for verdict, _ in instance_verdicts(run).values()} == {"pass"}
