"""In-band output noise of the filter: kT/C of the switched capacitors and
the OTAs' input noise, both as charge sampled onto the integrators' virtual
grounds once a phase, carried to the output by the network's transfer
functions.  ngspice's .noise gives the OTA's spectrum; the sampling and
folding are estimated here, since ngspice has no periodic noise analysis."""
import numpy as np

from model.filter import INTEGRATORS
from scnet import Branch
from model.params import BOLTZMANN, FS

BAND = (100.0, 36e3)

# kT/C events a branch delivers into its destination: (phase delivered, events)
EVENTS = {"d1": (2, 2), "d2": (1, 2), "f1": (1, 2), "f2": (2, 2), "h1": (1, 1), "h2": (2, 1), "u": (1, 0)}


def band_power(freqs, psd, band=BAND):
    """Integral of a one-sided density over the band, by the trapezoid rule
    on the given grid, which must cover the band."""
    freqs = np.asarray(freqs, float)
    psd = np.asarray(psd, float)
    if freqs[0] > band[0] or freqs[-1] < band[1]:
        raise ValueError("the grid does not cover the band")
    inside = (freqs >= band[0]) & (freqs <= band[1])
    return float(np.trapezoid(psd[inside], freqs[inside]))


def sampled_variance(white_psd, tau):
    """Variance of a white one-sided density seen through one pole of time
    constant tau and sampled: its noise bandwidth is 1 / (4 tau)."""
    return white_psd / (4 * tau)


def transfer(network, node, phase, freqs):
    """Output (int5, end of phase 2) per unit charge delivered into an
    integrator in one phase, V/C."""
    trial = type(network)(list(network.integrators),
                          [b for b in network.branches if b.source != "x"]
                          + [Branch("inject", "x", node, "f1" if phase == 1 else "d1", 1.0)],
                          dict(network.feedback))
    _, out2 = trial.response(freqs, FS)
    return out2[:, -1]


def band_grid(points=360):
    """The frequency grid of the estimate: evenly spaced over the band."""
    return np.linspace(BAND[0], BAND[1], points)


def densities(model, freqs):
    """One-sided differential output noise densities in V^2/Hz on freqs, by
    integrator, as {node: (ktc, ota)}.  In each phase, with H the output per
    unit charge delivered into the node:

        ktc = 2 * sum(events * k T C) / (fs / 2) * |H|^2
        ota = 4 * C_leaving^2 * (S_white / 4 / (4 tau) / (fs / 2) + S_excess / 4) * |H|^2

    each summed over the two phases, with S_white the OTA's white floor,
    S_excess its measured density above it, tau the node's settling time
    constant and C_leaving the capacitance leaving its virtual ground in
    that phase: the integrands of estimate()."""
    p = model.params
    freqs = np.asarray(freqs, float)
    net = model.network()
    kt = BOLTZMANN * (273.15 + p.temp_c)
    caps = {cap.name: cap.farad for cap in model.caps}
    gm_half = 2 * model.amps.gm_s
    per = {}
    for node in INTEGRATORS:
        ota_k = p.ota[node]
        white = ota_k.white_psd()
        excess = np.clip(np.interp(freqs, ota_k.freq_hz, ota_k.psd_v2_hz) - white, 0, None)
        ktc = np.zeros_like(freqs)
        ota = np.zeros_like(freqs)
        for phase in (1, 2):
            gain2 = np.abs(transfer(net, node, phase, freqs)) ** 2
            # kt/c: each sampling event leaves kT C of charge variance, independent in each half
            variance = sum(EVENTS[b["kind"]][1] * kt * caps[b["name"]] for b in model.units["branches"]
                           if b["dest"] == node and EVENTS[b["kind"]][0] == phase)
            ktc = ktc + 2 * variance / (FS / 2) * gain2
            # ota: the virtual ground's noise, sampled, on the capacitors that leave it
            ph = model.phases[phase]
            tau = ph.time_constants(gm_half)[INTEGRATORS.index(node)]
            leaving = leaving_capacitance(model, node, phase)
            half_white = sampled_variance(white / 4, tau)
            density = half_white / (FS / 2) + excess / 4
            ota = ota + 4 * leaving ** 2 * density * gain2
        per[node] = (ktc, ota)
    return per


def integrate(freqs, per_density):
    """Differential output noise in V rms over the band from the densities
    of densities(), in all and by integrator, as (total, {node: (ktc, ota)}):

        v_ktc^2 = integral of ktc df,  v_ota^2 = integral of ota df  (over the band)
        v^2 = sum over the integrators of v_ktc^2 + v_ota^2"""
    per = {}
    total = 0.0
    for node, (ktc_psd, ota_psd) in per_density.items():
        ktc = band_power(freqs, ktc_psd)
        ota = band_power(freqs, ota_psd)
        per[node] = (np.sqrt(ktc), np.sqrt(ota))
        total += ktc + ota
    return np.sqrt(total), per


def estimate(model, freqs=None):
    """Differential output noise in V rms over the band, in all and by
    integrator, as (total, {node: (ktc, ota)}): the densities integrated."""
    freqs = band_grid() if freqs is None else np.asarray(freqs, float)
    return integrate(freqs, densities(model, freqs))


def leaving_capacitance(model, node, phase):
    """Capacitance whose plate is on the virtual ground in this phase and
    off it in the next: it carries away the ground's voltage as charge."""
    net = f"vg_{node}"
    total = 0.0
    for cap in model.caps:
        now = any(n == net for n, _ in cap.plates[phase])
        after = any(n == net for n, _ in cap.plates[3 - phase])
        if now and not after:
            total += cap.farad
    return total
