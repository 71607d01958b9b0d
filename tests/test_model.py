import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import decks, noise, sweep
from model.bench import hd3
from model.filter import INTEGRATORS, Filter, capacitors, read_units
from model.params import (PHASE_S, VG_WIRE_F, OUTPUT_LOAD_F, Ota, ParameterError, Parameters, from_dict,
                          gain_points, load, log_errors, log_figures)

CASES = Path(__file__).resolve().parent / "cases" / "model"
# today's counts with the PCC entries in the switched form
UNITS = CASES / "units_switched.json"
FS = 600e3


def test_ideal_model_is_the_designed_network():
    units = read_units(UNITS)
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
    units = read_units(UNITS)
    units = dict(units, integrators={n: (cf_units if n == "int1" else 10) for n in units["integrators"]},
                 branches=[{"name": "s", "source": "x", "dest": "int1", "kind": "d1", "sign": 1,
                            "units": cs_units}],
                 pcc=[])
    return units


def ota(gm, slew, psd=1e-16):
    knee = slew / gm
    wide = max(1.0, 2 * knee)
    return Ota(gm_s=gm, cin_f=100e-15, idd_ua=50.0,
               vid_v=np.array([-wide, -knee, knee, wide]), iout_a=np.array([-slew, -slew, slew, slew]),
               vod_v=np.array([-1.0, 0.0, 1.0]), gain_db=np.array([200.0, 200.0, 200.0]),
               freq_hz=np.array([1.0, 1e4, 1e8]), psd_v2_hz=np.array([psd, psd, psd]))


def clipped_ota(gm, slew, int1=None):
    """Every integrator with the same clipped OTA, or int1 with its own."""
    shared = ota(gm, slew)
    otas = {node: shared for node in INTEGRATORS}
    if int1 is not None:
        otas["int1"] = int1
    return Parameters(unit_f=100e-15, temp_c=27.0, mim_sigma=0.0, ota=otas)


def first_delivery(gm, slew, step, others_slew=None):
    units = lone_integrator(10, 10)
    if others_slew is None:
        p = clipped_ota(gm, slew)
    else:
        p = clipped_ota(gm, others_slew, int1=ota(gm, slew))
    model = Filter(units, p, parasitics=False)
    _, end2 = model.run(np.full(1, step))
    cf = cs = 10 * p.unit_f
    cp = VG_WIRE_F + p.ota["int1"].cin_f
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


def test_each_integrator_slews_with_its_own_ota():
    slew = 0.2e-6
    end, start, *_ = first_delivery(1e-4, slew, 0.25)
    # int1 weak and the others strong, then the other way round
    weak, *_ = first_delivery(1e-4, slew, 0.25, others_slew=2 * slew)
    strong, *_ = first_delivery(1e-4, 2 * slew, 0.25, others_slew=slew)
    assert weak == pytest.approx(end, rel=1e-6)
    assert strong - start == pytest.approx(2 * (end - start), rel=1e-6)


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
    level, fundamental, _ = hd3(Filter(read_units(UNITS), p))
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
    units = read_units(UNITS)
    x = np.full(6, 0.2)
    _, ideal_switches = Filter(units, p, switches=False).run(x)
    tiny = copy.copy(p)
    tiny.r_tg_ohm = tiny.r_tgv_ohm = 0.01
    _, nearly = Filter(units, tiny).run(x)
    _, real = Filter(units, p).run(x)
    assert np.abs(nearly - ideal_switches).max() < 2e-5
    # real switches slow the first steps measurably
    assert np.abs(real - ideal_switches).max() > 1e-4


# switched pcc

def pcc_alone(sign, cp_units, on_phase=2, source="x"):
    """int1 with only a PCC capacitor from the input, no branch."""
    units = lone_integrator(10, 10)
    units["branches"] = []
    units["pcc"] = [{"name": "pcc_int1", "node": "int1", "source": source, "sign": sign, "units": cp_units,
                     "on_phase": on_phase}]
    return units


def test_switched_pcc_hands_its_charge_to_the_output():
    # an OTA that barely moves: the output takes the PCC charge by sharing alone
    p = clipped_ota(1e-12, 1e-15)
    cf = 10 * p.unit_f
    c_out = OUTPUT_LOAD_F + cf * (VG_WIRE_F + p.ota["int1"].cin_f) / (cf + VG_WIRE_F + p.ota["int1"].cin_f)
    results = {}
    for sign, count in ((1, 10), (-1, 10), (1, 20)):
        end1, end2 = Filter(pcc_alone(sign, count), p, parasitics=False, switches=False).run(np.full(1, 0.2))
        cp = count * p.unit_f
        assert end1[0, 0] == pytest.approx(0.0, abs=1e-9)
        assert end2[0, 0] == pytest.approx(sign * 0.2 * cp / (cp + c_out), rel=1e-4)
        results[(sign, count)] = end2[0, 0]
    assert results[(-1, 10)] == pytest.approx(-results[(1, 10)], rel=1e-9)


