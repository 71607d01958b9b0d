"""Design of the filter: prototype, sections, scaling, capacitors and PCC.

Run as `python3 design/design.py`; it prints the design and writes
design/units.json, the unit counts that the netlists are built from.

PCC: each site's C_P is printed from the closed-form per-phase charge balance
of its on-phase with the whole output (pcc_closed_form, site_terms), for the
product's far-plate form and for the switched form of the plan; the charge
table only checks those sizes, at 10 kHz and at 1, 20, 30 and 36 kHz, and the
best residue any C_P reaches is printed per site and phase.  The product's
counts are those that the charge-table search (size_pcc) chose and the signoff
run measured; where the closed form differs from them both are printed.

Gates: every gate runs before anything is written.  If every gate is met the
script writes the output and exits 0.  If a gate misses that signoff/pending
lists by name (LISTED_MISSES: today the PCC charge gate, row
design_pcc_charge_gate), the script still writes the output, so that the
committed counts stay this script's, prints the miss and exits 1.  If any
other gate misses, or a listed miss's row is no longer in signoff/pending, it
writes nothing and exits 1.  No option changes this.
"""
import argparse
import json
from collections import defaultdict
import sys
from pathlib import Path

import numpy as np
import scipy.signal as sg
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(ROOT))
from scnet import Branch, Network, simulate  # noqa: E402
# plate parasitics of a capacitor bank as a share of its capacitance, as the bank generator
# writes them into the netlists: bottom plate (metal 3) with its wiring, top plate's wiring
from netlist.mkbanks import BOTTOM_SHARE, TOP_SHARE  # noqa: E402

FS = 600e3
F_PASS = 36e3
F_STOP = 72e3
RIPPLE_DB = 0.08
STOP_DB = 60.0
ORDER = 5

RIPPLE_LIMIT_DB = 0.1
REJECTION_LIMIT_DB = 55.0
NOISE_BUDGET_UV = 260.0
NOISE_TEMP_K = 273.15 + 85.0
BAND = (100.0, 36e3)
BOLTZMANN = 1.380649e-23

UNIT_W_UM = 7.0
MIM_CA = 2e-15
MIM_DW_UM = 0.15
UNIT_F = MIM_CA * (UNIT_W_UM + MIM_DW_UM) ** 2

# estimated fixed load on each amplifier output, half circuit: CMFB
# capacitors, amplifier drains, switch junctions and wiring
OUTPUT_LOAD_F = 0.35e-12
ADC_SAMPLE_F = 2e-12
TONE_HZ = 10e3
TONE_PEAK_V = 0.25
PCC_RESIDUE_LIMIT = 0.30
# tones at which the charge table checks the PCC sizes (the gate is at TONE_HZ)
PCC_CHECK_TONES_HZ = (10e3, 1e3, 20e3, 30e3, 36e3)

# gate misses that signoff/pending lists by name: the script writes its output and exits 1
PENDING = ROOT / "signoff" / "pending"
LISTED_MISSES = {"pcc_charge": "design_pcc_charge_gate"}

INTEGRATORS = ["int1", "int2", "int3", "int4", "int5"]
SECTION_OF = {"int1": "sec1", "int2": "hiq", "int3": "hiq", "int4": "loq", "int5": "loq"}
PCC_SITES = {"int1": ("s1b", "x"), "int2": ("h1", "int1"), "int4": ("l1", "int3")}


def prototype():
    b, a = sg.ellip(ORDER, RIPPLE_DB, STOP_DB, F_PASS, fs=FS)
    z, p, k = sg.tf2zpk(b, a)
    sos = sg.zpk2sos(z, p, k, pairing="nearest")
    first = [s for s in sos if abs(s[2]) < 1e-12 and abs(s[5]) < 1e-12]
    second = [s for s in sos if not (abs(s[2]) < 1e-12 and abs(s[5]) < 1e-12)]
    if len(first) != 1 or len(second) != 2:
        raise SystemExit("the prototype did not split into one first-order and two second-order sections")
    second.sort(key=lambda s: section_q(s))
    return (b, a), first[0], second[1], second[0]


def s_domain_poles(section):
    poles = np.roots(section[3:])
    return 2 * FS * (poles - 1) / (poles + 1)


def section_q(section):
    s = s_domain_poles(section)
    s = s[np.argmax(np.abs(s.imag))]
    return abs(s) / (2 * abs(s.real))


def section_f0(section):
    s = s_domain_poles(section)
    return np.max(np.abs(s)) / (2 * np.pi)


def first_order_pole(section):
    """Frequency (Hz) of a first-order section's real pole; its second-order form
    [b0, b1, 0, 1, a1, 0] also has a root at z = 0, which is no pole of the section."""
    if abs(section[2]) > 1e-12 or abs(section[5]) > 1e-12:
        raise ValueError("not a first-order section: %s" % (list(section),))
    z_pole = -section[4] / section[3]
    s_pole = 2 * FS * (z_pole - 1) / (z_pole + 1)
    return abs(s_pole) / (2 * np.pi)


def sec1_branches(c):
    return [
        Branch("s1a", "x", "int1", "f1", c["s1a"]),
        Branch("s1b", "x", "int1", "d1", c["s1b"]),
        Branch("s1d", "int1", "int1", "d2", c["s1d"]),
    ]


def hiq_branches(c):
    return [
        Branch("h1", "int1", "int2", "d1", c["h1"]),
        Branch("h5", "int3", "int2", "d2", c["h5"]),
        Branch("h6", "int2", "int2", "d2", c["h6"]),
        Branch("h2", "int2", "int3", "f1", c["h2"]),
        Branch("h3", "int1", "int3", "h1", c["h3"]),
        Branch("h7", "int1", "int3", "f1", c["h7"]),
    ]


def loq_branches(c):
    return [
        Branch("l1", "int3", "int4", "d1", c["l1"]),
        Branch("l5", "int5", "int4", "d2", c["l5"]),
        Branch("l2", "int4", "int5", "f1", c["l2"]),
        Branch("l4", "int5", "int5", "d2", c["l4"]),
        Branch("l3", "int3", "int5", "u", c["l3"]),
    ]


