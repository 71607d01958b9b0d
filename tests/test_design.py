import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design_runs(tmp_path_factory):
    """Two runs of the design script at once: the repository's, and a copy of
    the script whose signoff/pending lacks the row of the PCC charge gate, so
    that its miss is unlisted."""
    out = tmp_path_factory.mktemp("design") / "units.json"
    copy = tmp_path_factory.mktemp("unlisted")
    for name in ("design/design.py", "design/scnet.py", "netlist/__init__.py", "netlist/mkbanks.py"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    rows = (ROOT / "signoff" / "pending").read_text().splitlines(keepends=True)
    kept = [r for r in rows if not r.startswith("design_pcc_charge_gate ")]
    assert len(kept) == len(rows) - 1
    (copy / "signoff").mkdir()
    (copy / "signoff" / "pending").write_text("".join(kept))
    copy_out = copy / "units.json"
    procs = [subprocess.Popen([sys.executable, str(script), "--out", str(target)], stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True)
             for script, target in ((ROOT / "design" / "design.py", out), (copy / "design" / "design.py", copy_out))]
    results = []
    for proc in procs:
        stdout, stderr = proc.communicate(timeout=900)
        results.append((subprocess.CompletedProcess(proc.args, proc.returncode, stdout, stderr)))
    return (results[0], out), (results[1], copy_out)


@pytest.fixture(scope="module")
def design_run(design_runs):
    return design_runs[0]


def test_committed_units_are_the_design_scripts(design_run):
    proc, out = design_run
    assert out.exists(), proc.stdout + proc.stderr
    assert json.loads(out.read_text()) == json.loads((ROOT / "design" / "units.json").read_text())


def test_rounded_filter_meets_ripple_rejection_and_noise(design_run):
    proc, _ = design_run
    assert "rounded ripple" not in proc.stdout
    assert "rounded rejection" not in proc.stdout
    assert "kT/C noise" not in "\n".join(l for l in proc.stdout.splitlines() if l.startswith("GATE FAILED"))


@pytest.mark.xfail(strict=True, reason="listed miss: the PCC charge gate (30% residue) is not met at int1 and "
                   "int4; see signoff/pending, design_pcc_charge_gate")
def test_every_design_gate_is_met(design_run):
    proc, _ = design_run
    assert proc.returncode == 0, proc.stdout


def test_capacitor_banks_are_generated_from_the_units(tmp_path):
    out = tmp_path / "capbanks.spice"
    subprocess.run([sys.executable, str(ROOT / "netlist" / "mkbanks.py"), str(ROOT / "design" / "units.json"),
                    str(out)], check=True)
    assert out.read_text() == (ROOT / "netlist" / "capbanks.spice").read_text()


def test_every_bank_is_used_once_a_half():
    """Each capacitor is one bank a half: whole (cb_) in the schematic sections, or in the drawn
    core as its units (cu_, netlist/hiq_core.spice), whose plate parasitics the extraction gives."""
    banks = re.findall(r"^\.subckt cb_(\w+)", (ROOT / "netlist" / "capbanks.spice").read_text(), re.M)
    assert banks
    sections = "".join((ROOT / "netlist" / f).read_text() for f in ("sec1.spice", "loq.spice"))
    core = (ROOT / "netlist" / "hiq_core.spice").read_text()
    for bank in banks:
        whole = re.findall(rf"^x\S+ .* cb_{bank}$", sections, re.M)
        units = re.findall(rf"^x\S+ (\S+) (\S+) cu_{bank}$", core, re.M)
        assert (len(whole), len(units)) in ((2, 0), (0, 2)), bank
    # the wrapper holds no estimated load of the drawn core
    wrapper = (ROOT / "netlist" / "hiq.spice").read_text()
    assert not re.search(r"^[cx]\S+ .*\b(vss|cw_\w+)$", wrapper, re.M | re.I)


def test_pcc_wiring_follows_the_design():
    units = json.loads((ROOT / "design" / "units.json").read_text())
    lines = {"int1": ("sec1.spice", "xpcc1 "), "int2": ("hiq_core.spice", "xpcc2 "), "int4": ("loq.spice", "xpcc4 ")}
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


def test_a_listed_miss_writes_and_exits_1(design_run):
    proc, out = design_run
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert out.exists()
    failed = [l for l in proc.stdout.splitlines() if l.startswith("GATE FAILED")]
    assert failed and all("listed in signoff/pending as design_pcc_charge_gate" in l for l in failed), failed
    # every gate is printed before the output is written
    text = proc.stdout
    assert text.index("wrote ") > max(text.index(l) for l in failed)
    assert text.index("wrote ") > text.index("PCC best residue")


def test_an_unlisted_miss_writes_nothing(design_runs):
    _, (proc, out) = design_runs
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert not out.exists()
    assert "not written" in proc.stdout
    assert "listed in signoff/pending" not in proc.stdout


def test_closed_form_sizes_printed_beside_the_units(design_run):
    proc, _ = design_run
    units = json.loads((ROOT / "design" / "units.json").read_text())
    lines = proc.stdout.splitlines()
    start = next(i for i, l in enumerate(lines) if l.startswith("PCC sizes"))
    for pcc in units["pcc"]:
        row = next(l for l in lines[start:] if l.split()[:1] == [pcc["node"]])
        words = row.split()
        assert int(words[2]) == pcc["units"], row
        assert all(float(w) > 0 for w in (words[3], words[4], words[-1])), row
    for node in ("int1", "int2", "int4"):
        assert any(l.strip().startswith(node + ", on-phase 2") for l in lines), node
