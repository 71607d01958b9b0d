"""Model HD3 of the hd3 bench's tone, with PCC and without, over a grid of
OTA currents, to narrow the search that the transistor benches then make.

    python3 -m model.sweep PARAMS [--units UNITS] [--work DIR]

PARAMS is a parameters file that a model bench run wrote at the corner
(its bias section gives the bias cell's held gates and each output's units).
The OTA decks run at every unit count of the grid, biased by that many
copies of the bias cell's reference unit, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST as in the model bench.
"""
import argparse
import copy
import os
import sys
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spectrum import MeasurementError  # noqa: E402
from model import bench, decks  # noqa: E402
from model.filter import Filter, read_units  # noqa: E402
from model.params import INTEGRATORS, ParameterError, load  # noqa: E402

# int2 and int4 are relieved by pcc; int1, int3 and int5 also pay for what their outputs supply
RELIEVED = ("int2", "int4")
PAYING = ("int1", "int3", "int5")
RELIEVED_SCALES = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
PAYING_SCALES = (1.0, 1.25, 1.5)
PROCESSES = 2


def grid(units, relieved=RELIEVED_SCALES, paying=PAYING_SCALES):
    """Unit counts per integrator for each pair of scales, rounded to whole
    units: [((relieved scale, paying scale), {integrator: units})]."""
    points = []
    for high in paying:
        for low in relieved:
            counts = {}
            for node in INTEGRATORS:
                scale = low if node in RELIEVED else high
                counts[node] = max(1, int(round(scale * units[node])))
            points.append(((low, high), counts))
    return points


def with_currents(params, library, counts):
    """The parameters with each integrator's OTA taken at its unit count."""
    missing = sorted({counts[node] for node in INTEGRATORS} - set(library))
    if missing:
        raise ParameterError("no ota parameters at " + ", ".join(f"{n} units" for n in missing))
    out = copy.copy(params)
    out.ota = {node: library[counts[node]] for node in INTEGRATORS}
    return out


def hd3_both(job):
    params, units = job
    with_pcc, _, _ = bench.hd3(Filter(units, params))
    without, _, _ = bench.hd3(Filter(units, params, pcc=False))
    return with_pcc, without


def sweep(params, units, library, points, processes=PROCESSES):
    """HD3 with and without PCC at each point of the grid."""
    jobs = [(with_currents(params, library, counts), units) for _, counts in points]
    if processes <= 1:
        return [hd3_both(job) for job in jobs]
    with Pool(processes) as pool:
        return pool.map(hd3_both, jobs)


def library(params, header, netlist, work, counts):
    """OTA parameters at each unit count, biased by copies of the bias cell's
    reference unit with its gate where the parameters' bias run left it."""
    _, gates, unit, _ = bench.bias_cell(netlist)
    if sorted(gates) != sorted(params.bias["gates"]):
        raise ParameterError("the bias cell's held gates are not the ones the parameters record")
    biases = {f"u{n}": decks.copy_units(unit, n, f"u{n}", f"b_u{n}") for n in sorted(counts)}
    otas = bench.ota_runs(header, netlist, work, biases, params.bias["gates"])
    return {n: otas[f"u{n}"] for n in counts}


def table(points, results, library):
    lines = [f"{'int2,4':>7} {'ib2,4 uA':>9} {'int1,3,5':>9} {'ib1,3,5 uA':>11} "
             f"{'hd3 pcc':>8} {'no pcc':>8} {'gain dB':>8}"]
    for ((low, high), counts), (with_pcc, without) in zip(points, results):
        lines.append(f"{low:7.2f} {library[counts['int2']].ib_ua:9.3f} {high:9.2f} "
                     f"{library[counts['int1']].ib_ua:11.3f} {with_pcc:8.2f} {without:8.2f} "
                     f"{without - with_pcc:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("params")
    parser.add_argument("--units", default=str(ROOT / "design" / "units.json"))
    parser.add_argument("--work", default=str(ROOT / "build" / "sweep"))
    args = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise ParameterError(f"no file at {path}")
        params = load(args.params)
        units = read_units(args.units)
        if params.bias is None:
            raise ParameterError(f"{args.params} holds no bias point; use a file that the model bench wrote")
        points = grid(params.bias["units"])
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        otas = library(params, header, netlist, work,
                       {counts[node] for _, counts in points for node in INTEGRATORS})
        results = sweep(params, units, otas, points)
    except KeyError as err:
        print(f"model/sweep.py: {err.args[0]} is not set", file=sys.stderr)
        return 1
    except (ParameterError, MeasurementError, ValueError, OSError) as err:
        print(f"model/sweep.py: {err}", file=sys.stderr)
        return 1
    print(f"model HD3 (dBc) of the hd3 bench's tone, {params.temp_c:g} C, scales of each "
          "integrator's units in the parameters' bias cell")
    print(table(points, results, otas))
    return 0


if __name__ == "__main__":
    sys.exit(main())
