import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_bias_cell_is_the_generators(tmp_path):
    """xschem/bias.sch, bias.sym and benches/bias_units.spice are typed out by
    xschem/bias_sch.py from design/currents.json."""
    out = {name: tmp_path / name for name in ("bias.sch", "bias.sym", "bias_units.spice")}
    subprocess.run([sys.executable, str(ROOT / "xschem" / "bias_sch.py"), str(out["bias.sch"]),
                    str(out["bias.sym"]), str(ROOT / "design" / "currents.json"), "--units-include",
                    str(out["bias_units.spice"])], check=True, cwd=ROOT)
    assert out["bias.sch"].read_text() == (ROOT / "xschem" / "bias.sch").read_text()
    assert out["bias.sym"].read_text() == (ROOT / "xschem" / "bias.sym").read_text()
    assert out["bias_units.spice"].read_text() == (ROOT / "benches" / "bias_units.spice").read_text()


def test_a_count_of_zero_is_refused(tmp_path):
    currents = tmp_path / "currents.json"
    currents.write_text('{"unit_ua_tt": 0.2025, "reference_units": 5, '
                        '"units": {"int1": 0, "int2": 20, "int3": 20, "int4": 20, "int5": 20}}\n')
    proc = subprocess.run([sys.executable, str(ROOT / "xschem" / "bias_sch.py"), str(tmp_path / "b.sch"),
                           str(tmp_path / "b.sym"), str(currents), "--units-include", str(tmp_path / "u.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode != 0
    assert not (tmp_path / "b.sch").exists()


def test_start_up_senses_the_core_current(tmp_path):
    """The start-up device's gate is y, which copies of MN1 pull low against a weak load while
    the core runs; the one-shot nor and its hold are gone."""
    subprocess.run([sys.executable, str(ROOT / "xschem" / "bias_sch.py"), str(tmp_path / "b.sch"),
                    str(tmp_path / "b.sym"), str(ROOT / "design" / "currents.json"), "--units-include",
                    str(tmp_path / "u.spice")], check=True, cwd=ROOT)
    lines = (tmp_path / "b.sch").read_text().split("\n")
    blocks = {}
    for at, line in enumerate(lines):
        if line.startswith("C {sky130_fd_pr/") and "name=M" in line:
            end = lines.index("}", at)
            labels = [lines[k].split("lab=")[1].rstrip("}") for k in range(end + 1, end + 5)]
            blocks[line.split("name=")[1]] = ("\n".join(lines[at:end + 1]), labels)
    sensors = [n for n in blocks if n.startswith("MSN_")]
    loads = [n for n in blocks if n.startswith("MLY")]
    assert len(sensors) == 2 and len(loads) == 4
    for n in sensors:  # drain y, gate ng, source vss, as MN1's units
        assert blocks[n][1] == ["y", "ng", "vss", "vss"]
        assert "L=2\nW=4\n" in blocks[n][0]
    for n in loads:  # gate enb, so the load is off in power-down
        assert blocks[n][1][1] == "enb" and "pfet_01v8.sym" in blocks[n][0]
    assert blocks["MLY0"][1][2] == "vdd" and blocks["MLY3"][1][0] == "y"
    assert blocks["MSU"][1][:3] == ["pg", "y", "ng"]
    assert blocks["MRY"][1][:3] == ["y", "enb", "vss"]
    assert not any(n.startswith(("MCY", "MNOP", "MNON")) for n in blocks)
