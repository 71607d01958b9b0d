import json
import os

import numpy as np
import pytest

from benches import biassweep as bs

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PLAN = {"unit_ua_tt": 0.2, "reference_units": 5,
        "units": {"int1": 20, "int2": 20, "int3": 20, "int4": 20, "int5": 20}}


def test_set_parsing_known_answers_and_bad_settings():
    assert bs.parse_set("int2=12,int4=14") == {"int2": 12, "int4": 14}
    assert bs.parse_set(" int5 = 7 ") == {"int5": 7}
    assert bs.parse_set("") == {}
    for bad in ("int6=3", "int2", "int2=x", "int2=0", "int2=-4", "int2=3,int2=4", "ib2=3", "int2=1.5"):
        with pytest.raises(bs.SweepError):
            bs.parse_set(bad)


def test_arguments_corners_sets_and_defaults(tmp_path):
    args = bs.arguments(["--corners", "tt,ss_cold", "--set", "int2=12,int4=12", "--set", "int1=30"])
    assert args.corners == ["tt", "ss_cold"]
    assert args.settings == [{"int2": 12, "int4": 12}, {"int1": 30}]
    assert args.jobs == 2 and args.stop is None
    assert args.table == args.out / "table.md"
    assert bs.arguments([]).settings == [{}]
    sets = tmp_path / "sets.json"
    sets.write_text('[{"int2": 18}, {}]')
    assert bs.arguments(["--sets", str(sets)]).settings == [{"int2": 18}, {}]
    assert bs.arguments(["--stop", "30u"]).stop == pytest.approx(30e-6)
    for bad in (["--corners", "ss"], ["--corners", ""], ["--jobs", "0"], ["--stop", "0"], ["--stop", "3x"],
                ["--set", "int9=1"]):
        with pytest.raises(bs.SweepError):
            bs.arguments(bad)


def test_sets_file_missing_garbled_or_wrong_shape(tmp_path):
    with pytest.raises(bs.SweepError):
        bs.read_sets(tmp_path / "none.json")
    for text in ("[{", "{}", "[]", '["int2=3"]', '[{"int2": 2.5}]', '[{"int2": true}]'):
        (tmp_path / "s.json").write_text(text)
        with pytest.raises(bs.SweepError):
            bs.read_sets(tmp_path / "s.json")


def test_currents_file_written_for_a_set(tmp_path):
    src = tmp_path / "currents.json"
    src.write_text(json.dumps(PLAN))
    plan = bs.apply(bs.load_plan(src), {"int2": 12, "int4": 14}, src)
    assert plan["units"] == {"int1": 20, "int2": 12, "int3": 20, "int4": 14, "int5": 20}
    assert plan["reference_units"] == 5
    assert "benches/biassweep.py" in plan["generated_by"] and "int2=12,int4=14" in plan["generated_by"]
    assert bs.load_plan(src)["units"]["int2"] == 20, "the source plan is left alone"
    assert bs.set_name(plan["units"]) == "n20-12-20-14-20"


def test_currents_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bs.SweepError):
        bs.load_plan(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    for text in ("{", json.dumps({"units": PLAN["units"]}),
                 json.dumps(dict(PLAN, units={"int1": 20})),
                 json.dumps(dict(PLAN, units=dict(PLAN["units"], int3=0)))):
        bad.write_text(text)
        with pytest.raises(bs.SweepError):
            bs.load_plan(bad)


def test_bias_netlist_check_counts_units(tmp_path):
    spice = tmp_path / "bias.spice"
    lines = [".subckt bias vdd vss en ck1 ck2 ib1 ib2 ib3 ib4 ib5"]
    for k, n in enumerate((20, 12, 20, 20, 20), 1):
        lines += [f"XMPO{k}_{j} ib{k} pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1" for j in range(n)]
    spice.write_text("\n".join(lines + [".ends"]) + "\n")
    plan = dict(PLAN, units=dict(PLAN["units"], int2=12))
    bs.check_bias(spice, plan)
    with pytest.raises(bs.SweepError):
        bs.check_bias(spice, PLAN)
    with pytest.raises(bs.SweepError):
        bs.check_bias(tmp_path / "none.spice", plan)


def test_kit_section_matches_the_kits_own_corner_sections():
    """tt with high resistors and capacitors is the kit's hh section; ss with nominal is its ss."""
    text = (bs.Path(PDK) / "sky130A/libs.tech/combined/sky130.lib.spice").read_text()

    def section(name):
        out, inside = [], False
        for line in text.splitlines():
            if line.split()[:2] == [".lib", name]:
                inside = True
            elif line.split()[:2] == [".endl", name]:
                return out
            elif inside and line.strip() and not line.startswith("*"):
                words = line.split()
                out.append(f".include {bs.Path(PDK) / 'sky130A/libs.tech/combined' / words[1]}"
                           if words[0] == ".include" else line)
    assert bs.kit_section(PDK, "tt", "high") == section("hh")
    assert bs.kit_section(PDK, "tt", "low") == section("ll")
    assert bs.kit_section(PDK, "ss", "nom") == section("ss")
    high = bs.kit_section(PDK, "ss", "high")
    assert any(line.endswith("parameters_fet_ss.spice") for line in high)
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in high)
    assert not any("nom" in line or "typical" in line for line in high)


