import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import tones

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("spectrum_plot", ROOT / "doc" / "spectrum_plot.py")
spectrum_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spectrum_plot)


def record(path, hd3_dbc, hd5_dbc):
    t = np.arange(0, 540e-6, tones.PERIOD / 8)
    w = 2 * np.pi * 10e3 * t
    v = 0.5 * np.sin(w) + 0.5 * 10 ** (hd3_dbc / 20) * np.sin(3 * w + 0.4) + 0.5 * 10 ** (hd5_dbc / 20) * np.sin(5 * w)
    np.savetxt(path, np.column_stack([t, v]))
    return path


def test_levels_of_a_known_record(tmp_path):
    """-70 dBc at 30 kHz and -90 dBc at 50 kHz land on their own bins."""
    freqs, dbc, hd3 = spectrum_plot.levels(np.loadtxt(record(tmp_path / "out.txt", -70, -90)))
    assert hd3 == pytest.approx(-70, abs=0.05)
    assert freqs[np.argmax(dbc)] == pytest.approx(10e3)
    assert dbc[np.argmin(abs(freqs - 30e3))] == pytest.approx(-70, abs=0.05)
    assert dbc[np.argmin(abs(freqs - 50e3))] == pytest.approx(-90, abs=0.05)
    assert freqs[-1] == pytest.approx(300e3)


def test_plot_writes_a_png_and_a_missing_or_garbled_file_fails(tmp_path):
    png = tmp_path / "s.png"
    assert spectrum_plot.main(["x", str(record(tmp_path / "out.txt", -70, -90)), "known", str(png)]) == 0
    assert png.stat().st_size > 1000
    assert spectrum_plot.main(["x", str(tmp_path / "none.txt"), "c", str(png)]) == 1
    (tmp_path / "bad.txt").write_text("0 1\n1e-6 x\n")
    assert spectrum_plot.main(["x", str(tmp_path / "bad.txt"), "c", str(png)]) == 1
