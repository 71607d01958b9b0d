"""Writes doc/response.png: the prototype and the rounded filter of
design/units.json, from the design script's phase-accurate model."""
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import design  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    units = json.loads((ROOT / "design" / "units.json").read_text())
    coeff = {b["name"]: b["sign"] * b["units"] / units["integrators"][b["dest"]] for b in units["branches"]}
    for br in design.branch_list({name: 1.0 for name in list(coeff) + ["h7", "l3"]}):
        coeff.setdefault(br.name, 0.0)
    (b, a), *_ = design.prototype()
    freqs = np.linspace(100, 300e3, 3000)
    ideal = np.abs(design.sg.freqz(b, a, freqs, fs=design.FS)[1])
    rounded = np.abs(design.output_response(design.network(coeff), freqs)[2])
    fig, (full, band) = plt.subplots(1, 2, figsize=(8, 3.2))
    for ax in (full, band):
        ax.plot(freqs / 1e3, 20 * np.log10(ideal), label="prototype")
        ax.plot(freqs / 1e3, 20 * np.log10(rounded), "--", label="rounded units")
        ax.set_xlabel("frequency (kHz)")
        ax.grid(True, alpha=0.3)
    full.set_ylabel("gain (dB)")
    full.set_ylim(-90, 5)
    full.axhline(-55, color="k", lw=0.6)
    band.set_xlim(0, 40)
    band.set_ylim(-0.3, 0.15)
    full.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "response.png", dpi=90)


if __name__ == "__main__":
    main()
