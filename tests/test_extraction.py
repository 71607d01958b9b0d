"""The drawn core's extraction in the model (model/extraction.py): a small
hand-written core with known nets and capacitors, the mapping of each net to
the model's plates, the refusals, and a core whose wiring is exactly the
model's estimated loads, which must give the estimated model's outputs."""
import copy
from pathlib import Path

import numpy as np
import pytest

from model.extraction import ExtractionError, half_circuit, normal, read_core, value
from model.filter import INTEGRATORS, Filter, capacitors, read_units
from model.params import BOTTOM_SHARE, OUTPUT_LOAD_F, OUTPUT_WIRE_F, TOP_SHARE, VG_WIRE_F, load

CASES = Path(__file__).resolve().parent / "cases" / "model"
GND = ("gnd", 1)

UNITS = {
    "unit": {"farad": 1e-13, "w_um": 7, "l_um": 7},
    "integrators": {"int1": 4, "int2": 3, "int3": 2, "int4": 4, "int5": 4},
    "branches": [
        {"name": "h1", "kind": "d1", "source": "int1", "dest": "int2", "sign": 1, "units": 2},
        {"name": "h3", "kind": "h1", "source": "int1", "dest": "int3", "sign": 1, "units": 1},
    ],
    "pcc": [{"name": "pcc_int2", "node": "int2", "far": "int1", "sign": 1, "units": 1, "driven_phase": 2}],
}

PORTS = "vdd vss o1p o1n vg2p vg2n o2p o2n vg3p vg3n o3p o3n h1_tp h1_tn h1_bp h1_bn h3_bp h3_bn pcc2_fp pcc2_fn"


def unit_lines(top, bottom, count, start):
    return [f"X{start + i} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=7 w=7" for i in range(count)]


def core_text(wiring, units=None, extra_units=()):
    """A core holding the units of UNITS (int2 and int3, h1, h3, pcc_int2),
    a dummy, an amplifier's CMFB unit and the given wiring lines."""
    units = units or UNITS
    counts = {"cf2": units["integrators"]["int2"], "cf3": units["integrators"]["int3"], "h1": 2, "h3": 1, "pcc": 1}
    pairs = [("vg2p", "o2p", counts["cf2"]), ("vg2n", "o2n", counts["cf2"]),
             ("vg3p", "o3p", counts["cf3"]), ("vg3n", "o3n", counts["cf3"]),
             ("h1_tp", "h1_bp", counts["h1"]), ("h1_tn", "h1_bn", counts["h1"]),
             ("vg3n", "h3_bp", counts["h3"]), ("vg3p", "h3_bn", counts["h3"]),
             ("o2p", "pcc2_fp", counts["pcc"]), ("o2n", "pcc2_fn", counts["pcc"]),
             ("vss", "vss", 3), ("o2p", "xota2_ctrl", 2)] + list(extra_units)
    lines = ["* hiq_core, extracted by Magic", f".subckt hiq_core {PORTS}"]
    for top, bottom, count in pairs:
        lines += unit_lines(top, bottom, count, len(lines))
    lines += list(wiring) + [".ends hiq_core", ".subckt ota a b", "C0 a b 1f", ".ends"]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def plates_of(units, pcc=True):
    return {c.name: c.plates for c in capacitors(units, 1e-13, pcc=pcc, parasitics=False)}


def wires(tmp_path, lines, pcc=True):
    core = read_core(write(tmp_path, core_text(lines)))
    caps, held = half_circuit(core, UNITS, plates_of(UNITS, pcc))
    return {(p[1], p[2]): f for _, f, p in caps}, held


def test_values_with_and_without_suffix():
    assert value("3.07732e-14") == pytest.approx(3.07732e-14)
    assert value("1.5f") == pytest.approx(1.5e-15)
    assert value("2P") == pytest.approx(2e-12)
    assert value("1meg") == pytest.approx(1e6)
    for bad in ("1x2", "f", "", "1.2q"):
        with pytest.raises(ExtractionError):
            value(bad)


