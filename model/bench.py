"""model bench: simulates the bias cell, the OTA at each integrator's
current and the switches at this corner, reads the model's parameters
from those runs, and prints the model's figures.

Runs under signoff as a command bench with cell = ["ota", "tg", "tgv",
"bias", "hiq_core"]: every deck includes $SIGNOFF_HEADER (models,
temperature, vdd) and $SIGNOFF_NETLIST (those cells), runs in $SIGNOFF_DIR,
and the bench starts in the project's root.  Where the cells netlist holds
the drawn core hiq_core extracted, the model takes its capacitances in place
of the estimated plate and wiring loads of the capacitors and integrators
it holds (model/extraction.py); where it holds the schematic, or no
hiq_core, the estimates stand and core_extracted prints 0.  After its figures it writes the noise estimate's
densities, the integrands of noise_uvrms, to $SIGNOFF_DIR/noise_density.csv
(doc/noise_plot.py draws them).
"""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spectrum import MeasurementError, harmonic_dbc, tone  # noqa: E402
from model import decks, noise  # noqa: E402
from model.extraction import ExtractionError, read_core  # noqa: E402
from model.filter import Filter, read_units  # noqa: E402
from model.filter import tone as input_tone  # noqa: E402
from model.params import (INTEGRATORS, Ota, ParameterError, Parameters, check_ota, columns,  # noqa: E402
                          gain_points, load, log_errors, log_figures, mim_sigma)

PARALLEL = 2
CURRENTS = ROOT / "design" / "currents.json"
# the copies must carry the bias cell's own output current
COPY_TOLERANCE = 0.02

# the hd3 bench's record: 10 kHz, 0.25 V peak a side, output at the end of phase 2
# of periods 201 to 320 (two cycles, after 335 us)
TONE_HZ = 10e3
TONE_PEAK_V = 0.25
FIRST_PERIOD = 201
SAMPLES = 120
CYCLES = 2

DENSITY_CSV = "noise_density.csv"


def plain_deck(name, header, netlist):
    lines = (ROOT / "model" / f"{name}.sp").read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run_decks(decks, work):
    """Runs the decks ({name: text}), two at a time, and returns their logs."""
    logs = {}
    names = list(decks)
    for first in range(0, len(names), PARALLEL):
        runs = {}
        for name in names[first:first + PARALLEL]:
            folder = work / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(decks[name])
            log = open(folder / "run.log", "w")
            runs[name] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT), log)
        for name, (proc, log) in runs.items():
            code = proc.wait()
            log.close()
            text = (work / name / "run.log").read_text()
            errors = log_errors(text)
            if code != 0 or errors:
                raise ParameterError(f"the {name} run failed (exit {code}): "
                                     + (errors[0].strip() if errors else "no error line"))
            logs[name] = text
    return logs


def planned_units(path=CURRENTS):
    """Each integrator's bias units from design/currents.json, or None
    where the file is absent."""
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
        table = data["units"]
        return {node: float(table[node]) for node in INTEGRATORS}
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise ParameterError(f"{path}: {err!r}") from None


def bias_cell(netlist):
    """The bias cell's output branches, their held gates, its reference unit
    and each output's size in units, checked against design/currents.json."""
    devices = decks.bias_devices(netlist)
    branches = decks.branches(devices)
    gates = sorted({g for _, gs in branches.values() for g in gs if g not in decks.TIED})
    unit, counts = decks.unit_device(devices, branches)
    planned = planned_units()
    if planned is not None:
        for node in INTEGRATORS:
            if abs(planned[node] - counts[node]) > 1e-6:
                raise ParameterError(f"{CURRENTS.name} gives {node} {planned[node]:g} units, the bias "
                                     f"cell's output has {counts[node]:g}")
    return branches, gates, unit, counts


