import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "gates2spice.py"
CASES = ROOT / "tests" / "cases" / "gates2spice"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run(netlist, output, ports=("clk", "rstn", "q", "y"), top="tiny", cells=CASES / "cells.spice"):
    command = [sys.executable, str(SCRIPT), str(netlist), str(output), "--cells", str(cells),
               "--top", top, "--ports", *ports]
    return subprocess.run(command, capture_output=True, text=True)


def test_known_answer(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run(CASES / "tiny.v", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "tiny.spice").read_text()


def test_port_order_follows_request(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run(CASES / "tiny.v", output, ports=("y", "q", "rstn", "clk"))
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[0] == ".subckt tiny y q rstn clk vdd vss"


def test_supplies_tied_by_pin_name(tmp_path):
    output = tmp_path / "tiny.spice"
    assert run(CASES / "tiny.v", output).returncode == 0
    flop = next(line for line in output.read_text().splitlines() if line.startswith("X_3_"))
    # CLK D RESET_B VGND VNB VPB VPWR Q
    assert flop.split()[1:9] == ["clk", "vdd", "rstn", "vss", "vss", "vdd", "vdd", "q_0"]


@pytest.mark.parametrize("case, message", [
    ("missing_cell.v", r"cell sky130_fd_sc_hd__inv_8 .* not in the cell library"),
    ("garbled.v", r"unbalanced parentheses|cannot read"),
    ("unknown_pin.v", r"pin Z is not a pin of sky130_fd_sc_hd__inv_1"),
    ("assign.v", r"aliased nets"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, case, message):
    output = tmp_path / "out.spice"
    output.write_text("stale\n")
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not output.exists()


def test_wrong_port_list_fails(tmp_path):
    result = run(CASES / "tiny.v", tmp_path / "out.spice", ports=("clk", "rstn", "y"))
    assert result.returncode != 0
    assert "differ from the requested" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(CASES / "absent.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.skipif(not KIT_SPICE.exists(), reason="kit SPICE library not installed")
def test_kit_flop_pin_order(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run(CASES / "tiny.v", output, cells=KIT_SPICE)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "tiny.spice").read_text()


def test_net_cap_one_capacitor_a_signal_net(tmp_path):
    output = tmp_path / "tiny.spice"
    command_ok = run(CASES / "tiny.v", output)
    assert command_ok.returncode == 0, command_ok.stderr
    plain = output.read_text().splitlines()
    command = [sys.executable, str(SCRIPT), str(CASES / "tiny.v"), str(output), "--cells", str(CASES / "cells.spice"),
               "--top", "tiny", "--ports", "clk", "rstn", "q", "y", "--net-cap", "10f"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    caps = [line.split() for line in lines if line.startswith("cnet_")]
    nodes = {word for line in plain if line.startswith("X") for word in line.split()[1:-1]} - {"vdd", "vss"}
    assert sorted(c[1] for c in caps) == sorted(nodes)
    assert all(c[2] == "vss" and c[3] == "10f" for c in caps)
    assert lines[-1] == ".ends"
    assert [line for line in lines if not line.startswith(("cnet_", "*"))] == plain


def test_net_cap_garbled_value_fails(tmp_path):
    output = tmp_path / "tiny.spice"
    command = [sys.executable, str(SCRIPT), str(CASES / "tiny.v"), str(output), "--cells", str(CASES / "cells.spice"),
               "--top", "tiny", "--ports", "clk", "rstn", "q", "y", "--net-cap", "ten"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a capacitance" in result.stderr
    assert not output.exists()


def run_cell_cap(output, value, cells=CASES / "cells_bodies.spice"):
    command = [sys.executable, str(SCRIPT), str(CASES / "tiny.v"), str(output), "--cells", str(cells),
               "--top", "tiny", "--ports", "clk", "rstn", "q", "y", "--cell-cap", value]
    return subprocess.run(command, capture_output=True, text=True)


def test_cell_cap_copies_each_used_cell_with_its_internal_nodes(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run_cell_cap(output, "2f")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    blocks = dict(re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, flags=re.S | re.M))
    assert set(blocks) == {"tiny", "capcell_inv_1", "capcell_nand2_1", "capcell_dfrtp_1"}
    caps = {cell: sorted(line.split()[1] for line in body.splitlines() if line.startswith("cint"))
            for cell, body in blocks.items()}
    assert caps["capcell_inv_1"] == []
    assert caps["capcell_nand2_1"] == ["a_n1#"]
    assert caps["capcell_dfrtp_1"] == ["a_m#", "a_s#"]
    assert all(line.split()[2:] == ["VGND", "2f"] for body in blocks.values()
               for line in body.splitlines() if line.startswith("cint"))
    top_cells = [line.split()[-1] for line in blocks["tiny"].splitlines() if line.startswith("X")]
    assert sorted(set(top_cells)) == ["capcell_dfrtp_1", "capcell_inv_1", "capcell_nand2_1"]


def test_cell_cap_cell_without_body_fails(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run_cell_cap(output, "2f", cells=CASES / "cells.spice")
    assert result.returncode == 1
    assert "gates2spice:" in result.stderr
    assert not output.exists()


def test_cell_cap_garbled_value_fails(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run_cell_cap(output, "2 fF")
    assert result.returncode == 1
    assert "not a capacitance" in result.stderr
