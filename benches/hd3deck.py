"""The hd3 deck rewritten for runs outside a plain deck: its models, cells,
sections, bias cell or analysis replaced, with every path made absolute."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from netlist.nopcc import SOURCES as SECTIONS, subckt_names  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def defines_any(path, names):
    """Whether the netlist at path defines one of the subcircuits named."""
    return bool(subckt_names(Path(path).read_text()) & {n.lower() for n in names})


def dut_includes(sections, skip_cells=False, bias=None, supplied=()):
    """dut.spice's includes, the sections taken from the folder sections; with
    skip_cells the cells' schematics are left out, and a cell's schematic or
    a section file that defines a subcircuit named in supplied (the cells
    netlist holds it, as signoff supplies an extracted block) is left out
    too."""
    lines = []
    for line in (ROOT / "benches" / "dut.spice").read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0].lower() != ".include":
            lines.append(line)
        elif words[1].startswith("build/xschem/") and (skip_cells or Path(words[1]).stem in supplied):
            continue
        elif supplied and Path(words[1]).name in SECTIONS and defines_any(ROOT / words[1], supplied):
            continue
        elif Path(words[1]).name in SECTIONS:
            lines.append(f".include {Path(sections) / Path(words[1]).name}")
        elif bias is not None and words[1] == "build/xschem/bias.spice":
            lines.append(f".include {bias}")
        else:
            lines.append(f".include {ROOT / words[1]}")
    return lines


# the sequencer's gate netlist as XSPICE logic, and as the kit's transistors (rtl/seq.mk)
SEQ_LOGIC = "build/seq/seq_logic.spice"
SEQ_TRANSISTORS = "build/seq/seq.spice"


def hd3_deck(models, sections, skip_cells=False, bias=None, vdd=None, analysis=None, bench="hd3", supplied=(),
             sequencer=None):
    """models: the lines that replace the deck's .lib line; analysis: the
    lines that replace its save, tran, measure and wrdata lines; bench: the
    whole-filter deck to rewrite, benches/BENCH.sp; supplied: subcircuits
    that the models lines' cells netlist defines, whose section files are
    left out; sequencer: the sequencer's netlist in place of the deck's
    (SEQ_LOGIC or SEQ_TRANSISTORS)."""
    deck, replaced, swapped = [], False, sequencer is None
    for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines():
        words = line.split()
        if sequencer is not None and words[:1] == [".include"] and words[1:] in ([SEQ_LOGIC], [SEQ_TRANSISTORS]):
            deck.append(f".include {ROOT / sequencer}")
            swapped = True
        elif words and words[0].lower() == ".lib":
            deck += list(models)
            replaced = True
        elif vdd is not None and words[:1] == [".param"] and words[1].startswith("vdd="):
            deck.append(f".param vdd={vdd}")
        elif words == [".include", "benches/dut.spice"]:
            deck += dut_includes(sections, skip_cells, bias, supplied)
        elif len(words) == 2 and words[0].lower() == ".include":
            deck.append(f".include {ROOT / words[1]}")
        elif analysis is not None and words and words[0] in ("save", "meas", "let", "echo", "wrdata"):
            continue
        elif analysis is not None and words and words[0] == "tran":
            deck += list(analysis)
        else:
            deck.append(line)
    if not replaced:
        raise ValueError(f"the {bench} deck has no .lib line to replace")
    if not swapped:
        raise ValueError(f"the {bench} deck includes no sequencer netlist to replace")
    return "\n".join(deck) + "\n"
