"""Design of the filter: prototype, sections, scaling, capacitors and PCC.

Run as `python3 design/design.py`; it prints the design and writes
design/units.json, the unit counts that the netlists are built from.  It exits
with status 1 when a gate of the design fails.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np
import scipy.signal as sg
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from scnet import Branch, Network, simulate  # noqa: E402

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


def charge_table(coeff, counts, with_pcc):
    """Charge that each amplifier supplies in each phase for the 10 kHz tone,
    half circuit, from the rounded capacitors."""
    caps = {name: abs(counts[name]) * UNIT_F for name in counts if not name.startswith("pccphase_")}
    c = rounded_coefficients(coeff, counts)
    branches = []
    for br in branch_list(coeff):
        branches.append(Branch(br.name, br.source, br.dest, br.kind, c[br.name] * caps[br.dest]))
    feedback = {node: caps[node] for node in INTEGRATORS}
    load = {node: OUTPUT_LOAD_F for node in INTEGRATORS}
    net = Network(list(INTEGRATORS), branches, feedback, load, [("int5", None, (ADC_SAMPLE_F, 2))])
    periods = 150
    n = np.arange(periods)
    x = TONE_PEAK_V * np.sin(2 * np.pi * TONE_HZ / FS * n)
    pcc = []
    if with_pcc:
        for node, (branch, far) in PCC_SITES.items():
            n_pcc = counts[f"pcc_{node}"]
            pcc.append((node, abs(n_pcc) * UNIT_F, far, 1.0 if n_pcc >= 0 else -1.0,
                        counts.get(f"pccphase_{node}", 1)))
    _, _, q1, q2 = simulate(net, x, pcc)
    keep = slice(periods - 60, periods)
    return np.abs(q1[keep]).max(axis=0), np.abs(q2[keep]).max(axis=0)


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
        failures.append("the integrator coefficients do not realise the sections")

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
        failures.append("rounded ripple %.3f dB over %.1f dB" % (fig["ripple_db"], RIPPLE_LIMIT_DB))
    if fig["rejection_db"] < REJECTION_LIMIT_DB:
        failures.append("rounded rejection %.2f dB under %.0f dB" % (fig["rejection_db"], REJECTION_LIMIT_DB))

    print("kT/C noise at 85 C, 0.1-36 kHz, differential: %.1f uVrms (budget %.0f)" % (noise * 1e6, NOISE_BUDGET_UV))
    for node in INTEGRATORS:
        print("  %s %.1f uVrms" % (node, per[node] * 1e6))
    if noise * 1e6 > NOISE_BUDGET_UV:
        failures.append("kT/C noise %.1f uV over the budget" % (noise * 1e6))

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
            failures.append("%s keeps %.0f%% of its charge with PCC" % (node, 100 * on / off))
        if node not in PCC_SITES and on > largest_off:
            failures.append("%s supplies more with PCC than any amplifier without" % node)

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
    Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    print("wrote %s" % args.out)

    if failures:
        for f in failures:
            print("GATE FAILED: " + f)
        return 1
    print("all design gates met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
