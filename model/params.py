"""Parameters of the filter model: what the OTA benches measured at one
corner, and the figures of the kit and the design that the model needs."""
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spectrum import MeasurementError, read_columns  # noqa: E402

BOLTZMANN = 1.380649e-23
FS = 600e3
# clk1 and clk2 as the benches drive them: 20 ns non-overlap, 5 ns edges
PHASE_S = 1 / (2 * FS) - 20e-9 - 5e-9

# estimated loads, half circuit: the fixed load on every amplifier output, the adc's
# sampling capacitor on int5 in phase 2, wiring on each virtual ground, and the plate
# parasitics of every bank as a share of its capacitance (netlist/mkbanks.py)
OUTPUT_LOAD_F = 0.35e-12
ADC_SAMPLE_F = 2e-12
VG_WIRE_F = 40e-15
BOTTOM_SHARE = 0.04
TOP_SHARE = 0.01

FLOAT_KEYS = ("gm_s", "cin_f", "idd_ua", "unit_f", "temp_c", "mim_sigma", "r_tg_ohm", "r_tgv_ohm")
CURVE_KEYS = {"transfer": ("vid_v", "iout_a"), "gain": ("vod_v", "gain_db"), "noise": ("freq_hz", "psd_v2_hz")}


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    gm_s: float          # d i(outp) / d vid at vid = 0, outputs held at vcm
    cin_f: float         # each ota input to ac ground
    idd_ua: float        # one ota with its 4 uA reference
    unit_f: float        # one cap_mim_m3_1 unit at this corner
    temp_c: float
    mim_sigma: float     # relative sigma of one unit, from the kit's mismatch coefficient
    vid_v: np.ndarray    # large-signal transfer: differential input
    iout_a: np.ndarray   # and the current into outp (out of outn)
    vod_v: np.ndarray    # dc gain against differential output
    gain_db: np.ndarray
    freq_hz: np.ndarray  # differential input-referred noise density
    psd_v2_hz: np.ndarray
    r_tg_ohm: float = 0.0   # signal-side switch, closed, at vcm; 0 for ideal switches
    r_tgv_ohm: float = 0.0  # virtual-ground-side switch

    @property
    def slew_a(self):
        """Largest current the ota pushes into one output."""
        return float(min(self.iout_a.max(), -self.iout_a.min()))

    def output_error(self, vout_half):
        """Static input error per side for a per-side output vout_half: the
        integral of 1/A over the output swing, A the differential dc gain."""
        vod = 2 * np.asarray(vout_half, float)
        grid = self.vod_v
        inverse = 10 ** (-self.gain_db / 20)
        cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid))])
        at_zero = np.interp(0.0, grid, cumulative)
        # beyond the measured swing the gain is held at its last value
        inside = np.clip(vod, grid[0], grid[-1])
        error = np.interp(inside, grid, cumulative) - at_zero
        error += (vod - inside) * np.where(vod > grid[-1], inverse[-1], inverse[0])
        return 0.5 * error

    def white_psd(self):
        """The thermal floor of the input-referred noise: its least value
        between 10 kHz and 10 MHz."""
        band = (self.freq_hz >= 1e4) & (self.freq_hz <= 1e7)
        if not band.any():
            raise ParameterError("the noise spectrum does not reach 10 kHz to 10 MHz")
        return float(self.psd_v2_hz[band].min())

    def to_json(self):
        data = {key: getattr(self, key) for key in FLOAT_KEYS}
        for group, keys in CURVE_KEYS.items():
            data[group] = {key: [float(v) for v in getattr(self, key)] for key in keys}
        return json.dumps(data, indent=1) + "\n"


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def check(p):
    """Refuses a parameter set that no OTA could have produced."""
    if not p.gm_s > 0:
        raise ParameterError(f"gm {p.gm_s} S is not positive")
    if not 0 < p.cin_f < 1e-11:
        raise ParameterError(f"input capacitance {p.cin_f} F out of range")
    if not 1e-15 < p.unit_f < 1e-12:
        raise ParameterError(f"unit capacitance {p.unit_f} F out of range")
    if not -60 <= p.temp_c <= 150:
        raise ParameterError(f"temperature {p.temp_c} C out of range")
    if not 0 <= p.mim_sigma < 0.1:
        raise ParameterError(f"unit mismatch {p.mim_sigma} out of range")
    for group, (xkey, ykey) in CURVE_KEYS.items():
        x, y = getattr(p, xkey), getattr(p, ykey)
        if len(x) < 3 or len(x) != len(y):
            raise ParameterError(f"{group} curve has {len(x)} and {len(y)} points")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ParameterError(f"{group} curve holds a value that is not finite")
        if np.any(np.diff(x) <= 0):
            raise ParameterError(f"{group} curve does not rise in {xkey}")
    if not (0 <= p.r_tg_ohm < 1e6 and 0 <= p.r_tgv_ohm < 1e6):
        raise ParameterError("switch resistance out of range")
    if not (p.iout_a.max() > 0 > p.iout_a.min()):
        raise ParameterError("the transfer curve does not change sign")
    if np.any(p.gain_db < 20):
        raise ParameterError("dc gain below 20 dB: the ota is not biased")
    if not (p.vod_v[0] < 0 < p.vod_v[-1]):
        raise ParameterError("the gain curve does not span zero output")
    if np.any(p.psd_v2_hz <= 0):
        raise ParameterError("the noise spectrum is not positive")
    return p


