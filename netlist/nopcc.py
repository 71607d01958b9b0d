"""Writes the copy of the section netlists without the PCC branches (the
instances named xpcc...) into a build folder, for the pcc bench.

The drawn core's PCC capacitor and its far-plate switches stand, once the
core is extracted, as flat kit devices in the cells netlist that signoff
supplies; strip_cells drops from it every device on a far-plate net of the
drawn core (FAR_PLATE_NETS), and the instances named xpcc... where the
core's schematic stands instead.  The wiring capacitance of the PCC units'
top plates, lumped by the extraction into int2's output net, stays in the
copy."""
import re
import sys
from pathlib import Path

SOURCES = ("sec1.spice", "hiq_core.spice", "loq.spice")

# the far-plate nets of the PCC capacitor in the drawn core (ports of hiq_core, netlist/hiq_core.spice)
FAR_PLATE_NETS = ("pcc2_fp", "pcc2_fn")


def strip(text):
    kept = [line for line in text.splitlines() if not line.lower().startswith("xpcc")]
    if len(kept) == len(text.splitlines()):
        raise ValueError("no pcc branch found")
    return "\n".join(kept) + "\n"


def subckt_names(text):
    """The names of the subcircuits a netlist defines, lower case."""
    return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def is_far_plate_device(line):
    """A kit device or a capacitor with a node on a PCC far-plate net."""
    words = line.split()
    if not words or words[0][0].lower() not in "xc":
        return False
    if words[0][0].lower() == "x" and not any(w.startswith("sky130_fd_pr__") for w in words[1:]):
        return False
    nodes = [w for w in words[1:] if "=" not in w and not w.startswith("sky130_fd_pr__")]
    return any(n.lower() in FAR_PLATE_NETS for n in nodes)


def logical_lines(text):
    """The netlist's lines with each continuation (+) joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def strip_cells(text):
    """The cells netlist without the drawn core's PCC branch, continuation
    lines joined.  A netlist that does not define hiq_core comes back as it
    is; one that does and holds no PCC device is an error."""
    if "hiq_core" not in subckt_names(text):
        return text
    lines = logical_lines(text)
    kept = [line for line in lines if not line.lower().startswith("xpcc") and not is_far_plate_device(line)]
    if len(kept) == len(lines):
        raise ValueError("the cells netlist defines hiq_core but holds no pcc device")
    return "\n".join(kept) + "\n"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/nopcc")
    out.mkdir(parents=True, exist_ok=True)
    here = Path(__file__).resolve().parent
    for name in SOURCES:
        (out / name).write_text(strip((here / name).read_text()))


if __name__ == "__main__":
    main(sys.argv)
