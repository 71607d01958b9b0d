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


def tone_record(t_ready=30.5 * T, vocm=0.9, k=0.1, vod=0.4, end=80 * T):
    """A differential tone whose common mode carries k times its half swing, as a common-mode
    loop that weighs one output more would give."""
    t = np.arange(0, end, T / 16)
    en = np.where(t > 2 * T, VDD, 0.0)
    ready = np.where(t > t_ready, VDD, 0.0)
    half = vod / 2 * np.sin(2 * np.pi * 10e3 * t)
    outp = vocm + half * (1 + k)
    outn = vocm - half * (1 - k)
    return np.array([t, en, t, ready, t, outp, t, outn]).T


def test_tone_common_mode_and_range():
    data = tone_record()
    result, _ = wakeup.figures(data, VDD, after=30)
    edge = 31 * T  # the first clk2 end after ready rises at 30.5 periods
    half = 0.2 * np.sin(2 * np.pi * 10e3 * edge)
    assert result["vod_mv"] == pytest.approx(2 * half * 1e3, abs=0.05)
    # common mode: vocm plus k times the half swing at that instant
    assert result["vocm_mv"] == pytest.approx((0.9 + 0.1 * half) * 1e3, abs=0.05)
    # the common mode over the 30 reads from then on, one a period: k times the half swing
    reads = np.sin(2 * np.pi * 10e3 * (edge + np.arange(30) * T))
    expected = 0.1 * 200 * (reads.max() - reads.min())
    assert expected > 15
    assert result["vocm_range_mv"] == pytest.approx(expected, abs=0.05)


def test_tone_sign_of_the_common_mode_error():
    """A heavier outn weight (k < 0) moves the common mode the other way."""
    up, _ = wakeup.figures(tone_record(k=0.1), VDD, after=1)
    down, _ = wakeup.figures(tone_record(k=-0.1), VDD, after=1)
    assert up["vod_mv"] == pytest.approx(down["vod_mv"], abs=1e-6)
    assert (up["vocm_mv"] - 900) == pytest.approx(-(down["vocm_mv"] - 900), abs=0.05)
    assert up["vocm_mv"] != pytest.approx(down["vocm_mv"], abs=1.0)


def test_no_after_figures_without_after():
    result, _ = wakeup.figures(tone_record(), VDD)
    assert "vocm_range_mv" not in result and "vod_mv" not in result


def test_run_too_short_for_the_reads_fails():
    with pytest.raises(MeasurementError):
        wakeup.figures(tone_record(end=40 * T), VDD, after=30)


def test_after_argument_is_checked(tmp_path):
    assert wakeup.main(["wakeup.py", "--after", "x", str(tmp_path)]) == 2
    assert wakeup.main(["wakeup.py", "--after", "0", str(tmp_path)]) == 2
    assert wakeup.main(["wakeup.py", "--after"]) == 2


def test_after_reads_a_written_record(tmp_path, capsys):
    data = tone_record()
    with open(tmp_path / "out.txt", "w") as f:
        for row in data:
            f.write(" ".join("%.9e" % v for v in row) + "\n")
    assert wakeup.main(["wakeup.py", "--after", "30", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vocm_range_mv = " in out and "vod_mv = " in out


def test_garbled_record_fails(tmp_path):
    (tmp_path / "out.txt").write_text("0 1 2\nnot numbers here\n")
    assert wakeup.main(["wakeup.py", "--after", "30", str(tmp_path)]) == 1
