import numpy as np
import pytest

from benches import tones
from benches.spectrum import MeasurementError

T = tones.PERIOD


def write(path, out, src=None, stop=560e-6):
    t = np.arange(0, stop, T / 8)
    cols = [t, out(t)]
    if src is not None:
        cols += [t, src(t)]
    np.savetxt(path, np.array(cols).T)
    return path


def sine(f, a, phase=0.0):
    return lambda t: a * np.sin(2 * np.pi * f * t + phase)


def test_hd3_of_a_known_record(tmp_path):
    out = lambda t: 0.5 * np.sin(2 * np.pi * 10e3 * t) + 0.5e-3 * np.sin(2 * np.pi * 30e3 * t + 1.0)
    data = np.loadtxt(write(tmp_path / "out.txt", out))
    fig = tones.figures("hd3", data)
    assert fig["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert fig["fundamental_mv"] == pytest.approx(500.0, rel=1e-3)


def test_gain_and_flatness_keep_their_sign(tmp_path):
    src = lambda t: 0.05 * (np.sin(2 * np.pi * 5e3 * t) + np.sin(2 * np.pi * 30e3 * t))
    out = lambda t: 0.05 * (0.5 * np.sin(2 * np.pi * 5e3 * t + 0.3) + np.sin(2 * np.pi * 30e3 * t - 1.1))
    data = np.loadtxt(write(tmp_path / "out.txt", out, src))
    fig = tones.figures("gain", data)
    assert fig["gain_5k_db"] == pytest.approx(-6.02, abs=0.02)
    assert fig["gain_30k_db"] == pytest.approx(0.0, abs=0.02)
    assert fig["flatness_db"] == pytest.approx(6.02, abs=0.03)


def test_rejection_is_input_over_output(tmp_path):
    src = lambda t: 0.25 * (np.sin(2 * np.pi * 72e3 * t) + np.sin(2 * np.pi * 80e3 * t))
    out = lambda t: 0.25e-3 * np.sin(2 * np.pi * 72e3 * t) + 0.25e-4 * np.sin(2 * np.pi * 80e3 * t)
    data = np.loadtxt(write(tmp_path / "out.txt", out, src))
    fig = tones.figures("stop", data)
    assert fig["rej_72k_db"] == pytest.approx(60.0, abs=0.05)
    assert fig["atten_80k_db"] == pytest.approx(80.0, abs=0.05)


def test_a_short_run_fails(tmp_path):
    data = np.loadtxt(write(tmp_path / "out.txt", sine(10e3, 0.5), stop=400e-6))
    with pytest.raises(MeasurementError):
        tones.figures("hd3", data)


def test_missing_or_garbled_output_fails(tmp_path, capsys):
    assert tones.main(["tones.py", "hd3", str(tmp_path)]) == 1
    (tmp_path / "out.txt").write_text("0 1\n1e-6 x\n")
    assert tones.main(["tones.py", "hd3", str(tmp_path)]) == 1
    assert tones.main(["tones.py", "nobench", str(tmp_path)]) == 2


def test_gain_needs_the_source(tmp_path):
    data = np.loadtxt(write(tmp_path / "out.txt", sine(5e3, 0.05)))
    with pytest.raises(MeasurementError):
        tones.figures("gain", data)
