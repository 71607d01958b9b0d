"""Discrete-time model of the filter, stepped phase by phase.

The half circuit is a set of capacitors whose plates the switches put on
nets: the input x, vcm (0), each integrator's virtual ground vg and output
out, or a floating plate.  A plate on net n with polarity p (p = -1 for a
plate wired to the other half) gives the capacitor the incidence vector
e = pA u(nA) - pB u(nB), its charge is q = C e.v and net n holds the charge
(sum of C e e^T) v.  At each phase edge every plate keeps its charge, so the
nets' charges are Q = sum e_new q_old, and the voltages just after the edge
solve K v = Q.  Through the phase each amplifier k adds charge Q_k to its
output, v = v0 + S Q with S = K^-1 B, and

    dQ_k/dt = I(vid_k),  vid_k = -2 (vg_k + F(out_k))

with I the large-signal transfer of the OTA (slewing at its extremes, gm
about zero) and F the input error that the finite, swing-dependent dc gain
leaves (F' = 1/A).

With switch resistance, a capacitor that a switch connects in a phase keeps
its charge as a state, dq/dt = (e.v - q/C) / R, and takes it from its nets,
dQ/dt = -e dq/dt.  The linear part (switches, gm about zero) is stepped
exactly by its matrix exponential, the OTA's departure from gm vid at the
step's midpoint.

Loads: each amplifier's fixed output load, its input capacitance and, until
a block is drawn, estimated wiring and plate parasitics (model.params).  For
the drawn core the extraction's capacitances take their place
(model.extraction): every wiring capacitor on the nets it connects in each
phase, couplings between driven and integrating nets included.

Left out, each of which the transistor benches carry: the switches'
resistance as it moves with the signal (each switch has its resistance at
vcm), their charge injection and clock feedthrough, the clock edges' 5 ns
ramps (an edge is a step; a phase lasts PHASE_S), the CMFB's dynamics (the
half circuit is purely differential), the OTA's inner poles (its transfer is
a static curve) and the halves' mismatch.  With them left out, the model's
HD3 at tt stands within 1 dB of the transistors' on the extracted core
(doc/studies.md, The model on the extracted core).
"""
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
from scnet import Branch, Network  # noqa: E402

from model.extraction import half_circuit  # noqa: E402
from model.params import (ADC_SAMPLE_F, BOTTOM_SHARE, FS, OUTPUT_LOAD_F, OUTPUT_WIRE_F, PHASE_S,  # noqa: E402
                          TOP_SHARE, VG_WIRE_F)

INTEGRATORS = ["int1", "int2", "int3", "int4", "int5"]
GROUND = ("gnd", 1)


@dataclass
class Capacitor:
    name: str
    farad: float
    # per phase: plate a and plate b as (net, polarity); net "gnd" is vcm
    plates: dict = field(default_factory=dict)
    pcc: bool = False
    # per phase: the switches in series with it ("tg" signal side, "tgv" virtual-ground side)
    switches: dict = field(default_factory=dict)


PCC_KEYS = ("name", "node", "source", "sign", "units", "on_phase")
FAR_KEYS = ("name", "node", "far", "sign", "units", "driven_phase")


def read_units(path=ROOT / "design" / "units.json"):
    data = json.loads(Path(path).read_text())
    for key in ("unit", "integrators", "branches", "pcc"):
        if key not in data:
            raise ValueError(f"{path}: no {key}")
    return data


def pcc_entry(entry):
    """A PCC branch in the far-plate form (keys far, driven_phase: the
    capacitor stays on the output and its far plate toggles between the
    source and vcm) or in the switched form (keys source, on_phase)."""
    name = entry.get("name", "?")
    keys = FAR_KEYS if "far" in entry or "driven_phase" in entry else PCC_KEYS
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ValueError(f"pcc entry {name}: no " + ", ".join(missing))
    phase = entry["driven_phase"] if keys is FAR_KEYS else entry["on_phase"]
    source = entry["far"] if keys is FAR_KEYS else entry["source"]
    if phase not in (1, 2):
        raise ValueError(f"pcc entry {name}: phase {phase!r} is neither 1 nor 2")
    if entry["sign"] not in (1, -1):
        raise ValueError(f"pcc entry {name}: sign {entry['sign']!r} is neither 1 nor -1")
    if source != "x" and source not in INTEGRATORS:
        raise ValueError(f"pcc entry {name}: unknown source {source!r}")
    if entry["node"] not in INTEGRATORS:
        raise ValueError(f"pcc entry {name}: unknown node {entry['node']!r}")
    if not (isinstance(entry["units"], int) and entry["units"] > 0):
        raise ValueError(f"pcc entry {name}: units {entry['units']!r} is not a positive count")
    return entry


