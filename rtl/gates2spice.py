#!/usr/bin/env python3
"""Turn a Yosys gate netlist (write_verilog -noattr) into a SPICE subcircuit of kit cells.

Pin order comes from the kit's own .subckt lines; VPWR and VPB go to vdd, VGND and VNB to vss.
Any statement, cell, pin or net that cannot be mapped stops the conversion and nothing is written.
With --net-cap C each signal net of the module, ports included and supplies excluded, gets one
capacitor C to vss, an estimate of its wiring and the pins' junctions, which the kit's cell
netlists leave out. With --cell-cap C the cells are written out again after the module, each
used cell once as a copy named capcell_NAME (NAME: the cell's name after the library prefix, so
that the copy is not taken for a kit cell) with C from each of its internal nodes to its ground pin,
and the instances use those copies: the kit's cells carry no junction capacitance, and a latch's
internal node then holds a charge below ngspice's charge tolerance.
"""

import argparse
import os
import re
import sys
import tempfile

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vdd", "1'b1": "vdd"}
IDENT = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
NET = re.compile(r"^(" + IDENT + r")\s*(?:\[\s*(\d+)\s*\])?$")
DECL = re.compile(r"^(input|output|inout|wire|reg)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(" + IDENT + r")$")
MODULE = re.compile(r"^module\s+(" + IDENT + r")\s*\((.*)\)$", re.S)
INSTANCE = re.compile(r"^(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"^\.(\w+)\s*\((.*)\)$", re.S)


class ConversionError(Exception):
    pass


def read_cell_pins(path):
    """Map each .subckt name of a SPICE library to its pin list."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read cell library {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


def read_cell_bodies(path, names):
    """The device lines of each named .subckt of a SPICE library, continuation lines joined."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2 and words[1] in names:
            current = words[1]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not words[0].startswith("*"):
            bodies[current].append(line.strip())
    missing = sorted(name for name in names if not bodies.get(name))
    if missing:
        raise ConversionError(f"no devices for cell {missing[0]} in {path}")
    return bodies


def copy_name(cell):
    return "capcell_" + cell.rsplit("__", 1)[-1]


def cell_with_caps(cell, pins, body, cap):
    """A copy of a kit cell with cap from each internal node to its ground pin VGND."""
    if "VGND" not in pins:
        raise ConversionError(f"cell {cell} has no VGND pin for its internal capacitance")
    internal = []
    for line in body:
        words = line.split()
        if not words[0][0] in "Xx":
            raise ConversionError(f"cell {cell}: cannot read device line '{line[:60]}'")
        first_param = next((i for i, w in enumerate(words) if "=" in w), len(words))
        for node in words[1:first_param - 1]:
            if node not in pins and node not in internal:
                internal.append(node)
    lines = [f".subckt {copy_name(cell)} {' '.join(pins)}", f"* copy of {cell}"] + body
    lines += [f"cint{i} {node} VGND {cap}" for i, node in enumerate(internal)]
    return lines + [".ends"]


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def spice_name(identifier):
    name = identifier[1:] if identifier.startswith("\\") else identifier
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def split_top_level(text):
    """Split on commas that are not inside parentheses."""
    parts, depth, current = [], 0, []
    for char in text:
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
            if depth < 0:
                raise ConversionError(f"unbalanced parentheses in '{text.strip()}'")
        if char == "," and depth == 0:
            parts.append("".join(current))
            current = []
        else:
            current.append(char)
    if depth != 0:
        raise ConversionError(f"unbalanced parentheses in '{text.strip()}'")
    parts.append("".join(current))
    return [p.strip() for p in parts]


def parse_netlist(text, top):
    """Return (ports, nets, instances) of module top; nets maps name to its bit range or None."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\b.*?\bendmodule\b", text, flags=re.S)
    if not modules:
        raise ConversionError("no module found in the gate netlist")
    for body in modules:
        body = body[: body.rindex("endmodule")]
        statements = [s.strip() for s in body.split(";")]
        if statements[-1]:
            raise ConversionError(f"statement without ';': '{statements[-1][:60]}'")
        header = MODULE.match(statements[0])
        if not header:
            raise ConversionError(f"cannot read module header '{statements[0][:60]}'")
        if header.group(1) != top:
            continue
        ports = [p for p in split_top_level(header.group(2)) if p]
        nets, instances = {}, []
        for statement in statements[1:-1]:
            if not statement:
                continue
            keyword = statement.split()[0]
            if keyword in ("input", "output", "inout", "wire", "reg"):
                decl = DECL.match(statement)
                if not decl:
                    raise ConversionError(f"cannot read declaration '{statement[:60]}'")
                span = None
                if decl.group(2) is not None:
                    high, low = int(decl.group(2)), int(decl.group(3))
                    span = (min(high, low), max(high, low))
                name = decl.group(4)
                if name in nets and nets[name] != span:
                    raise ConversionError(f"net {name} declared with two widths")
                nets[name] = span
            elif keyword == "assign":
                raise ConversionError(f"'{statement[:60]}': aliased nets have no SPICE form; "
                                      "insert buffers (insbuf) before writing the netlist")
            else:
                instance = INSTANCE.match(statement)
                if not instance:
                    raise ConversionError(f"cannot read statement '{statement[:60]}'")
                cell, name, body_text = instance.groups()
                connections = {}
                for item in split_top_level(body_text):
                    connection = CONNECTION.match(item)
                    if not connection:
                        raise ConversionError(f"instance {name}: cannot read connection '{item[:60]}'")
                    pin, expression = connection.group(1), connection.group(2).strip()
                    if pin in connections:
                        raise ConversionError(f"instance {name}: pin {pin} connected twice")
                    connections[pin] = expression
                instances.append((cell, name, connections))
        for port in ports:
            if port not in nets:
                raise ConversionError(f"port {port} has no declaration")
        return ports, nets, instances
    raise ConversionError(f"module {top} not found in the gate netlist")


def net_name(expression, nets, where):
    if expression in CONSTANTS:
        return CONSTANTS[expression]
    if not expression:
        raise ConversionError(f"{where}: left unconnected")
    match = NET.match(expression)
    if not match:
        raise ConversionError(f"{where}: cannot map '{expression}' to one net")
    name, index = match.group(1), match.group(2)
    if name not in nets:
        raise ConversionError(f"{where}: net {name} is not declared")
    span = nets[name]
    if span is None:
        if index is not None:
            raise ConversionError(f"{where}: {name} is one bit, indexed [{index}]")
        return spice_name(name)
    if index is None:
        raise ConversionError(f"{where}: bus {name} connected whole to one pin")
    if not span[0] <= int(index) <= span[1]:
        raise ConversionError(f"{where}: {name}[{index}] is out of range")
    return f"{spice_name(name)}_{index}"


def convert(netlist_text, cells, top, port_order, net_cap=None, cell_bodies=None, cell_cap=None):
    ports, nets, instances = parse_netlist(netlist_text, top)
    if sorted(ports) != sorted(port_order):
        raise ConversionError(f"module ports {ports} differ from the requested {port_order}")
    taken = {"vdd": "the supply vdd", "vss": "the supply vss"}
    for name, span in nets.items():
        bits = [(None, spice_name(name))] if span is None else \
            [(i, f"{spice_name(name)}_{i}") for i in range(span[0], span[1] + 1)]
        for index, node in bits:
            source = name if index is None else f"{name}[{index}]"
            if node in taken:
                raise ConversionError(f"{source} and {taken[node]} would share the SPICE node {node}")
            taken[node] = source

    lines = [f".subckt {top} {' '.join(port_order)} vdd vss"]
    used = set()
    for cell, name, connections in instances:
        if cell not in cells:
            raise ConversionError(f"cell {cell} (instance {name}) is not in the cell library")
        instance_name = "X" + spice_name(name)
        if instance_name in used:
            raise ConversionError(f"instance name {instance_name} occurs twice")
        used.add(instance_name)
        pins = cells[cell]
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise ConversionError(f"instance {name}: pin {unknown[0]} is not a pin of {cell} ({' '.join(pins)})")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise ConversionError(f"instance {name}: supply pin {pin} connected in the netlist")
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                nodes.append(net_name(connections[pin], nets, f"instance {name} pin {pin}"))
            else:
                raise ConversionError(f"instance {name}: pin {pin} of {cell} has no connection")
        lines.append(f"{instance_name} {' '.join(nodes)} {cell if cell_cap is None else copy_name(cell)}")
    if net_cap is not None:
        signal_nets = sorted({node for node in taken if node not in ("vdd", "vss")})
        lines.append(f"* {net_cap} on each of the {len(signal_nets)} signal nets: wiring and junctions")
        lines += [f"cnet_{node} {node} vss {net_cap}" for node in signal_nets]
    lines.append(".ends")
    if cell_cap is not None:
        used = sorted({cell for cell, _, _ in instances})
        if len({copy_name(cell) for cell in used}) != len(used):
            raise ConversionError("two cells would share the name of their copy")
        lines.append(f"* copies of the kit's cells with {cell_cap} on each internal node")
        for cell in used:
            lines += cell_with_caps(cell, cells[cell], cell_bodies[cell], cell_cap)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate netlist from write_verilog -noattr")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", required=True, help="SPICE library of the standard cells")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--ports", nargs="+", required=True, help="port order of the .subckt line")
    parser.add_argument("--net-cap", help="capacitance from each signal net to vss, e.g. 10f")
    parser.add_argument("--cell-cap", help="capacitance from each internal node of a cell to its ground, e.g. 1f")
    args = parser.parse_args(argv)

    try:
        for flag, value in (("--net-cap", args.net_cap), ("--cell-cap", args.cell_cap)):
            if value is not None and not re.fullmatch(r"\d+(\.\d+)?(f|p|e-\d+)", value):
                raise ConversionError(f"{flag} {value}: not a capacitance such as 10f")
        cells = read_cell_pins(args.cells)
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise ConversionError(f"cannot read {args.netlist}: {error.strerror}")
        bodies = None
        if args.cell_cap is not None:
            _, _, instances = parse_netlist(text, args.top)
            bodies = read_cell_bodies(args.cells, {cell for cell, _, _ in instances if cell in cells})
        spice = convert(text, cells, args.top, args.ports, args.net_cap, bodies, args.cell_cap)
    except ConversionError as error:
        if os.path.exists(args.output):
            os.remove(args.output)
        print(f"gates2spice: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(os.path.abspath(args.output))
    handle, temporary = tempfile.mkstemp(dir=directory, suffix=".tmp")
    with os.fdopen(handle, "w") as out:
        out.write(spice)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
