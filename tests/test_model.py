import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.bench import hd3
from model.filter import Filter, read_units
from model.params import (PHASE_S, VG_WIRE_F, OUTPUT_LOAD_F, ParameterError, Parameters, gain_points,
                          load, log_errors, log_figures)

CASES = Path(__file__).resolve().parent / "cases" / "model"
FS = 600e3


def test_ideal_model_is_the_designed_network():
    units = read_units()
    model = Filter(units, ideal=True)
    network = model.network()
    n = np.arange(900)
    for freq in (5e3, 30e3):
        x = np.exp(2j * np.pi * freq * n / FS)
        end1, end2 = model.run(x)
        at1, at2 = network.response(np.array([freq]), FS)
        assert np.abs(end2[-1] / x[-1] - at2[0]).max() < 1e-6
        assert np.abs(end1[-1] / x[-1] - at1[0]).max() < 1e-6


def lone_integrator(cf_units, cs_units):
    """int1 alone, fed by a delayed branch from the input; the other
    integrators have no branch and stay at zero."""
    units = read_units()
    units = dict(units, integrators={n: (cf_units if n == "int1" else 10) for n in units["integrators"]},
                 branches=[{"name": "s", "source": "x", "dest": "int1", "kind": "d1", "sign": 1,
                            "units": cs_units}],
                 pcc=[])
    return units


def clipped_ota(gm, slew):
    knee = slew / gm
    wide = max(1.0, 2 * knee)
    return Parameters(gm_s=gm, cin_f=100e-15, idd_ua=50.0, unit_f=100e-15, temp_c=27.0, mim_sigma=0.0,
                      vid_v=np.array([-wide, -knee, knee, wide]), iout_a=np.array([-slew, -slew, slew, slew]),
                      vod_v=np.array([-1.0, 0.0, 1.0]), gain_db=np.array([200.0, 200.0, 200.0]),
                      freq_hz=np.array([1.0, 1e4, 1e8]), psd_v2_hz=np.array([1e-16, 1e-16, 1e-16]))


def first_delivery(gm, slew, step):
    units = lone_integrator(10, 10)
    p = clipped_ota(gm, slew)
    model = Filter(units, p, parasitics=False)
    _, end2 = model.run(np.full(1, step))
    cf = cs = 10 * p.unit_f
    cp = VG_WIRE_F + p.cin_f
    cl = OUTPUT_LOAD_F
    # charge sharing at the edge: the branch's charge -cs V lands on the virtual ground
    det = (cf + cs + cp) * (cf + cl) - cf ** 2
    start = -cf * cs * step / det
    c_out = cl + cf * (cs + cp) / (cf + cs + cp)
    beta = cf / (cf + cs + cp)
    return end2[0, 0], start, c_out, beta, cs / cf * step


def test_slewing_lands_where_the_hand_formula_says():
    slew = 0.2e-6
    end, start, c_out, _, target = first_delivery(1e-4, slew, 0.25)
    expected = start + slew * PHASE_S / c_out
    assert expected < target - 0.05
    assert end == pytest.approx(expected, rel=1e-6)
    # twice the current, twice the ramp
    end2, *_ = first_delivery(1e-4, 2 * slew, 0.25)
    assert end2 - start == pytest.approx(2 * (end - start), rel=1e-6)


def test_small_step_settles_with_the_loop_time_constant():
    gm = 2e-6
    end, start, c_out, beta, target = first_delivery(gm, 1e-3, 1e-3)
    tau = c_out / (2 * gm * beta)
    assert 1 < PHASE_S / tau < 6
    expected = target - (target - start) * np.exp(-PHASE_S / tau)
    assert end == pytest.approx(expected, rel=1e-4)


def test_noise_integral_of_a_white_spectrum():
    freqs = np.linspace(10.0, 50e3, 2001)
    psd = np.full_like(freqs, 4e-16)
    assert noise.band_power(freqs, psd) == pytest.approx(4e-16 * (36e3 - 100), rel=1e-3)
    assert noise.band_power(freqs, 2 * psd) == pytest.approx(2 * 4e-16 * (36e3 - 100), rel=1e-3)
    assert noise.sampled_variance(1e-16, 100e-9) == pytest.approx(2.5e-10)
    with pytest.raises(ValueError):
        noise.band_power(freqs[freqs > 1e3], psd[freqs > 1e3])


def test_measured_parameters_give_unity_passband_gain():
    p = load(CASES / "params_tt.json")
    level, fundamental, _ = hd3(Filter(read_units(), p))
    # 0.5 V peak differential in, about 0 dB at 10 kHz
    assert fundamental == pytest.approx(0.5, rel=0.02)
    assert level < -40


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{\"gm_s\": 1e-4,")
    with pytest.raises(ParameterError):
        load(path)
    good = json.loads((CASES / "params_tt.json").read_text())
    for change in ({"gm_s": None}, {"gm_s": "fast"}, {"cin_f": -1e-13}, {"noise": {"freq_hz": [1, 2]}}):
        data = copy.deepcopy(good)
        for key, value in change.items():
            if value is None:
                del data[key]
            else:
                data[key] = value
        path.write_text(json.dumps(data))
        with pytest.raises(ParameterError):
            load(path)
    data = copy.deepcopy(good)
    data["transfer"]["iout_a"] = [abs(v) for v in data["transfer"]["iout_a"]]
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(path)


def test_ngspice_log_reading():
    text = (CASES / "gain_log.txt").read_text()
    vod, gain = gain_points(text)
    assert vod[0] < 0 < vod[-1]
    assert gain.max() == pytest.approx(76.5288)
    assert log_figures("gm_s = 8.6E-05\nidd_ua = 55.9\n", ("gm_s", "idd_ua")) == {"gm_s": 8.6e-5, "idd_ua": 55.9}


def test_garbled_or_failed_log_fails():
    with pytest.raises(ParameterError):
        log_figures("gm_s = 8.6E-05\n", ("gm_s", "cin_f"))
    with pytest.raises(ParameterError):
        log_figures("gm_s = fast\n", ("gm_s",))
    with pytest.raises(ParameterError):
        gain_points("gain_point 0.1\ngain_point 0.2 70\ngain_point 0.3 70\n")
    with pytest.raises(ParameterError):
        gain_points("")
    text = (CASES / "failed_log.txt").read_text()
    assert log_errors(text)
    assert not log_errors((CASES / "gain_log.txt").read_text())


def test_switch_resistance_vanishes_as_it_falls():
    p = load(CASES / "params_tt.json")
    assert p.r_tg_ohm > 0 and p.r_tgv_ohm > 0
    units = read_units()
    x = np.full(6, 0.2)
    _, ideal_switches = Filter(units, p, switches=False).run(x)
    tiny = copy.deepcopy(p)
    tiny.r_tg_ohm = tiny.r_tgv_ohm = 0.01
    _, nearly = Filter(units, tiny).run(x)
    _, real = Filter(units, p).run(x)
    assert np.abs(nearly - ideal_switches).max() < 2e-5
    # real switches slow the first steps measurably
    assert np.abs(real - ideal_switches).max() > 1e-4