def pcc_plates(entry):
    """Plates a (bank bottom) and b (bank top) of a PCC capacitor in each
    phase.  Far-plate form: b stays on the integrator's output, a is on the
    source (the other half for sign -1) in the driven phase and on vcm in the
    other.  Switched form: b stays on vcm, a is on the source in the charge
    phase and on the output in the on-phase."""
    out = (f"out_{entry['node']}", 1)
    if "far" in entry:
        driven = entry["driven_phase"]
        return {driven: ((_source(entry["far"]), entry["sign"]), out), 3 - driven: (GROUND, out)}
    on = entry["on_phase"]
    return {3 - on: ((_source(entry["source"]), entry["sign"]), GROUND), on: (out, GROUND)}


def _source(name):
    return "x" if name == "x" else f"out_{name}"


def branch_plates(kind, source, dest, sign):
    """Plates of a branch capacitor in phases 1 and 2: plate a on the source
    side, plate b on the virtual-ground side.  A delayed branch delivers
    with the sign of its wiring; a delay-free, held or unswitched one
    inverts, so its plate b goes to the other half for a positive sign."""
    src = (_source(source), 1)
    vg = f"vg_{dest}"
    float_net = (f"float_{source}_{dest}_{kind}", 1)
    if kind in ("d1", "d2"):
        sample = int(kind[1])
        deliver = 3 - sample
        return {sample: (src, GROUND), deliver: (GROUND, (vg, sign))}
    if kind in ("f1", "f2"):
        on = int(kind[1])
        return {on: (src, (vg, -sign)), 3 - on: (GROUND, GROUND)}
    if kind in ("h1", "h2"):
        on = int(kind[1])
        return {on: (src, (vg, -sign)), 3 - on: (float_net, (vg, -sign))}
    if kind == "u":
        return {1: (src, (vg, -sign)), 2: (src, (vg, -sign))}
    raise ValueError(f"unknown branch kind {kind!r}")


def branch_switches(kind):
    if kind in ("d1", "d2", "f1", "f2"):
        return {1: ("tg", "tgv"), 2: ("tg", "tgv")}
    if kind in ("h1", "h2"):
        on = int(kind[1])
        return {on: ("tg",), 3 - on: ()}
    return {1: (), 2: ()}


def draw(units, unit_f, sigma, rng):
    """Capacitance of a bank of units drawn one by one, averaged over the
    two halves (the differential circuit sees their mean)."""
    if rng is None or sigma == 0:
        return units * unit_f
    return unit_f * np.sum(1 + sigma * rng.standard_normal(2 * units)) / 2


def drawn_integrators(core):
    """Integrators whose virtual grounds and outputs are the drawn core's
    ports: their wiring is in its extraction."""
    if core is None:
        return set()
    return {n for n in INTEGRATORS if {f"vg{n[-1]}p", f"o{n[-1]}p"} <= set(core.ports)}