def ota_of(logs, work, tag):
    """One OTA's parameters from the two OTA decks."""
    figures = log_figures(logs["ota_transfer"], tuple(f"{k}_{tag}" for k in ("idd_ua", "ib_ua", "gm_s", "cin_f")))
    transfer = columns(work / "ota_transfer" / f"transfer_{tag}.txt", 2, rows_least=20)
    vod, gain = gain_points(logs["ota_gain"], tag)
    spectrum = columns(work / "ota_gain" / f"noise_{tag}.txt", 2, rows_least=20)
    return check_ota(Ota(gm_s=figures[f"gm_s_{tag}"], cin_f=figures[f"cin_f_{tag}"],
                         idd_ua=figures[f"idd_ua_{tag}"], ib_ua=figures[f"ib_ua_{tag}"],
                         vid_v=transfer[:, 0], iout_a=transfer[:, 1], vod_v=vod, gain_db=gain,
                         freq_hz=spectrum[:, 0], psd_v2_hz=spectrum[:, 1] ** 2), tag)


def ota_runs(header, netlist, work, biases, voltages):
    """OTA parameters for each entry of biases ({tag: lines of its bias copy})."""
    logs = run_decks({"ota_transfer": decks.ota_dc_deck(header, netlist, biases, voltages),
                      "ota_gain": decks.ota_gain_deck(header, netlist, biases, voltages)}, work)
    return {tag: ota_of(logs, work, tag) for tag in biases}


def measure(header, netlist, work, temp_c, pdk_root, unit):
    """Runs the block decks at this corner and returns the model's
    parameters, also written to work/params.json."""
    branches, gates, _, counts = bias_cell(netlist)
    logs = run_decks({"bias_op": decks.bias_deck(header, netlist, gates),
                      "switch_r": plain_deck("switch_r", header, netlist)}, work)
    currents, voltages = decks.bias_figures(log_figures(logs["bias_op"], decks.bias_names(gates)), gates)

    # one ota run per distinct output branch
    biases, tag_of = {}, {}
    for node in INTEGRATORS:
        branch, branch_gates = branches[node]
        port = decks.OUTPUTS[node]
        signature = [line.split(None, 1)[1] for line in decks.copy_branch(branch, branch_gates, port, "t", "b")]
        for tag, seen in biases.items():
            if seen[1] == signature:
                tag_of[node] = tag
                break
        else:
            biases[node] = (decks.copy_branch(branch, branch_gates, port, node, f"b_{node}"), signature)
            tag_of[node] = node
    otas = ota_runs(header, netlist, work, {tag: lines for tag, (lines, _) in biases.items()}, voltages)
    for node in INTEGRATORS:
        copied = otas[tag_of[node]].ib_ua
        if abs(copied - currents[node]) > COPY_TOLERANCE * currents[node]:
            raise ParameterError(f"the copy of {node}'s bias output carries {copied:.4g} uA, "
                                 f"the bias cell {currents[node]:.4g} uA")

    figures = log_figures(logs["switch_r"], ("r_tg_ohm", "r_tgv_ohm", "cunit_f"))
    p = Parameters(unit_f=figures["cunit_f"], temp_c=temp_c,
                   mim_sigma=mim_sigma(pdk_root, unit["w_um"], unit["l_um"]),
                   ota={node: otas[tag_of[node]] for node in INTEGRATORS},
                   r_tg_ohm=figures["r_tg_ohm"], r_tgv_ohm=figures["r_tgv_ohm"],
                   bias={"gates": voltages, "ib_ua": currents, "units": counts})
    path = work / "params.json"
    path.write_text(p.to_json())
    return load(path)


def hd3(model):
    periods = FIRST_PERIOD + SAMPLES
    _, end2 = model.run(input_tone(periods, TONE_HZ, TONE_PEAK_V))
    out = 2 * end2[FIRST_PERIOD:, INTEGRATORS.index("int5")]
    return harmonic_dbc(out, CYCLES, 3), tone(out, CYCLES), end2


def write_densities(path, freqs, per_density, corner, temp_c):
    """Writes the noise densities (V^2/Hz, one-sided, differential output)
    as CSV: the corner and temperature as '# key = value' lines, then
    frequency, total and each integrator's kT/C and OTA density."""
    names = ["freq_hz", "total_v2_hz"]
    columns = [np.asarray(freqs, float), sum(k + o for k, o in per_density.values())]
    for node, (ktc, ota) in per_density.items():
        names += [f"ktc_{node}_v2_hz", f"ota_{node}_v2_hz"]
        columns += [ktc, ota]
    lines = ["# output noise density of the model's estimate (model/bench.py), one-sided, differential, V^2/Hz",
             f"# corner = {corner}", f"# temp_c = {temp_c:g}", ",".join(names)]
    lines += [",".join(f"{v:.6e}" for v in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def drawn_core(netlist):
    """The drawn core's extraction from the cells netlist, or None where the
    netlist holds its schematic or does not define it."""
    text = Path(netlist).read_text()
    if not any(line.split()[:2] == [".subckt", "hiq_core"] for line in text.splitlines()
               if line.lower().startswith(".subckt")):
        return None
    return read_core(netlist)


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]),
                Path(os.environ.get("PDK_ROOT", "/opt/pdk")), os.environ["SIGNOFF_CORNER"])
    except KeyError as err:
        raise ParameterError(f"{err.args[0]} is not set") from None
    except ValueError as err:
        raise ParameterError(f"SIGNOFF_TEMP: {err}") from None


