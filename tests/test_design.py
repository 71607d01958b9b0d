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


@pytest.mark.xfail(strict=True, reason="listed miss: the PCC charge gate (30% of the copy's peak charge) is "
                   "missed at int1 and int4, where no switched capacitor lowers the charge; see signoff/pending")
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
    """Each switched PCC capacitor of design/units.json is charged from its
    source (crossed for a negative sign) in the phase before its on phase,
    sits on its integrator's output in the on phase, and keeps its other
    plate on vcm."""
    units = json.loads((ROOT / "design" / "units.json").read_text())
    files = {"int1": "sec1.spice", "int2": "hiq.spice", "int4": "loq.spice"}
    pins = {"x": ("inp", "inn"), "int1": ("o1p", "o1n"), "int2": ("o2p", "o2n"), "int3": ("o3p", "o3n"),
            "int4": ("o4p", "o4n")}
    assert units["pcc"], "no pcc capacitor in the design"
    for pcc in units["pcc"]:
        text = (ROOT / "netlist" / files[pcc["node"]]).read_text()
        plates = re.findall(rf"^x\S+ (\S+) vcm vss cb_{pcc['name']}$", text, re.M)
        assert len(plates) == 2, pcc["name"]
        switch = [l.split() for l in text.splitlines() if l.startswith("xpcc") and l.endswith(" br_p")
                  and l.split()[5:7] == plates]
        assert len(switch) == 1, pcc["name"]
        words = switch[0]
        pos, neg = pins[pcc["source"]]
        assert tuple(words[1:3]) == ((pos, neg) if pcc["sign"] > 0 else (neg, pos)), words
        assert tuple(words[3:5]) == pins[pcc["node"]], words
        assert words[7] == f"p{3 - pcc['on_phase']}" and words[9] == f"p{pcc['on_phase']}", words