def test_each_net_takes_its_plate_in_each_phase_at_half_the_capacitance(tmp_path):
    caps, held = wires(tmp_path, [
        "C0 h1_bp vss 10f",      # h1 bottom, p side: int1's output in phase 1, vcm in phase 2
        "C1 h1_bn vss 6f",       # the n side: the same capacitor in the half circuit
        "C2 vg2p o3n 4f",        # coupling across halves: opposite polarity
        "C3 vg2p o3p 2f",        # within a half
        "C4 h3_bp vdd 8f",       # held branch: int1's output in phase 1, its floating plate in phase 2
        "C5 pcc2_fp vss 2f",     # far plate: vcm in phase 1, int1's output in phase 2
        "C6 xota2_fp vss 1f",    # both ends ac ground: dropped
        "C7 H1_TP P2 12f",       # upper case; a clock net is an ac ground
    ])
    assert held == {"cf_int2", "cf_int3", "h1", "h3", "pcc_int2"}
    out1, vg2, out3 = ("out_int1", 1), ("vg_int2", 1), ("out_int3", 1)
    assert caps[((out1, GND), (GND, GND))] == pytest.approx(8e-15)
    assert caps[((vg2, ("out_int3", -1)), (vg2, ("out_int3", -1)))] == pytest.approx(2e-15)
    assert caps[((vg2, out3), (vg2, out3))] == pytest.approx(1e-15)
    assert caps[((out1, GND), (("float_int1_int3_h1", 1), GND))] == pytest.approx(4e-15)
    assert caps[((GND, GND), (out1, GND))] == pytest.approx(1e-15)
    # h1's top plate: vcm while int1 is sampled, int2's virtual ground in phase 2
    assert caps[((GND, GND), (vg2, GND))] == pytest.approx(6e-15)
    assert sum(caps.values()) == pytest.approx((10 + 6 + 4 + 2 + 8 + 2 + 12) / 2 * 1e-15)


def test_the_copy_without_pcc_loses_the_far_plates_wiring(tmp_path):
    caps, _ = wires(tmp_path, ["C0 pcc2_fp vss 2f", "C1 o2p vss 4f"], pcc=False)
    assert list(caps.values()) == [pytest.approx(2e-15)]


def test_normal_turns_both_phases_and_keeps_a_positive_first_plate():
    key = ((("a", -1), ("b", 1)), (GND, ("b", -1)))
    assert normal(key) == ((("a", 1), ("b", -1)), (GND, ("b", 1)))
    assert normal(normal(key)) == normal(key)
    assert normal(((GND, ("b", 1)), (GND, GND))) == ((GND, ("b", 1)), (GND, GND))


def test_refusals(tmp_path):
    # no core in the netlist
    with pytest.raises(ExtractionError):
        read_core(write(tmp_path, ".subckt ota a b\nC0 a b 1f\n.ends\n"))
    # a core with no .ends
    with pytest.raises(ExtractionError):
        read_core(write(tmp_path, core_text([]).split(".ends hiq_core")[0]))
    # a garbled value
    with pytest.raises(ExtractionError):
        read_core(write(tmp_path, core_text(["C0 h1_bp vss 1x2"])))
    # a capacitor line with no value
    with pytest.raises(ExtractionError):
        read_core(write(tmp_path, core_text(["C0 h1_bp vss"])))
    # wiring but no unit: not an extraction
    with pytest.raises(ExtractionError):
        read_core(write(tmp_path, f".subckt hiq_core {PORTS}\nC0 o2p vss 1f\n.ends\n"))
    # the schematic core (subcircuit instances, no unit device, no C line) reads as None
    assert read_core(write(tmp_path, f".subckt hiq_core {PORTS}\nxcaps o2p vss hiq_caps\n.ends\n")) is None
    # a unit between two of the core's signal nets that belongs to no capacitor
    core = read_core(write(tmp_path, core_text([], extra_units=[("h1_tp", "o3p", 1)])))
    with pytest.raises(ExtractionError):
        half_circuit(core, UNITS, plates_of(UNITS))
    # a core drawn from other counts
    other = copy.deepcopy(UNITS)
    other["integrators"]["int2"] = 5
    core = read_core(write(tmp_path, core_text([], units=other)))
    with pytest.raises(ExtractionError):
        half_circuit(core, UNITS, plates_of(UNITS))


