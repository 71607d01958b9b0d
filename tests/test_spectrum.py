import numpy as np
import pytest

from benches.spectrum import (MeasurementError, gain_db, harmonic_dbc, read_columns, sample,
                              sndr_db, tone)

N = 120
CYCLES = 2


def record(hd3_dbc, hd5_dbc=-200.0, amplitude=0.5, phase3=0.4):
    n = np.arange(N)
    w = 2 * np.pi * CYCLES * n / N
    return (amplitude * np.sin(w) + amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * w + phase3)
            + amplitude * 10 ** (hd5_dbc / 20) * np.sin(5 * w))


def test_known_third_harmonic():
    assert harmonic_dbc(record(-60.0), CYCLES, 3) == pytest.approx(-60.0, abs=0.01)
    assert harmonic_dbc(record(-72.5), CYCLES, 3) == pytest.approx(-72.5, abs=0.01)


def test_factor_of_two_is_seen():
    # twice the harmonic is 6 dB higher; half the tone is not a change in dBc
    assert harmonic_dbc(record(-60.0 + 20 * np.log10(2)), CYCLES, 3) == pytest.approx(-53.98, abs=0.01)
    assert harmonic_dbc(record(-60.0, amplitude=0.25), CYCLES, 3) == pytest.approx(-60.0, abs=0.01)


def test_harmonics_are_told_apart():
    x = record(-70.0, hd5_dbc=-50.0)
    assert harmonic_dbc(x, CYCLES, 3) == pytest.approx(-70.0, abs=0.01)
    assert harmonic_dbc(x, CYCLES, 5) == pytest.approx(-50.0, abs=0.01)


def test_sign_of_the_harmonic_does_not_matter_but_the_bin_does():
    assert harmonic_dbc(-record(-60.0), CYCLES, 3) == pytest.approx(-60.0, abs=0.01)
    with pytest.raises(MeasurementError):
        harmonic_dbc(record(-60.0), 3, 3)


def test_gain_both_ways():
    x = record(-200.0, amplitude=0.05)
    assert gain_db(2 * x, x, CYCLES) == pytest.approx(6.0206, abs=1e-3)
    assert gain_db(x, 2 * x, CYCLES) == pytest.approx(-6.0206, abs=1e-3)
    assert gain_db(-x, x, CYCLES) == pytest.approx(0.0, abs=1e-9)


def test_tone_amplitude():
    assert tone(record(-200.0, amplitude=0.3), CYCLES) == pytest.approx(0.3, rel=1e-9)


def test_sndr_of_a_known_harmonic():
    assert sndr_db(record(-40.0), CYCLES) == pytest.approx(40.0, abs=0.01)


def test_sampling_is_linear_and_bounded():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert sample(t, v, [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(MeasurementError):
        sample(t, v, [2.5])
    with pytest.raises(MeasurementError):
        sample(t, v, [-0.1])


def test_short_or_bad_records_fail():
    with pytest.raises(MeasurementError):
        harmonic_dbc(record(-60.0)[:4], CYCLES, 3)
    bad = record(-60.0)
    bad[7] = np.nan
    with pytest.raises(MeasurementError):
        harmonic_dbc(bad, CYCLES, 3)
    with pytest.raises(MeasurementError):
        tone(record(-60.0), 0)
    with pytest.raises(MeasurementError):
        harmonic_dbc(np.zeros(N), CYCLES, 3)


def test_reading_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0\n 1e-6 2.0\n 2e-6 3.0\n")
    assert read_columns(good, 2).shape == (3, 2)
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "missing.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0\n 1e-6 abc\n")
    with pytest.raises(MeasurementError):
        read_columns(garbled, 2)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" 0.0 1.0\n 1e-6\n")
    with pytest.raises(MeasurementError):
        read_columns(ragged, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        read_columns(empty, 2)
