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
