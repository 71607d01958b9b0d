"""Writes doc/noise.png: the output noise density of the model's estimate,
from the noise_density.csv that the model bench (model/bench.py) writes in
its run folder.  The curves are the integrands of the bench's noise_uvrms:
the total and the largest of the integrators' kT/C and OTA terms.

    python3 doc/noise_plot.py CSV [PNG]
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.noise import BAND, band_power  # noqa: E402

PNG = ROOT / "doc" / "noise.png"
# contributors drawn beside the total, largest band power first
SHOWN = 4
# the total must be the sum of its columns to the CSV's six digits
SUM_TOLERANCE = 1e-4
CONTRIBUTOR = re.compile(r"(ktc|ota)_(\w+)_v2_hz$")
KEY = re.compile(r"#\s*(\w+)\s*=\s*(\S+)\s*$")


class CsvError(Exception):
    pass


def read(path):
    """The CSV as (keys, freqs, total, {(kind, node): density}); densities
    in V^2/Hz.  Anything missing, non-numeric or inconsistent fails."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise CsvError(f"{path}: {err.strerror or err}") from None
    keys, rows = {}, []
    for line in text.splitlines():
        if line.startswith("#"):
            match = KEY.match(line)
            if match:
                keys[match[1]] = match[2]
        elif line.strip():
            rows.append(line)
    for key in ("corner", "temp_c"):
        if key not in keys:
            raise CsvError(f"{path}: no '# {key} = ...' line")
    if len(rows) < 3:
        raise CsvError(f"{path}: a header and at least two rows are needed, found {len(rows)} lines")
    table = list(csv.reader(rows))
    names = [n.strip() for n in table[0]]
    if names[:2] != ["freq_hz", "total_v2_hz"]:
        raise CsvError(f"{path}: the columns must start with freq_hz, total_v2_hz, not {names[:2]}")
    parts = [CONTRIBUTOR.match(n) for n in names[2:]]
    if not parts or not all(parts):
        raise CsvError(f"{path}: every column after the total must be ktc_NODE_v2_hz or ota_NODE_v2_hz")
    if len(set(names)) != len(names):
        raise CsvError(f"{path}: a column appears twice")
    values = np.empty((len(table) - 1, len(names)))
    for i, row in enumerate(table[1:]):
        if len(row) != len(names):
            raise CsvError(f"{path}: data row {i + 1} has {len(row)} fields, the header {len(names)}")
        try:
            values[i] = [float(v) for v in row]
        except ValueError as err:
            raise CsvError(f"{path}: data row {i + 1}: {err}") from None
    if not np.isfinite(values).all() or (values[:, 1:] < 0).any():
        raise CsvError(f"{path}: a density is negative or not finite")
    freqs, total = values[:, 0], values[:, 1]
    if (np.diff(freqs) <= 0).any():
        raise CsvError(f"{path}: the frequencies do not rise")
    if freqs[0] > BAND[0] or freqs[-1] < BAND[1]:
        raise CsvError(f"{path}: the frequencies ({freqs[0]:g} to {freqs[-1]:g} Hz) do not cover "
                       f"{BAND[0]:g} to {BAND[1]:g} Hz")
    parts_sum = values[:, 2:].sum(axis=1)
    if (np.abs(parts_sum - total) > SUM_TOLERANCE * total).any():
        raise CsvError(f"{path}: the total is not the sum of the kT/C and OTA columns")
    contributors = {(m[1], m[2]): values[:, 2 + k] for k, m in enumerate(parts)}
    return keys, freqs, total, contributors


def band_rms(freqs, psd):
    """V rms over the band, as the model integrates it."""
    return float(np.sqrt(band_power(freqs, psd)))


def nv_rthz(psd):
    return 1e9 * np.sqrt(psd)


def figure(keys, freqs, total, contributors):
    """Total and the SHOWN largest contributors in nV/sqrt(Hz) against a
    logarithmic frequency axis."""
    largest = sorted(contributors, key=lambda c: band_rms(freqs, contributors[c]), reverse=True)[:SHOWN]
    fig, ax = plt.subplots(figsize=(6, 3.2))
    khz = freqs / 1e3
    ax.plot(khz, nv_rthz(total), "k", lw=1.6, label=f"total, {1e6 * band_rms(freqs, total):.1f} uVrms")
    for kind, node in largest:
        psd = contributors[(kind, node)]
        ax.plot(khz, nv_rthz(psd), lw=1.0, ls="-" if kind == "ktc" else "--",
                label=f"{node} {'kT/C' if kind == 'ktc' else 'OTA'}, {1e6 * band_rms(freqs, psd):.1f} uVrms")
    ax.set_xscale("log")
    ax.set_xlim(BAND[0] / 1e3, BAND[1] / 1e3)
    ax.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    # room above the curves for the legend
    ax.set_ylim(0, 1.6 * nv_rthz(total).max())
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("output noise (nV/sqrt(Hz))")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="upper center", ncol=2)
    ax.set_title(f"Output noise density, the model's estimate at {keys['corner']} ({keys['temp_c']} C)\n"
                 "ngspice has no periodic noise analysis: sampling and folding are estimated", fontsize=8)
    fig.tight_layout()
    return fig


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 doc/noise_plot.py CSV [PNG]", file=sys.stderr)
        return 1
    try:
        data = read(argv[0])
    except CsvError as err:
        print(f"doc/noise_plot.py: {err}", file=sys.stderr)
        return 1
    out = Path(argv[1]) if len(argv) == 2 else PNG
    fig = figure(*data)
    fig.savefig(out, dpi=100, metadata={"Description": "generated by doc/noise_plot.py from the model "
                                        "bench's noise_density.csv"})
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
