"""Branch switches sized per branch: the tg cell's width parameters reach the .subckt line,
and the tg bench measures each bottom-plate-sampled branch at the widths and unit count that
the sections and the design's unit counts give it."""
import json
import re
from pathlib import Path

import pytest

from xschem import subckt_params

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = [ROOT / "netlist" / n for n in ("sec1.spice", "hiq_core.spice", "loq.spice")]
BENCH = ROOT / "benches" / "tg.sp"
NARROW = (2.0, 4.0)


def test_template_params_known_answer():
    sym = 'K {type=subcircuit\nformat="@name @pinlist @symname wn=@wn wp=@wp"\ntemplate="name=x1 wn=2 wp=4.5"\n}'
    assert subckt_params.template_params(sym) == [("wn", "2"), ("wp", "4.5")]
    assert subckt_params.template_params('K {template="name=x1"}') == []


def test_add_params_appends_once_and_needs_its_subckt():
    text = "** sch_path: x\n.subckt tg a b ck ckb vdd vss\nXM1 a ck b vss n W=wn\n.ends\n"
    once = subckt_params.add_params(text, "tg", [("wn", "2"), ("wp", "4")])
    assert once.splitlines()[1] == ".subckt tg a b ck ckb vdd vss wn=2 wp=4"
    assert subckt_params.add_params(once, "tg", [("wn", "2"), ("wp", "4")]) == once
    with pytest.raises(ValueError):
        subckt_params.add_params(text, "tgv", [("wn", "2")])
    with pytest.raises(ValueError):
        subckt_params.add_params(text + text, "tg", [("wn", "2")])


def test_tg_cell_takes_its_widths_from_the_parameters():
    params = dict(subckt_params.template_params((ROOT / "xschem" / "tg.sym").read_text()))
    assert (float(params["wn"]), float(params["wp"])) == NARROW
    sch = (ROOT / "xschem" / "tg.sch").read_text()
    assert re.search(r"name=M1\nL=0\.35\nW=wn\n", sch) and re.search(r"name=M2\nL=0\.35\nW=wp\n", sch)


def section_instances():
    """{branch: (kind, wn, wp)} of every branch instance in the sections."""
    found = {}
    for path in SECTIONS:
        for line in path.read_text().splitlines():
            m = re.match(r"^x(\w+) .* (br_[dfhp])((?: \w+=\S+)*)$", line)
            if m:
                kw = dict(w.split("=") for w in m.group(3).split())
                found[m.group(1)] = (m.group(2), float(kw.get("wn", 2)), float(kw.get("wp", 4)))
    if not found:
        raise AssertionError("no branch instance found in the sections")
    return found


def bench_branches():
    """{branch: (wn, wp, units)} of the tg bench's bottom-plate-sampled branches, and its max line."""
    text = BENCH.read_text()
    widths = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
              re.finditer(r"^xb_(\w+) sw b_\1 ck ckb vdd vss tg wn=(\S+) wp=(\S+)$", text, re.M)}
    units = {m.group(1): int(m.group(2)) for m in
             re.finditer(r"^let rc_(\w+) = vecmax\(1m/abs\(i\(vd_\1\)\)\)\*(\d+)\*\$c_unit\*1e9$", text, re.M)}
    worst = re.search(r"^let rc_worst = (.*)$", text, re.M)
    if not widths or widths.keys() != units.keys() or worst is None:
        raise AssertionError("tg bench: branch instances, unit counts and worst line do not match")
    return {k: widths[k] + (units[k],) for k in widths}, worst.group(1)


def test_bench_measures_every_bottom_plate_branch_as_built():
    sections = section_instances()
    bench, worst = bench_branches()
    sampled = {k: v for k, v in sections.items() if v[0] in ("br_d", "br_f")}
    assert set(bench) == set(sampled)
    design = {b["name"]: b["units"] for b in json.loads((ROOT / "design" / "units.json").read_text())["branches"]}
    for name, (wn, wp, units) in bench.items():
        assert (wn, wp) == sampled[name][1:], name
        assert units == design[name], name
        assert f"rc_{name}" in re.findall(r"rc_\w+", worst), name


def test_widths_follow_the_sizing_rule():
    for name, (kind, wn, wp) in section_instances().items():
        if kind in ("br_h", "br_p"):
            assert (wn, wp) == NARROW, name
        else:
            assert wn >= 2 and (2 * wn) == int(2 * wn) and wp == 3 * wn, name