def capacitors(units, unit_f, sigma=0.0, seed=None, pcc=True, cin_f=0.0, parasitics=True, core=None):
    """Every capacitor of the half circuit with its plates in each phase;
    cin_f is the OTA input capacitance, one for all or one per integrator.
    core is the drawn core's extraction (model.extraction.Core) or None:
    the capacitors it holds and the integrators it holds lose their
    estimated plate and wiring loads and take its wiring instead."""
    rng = np.random.default_rng(seed) if seed is not None else None
    cin = np.broadcast_to(np.asarray(cin_f, float), (len(INTEGRATORS),))
    entries = [pcc_entry(p) for p in units["pcc"]]
    caps = []
    drawn = drawn_integrators(core)
    held = set()
    if core is not None:
        # the names the core holds, known before any estimated load is added; the wiring
        # itself needs every capacitor's plates and is added last
        from model.extraction import owners, unit_owner
        held = set(owners(core, units, unit_owner(units, core.ports)))

    def add(name, farad, plates, is_pcc=False, top_share=TOP_SHARE, bottom_share=BOTTOM_SHARE, switches=None):
        caps.append(Capacitor(name, farad, plates, is_pcc, switches or {}))
        if not parasitics or name in held:
            return
        # bottom plate (a side) and top plate (b side) to substrate, on the net of their plate
        for share, side, tag in ((bottom_share, 0, "bot"), (top_share, 1, "top")):
            if share > 0:
                caps.append(Capacitor(f"{name}_{tag}", share * farad,
                                      {ph: (plates[ph][side], GROUND) for ph in (1, 2)}, is_pcc))

    for node, count in units["integrators"].items():
        c = draw(count, unit_f, sigma, rng)
        # bank top on the virtual ground, bottom on the output
        add(f"cf_{node}", c, {ph: ((f"out_{node}", 1), (f"vg_{node}", 1)) for ph in (1, 2)},
            top_share=TOP_SHARE, bottom_share=BOTTOM_SHARE)
        always = {ph: ((f"out_{node}", 1), GROUND) for ph in (1, 2)}
        # a drawn integrator's output and virtual-ground wiring is in the extraction; its
        # amplifier's own load (CMFB capacitors, drains, switch junctions) and input stay
        wire_out, wire_vg = (0.0, 0.0) if node in drawn else (OUTPUT_WIRE_F, VG_WIRE_F)
        caps.append(Capacitor(f"load_{node}", OUTPUT_LOAD_F - OUTPUT_WIRE_F + wire_out, always))
        caps.append(Capacitor(f"vgpar_{node}", wire_vg + cin[INTEGRATORS.index(node)],
                              {ph: ((f"vg_{node}", 1), GROUND) for ph in (1, 2)}))
    caps.append(Capacitor("adc", ADC_SAMPLE_F, {1: (GROUND, GROUND), 2: (("out_int5", 1), GROUND)},
                          switches={1: ("tg",), 2: ("tg",)}))
    for b in units["branches"]:
        c = draw(b["units"], unit_f, sigma, rng)
        add(b["name"], c, branch_plates(b["kind"], b["source"], b["dest"], b["sign"]),
            switches=branch_switches(b["kind"]))
    if pcc:
        for p in entries:
            c = draw(p["units"], unit_f, sigma, rng)
            # far-plate form: bank bottom on the far plate; switched form: bank top on the
            # switched plate and bottom on vcm (netlist/*.spice)
            shares = {} if "far" in p else {"top_share": BOTTOM_SHARE, "bottom_share": TOP_SHARE}
            add(p["name"], c, pcc_plates(p), True, switches={1: ("tg",), 2: ("tg",)}, **shares)
    if core is not None:
        plates = {cap.name: cap.plates for cap in caps}
        wiring, _ = half_circuit(core, units, plates)
        caps += [Capacitor(name, farad, wire_plates) for name, farad, wire_plates in wiring]
    for cap in caps:
        # the input is held at its phase-1 sample, which is what every branch on x takes:
        # a plate on x in phase 2 would see the input move, which the model does not carry
        if any(net == "x" for net, _ in cap.plates[2]):
            raise ValueError(f"{cap.name}: a plate on the input in phase 2; the model holds the input "
                             "only in phase 1, so a branch or PCC capacitor charged from it must take "
                             "it in phase 1")
    return caps


