import numpy as np
import pytest

from benches import wakeup
from benches.spectrum import MeasurementError

T = wakeup.PERIOD
VDD = 1.8


def record(t_en=2 * T, t_ready=30 * T, vocm=0.905, pulse=None, ready_again=None):
    t = np.arange(0, 80 * T, T / 16)
    en = np.where(t > t_en, VDD, 0.0)
    ready = np.where(t > t_ready, VDD, 0.0)
    if pulse:
        en = np.where((t > pulse[0]) & (t < pulse[1]), 0.0, en)
        ready = np.where((t > pulse[0]) & (t < ready_again), 0.0, ready)
    outp = vocm + 0.01 * np.sin(2 * np.pi * t / (7 * T))
    outn = vocm - 0.01 * np.sin(2 * np.pi * t / (7 * T))
    return np.array([t, en, t, ready, t, outp, t, outn]).T


def test_ready_time_and_common_mode():
    result, trace = wakeup.figures(record(), VDD)
    assert result["t_ready_us"] == pytest.approx(28 * T * 1e6, abs=0.01)
    assert result["vocm_mv"] == pytest.approx(905.0, abs=0.01)
    assert len(trace) >= 28


def test_order_of_edges_matters():
    with pytest.raises(MeasurementError):
        wakeup.figures(record(t_en=40 * T, t_ready=30 * T), VDD)
    with pytest.raises(MeasurementError):
        wakeup.figures(record(t_ready=200 * T), VDD)


def test_enable_pulse_restarts_the_sequence():
    result, _ = wakeup.figures(record(pulse=(40 * T, 42 * T), ready_again=70 * T), VDD)
    assert result["t_ready_again_us"] == pytest.approx(28 * T * 1e6, abs=0.01)
    with pytest.raises(MeasurementError):
        wakeup.figures(record(pulse=(40 * T, 42 * T), ready_again=41 * T), VDD)


def test_missing_file_fails(tmp_path):
    assert wakeup.main(["wakeup.py", str(tmp_path)]) == 1
