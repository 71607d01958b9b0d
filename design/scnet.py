"""Phase-accurate description of the filter's switched-capacitor network.

Every integrator holds its integrating capacitor across an ideal virtual
ground.  A branch carries charge from a source (the input x or an integrator
output) into an integrator's virtual ground; its kind fixes when it samples
and when it delivers:

  d1  sampled at the end of phase 1, delivered in phase 2
  d2  sampled at the end of phase 2, delivered in phase 1
  f1  connected source to virtual ground in phase 1, reset in phase 2
  f2  the same in phase 2
  u   unswitched: source to virtual ground at all times
  h1  tracks the source in phase 1 and floats in phase 2, top plate on the
      virtual ground at all times, so it delivers the change between two
      phase-1 samples
  h2  the same in phase 2

The input x is continuous and is only ever sampled at the end of phase 1, so
branches from x must be d1, f1 or h1.  Signs are free: a negative coefficient
is a cross-coupled branch of the differential circuit.
"""
from dataclasses import dataclass, field

import numpy as np

KINDS = ("d1", "d2", "f1", "f2", "u", "h1", "h2")
X_KINDS = ("d1", "f1", "h1")


@dataclass
class Branch:
    name: str
    source: str
    dest: str
    kind: str
    value: float
    pcc: bool = False

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"branch {self.name}: unknown kind {self.kind!r}")
        if self.source == "x" and self.kind not in X_KINDS:
            raise ValueError(f"branch {self.name}: the input may only be sampled at the end of phase 1")


@dataclass
class Network:
    integrators: list
    branches: list = field(default_factory=list)
    feedback: dict = field(default_factory=dict)
    load: dict = field(default_factory=dict)
    switched_loads: list = field(default_factory=list)

    def index(self, node):
        return self.integrators.index(node)

    def check(self):
        names = set()
        for b in self.branches:
            if b.name in names:
                raise ValueError(f"branch {b.name} given twice")
            names.add(b.name)
            if b.dest not in self.integrators:
                raise ValueError(f"branch {b.name}: no integrator {b.dest}")
            if b.source != "x" and b.source not in self.integrators:
                raise ValueError(f"branch {b.name}: no source {b.source}")
        for node in self.integrators:
            if self.feedback.get(node, 0) <= 0:
                raise ValueError(f"integrator {node} has no integrating capacitor")

    def response(self, freqs, fs):
        """Complex amplitudes of every integrator output at the end of phase 1
        (a) and phase 2 (b) for a unit input sampled at the end of phase 1."""
        self.check()
        k = len(self.integrators)
        out_a = np.zeros((len(freqs), k), complex)
        out_b = np.zeros((len(freqs), k), complex)
        for i, f in enumerate(np.atleast_1d(freqs)):
            zi = np.exp(-2j * np.pi * f / fs)
            m = np.zeros((2 * k, 2 * k), complex)
            rhs = np.zeros(2 * k, complex)
            for n, node in enumerate(self.integrators):
                cf = self.feedback[node]
                m[n, n] += cf
                m[n, k + n] -= cf * zi
                m[k + n, k + n] += cf
                m[k + n, n] -= cf
            for b in self.branches:
                n = self.index(b.dest)
                terms = _charge_terms(b, zi)
                for row_phase, src_phase, weight in terms:
                    row = n if row_phase == 1 else k + n
                    if b.source == "x":
                        if src_phase != 1:
                            raise ValueError(f"branch {b.name} needs the input at the end of phase 2")
                        rhs[row] += b.value * weight
                    else:
                        s = self.index(b.source)
                        col = s if src_phase == 1 else k + s
                        m[row, col] -= b.value * weight
            sol = np.linalg.solve(m, rhs)
            out_a[i] = sol[:k]
            out_b[i] = sol[k:]
        return out_a, out_b


def _charge_terms(b, zi):
    """(delivery phase, sampled phase, weight) of the charge a branch delivers,
    in units of value x source, with zi = z^-1 taking a sample one period back."""
    kind = b.kind
    if kind == "d1":
        return [(2, 1, 1.0)]
    if kind == "d2":
        return [(1, 2, zi)]
    if kind == "f1":
        return [(1, 1, 1.0)]
    if kind == "f2":
        return [(2, 2, 1.0)]
    if kind == "u":
        return [(1, 1, 1.0), (1, 2, -zi), (2, 2, 1.0), (2, 1, -1.0)]
    if kind == "h1":
        return [(1, 1, 1.0 - zi)]
    if kind == "h2":
        return [(2, 2, 1.0 - zi)]
    raise ValueError(kind)


