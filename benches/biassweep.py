"""HD3 of the filter and of its copy without PCC against the OTAs' bias
unit counts, on the schematic at the sign-off corners, outside sign-off
(design review P9):

    python3 benches/biassweep.py [--corners tt,ss_cold,ss_hot,ff_hot]
        [--set int2=18,int4=18 ...] [--sets FILE.json] [--jobs 2]
        [--out build/biassweep] [--table build/biassweep/table.md]
        [--extracted build/extracted/hiq_core.spice]

Each set replaces some OTAs' unit counts in design/currents.json (or
--currents FILE); with no --set or --sets, the file's own counts are the one
set.  --sets names a JSON list of such objects, e.g. [{"int2": 18}, {}].
For each set the script writes the currents file in its run folder, types
out a bias cell from it (xschem/bias_sch.py, then xschem) in that folder,
and runs the hd3 stimulus (benches/hd3.sp through benches/hd3deck.py) on
the filter and on the copy without PCC branches (netlist/nopcc.py's strip)
with that bias cell, at each corner, at most --jobs ngspice processes at
once, one thread each.  The corners are the sign-off ones, with the kit's
resistor and capacitor corners (high at ss, low at ff) composed as the
kit's combined library composes its own sections.

With --extracted, the drawn core hiq_core is simulated from that netlist
(`signoff extract signoff/hiq_core.toml hiq_core`), as the sign-off
configuration simulates it, in place of its schematic section; the copy
without PCC takes it without its PCC devices (netlist/nopcc.py's
strip_cells).

One row per (set, corner) is printed and appended to the table file, a
failed run too; the exit status is 1 if any run failed or gave no figure.
--stop cuts the transient, for a smoke test of the script only: such a run
has no HD3 window, appends nothing and exits 1.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import tones  # noqa: E402
from benches.hd3deck import KIT_CELLS, SECTIONS, hd3_deck  # noqa: E402
from benches.spectrum import MeasurementError, read_columns  # noqa: E402
from netlist.nopcc import strip, strip_cells, subckt_names  # noqa: E402

OTAS = ("int1", "int2", "int3", "int4", "int5")
# name: (process, vdd, temp, resistor and capacitor corner), as signoff/blellipticfilter.limits.toml
CORNERS = {"tt": ("tt", 1.8, 27, "nom"), "ss_cold": ("ss", 1.7, -40, "high"),
           "ss_hot": ("ss", 1.7, 85, "high"), "ff_hot": ("ff", 1.9, 85, "low")}
# one reference unit's current at tt (biasout bench): the table's ib is this times the count,
# a nominal figure, not a measurement at the row's corner
UNIT_UA_TT = 0.2025
BUILDS = ("pcc", "nopcc")
HEADER = ("| units int1..int5 | corner | nominal ib at tt, int1..int5 (uA) | HD3 with PCC (dBc) "
          "| HD3 without PCC (dBc) | PCC gain (dB) | idd with PCC (uA) | idd without PCC (uA) |")
RULE = "|---|---|---|---|---|---|---|---|"


class SweepError(Exception):
    pass


# ---- arguments and sets ----

def parse_set(text):
    """'int2=12,int4=12' as {'int2': 12, 'int4': 12}; '' is the empty set."""
    out = {}
    for item in filter(None, (s.strip() for s in text.split(","))):
        name, eq, value = item.partition("=")
        name = name.strip()
        if not eq or name not in OTAS:
            raise SweepError(f"bad setting {item!r}: expected intK=COUNT with K from 1 to 5")
        if name in out:
            raise SweepError(f"{name} set twice in {text!r}")
        try:
            count = int(value)
        except ValueError:
            raise SweepError(f"bad count in {item!r}") from None
        if count <= 0:
            raise SweepError(f"count in {item!r} must be positive")
        out[name] = count
    return out


def read_sets(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise SweepError(f"cannot read sets from {path}: {err}") from None
    if not isinstance(data, list) or not data:
        raise SweepError(f"{path}: expected a non-empty JSON list of objects")
    sets = []
    for entry in data:
        if not isinstance(entry, dict):
            raise SweepError(f"{path}: {entry!r} is not an object")
        sets.append(parse_set(",".join(f"{k}={v}" for k, v in entry.items())))
        if any(not isinstance(v, int) or isinstance(v, bool) for v in entry.values()):
            raise SweepError(f"{path}: counts must be whole numbers in {entry!r}")
    return sets


def arguments(argv):
    p = argparse.ArgumentParser(prog="biassweep.py", description=__doc__.split("\n\n")[0])
    p.add_argument("--corners", default="tt", help="comma-separated, from " + ", ".join(CORNERS))
    p.add_argument("--set", action="append", default=[], dest="sets", help="intK=COUNT,...")
    p.add_argument("--sets", dest="sets_file", help="JSON list of settings")
    p.add_argument("--currents", default=str(ROOT / "design" / "currents.json"))
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--out", default=str(ROOT / "build" / "biassweep"))
    p.add_argument("--table", default=None, help="default: OUT/table.md")
    p.add_argument("--stop", default=None, help="transient stop time, e.g. 30u: smoke test only")
    p.add_argument("--extracted", default=None, help="the drawn core's extracted netlist")
    args = p.parse_args(argv)
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    if not corners or any(c not in CORNERS for c in corners):
        raise SweepError(f"corners must be from {', '.join(CORNERS)}: got {args.corners!r}")
    if args.jobs < 1:
        raise SweepError("--jobs must be at least 1")
    sets = [parse_set(s) for s in args.sets]
    if args.sets_file:
        sets += read_sets(args.sets_file)
    if not sets:
        sets = [{}]
    if args.stop is not None:
        args.stop = stop_seconds(args.stop)
    args.corners, args.settings = corners, sets
    args.out = Path(args.out)
    args.table = Path(args.table) if args.table else args.out / "table.md"
    return args


def stop_seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        value = float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except (ValueError, IndexError):
        raise SweepError(f"bad stop time {text!r}") from None
    if not value > 0:
        raise SweepError(f"stop time {text!r} must be positive")
    return value


def load_plan(path):
    try:
        plan = json.loads(Path(path).read_text())
        units = plan["units"]
        plan["reference_units"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as err:
        raise SweepError(f"cannot read the currents file {path}: {err!r}") from None
    if sorted(units) != list(OTAS) or not all(isinstance(units[k], int) and units[k] > 0 for k in OTAS):
        raise SweepError(f"{path}: units needs a positive whole count for each of {', '.join(OTAS)}")
    return plan


def apply(plan, setting, source):
    """The plan with a setting's counts, marked as generated."""
    out = json.loads(json.dumps(plan))
    out["units"].update(setting)
    out["generated_by"] = f"benches/biassweep.py from {source} with {setting_text(setting) or 'no change'}"
    return out


