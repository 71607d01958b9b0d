"""Section deck of the high-q biquad at typical, with and without PCC: sec1
drives hiq as in the filter and loq's input branches load int3.  Prints the
largest differential virtual-ground step within 100 ns of each phase's start
and the largest residue at each phase's end, over the last two cycles of the
10 kHz, 1 Vpp tone.  The core is its schematic, without the wiring that its
extracted netlist adds in the whole-filter benches.  Outside sign-off:

    python3 benches/hiqsection.py [WORK_FOLDER]
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.hd3deck import KIT_CELLS  # noqa: E402
from benches.pccsteps import steps  # noqa: E402
from benches.spectrum import MeasurementError, read_columns  # noqa: E402
from netlist.nopcc import strip  # noqa: E402

PROBES = ("int1", "int2", "int3")
STOP_US = 260
SECTIONS = ("sec1.spice", "hiq_core.spice")


def deck(sections, with_pcc):
    """The section deck with absolute paths, the kit's typical models and
    the given section folder; without PCC its own pcc lines go too."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    out = []
    for line in (ROOT / "benches" / "hiqsection.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".lib"]:
            out += [f".lib {pdk / 'sky130A/libs.tech/combined/sky130.lib.spice'} tt", f".include {pdk / KIT_CELLS}"]
        elif words[:1] == [".include"] and Path(words[1]).name in SECTIONS:
            out.append(f".include {Path(sections) / Path(words[1]).name}")
        elif words[:1] == [".include"]:
            out.append(f".include {ROOT / words[1]}")
        else:
            out.append(line)
    text = "\n".join(out) + "\n"
    return text if with_pcc else strip(text)


def main(argv):
    work = (Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "hiqsection").resolve()
    copy = work / "nopcc_sections"
    copy.mkdir(parents=True, exist_ok=True)
    for name in SECTIONS:
        (copy / name).write_text(strip((ROOT / "netlist" / name).read_text()))
    runs = {}
    for build, sections in (("pcc", ROOT / "netlist"), ("nopcc", copy)):
        folder = work / build
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck(sections, build == "pcc"))
        runs[build] = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                       stdout=open(folder / "run.log", "w"), stderr=subprocess.STDOUT)
    results = {}
    try:
        for build, proc in runs.items():
            if proc.wait() != 0:
                raise MeasurementError(f"the {build} run failed; see {work / build / 'run.log'}")
            results[build] = steps(read_columns(work / build / "vg.txt", 2 * len(PROBES)), PROBES, STOP_US)
    except MeasurementError as err:
        print(f"hiqsection.py: {err}", file=sys.stderr)
        return 1
    print("hiq section at tt: virtual-ground step in the first 100 ns and residue at the phase end, "
          "differential, mV")
    print("%-5s %-6s %10s %10s %10s %10s" % ("", "phase", "step pcc", "step off", "res pcc", "res off"))
    for (name, phase), (step, residue) in results["pcc"].items():
        off_step, off_res = results["nopcc"][(name, phase)]
        print("%-5s %-6d %10.2f %10.2f %10.3f %10.3f" % (name, phase, step * 1e3, off_step * 1e3,
                                                       residue * 1e3, off_res * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