class Phase:
    """The network in one phase: the capacitance matrix of the directly
    connected capacitors over the internal nets, its coupling to x, and the
    map from amplifier charge to voltages.  ohms gives each switch's
    resistance, or None for ideal switches."""

    def __init__(self, caps, phase, nets, ohms=None):
        self.nets = nets
        index = {n: i for i, n in enumerate(nets)}
        count = len(nets)
        self.incidence = np.zeros((len(caps), count))
        self.x_incidence = np.zeros(len(caps))
        for i, cap in enumerate(caps):
            for (net, polarity), side in zip(cap.plates[phase], (1, -1)):
                if net == "gnd":
                    continue
                if net == "x":
                    self.x_incidence[i] += side * polarity
                else:
                    self.incidence[i, index[net]] += side * polarity
        self.farad = np.array([cap.farad for cap in caps])
        ohms = ohms or {}
        self.ohms = np.array([sum(ohms.get(sw, 0.0) for sw in cap.switches.get(phase, ())) for cap in caps])
        self.switched = self.ohms > 0
        direct = ~self.switched
        inc, c = self.incidence[direct], self.farad[direct]
        self.k = (inc.T * c) @ inc
        # a net with no direct capacitor in this phase (a floating plate while it is driven)
        unused = np.diag(self.k) == 0
        self.k[unused, unused] = 1.0
        self.k_x = (inc.T * c) @ self.x_incidence[direct]
        self.k_inv = np.linalg.inv(self.k)
        self.m = self.k_inv @ self.k_x
        self.out = np.array([index[f"out_{n}"] for n in INTEGRATORS])
        self.vg = np.array([index[f"vg_{n}"] for n in INTEGRATORS])
        self.b = np.zeros((count, len(INTEGRATORS)))
        self.b[self.out, np.arange(len(INTEGRATORS))] = 1.0
        self.s = self.k_inv @ self.b
        self.s_vg = self.s[self.vg]
        self.s_out = self.s[self.out]
        # every capacitor on its nets, as with ideal switches
        k_all = (self.incidence.T * self.farad) @ self.incidence
        k_all[np.diag(k_all) == 0, np.diag(k_all) == 0] = 1.0
        self.s_vg_closed = (np.linalg.inv(k_all) @ self.b)[self.vg]
        self._stepper = {}

    def net_charges(self, charges):
        """Charge on each net from its direct plates, which keep their
        charges across the edge."""
        direct = ~self.switched
        return self.incidence[direct].T @ charges[direct]

    def voltages(self, q_nets, x):
        return self.k_inv @ q_nets - self.m * x

    def start(self, charges, x):
        """Net voltages just after the edge, from the capacitors' charges."""
        return self.voltages(self.net_charges(charges), x)

    def charges(self, v, x, switched=None):
        q = self.farad * (self.incidence @ v + self.x_incidence * x)
        if switched is not None:
            q[self.switched] = switched
        return q

    def time_constants(self, gm_half):
        """Linear settling time constant of each integrator alone, with
        ideal switches; gm_half one for all or one per integrator."""
        return 1.0 / (np.asarray(gm_half, float) * np.diag(self.s_vg_closed))

    def stepper(self, gm_half, h):
        """Exact step of the linear part over h and h/2, for the state
        y = (net charges, switched capacitors' charges):
        y' = A y + c x + B r, r the OTA current beyond -gm_half vg;
        gm_half one per integrator."""
        gm_half = np.broadcast_to(np.asarray(gm_half, float), (len(INTEGRATORS),))
        key = (tuple(gm_half), h)
        if key in self._stepper:
            return self._stepper[key]
        e = self.incidence[self.switched]
        xs = self.x_incidence[self.switched]
        g = 1.0 / self.ohms[self.switched]
        cs = self.farad[self.switched]
        nets, ns = len(self.nets), int(self.switched.sum())
        pick_vg = np.zeros((len(INTEGRATORS), nets))
        pick_vg[np.arange(len(INTEGRATORS)), self.vg] = 1.0
        em = e @ self.k_inv
        a = np.zeros((nets + ns, nets + ns))
        gm_b = self.b * gm_half
        a[:nets, :nets] = -e.T @ (g[:, None] * em) - gm_b @ pick_vg @ self.k_inv
        a[:nets, nets:] = e.T * (g / cs)
        a[nets:, :nets] = g[:, None] * em
        a[nets:, nets:] = -np.diag(g / cs)
        drive = g * (xs - e @ self.m)
        c = np.concatenate([-e.T @ drive + gm_b @ (pick_vg @ self.m), drive])
        b = np.vstack([self.b, np.zeros((ns, len(INTEGRATORS)))])
        steps = []
        for span in (h, h / 2):
            n = nets + ns
            augmented = np.zeros((2 * n, 2 * n))
            augmented[:n, :n] = a * span
            augmented[:n, n:] = np.eye(n) * span
            full = expm(augmented)
            phi, gamma = full[:n, :n], full[:n, n:]
            steps.append((phi, gamma @ c, gamma @ b))
        self._stepper[key] = steps
        return steps