def simulate(network, x, pcc=()):
    """Step the ideal network through len(x) periods; x[n] is the input at the
    end of phase 1 of period n.  Returns the integrator outputs at the end of
    phase 1 and phase 2, and the charge that each integrator's amplifier
    supplies in each phase (per half circuit, from the branches' absolute
    capacitances).  pcc: (node, capacitance, far source, sign, driven phase),
    optionally followed by its form: "far" (the default: one plate on the
    output at all times, the far plate on the source in the driven phase and
    on vcm in the other) or "switched" (charged from the source in the driven
    phase while off the output, on the output only in the other phase)."""
    network.check()
    pcc = [tuple(p) + ("far",) if len(p) == 5 else tuple(p) for p in pcc]
    for p in pcc:
        if p[5] not in ("far", "switched"):
            raise ValueError(f"pcc on {p[0]}: unknown form {p[5]!r}")
    # voltage each switched pcc capacitor holds, plate on the source or output side against vcm
    pcc_held = {j: 0.0 for j in range(len(pcc))}
    k = len(network.integrators)
    idx = {node: i for i, node in enumerate(network.integrators)}
    periods = len(x)
    end1 = np.zeros((periods, k))
    end2 = np.zeros((periods, k))
    q1 = np.zeros((periods, k))
    q2 = np.zeros((periods, k))
    held = {b.name: 0.0 for b in network.branches if b.kind in ("h1", "h2")}
    state = np.zeros(k)
    x_prev = 0.0
    for n in range(periods):
        for phase in (1, 2):
            start = state.copy()
            m = np.diag([network.feedback[node] for node in network.integrators]).astype(float)
            rhs = m @ start
            for b in network.branches:
                row = idx[b.dest]
                c = b.value
                kind = b.kind
                if b.source == "x":
                    xs_end = x[n] if phase == 1 else None
                    xs_start = x_prev if phase == 1 else x[n]
                    if kind == f"d{3 - phase}":
                        rhs[row] += c * (x[n] if phase == 2 else 0.0)
                    elif kind == f"f{phase}":
                        rhs[row] += c * xs_end
                    elif kind == f"h{phase}":
                        rhs[row] += c * (x[n] - held[b.name])
                    continue
                col = idx[b.source]
                if kind == f"d{3 - phase}":
                    rhs[row] += c * start[col]
                elif kind == f"f{phase}":
                    m[row, col] -= c
                elif kind == "u":
                    m[row, col] -= c
                    rhs[row] -= c * start[col]
                elif kind == f"h{phase}":
                    m[row, col] -= c
                    rhs[row] -= c * held[b.name]
            end = np.linalg.solve(m, rhs)
            charge = _ota_charge(network, idx, phase, start, end, held, x, n, pcc, pcc_held)
            for j, (node, cap, far, sign, driven, form) in enumerate(pcc):
                if form == "switched":
                    source = x[n] if far == "x" else end[idx[far]]
                    pcc_held[j] = sign * source if phase == driven else end[idx[node]]
            for b in network.branches:
                if b.kind == f"h{phase}":
                    held[b.name] = x[n] if b.source == "x" else end[idx[b.source]]
            state = end
            if phase == 1:
                end1[n], q1[n] = end, charge
            else:
                end2[n], q2[n] = end, charge
        x_prev = x[n]
    return end1, end2, q1, q2


def _ota_charge(network, idx, phase, start, end, held, x, n, pcc, pcc_held=None):
    """Charge each amplifier output supplies in one phase: its integrating
    capacitor, its fixed load, the branches that read it and its PCC
    capacitor (half circuit, all capacitances positive).  A PCC capacitor is
    (node, capacitance, far source, sign, phase in which the far plate is on
    its source, and its form, "far" or "switched")."""
    delta = end - start
    q = np.array([(network.feedback[node] + network.load.get(node, 0.0)) * delta[i]
                  for i, node in enumerate(network.integrators)])
    for b in network.branches:
        if b.source == "x":
            continue
        i = idx[b.source]
        c = abs(b.value)
        if b.kind in (f"d{phase}", f"f{phase}"):
            q[i] += c * end[i]
        elif b.kind == "u":
            q[i] += c * delta[i]
        elif b.kind == f"h{phase}":
            q[i] += c * (end[i] - held[b.name])
    for node, i, c_ext in network.switched_loads:
        if phase == c_ext[1]:
            q[idx[node]] += c_ext[0] * end[idx[node]]
    for j, (node, cap, far, sign, driven, *form) in enumerate(pcc):
        i = idx[node]
        value = lambda v: (x[n] if far == "x" else v[idx[far]])
        if form and form[0] == "switched":
            # charged to sign x source in phase `driven`, off the output; on the output in the other
            if phase == driven:
                if far != "x":
                    q[idx[far]] += sign * cap * (sign * value(end) - pcc_held[j])
            else:
                q[i] += cap * (end[i] - pcc_held[j])
            continue
        # the far plate sits on the far source in phase `driven` and on vcm in the other
        far_now = sign * value(end) if phase == driven else 0.0
        far_before = 0.0 if phase == driven else sign * value(start)
        q[i] += cap * (delta[i] - (far_now - far_before))
        if far != "x" and phase == driven:
            # the driver's half that the far plate is wired to sees the signed charge
            q[idx[far]] += sign * cap * ((far_now - far_before) - delta[i])
    return q
