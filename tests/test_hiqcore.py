"""The hiqcore bench's figures: int3's gain read from a known sampled tone, and
the design's gain from the unit counts."""
import json

import numpy as np
import pytest

from benches import hiqcore
from benches.spectrum import MeasurementError
from benches.tones import PERIOD


def record(gain, stop=310e-6, step=10e-9):
    t = np.arange(0, stop, step)
    src = 0.5 * np.sin(2 * np.pi * hiqcore.TONE_HZ * t)
    out = gain * 0.5 * np.sin(2 * np.pi * hiqcore.TONE_HZ * t + 0.7)
    return np.column_stack([t, out, t, src])


def test_known_gain_and_sign_free():
    assert hiqcore.measured_gain_db(record(0.5)) == pytest.approx(-6.0206, abs=2e-3)
    assert hiqcore.measured_gain_db(record(-2.0)) == pytest.approx(6.0206, abs=2e-3)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        hiqcore.measured_gain_db(record(1.0, stop=250e-6))


def test_window_is_one_coherent_cycle():
    assert hiqcore.COUNT * PERIOD * hiqcore.TONE_HZ == pytest.approx(hiqcore.CYCLES)


def test_design_gain_follows_the_counts(tmp_path):
    units = json.loads((hiqcore.ROOT / "design" / "units.json").read_text())
    base = hiqcore.design_gain_db()
    assert -20 < base < 10
    # every branch from the input doubled: a linear network's gain to every node doubles
    for branch in units["branches"]:
        if branch["source"] == "x":
            branch["units"] *= 2
    path = tmp_path / "units.json"
    path.write_text(json.dumps(units))
    assert hiqcore.design_gain_db(path) - base == pytest.approx(6.0206, abs=1e-3)
    # and the first integrator's output is no substitute for int3's
    assert abs(hiqcore.design_gain_db(node="int1") - base) > 1.0
    path.write_text("{}")
    with pytest.raises(MeasurementError):
        hiqcore.design_gain_db(path)


def test_missing_record_fails(tmp_path):
    assert hiqcore.main(["hiqcore.py", str(tmp_path)]) == 1