def setting_text(setting):
    return ",".join(f"{k}={setting[k]}" for k in OTAS if k in setting)


def set_name(units):
    return "n" + "-".join(str(units[k]) for k in OTAS)


# ---- decks ----

def kit_section(pdk_root, process, rescap):
    """The kit's combined-library section for process, with its resistor and
    capacitor corner swapped for rescap (nom, high or low), as absolute lines."""
    base = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    try:
        text = (base / "sky130.lib.spice").read_text()
    except OSError as err:
        raise SweepError(f"cannot read the kit's library: {err}") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            break
        elif inside and words:
            lines.append(line)
    else:
        raise SweepError(f"no section {process} in the kit's library")
    word = {"nom": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}[rescap]
    swaps = {"parameters_res_nom": f"parameters_res_{word[0]}", "parameters_cap_nom": f"parameters_cap_{word[0]}",
             "res_typical__cap_typical": f"res_{word[1]}__cap_{word[1]}"}
    out, found = [], set()
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            name = words[1]
            for old, new in swaps.items():
                if old in name:
                    name = name.replace(old, new)
                    found.add(old)
            path = base / name
            if not path.is_file():
                raise SweepError(f"the kit has no {path}")
            out.append(f".include {path}")
        elif not words[0].startswith("*"):
            out.append(line)
    if found != set(swaps):
        raise SweepError(f"section {process} lacks {sorted(set(swaps) - found)}")
    return out


def model_lines(corner, pdk_root):
    process, _, temp, rescap = CORNERS[corner]
    return kit_section(pdk_root, process, rescap) + [f".include {Path(pdk_root) / KIT_CELLS}", f".temp {temp}"]


