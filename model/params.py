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
# the share of OUTPUT_LOAD_F that is output wiring (the section netlists' 80 fF), which a
# drawn block's extraction replaces
OUTPUT_WIRE_F = 80e-15
ADC_SAMPLE_F = 2e-12
VG_WIRE_F = 40e-15
BOTTOM_SHARE = 0.04
TOP_SHARE = 0.01

SHARED_KEYS = ("unit_f", "temp_c", "mim_sigma", "r_tg_ohm", "r_tgv_ohm")
OTA_KEYS = ("gm_s", "cin_f", "idd_ua")
CURVE_KEYS = {"transfer": ("vid_v", "iout_a"), "gain": ("vod_v", "gain_db"), "noise": ("freq_hz", "psd_v2_hz")}
INTEGRATORS = ("int1", "int2", "int3", "int4", "int5")


class ParameterError(Exception):
    pass


@dataclass
class Ota:
    """One OTA at the current its integrator gets from the bias cell."""
    gm_s: float          # d i(outp) / d vid at vid = 0, outputs held at vcm
    cin_f: float         # each ota input to ac ground
    idd_ua: float        # supply current of the ota with its bias current
    vid_v: np.ndarray    # large-signal transfer: differential input
    iout_a: np.ndarray   # and the current into outp (out of outn)
    vod_v: np.ndarray    # dc gain against differential output
    gain_db: np.ndarray
    freq_hz: np.ndarray  # differential input-referred noise density
    psd_v2_hz: np.ndarray
    ib_ua: float = None  # bias current into the ota's ib pin; None where the run did not record it

    @property
    def slew_a(self):
        """Largest current the ota pushes into one output."""
        return float(min(self.iout_a.max(), -self.iout_a.min()))

    def error_table(self):
        """Grid of differential output and the static input error per side
        there: half the integral of 1/A over the swing, A the differential
        dc gain."""
        inverse = 10 ** (-self.gain_db / 20)
        cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(self.vod_v))])
        cumulative -= np.interp(0.0, self.vod_v, cumulative)
        # beyond the measured swing the gain is held at its last value
        reach = 10.0
        grid = np.concatenate([[self.vod_v[0] - reach], self.vod_v, [self.vod_v[-1] + reach]])
        table = np.concatenate([[cumulative[0] - reach * inverse[0]], cumulative,
                                [cumulative[-1] + reach * inverse[-1]]])
        return grid, 0.5 * table

    def output_error(self, vout_half):
        """Static input error per side for a per-side output vout_half."""
        grid, table = self.error_table()
        return np.interp(2 * np.asarray(vout_half, float), grid, table)

    def white_psd(self):
        """The thermal floor of the input-referred noise: its least value
        between 10 kHz and 10 MHz."""
        band = (self.freq_hz >= 1e4) & (self.freq_hz <= 1e7)
        if not band.any():
            raise ParameterError("the noise spectrum does not reach 10 kHz to 10 MHz")
        return float(self.psd_v2_hz[band].min())

    def to_dict(self):
        data = {key: getattr(self, key) for key in OTA_KEYS}
        if self.ib_ua is not None:
            data["ib_ua"] = self.ib_ua
        for group, keys in CURVE_KEYS.items():
            data[group] = {key: [float(v) for v in getattr(self, key)] for key in keys}
        return data


@dataclass
class Parameters:
    unit_f: float        # one cap_mim_m3_1 unit at this corner
    temp_c: float
    mim_sigma: float     # relative sigma of one unit, from the kit's mismatch coefficient
    ota: dict            # integrator name: its Ota
    r_tg_ohm: float = 0.0   # signal-side switch, closed, at vcm; 0 for ideal switches
    r_tgv_ohm: float = 0.0  # virtual-ground-side switch
    # where the bias cell settled: its held gate voltages, each output's current and size in units
    bias: dict = None

    def amplifiers(self):
        return Amplifiers([self.ota[node] for node in INTEGRATORS])

    def to_json(self):
        data = {key: getattr(self, key) for key in SHARED_KEYS}
        data["ota"] = {node: self.ota[node].to_dict() for node in INTEGRATORS}
        if self.bias is not None:
            data["bias"] = self.bias
        return json.dumps(data, indent=1) + "\n"


class _Curves:
    """Piecewise-linear curves of the five OTAs on the union of their grids,
    so that one look-up serves all five; held at the end values outside."""

    def __init__(self, grids, values):
        self.x = np.unique(np.concatenate(grids))
        self.y = np.array([np.interp(self.x, g, v) for g, v in zip(grids, values)])
        self.slope = np.diff(self.y, axis=1) / np.diff(self.x)
        self.rows = np.arange(len(grids))

    def __call__(self, points):
        points = np.clip(points, self.x[0], self.x[-1])
        i = np.clip(np.searchsorted(self.x, points, side="right") - 1, 0, len(self.x) - 2)
        return self.y[self.rows, i] + self.slope[self.rows, i] * (points - self.x[i])