def test_switched_pcc_loads_its_source_and_not_its_output_while_charging():
    units = read_units(UNITS)
    with_pcc = Filter(units, load(CASES / "params_tt.json"))
    without = Filter(units, load(CASES / "params_tt.json"), pcc=False)
    gm = 2 * with_pcc.amps.gm_s
    taus = {ph: (with_pcc.phases[ph].time_constants(gm), without.phases[ph].time_constants(gm)) for ph in (1, 2)}
    int1, int2 = INTEGRATORS.index("int1"), INTEGRATORS.index("int2")
    # pcc_int2 charges from int1 in phase 1 and sits on int2's output in phase 2; int2's
    # phase-1 figure moves a little only through int3's virtual ground, which both outputs feed
    cap = next(c for c in with_pcc.caps if c.name == "pcc_int2")
    assert cap.plates[1] == (("out_int1", 1), ("gnd", 1)) and cap.plates[2] == (("out_int2", 1), ("gnd", 1))
    assert taus[1][0][int2] == pytest.approx(taus[1][1][int2], rel=0.03)
    assert taus[2][0][int2] > 1.2 * taus[2][1][int2]
    assert taus[1][0][int1] > 1.2 * taus[1][1][int1]


def test_far_plate_form_keeps_the_capacitor_on_the_output():
    units = read_units(UNITS)
    old = dict(units, pcc=[{"name": "pcc_int2", "node": "int2", "far": "int1", "sign": -1, "units": 56,
                            "driven_phase": 2}])
    cap = next(c for c in capacitors(old, 1e-13, parasitics=False) if c.name == "pcc_int2")
    assert cap.plates[2] == (("out_int1", -1), ("out_int2", 1))
    assert cap.plates[1] == (("gnd", 1), ("out_int2", 1))
    broken = copy.deepcopy(old)
    del broken["pcc"][0]["driven_phase"]
    with pytest.raises(ValueError, match="driven_phase"):
        capacitors(broken, 1e-13)
    for key in ("source", "on_phase"):
        broken = copy.deepcopy(units)
        del broken["pcc"][1][key]
        with pytest.raises(ValueError, match=key):
            capacitors(broken, 1e-13)
    broken = copy.deepcopy(units)
    broken["pcc"][1]["on_phase"] = 3
    with pytest.raises(ValueError):
        capacitors(broken, 1e-13)


def test_pcc_charged_from_the_input_in_phase_two_fails():
    # the model holds the input at its phase-1 sample only
    with pytest.raises(ValueError, match="phase 1"):
        capacitors(pcc_alone(1, 10, on_phase=1), 1e-13)
    capacitors(pcc_alone(1, 10, on_phase=2), 1e-13)


# per-integrator parameters

def test_one_ota_file_stands_for_all_five():
    p = load(CASES / "params_tt.json")
    assert all(p.ota[node] is p.ota["int1"] for node in INTEGRATORS)
    assert p.ota["int3"].gm_s == pytest.approx(8.60616e-05)


def test_per_integrator_file_round_trip_and_its_faults(tmp_path):
    p = clipped_ota(1e-4, 1e-6, int1=ota(2e-4, 3e-6, psd=4e-16))
    p.bias = {"gates": {"pg": 1.09}, "ib_ua": {n: 3.9 for n in INTEGRATORS}, "units": {n: 20.0 for n in INTEGRATORS}}
    data = json.loads(p.to_json())
    back = from_dict(data)
    assert back.ota["int1"].gm_s == 2e-4 and back.ota["int2"].gm_s == 1e-4
    assert back.ota["int1"].white_psd() == pytest.approx(4e-16)
    assert back.bias["units"]["int4"] == 20.0
    for change in (lambda d: d["ota"].pop("int4"), lambda d: d["ota"]["int2"].pop("gm_s"),
                   lambda d: d["ota"]["int5"]["transfer"].update(iout_a=[1, 2, 3, 4]),
                   lambda d: d["bias"]["ib_ua"].pop("int2"), lambda d: d["bias"]["units"].update(int1=-1)):
        broken = copy.deepcopy(data)
        change(broken)
        with pytest.raises(ParameterError):
            from_dict(broken)


def test_amplifiers_look_up_each_integrators_curve():
    weak, strong = ota(1e-4, 1e-6), ota(1e-4, 3e-6)
    for first, second in ((weak, strong), (strong, weak)):
        p = clipped_ota(1e-4, 1e-6)
        p.ota = {node: (first if node == "int1" else second) for node in INTEGRATORS}
        amps = p.amplifiers()
        out = amps.current(np.array([0.5, 0.5, -0.5, 0.005, 0.5]))
        assert out[0] == pytest.approx(first.slew_a)
        assert out[1] == pytest.approx(second.slew_a)
        assert out[2] == pytest.approx(-second.slew_a)
        assert out[3] == pytest.approx(0.005 * 1e-4)
        # beyond the grid the end value holds
        assert amps.current(np.full(5, 9.0))[0] == pytest.approx(first.slew_a)


