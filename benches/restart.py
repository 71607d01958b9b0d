"""Figures of the restart bench: the time from the clocks' restart until ib1
is back within 10% of its final value, and ib1 before, during and after the
stop, from out.txt (wrdata of v(run) i(v.xl1.vsense)) in the run folder.

    python3 benches/restart.py [RUN_FOLDER]

ib1's final value is its mean over the last three clock periods of the run.
t_restart_us is the time of the last sample after the restart that lies
outside 10% of the final value, less the restart time (0 if none does), as the
startup bench reads its start. A bias that does not come back (final below
0.3 uA, as the startup bench, or more than 10% from its value before the stop)
reads NEVER.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spectrum import MeasurementError, read_columns  # noqa: E402

PERIOD = 1 / 600e3
WINDOW = 3 * PERIOD
NEVER = 1000.0
MIN_FINAL = 0.3e-6
TOLERANCE = 0.1


def crossing(time, value, level, rising, after=-np.inf):
    """First crossing of level in the given direction after a time, by linear interpolation."""
    above = value > level
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        if above[i + 1] == rising and time[i + 1] > after:
            t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def mean(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop], which must lie inside the record."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("window %.4g..%.4g s outside the record %.4g..%.4g s"
                               % (start, stop, time[0], time[-1]))
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def figures(data, vdd):
    time, run, ib1 = data[:, 0], data[:, 1], data[:, 3]
    stop = crossing(time, run, vdd / 2, False)
    if stop is None:
        raise MeasurementError("the clocks never stop")
    restart = crossing(time, run, vdd / 2, True, after=stop)
    if restart is None:
        raise MeasurementError("the clocks never restart")
    if stop < WINDOW or restart - stop < WINDOW:
        raise MeasurementError("less than three periods before the stop or in it")
    if time[-1] - restart < 4 * WINDOW:
        raise MeasurementError("less than twelve periods after the restart")
    final = mean(time, ib1, time[-1] - WINDOW, time[-1])
    before = mean(time, ib1, stop - WINDOW, stop)
    during = mean(time, ib1, restart - WINDOW, restart)
    after = time > restart
    outside = np.abs(ib1 - final) > TOLERANCE * abs(final)
    last = time[after & outside]
    t_restart = (last.max() - restart) * 1e6 if last.size else 0.0
    if final < MIN_FINAL or abs(final - before) > TOLERANCE * abs(before):
        t_restart = NEVER
    return {"ib1_before_ua": before * 1e6, "ib1_stop_ua": during * 1e6,
            "ib1_stop_min_ua": ib1[(time > stop) & (time < restart)].min() * 1e6,
            "ib1_final_ua": final * 1e6, "t_restart_us": t_restart}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(read_columns(folder / "out.txt", 4), vdd)
    except MeasurementError as err:
        print(f"restart.py: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
