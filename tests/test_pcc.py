import pytest

from benches import pcc
from benches.spectrum import MeasurementError
from netlist.nopcc import strip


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
    # the drawn core's wrapper holds each of its pcc capacitors' estimated plate loads, one a half
    count = sum(1 for entry in units["pcc"] if section[entry["node"]] == "hiq_core.spice")
    text = (pcc.ROOT / "netlist" / "hiq.spice").read_text()
    assert len(strip(text).splitlines()) == len(text.splitlines()) - 2 * count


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