def test_output_error_matches_the_gain():
    o = ota(1e-4, 1e-6)
    o.gain_db = np.array([40.0, 60.0, 40.0])
    p = clipped_ota(1e-4, 1e-6)
    p.ota = {node: o for node in INTEGRATORS}
    amps = p.amplifiers()
    # half-output 0.5: differential 1 V, 1/A from 1e-3 to 1e-2, half the integral
    expected = 0.5 * 0.5 * (1e-3 + 1e-2)
    assert amps.output_error(np.full(5, 0.5))[0] == pytest.approx(expected)
    assert amps.output_error(np.full(5, -0.5))[0] == pytest.approx(-expected)
    # beyond the measured swing the last gain holds
    assert amps.output_error(np.full(5, 1.0))[0] == pytest.approx(expected + 0.5 * 1e-2)


def test_tagged_gain_points():
    text = "gain_point_int2 -0.1 70\ngain_point_int2 0 71\ngain_point_int2 0.1 70\ngain_point_int4 0 50\n"
    vod, gain = gain_points(text, "int2")
    assert list(gain) == [70, 71, 70]
    with pytest.raises(ParameterError):
        gain_points(text, "int4")


# bias cell and its copies

def test_bias_outputs_are_found_and_counted_in_units():
    devices = decks.bias_devices(CASES / "bias_small.spice")
    branches = decks.branches(devices)
    assert [len(branches[n][0]) for n in INTEGRATORS] == [3, 3, 2, 3, 3]
    assert all(branches[n][1] == ["pg"] for n in INTEGRATORS)
    unit, counts = decks.unit_device(devices, branches)
    assert unit.name == "XMR_0"
    assert [counts[n] for n in INTEGRATORS] == [3, 3, 2, 3, 6]
    lines = decks.copy_branch(*branches["int3"], "ib3", "int3", "b_int3")
    assert len(lines) == 2 and all(line.split()[1:5] == ["b_int3", "hold_pg", "vdd", "vdd"] for line in lines)
    lines = decks.copy_units(unit, 4, "u4", "b_u4")
    assert len(lines) == 4 and lines[0].split()[1:6] == ["b_u4", "hold_pg", "vdd", "vdd",
                                                         "sky130_fd_pr__pfet_01v8_lvt"]


def test_bias_netlist_faults_fail(tmp_path):
    text = (CASES / "bias_small.spice").read_text()
    cases = {"ports": text.replace("ib4 ib5\n", "ib5 ib4\n", 1),
             "none": text.replace(".subckt bias", ".subckt biasx"),
             "resistor": text.replace("XO3_1 ib3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt",
                                      "XO3_1 ib3 vdd sky130_fd_pr__res_high_po_0p35")}
    for name, broken in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(broken)
        with pytest.raises(ParameterError):
            decks.branches(decks.bias_devices(path))
    with pytest.raises(ParameterError):
        decks.bias_devices(tmp_path / "absent.spice")


def bias_log(now, before):
    figures = {}
    for k in range(1, 6):
        figures[f"ib{k}_ua"], figures[f"ib{k}_early_ua"] = now[k - 1], before[k - 1]
    figures["gate_pg_v"] = 1.09
    return figures


def test_bias_run_must_settle_and_start():
    steady = [3.9, 3.9, 1.6, 3.9, 5.0]
    currents, gates = decks.bias_figures(bias_log(steady, steady), ["pg"])
    assert currents["int3"] == 1.6 and gates == {"pg": 1.09}
    for now, before in ((steady, [3.9, 3.9, 1.6, 3.7, 5.0]), ([3.9, 3.9, 1.6, 3.7, 5.0], steady),
                        ([0.0] * 5, [0.0] * 5)):
        with pytest.raises(ParameterError):
            decks.bias_figures(bias_log(now, before), ["pg"])


def test_sweep_grid_counts_whole_units():
    points = sweep.grid({n: 20.0 for n in INTEGRATORS}, relieved=(0.4, 1.0), paying=(1.0, 1.25))
    assert len(points) == 4
    (scales, counts) = points[1]
    assert scales == (1.0, 1.0) and set(counts.values()) == {20}
    scales, counts = points[2]
    assert scales == (0.4, 1.25)
    assert [counts[n] for n in INTEGRATORS] == [25, 8, 25, 8, 25]
    p = clipped_ota(1e-4, 1e-6)
    library = {8: ota(1e-4, 1e-6), 25: ota(2e-4, 2e-6)}
    picked = sweep.with_currents(p, library, counts)
    assert picked.ota["int2"] is library[8] and picked.ota["int1"] is library[25]
    assert p.ota["int2"] is not library[8]
    with pytest.raises(ParameterError):
        sweep.with_currents(p, library, points[0][1])


def test_device_sizes_read_in_either_case():
    from model.decks import Device
    upper = Device("XMPO1_0", ["ib1", "pg", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8_lvt", "L=8 W=1 nf=1")
    lower = Device("XMPO1_0", ["ib1", "pg", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8_lvt", "l=8 w=1 nf=1 m=1")
    assert upper.param("L") == lower.param("L") == 8
    assert upper.param("W") == lower.param("W") == 1
    with pytest.raises(ParameterError):
        Device("x", [], "m", "nf=1").param("L")