def test_corner_models_and_deck():
    lines = bs.model_lines("ff_hot", PDK)
    assert lines[-1] == ".temp 85"
    assert any(line.endswith("parameters_fet_ff.spice") for line in lines)
    assert any(line.endswith("res_low__cap_low.spice") for line in lines)
    deck = bs.deck("ss_cold", bs.ROOT / "netlist", "/x/bias.spice", PDK)
    assert ".param vdd=1.7" in deck and ".temp -40" in deck and ".include /x/bias.spice" in deck
    assert "tran 10n 534u 0 50n" in deck and ".lib " not in deck
    smoke = bs.deck("tt", bs.ROOT / "netlist", "/x/bias.spice", PDK, stop=30e-6)
    assert "tran 10n 3e-05 0 50n" in smoke and "534u" not in smoke and "335u" not in smoke
    with pytest.raises(bs.SweepError):
        bs.kit_section("/nonexistent", "tt", "nom")
    with pytest.raises(bs.SweepError):
        bs.kit_section(PDK, "xx", "nom")


def test_deck_with_the_extracted_core_leaves_out_its_schematic_section():
    plain = bs.deck("tt", bs.ROOT / "netlist", "/x/bias.spice", PDK)
    assert "/hiq_core.spice" in plain
    deck = bs.deck("tt", bs.ROOT / "netlist", "/x/bias.spice", PDK, core="/x/hiq_core_ext.spice")
    assert ".include /x/hiq_core_ext.spice" in deck
    assert "netlist/hiq_core.spice" not in deck and "netlist/hiq.spice" in deck


