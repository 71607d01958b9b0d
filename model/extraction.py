"""The drawn core's extracted capacitances in the model's half circuit.

Magic's capacitance-only extraction of hiq_core (the netlist that signoff
simulates in place of its schematic) holds every capacitor as its unit
devices (cap_mim_m3_1, one line a unit) and the wiring as capacitors
between named nets (C lines).  The core's ports name the model's nets:

    o<k>p, o<k>n      output of int<k>          (out_int<k>, polarity +1 / -1)
    vg<k>p, vg<k>n    virtual ground of int<k>  (vg_int<k>)
    <b>_bp, <b>_tp    bottom and top plate of branch <b>: in each phase the
                      net that the model's plate a (bottom) or b (top) of
                      that branch is on; the n side with the polarity turned
    pcc<k>_fp         far plate of pcc_int<k>, the model's plate a

and every other net (supplies, vcm, bias, clocks, the OTAs' inner nets)
is an ac ground.  A capacitor C between physical nets A and B, with
v_A = p_A V_a and v_B = p_B V_b in the half circuit (V the model's net
voltage, the n side at -V), adds to net a the charge (C / 2)(V_a - p_A p_B V_b)
of the half circuit's charge (Q_p - Q_n) / 2: one model capacitor of C / 2
with plates (a, p_A) and (b, p_B).  Capacitors with the same plates in both
phases are merged.

The units are counted for each capacitor and half and checked against
design/units.json, so a core drawn from other counts is refused.
"""
import re
from collections import defaultdict
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


# a net of a capacitor that the model leaves out (PCC in the copy without it)
ABSENT = "absent"


class ExtractionError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix (f, p, n, u, m, k)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix and suffix[0] not in SUFFIX and suffix != "meg":
        raise ExtractionError(f"unknown scale suffix in {text!r}")
    if suffix.startswith("meg"):
        return number * 1e6
    return number * SUFFIX[suffix[0]] if suffix else number


def subckt_lines(text, name):
    """The lines of subcircuit `name`, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or body:
                raise ExtractionError(f"two subcircuits named {name}")
            inside = True
            body.append(line)
        elif inside and head == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise ExtractionError(f"no subcircuit {name}")
    if inside:
        raise ExtractionError(f"subcircuit {name} has no .ends")
    return body


class Core:
    """The extracted core: its wiring capacitors (net a, net b, farad) and
    its capacitor units per (top net, bottom net)."""

    def __init__(self, wiring, units, ports):
        self.wiring = wiring
        self.units = units
        self.ports = ports

    @property
    def wiring_f(self):
        return sum(c for _, _, c in self.wiring)


def read_core(path, name="hiq_core"):
    """The core as extracted, or None where the netlist holds its
    schematic (no unit device and no wiring capacitor in it)."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ExtractionError(f"{path}: {err.strerror}") from None
    # SPICE names are case-free: every net is taken in lower case
    lines = subckt_lines(text, name)
    ports = [port.lower() for port in lines[0].split()[2:]]
    wiring, units = [], defaultdict(int)
    for line in lines[1:]:
        words = line.split()
        if words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise ExtractionError(f"{name}: a capacitor line with no value: {line!r}")
            farad = value(words[3])
            if farad < 0:
                raise ExtractionError(f"{name}: a negative capacitor: {line!r}")
            wiring.append((words[1].lower(), words[2].lower(), farad))
        elif kind == "x" and UNIT_MODEL in (w.lower() for w in words):
            top, bottom = words[1].lower(), words[2].lower()
            units[(top, bottom)] += 1
    if not wiring and not units:
        return None
    if not units:
        raise ExtractionError(f"{name}: wiring capacitors but no capacitor unit: not an extraction of the core")
    return Core(wiring, dict(units), ports)


def _flip(plate, sign):
    net, polarity = plate
    return (net, polarity * sign)


