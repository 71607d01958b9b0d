import numpy as np
import pytest

from benches import typical

ROWS = {
    "hd3.hd3_dbc": [{"name": "hd3", "figure": "hd3.hd3_dbc", "max": -60, "unit": "dBc"}],
    "hd3.idd_ua": [{"name": "idd", "figure": "hd3.idd_ua", "max": 550, "unit": "uA", "corners": ["tt"]}],
    "pd.ipd_ua": [{"name": "ipd", "figure": "pd.ipd_ua", "max": 5, "unit": "uA", "corners": ["ff_hot"]}],
    "gain.flatness_db": [{"name": "flat", "figure": "gain.flatness_db", "min": -0.5, "max": 0.5, "unit": "dB"}],
    "stop.atten_80k_db": [{"name": "a80", "figure": "stop.atten_80k_db", "min": 45, "unit": "dB",
                           "stretch": True}],
}


def write_tone(path, hd3_dbc):
    t = np.arange(0, 540e-6, 1e-7)
    w = 2 * np.pi * 10e3 * t
    v = 0.5 * np.sin(w) + 0.5 * 10 ** (hd3_dbc / 20) * np.sin(3 * w)
    np.savetxt(path, np.column_stack([t, v]))


def lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()[1:]}


def test_table_limits_and_verdicts():
    results = {"hd3": {"hd3_dbc": -66.5, "idd_ua": 600.0}, "pd": {"ipd_ua": 1.2},
               "gain": {"flatness_db": -0.7}, "stop": {"atten_80k_db": 40.0}}
    text = typical.table(results, ROWS, ["gain", "stop", "hd3", "pd"])
    assert text.splitlines()[0].split() == ["figure", "value", "unit", "limit", "met"]
    row = lines(text)
    assert row["hd3.hd3_dbc"] == ["-66.500", "dBc", "<=", "-60", "met"]
    assert row["hd3.idd_ua"] == ["600.000", "uA", "<=", "550", "not", "met"]
    assert row["pd.ipd_ua"] == ["1.200", "uA", "<=", "5", "row", "at", "ff_hot"]
    assert row["gain.flatness_db"] == ["-0.700", "dB", "-0.5", "to", "0.5", "not", "met"]
    assert row["stop.atten_80k_db"] == ["40.000", "dB", ">=", "45", "not", "met", "(stretch)"]


def test_verdict_at_both_edges():
    row = {"min": -0.5, "max": 0.5}
    assert typical.verdict(row, 0.49) == "met"
    assert typical.verdict(row, -0.49) == "met"
    assert typical.verdict(row, 0.51) == "not met"
    assert typical.verdict(row, -0.51) == "not met"


def test_figure_without_row_has_its_unit_and_no_verdict():
    text = typical.table({"hd3": {"hd5_dbc": -90.0}}, ROWS, ["hd3"])
    assert lines(text)["hd3.hd5_dbc"] == ["-90.000", "dBc"]


def test_hd3_figures_from_a_known_tone(tmp_path):
    write_tone(tmp_path / "out.txt", -62.0)
    figures = typical.bench_figures("hd3", tmp_path, "idd_ua = 258.1\n")
    assert figures["hd3_dbc"] == pytest.approx(-62.0, abs=0.05)
    assert figures["fundamental_mv"] == pytest.approx(500.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(258.1)


def test_missing_figure_fails(tmp_path):
    write_tone(tmp_path / "out.txt", -62.0)
    with pytest.raises(typical.RunError, match="idd_ua"):
        typical.bench_figures("hd3", tmp_path, "something else\n")
    with pytest.raises(typical.RunError, match="ipd_ua"):
        typical.bench_figures("pd", tmp_path, "")
    with pytest.raises(typical.RunError, match="out.txt"):
        typical.bench_figures("hd3", tmp_path / "none", "idd_ua = 258.1\n")


def test_garbled_figure_fails():
    with pytest.raises(typical.RunError):
        typical.printed_figures("ipd_ua = nan-ish\n")


def test_failed_run_fails():
    with pytest.raises(typical.RunError, match="exited"):
        typical.check_log("pd", 1, "ipd_ua = 1.0\n")
    with pytest.raises(typical.RunError, match="Error"):
        typical.check_log("pd", 0, "Error: no such vector v(outq)\nipd_ua = 1.0\n")
    typical.check_log("pd", 0, "ipd_ua = 1.0\n")


def test_compose_makes_paths_absolute_and_takes_the_extracted_blocks(tmp_path):
    core = tmp_path / "hiq_core.spice"
    core.write_text(".subckt hiq_core a b\n.ends\n")
    ota = tmp_path / "ota.spice"
    ota.write_text(".subckt ota a b\n.ends\n")
    deck = typical.compose("pd", extracted=(core, ota))
    assert f".lib {typical.LIBRARY} tt" in deck
    assert f".include {core}" in deck and f".include {ota}" in deck
    # the schematic core and the OTA's schematic are left out, the wrapper that instantiates the
    # core and the other cells' schematics stay
    assert "netlist/hiq_core.spice" not in deck and "netlist/hiq.spice" in deck
    assert "build/xschem/ota.spice" not in deck and "build/xschem/tg.spice" in deck
    for line in deck.splitlines():
        if line.lower().startswith(".include"):
            assert line.split()[1].startswith("/"), line


def test_compose_without_an_extracted_block_fails(tmp_path):
    core = tmp_path / "hiq_core.spice"
    core.write_text(".subckt hiq_core a b\n.ends\n")
    with pytest.raises(typical.RunError, match="extracted"):
        typical.compose("pd", extracted=(tmp_path / "missing.spice", tmp_path / "ota.spice"))
    with pytest.raises(typical.RunError, match="ota.spice"):
        typical.compose("pd", extracted=(core, tmp_path / "ota.spice"))


def test_rows_of_the_specification():
    by_figure = typical.rows()
    assert by_figure["hd3.hd3_dbc"][0]["max"] == -60
    assert all(not row.get("samples") for rows in by_figure.values() for row in rows)
    with pytest.raises(typical.RunError):
        typical.rows("/nonexistent/limits.toml")


def test_deck_figures_beside_the_required_ones_are_kept(tmp_path):
    log = "ipd_ua = 1.25\nvocm_pd_mv = 900.1\niavg                =  -1.2e-06 from=  5e-06 to=  2e-05\n"
    assert typical.bench_figures("pd", tmp_path, log) == {"ipd_ua": 1.25, "vocm_pd_mv": 900.1}


def test_rows_that_read_the_same_are_shown_once():
    rows = {"hd3.hd3_dbc": [{"figure": "hd3.hd3_dbc", "max": -60, "unit": "dBc"},
                            {"figure": "hd3.hd3_dbc", "max": -60, "unit": "dBc", "corners": ["tt"]},
                            {"figure": "hd3.hd3_dbc", "max": -70, "unit": "dBc", "stretch": True}]}
    text = typical.table({"hd3": {"hd3_dbc": -66.5}}, rows, ["hd3"])
    assert [line.split()[3:] for line in text.splitlines()[1:]] == [["<=", "-60", "met"], ["<=", "-70", "not", "met", "(stretch)"]]
