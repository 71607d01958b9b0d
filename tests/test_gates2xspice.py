import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
import gates2xspice  # noqa: E402

SCRIPT = ROOT / "rtl" / "gates2xspice.py"
CASES = ROOT / "tests" / "cases" / "gates2xspice"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PERIOD = 1 / 600e3


def run(netlist, output, ports=("clk", "rstn", "y"), top="shift"):
    command = [sys.executable, str(SCRIPT), str(netlist), str(output), "--top", top, "--ports", *ports]
    return subprocess.run(command, capture_output=True, text=True)


def liberty_functions():
    functions, cell = {}, None
    for line in LIBERTY.read_text().splitlines():
        match = re.match(r'\s*cell \("sky130_fd_sc_hd__(\w+)"\)', line)
        if match:
            cell = match.group(1)
        match = re.match(r'\s*function : "(.*)";', line)
        if match and cell in gates2xspice.CELLS and cell not in functions:
            functions[cell] = match.group(1)
    return functions


def evaluate_table(cell, values):
    output, body = gates2xspice.CELLS[cell]
    nets = dict(values)
    for model, inputs, out in body:
        bits = [nets[name] for name in inputs]
        nets[out] = {"d_inverter": lambda b: not b[0], "d_buffer": lambda b: b[0],
                     "d_and": all, "d_nand": lambda b: not all(b), "d_or": any,
                     "d_nor": lambda b: not any(b), "d_xor": lambda b: b[0] != b[1],
                     "d_xnor": lambda b: b[0] == b[1]}[model](bits)
    return nets[output]


def evaluate_liberty(function, values):
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(text, {}, dict(values)))


def test_each_gate_cell_matches_the_kit_liberty():
    functions = liberty_functions()
    combinational = [c for c in gates2xspice.CELLS if c != "dfrtp_1"]
    assert set(combinational) <= set(functions), set(combinational) - set(functions)
    for cell in combinational:
        _, body = gates2xspice.CELLS[cell]
        pins = sorted({p for _, ins, _ in body for p in ins if not p.startswith("~")})
        for bits in itertools.product([False, True], repeat=len(pins)):
            values = dict(zip(pins, bits))
            assert evaluate_table(cell, values) == evaluate_liberty(functions[cell], values), (cell, values)


def test_shift_register_rises_on_the_second_rising_clock_edge(tmp_path):
    logic = tmp_path / "shift.spice"
    result = run(CASES / "shift.v", logic)
    assert result.returncode == 0, result.stderr
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""shift register of XSPICE gates
.param vdd=1.8
.include {logic}
vclk clk 0 pulse(0 {{vdd}} {PERIOD / 4} 1n 1n {PERIOD / 2} {PERIOD})
vrst rstn 0 pwl(0 0 {1.5 * PERIOD} 0 {1.5 * PERIOD + 1e-9} {{vdd}})
xs clk rstn y vdd 0 shift
.control
tran 10n {6 * PERIOD}
wrdata {tmp_path / 'out.txt'} v(y)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, check=True)
    data = np.loadtxt(tmp_path / "out.txt")
    rise = data[np.argmax(data[:, 1] > 0.9), 0]
    # clk rises at (k + 1/4) periods: the edges after reset are at 2.25 and 3.25 periods
    assert rise == pytest.approx(3.25 * PERIOD, abs=5e-9)
    assert data[:, 1].max() == pytest.approx(1.8, abs=1e-3)


def test_output_of_the_real_sequencer_has_the_transistor_netlists_ports(tmp_path):
    netlist = ROOT / "build" / "seq" / "seq.v"
    if not netlist.exists():
        pytest.fail("build/seq/seq.v is missing: run make netlists")
    output = tmp_path / "seq.spice"
    result = run(netlist, output, ports=("clk", "rstn", "bias_en", "int_rst", "clk_en", "ready"), top="seq")
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[0] == ".subckt seq clk rstn bias_en int_rst clk_en ready vdd vss"


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", r"nand4_4 .* has no logic function"),
    ("wrong_pin.v", r"do not fit"),
    ("garbled.v", r"unbalanced parentheses|cannot read"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, case, message):
    output = tmp_path / "out.spice"
    output.write_text("stale\n")
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
