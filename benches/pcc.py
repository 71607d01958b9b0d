"""pcc bench: the hd3 stimulus on the filter and on a copy without its PCC
branches, at the same bias, as two ngspice processes at once; prints the
HD3 of both and the improvement (copy minus filter, in dB).  The whole
circuit is transistors, the sequencer's gate netlist too (not the hd3
bench's XSPICE logic), at the hd3 deck's step and tolerance, and the output
is read as the ADC samples it, as its switch opens at the end of clk2.

Runs under signoff as a command bench: the models come from
$SIGNOFF_HEADER, the listed cells from $SIGNOFF_NETLIST (the drawn core
hiq_core among them, extracted, whose PCC devices the copy drops by
netlist/nopcc.py's strip_cells), the work folder is $SIGNOFF_DIR, and it
starts in the project's root.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import tones  # noqa: E402
from benches.spectrum import MeasurementError, read_columns  # noqa: E402
from benches.hd3deck import KIT_CELLS, SECTIONS, SEQ_TRANSISTORS, hd3_deck  # noqa: E402
from netlist.nopcc import strip, strip_cells, subckt_names  # noqa: E402



def compose(header, cells, kit_cells, section_folder, supplied=()):
    """The hd3 deck with signoff's models and cells and the given sections;
    a section that the cells netlist supplies (the drawn core, extracted) is
    taken from the cells netlist alone."""
    return hd3_deck([f".include {header}", f".include {cells}", f".include {kit_cells}"], section_folder,
                    skip_cells=True, supplied=supplied, sequencer=SEQ_TRANSISTORS)


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["PDK_ROOT"]) / KIT_CELLS)
    except KeyError as err:
        raise MeasurementError(f"{err.args[0]} is not set") from None


def main():
    try:
        header, cells, work, kit_cells = environment()
        if not cells.is_file():
            raise MeasurementError(f"no netlist at {cells}")
        cell_text = cells.read_text()
        supplied = subckt_names(cell_text)
        builds = {"pcc": (ROOT / "netlist", cells), "nopcc": (work / "nopcc_sections", work / "nopcc_cells.spice")}
        builds["nopcc"][0].mkdir(parents=True, exist_ok=True)
        for name in SECTIONS:
            (builds["nopcc"][0] / name).write_text(strip((ROOT / "netlist" / name).read_text()))
        builds["nopcc"][1].write_text(strip_cells(cell_text))
        runs = {}
        for build, (sections, build_cells) in builds.items():
            folder = work / build
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(compose(header, build_cells, kit_cells, sections, supplied))
            log = open(folder / "run.log", "w")
            runs[build] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT), log)
        figures = {}
        for build, (proc, log) in runs.items():
            code = proc.wait()
            log.close()
            text = (work / build / "run.log").read_text()
            if code != 0 or "error" in text.lower():
                raise MeasurementError(f"the {build} run failed (exit {code}); see {work / build / 'run.log'}")
            figures[build] = tones.figures("hd3", read_columns(work / build / "out.txt", 2), tones.READ_ADC_LEAD)
            for line in text.splitlines():
                if line.startswith("idd_ua ="):
                    figures[build]["idd_ua"] = float(line.split("=")[1])
    except (MeasurementError, ValueError, OSError) as err:
        print(f"pcc.py: {err}", file=sys.stderr)
        return 1
    print(f"hd3_pcc_dbc = {figures['pcc']['hd3_dbc']:.4f}")
    print(f"hd3_nopcc_dbc = {figures['nopcc']['hd3_dbc']:.4f}")
    print(f"pcc_gain_db = {figures['nopcc']['hd3_dbc'] - figures['pcc']['hd3_dbc']:.4f}")
    for build in runs:
        if "idd_ua" in figures[build]:
            print(f"idd_{build}_ua = {figures[build]['idd_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
