import copy
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.filter import INTEGRATORS, Filter, read_units
from model.params import load

CASES = Path(__file__).resolve().parent / "cases" / "model"
UNITS = CASES / "units_switched.json"


def tt_model(params=None):
    return Filter(read_units(UNITS), params or load(CASES / "params_tt.json"))


def test_densities_integrate_to_the_estimate():
    model = tt_model()
    freqs = noise.band_grid()
    per_density = noise.densities(model, freqs)
    total, per = noise.estimate(model)
    assert set(per_density) == set(INTEGRATORS)
    power = 0.0
    for node in INTEGRATORS:
        ktc, ota = per_density[node]
        assert ktc.shape == ota.shape == freqs.shape
        assert (ktc > 0).all() and (ota > 0).all()
        assert np.sqrt(noise.band_power(freqs, ktc)) == pytest.approx(per[node][0], rel=1e-12)
        assert np.sqrt(noise.band_power(freqs, ota)) == pytest.approx(per[node][1], rel=1e-12)
        power += noise.band_power(freqs, ktc + ota)
    assert np.sqrt(power) == pytest.approx(total, rel=1e-12)
    # the tt case's figure, about 159 uVrms
    assert 1e6 * total == pytest.approx(158.85, abs=0.05)


def test_kt_scales_the_ktc_density_and_the_ota_spectrum_the_ota_density():
    base = load(CASES / "params_tt.json")
    freqs = np.linspace(100.0, 36e3, 40)
    ref = noise.densities(tt_model(base), freqs)
    hot = copy.copy(base)
    hot.temp_c = 2 * (273.15 + base.temp_c) - 273.15
    twice = noise.densities(tt_model(hot), freqs)
    loud = copy.copy(base)
    loud.ota = {node: copy.copy(o) for node, o in base.ota.items()}
    for o in loud.ota.values():
        o.psd_v2_hz = 4 * o.psd_v2_hz
    four = noise.densities(tt_model(loud), freqs)
    for node in INTEGRATORS:
        assert twice[node][0] == pytest.approx(2 * ref[node][0], rel=1e-9)
        assert twice[node][1] == pytest.approx(ref[node][1], rel=1e-9)
        assert four[node][0] == pytest.approx(ref[node][0], rel=1e-9)
        assert four[node][1] == pytest.approx(4 * ref[node][1], rel=1e-9)


def test_a_grid_short_of_the_band_fails():
    model = tt_model()
    for freqs in (np.linspace(1e3, 36e3, 50), np.linspace(100.0, 30e3, 50)):
        with pytest.raises(ValueError):
            noise.estimate(model, freqs)
        with pytest.raises(ValueError):
            noise.integrate(freqs, noise.densities(model, freqs))