class Amplifiers:
    """The five integrators' OTAs, in the order of INTEGRATORS."""

    def __init__(self, otas):
        self.otas = otas
        self.gm_s = np.array([o.gm_s for o in otas])
        self.cin_f = np.array([o.cin_f for o in otas])
        self.transfer = _Curves([o.vid_v for o in otas], [o.iout_a for o in otas])
        tables = [o.error_table() for o in otas]
        self.error = _Curves([g for g, _ in tables], [t for _, t in tables])

    def current(self, vid):
        return self.transfer(vid)

    def output_error(self, vout_half):
        return self.error(2 * vout_half)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def check_ota(o, name="ota"):
    """Refuses an OTA that no bench could have measured."""
    if not o.gm_s > 0:
        raise ParameterError(f"{name}: gm {o.gm_s} S is not positive")
    if not 0 < o.cin_f < 1e-11:
        raise ParameterError(f"{name}: input capacitance {o.cin_f} F out of range")
    if o.ib_ua is not None and not 0 < o.ib_ua < 1e3:
        raise ParameterError(f"{name}: bias current {o.ib_ua} uA out of range")
    for group, (xkey, ykey) in CURVE_KEYS.items():
        x, y = getattr(o, xkey), getattr(o, ykey)
        if len(x) < 3 or len(x) != len(y):
            raise ParameterError(f"{name}: {group} curve has {len(x)} and {len(y)} points")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ParameterError(f"{name}: {group} curve holds a value that is not finite")
        if np.any(np.diff(x) <= 0):
            raise ParameterError(f"{name}: {group} curve does not rise in {xkey}")
    if not (o.iout_a.max() > 0 > o.iout_a.min()):
        raise ParameterError(f"{name}: the transfer curve does not change sign")
    if np.any(o.gain_db < 20):
        raise ParameterError(f"{name}: dc gain below 20 dB: the ota is not biased")
    if not (o.vod_v[0] < 0 < o.vod_v[-1]):
        raise ParameterError(f"{name}: the gain curve does not span zero output")
    if np.any(o.psd_v2_hz <= 0):
        raise ParameterError(f"{name}: the noise spectrum is not positive")
    return o


def check(p):
    """Refuses a parameter set that no corner could have produced."""
    if not 1e-15 < p.unit_f < 1e-12:
        raise ParameterError(f"unit capacitance {p.unit_f} F out of range")
    if not -60 <= p.temp_c <= 150:
        raise ParameterError(f"temperature {p.temp_c} C out of range")
    if not 0 <= p.mim_sigma < 0.1:
        raise ParameterError(f"unit mismatch {p.mim_sigma} out of range")
    if not (0 <= p.r_tg_ohm < 1e6 and 0 <= p.r_tgv_ohm < 1e6):
        raise ParameterError("switch resistance out of range")
    if not isinstance(p.ota, dict) or sorted(p.ota) != sorted(INTEGRATORS):
        raise ParameterError("the parameters do not give one ota for each of " + ", ".join(INTEGRATORS))
    for node in INTEGRATORS:
        check_ota(p.ota[node], node)
    return p


def ota_from_dict(data, name):
    if not isinstance(data, dict):
        raise ParameterError(f"{name} is not a table")
    values = {}
    for key in OTA_KEYS:
        if key not in data:
            raise ParameterError(f"{name}: parameter {key} is missing")
        values[key] = _number(data[key], f"{name}.{key}")
    if "ib_ua" in data:
        values["ib_ua"] = _number(data["ib_ua"], f"{name}.ib_ua")
    for group, keys in CURVE_KEYS.items():
        table = data.get(group)
        if not isinstance(table, dict):
            raise ParameterError(f"{name}: curve {group} is missing")
        for key in keys:
            if not isinstance(table.get(key), list):
                raise ParameterError(f"{name}: curve {group}.{key} is missing")
            values[key] = np.array([_number(v, f"{name}.{group}.{key}") for v in table[key]])
    return Ota(**values)


def bias_from_dict(data):
    """The bias point: {"gates": {net: volts}, "ib_ua": {integrator: uA},
    "units": {integrator: count}}."""
    if not isinstance(data, dict):
        raise ParameterError("bias is not a table")
    out = {}
    for key, names in (("gates", None), ("ib_ua", INTEGRATORS), ("units", INTEGRATORS)):
        table = data.get(key)
        if not isinstance(table, dict) or not table:
            raise ParameterError(f"bias.{key} is missing")
        if names is not None and sorted(table) != sorted(names):
            raise ParameterError(f"bias.{key} does not name each integrator")
        out[key] = {name: _number(value, f"bias.{key}.{name}") for name, value in table.items()}
    if not all(v > 0 for v in list(out["ib_ua"].values()) + list(out["units"].values())):
        raise ParameterError("bias currents and unit counts must be positive")
    return out


def from_dict(data):
    """A parameter set with an "ota" table per integrator, or one OTA's keys at
    the top level standing for all five (one current for every integrator)."""
    if not isinstance(data, dict):
        raise ParameterError("parameters are not a table")
    values = {}
    for key in SHARED_KEYS:
        if key not in data:
            raise ParameterError(f"parameter {key} is missing")
        values[key] = _number(data[key], key)
    if "bias" in data:
        values["bias"] = bias_from_dict(data["bias"])
    if "ota" in data:
        table = data["ota"]
        if not isinstance(table, dict):
            raise ParameterError("ota is not a table")
        missing = [node for node in INTEGRATORS if node not in table]
        if missing:
            raise ParameterError("no ota for " + ", ".join(missing))
        values["ota"] = {node: ota_from_dict(table[node], node) for node in INTEGRATORS}
    else:
        shared = ota_from_dict(data, "ota")
        values["ota"] = {node: shared for node in INTEGRATORS}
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


def gain_points(text, tag=None):
    """(vod, gain in dB) from the 'gain_point vod gain' lines of the gain deck,
    or its 'gain_point_TAG vod gain' lines for one OTA of several."""
    rows = []
    label = "gain_point" if tag is None else f"gain_point_{tag}"
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [label]:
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