def main():
    try:
        header, netlist, work, temp_c, pdk_root, corner = environment()
        for path in (header, netlist):
            if not path.is_file():
                raise ParameterError(f"no file at {path}")
        # an optional argument names another units file (a test case)
        units = read_units(*sys.argv[1:2])
        core = drawn_core(netlist)
        p = measure(header, netlist, work, temp_c, pdk_root, units["unit"])
        start = time.time()
        model = Filter(units, p, core=core)
        hd3_pcc, fundamental, _ = hd3(model)
        hd3_nopcc, _, _ = hd3(Filter(units, p, pcc=False, core=core))
        freqs = noise.band_grid()
        per_density = noise.densities(model, freqs)
        total, per = noise.integrate(freqs, per_density)
        elapsed = time.time() - start
        taus = {ph: model.phases[ph].time_constants(2 * model.amps.gm_s) for ph in (1, 2)}
    except (ParameterError, MeasurementError, ExtractionError, ValueError, OSError) as err:
        print(f"model/bench.py: {err}", file=sys.stderr)
        return 1
    otas = [p.ota[node] for node in INTEGRATORS]
    # the ota figures are the weakest of the five
    figures = {
        "noise_uvrms": 1e6 * total,
        "hd3_dbc": hd3_pcc,
        "hd3_nopcc_dbc": hd3_nopcc,
        "fundamental_mv": 1e3 * fundamental,
        "ota_gm_us": 1e6 * min(o.gm_s for o in otas),
        "ota_slew_ua": 1e6 * min(o.slew_a for o in otas),
        "ota_a0_db": min(float(np.interp(0.0, o.vod_v, o.gain_db)) for o in otas),
        "ota_a_swing_db": min(float(o.gain_db[np.abs(o.vod_v) <= 0.5 + 1e-6].min()) for o in otas),
        "ota_idd_ua": max(o.idd_ua for o in otas),
        "otas_idd_ua": sum(o.idd_ua for o in otas),
        "ota_cin_ff": 1e15 * max(o.cin_f for o in otas),
        "ota_noise_nv_rthz": 1e9 * np.sqrt(max(o.white_psd() for o in otas)),
        "unit_ff": 1e15 * p.unit_f,
        "r_tg_kohm": 1e-3 * p.r_tg_ohm,
        "r_tgv_kohm": 1e-3 * p.r_tgv_ohm,
        "model_seconds": elapsed,
        "core_extracted": 0.0 if core is None else 1.0,
        "core_wiring_pf": 0.0 if core is None else 1e12 * core.wiring_f,
    }
    for node in INTEGRATORS:
        ktc, ota = per[node]
        figures[f"ib_{node}_ua"] = p.bias["ib_ua"][node]
        figures[f"units_{node}"] = p.bias["units"][node]
        figures[f"slew_{node}_ua"] = 1e6 * p.ota[node].slew_a
        figures[f"gm_{node}_us"] = 1e6 * p.ota[node].gm_s
        figures[f"noise_{node}_ktc_uvrms"] = 1e6 * ktc
        figures[f"noise_{node}_ota_uvrms"] = 1e6 * ota
        i = INTEGRATORS.index(node)
        figures[f"tau_{node}_ph1_ns"] = 1e9 * taus[1][i]
        figures[f"tau_{node}_ph2_ns"] = 1e9 * taus[2][i]
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model/bench.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    try:
        write_densities(work / DENSITY_CSV, freqs, per_density, corner, temp_c)
    except OSError as err:
        print(f"model/bench.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
