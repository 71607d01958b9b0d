import numpy as np
import pytest

from benches import restart
from benches.spectrum import MeasurementError

T = restart.PERIOD
VDD = 1.8


def record(final=3.2e-6, before=None, stop=18 * T, restart_at=30 * T, end=51 * T, back=4e-6, floor=0.3e-6):
    """ib1 settled at `before`, falling to `floor` in the stop, and back to `final` with a time
    constant of 1 us from `back` after the restart; a ripple of 2% at the clock rate."""
    before = final if before is None else before
    t = np.arange(0, end, T / 32)
    run = np.where((t < stop) | (t >= restart_at), VDD, 0.0)
    ib1 = np.full_like(t, before)
    ib1[t >= stop] = floor + (before - floor) * np.exp(-(t[t >= stop] - stop) / 2e-6)
    late = t >= restart_at + back
    ib1[late] = final + (floor - final) * np.exp(-(t[late] - restart_at - back) / 1e-6)
    ib1 = ib1 * (1 + 0.02 * np.sin(2 * np.pi * t / T))
    return np.array([t, run, t, ib1]).T


def test_restart_time_of_a_known_recovery():
    # within 10%: (final - floor) exp(-x / 1 us) < 0.1 final less the ripple's 2%
    result = restart.figures(record(), VDD)
    expected = 4.0 + np.log((3.2 - 0.3) / (0.1 * 3.2 - 0.02 * 3.2))
    assert result["t_restart_us"] == pytest.approx(expected, abs=0.05)
    assert result["ib1_final_ua"] == pytest.approx(3.2, rel=0.01)
    assert result["ib1_before_ua"] == pytest.approx(3.2, rel=0.01)
    assert result["ib1_stop_ua"] == pytest.approx(0.3, rel=0.05)


def test_a_later_recovery_reads_later():
    # whole periods apart, so the ripple lines up
    early = restart.figures(record(back=2 * T), VDD)["t_restart_us"]
    late = restart.figures(record(back=8 * T), VDD)["t_restart_us"]
    assert late - early == pytest.approx(6 * T * 1e6, abs=0.06)


def test_a_bias_that_stays_off_never_restarts():
    result = restart.figures(record(final=0.01e-6, back=0), VDD)
    assert result["t_restart_us"] == restart.NEVER


def test_a_bias_that_comes_back_elsewhere_never_restarts():
    result = restart.figures(record(final=2.0e-6, before=3.2e-6), VDD)
    assert result["t_restart_us"] == restart.NEVER


def test_a_bias_that_never_fell_reads_zero():
    result = restart.figures(record(floor=3.2e-6), VDD)
    assert result["t_restart_us"] == 0.0


def test_clocks_that_never_stop_or_restart_fail():
    data = record()
    data[:, 1] = VDD
    with pytest.raises(MeasurementError):
        restart.figures(data, VDD)
    data = record(restart_at=60 * T)
    with pytest.raises(MeasurementError):
        restart.figures(data, VDD)


def test_too_short_a_record_fails():
    with pytest.raises(MeasurementError):
        restart.figures(record(end=35 * T), VDD)


def test_missing_or_garbled_output_fails(tmp_path):
    assert restart.main(["restart.py", str(tmp_path)]) == 1
    (tmp_path / "out.txt").write_text("0 1.8 0 1e-6\n1e-9 1.8 1e-9\n")
    assert restart.main(["restart.py", str(tmp_path)]) == 1