HIQ_FREE = ["h1", "h3", "h5", "h6", "h7"]
LOQ_FREE = ["l1", "l3", "l4", "l5"]


def network(coeff, feedback=None, load=None, switched_loads=()):
    feedback = feedback or {node: 1.0 for node in INTEGRATORS}
    return Network(list(INTEGRATORS),
                   sec1_branches(coeff) + hiq_branches(coeff) + loq_branches(coeff),
                   dict(feedback), dict(load or {}), list(switched_loads))


def output_response(net, freqs):
    a, b = net.response(freqs, FS)
    return a, b, b[:, INTEGRATORS.index("int5")]


def solve_coefficients(sec1, hiq, loq):
    """Integrator coefficients (normalised to each integrating capacitor) that
    realise the three sections exactly, output read at the end of phase 2."""
    p = -sec1[4]
    damp = 1 - p
    coeff = {"s1a": sec1[0], "s1b": sec1[0] / p, "s1d": -damp, "h2": 1.0, "l2": 1.0}
    freqs = np.linspace(1e3, 290e3, 48)
    h1 = sg.freqz(sec1[:3], sec1[3:], freqs, fs=FS)[1]
    hh = sg.freqz(hiq[:3], hiq[3:], freqs, fs=FS)[1]
    hl = sg.freqz(loq[:3], loq[3:], freqs, fs=FS)[1]
    rng = np.random.default_rng(7)

    def fit(free, target, read, extra):
        def residual(values):
            trial = dict(coeff, **dict(zip(free, values)), **extra)
            a, b = network(trial).response(freqs, FS)
            r = read(a, b) - target
            w = 1 / np.abs(target)
            return np.concatenate([r.real * w, r.imag * w])

        best = None
        for _ in range(40):
            sol = least_squares(residual, rng.normal(0, 0.5, len(free)), xtol=1e-15, ftol=1e-15, gtol=1e-15)
            if best is None or sol.cost < best.cost:
                best = sol
            if best.cost < 1e-24:
                break
        return dict(zip(free, best.x)), np.max(np.abs(residual(best.x)))

    placeholder = {"l1": 0.0, "l3": 0.0, "l4": 0.0, "l5": 0.0}
    found, err_hiq = fit(HIQ_FREE, h1 * hh, lambda a, b: a[:, 2], placeholder)
    coeff.update(found)
    found, err_loq = fit(LOQ_FREE, h1 * hh * hl, lambda a, b: b[:, 4], {})
    coeff.update(found)
    a, b = network(coeff).response(freqs, FS)
    err_sec1 = np.max(np.abs(a[:, 0] - h1) / np.abs(h1))
    return coeff, max(err_sec1, err_hiq, err_loq)


def branch_list(coeff):
    return sec1_branches(coeff) + hiq_branches(coeff) + loq_branches(coeff)


def scale_dynamic_range(coeff):
    """Scale int1 to int4 so that each output peaks at the filter output's peak
    over 0 to 300 kHz (the integrators see blockers that the filter removes)."""
    freqs = np.linspace(100, 300e3, 3000)
    coeff = dict(coeff)
    for _ in range(3):
        a, b, out = output_response(network(coeff), freqs)
        target = np.max(np.abs(out))
        peaks = np.maximum(np.abs(a), np.abs(b)).max(axis=0)
        for i, node in enumerate(INTEGRATORS[:-1]):
            factor = target / peaks[i]
            for br in branch_list(coeff):
                if br.dest == node:
                    coeff[br.name] *= factor
                if br.source == node:
                    coeff[br.name] /= factor
    a, b, out = output_response(network(coeff), freqs)
    return coeff, np.maximum(np.abs(a), np.abs(b)).max(axis=0) / np.max(np.abs(out))


def switch_events(kind):
    return {"d1": 2, "d2": 2, "f1": 2, "f2": 2, "u": 0, "h1": 1, "h2": 1}[kind]


def noise_gains(coeff):
    """Output noise power, per unit of charge variance per period, for charge
    injected into each integrator's virtual ground: |H|^2 integrated over the
    band, divided by fs/2 (the sampled noise is white up to fs/2)."""
    freqs = np.linspace(BAND[0], BAND[1], 400)
    gains = {}
    for node in INTEGRATORS:
        # the input's own branches off, a unit charge into this virtual ground instead
        net = network(coeff)
        for br in net.branches:
            if br.source == "x":
                br.value = 0.0
        net.branches.append(Branch("inject", "x", node, "d1", 1.0))
        h = output_response(net, freqs)[2]
        gains[node] = np.trapezoid(np.abs(h) ** 2, freqs) / (FS / 2)
    return gains


def ktc_noise(caps, coeff):
    """Differential output noise (V rms) of the switched capacitors, from
    absolute capacitances (half circuit) and the normalised coefficients."""
    gains = noise_gains(coeff)
    total = 0.0
    per = {}
    for node in INTEGRATORS:
        variance = 0.0
        for br in branch_list(coeff):
            if br.dest == node:
                variance += switch_events(br.kind) * BOLTZMANN * NOISE_TEMP_K * caps[br.name]
        # normalised network: charge in units of the integrating capacitor
        power = 2 * variance / caps[node] ** 2 * gains[node]
        per[node] = power
        total += power
    return np.sqrt(total), {k: np.sqrt(v) for k, v in per.items()}


def absolute_caps(coeff, cf):
    caps = dict(cf)
    for br in branch_list(coeff):
        caps[br.name] = abs(coeff[br.name]) * cf[br.dest]
    return caps


def size_for_noise(coeff, margin=0.95):
    """Integrating capacitors that meet the kT/C budget with the least total
    capacitance.  Integrator k's noise power is a_k / C_k and its capacitance
    S_k C_k, so the optimum is C_k = sqrt(a_k / S_k) sum(sqrt(a_j S_j)) / B."""
    ref = 1e-12
    _, per = ktc_noise(absolute_caps(coeff, {node: ref for node in INTEGRATORS}), coeff)
    a = {node: per[node] ** 2 * ref for node in INTEGRATORS}
    size = {node: 1.0 + sum(abs(coeff[br.name]) for br in branch_list(coeff) if br.dest == node)
            for node in INTEGRATORS}
    budget = (margin * NOISE_BUDGET_UV * 1e-6) ** 2
    total = sum(np.sqrt(a[n] * size[n]) for n in INTEGRATORS)
    return {node: np.sqrt(a[node] / size[node]) * total / budget for node in INTEGRATORS}


