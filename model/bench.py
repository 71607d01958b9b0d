"""model bench: simulates the OTA at this corner, reads the model's
parameters from those runs, and prints the model's figures.

Runs under signoff as a command bench with cell = ["ota", "tg", "tgv"]:
every deck includes $SIGNOFF_HEADER (models, temperature, vdd) and
$SIGNOFF_NETLIST (those cells), runs in $SIGNOFF_DIR, and the bench starts
in the project's root.
"""
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spectrum import MeasurementError, harmonic_dbc, tone  # noqa: E402
from model import noise  # noqa: E402
from model.filter import INTEGRATORS, Filter, read_units  # noqa: E402
from model.filter import tone as input_tone  # noqa: E402
from model.params import (ParameterError, Parameters, columns, gain_points, load,  # noqa: E402
                          log_errors, log_figures, mim_sigma)

DECKS = ("ota_transfer", "ota_gain", "switch_r")
PARALLEL = 2

# the hd3 bench's record: 10 kHz, 0.25 V peak a side, output at the end of phase 2
# of periods 201 to 320 (two cycles, after 335 us)
TONE_HZ = 10e3
TONE_PEAK_V = 0.25
FIRST_PERIOD = 201
SAMPLES = 120
CYCLES = 2


def compose(name, header, netlist):
    lines = (ROOT / "model" / f"{name}.sp").read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(header, netlist, work):
    """Runs the block decks, two at a time, and returns their logs."""
    logs = {}
    for first in range(0, len(DECKS), PARALLEL):
        runs = {}
        for name in DECKS[first:first + PARALLEL]:
            folder = work / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(compose(name, header, netlist))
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


def parameters(logs, work, temp_c, pdk_root, unit):
    figures = log_figures(logs["ota_transfer"], ("idd_ua", "gm_s", "cin_f", "cunit_f"))
    transfer = columns(work / "ota_transfer" / "transfer.txt", 2, rows_least=20)
    switches = log_figures(logs["switch_r"], ("r_tg_ohm", "r_tgv_ohm"))
    vod, gain = gain_points(logs["ota_gain"])
    spectrum = columns(work / "ota_gain" / "noise.txt", 2, rows_least=20)
    p = Parameters(gm_s=figures["gm_s"], cin_f=figures["cin_f"], idd_ua=figures["idd_ua"],
                   unit_f=figures["cunit_f"], temp_c=temp_c,
                   mim_sigma=mim_sigma(pdk_root, unit["w_um"], unit["l_um"]),
                   vid_v=transfer[:, 0], iout_a=transfer[:, 1], vod_v=vod, gain_db=gain,
                   freq_hz=spectrum[:, 0], psd_v2_hz=spectrum[:, 1] ** 2,
                   r_tg_ohm=switches["r_tg_ohm"], r_tgv_ohm=switches["r_tgv_ohm"])
    path = work / "params.json"
    path.write_text(p.to_json())
    return load(path)


def hd3(model):
    periods = FIRST_PERIOD + SAMPLES
    _, end2 = model.run(input_tone(periods, TONE_HZ, TONE_PEAK_V))
    out = 2 * end2[FIRST_PERIOD:, INTEGRATORS.index("int5")]
    return harmonic_dbc(out, CYCLES, 3), tone(out, CYCLES), end2


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]),
                Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    except KeyError as err:
        raise ParameterError(f"{err.args[0]} is not set") from None
    except ValueError as err:
        raise ParameterError(f"SIGNOFF_TEMP: {err}") from None


def main():
    try:
        header, netlist, work, temp_c, pdk_root = environment()
        for path in (header, netlist):
            if not path.is_file():
                raise ParameterError(f"no file at {path}")
        units = read_units()
        logs = simulate(header, netlist, work)
        p = parameters(logs, work, temp_c, pdk_root, units["unit"])
        start = time.time()
        model = Filter(units, p)
        hd3_pcc, fundamental, _ = hd3(model)
        hd3_nopcc, _, _ = hd3(Filter(units, p, pcc=False))
        total, per = noise.estimate(model)
        elapsed = time.time() - start
        taus = {ph: model.phases[ph].time_constants(2 * p.gm_s) for ph in (1, 2)}
    except (ParameterError, MeasurementError, ValueError, OSError) as err:
        print(f"model/bench.py: {err}", file=sys.stderr)
        return 1
    figures = {
        "noise_uvrms": 1e6 * total,
        "hd3_dbc": hd3_pcc,
        "hd3_nopcc_dbc": hd3_nopcc,
        "fundamental_mv": 1e3 * fundamental,
        "ota_gm_us": 1e6 * p.gm_s,
        "ota_slew_ua": 1e6 * p.slew_a,
        "ota_a0_db": float(np.interp(0.0, p.vod_v, p.gain_db)),
        "ota_a_swing_db": float(p.gain_db[np.abs(p.vod_v) <= 0.5 + 1e-6].min()),
        "ota_idd_ua": p.idd_ua,
        "ota_cin_ff": 1e15 * p.cin_f,
        "ota_noise_nv_rthz": 1e9 * np.sqrt(p.white_psd()),
        "unit_ff": 1e15 * p.unit_f,
        "r_tg_kohm": 1e-3 * p.r_tg_ohm,
        "r_tgv_kohm": 1e-3 * p.r_tgv_ohm,
        "model_seconds": elapsed,
    }
    for node in INTEGRATORS:
        ktc, ota = per[node]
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
