"""The whole-filter benches at the typical corner, one ngspice process each,
all at once, in plain ngspice with the kit's tt library; prints one table of
their figures against the specification's rows.  The drawn blocks are
simulated extracted, as signoff simulates them: the core hiq_core
(build/extracted/hiq_core.spice, written by `signoff extract
signoff/hiq_core.toml hiq_core`) and the OTA of int1, int4 and int5
(build/extracted/ota.spice, `signoff extract signoff/hiq_core.toml ota`);
the other blocks are schematics.

    python3 benches/typical.py [BENCH ...]
"""
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import tones, wakeup  # noqa: E402
from benches.hd3deck import KIT_CELLS, dut_includes  # noqa: E402
from benches.spectrum import MeasurementError, read_columns  # noqa: E402

BENCHES = ("gain", "stop", "hd3", "wake", "pd")
CORNER = "tt"
VDD = 1.8
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
LIMITS = ROOT / "signoff" / "blellipticfilter.limits.toml"
EXTRACTED = (ROOT / "build" / "extracted" / "hiq_core.spice", ROOT / "build" / "extracted" / "ota.spice")

# figures each bench must give, printed by the deck and then by its post script; the deck's
# other printed figures are shown too
PRINTED = {"gain": (), "stop": (), "hd3": ("idd_ua",), "wake": (), "pd": ("ipd_ua",)}
POSTED = {
    "gain": ("gain_5k_db", "gain_30k_db", "flatness_db"),
    "stop": ("rej_72k_db", "atten_80k_db"),
    "hd3": ("hd3_dbc", "hd5_dbc", "fundamental_mv", "sndr_db"),
    "wake": ("t_ready_us", "vocm_mv"),
    "pd": (),
}
UNITS = {"db": "dB", "dbc": "dBc", "ua": "uA", "us": "us", "mv": "mV", "deg": "deg", "mhz": "MHz"}
PRINTED_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


def compose(bench, root=ROOT, extracted=EXTRACTED):
    """The bench's deck with the kit's tt library, the extracted blocks in
    place of their schematics and every path made absolute."""
    for path in extracted:
        if not Path(path).is_file():
            raise RunError(f"no extracted block at {path}: run make build/extracted/{Path(path).name}")
    lines, replaced = [], False
    for line in (root / "benches" / f"{bench}.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            lines += [f".lib {LIBRARY} {CORNER}", f".include /opt/pdk/{KIT_CELLS}"]
            lines += [f".include {path}" for path in extracted]
            replaced = True
        elif words == [".include", "benches/dut.spice"]:
            lines += dut_includes(root / "netlist", supplied=("hiq_core", "ota"))
        elif len(words) == 2 and words[0].lower() == ".include":
            lines.append(f".include {root / words[1]}")
        else:
            lines.append(line)
    if not replaced:
        raise RunError(f"the {bench} deck has no .lib line to replace")
    return "\n".join(lines) + "\n"


def printed_figures(text):
    """name = number lines of a log; a value that is not a number fails."""
    found = {}
    for line in text.splitlines():
        match = PRINTED_FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"{line.strip()!r} is not a number") from None
    return found


def check_log(bench, code, text):
    if code != 0:
        raise RunError(f"the {bench} run exited with {code}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise RunError(f"the {bench} run reports: {line.strip()}")


def bench_figures(bench, folder, log_text):
    """Every figure of one finished run, from its log and its out.txt."""
    figures = printed_figures(log_text)
    try:
        if bench in tones.WINDOWS:
            columns = 2 if bench == "hd3" else 4
            figures.update(tones.figures(bench, read_columns(folder / "out.txt", columns)))
        elif bench == "wake":
            figures.update(wakeup.figures(read_columns(folder / "out.txt", 8), VDD)[0])
    except MeasurementError as err:
        raise RunError(f"{bench}: {err}") from None
    missing = [name for name in PRINTED[bench] + POSTED[bench] if name not in figures]
    if missing:
        raise RunError(f"{bench}: no figure {', '.join(missing)}")
    return figures


def rows(limits_path=LIMITS):
    """Rows of the specification at one corner, with no mismatch samples, by figure."""
    try:
        spec = tomllib.loads(Path(limits_path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as err:
        raise RunError(f"cannot read the rows of {limits_path}: {err}") from None
    by_figure = {}
    for row in spec:
        if row.get("samples"):
            continue
        by_figure.setdefault(row["figure"], []).append(row)
    return by_figure


def unit_of(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "")


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return ""


def verdict(row, value, corner=CORNER):
    corners = row.get("corners")
    if corners and corner not in corners:
        return f"row at {', '.join(corners)}"
    met = (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])
    text = "met" if met else "not met"
    return text + " (stretch)" if row.get("stretch") else text


def table(results, by_figure, order=BENCHES):
    """results: {bench: {name: value}}; one line a figure and row."""
    header = ("figure", "value", "unit", "limit", "met")
    lines = []
    for bench in order:
        for name, value in results[bench].items():
            figure = f"{bench}.{name}"
            shown = set()
            for row in by_figure.get(figure, []) or [None]:
                unit = row.get("unit", unit_of(name)) if row else unit_of(name)
                line = (figure, f"{value:.3f}", unit, limit_text(row) if row else "", verdict(row, value) if row else "")
                # rows that differ only in their corners read the same at this one
                if line not in shown:
                    shown.add(line)
                    lines.append(line)
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in [header, *lines]]
    return "\n".join(text)


def run(benches, work):
    processes = {}
    for bench in benches:
        folder = work / bench
        folder.mkdir(parents=True, exist_ok=True)
        for old in ("out.txt", "run.log"):
            (folder / old).unlink(missing_ok=True)
        (folder / "deck.sp").write_text(compose(bench))
        log = open(folder / "run.log", "w")
        processes[bench] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                             stderr=subprocess.STDOUT), log, time.time())
    results, failures = {}, []
    for bench, (process, log, start) in processes.items():
        code = process.wait()
        log.close()
        minutes = (time.time() - start) / 60
        print(f"{bench}: ngspice finished in {minutes:.1f} min", flush=True)
        try:
            text = (work / bench / "run.log").read_text()
            check_log(bench, code, text)
            results[bench] = bench_figures(bench, work / bench, text)
        except (RunError, OSError) as err:
            failures.append(str(err))
    return results, failures


def main(argv):
    benches = argv[1:] or list(BENCHES)
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        print(f"typical.py: unknown bench {', '.join(unknown)}; choose from {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        by_figure = rows()
        results, failures = run(benches, ROOT / "build" / "typical")
    except (RunError, OSError) as err:
        print(f"typical.py: {err}", file=sys.stderr)
        return 1
    print(f"\nwhole filter, hiq_core and ota extracted, other blocks schematic, {CORNER} ({VDD} V, 27 C), plain ngspice in build/typical\n")
    print(table(results, by_figure, [bench for bench in benches if bench in results]))
    for failure in failures:
        print(f"typical.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