def counts_for(coeff, cf_counts):
    counts = dict(cf_counts)
    for br in branch_list(coeff):
        counts[br.name] = int(round(abs(coeff[br.name]) * cf_counts[br.dest]))
    return counts


def rounded_coefficients(coeff, counts):
    out = {}
    for br in branch_list(coeff):
        out[br.name] = np.sign(coeff[br.name]) * counts[br.name] / counts[br.dest]
    return out


def figures(coeff):
    freqs_pass = np.linspace(10, F_PASS, 240)
    freqs_stop = np.linspace(F_STOP, FS / 2, 500)
    net = network(coeff)
    h_pass = np.abs(output_response(net, freqs_pass)[2])
    h_stop = np.abs(output_response(net, freqs_stop)[2])
    spot = np.abs(output_response(net, np.array([5e3, 30e3, 72e3, 80e3]))[2])
    gain_db = 20 * np.log10(h_pass)
    return {
        "ripple_db": float(gain_db.max() - gain_db.min()),
        "rejection_db": float(-20 * np.log10(h_stop.max() / h_pass.max())),
        "gain_5k_db": float(20 * np.log10(spot[0])),
        "flatness_db": float(20 * np.log10(spot[1] / spot[0])),
        "rej_72k_db": float(-20 * np.log10(spot[2] / spot[0])),
        "atten_80k_db": float(-20 * np.log10(spot[3] / spot[0])),
    }


def rounding_cost(coeff, counts):
    fig = figures(rounded_coefficients(coeff, counts))
    missing = sum(1 for br in branch_list(coeff) if abs(coeff[br.name]) > 1e-9 and counts[br.name] == 0)
    return (1e3 * missing + 40 * max(fig["ripple_db"] - 0.09, 0) + max(56.0 - fig["rejection_db"], 0)
            + 2 * abs(fig["gain_5k_db"]) + 10 * pole_zero_error(coeff, counts)), fig


def round_jointly(coeff, cf_min_counts):
    """Integer unit counts: each integrating capacitor is searched over a window
    at or above its noise minimum with all its branches rounded with it, and
    the integrators are revisited in turn while the error falls."""
    cf_counts = dict(cf_min_counts)
    best, _ = rounding_cost(coeff, counts_for(coeff, cf_counts))
    for _ in range(3):
        improved = False
        for node in INTEGRATORS:
            base = cf_min_counts[node]
            for n in range(base, int(base * 1.3) + 2):
                trial = dict(cf_counts, **{node: n})
                c, _ = rounding_cost(coeff, counts_for(coeff, trial))
                if c < best - 1e-9:
                    best, cf_counts, improved = c, trial, True
        if not improved:
            break
    return counts_for(coeff, cf_counts)


def refine_counts(coeff, counts):
    """Local search on every count, one unit at a time, while the cost falls."""
    names = [br.name for br in branch_list(coeff)] + list(INTEGRATORS)
    best, _ = rounding_cost(coeff, counts)
    for _ in range(6):
        improved = False
        for name in names:
            for step in (-1, 1):
                trial = dict(counts, **{name: counts[name] + step})
                if trial[name] < 1:
                    continue
                c, _ = rounding_cost(coeff, trial)
                if c < best - 1e-9:
                    best, counts, improved = c, trial, True
        if not improved:
            break
    return counts


def choose_counts(coeff, cf_noise):
    """The smallest array, from the noise minimum up, whose rounded filter
    meets the ripple and rejection with margin."""
    for factor in (1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0):
        cf_min = {node: max(1, int(np.ceil(factor * cf_noise[node] / UNIT_F))) for node in INTEGRATORS}
        counts = refine_counts(coeff, round_jointly(coeff, cf_min))
        fig = figures(rounded_coefficients(coeff, counts))
        if fig["ripple_db"] <= 0.095 and fig["rejection_db"] >= 55.5 and abs(fig["gain_5k_db"]) < 0.1:
            return counts
    return counts


def pole_zero_error(coeff, counts):
    ideal = realized_zpk(coeff)
    rounded = realized_zpk(rounded_coefficients(coeff, counts))
    return max(match_error(ideal[0], rounded[0]), match_error(ideal[1], rounded[1]))


def realized_zpk(coeff):
    freqs = np.linspace(0, FS / 2, 64, endpoint=False) + 1.0
    net = network(coeff)
    h = output_response(net, freqs)[2]
    # identify the order-5 rational function from its samples
    z = np.exp(-2j * np.pi * freqs / FS)
    cols = [z ** k for k in range(6)] + [-h * z ** k for k in range(1, 6)]
    mat = np.array(cols).T
    sol, *_ = np.linalg.lstsq(np.vstack([mat.real, mat.imag]), np.concatenate([h.real, h.imag]), rcond=None)
    num = sol[:6]
    den = np.concatenate([[1.0], sol[6:]])
    return np.roots(num), np.roots(den)


def match_error(ref, other):
    ref = sorted(ref, key=lambda r: (np.angle(r), abs(r)))
    other = list(other)
    worst = 0.0
    for r in ref:
        j = int(np.argmin([abs(o - r) for o in other]))
        worst = max(worst, abs(other[j] - r))
        other.pop(j)
    return worst


def product_pcc(counts):
    """The product's PCC capacitors as the charge table takes them: (node,
    capacitance, far source, sign, driven phase, form), far-plate form."""
    pcc = []
    for node, (branch, far) in PCC_SITES.items():
        n_pcc = counts[f"pcc_{node}"]
        pcc.append((node, abs(n_pcc) * UNIT_F, far, 1.0 if n_pcc >= 0 else -1.0,
                    counts.get(f"pccphase_{node}", 1), "far"))
    return pcc


