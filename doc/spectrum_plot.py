"""Writes doc/hd3_spectrum.png: the spectrum of the hd3 bench's output read
once a period 40 ns before the rising edge of clk1 (tones.py's read instants,
120 samples at 600 kHz, the 10 kHz tone in bin 2), in dB below the
fundamental.

    python3 doc/spectrum_plot.py OUT_TXT "CAPTION" [PNG]

OUT_TXT is the hd3 bench's wrdata file (time, output) from one run; the
caption names that run, its corner and whether the core was extracted.
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import tones  # noqa: E402
from benches.spectrum import MeasurementError, harmonic_dbc, read_columns, spectrum  # noqa: E402


def levels(data):
    """(frequencies in Hz, levels in dBc) of the read output's bins, dc left
    out, and the HD3 the hd3 bench reports from the same samples."""
    out, _ = tones.window(data, "hd3")
    cycles = tones.WINDOWS["hd3"][2]["tone"]
    amplitude = spectrum(out)
    fundamental = amplitude[cycles]
    freqs = np.arange(len(amplitude)) * tones.FS / len(out)
    dbc = 20 * np.log10(np.maximum(amplitude, 1e-30) / fundamental)
    return freqs[1:], dbc[1:], harmonic_dbc(out, cycles, 3)


def plot(data, caption, png):
    freqs, dbc, hd3 = levels(data)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.vlines(freqs / 1e3, -160, dbc, lw=1.2)
    ax.plot(freqs / 1e3, dbc, "o", ms=2.5)
    ax.annotate(f"HD3 {hd3:.1f} dBc", (30, hd3), textcoords="offset points", xytext=(8, 6), fontsize=8)
    ax.set_xlim(0, tones.FS / 2e3)
    ax.set_ylim(-140, 5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("level (dBc)")
    ax.set_title(caption, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)
    return hd3


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    png = Path(argv[3]) if len(argv) > 3 else ROOT / "doc" / "hd3_spectrum.png"
    try:
        hd3 = plot(read_columns(argv[1], 2), argv[2], png)
    except MeasurementError as err:
        print(f"spectrum_plot.py: {err}", file=sys.stderr)
        return 1
    print(f"wrote {png}: hd3 {hd3:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
