#!/usr/bin/env python3
"""Turn a Yosys gate netlist of kit cells into a SPICE subcircuit of XSPICE digital gates.

The subcircuit has the ports of the module and vdd vss, like the transistor netlist that
gates2spice.py writes from the same gate netlist, so either can stand for the module in a deck.
Each kit cell becomes the XSPICE gates of its Boolean function (the kit's Liberty), inputs pass
an adc_bridge at half the supply and outputs a dac_bridge that swings from vss to vdd. A cell
that is not in the table below, or a pin that does not fit it, stops the conversion and nothing
is written.
"""

import argparse
import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gates2spice import ConversionError, net_name, parse_netlist, spice_name  # noqa: E402

PREFIX = "sky130_fd_sc_hd__"
GATE_DELAY = "100p"
CLOCK_TO_Q = "300p"
EDGE = "200p"

# each cell: its output pin and its gates as (model, inputs, output); "~" names the cell's
# own internal nets
CELLS = {
    "inv_1": ("Y", [("d_inverter", ["A"], "Y")]),
    "inv_2": ("Y", [("d_inverter", ["A"], "Y")]),
    "buf_1": ("X", [("d_buffer", ["A"], "X")]),
    "and2_1": ("X", [("d_and", ["A", "B"], "X")]),
    "and3_1": ("X", [("d_and", ["A", "B", "C"], "X")]),
    "nand2_1": ("Y", [("d_nand", ["A", "B"], "Y")]),
    "nand3_1": ("Y", [("d_nand", ["A", "B", "C"], "Y")]),
    "or2_1": ("X", [("d_or", ["A", "B"], "X")]),
    "nor2_1": ("Y", [("d_nor", ["A", "B"], "Y")]),
    "nor3_1": ("Y", [("d_nor", ["A", "B", "C"], "Y")]),
    "nor2b_1": ("Y", [("d_inverter", ["B_N"], "~b"), ("d_nor", ["A", "~b"], "Y")]),
    "a21oi_1": ("Y", [("d_and", ["A1", "A2"], "~a"), ("d_nor", ["~a", "B1"], "Y")]),
    "a31oi_1": ("Y", [("d_and", ["A1", "A2", "A3"], "~a"), ("d_nor", ["~a", "B1"], "Y")]),
    "o21ai_0": ("Y", [("d_or", ["A1", "A2"], "~o"), ("d_nand", ["~o", "B1"], "Y")]),
    "o21bai_1": ("Y", [("d_or", ["A1", "A2"], "~o"), ("d_inverter", ["B1_N"], "~b"),
                       ("d_nand", ["~o", "~b"], "Y")]),
    "xor2_1": ("X", [("d_xor", ["A", "B"], "X")]),
    "xnor2_1": ("Y", [("d_xnor", ["A", "B"], "Y")]),
    "dfrtp_1": ("Q", [("d_inverter", ["RESET_B"], "~r"), ("dff", ["D", "CLK", "~r"], "Q")]),
}
SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}


def port_directions(text, ports):
    """input or output of each port, from the netlist's declarations."""
    directions = {}
    for keyword, name in re.findall(r"\b(input|output|inout)\s+(?:\[[^\]]*\]\s*)?([A-Za-z_]\w*)\s*;", text):
        directions[name] = keyword
    for port in ports:
        if directions.get(port) not in ("input", "output"):
            raise ConversionError(f"port {port} is neither a one-bit input nor output")
    return directions


def models():
    gates = sorted({model for _, body in CELLS.values() for model, _, _ in body if model != "dff"})
    lines = [f".model seq_{g} {g}(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})" for g in gates]
    lines.append(f".model seq_dff d_dff(clk_delay={CLOCK_TO_Q} set_delay={CLOCK_TO_Q} "
                 f"reset_delay={CLOCK_TO_Q} ic=0)")
    lines.append(".model seq_high d_pullup")
    lines.append(".model seq_low d_pulldown")
    lines.append(".model seq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})")
    lines.append(".model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} "
                 f"t_rise={EDGE} t_fall={EDGE})")
    return lines


def convert(netlist_text, top, port_order):
    ports, nets, instances = parse_netlist(netlist_text, top)
    if sorted(ports) != sorted(port_order):
        raise ConversionError(f"module ports {ports} differ from the requested {port_order}")
    directions = port_directions(netlist_text, ports)
    inputs = [p for p in port_order if directions[p] == "input"]
    outputs = [p for p in port_order if directions[p] == "output"]

    def digital(node):
        return f"d_{node}"

    lines = [f".subckt {top} {' '.join(port_order)} vdd vss"]
    lines.append(f"ain [{' '.join(inputs)}] [{' '.join(digital(p) for p in inputs)}] seq_adc")
    count = 0
    for cell, name, connections in instances:
        short = cell[len(PREFIX):] if cell.startswith(PREFIX) else None
        if short not in CELLS:
            raise ConversionError(f"cell {cell} (instance {name}) has no logic function here")
        output, body = CELLS[short]
        pins = {pin for _, ins, _ in body for pin in ins if not pin.startswith("~")} | {output}
        given = set(connections) - SUPPLY_PINS
        if given != pins:
            raise ConversionError(f"instance {name}: pins {sorted(given)} do not fit {cell} {sorted(pins)}")
        where = f"instance {name}"
        node = {pin: digital(net_name(connections[pin], nets, f"{where} pin {pin}")) for pin in pins}
        for model, ins, out in body:
            count += 1
            nodes = [node[p] if p in node else f"d_{spice_name(name)}_{p[1:]}" for p in ins + [out]]
            if model == "dff":
                data, clock, reset, q = nodes
                lines.append(f"a{count} {data} {clock} null {reset} {q} null seq_dff")
            elif len(ins) == 1:
                lines.append(f"a{count} {nodes[0]} {nodes[1]} seq_{model}")
            else:
                lines.append(f"a{count} [{' '.join(nodes[:-1])}] {nodes[-1]} seq_{model}")
    lines.append(f"aout [{' '.join(digital(p) for p in outputs)}] [{' '.join(outputs)}] seq_dac")
    body_text = "\n".join(lines)
    if re.search(r"\bd_vdd\b", body_text):
        lines.append("ahigh d_vdd seq_high")
    if re.search(r"\bd_vss\b", body_text):
        lines.append("alow d_vss seq_low")
    lines += models()
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate netlist from write_verilog -noattr")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--ports", nargs="+", required=True, help="port order of the .subckt line")
    args = parser.parse_args(argv)
    try:
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise ConversionError(f"cannot read {args.netlist}: {error.strerror}")
        spice = convert(text, args.top, args.ports)
    except ConversionError as error:
        if os.path.exists(args.output):
            os.remove(args.output)
        print(f"gates2xspice: {error}", file=sys.stderr)
        return 1
    directory = os.path.dirname(os.path.abspath(args.output))
    handle, temporary = tempfile.mkstemp(dir=directory, suffix=".tmp")
    with os.fdopen(handle, "w") as out:
        out.write(spice)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