def charge_series(coeff, counts, pcc, tone_hz=TONE_HZ):
    """Signed charge that each amplifier supplies in each phase, half circuit,
    from the rounded capacitors, for a tone of TONE_PEAK_V; the periods after
    the start-up transient, at least one cycle of the tone."""
    caps = {name: abs(counts[name]) * UNIT_F for name in counts if not name.startswith("pccphase_")}
    c = rounded_coefficients(coeff, counts)
    branches = []
    for br in branch_list(coeff):
        branches.append(Branch(br.name, br.source, br.dest, br.kind, c[br.name] * caps[br.dest]))
    feedback = {node: caps[node] for node in INTEGRATORS}
    load = {node: OUTPUT_LOAD_F for node in INTEGRATORS}
    net = Network(list(INTEGRATORS), branches, feedback, load, [("int5", None, (ADC_SAMPLE_F, 2))])
    kept = max(60, int(np.ceil(FS / tone_hz)))
    periods = 90 + kept
    n = np.arange(periods)
    x = TONE_PEAK_V * np.sin(2 * np.pi * tone_hz / FS * n)
    _, _, q1, q2 = simulate(net, x, pcc)
    keep = slice(periods - kept, periods)
    return q1[keep], q2[keep]


def charge_table(coeff, counts, with_pcc, tone_hz=TONE_HZ, pcc=None):
    """Charge that each amplifier supplies in each phase for the tone (10 kHz
    unless given), half circuit, from the rounded capacitors: the peak of each
    phase.  pcc: the PCC capacitors to use instead of the product's."""
    if pcc is None:
        pcc = product_pcc(counts) if with_pcc else []
    q1, q2 = charge_series(coeff, counts, pcc if with_pcc else [], tone_hz)
    return np.abs(q1).max(axis=0), np.abs(q2).max(axis=0)


def size_pcc(coeff, counts):
    """PCC capacitor of each compensated integrator, from the per-phase charge
    balance of the integrator as connected: the count (negative for the
    cross-coupled far plate) and the phase in which the far plate sits on its
    source (the other puts the same steps on the output) that leave the least
    peak charge on its amplifier."""
    counts = dict(counts)
    for node in PCC_SITES:
        counts[f"pcc_{node}"] = 0
        counts[f"pccphase_{node}"] = 1

    def peak(node, n, phase):
        q1, q2 = charge_table(coeff, dict(counts, **{f"pcc_{node}": n, f"pccphase_{node}": phase}), True)
        i = INTEGRATORS.index(node)
        return max(q1[i], q2[i])

    for _ in range(2):
        for node in PCC_SITES:
            best = None
            for phase in (1, 2):
                coarse = min(range(-80, 81, 8), key=lambda n: peak(node, n, phase))
                n = min(range(coarse - 7, coarse + 8), key=lambda n: peak(node, n, phase))
                if best is None or peak(node, n, phase) < best[0]:
                    best = (peak(node, n, phase), n, phase)
            counts[f"pcc_{node}"] = best[1]
            counts[f"pccphase_{node}"] = best[2]
    return counts


def pcc_closed_form(load_terms, own_terms):
    """C_P from its on-phase charge balance with the whole output.

    In its on-phase the amplifier supplies Q = Q0 + C_P H.  Q0 = sum C_k r_k is
    what it supplies without its PCC: its integrating capacitor and fixed load
    for the output's step, each switched reader and plate for the output's end
    level.  H = sum f_j r_j is the charge per farad of C_P: in its on-phase C_P
    delivers C_P (v_source - v_out,end) (far-plate form: the far plate's step
    less the output's).  Each r is a phasor per volt of the filter input,
    real for a lone integrator.  Q = 0 gives C_P = -Q0 / H when Q0 and H are
    in phase; in general the C_P that leaves the least peak charge over a
    sinusoid is C_P = -Re(Q0 H*) / |H|^2, with the residue |Q0 + C_P H| / |Q0|.
    A lone integrator (lone_integrator_terms) gives the thesis's
    C_P = C_in (C_F + C_L) / (C_F - C_in).

    Terms: (label, capacitance in F or factor, ratio).  Returns (C_P, Q0, H,
    residue); a negative C_P asks for the opposite wiring."""
    if not load_terms or not own_terms:
        raise ValueError("the balance needs load terms and C_P's own terms")
    for label, c, r in list(load_terms) + list(own_terms):
        if not (np.isfinite(c) and c >= 0) or not np.isfinite(r):
            raise ValueError(f"term {label!r}: capacitance {c!r}, ratio {r!r}")
    q0 = complex(sum(c * r for _, c, r in load_terms))
    h = complex(sum(c * r for _, c, r in own_terms))
    scale = max(abs(c * r) for _, c, r in own_terms)
    if abs(h) <= 1e-9 * scale or scale == 0:
        raise ValueError("C_P moves no charge in its on-phase (H = 0)")
    if q0 == 0:
        raise ValueError("the on-phase carries no charge to compensate (Q0 = 0)")
    cp = -(q0 * h.conjugate()).real / abs(h) ** 2
    return cp, q0, h, abs(q0 + cp * h) / abs(q0)


def lone_integrator_terms(c_in, c_f, c_l):
    """A lone integrator's balance: its output starts the phase at zero and
    ends at C_in / C_F of the source; C_P is charged to the source."""
    for name, v, positive in (("C_in", c_in, True), ("C_F", c_f, True), ("C_L", c_l, False)):
        if not np.isfinite(v) or v < 0 or (positive and v == 0):
            raise ValueError(f"{name} = {v!r}")
    k = c_in / c_f
    load = [("C_F", c_f, k), ("C_L", c_l, k)]
    own = [("C_P v_out,end", 1.0, k), ("C_P v_source", 1.0, -1.0)]
    return load, own


def on_phase(node):
    """Phase in which the branch that a PCC site compensates delivers its charge."""
    kind = next(br.kind for br in branch_list(defaultdict(float)) if br.name == PCC_SITES[node][0])
    return {"d1": 2, "d2": 1, "f1": 1, "f2": 2}[kind]


