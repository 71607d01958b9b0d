"""The design script's closed-form PCC equation: the thesis's lone-integrator
value, growth with the load, garbled input, and the sites of the design
against the charge table."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import design  # noqa: E402

PF = 1e-12


def lone(c_in, c_f, c_l):
    return design.pcc_closed_form(*design.lone_integrator_terms(c_in, c_f, c_l))


def test_lone_integrator_gives_the_thesis_equation():
    # C_P = C_in (C_F + C_L) / (C_F - C_in) = 1 x 4.5 / 3 pF
    cp, q0, h, residue = lone(1 * PF, 4 * PF, 0.5 * PF)
    assert cp == pytest.approx(1.5 * PF, rel=1e-12)
    assert residue == pytest.approx(0, abs=1e-12)
    # 2 x 6 / 3 pF
    assert lone(2 * PF, 5 * PF, 1 * PF)[0] == pytest.approx(4 * PF, rel=1e-12)


def test_a_larger_load_gives_a_larger_cp():
    base = lone(1 * PF, 4 * PF, 0.5 * PF)[0]
    assert lone(1 * PF, 4 * PF, 1.0 * PF)[0] == pytest.approx(5 / 3 * PF, rel=1e-12)
    load, own = design.lone_integrator_terms(1 * PF, 4 * PF, 0.5 * PF)
    # a reader of 1 pF charged to the output's end level, C_in / C_F of the source
    with_reader = design.pcc_closed_form(load + [("reader", 1 * PF, 0.25)], own)[0]
    assert with_reader == pytest.approx((1.5 + 0.25 / 0.75) * PF, rel=1e-12)
    assert with_reader > base


@pytest.mark.parametrize("c_in, c_f, c_l", [
    (1 * PF, 1 * PF, 0.5 * PF),          # C_F = C_in: C_P moves no charge
    (float("nan"), 4 * PF, 0.5 * PF),
    (1 * PF, -4 * PF, 0.5 * PF),
    (1 * PF, 4 * PF, -0.5 * PF),
    (1 * PF, 0.0, 0.5 * PF),
])
def test_garbled_lone_input_fails(c_in, c_f, c_l):
    with pytest.raises(ValueError):
        lone(c_in, c_f, c_l)


def test_garbled_terms_fail():
    load, own = design.lone_integrator_terms(1 * PF, 4 * PF, 0.5 * PF)
    with pytest.raises(ValueError):
        design.pcc_closed_form([], own)
    with pytest.raises(ValueError):
        design.pcc_closed_form(load, [])
    with pytest.raises(ValueError):
        design.pcc_closed_form(load + [("bad", -1 * PF, 1.0)], own)
    with pytest.raises(ValueError):
        design.pcc_closed_form(load + [("bad", 1 * PF, complex(math.nan, 0))], own)
    with pytest.raises(ValueError):
        design.pcc_closed_form([("none", 1 * PF, 0.0)], own)


@pytest.fixture(scope="module")
def product():
    units = json.loads((ROOT / "design" / "units.json").read_text())
    counts = dict(units["integrators"])
    counts.update({b["name"]: b["units"] for b in units["branches"]})
    for p in units["pcc"]:
        counts[p["name"]] = p["sign"] * p["units"]
        counts["pccphase_" + p["node"]] = p["driven_phase"]
    (_, _), sec1, hiq, loq = design.prototype()
    coeff, _ = design.solve_coefficients(sec1, hiq, loq)
    coeff, _ = design.scale_dynamic_range(coeff)
    for br in design.branch_list(coeff):
        counts.setdefault(br.name, 0)
    rc = design.rounded_coefficients(coeff, counts)
    caps = {n: abs(v) * design.UNIT_F for n, v in counts.items() if not n.startswith("pccphase_")}
    return coeff, counts, rc, caps


def _site(product, node, monkeypatch):
    """The far-plate closed form of a site as wired in the product, the other
    sites as in units.json, without plate parasitics (the charge table has none)."""
    coeff, counts, rc, caps = product
    monkeypatch.setattr(design, "BOTTOM_SHARE", 0.0)
    monkeypatch.setattr(design, "TOP_SHARE", 0.0)
    ph = design.Phasors(rc, design.TONE_HZ)
    others = [o for o in design.product_pcc(counts) if o[0] != node]
    load, own = design.site_terms(rc, caps, node, design.on_phase(node), design.product_wiring(counts)[node],
                                  others, ph)
    return design.pcc_closed_form(load, own)[0], others


def test_int4_far_plate_is_the_lone_equation(product, monkeypatch):
    """int3 holds in phase 2, so int4's far plate steps by the very sample l1
    took and int4's output starts phase 2 from its own level: with no reader
    in phase 2 the balance is the lone integrator's."""
    _, _, _, caps = product
    cp, _ = _site(product, "int4", monkeypatch)
    expected = caps["l1"] * (caps["int4"] + design.OUTPUT_LOAD_F) / (caps["int4"] - caps["l1"])
    assert cp == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("node", ["int2", "int4"])
def test_closed_form_is_the_charge_tables_best_on_phase_size(product, monkeypatch, node):
    coeff, counts, _, _ = product
    cp, others = _site(product, node, monkeypatch)
    far, sign, driven, form = design.product_wiring(counts)[node]
    i = design.INTEGRATORS.index(node)
    q0 = design.charge_series(coeff, counts, others + [(node, 0.0, far, sign, driven, form)])[1][:, i]
    qu = design.charge_series(coeff, counts, others + [(node, design.UNIT_F, far, sign, driven, form)])[1][:, i]
    grid = np.arange(0, 150, 0.01)
    peaks = np.abs(q0[None, :] + grid[:, None] * (qu - q0)[None, :]).max(axis=1)
    assert cp / design.UNIT_F == pytest.approx(grid[np.argmin(peaks)], rel=0.01)


def test_switched_site_that_no_capacitor_helps_is_sized_zero(product):
    _, counts, rc, caps = product
    ph = design.Phasors(rc, design.TONE_HZ)
    wiring = {n: (design.PCC_SITES[n][1], None, 3 - design.on_phase(n), "switched") for n in design.PCC_SITES}
    sizes = design.pcc_sizes(rc, caps, wiring, ph)
    assert sizes["int4"]["cp"] < 0 and sizes["int4"]["size"] == 0
    assert sizes["int2"]["size"] > 0


def test_the_input_is_taken_at_the_end_of_phase_1_only(product):
    _, _, rc, _ = product
    with pytest.raises(ValueError):
        design.Phasors(rc, design.TONE_HZ).end("x", 2)


def test_finish_writes_only_when_every_miss_is_listed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("design_pcc_charge_gate  the charge gate is missed\nother_row  text\n")
    data = {"a": 1}
    out = tmp_path / "units.json"
    assert design.finish([("ripple", "ripple over")], data, out, pending) == 1
    assert not out.exists()
    assert design.finish([("pcc_charge", "int1"), ("noise", "over")], data, out, pending) == 1
    assert not out.exists()
    assert design.finish([("pcc_charge", "int1")], data, out, tmp_path / "missing") == 1
    assert not out.exists()
    assert design.finish([("pcc_charge", "int1")], data, out, pending) == 1
    assert json.loads(out.read_text()) == data
    out.unlink()
    assert design.finish([], data, out, pending) == 0
    assert json.loads(out.read_text()) == data