class Filter:
    def __init__(self, units, params=None, ideal=False, pcc=True, seed=1, steps=64, parasitics=True,
                 switches=True, switched_steps=100, core=None):
        self.units = units
        self.params = params
        self.ideal = ideal or params is None
        unit_f = units["unit"]["farad"] if self.ideal else params.unit_f
        sigma = 0.0 if self.ideal else params.mim_sigma
        self.amps = None if self.ideal else params.amplifiers()
        cin = 0.0 if self.ideal else self.amps.cin_f
        self.caps = capacitors(units, unit_f, sigma, None if self.ideal else seed, pcc, cin, parasitics, core)
        nets = [f"{kind}_{n}" for n in INTEGRATORS for kind in ("vg", "out")]
        for cap in self.caps:
            for ph in (1, 2):
                for net, _ in cap.plates[ph]:
                    if net not in nets and net not in ("gnd", "x"):
                        nets.append(net)
        self.nets = nets
        ohms = None
        if switches and not self.ideal and params.r_tg_ohm > 0 and params.r_tgv_ohm > 0:
            ohms = {"tg": params.r_tg_ohm, "tgv": params.r_tgv_ohm}
        self.ohms = ohms
        self.phases = {ph: Phase(self.caps, ph, nets, ohms) for ph in (1, 2)}
        self.steps = steps if ohms is None else switched_steps
        self.dt = PHASE_S / self.steps

    def current(self, vg, out):
        vid = -2.0 * (vg + self.amps.output_error(out))
        return self.amps.current(vid)

    def settle(self, phase, v0):
        """Charge each amplifier supplies through the phase, ideal switches."""
        ph = self.phases[phase]
        if self.ideal:
            # infinite gain, complete settling: every virtual ground ends at 0
            return np.linalg.solve(ph.s_vg, -v0[ph.vg])
        vg0, out0 = v0[ph.vg], v0[ph.out]
        q = np.zeros(len(INTEGRATORS), dtype=v0.dtype)

        def rate(q):
            return self.current(vg0 + ph.s_vg @ q, out0 + ph.s_out @ q)

        h = self.dt
        for _ in range(self.steps):
            k1 = rate(q)
            k2 = rate(q + 0.5 * h * k1)
            k3 = rate(q + 0.5 * h * k2)
            k4 = rate(q + h * k3)
            q = q + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        return q

    def settle_switched(self, phase, charges, x):
        """Net voltages and switched charges at the end of the phase, with
        switch resistance: exponential midpoint steps."""
        ph = self.phases[phase]
        gm = self.amps.gm_s
        (phi, gc, gb), (phi2, gc2, gb2) = ph.stepper(2 * gm, self.dt)
        nets = len(self.nets)
        rows_vg, rows_out = ph.k_inv[ph.vg], ph.k_inv[ph.out]
        m_vg, m_out = ph.m[ph.vg], ph.m[ph.out]

        def beyond_linear(y):
            vg = rows_vg @ y[:nets] - m_vg * x
            out = rows_out @ y[:nets] - m_out * x
            return self.current(vg, out) + 2 * gm * vg

        y = np.concatenate([ph.net_charges(charges), charges[ph.switched]])
        for _ in range(self.steps):
            middle = phi2 @ y + gc2 * x + gb2 @ beyond_linear(y)
            y = phi @ y + gc * x + gb @ beyond_linear(middle)
        return ph.voltages(y[:nets], x), y[nets:]

    def run(self, x):
        """Steps through len(x) periods; x[n] is the input (half circuit)
        during phase 1 of period n.  Returns the integrator outputs at the
        end of phase 1 and of phase 2."""
        x = np.asarray(x)
        dtype = complex if np.iscomplexobj(x) else float
        charges = np.zeros(len(self.caps), dtype)
        end1 = np.zeros((len(x), len(INTEGRATORS)), dtype)
        end2 = np.zeros_like(end1)
        for n, xn in enumerate(x):
            for phase, x_phase, store in ((1, xn, end1), (2, 0.0, end2)):
                ph = self.phases[phase]
                if self.ohms is None:
                    v0 = ph.start(charges, x_phase)
                    v = v0 + ph.s @ self.settle(phase, v0)
                    charges = ph.charges(v, x_phase)
                else:
                    v, switched = self.settle_switched(phase, charges, x_phase)
                    charges = ph.charges(v, x_phase, switched)
                store[n] = v[ph.out]
        return end1, end2

    def network(self):
        """The same capacitors as a phase-accurate network of scnet (ideal
        virtual grounds), for transfer functions."""
        unit = self.params.unit_f if self.params is not None and not self.ideal else self.units["unit"]["farad"]
        feedback = {n: c * unit for n, c in self.units["integrators"].items()}
        branches = [Branch(b["name"], b["source"], b["dest"], b["kind"], b["sign"] * b["units"] * unit)
                    for b in self.units["branches"]]
        return Network(list(INTEGRATORS), branches, feedback)


def tone(periods, freq, peak, fs=FS):
    n = np.arange(periods)
    return peak * np.sin(2 * np.pi * freq * (n + 0.5) / fs)
