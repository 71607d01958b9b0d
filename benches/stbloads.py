"""Per-phase loads of each integrator for the stb bench, from the unit counts
of design/units.json:

    python3 benches/stbloads.py [UNITS_JSON [OUTPUT]]

Writes one .param line a loop (integrator and phase): the integrating
capacitor, the capacitance on the virtual ground and the capacitance on the
output in that phase, half circuit.
"""
import importlib.util
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# phases in which a branch faces its destination's virtual ground, and in which it reads its source
VIRTUAL_GROUND_PHASES = {"d1": (2,), "d2": (1,), "f1": (1,), "h1": (1,), "u": (1, 2)}
READ_PHASES = {"d1": (1,), "d2": (2,), "f1": (1,), "h1": (1,), "u": (1, 2)}
FAR_KEYS = ("name", "node", "far", "sign", "units", "driven_phase")
PCC_KEYS = ("name", "node", "source", "sign", "units", "on_phase")
FILTER_INPUT = "x"
ADC_NODE, ADC_PHASE = "int5", 2


class DesignError(Exception):
    pass


def design_constants():
    """The fixed output load and the ADC's sampling capacitor, as the design script sizes them."""
    spec = importlib.util.spec_from_file_location("design_script", ROOT / "design" / "design.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.OUTPUT_LOAD_F, module.ADC_SAMPLE_F


def other(phase):
    return 3 - phase


def check_pcc(entry):
    """Far-plate form (keys far, driven_phase) or switched form (keys source,
    on_phase); returns (source, phase)."""
    keys = FAR_KEYS if "far" in entry or "driven_phase" in entry else PCC_KEYS
    missing = [key for key in keys if key not in entry]
    if missing:
        raise DesignError(f"pcc entry {entry.get('name', '?')} lacks {', '.join(missing)}")
    phase = entry["driven_phase"] if keys is FAR_KEYS else entry["on_phase"]
    if phase not in (1, 2):
        raise DesignError(f"pcc entry {entry['name']}: phase {phase!r} is not 1 or 2")
    return (entry["far"] if keys is FAR_KEYS else entry["source"]), phase


def loads(units, output_load, adc_load):
    """{(integrator, phase): (c_feedback, c_virtual_ground, c_output)} in farad, half circuit."""
    try:
        unit = float(units["unit"]["farad"])
        integrators = dict(units["integrators"])
        branches = list(units["branches"])
        pccs = list(units["pcc"])
    except (KeyError, TypeError, ValueError) as err:
        raise DesignError(f"units file lacks {err}") from None
    if not integrators:
        raise DesignError("units file lists no integrator")
    table = {}
    for name, count in integrators.items():
        for phase in (1, 2):
            table[name, phase] = [count * unit, 0.0, output_load]

    for branch in branches:
        kind = branch.get("kind")
        if kind not in VIRTUAL_GROUND_PHASES:
            raise DesignError(f"branch {branch.get('name', '?')}: unknown kind {kind!r}")
        for end in ("source", "dest"):
            node = branch.get(end)
            if node != FILTER_INPUT and node not in integrators:
                raise DesignError(f"branch {branch.get('name', '?')}: unknown {end} {node!r}")
        c = abs(branch["units"]) * unit
        for phase in VIRTUAL_GROUND_PHASES[kind]:
            if branch["dest"] == FILTER_INPUT:
                raise DesignError(f"branch {branch['name']} delivers into the filter input")
            table[branch["dest"], phase][1] += c
        if branch["source"] != FILTER_INPUT:
            for phase in READ_PHASES[kind]:
                table[branch["source"], phase][2] += c

    for entry in pccs:
        source, phase = check_pcc(entry)
        if entry["node"] not in integrators:
            raise DesignError(f"pcc entry {entry['name']}: unknown node {entry['node']!r}")
        if source != FILTER_INPUT and source not in integrators:
            raise DesignError(f"pcc entry {entry['name']}: unknown source {source!r}")
        c = abs(entry["units"]) * unit
        if "far" in entry:
            # on the output in both phases; its far plate on the source in the driven phase
            for both in (1, 2):
                table[entry["node"], both][2] += c
            if source != FILTER_INPUT:
                table[source, phase][2] += c
            continue
        table[entry["node"], phase][2] += c
        if source != FILTER_INPUT:
            table[source, other(phase)][2] += c

    if ADC_NODE in integrators:
        table[ADC_NODE, ADC_PHASE][2] += adc_load
    return {key: tuple(value) for key, value in table.items()}


def param_lines(table):
    lines = []
    for (name, phase), (cf, cvg, cout) in sorted(table.items()):
        number = name.removeprefix("int")
        lines.append(f".param cf{number}{phase}={cf * 1e12:.4f}p cvg{number}{phase}={cvg * 1e12:.4f}p "
                     f"cout{number}{phase}={cout * 1e12:.4f}p")
    return lines


def main(argv):
    source = Path(argv[1]) if len(argv) > 1 else ROOT / "design" / "units.json"
    target = Path(argv[2]) if len(argv) > 2 else ROOT / "benches" / "stbloads.spice"
    try:
        units = json.loads(source.read_text())
        table = loads(units, *design_constants())
    except (OSError, ValueError, DesignError) as err:
        print(f"stbloads.py: {err}", file=sys.stderr)
        return 1
    try:
        shown = source.resolve().relative_to(ROOT)
    except ValueError:
        shown = source
    text = [f"* generated by benches/stbloads.py from {shown}; do not edit",
            "* per loop (integrator, phase): integrating capacitor, virtual-ground load, output load"]
    target.write_text("\n".join(text + param_lines(table)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