def analysis(stop):
    """The hd3 deck's control lines for a cut transient (smoke test)."""
    return ["save v(outp) v(outn) i(vdd)", f"tran 10n {stop:.6g} 0 50n",
            f"meas tran iavg avg i(vdd) from={stop / 2:.6g} to={stop:.6g}",
            "let idd_ua = -iavg*1e6", 'echo "idd_ua = $&idd_ua"', "wrdata out.txt v(outp,outn)"]


def deck(corner, sections, bias, pdk_root, stop=None, core=None):
    """The hd3 deck at corner; core: an extracted hiq_core netlist that
    takes the place of its schematic section."""
    models = model_lines(corner, pdk_root) + ([f".include {core}"] if core is not None else [])
    return hd3_deck(models, sections, bias=bias, vdd=CORNERS[corner][1],
                    analysis=None if stop is None else analysis(stop),
                    supplied=("hiq_core",) if core is not None else ())


# ---- bias cell ----

def bias_netlist(folder, plan):
    """Writes currents.json, bias.sch/.sym/_units.spice and bias.spice in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    currents = folder / "currents.json"
    currents.write_text(json.dumps(plan, indent=2) + "\n")
    spice = folder / "bias.spice"
    spice.unlink(missing_ok=True)
    gen = subprocess.run([sys.executable, str(ROOT / "xschem" / "bias_sch.py"), str(folder / "bias.sch"),
                          str(folder / "bias.sym"), str(currents), "--units-include",
                          str(folder / "bias_units.spice")], capture_output=True, text=True)
    if gen.returncode != 0:
        raise SweepError(f"bias_sch.py failed for {folder}: {gen.stderr.strip()}")
    home_xschem = Path(os.environ.get("HOME", "/tmp")) / ".xschem"
    home_xschem.mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", "set undo_type memory",
                    "-o", str(folder), "-N", "bias.spice", str(folder / "bias.sch")],
                   cwd=ROOT / "xschem", capture_output=True, text=True)
    check_bias(spice, plan)
    return spice


def check_bias(spice, plan):
    """The netlist holds subcircuit bias with each output's count of units."""
    try:
        text = spice.read_text()
    except OSError:
        raise SweepError(f"xschem gave no netlist at {spice}") from None
    if not any(line.startswith(".subckt bias ") for line in text.splitlines()):
        raise SweepError(f"{spice} has no subcircuit bias")
    for k, ota in enumerate(OTAS, 1):
        found = sum(1 for line in text.splitlines() if line.startswith(f"XMPO{k}_"))
        if found != plan["units"][ota]:
            raise SweepError(f"{spice}: output {k} has {found} units, the plan {plan['units'][ota]}")


# ---- runs and figures ----

