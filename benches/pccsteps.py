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
from benches.hd3deck import KIT_CELLS, SECTIONS, hd3_deck  # noqa: E402
from netlist.nopcc import strip  # noqa: E402

PERIOD = 1 / 600e3
PROBES = {"int1": ("xdut.xs1.vgp", "xdut.xs1.vgn"), "int2": ("xdut.xhq.vg2p", "xdut.xhq.vg2n"),
          "int3": ("xdut.xhq.vg3p", "xdut.xhq.vg3n"), "int4": ("xdut.xlq.vg4p", "xdut.xlq.vg4n")}
STOP_US = 300


def deck(sections):
    vectors = " ".join(f"v({p},{n})" for p, n in PROBES.values())
    models = [f".lib {Path(os.environ['PDK_ROOT']) / 'sky130A/libs.tech/combined/sky130.lib.spice'} tt",
              f".include {Path(os.environ['PDK_ROOT']) / KIT_CELLS}"]
    analysis = [f"save {' '.join(f'v({p}) v({n})' for p, n in PROBES.values())}",
                f"tran 10n {STOP_US}u 0 20n", f"wrdata vg.txt {vectors}"]
    return hd3_deck(models, sections, analysis=analysis)


def steps(data, probes=PROBES, stop_us=STOP_US):
    """Largest step within 100 ns of each phase's start and largest residue
    25 ns before each phase's end, over the last 120 periods, for each
    probed differential virtual ground (columns: time, value pairs)."""
    time = data[:, 0]
    result = {}
    last = int(stop_us * 1e-6 / PERIOD) - 1
    periods = range(last - 120, last)
    for k, name in enumerate(probes):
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
    work = (Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "pccsteps").resolve()
    copy = work / "nopcc_sections"
    copy.mkdir(parents=True, exist_ok=True)
    for name in SECTIONS:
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
