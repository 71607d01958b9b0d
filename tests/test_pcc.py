import pytest

from benches import pcc
from benches.spectrum import MeasurementError
from netlist.nopcc import FAR_PLATE_NETS, strip, strip_cells


def test_copy_drops_only_the_pcc_branches():
    text = "xa a b c\nxpcc1 a b c br_p\nXPCC1P o f vss cb\nxb d e f\n"
    assert strip(text) == "xa a b c\nxb d e f\n"
    with pytest.raises(ValueError):
        strip("xa a b c\n")


def test_every_section_has_pcc_lines():
    """Each pcc capacitor of the design is three lines (its switches and one
    bank a half), and the copy drops exactly those."""
    import json
    units = json.loads((pcc.ROOT / "design" / "units.json").read_text())
    section = {"int1": "sec1.spice", "int2": "hiq_core.spice", "int3": "hiq_core.spice", "int4": "loq.spice",
               "int5": "loq.spice"}
    for name in ("sec1.spice", "hiq_core.spice", "loq.spice"):
        count = sum(1 for entry in units["pcc"] if section[entry["node"]] == name)
        assert count > 0, name
        text = (pcc.ROOT / "netlist" / name).read_text()
        assert len(strip(text).splitlines()) == len(text.splitlines()) - 3 * count


EXTRACTED = """* hiq_core, extracted by Magic
.subckt hiq_core vdd vss o1p o2p pcc2_fp pcc2_fn p1 vcm
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X1 o2p pcc2_fp sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X2 pcc2_fp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X3 o2n PCC2_FN sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X4 o2p o1p sky130_fd_pr__cap_mim_m3_1 l=7 w=7
C0 pcc2_fp vss 1.5f
C1 o2p vss 2.0f
.ends
.subckt ota vdd vss inp inn outp outn
X0 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_extracted_copy_drops_every_device_on_the_far_plate_nets():
    """A known extracted core: the three kit devices and the one capacitor on
    a far-plate net go, either case; the rest stays in order."""
    kept = strip_cells(EXTRACTED).splitlines()
    assert [line.split()[0] for line in kept if line[:1] in "XC"] == ["X0", "X4", "C1", "X0"]
    assert kept[1].startswith(".subckt hiq_core") and "pcc2_fp" in kept[1]


def test_schematic_core_in_the_cells_drops_its_pcc_instances():
    core = (pcc.ROOT / "netlist" / "hiq_core.spice").read_text()
    kept = strip_cells(core)
    assert "xcaps " in kept and "cu_pcc" not in kept and "br_p" not in kept
    # continuation lines joined, every other instance kept
    assert not any(line.startswith("+") for line in kept.splitlines())
    assert kept.count("\nx") == core.count("\nx") - 3


def test_cells_without_the_core_come_back_unchanged_and_a_core_without_pcc_fails():
    other = ".subckt ota a b\nX0 a b pcc2_fp vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    assert strip_cells(other) == other
    with pytest.raises(ValueError):
        strip_cells(".subckt hiq_core a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n.ends\n")


def test_far_plate_nets_are_the_cores_pcc_ports():
    """The nets the strip removes are those the drawn core's PCC instances use."""
    core = (pcc.ROOT / "netlist" / "hiq_core.spice").read_text()
    pcc_lines = [line.split() for line in core.splitlines() if line.lower().startswith("xpcc")]
    nets = {w for words in pcc_lines for w in words[1:] if w.startswith("pcc")}
    assert nets == set(FAR_PLATE_NETS)


def test_composed_deck_leaves_out_a_section_the_cells_supply(tmp_path):
    deck = pcc.compose(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice", tmp_path / "copy",
                       supplied={"hiq_core", "ota"})
    assert "hiq_core.spice" not in deck
    assert f".include {tmp_path / 'copy' / 'sec1.spice'}" in deck
    assert f".include {pcc.ROOT / 'netlist' / 'hiq.spice'}" in deck
    # without it, the section comes from the copy's folder
    deck = pcc.compose(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice", tmp_path / "copy")
    assert f".include {tmp_path / 'copy' / 'hiq_core.spice'}" in deck


def test_composed_deck_swaps_models_cells_and_sections(tmp_path):
    deck = pcc.compose(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice", tmp_path / "copy")
    assert ".lib" not in deck
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert f".include {tmp_path / 'copy' / 'sec1.spice'}" in deck
    assert f".include {pcc.ROOT / 'netlist' / 'sec1.spice'}" not in deck
    assert "build/xschem" not in deck
    assert "tran 10n 534u 0 50n" in deck


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        pcc.environment()
    assert pcc.main() == 1


def test_deck_rewrites_bias_supply_and_analysis(tmp_path):
    from benches.hd3deck import hd3_deck
    deck = hd3_deck([".lib models ss", ".temp -40"], tmp_path, bias=tmp_path / "bias.spice", vdd=1.7,
                    analysis=["tran 10n 1u", "wrdata vg.txt v(a)"])
    assert ".lib models ss" in deck and ".temp -40" in deck
    assert f".include {tmp_path / 'bias.spice'}" in deck
    assert "build/xschem/bias.spice" not in deck
    assert ".param vdd=1.7" in deck and ".param vdd=1.8" not in deck
    assert "tran 10n 1u" in deck and "534u" not in deck and "idd_ua" not in deck


def test_composed_deck_runs_the_sequencers_transistors(tmp_path):
    """The pcc bench simulates the sequencer's gate netlist as transistors, not the hd3
    deck's XSPICE logic."""
    deck = pcc.compose(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice", tmp_path / "copy")
    assert f".include {pcc.ROOT / 'build' / 'seq' / 'seq.spice'}" in deck
    assert "seq_logic" not in deck


def test_a_deck_without_a_sequencer_to_swap_fails(tmp_path, monkeypatch):
    from benches import hd3deck
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "nosq.sp").write_text("title\n.lib x tt\n.include benches/dut.spice\n.end\n")
    (bench / "dut.spice").write_text("")
    monkeypatch.setattr(hd3deck, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="sequencer"):
        hd3deck.hd3_deck([".include m"], tmp_path, bench="nosq", sequencer=hd3deck.SEQ_TRANSISTORS)
    assert "title" in hd3deck.hd3_deck([".include m"], tmp_path, bench="nosq")
