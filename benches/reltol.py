"""The hd3 bench at typical with ngspice's reltol at its default (1e-3) and
halved, to show that the time-step tolerance does not set the HD3 figure
(design review R10), outside sign-off:

    python3 benches/reltol.py [RELTOL ...]
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import tones  # noqa: E402
from benches.hd3deck import KIT_CELLS, hd3_deck  # noqa: E402
from benches.spectrum import read_columns  # noqa: E402


def main(argv):
    values = [float(v) for v in argv[1:]] or [1e-3, 5e-4]
    work = ROOT / "build" / "reltol"
    runs = {}
    for value in values:
        folder = work / f"reltol_{value:g}"
        folder.mkdir(parents=True, exist_ok=True)
        models = [".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
                  f".include /opt/pdk/{KIT_CELLS}", f".options reltol={value:g}"]
        (folder / "deck.sp").write_text(hd3_deck(models, ROOT / "netlist"))
        runs[value] = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                       stdout=open(folder / "run.log", "w"), stderr=subprocess.STDOUT)
    print("reltol, hd3 (dBc), hd5 (dBc)")
    for value, proc in runs.items():
        if proc.wait() != 0:
            print(f"reltol.py: the run at {value:g} failed", file=sys.stderr)
            return 1
        fig = tones.figures("hd3", read_columns(work / f"reltol_{value:g}" / "out.txt", 2))
        print("%g %.2f %.2f" % (value, fig["hd3_dbc"], fig["hd5_dbc"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