def run_all(jobs, limit):
    """Runs ngspice -b deck.sp in each folder of jobs, at most limit at once;
    yields (folder, exit code) as each ends."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    todo, running = list(jobs), {}
    while todo or running:
        while todo and len(running) < limit:
            folder = todo.pop(0)
            log = open(folder / "run.log", "w")
            running[folder] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                                stderr=subprocess.STDOUT, env=env), log)
        for folder, (proc, log) in list(running.items()):
            if proc.poll() is not None:
                log.close()
                del running[folder]
                yield folder, proc.returncode
        time.sleep(0.5)


def run_figures(folder, code, smoke=False):
    """HD3 (None in a smoke run) and idd of one run; raises SweepError on a
    failed run, an ngspice error, a missing or garbled out.txt or idd."""
    try:
        text = (folder / "run.log").read_text()
    except OSError:
        raise SweepError(f"no run.log in {folder}") from None
    if code != 0:
        raise SweepError(f"ngspice exited {code} in {folder}")
    if "error" in text.lower():
        raise SweepError(f"ngspice reported an error in {folder / 'run.log'}")
    idd = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith("idd_ua =")]
    if len(idd) != 1:
        raise SweepError(f"{folder / 'run.log'}: {len(idd)} idd_ua lines, expected one")
    try:
        idd_ua = float(idd[0])
    except ValueError:
        raise SweepError(f"{folder / 'run.log'}: idd_ua is {idd[0]!r}") from None
    try:
        data = read_columns(folder / "out.txt", 2)
        hd3 = None if smoke else tones.figures("hd3", data)["hd3_dbc"]
    except (MeasurementError, ValueError) as err:
        raise SweepError(f"{folder}: {err}") from None
    return hd3, idd_ua


def row(units, corner, figures):
    """One markdown row; figures is {build: (hd3, idd)} or a failure text."""
    counts = " ".join(str(units[k]) for k in OTAS)
    ib = " ".join(f"{units[k] * UNIT_UA_TT:.2f}" for k in OTAS)
    if isinstance(figures, str):
        return f"| {counts} | {corner} | {ib} | failed: {figures} | | | | |"
    (hp, ip), (hn, inn) = figures["pcc"], figures["nopcc"]
    if hp is None or hn is None:
        return f"| {counts} | {corner} | {ib} | no window | no window | | {ip:.1f} | {inn:.1f} |"
    return f"| {counts} | {corner} | {ib} | {hp:.2f} | {hn:.2f} | {hn - hp:.2f} | {ip:.1f} | {inn:.1f} |"


def append_rows(table, rows, extracted=False):
    table.parent.mkdir(parents=True, exist_ok=True)
    new = not table.exists()
    view = "with the drawn core extracted" if extracted else "on the schematic"
    with open(table, "a") as f:
        if new:
            f.write("# HD3 against the OTA bias unit counts\n\n"
                    f"Generated by benches/biassweep.py: the hd3 bench {view} in plain ngspice, the\n"
                    f"filter and its copy without PCC at the same bias. ib is nominal: units x {UNIT_UA_TT} uA,\n"
                    "the reference unit at tt, whatever the row's corner.\n\n" + HEADER + "\n" + RULE + "\n")
        for r in rows:
            f.write(r + "\n")


def main(argv):
    try:
        args = arguments(argv)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SweepError("PDK_ROOT is not set")
        base = load_plan(args.currents)
        source = Path(args.currents)
        args.out = args.out.resolve()
        names = [set_name(apply(base, s, source)["units"]) for s in args.settings]
        if len(set(names)) != len(names):
            raise SweepError("two sets give the same counts: " + ", ".join(names))
        copy = args.out / "nopcc_sections"
        copy.mkdir(parents=True, exist_ok=True)
        for name in SECTIONS:
            (copy / name).write_text(strip((ROOT / "netlist" / name).read_text()))
        cores = {"pcc": None, "nopcc": None}
        if args.extracted is not None:
            try:
                text = Path(args.extracted).read_text()
            except OSError as err:
                raise SweepError(f"cannot read the extracted core: {err}") from None
            if "hiq_core" not in subckt_names(text):
                raise SweepError(f"{args.extracted} does not define hiq_core")
            cores["pcc"] = Path(args.extracted).resolve()
            cores["nopcc"] = copy / "hiq_core_extracted.spice"
            cores["nopcc"].write_text(strip_cells(text))
        plans, jobs = [], []
        for setting in args.settings:
            plan = apply(base, setting, source)
            folder = args.out / set_name(plan["units"])
            bias = bias_netlist(folder, plan)
            plans.append((plan, folder))
            for corner in args.corners:
                for build, sections in (("pcc", ROOT / "netlist"), ("nopcc", copy)):
                    run = folder / corner / build
                    run.mkdir(parents=True, exist_ok=True)
                    for stale in ("out.txt", "run.log"):
                        (run / stale).unlink(missing_ok=True)
                    (run / "deck.sp").write_text(deck(corner, sections, bias, pdk_root, args.stop, cores[build]))
                    jobs.append(run)
    except SweepError as err:
        print(f"biassweep.py: {err}", file=sys.stderr)
        return 2
    print(HEADER + "\n" + RULE, flush=True)
    smoke = args.stop is not None
    units = {folder: plan["units"] for plan, folder in plans}
    codes, rows, failed = {}, 0, 0
    for run, code in run_all(jobs, args.jobs):
        codes[run] = code
        point = run.parent
        if not all(point / b in codes for b in BUILDS):
            continue
        try:
            figures = {b: run_figures(point / b, codes[point / b], smoke) for b in BUILDS}
        except SweepError as err:
            figures = str(err)
            failed += 1
        line = row(units[point.parent], point.name, figures)
        print(line, flush=True)
        rows += 1
        if not smoke:
            append_rows(args.table, [line], args.extracted is not None)
    if smoke:
        print(f"biassweep.py: smoke run cut to {args.stop:g} s: no HD3, nothing appended", file=sys.stderr)
        return 1
    if failed:
        print(f"biassweep.py: {failed} of {rows} rows failed; see {args.table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