def estimated_core(units, unit_f, pcc=True):
    """The core of the product's units.json with, as wiring, exactly the
    model's estimated loads: each held capacitor's plate shares, and each
    drawn integrator's virtual-ground and output wiring, on both halves.
    For the copy without PCC, the PCC capacitor's output-side share is left
    out too (its far-plate share goes with the far plate)."""
    held = {"cf_int2": ("vg2{s}", "o2{s}"), "cf_int3": ("vg3{s}", "o3{s}"),
            "pcc_int2": ("o2{s}", "pcc2_f{s}")}
    for b in units["branches"]:
        if b["dest"] in ("int2", "int3"):
            top = "vg3{t}" if b["name"] == "h3" else b["name"] + "_t{s}"
            held[b["name"]] = (top, b["name"] + "_b{s}")
    count = {f"cf_{n}": c for n, c in units["integrators"].items()}
    count.update({b["name"]: b["units"] for b in units["branches"]})
    count.update({p["name"]: p["units"] for p in units["pcc"]})
    ports = {"vss", "vdd"}
    lines, wiring = [], []
    for name, (top, bottom) in held.items():
        farad = count[name] * unit_f
        for s, t in (("p", "n"), ("n", "p")):
            top_net, bottom_net = top.format(s=s, t=t), bottom.format(s=s, t=t)
            ports |= {top_net, bottom_net}
            lines += unit_lines(top_net, bottom_net, count[name], len(lines))
            wiring += [(bottom_net, BOTTOM_SHARE * farad)]
            if pcc or name != "pcc_int2":
                wiring += [(top_net, TOP_SHARE * farad)]
    for k in (2, 3):
        for s in "pn":
            wiring += [(f"vg{k}{s}", VG_WIRE_F), (f"o{k}{s}", OUTPUT_WIRE_F)]
            ports |= {f"vg{k}{s}", f"o{k}{s}"}
    lines += [f"C{i} {net} vss {farad:.12e}" for i, (net, farad) in enumerate(wiring)]
    return "\n".join([f".subckt hiq_core {' '.join(sorted(ports))}"] + lines + [".ends"]) + "\n"


def test_a_core_with_the_estimated_loads_gives_the_estimated_model(tmp_path):
    units = read_units()
    p = load(CASES / "params_tt.json")
    p.mim_sigma = 0.0
    x = 0.25 * np.sin(2 * np.pi * 10e3 * (np.arange(40) + 0.5) / 600e3)
    for pcc in (True, False):
        core = read_core(write(tmp_path, estimated_core(units, p.unit_f, pcc)))
        estimated = Filter(units, p, pcc=pcc)
        drawn = Filter(units, p, pcc=pcc, core=core)
        names = {c.name for c in drawn.caps}
        assert "h1_bot" not in names and "h1_bot" in {c.name for c in estimated.caps}
        loads = {c.name: c.farad for c in drawn.caps if c.name.startswith(("load_", "vgpar_"))}
        assert loads["load_int2"] == pytest.approx(OUTPUT_LOAD_F - OUTPUT_WIRE_F)
        assert loads["load_int1"] == pytest.approx(OUTPUT_LOAD_F)
        assert loads["vgpar_int3"] == pytest.approx(p.ota["int3"].cin_f)
        _, end_estimated = estimated.run(x)
        _, end_drawn = drawn.run(x)
        assert np.abs(end_drawn - end_estimated).max() < 1e-9
    # a larger virtual-ground load on int2 moves the outputs
    _, end_estimated = Filter(units, p).run(x)
    heavier = read_core(write(tmp_path, estimated_core(units, p.unit_f).replace(
        ".ends", "Cx vg2p vss 300f\nCy vg2n vss 300f\n.ends")))
    _, moved = Filter(units, p, core=heavier).run(x)
    assert np.abs(moved - end_estimated).max() > 1e-6


def test_integrators_of_the_core_are_those_with_both_ports():
    from model.filter import drawn_integrators
    assert drawn_integrators(None) == set()

    class Ports:
        ports = ["vg2p", "o2p", "o3p", "vg4p"]
    assert drawn_integrators(Ports) == {"int2"}
    assert set(INTEGRATORS) >= drawn_integrators(Ports)
