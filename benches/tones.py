"""Figures of the whole-filter tone benches from the differential output
sampled once a clock period, 30 ns before clk2 starts to fall, while int5
holds and no switch moves, over a coherent window.

    python3 benches/tones.py hd3|gain|stop [RUN_FOLDER]

The run folder (default $SIGNOFF_DIR) holds out.txt, written by the deck with
`wrdata out.txt v(outp,outn) v(sigp,sign)`.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spectrum import MeasurementError, gain_db, harmonic_dbc, read_columns, sample, sndr_db, tone  # noqa: E402

FS = 600e3
PERIOD = 1 / FS

# clk2 starts to fall half the 20 ns non-overlap before each clk1 edge (benches/common.spice);
# the read keeps 30 ns clear of it, because the early phase-2 switches open about 6 ns before
# the edge and the output then recovers from their charge injection
READ_LEAD = 10e-9 + 30e-9
# the ADC's sampling switch (a tg on clk2, benches/common.spice) opens halfway down clk2's 5 ns
# falling edge, which starts 10 ns before the clk1 edge: the instant the ADC samples the output
READ_ADC_LEAD = 10e-9 - 2.5e-9

# first sample (in clock periods from t = 0), samples, and tones as cycles in the window
WINDOWS = {
    "hd3": (201, 120, {"tone": 2}),
    "gain": (147, 120, {"5k": 1, "30k": 6}),
    "stop": (201, 75, {"72k": 9, "80k": 10}),
}


def window(data, bench, lead=READ_LEAD):
    first, count, _ = WINDOWS[bench]
    instants = (first + np.arange(count)) * PERIOD - lead
    out = sample(data[:, 0], data[:, 1], instants)
    src = sample(data[:, 2], data[:, 3], instants) if data.shape[1] >= 4 else None
    return out, src


def figures(bench, data, lead=READ_LEAD):
    """The bench's figures, read `lead` seconds before each clk1 edge."""
    _, _, tones = WINDOWS[bench]
    out, src = window(data, bench, lead)
    if bench == "hd3":
        k = tones["tone"]
        return {
            "hd3_dbc": harmonic_dbc(out, k, 3),
            "hd5_dbc": harmonic_dbc(out, k, 5),
            "fundamental_mv": 1e3 * tone(out, k),
            "sndr_db": sndr_db(out, k),
        }
    if src is None:
        raise MeasurementError(f"{bench} needs the source in out.txt")
    if bench == "gain":
        g5 = gain_db(out, src, tones["5k"])
        g30 = gain_db(out, src, tones["30k"])
        return {"gain_5k_db": g5, "gain_30k_db": g30, "flatness_db": g30 - g5}
    if bench == "stop":
        return {"rej_72k_db": -gain_db(out, src, tones["72k"]),
                "atten_80k_db": -gain_db(out, src, tones["80k"])}
    raise MeasurementError(f"unknown bench {bench}")


def main(argv):
    if len(argv) < 2 or argv[1] not in WINDOWS:
        print("usage: tones.py hd3|gain|stop [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2]) if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = 2 if argv[1] == "hd3" else 4
    try:
        data = read_columns(folder / "out.txt", columns)
        result = figures(argv[1], data)
    except MeasurementError as err:
        print(f"tones.py: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
