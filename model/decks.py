"""The model's block decks: the bias cell in a short transient, then the
OTA at each current that an integrator gets, biased by copies of the bias
cell's own output devices with their gates held where the transient left
them.

The bias cell's resistor is a switched capacitor, so the cell has no dc
operating point of its own for .dc, .ac or .noise.  Holding the mirror
gate and copying the output devices gives each OTA the current, output
resistance and noise of its own output, at the corner's clocks, with no
stand-in for the switched resistor; only the reference side's noise,
filtered by the gate's hold capacitor, is left out."""
import re
from dataclasses import dataclass
from pathlib import Path

from model.params import INTEGRATORS, ParameterError

MODEL = Path(__file__).resolve().parent
PORTS = ("vdd", "vss", "en", "ck1", "ck2", "ib1", "ib2", "ib3", "ib4", "ib5")
OUTPUTS = {node: f"ib{i}" for i, node in enumerate(INTEGRATORS, 1)}
# ports of the bias cell as the ota decks tie them: en asserted, clocks never inside an output
TIED = {"vdd": "vdd", "vss": "vss", "en": "vdd"}
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")

# bias transient: 27 clock periods, en rising after two; averages over whole periods
PERIOD_S = 1 / 600e3
STOP_PERIODS = 27
WINDOW_PERIODS = 3
DRIFT_LIMIT = 0.01


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: str

    def line(self, name, nodes):
        return f"{name} {' '.join(nodes)} {self.model} {self.params}"

    def param(self, key):
        # spice keys are case-insensitive: signoff writes l= and w=, xschem L= and W=
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", self.params, re.IGNORECASE)
        if not match:
            raise ParameterError(f"{self.name}: no numeric {key}")
        return float(match.group(1))