class Phasors:
    """Integrator outputs at the end of each phase, per volt of the input
    sampled at the end of phase 1, for a tone, from the rounded network."""

    def __init__(self, rc, freq):
        a, b = network(rc).response([freq], FS)
        self.a = dict(zip(INTEGRATORS, a[0]))
        self.b = dict(zip(INTEGRATORS, b[0]))
        self.z = np.exp(-2j * np.pi * freq / FS)

    def end(self, node, phase):
        if node == "x":
            if phase != 1:
                raise ValueError("the input is sampled at the end of phase 1 only")
            return 1.0
        return self.a[node] if phase == 1 else self.b[node]

    def step(self, node, phase):
        start = self.z * self.b[node] if phase == 1 else self.a[node]
        return self.end(node, phase) - start

    def held(self, node, at, phase):
        """The value at the end of phase `at` as seen in `phase`, which follows it."""
        return self.end(node, at) * (self.z if (at == 2 and phase == 1) else 1.0)


def site_terms(rc, caps, node, phase, own, others, ph):
    """Charge terms of `node`'s amplifier in `phase`: its load without its own
    PCC, and its own PCC per farad.  own: (far source, sign, driven phase,
    form); others: the other sites' PCC as (node, capacitance, far, sign,
    driven, form), whose plates this output may drive.  Loads: C_F, C_F's
    bottom plate on the output, OUTPUT_LOAD_F, each switched reader with its
    bottom plate (BOTTOM_SHARE), the ADC on int5 in phase 2, the far plates of
    other sites on this output; C_P's own top plate (TOP_SHARE) in the
    far-plate form."""
    d = ph.step(node, phase)
    e = ph.end(node, phase)
    load = [("C_F", caps[node], d),
            ("C_F bottom plate, %.0f%%" % (100 * BOTTOM_SHARE), BOTTOM_SHARE * caps[node], d),
            ("fixed load OUTPUT_LOAD_F", OUTPUT_LOAD_F, d)]
    for br in branch_list(rc):
        if br.source != node or caps.get(br.name, 0) == 0:
            continue
        c = caps[br.name] * (1 + BOTTOM_SHARE)
        label = "reader %s (%s) with bottom plate" % (br.name, br.kind)
        if br.kind in (f"d{phase}", f"f{phase}"):
            load.append((label, c, e))
        elif br.kind == "u":
            load.append((label, c, d))
        elif br.kind == f"h{phase}":
            load.append((label, c, e * (1 - ph.z)))
    if node == "int5" and phase == 2:
        load.append(("ADC sample", ADC_SAMPLE_F, e))
    for other, cap, far, sign, driven, form in others:
        if far != node or phase != driven or cap == 0:
            continue
        if form == "far":
            load.append(("pcc_%s far plate" % other, cap, e - sign * ph.step(other, phase)))
            load.append(("pcc_%s far plate's bottom plate" % other, BOTTOM_SHARE * cap, e))
        else:
            load.append(("pcc_%s charged" % other, cap, e - sign * ph.held(other, 3 - driven, phase)))
    far, sign, driven, form = own
    if form == "far":
        if phase == driven:
            far_step = sign * ph.end(far, phase)
        else:
            far_step = -sign * ph.held(far, driven, phase)
        own_terms = [("C_P output step", 1.0, d), ("C_P top plate, %.0f%%" % (100 * TOP_SHARE), TOP_SHARE, d),
                     ("C_P far-plate step", 1.0, -far_step)]
    elif form == "switched":
        own_terms = [] if phase == driven else [
            ("C_P v_out,end", 1.0, e), ("C_P v_source", 1.0, -sign * ph.held(far, driven, phase))]
    else:
        raise ValueError(f"unknown pcc form {form!r}")
    return load, own_terms


def product_wiring(counts):
    return {node: (PCC_SITES[node][1], 1.0 if counts[f"pcc_{node}"] >= 0 else -1.0,
                   counts.get(f"pccphase_{node}", 1), "far") for node in PCC_SITES}


def pcc_sizes(rc, caps, wiring, ph, passes=4):
    """Closed-form C_P of every site for the given wiring (node -> far,
    sign, driven, form).  The first pass has the other sites' PCC off; each
    later pass loads each output with the others' sizes of the pass before.
    A switched site whose sign is None takes the sign that gives a positive
    C_P with the least residue.  A site whose balance asks for a negative C_P
    (no capacitor of that wiring lowers its charge) is sized 0."""
    wiring = dict(wiring)
    sizes = {node: 0.0 for node in wiring}
    result = {}
    for k in range(passes):
        others_all = [(n, sizes[n], *wiring[n]) for n in wiring]
        new = {}
        for node in wiring:
            others = [o for o in others_all if o[0] != node]
            far, sign, driven, form = wiring[node]
            signs = (sign,) if sign is not None else (1.0, -1.0)
            best = None
            for sg_ in signs:
                load, own = site_terms(rc, caps, node, on_phase(node), (far, sg_, driven, form), others, ph)
                cp, q0, h, res = pcc_closed_form(load, own)
                if best is None or (cp > 0, -res) > (best[1] > 0, -best[4]):
                    best = (sg_, cp, q0, h, res, load, own)
            wiring[node] = (far, best[0], driven, form)
            new[node] = max(best[1], 0.0)
            entry = result.setdefault(node, {})
            if k == 0:
                entry["alone"] = best[1]
            entry.update(sign=best[0], cp=best[1], size=new[node], q0=best[2], h=best[3], residue=best[4],
                         load=best[5], own=best[6], wiring=wiring[node])
        sizes = new
    # the phasor gate: each phase's charge with every site at its size against no PCC at all
    others_all = [(n, sizes[n], *wiring[n]) for n in wiring]
    for node in wiring:
        others = [o for o in others_all if o[0] != node]
        on, off = [], []
        for phase in (1, 2):
            load, own = site_terms(rc, caps, node, phase, wiring[node], others, ph)
            load0, _ = site_terms(rc, caps, node, phase, wiring[node], [], ph)
            q = sum(c * r for _, c, r in load) + sizes[node] * sum(c * r for _, c, r in own)
            on.append(abs(q))
            off.append(abs(sum(c * r for _, c, r in load0)))
        result[node].update(on=on, off=off)
    return result


