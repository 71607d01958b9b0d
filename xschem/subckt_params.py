"""Append a cell's parameters, with their defaults, to the .subckt line of its netlist.

xschem (3.4.7) writes the template's parameters on the .subckt line of a cell that it netlists
inside a hierarchy, but not on that of the top cell it writes with top_is_subckt, which is how
`make netlists` builds build/xschem/CELL.spice. The defaults are taken from the symbol's
template (every key but name), so the symbol stays the one place they are set.

    python3 xschem/subckt_params.py xschem/tg.sym build/xschem/tg.spice
"""
import re
import sys


def template_params(sym_text):
    """key=value pairs of the symbol's template attribute, name excluded, in order."""
    m = re.search(r'template="([^"]*)"', sym_text)
    if m is None:
        return []
    pairs = re.findall(r'(\S+?)=(\S+)', m.group(1))
    return [(k, v) for k, v in pairs if k != "name"]


def add_params(netlist_text, cell, params):
    """The netlist with params appended to the .subckt line of cell; an error if there is none."""
    lines = netlist_text.split("\n")
    hits = [i for i, s in enumerate(lines) if s.split()[:2] == [".subckt", cell]]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} .subckt lines for {cell}")
    i = hits[0]
    words = lines[i].split()
    have = {w.split("=")[0] for w in words if "=" in w}
    extra = [f"{k}={v}" for k, v in params if k not in have]
    lines[i] = " ".join(words + extra)
    return "\n".join(lines)


def main(sym_path, netlist_path):
    cell = sym_path.rsplit("/", 1)[-1].rsplit(".", 1)[0]
    params = template_params(open(sym_path).read())
    if not params:
        return 0
    text = add_params(open(netlist_path).read(), cell, params)
    open(netlist_path, "w").write(text)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
