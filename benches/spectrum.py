"""Coherent spectra of sampled outputs, and the figures taken from them."""
import numpy as np


class MeasurementError(Exception):
    pass


def read_columns(path, columns):
    """Rows of an ngspice wrdata file (time, value pairs per vector), as a
    float array with the given number of columns; fails on a missing,
    empty, ragged or non-numeric file."""
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasurementError(f"cannot read {path}: {err}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return data


def sample(time, value, instants):
    """The waveform at the given instants, by linear interpolation between
    simulated points; every instant must lie inside the simulated span."""
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sample instants %.4g..%.4g s outside the simulated %.4g..%.4g s"
                               % (instants.min(), instants.max(), time[0], time[-1]))
    return np.interp(instants, time, value)


def spectrum(samples):
    """One-sided amplitude spectrum of a coherent record, no window."""
    samples = np.asarray(samples, float)
    n = len(samples)
    if n < 8:
        raise MeasurementError(f"record of {n} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record holds a value that is not finite")
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / n
    amplitude[0] /= 2
    return amplitude


def tone(samples, cycles):
    """Amplitude of the tone that makes a whole number of cycles in the record."""
    amplitude = spectrum(samples)
    if not 0 < cycles < len(amplitude) - 1:
        raise MeasurementError(f"tone bin {cycles} outside the record's spectrum")
    return amplitude[cycles]


def harmonic_dbc(samples, cycles, order):
    """Level of one harmonic below the fundamental, in dBc; the harmonic is
    folded back into the first Nyquist zone as sampling folds it."""
    n = len(samples)
    amplitude = spectrum(samples)
    fundamental = tone(samples, cycles)
    if fundamental <= 0 or fundamental < amplitude[1:].max():
        raise MeasurementError(f"bin {cycles} does not hold the record's largest tone")
    k = (order * cycles) % n
    k = min(k, n - k)
    if k == cycles or k == 0:
        raise MeasurementError(f"harmonic {order} falls on the fundamental or dc")
    return 20 * np.log10(max(amplitude[k], 1e-30) / fundamental)


def sndr_db(samples, cycles):
    """Fundamental over everything else but dc, in dB."""
    amplitude = spectrum(samples)
    fundamental = tone(samples, cycles)
    rest = np.delete(amplitude, [0, cycles])
    noise = np.sqrt(np.sum(rest ** 2) / 2)
    return 20 * np.log10(fundamental / np.sqrt(2) / max(noise, 1e-30))


def gain_db(out_samples, in_samples, cycles):
    """Output over input at one tone, in dB."""
    return 20 * np.log10(tone(out_samples, cycles) / tone(in_samples, cycles))
