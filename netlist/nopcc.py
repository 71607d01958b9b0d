"""Writes the copy of the section netlists without the PCC branches (the
instances named xpcc...) into a build folder, for the pcc bench."""
import sys
from pathlib import Path

SOURCES = ("sec1.spice", "hiq.spice", "hiq_core.spice", "loq.spice")


def strip(text):
    kept = [line for line in text.splitlines() if not line.lower().startswith("xpcc")]
    if len(kept) == len(text.splitlines()):
        raise ValueError("no pcc branch found")
    return "\n".join(kept) + "\n"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/nopcc")
    out.mkdir(parents=True, exist_ok=True)
    here = Path(__file__).resolve().parent
    for name in SOURCES:
        (out / name).write_text(strip((here / name).read_text()))


if __name__ == "__main__":
    main(sys.argv)
