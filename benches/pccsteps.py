"""Virtual-ground steps and residues of the PCC integrators, with and without
PCC, for the hd3 stimulus at typical (design review R1 to R3).  Runs the
whole filter twice, as two ngspice processes at once, outside sign-off:

    python3 benches/pccsteps.py [WORK_FOLDER]

For int1, int2 and int4 (and int3, which drives PCC4's far plate) it prints
the largest differential virtual-ground step within 100 ns of each phase's
start and the largest differential virtual-ground residue at each phase's end,
over the last two signal cycles.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spectrum import MeasurementError, read_columns  # noqa: E402
from netlist.nopcc import SOURCES, strip  # noqa: E402

PERIOD = 1 / 600e3
PROBES = {"int1": ("xdut.xs1.vgp", "xdut.xs1.vgn"), "int2": ("xdut.xhq.vg2p", "xdut.xhq.vg2n"),
          "int3": ("xdut.xhq.vg3p", "xdut.xhq.vg3n"), "int4": ("xdut.xlq.vg4p", "xdut.xlq.vg4n")}
STOP_US = 300
KIT = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def deck(sections):
    vectors = " ".join(f"v({p},{n})" for p, n in PROBES.values())
    lines = []
    for line in (ROOT / "benches" / "hd3.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            lines += [line, f".include {Path(os.environ['PDK_ROOT']) / 'sky130A' / KIT}"]
        elif len(words) == 2 and words[0].lower() == ".include" and words[1] == "benches/dut.spice":
            for inc in (ROOT / "benches" / "dut.spice").read_text().splitlines():
                parts = inc.split()
                if len(parts) == 2 and Path(parts[1]).name in SOURCES:
                    lines.append(f".include {Path(sections) / Path(parts[1]).name}")
                elif len(parts) == 2:
                    lines.append(f".include {ROOT / parts[1]}")
        elif len(words) == 2 and words[0].lower() == ".include":
            lines.append(f".include {ROOT / words[1]}")
        elif words and words[0] in ("save", "wrdata", "meas", "let", "echo"):
            continue
        elif words and words[0] == "tran":
            lines += [f"save {' '.join(f'v({p}) v({n})' for p, n in PROBES.values())}",
                      f"tran 10n {STOP_US}u 0 20n", f"wrdata vg.txt {vectors}"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def steps(data):
    time = data[:, 0]
    result = {}
    last = int(STOP_US * 1e-6 / PERIOD) - 1
    periods = range(last - 120, last)
    for k, name in enumerate(PROBES):
        vg = data[:, 2 * k + 1]
        for phase, offset in ((1, 0.0), (2, PERIOD / 2)):
            step, residue = 0.0, 0.0
            for n in periods:
                start = n * PERIOD + offset
                window = (time >= start) & (time <= start + 100e-9)
                if not window.any():
                    raise MeasurementError(f"no simulated point near {start:.3e} s")
                before = np.interp(start, time, vg)
                step = max(step, np.max(np.abs(vg[window] - before)))
                residue = max(residue, abs(np.interp(start + PERIOD / 2 - 25e-9, time, vg)))
            result[(name, phase)] = (step, residue)
    return result


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "pccsteps"
    copy = work / "nopcc_sections"
    copy.mkdir(parents=True, exist_ok=True)
    for name in SOURCES:
        (copy / name).write_text(strip((ROOT / "netlist" / name).read_text()))
    runs = {}
    for build, sections in (("pcc", ROOT / "netlist"), ("nopcc", copy)):
        folder = work / build
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck(sections))
        runs[build] = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                       stdout=open(folder / "run.log", "w"), stderr=subprocess.STDOUT)
    results = {}
    for build, proc in runs.items():
        if proc.wait() != 0:
            print(f"pccsteps.py: the {build} run failed; see {work / build / 'run.log'}", file=sys.stderr)
            return 1
        results[build] = steps(read_columns(work / build / "vg.txt", 2 * len(PROBES)))
    print("virtual-ground step in the first 100 ns and residue at the phase end, differential, mV")
    print("%-5s %-6s %10s %10s %10s %10s" % ("", "phase", "step pcc", "step off", "res pcc", "res off"))
    for (name, phase), (step, residue) in results["pcc"].items():
        off_step, off_res = results["nopcc"][(name, phase)]
        print("%-5s %-6d %10.2f %10.2f %10.3f %10.3f" % (name, phase, step * 1e3, off_step * 1e3,
                                                       residue * 1e3, off_res * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
