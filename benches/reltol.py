"""The hd3 bench at typical at several values of ngspice's reltol, all at
once (one process each), to show that the time-step tolerance does not set
the HD3 figure (design review R10), outside sign-off:

    python3 benches/reltol.py [RELTOL ...]

The benches' own options (benches/common.spice) stay as they are; only
reltol is added.
"""
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import tones  # noqa: E402
from benches.hd3deck import KIT_CELLS, hd3_deck  # noqa: E402
from benches.spectrum import MeasurementError, read_columns  # noqa: E402

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


def deck(value):
    """The hd3 deck at the given reltol; a reltol that the deck or its includes
    set is dropped, because a later .options line would override this one."""
    lines = []
    for line in hd3_deck([f".lib {LIBRARY} tt", f".include /opt/pdk/{KIT_CELLS}"], ROOT / "netlist").splitlines():
        words = line.split()
        if words and words[0].lower() == ".options":
            kept = [word for word in words[1:] if not word.lower().startswith("reltol")]
            if not kept:
                continue
            line = " ".join([words[0], *kept])
        elif words and words[0].lower() == ".control":
            lines.append(f".options reltol={value:g}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def iterations(log_text):
    """ngspice's count of transient iterations, printed by rusage; none fails."""
    match = re.search(r"Transient iterations\s*=\s*(\d+)", log_text)
    if not match:
        raise MeasurementError("the log holds no transient iteration count")
    return int(match.group(1))


def result(folder, code):
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code}; see {folder / 'run.log'}")
    figures = tones.figures("hd3", read_columns(folder / "out.txt", 2))
    figures["iterations"] = iterations((folder / "run.log").read_text())
    return figures


def main(argv):
    try:
        values = [float(v) for v in argv[1:]] or [1e-3, 5e-4]
    except ValueError:
        print("usage: reltol.py [RELTOL ...]", file=sys.stderr)
        return 2
    work = ROOT / "build" / "reltol"
    runs = {}
    for value in values:
        folder = work / f"reltol_{value:g}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "out.txt").unlink(missing_ok=True)
        (folder / "deck.sp").write_text(deck(value).replace("\n.endc", "\nrusage all\n.endc"))
        runs[value] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=open(folder / "run.log", "w"),
                                        stderr=subprocess.STDOUT), time.time())
    print("reltol, hd3 (dBc), hd5 (dBc), transient iterations, minutes")
    failed = False
    for value, (process, start) in runs.items():
        code = process.wait()
        minutes = (time.time() - start) / 60
        try:
            fig = result(work / f"reltol_{value:g}", code)
        except MeasurementError as err:
            print(f"reltol.py: the run at {value:g} failed: {err}", file=sys.stderr)
            failed = True
            continue
        print("%g %.2f %.2f %d %.1f" % (value, fig["hd3_dbc"], fig["hd5_dbc"], fig["iterations"], minutes), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