def print_site(node, entry, product_units):
    phase = on_phase(node)
    far, sign, driven, form = entry["wiring"]
    where = ("far plate on %s%s in phase %d, on vcm in phase %d" % ("the crossed " if sign < 0 else "", far, driven,
                                                                   3 - driven) if form == "far" else
             "charged from %s%s in phase %d off the output, on the output in phase %d"
             % ("the crossed " if sign < 0 else "", far, driven, 3 - driven))
    print("  %s, on-phase %d (%s delivers), C_P %s:" % (node, phase, PCC_SITES[node][0], where))
    print("    %-42s %9s %16s %16s" % ("term", "C (fF)", "ratio per V in", "charge (fC/V)"))
    for label, c, r in entry["load"]:
        print("    %-42s %9.1f %16s %16s" % (label, c * 1e15, polar(r), polar(c * r * 1e15)))
    print("    %-42s %9s %16s %16s" % ("Q0, the on-phase charge without C_P", "", "", polar(entry["q0"] * 1e15)))
    for label, f, r in entry["own"]:
        print("    %-42s %9s %16s %16s" % (label, "x %.2f" % f, polar(r), ""))
    print("    %-42s %9s %16s" % ("H, charge per farad of C_P", "", polar(entry["h"])))
    cp = entry["cp"]
    print("    C_P = -Re(Q0 H*)/|H|^2 = %.1f fF = %.2f units (other sites' PCC off: %.1f fF = %.2f units); "
          "units.json %d" % (cp * 1e15, cp / UNIT_F, entry["alone"] * 1e15, entry["alone"] / UNIT_F, product_units))
    if cp <= 0:
        print("    no positive C_P: with either sign this form takes more charge from the output than it gives "
              "(C_P v_out,end against C_P v_source); sized 0")
    print("    on-phase residue %.0f%%; peak charge per phase with every site at its closed form against no PCC "
          "(phasors, 0.5 V peak): phase 1 %.1f / %.1f fC, phase 2 %.1f / %.1f fC, gate %.0f%%"
          % (100 * entry["residue"], entry["on"][0] * TONE_PEAK_V * 1e15, entry["off"][0] * TONE_PEAK_V * 1e15,
             entry["on"][1] * TONE_PEAK_V * 1e15, entry["off"][1] * TONE_PEAK_V * 1e15,
             100 * max(entry["on"]) / max(entry["off"])))


def polar(v):
    v = complex(v)
    return "%.4g /%4.0f deg" % (abs(v), np.degrees(np.angle(v)))


def best_residues(coeff, counts, node, form, others, tone_hz=TONE_HZ):
    """The least peak charge any C_P of the given form can leave on `node`'s
    amplifier, per phase and for the gate (the larger phase), against the copy
    without PCC: over both signs, both phases for its source and C_P from 0 to
    300 units.  The charge is linear in C_P, so two charge-table runs each
    give the whole scan.  Returns {key: (residue, units, sign, driven)}."""
    i = INTEGRATORS.index(node)
    off1, off2 = charge_table(coeff, counts, False, tone_hz)
    off = (off1[i], off2[i])
    grid = np.arange(0, 300.25, 0.25)
    best = {}
    far = PCC_SITES[node][1]
    for sign in (1.0, -1.0):
        for driven in (1, 2):
            if far == "x" and driven == 2:
                continue  # the input is taken at the end of phase 1 only
            base = [o for o in others if o[0] != node]
            q0 = charge_series(coeff, counts, base + [(node, 0.0, far, sign, driven, form)], tone_hz)
            qu = charge_series(coeff, counts, base + [(node, UNIT_F, far, sign, driven, form)], tone_hz)
            peaks = []
            for p in (0, 1):
                g = qu[p][:, i] - q0[p][:, i]
                peaks.append(np.abs(q0[p][None, :, i] + grid[:, None] * g[None, :]).max(axis=1))
            for key, value in (("ph1", peaks[0] / off[0]), ("ph2", peaks[1] / off[1]),
                               ("gate", np.maximum(peaks[0], peaks[1]) / max(off))):
                j = int(np.argmin(value))
                if key not in best or value[j] < best[key][0]:
                    best[key] = (float(value[j]), float(grid[j]), sign, driven)
    return best


def pending_rows(path=PENDING):
    """Names of the rows of signoff/pending (first word of each line); none if it is missing."""
    try:
        text = Path(path).read_text()
    except OSError:
        return set()
    return {line.split()[0] for line in text.splitlines() if line.strip()}


def finish(failures, data, out, pending=PENDING):
    """Writes the output after every gate has run: when every gate is met, or
    when each miss is one that signoff/pending lists (LISTED_MISSES); then
    exits 1 for any miss.  Any other miss writes nothing.  failures: (gate,
    message)."""
    rows = pending_rows(pending)
    unlisted = []
    for gate, message in failures:
        row = LISTED_MISSES.get(gate)
        if row in rows:
            print("GATE FAILED: %s (listed in signoff/pending as %s)" % (message, row))
        else:
            print("GATE FAILED: %s" % message)
            unlisted.append(message)
    if unlisted:
        print("not written: %s; %d gate miss(es) that signoff/pending does not list" % (out, len(unlisted)))
        return 1
    Path(out).write_text(json.dumps(data, indent=1) + "\n")
    print("wrote %s" % out)
    if failures:
        return 1
    print("all design gates met")
    return 0