def _lines(path, seen=None):
    """Logical lines of a netlist file and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ParameterError(f"cannot read {path}: {err}") from None
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
            continue
        line = raw.strip()
        words = line.split()
        if words[:1] and words[0].lower() == ".include" and len(words) > 1:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute() and not target.exists():
                target = path.parent / target
            out.extend(_lines(target, seen))
        else:
            out.append(line)
    return out


def bias_devices(netlist):
    """The devices of subcircuit bias in the netlist, checked for its ports."""
    body = None
    for line in _lines(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "bias":
            if tuple(words[2:]) != PORTS:
                raise ParameterError("subcircuit bias has ports " + " ".join(words[2:])
                                     + ", not " + " ".join(PORTS))
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None and words[0][0] in "xX" and not line.startswith("*"):
            split = next((i for i, w in enumerate(words[1:], 1) if "=" in w), len(words))
            body.append(Device(words[0], words[1:split - 1], words[split - 1], " ".join(words[split:])))
    raise ParameterError(f"no subcircuit bias in {netlist}")


def output_branch(devices, port):
    """The transistors that carry one output's current: reached from the
    port through drains and sources, up to the supplies.  Returns them and
    the nets on their gates."""
    branch, nets, todo = [], {port}, [port]
    while todo:
        net = todo.pop()
        for dev in devices:
            if dev in branch:
                continue
            if not FET.match(dev.model):
                if net in dev.nodes:
                    raise ParameterError(f"output {port}: {dev.name} ({dev.model}) is not a transistor")
                continue
            drain, _, source, _ = dev.nodes
            if net in (drain, source):
                branch.append(dev)
                for other in (drain, source):
                    if other not in nets and other not in ("vdd", "vss"):
                        if other in PORTS:
                            raise ParameterError(f"output {port} reaches port {other}")
                        nets.add(other)
                        todo.append(other)
    if not branch:
        raise ParameterError(f"no device drives output {port}")
    gates = sorted({dev.nodes[1] for dev in branch} - nets)
    for gate in gates:
        if gate in PORTS and gate not in TIED:
            raise ParameterError(f"output {port} has port {gate} on a gate")
    return branch, gates


def unit_device(devices, branches):
    """The reference unit: the diode-connected transistor on the output
    devices' common gate, and the outputs' sizes counted in it (by width,
    at equal length)."""
    gates = {tuple(g) for _, g in branches.values()}
    if len(gates) != 1 or len(next(iter(gates))) != 1:
        raise ParameterError("the outputs do not share one mirror gate, so no unit can scale them")
    gate = next(iter(gates))[0]
    diodes = [d for d in devices if FET.match(d.model) and d.nodes[0] == d.nodes[1] == gate]
    if not diodes:
        raise ParameterError(f"no diode-connected reference on {gate}")
    unit = diodes[0]
    counts = {}
    for node, (branch, _) in branches.items():
        if any(d.param("L") != unit.param("L") or d.model != unit.model or d.nodes[2] != unit.nodes[2]
               for d in branch):
            raise ParameterError(f"output of {node} is not made of {unit.name}'s kind of device")
        counts[node] = sum(d.param("W") for d in branch) / unit.param("W")
    return unit, counts


def branches(devices):
    return {node: output_branch(devices, port) for node, port in OUTPUTS.items()}


def held(gate):
    return gate if gate in TIED.values() else f"hold_{gate}"


def copy_branch(branch, gates, port, tag, drain):
    """Lines for a copy of the output branch of port, driving net drain."""
    rename = {"vdd": "vdd", "vss": "vss"}
    for gate in gates:
        rename[gate] = held(TIED.get(gate, gate))
    lines = []
    for i, dev in enumerate(branch):
        nodes = []
        for node in dev.nodes:
            if node == port:
                nodes.append(drain)
            else:
                nodes.append(rename.get(node, f"{tag}_{node}"))
        lines.append(dev.line(f"xb{tag}_{i}", nodes))
    return lines


def copy_units(unit, count, tag, drain):
    """Lines for count copies of the reference unit as a mirror output."""
    gate = unit.nodes[1]
    return [unit.line(f"xb{tag}_{i}", [drain, held(gate), unit.nodes[2], unit.nodes[3]]) for i in range(count)]


def compose(name, header, netlist, body, control):
    lines = (MODEL / f"{name}.sp").read_text().splitlines()
    end = lines.index(".end")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:end] + body
                     + [".control", "set num_threads=1", "set ng_nomodcheck"] + control + [".endc", ".end"]) + "\n"


def bias_deck(header, netlist, gates):
    """The bias cell for 27 periods with an OTA on each output; prints each
    output's current and the held gates' voltages, averaged over the last
    three periods and the three before them."""
    late = (STOP_PERIODS - WINDOW_PERIODS) * PERIOD_S
    early = (STOP_PERIODS - 2 * WINDOW_PERIODS) * PERIOD_S
    stop = STOP_PERIODS * PERIOD_S
    saves = [f"i(v.xl{k}.vsense)" for k in range(1, 6)] + [f"v(xb.{g})" for g in gates]
    control = ["save " + " ".join(saves), f"tran 10n {stop:.6e}"]
    for k in range(1, 6):
        for tag, start, end in (("", late, stop), ("_early", early, late)):
            control.append(f"meas tran ib{k}{tag} avg i(v.xl{k}.vsense) from={start:.6e} to={end:.6e}")
            control += [f"let ib{k}{tag}_ua = ib{k}{tag}*1e6", f'echo "ib{k}{tag}_ua = $&ib{k}{tag}_ua"']
    for g in gates:
        control.append(f"meas tran v_{g} avg v(xb.{g}) from={late:.6e} to={stop:.6e}")
        control.append(f'echo "gate_{g}_v = $&v_{g}"')
    return compose("bias_op", header, netlist, [], control)


def bias_figures(figures, gates):
    """Each output's current and the held gate voltages from the bias log;
    fails where an output still drifts."""
    currents = {}
    for k, node in enumerate(INTEGRATORS, 1):
        now, before = figures[f"ib{k}_ua"], figures[f"ib{k}_early_ua"]
        if not now > 0:
            raise ParameterError(f"ib{k} is {now} uA: the bias cell did not start")
        if abs(now - before) > DRIFT_LIMIT * now:
            raise ParameterError(f"ib{k} still moves: {before:.4g} uA then {now:.4g} uA")
        currents[node] = now
    return currents, {g: figures[f"gate_{g}_v"] for g in gates}


def bias_names(gates):
    names = []
    for k in range(1, 6):
        names += [f"ib{k}_ua", f"ib{k}_early_ua"]
    return names + [f"gate_{g}_v" for g in gates]


def holds(voltages):
    return [f"vhold_{g} {held(g)} 0 {v:.6f}" for g, v in voltages.items()]


def ota_dc_deck(header, netlist, biases, voltages):
    """Transfer, gm, input capacitance and supply current of one OTA per
    entry of biases (tag: lines of its bias copy driving net b_tag)."""
    body = holds(voltages)
    control = ["op"]
    for tag, lines in biases.items():
        body += [f"* ota {tag}"] + lines + [f"x{tag} b_{tag} vdd vss vcm d icm p1 p1b p2 p2b rst otatransfer"]
        # the ota's own supply and its bias current, which the copy draws from vdd
        control += [f"let idd_{tag} = (i(v.x{tag}.vsup) + i(v.x{tag}.vsib))*1e6",
                    f"let ib_{tag} = i(v.x{tag}.vsib)*1e6",
                    f'echo "idd_ua_{tag} = $&idd_{tag}"', f'echo "ib_ua_{tag} = $&ib_{tag}"']
    control.append("ac lin 1 1k 1k")
    for tag in biases:
        control += [f"let gm_{tag} = real(i(v.x{tag}.vshort))", f'echo "gm_s_{tag} = $&gm_{tag}"']
    control.append("ac lin 1 1meg 1meg")
    for tag in biases:
        control += [f"let cin_{tag} = abs(imag(i(e.x{tag}.einp)))/(2*pi*1e6*0.5)",
                    f'echo "cin_f_{tag} = $&cin_{tag}"']
    control.append("dc vid -0.6 0.6 0.005")
    for tag in biases:
        control.append(f"wrdata transfer_{tag}.txt i(v.x{tag}.vshort)")
    return compose("ota_transfer", header, netlist, body, control)


def ota_gain_deck(header, netlist, biases, voltages, swing=tuple(round(0.05 * i, 2) for i in range(-8, 9))):
    """DC gain against differential output, and input-referred noise at mid
    swing, of one OTA per entry of biases."""
    body = holds(voltages)
    control = []
    for k, tag in enumerate(biases):
        body += [f"* ota {tag}"] + biases[tag] + [
            f"x{tag} b_{tag} vdd vss vcm acp acn set p1 p1b p2 p2b rst o{tag}p o{tag}n otagain"]
        control += [f"noise v(o{tag}p,o{tag}n) vac dec 20 1 100meg", f"setplot noise{2 * k + 1}",
                    f"wrdata noise_{tag}.txt inoise_spectrum"]
    control.append("foreach half " + " ".join(f"{h:g}" for h in swing))
    control.append("  alter vset dc = $half")
    control.append("  op")
    for tag in biases:
        control += [f"  let vod_{tag} = v(o{tag}p)-v(o{tag}n)", f'  set vodv_{tag} = "$&vod_{tag}"']
    control.append("  ac lin 1 1m 1m")
    for tag in biases:
        control += [f"  let a_{tag} = real(db((v(o{tag}p)-v(o{tag}n))/(v(x{tag}.inp)-v(x{tag}.inn))))",
                    f'  echo "gain_point_{tag} $vodv_{tag} $&a_{tag}"']
    control.append("end")
    return compose("ota_gain", header, netlist, body, control)
