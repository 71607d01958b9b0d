"""HD3 of the filter and of its copy without PCC against the OTA bias
current (design review R4, R5), outside sign-off:

    python3 benches/biassweep.py CORNER IB_UA [IB_UA ...]

CORNER is tt or ss_cold.  Each bias current is set by the width of the bias
cell's output devices (4 uA at the drawn 4 um); both builds run as two
ngspice processes at once.  Prints one line a current.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import tones  # noqa: E402
from benches.hd3deck import KIT_CELLS, SECTIONS, hd3_deck  # noqa: E402
from benches.spectrum import read_columns  # noqa: E402
from netlist.nopcc import strip  # noqa: E402

CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.7, -40)}
DRAWN_UA = 4.0


def bias_copy(folder, ib_ua):
    text = (ROOT / "build" / "xschem" / "bias.spice").read_text()
    scaled, count = re.subn(r"^(XMPO\d_\d .* W=)4(\b)", lambda m: f"{m.group(1)}{4 * ib_ua / DRAWN_UA:g}{m.group(2)}",
                            text, flags=re.M)
    if count != 20:
        raise SystemExit(f"expected 20 bias output devices, found {count}")
    path = folder / "bias.spice"
    path.write_text(scaled)
    return path


def deck(process, vdd, temp, sections, bias):
    models = [f".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}",
              f".include /opt/pdk/{KIT_CELLS}", f".temp {temp}"]
    return hd3_deck(models, sections, bias=bias, vdd=vdd)


def main(argv):
    if len(argv) < 3 or argv[1] not in CORNERS:
        print(__doc__, file=sys.stderr)
        return 2
    process, vdd, temp = CORNERS[argv[1]]
    work = ROOT / "build" / "biassweep" / argv[1]
    copy = work / "nopcc_sections"
    copy.mkdir(parents=True, exist_ok=True)
    for name in SECTIONS:
        (copy / name).write_text(strip((ROOT / "netlist" / name).read_text()))
    print("corner %s: ib (uA), idd (uA), hd3 with pcc, hd3 without pcc (dBc), pcc gain (dB)" % argv[1])
    for ib in (float(x) for x in argv[2:]):
        runs = {}
        for build, sections in (("pcc", ROOT / "netlist"), ("nopcc", copy)):
            folder = work / f"{build}_{ib:g}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(deck(process, vdd, temp, sections, bias_copy(folder, ib)))
            runs[build] = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                           stdout=open(folder / "run.log", "w"), stderr=subprocess.STDOUT)
        hd3, idd = {}, None
        for build, proc in runs.items():
            if proc.wait() != 0:
                print(f"biassweep.py: {build} at {ib:g} uA failed", file=sys.stderr)
                return 1
            folder = work / f"{build}_{ib:g}"
            hd3[build] = tones.figures("hd3", read_columns(folder / "out.txt", 2))["hd3_dbc"]
            for line in (folder / "run.log").read_text().splitlines():
                if line.startswith("idd_ua =") and build == "pcc":
                    idd = float(line.split("=")[1])
        print("%6.2f %8.1f %8.2f %8.2f %8.2f" % (ib, idd or float("nan"), hd3["pcc"], hd3["nopcc"],
                                                 hd3["nopcc"] - hd3["pcc"]), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