def print_pcc_equations(coeff, counts):
    """The closed-form C_P of every site in both forms, with its terms; the
    charge table's check of those sizes at every tone; the best residue any
    C_P reaches per site and phase; the closed form against units.json."""
    rc = rounded_coefficients(coeff, counts)
    caps = {name: abs(n) * UNIT_F for name, n in counts.items() if not name.startswith("pccphase_")}
    ph = Phasors(rc, TONE_HZ)
    print("PCC closed form: the on-phase charge balance of each site with its whole output, %.0f kHz" % (TONE_HZ / 1e3))
    print("  phasors per volt of the input sampled at the end of phase 1, from the rounded network; C_F and the")
    print("  readers from the unit counts; OUTPUT_LOAD_F %.0f fF is this script's estimate of the fixed output load"
          % (OUTPUT_LOAD_F * 1e15))
    print("  (CMFB capacitors, amplifier drains, switch junctions and wiring, of which the section netlists carry 80 fF")
    print("  of output wiring); plate parasitics as netlist/mkbanks.py writes them into the banks: bottom %.0f%% of a"
          % (100 * BOTTOM_SHARE))
    print("  bank (C_F's output plate, each reader's signal plate, a far plate), top %.0f%% (the far-plate C_P's output"
          % (100 * TOP_SHARE))
    print("  plate); the switched C_P's plate parasitic is charged and delivered with it and counts in C_P; the")
    print("  virtual-ground wiring ends each phase at zero and carries no charge then; the ADC loads int5 in phase 2,")
    print("  which is no PCC site.  The lone integrator's C_P = C_in (C_F + C_L) / (C_F - C_in) is the case of an")
    print("  output that starts the phase at zero.")
    product = product_wiring(counts)
    switched = {node: (PCC_SITES[node][1], None, 3 - on_phase(node), "switched") for node in PCC_SITES}
    closed = {}
    for form, wiring, title in (("far", product, "far-plate form, the product's wiring (netlist/branches.spice br_p)"),
                                ("switched", switched, "switched form of the plan")):
        print(" %s:" % title)
        closed[form] = pcc_sizes(rc, caps, wiring, ph)
        for node in PCC_SITES:
            print_site(node, closed[form][node], abs(counts[f"pcc_{node}"]))

    print("PCC sizes (units of %.1f fF); far-plate closed form with the other sites' PCC off and at their closed"
          % (UNIT_F * 1e15))
    print("  forms; lone equation C_in (C_F + C_L) / (C_F - C_in) with C_L = OUTPUT_LOAD_F:")
    print("  %-5s %-11s %10s %11s %11s %13s %13s" % ("site", "compensates", "units.json", "far, alone", "far",
                                                     "switched", "lone equation"))
    units = {}
    for node in PCC_SITES:
        c_in = caps[PCC_SITES[node][0]]
        lone = pcc_closed_form(*lone_integrator_terms(c_in, caps[node], OUTPUT_LOAD_F))[0]
        units[node] = {form: int(round(closed[form][node]["size"] / UNIT_F)) for form in closed}
        print("  %-5s %-11s %10d %11.2f %11.2f %13s %13.2f" % (
            node, PCC_SITES[node][0], abs(counts[f"pcc_{node}"]), closed["far"][node]["alone"] / UNIT_F,
            closed["far"][node]["cp"] / UNIT_F, "%.2f" % (closed["switched"][node]["cp"] / UNIT_F)
            + (" (0)" if closed["switched"][node]["cp"] <= 0 else ""), lone / UNIT_F))
    differ = [node for node in PCC_SITES if units[node]["far"] != abs(counts[f"pcc_{node}"])]
    if differ:
        print("  units.json keeps the product's counts, chosen by the charge-table search (size_pcc) and measured by")
        print("  the signoff run; the far-plate closed form differs from them at "
              + ", ".join("%s (%d units against %d)" % (n, units[n]["far"], abs(counts[f"pcc_{n}"])) for n in differ))

    variants = [("units.json", product_pcc(counts))]
    for form in ("far", "switched"):
        variants.append(("%s closed" % form,
                         [(node, units[node][form] * UNIT_F, PCC_SITES[node][1], closed[form][node]["sign"],
                           closed[form][node]["wiring"][2], form) for node in PCC_SITES]))
    print("PCC check, charge table: peak charge per phase (fC, half circuit, 0.5 V peak differential) and the larger")
    print("  phase's peak with PCC against the copy's without (%); sizes: " + "; ".join(
        "%s %s" % (name, ", ".join("%d" % round(c / UNIT_F) for _, c, *_ in pcc)) for name, pcc in variants))
    print("  %-6s %-5s %15s" % ("tone", "", "off ph1 / ph2") + "".join(" %24s" % name for name, _ in variants))
    for tone in PCC_CHECK_TONES_HZ:
        off1, off2 = charge_table(coeff, counts, False, tone)
        rows = [charge_table(coeff, counts, True, tone, pcc=pcc) for _, pcc in variants]
        for i, node in enumerate(INTEGRATORS):
            line = "  %-6s %-5s %7.1f / %5.1f" % ("%g kHz" % (tone / 1e3), node, off1[i] * 1e15, off2[i] * 1e15)
            for q1, q2 in rows:
                line += " %7.1f / %6.1f %5.0f%%" % (q1[i] * 1e15, q2[i] * 1e15,
                                                   100 * max(q1[i], q2[i]) / max(off1[i], off2[i]))
            print(line)

    print("PCC best residue any C_P reaches, %.0f kHz, per site and phase (peak against the copy's; C_P in units,"
          % (TONE_HZ / 1e3))
    print("  sign -1 cross-coupled, 'src' the phase on its source; the other sites as in units.json for the far-plate")
    print("  form and at their switched closed form for the switched form):")
    others = {"far": product_pcc(counts), "switched": variants[2][1]}
    for node in PCC_SITES:
        for form in ("far", "switched"):
            best = best_residues(coeff, counts, node, form, others[form])
            print("  %-5s %-9s" % (node, form) + "".join(
                "  %s %4.0f%% at %6.2f (sign %+d, src %d)" % (key, 100 * r, n, sg_, d)
                for key, (r, n, sg_, d) in best.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "units.json"))
    args = parser.parse_args(argv)
    failures = []

    (b, a), sec1, hiq, loq = prototype()
    print("prototype: elliptic, order 5, %.2f dB ripple to %.0f kHz, %.0f dB stopband, fs %.0f kHz"
          % (RIPPLE_DB, F_PASS / 1e3, STOP_DB, FS / 1e3))
    for name, sec in (("sec1", sec1), ("hiq", hiq), ("loq", loq)):
        zeros = np.roots(sec[:3]) if name != "sec1" else np.roots(sec[:2])
        fz = ", ".join("%.1f kHz" % (abs(np.angle(zz)) * FS / 2 / np.pi / 1e3) for zz in zeros if np.angle(zz) >= 0)
        if name == "sec1":
            print("  sec1  first order, pole %.1f kHz, zero at z = -1" % (first_order_pole(sec) / 1e3))
        else:
            print("  %-5s f0 %.1f kHz, Q %.2f, zeros %s" % (name, section_f0(sec) / 1e3, section_q(sec), fz))

    coeff, fit_error = solve_coefficients(sec1, hiq, loq)
    print("coefficients solved, worst relative error %.1e" % fit_error)
    if fit_error > 1e-6:
        failures.append(("fit", "the integrator coefficients do not realise the sections"))

    coeff, peaks = scale_dynamic_range(coeff)
    print("dynamic range: integrator peaks over 0-300 kHz relative to the output: "
          + ", ".join("%s %.3f" % (n, p) for n, p in zip(INTEGRATORS, peaks)))

    cf = size_for_noise(coeff)
    noise, per = ktc_noise(absolute_caps(coeff, cf), coeff)
    counts = choose_counts(coeff, cf)
    counts = size_pcc(coeff, counts)
    caps = {name: abs(n) * UNIT_F for name, n in counts.items() if not name.startswith("pccphase_")}
    noise, per = ktc_noise(caps, coeff)
    rc = rounded_coefficients(coeff, counts)
    fig = figures(rc)
    ideal = figures(coeff)

    print("unit: cap_mim_m3_1 W = L = %.1f um, %.1f fF" % (UNIT_W_UM, UNIT_F * 1e15))
    print("%-6s %-6s %-5s %-6s %10s %8s %10s" % ("branch", "from", "to", "kind", "ideal", "units", "rounded"))
    for node in INTEGRATORS:
        print("%-6s %-6s %-5s %-6s %10s %8d %10s" % (node, "", node, "cf", "1", counts[node], "1"))
        for br in branch_list(coeff):
            if br.dest == node:
                print("%-6s %-6s %-5s %-6s %10.5f %8d %10.5f" % (br.name, br.source, br.dest, br.kind,
                                                                coeff[br.name], counts[br.name], rc[br.name]))
    total_units = sum(abs(v) for k, v in counts.items() if not k.startswith("pccphase_"))
    print("units per half circuit: %d (%.2f pF), with PCC" % (total_units, total_units * UNIT_F * 1e12))

    print("rounded filter: ripple %.3f dB (ideal %.3f), rejection from 72 kHz %.2f dB (ideal %.2f)"
          % (fig["ripple_db"], ideal["ripple_db"], fig["rejection_db"], ideal["rejection_db"]))
    print("  gain at 5 kHz %.3f dB, flatness 30-5 kHz %.3f dB, 72 kHz %.2f dB, 80 kHz %.2f dB"
          % (fig["gain_5k_db"], fig["flatness_db"], fig["rej_72k_db"], fig["atten_80k_db"]))
    zi, pi = realized_zpk(coeff)
    zr, pr = realized_zpk(rc)
    print("  pole error %.2e, zero error %.2e (largest distance in z)" % (match_error(pi, pr), match_error(zi, zr)))
    for p in sorted(pr, key=np.angle):
        if np.angle(p) >= 0:
            print("    pole |z| %.5f at %.2f kHz" % (abs(p), np.angle(p) * FS / 2 / np.pi / 1e3))
    if fig["ripple_db"] > RIPPLE_LIMIT_DB:
        failures.append(("ripple", "rounded ripple %.3f dB over %.1f dB" % (fig["ripple_db"], RIPPLE_LIMIT_DB)))
    if fig["rejection_db"] < REJECTION_LIMIT_DB:
        failures.append(("rejection",
                         "rounded rejection %.2f dB under %.0f dB" % (fig["rejection_db"], REJECTION_LIMIT_DB)))

    print("kT/C noise at 85 C, 0.1-36 kHz, differential: %.1f uVrms (budget %.0f)" % (noise * 1e6, NOISE_BUDGET_UV))
    for node in INTEGRATORS:
        print("  %s %.1f uVrms" % (node, per[node] * 1e6))
    if noise * 1e6 > NOISE_BUDGET_UV:
        failures.append(("noise", "kT/C noise %.1f uV over the budget" % (noise * 1e6)))

    q1_off, q2_off = charge_table(coeff, counts, False)
    q1_on, q2_on = charge_table(coeff, counts, True)
    largest_off = max(q1_off.max(), q2_off.max())
    print("PCC charge table, 10 kHz 0.5 V peak differential, peak charge per phase (fC, half circuit):")
    print("  %-5s %8s %8s %8s %8s %6s" % ("", "off ph1", "off ph2", "on ph1", "on ph2", "pcc"))
    for i, node in enumerate(INTEGRATORS):
        npcc = abs(counts.get(f"pcc_{node}", 0))
        print("  %-5s %8.1f %8.1f %8.1f %8.1f %6d" % (node, q1_off[i] * 1e15, q2_off[i] * 1e15,
                                                   q1_on[i] * 1e15, q2_on[i] * 1e15, npcc))
        on = max(q1_on[i], q2_on[i])
        off = max(q1_off[i], q2_off[i])
        if node in PCC_SITES and on > PCC_RESIDUE_LIMIT * off:
            failures.append(("pcc_charge", "%s keeps %.0f%% of its charge with PCC" % (node, 100 * on / off)))
        if node not in PCC_SITES and on > largest_off:
            failures.append(("pcc_load", "%s supplies more with PCC than any amplifier without" % node))

    print_pcc_equations(coeff, counts)

    data = {
        "generator": "design/design.py",
        "unit": {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": UNIT_W_UM, "l_um": UNIT_W_UM,
                 "farad": UNIT_F},
        "integrators": {node: counts[node] for node in INTEGRATORS},
        "branches": [
            {"name": br.name, "source": br.source, "dest": br.dest, "kind": br.kind,
             "sign": int(np.sign(coeff[br.name])), "units": counts[br.name]}
            for br in branch_list(coeff) if counts[br.name] > 0
        ],
        "pcc": [
            {"name": f"pcc_{node}", "node": node, "far": far, "compensates": branch,
             "sign": 1 if counts[f"pcc_{node}"] >= 0 else -1, "units": abs(counts[f"pcc_{node}"]),
             "driven_phase": counts[f"pccphase_{node}"]}
            for node, (branch, far) in PCC_SITES.items()
        ],
        "figures": {k: round(v, 4) for k, v in fig.items()},
        "ktc_noise_uv": round(noise * 1e6, 2),
    }
    return finish(failures, data, args.out)


if __name__ == "__main__":
    sys.exit(main())
