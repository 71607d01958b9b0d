"""Gain of the drawn high-q biquad core at 10 kHz against the design: int3's
differential output (o3) over the source, read once a clock period while int3
holds (the read of benches/tones.py), over one coherent 10 kHz cycle after
200 us, against int3's response in the design's network with the unit counts
of design/units.json (design/design.py, design/scnet.py).

    python3 benches/hiqcore.py [RUN_FOLDER]

The run folder (default $SIGNOFF_DIR) holds o3.txt, written by
benches/hiqcore.sp with `wrdata o3.txt v(xdut.o3p,xdut.o3n) v(sigp,sign)`.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spectrum import MeasurementError, gain_db, read_columns, sample  # noqa: E402
from benches.tones import PERIOD, READ_LEAD  # noqa: E402

TONE_HZ = 10e3
FIRST = 121        # clock periods from t = 0 to the first read (201.7 us)
COUNT = 60         # one 10 kHz cycle
CYCLES = 1


def measured_gain_db(data):
    """int3's gain at the tone from the columns time, o3, time, source."""
    instants = (FIRST + np.arange(COUNT)) * PERIOD - READ_LEAD
    out = sample(data[:, 0], data[:, 1], instants)
    src = sample(data[:, 2], data[:, 3], instants)
    return gain_db(out, src, CYCLES)


def design_gain_db(units_path=ROOT / "design" / "units.json", node="int3", freq=TONE_HZ):
    """The node's gain in the design's network, each branch its signed unit count over its
    integrator's."""
    sys.path.insert(0, str(ROOT / "design"))
    try:
        import design
    finally:
        sys.path.pop(0)
    try:
        units = json.loads(Path(units_path).read_text())
        cf = units["integrators"]
        coeff = {b["name"]: b["sign"] * b["units"] / cf[b["dest"]] for b in units["branches"]}
    except (OSError, ValueError, KeyError, ZeroDivisionError) as err:
        raise MeasurementError(f"cannot read the unit counts in {units_path}: {err}") from None
    _, b = design.network(coeff).response(np.array([freq]), design.FS)
    return float(20 * np.log10(abs(b[0, design.INTEGRATORS.index(node)])))


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measured = measured_gain_db(read_columns(folder / "o3.txt", 4))
        ideal = design_gain_db()
    except MeasurementError as err:
        print(f"hiqcore.py: {err}", file=sys.stderr)
        return 1
    print(f"hiq_gain_10k_db = {measured:.4f}")
    print(f"hiq_gain_design_db = {ideal:.4f}")
    print(f"hiq_gain_err_db = {measured - ideal:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
