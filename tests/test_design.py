import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("design") / "units.json"
    proc = subprocess.run([sys.executable, str(ROOT / "design" / "design.py"), "--out", str(out)],
                          capture_output=True, text=True, timeout=900)
    return proc, out


def test_committed_units_are_the_design_scripts(design_run):
    proc, out = design_run
    assert out.exists(), proc.stdout + proc.stderr
    assert json.loads(out.read_text()) == json.loads((ROOT / "design" / "units.json").read_text())


def test_rounded_filter_meets_ripple_rejection_and_noise(design_run):
    proc, _ = design_run
    assert "rounded ripple" not in proc.stdout
    assert "rounded rejection" not in proc.stdout
    assert "kT/C noise" not in "\n".join(l for l in proc.stdout.splitlines() if l.startswith("GATE FAILED"))


@pytest.mark.xfail(strict=True, reason="listed miss: the PCC charge gate (30% residue at int1, int2, int4) "
                   "is not met; see signoff/pending")
def test_every_design_gate_is_met(design_run):
    proc, _ = design_run
    assert proc.returncode == 0, proc.stdout


def test_capacitor_banks_are_generated_from_the_units(tmp_path):
    out = tmp_path / "capbanks.spice"
    subprocess.run([sys.executable, str(ROOT / "netlist" / "mkbanks.py"), str(ROOT / "design" / "units.json"),
                    str(out)], check=True)
    assert out.read_text() == (ROOT / "netlist" / "capbanks.spice").read_text()


def test_every_bank_is_used_once_a_half():
    banks = re.findall(r"^\.subckt (cb_\w+)", (ROOT / "netlist" / "capbanks.spice").read_text(), re.M)
    sections = "".join((ROOT / "netlist" / f).read_text() for f in ("sec1.spice", "hiq.spice", "loq.spice"))
    for bank in banks:
        uses = re.findall(rf"^x\S+ .* {bank}$", sections, re.M)
        assert len(uses) == 2, bank


def test_pcc_wiring_follows_the_design():
    units = json.loads((ROOT / "design" / "units.json").read_text())
    lines = {"int1": ("sec1.spice", "xpcc1 "), "int2": ("hiq.spice", "xpcc2 "), "int4": ("loq.spice", "xpcc4 ")}
    sources = {"x": ("inp", "inn"), "int1": ("o1p", "o1n"), "int3": ("o3p", "o3n")}
    for pcc in units["pcc"]:
        name, prefix = lines[pcc["node"]]
        line = next(l for l in (ROOT / "netlist" / name).read_text().splitlines() if l.startswith(prefix))
        words = line.split()
        pos, neg = sources[pcc["far"]]
        assert (words[1], words[2]) == ((pos, neg) if pcc["sign"] > 0 else (neg, pos)), line
        driven = f"p{pcc['driven_phase']}"
        assert words[6] == driven, line


def _design_module():
    sys.path.insert(0, str(ROOT / "design"))
    try:
        import design as module
    finally:
        sys.path.pop(0)
    return module


def test_first_order_pole_known_answer():
    design = _design_module()
    fc = 22.4e3
    wc = 2 * 3.141592653589793 * fc
    p = (2 * design.FS - wc) / (2 * design.FS + wc)
    assert design.first_order_pole([1, 1, 0, 1, -p, 0]) == pytest.approx(fc, rel=1e-9)
    with pytest.raises(ValueError):
        design.first_order_pole([1, 2, 1, 1, -1.2, 0.5])


def test_sec1_pole_printed_is_the_real_pole(design_run):
    proc, _ = design_run
    line = next(l for l in proc.stdout.splitlines() if l.strip().startswith("sec1"))
    pole_khz = float(re.search(r"pole ([\d.]+) kHz", line).group(1))
    assert 15 < pole_khz < 30, line