def from_dict(data):
    if not isinstance(data, dict):
        raise ParameterError("parameters are not a table")
    values = {}
    for key in FLOAT_KEYS:
        if key not in data:
            raise ParameterError(f"parameter {key} is missing")
        values[key] = _number(data[key], key)
    for group, keys in CURVE_KEYS.items():
        table = data.get(group)
        if not isinstance(table, dict):
            raise ParameterError(f"curve {group} is missing")
        for key in keys:
            if not isinstance(table.get(key), list):
                raise ParameterError(f"curve {group}.{key} is missing")
            values[key] = np.array([_number(v, f"{group}.{key}") for v in table[key]])
    return check(Parameters(**values))


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ParameterError(f"cannot read {path}: {err}") from None
    try:
        data = json.loads(text)
    except ValueError as err:
        raise ParameterError(f"{path}: not JSON: {err}") from None
    return from_dict(data)


# ngspice logs

_FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def log_figures(text, names):
    """The named 'name = number' lines of an ngspice log; a missing or
    non-numeric one fails."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = _number(float(match.group(2)), match.group(1))
            except ValueError:
                raise ParameterError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise ParameterError("the log gives no " + ", ".join(missing))
    return found


def log_errors(text):
    """Lines by which ngspice reports a failed run."""
    bad = ("error", "singular matrix", "timestep too small", "could not find", "no such vector",
           "unknown subckt", "doAnalyses")
    return [line for line in text.splitlines() if any(b.lower() in line.lower() for b in bad)]


def gain_points(text):
    """(vod, gain in dB) from the 'gain_point vod gain' lines of the gain deck."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["gain_point"]:
            if len(words) != 3:
                raise ParameterError(f"garbled gain point: {line.strip()!r}")
            try:
                rows.append((float(words[1]), float(words[2])))
            except ValueError:
                raise ParameterError(f"garbled gain point: {line.strip()!r}") from None
    if len(rows) < 3:
        raise ParameterError(f"the log gives {len(rows)} gain points")
    rows.sort()
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ParameterError("a gain point is not finite")
    return data[:, 0], data[:, 1]


def columns(path, count, rows_least=3):
    """A wrdata file of (x, value) pairs, read as the benches read theirs."""
    try:
        data = read_columns(path, count)
    except MeasurementError as err:
        raise ParameterError(str(err)) from None
    if len(data) < rows_least:
        raise ParameterError(f"{path}: {len(data)} rows")
    return data


def mim_sigma(pdk_root, w_um, l_um):
    """Relative sigma of one cap_mim_m3_1 of the given drawn size, from the
    kit's area mismatch coefficient and its nominal width offset."""
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    try:
        text = (models / "models_global.spice").read_text()
        offsets = (models / "parameters_cap_nom.spice").read_text()
    except OSError as err:
        raise ParameterError(f"cannot read the kit's mim parameters: {err}") from None
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    coefficient = re.search(r"sw_mm_cmim\s*=\s*" + number, text)
    dw = re.search(r"sw_cap_mim_dw\s*=\s*\{" + number, offsets)
    if not coefficient or not dw:
        raise ParameterError("the kit gives no sw_mm_cmim or sw_cap_mim_dw")
    width = w_um + float(dw.group(1)) * 1e6
    length = l_um + float(dw.group(1)) * 1e6
    return float(coefficient.group(1)) / math.sqrt(width * length)