def test_main_refuses_an_extracted_netlist_without_the_core(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt ota a b\n.ends\n")
    code = bs.main(["--out", str(tmp_path / "out"), "--extracted", str(other)])
    assert code == 2 and "does not define hiq_core" in capsys.readouterr().err
    code = bs.main(["--out", str(tmp_path / "out"), "--extracted", str(tmp_path / "missing.spice")])
    assert code == 2 and "cannot read the extracted core" in capsys.readouterr().err


def write_run(folder, hd3_dbc=None, idd="512.25", code_text=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"note: a run\n{code_text}idd_ua = {idd}\n")
    if hd3_dbc is not None:
        t = np.arange(0, 540e-6, 1e-7)
        w = 2 * np.pi * 10e3 * t
        v = 0.5 * np.sin(w) + 0.5 * 10 ** (hd3_dbc / 20) * np.sin(3 * w)
        np.savetxt(folder / "out.txt", np.column_stack([t, v]))


def test_run_figures_known_answer(tmp_path):
    write_run(tmp_path / "a", -63.0)
    hd3, idd = bs.run_figures(tmp_path / "a", 0)
    assert hd3 == pytest.approx(-63.0, abs=0.05)
    assert idd == pytest.approx(512.25)


def test_failed_missing_or_garbled_runs_fail(tmp_path):
    write_run(tmp_path / "ok", -63.0)
    with pytest.raises(bs.SweepError):
        bs.run_figures(tmp_path / "ok", 1)
    write_run(tmp_path / "noout")
    with pytest.raises(bs.SweepError):
        bs.run_figures(tmp_path / "noout", 0)
    write_run(tmp_path / "garbled", -63.0)
    (tmp_path / "garbled" / "out.txt").write_text("0 1\n1e-7 x\n")
    with pytest.raises(bs.SweepError):
        bs.run_figures(tmp_path / "garbled", 0)
    write_run(tmp_path / "err", -63.0, code_text="Error: no such vector\n")
    with pytest.raises(bs.SweepError):
        bs.run_figures(tmp_path / "err", 0)
    write_run(tmp_path / "noidd", -63.0, idd="")
    with pytest.raises(bs.SweepError):
        bs.run_figures(tmp_path / "noidd", 0)
    with pytest.raises(bs.SweepError):
        bs.run_figures(tmp_path / "nolog", 0)
    write_run(tmp_path / "short", None)
    np.savetxt(tmp_path / "short" / "out.txt", np.column_stack([np.arange(0, 30e-6, 1e-7)] * 2))
    with pytest.raises(bs.SweepError):
        bs.run_figures(tmp_path / "short", 0)
    assert bs.run_figures(tmp_path / "short", 0, smoke=True) == (None, 512.25)


def test_row_format_and_sign_of_the_pcc_gain():
    units = {"int1": 20, "int2": 12, "int3": 20, "int4": 12, "int5": 20}
    text = bs.row(units, "ss_cold", {"pcc": (-66.5, 500.0), "nopcc": (-60.25, 480.04)})
    cells = [c.strip() for c in text.strip("|").split("|")]
    assert cells == ["20 12 20 12 20", "ss_cold", "4.05 2.43 4.05 2.43 4.05", "-66.50", "-60.25", "6.25",
                     "500.0", "480.0"]
    worse = bs.row(units, "tt", {"pcc": (-60.25, 500.0), "nopcc": (-66.5, 480.0)})
    assert [c.strip() for c in worse.strip("|").split("|")][5] == "-6.25"
    assert len(cells) == len(bs.HEADER.strip("|").split("|"))
    failed = bs.row(units, "tt", "ngspice exited 1")
    assert "failed: ngspice exited 1" in failed
    assert len(failed.strip("|").split("|")) == len(cells)


def test_table_appends_in_pieces(tmp_path):
    table = tmp_path / "t" / "table.md"
    bs.append_rows(table, ["| a |"])
    bs.append_rows(table, ["| b |"])
    text = table.read_text()
    assert text.count(bs.HEADER) == 1 and "benches/biassweep.py" in text
    assert text.splitlines()[-2:] == ["| a |", "| b |"]


def test_main_fails_before_any_run_on_a_bad_currents_file(tmp_path, capsys):
    assert bs.main(["--currents", str(tmp_path / "none.json"), "--out", str(tmp_path / "o")]) == 2
    assert "currents" in capsys.readouterr().err


def test_bias_sch_writes_another_currents_file_elsewhere(tmp_path):
    import subprocess
    import sys
    include = bs.ROOT / "benches" / "bias_units.spice"
    before = include.read_bytes() if include.exists() else None
    currents = tmp_path / "currents.json"
    currents.write_text(json.dumps(dict(PLAN, units=dict(PLAN["units"], int3=7))))
    run = subprocess.run([sys.executable, str(bs.ROOT / "xschem" / "bias_sch.py"), str(tmp_path / "b.sch"),
                          str(tmp_path / "b.sym"), str(currents), "--units-include", str(tmp_path / "u.spice")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (include.read_bytes() if include.exists() else None) == before
    units = (tmp_path / "u.spice").read_text()
    assert "n3=7 " in units and str(currents) in units
    sch = (tmp_path / "b.sch").read_text()
    assert sum(1 for line in sch.splitlines() if "{name=MPO3_" in line) == 7
    bad = subprocess.run([sys.executable, str(bs.ROOT / "xschem" / "bias_sch.py"), str(tmp_path / "b.sch"),
                          "--units-include"], capture_output=True, text=True)
    assert bad.returncode != 0


def test_main_refuses_two_sets_with_the_same_counts(tmp_path, capsys):
    src = tmp_path / "currents.json"
    src.write_text(json.dumps(PLAN))
    assert bs.main(["--currents", str(src), "--set", "", "--set", "int2=20", "--out", str(tmp_path / "o")]) == 2
    assert "same counts" in capsys.readouterr().err
    assert not (tmp_path / "o").exists()
