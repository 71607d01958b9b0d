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


def edge_spike(held, width=25e-9, gain=0.4):
    """A held staircase of `held` (changing at each clk1 edge) with a spike of
    gain times the level cubed from 5 ns before to `width` after each edge, as
    signal-dependent charge injection gives."""
    def out(t):
        level = held(np.floor(t / T) * T)
        since = t - np.round(t / T) * T
        return level + np.where((since > -5e-9) & (since < width), gain * level ** 3, 0.0)
    return out


def test_the_read_keeps_clear_of_the_clock_edge(tmp_path):
    # the spike's third harmonic is about -33 dBc when the read falls on the edge
    path = tmp_path / "out.txt"
    t = np.arange(0, 560e-6, 2.5e-9)
    out = edge_spike(sine(10e3, 0.5))
    np.savetxt(path, np.array([t, out(t)]).T)
    data = np.loadtxt(path)
    fig = tones.figures("hd3", data)
    assert fig["fundamental_mv"] == pytest.approx(500.0, rel=2e-2)
    assert fig["hd3_dbc"] < -100
    assert tones.figures("hd3", data, lead=0.0)["hd3_dbc"] > -40


def test_the_read_is_before_the_edge_not_after(tmp_path):
    # the value held in phase 2 is read; one read after the edge takes the next period's value
    path = tmp_path / "out.txt"
    t = np.arange(0, 560e-6, 2.5e-9)
    held = lambda t: np.where(np.mod(np.floor(t / T), 2) == 0, 0.1, -0.1)
    np.savetxt(path, np.array([t, held(t)]).T)
    data = np.loadtxt(path)
    before = tones.window(data, "hd3")[0]
    after = tones.window(data, "hd3", lead=-tones.READ_LEAD)[0]
    first = tones.WINDOWS["hd3"][0]
    assert before[0] == pytest.approx(0.1 if (first - 1) % 2 == 0 else -0.1)
    assert after[0] == pytest.approx(-before[0])


def test_the_adc_read_is_where_the_adc_samples(tmp_path):
    """The ADC's read falls halfway down clk2's falling edge (7.5 ns before the clk1 edge),
    after the 40 ns read and before the edge: a ramp that changes only in the last 20 ns of each
    period reads its new value at the ADC's instant and its old value at the 40 ns one."""
    assert 5e-9 < tones.READ_ADC_LEAD < 10e-9 < tones.READ_LEAD
    t = np.arange(0, 560e-6, 0.5e-9)
    since = t - np.ceil(t / T) * T  # negative: time to the next clk1 edge
    step = np.where(since > -20e-9, 1.0, 0.0)
    data = np.array([t, step]).T
    assert tones.window(data, "hd3", lead=tones.READ_ADC_LEAD)[0] == pytest.approx(1.0)
    assert tones.window(data, "hd3")[0] == pytest.approx(0.0)
