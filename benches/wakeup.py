"""Figures of the wake benches: enable-to-ready time and the output common
mode when ready rises, from out.txt (wrdata of v(en) v(ready) v(outp)
v(outn)) in the run folder.  With --after N (the wake_tone bench, a tone at
the input) also the differential output when ready rises and the range of
the output common mode over the N reads from then on, one a clock period.

    python3 benches/wakeup.py [--after N] [RUN_FOLDER]
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spectrum import MeasurementError, read_columns, sample  # noqa: E402

PERIOD = 1 / 600e3


def crossings(time, value, level, rising):
    above = value > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if above[i + 1] == rising:
            t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def figures(data, vdd, after=0):
    time = data[:, 0]
    en, ready, outp, outn = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    half = vdd / 2
    en_up = crossings(time, en, half, True)
    ready_up = crossings(time, ready, half, True)
    en_down = crossings(time, en, half, False)
    if not en_up:
        raise MeasurementError("enable never rises")
    if not ready_up or ready_up[0] < en_up[0]:
        raise MeasurementError("ready never rises after enable")
    t_ready = ready_up[0] - en_up[0]
    # output common mode at the first valid output after ready: the next rising edge of clk1
    edge = np.ceil(ready_up[0] / PERIOD) * PERIOD
    vocm = (sample(time, outp, [edge])[0] + sample(time, outn, [edge])[0]) / 2
    result = {"t_ready_us": t_ready * 1e6, "vocm_mv": vocm * 1e3}
    if after:
        reads = edge + np.arange(after) * PERIOD
        if reads[-1] > time[-1]:
            raise MeasurementError(f"the run ends before {after} reads after ready")
        vp, vn = sample(time, outp, reads), sample(time, outn, reads)
        cm = (vp + vn) / 2
        result["vod_mv"] = (vp[0] - vn[0]) * 1e3
        result["vocm_range_mv"] = (cm.max() - cm.min()) * 1e3
    trace = []
    first = int(np.ceil(en_up[0] / PERIOD))
    last = int(min(edge, time[-1]) / PERIOD)
    for k in range(first, last + 1):
        t = k * PERIOD
        trace.append((sample(time, outp, [t])[0] + sample(time, outn, [t])[0]) / 2 * 1e3)
    if en_down and len(en_up) > 1:
        ready_down = crossings(time, ready, half, False)
        if not ready_down or ready_down[0] < en_down[0]:
            raise MeasurementError("ready stays high when enable falls")
        again = [t for t in ready_up if t > en_up[1]]
        if not again:
            raise MeasurementError("ready does not rise again after the enable pulse")
        result["t_ready_again_us"] = (again[0] - en_up[1]) * 1e6
    return result, trace


def main(argv):
    args = list(argv[1:])
    after = 0
    if args[:1] == ["--after"]:
        try:
            after = int(args[1])
        except (IndexError, ValueError):
            print("wakeup.py: --after takes a whole number of reads", file=sys.stderr)
            return 2
        if after < 1:
            print("wakeup.py: --after takes at least one read", file=sys.stderr)
            return 2
        args = args[2:]
    folder = Path(args[0]) if args else Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result, trace = figures(read_columns(folder / "out.txt", 8), vdd, after)
    except MeasurementError as err:
        print(f"wakeup.py: {err}", file=sys.stderr)
        return 1
    print("# output common mode at each clk1 edge from enable to ready (mV): "
          + " ".join("%.1f" % v for v in trace))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