def net_map(units, plates):
    """A function from a core net's name to its (model net, polarity) in
    each phase, or None for an ac ground; plates gives each model
    capacitor's plates by phase (model.filter)."""
    names = {b["name"] for b in units["branches"]}
    pccs = {p["name"] for p in units["pcc"]}

    def lookup(net):
        side = {"p": 1, "n": -1}
        m = re.fullmatch(r"(vg|o)(\d)([pn])", net)
        if m:
            node = f"int{m.group(2)}"
            if node not in units["integrators"]:
                raise ExtractionError(f"net {net}: no integrator {node}")
            model_net = ("vg_" if m.group(1) == "vg" else "out_") + node
            return {ph: (model_net, side[m.group(3)]) for ph in (1, 2)}
        m = re.fullmatch(r"(\w+)_([tb])([pn])", net)
        if m and m.group(1) in names:
            which = 0 if m.group(2) == "b" else 1
            return {ph: _flip(plates[m.group(1)][ph][which], side[m.group(3)]) for ph in (1, 2)}
        m = re.fullmatch(r"pcc(\d)_f([pn])", net)
        if m:
            cap = f"pcc_int{m.group(1)}"
            if cap not in pccs:
                raise ExtractionError(f"net {net}: no pcc capacitor {cap}")
            if cap not in plates:
                # the copy without PCC: its devices and every capacitor on its far plate go
                # (netlist/nopcc.py)
                return ABSENT
            return {ph: _flip(plates[cap][ph][0], side[m.group(2)]) for ph in (1, 2)}
        return None

    return lookup


def owners(core, units, lookup_name):
    """Model capacitor and half of each (top, bottom) unit pair, checked
    against the counts of units.json: {capacitor name: units a half}."""
    counts = {n: c for n, c in units["integrators"].items()}
    counts = {f"cf_{n}": c for n, c in counts.items()}
    counts.update({b["name"]: b["units"] for b in units["branches"]})
    counts.update({p["name"]: p["units"] for p in units["pcc"]})
    found = defaultdict(lambda: [0, 0])
    for (top, bottom), count in core.units.items():
        owner = lookup_name(top, bottom)
        if owner is None:
            continue
        name, half = owner
        found[name][half] += count
    for name, (p_units, n_units) in found.items():
        if name not in counts:
            raise ExtractionError(f"the core holds units of {name}, which units.json does not list")
        if p_units != counts[name] or n_units != counts[name]:
            raise ExtractionError(f"the core holds {p_units} and {n_units} units of {name} in its halves, "
                                  f"units.json {counts[name]}")
    return {name: counts[name] for name in found}


def unit_owner(units, ports):
    """Which model capacitor and half (0 p, 1 n) a unit between top and
    bottom belongs to, from the core's net names; None for a dummy unit or
    one inside a cell (a net that is no port of the core, as an amplifier's
    CMFB capacitor)."""
    names = {b["name"] for b in units["branches"]}

    def owner(top, bottom):
        m = re.fullmatch(r"o(\d)([pn])", bottom)
        if m and top == f"vg{m.group(1)}{m.group(2)}":
            return f"cf_int{m.group(1)}", "pn".index(m.group(2))
        m = re.fullmatch(r"(\w+)_b([pn])", bottom)
        if m and m.group(1) in names:
            return m.group(1), "pn".index(m.group(2))
        m = re.fullmatch(r"pcc(\d)_f([pn])", bottom)
        if m:
            return f"pcc_int{m.group(1)}", "pn".index(m.group(2))
        if top == bottom or top not in ports or bottom not in ports:
            # a dummy unit (both plates on one net) or a unit inside an amplifier (its CMFB)
            return None
        raise ExtractionError(f"a capacitor unit from {top} to {bottom} belongs to no capacitor of units.json")

    return owner


def normal(key):
    """The plates of a capacitor, ((a1, b1), (a2, b2)), with every polarity
    turned where the first plate off ground has polarity -1: the same
    capacitor, since its incidence changes sign in both phases and its nets'
    charges do not, so that the two halves' parasitics merge."""
    first = next((pol for pair in key for net, pol in pair if net != "gnd"), 1)
    if first == 1:
        return key
    return tuple(tuple((net, pol if net == "gnd" else -pol) for net, pol in pair) for pair in key)


def half_circuit(core, units, plates):
    """The core's wiring as the model's half-circuit capacitors:
    [(name, farad, {phase: (plate a, plate b)})], merged by plates, and
    the names of the model capacitors whose units the core holds."""
    lookup = net_map(units, plates)
    held = owners(core, units, unit_owner(units, core.ports))
    cache = {}
    merged = defaultdict(float)
    ground = {ph: ("gnd", 1) for ph in (1, 2)}
    for a, b, farad in core.wiring:
        ends = []
        for net in (a, b):
            if net not in cache:
                cache[net] = lookup(net)
            ends.append(cache[net] or ground)
        if ABSENT in ends:
            continue
        if ends[0] is ground and ends[1] is ground:
            continue
        merged[normal(tuple((ends[0][ph], ends[1][ph]) for ph in (1, 2)))] += farad / 2
    caps = []
    for i, (key, farad) in enumerate(sorted(merged.items())):
        caps.append((f"wire{i}", farad, {1: key[0], 2: key[1]}))
    return caps, set(held)
