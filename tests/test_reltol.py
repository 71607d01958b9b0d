import numpy as np
import pytest

from benches import reltol
from benches.spectrum import MeasurementError


def test_deck_sets_the_tolerance_once():
    deck = reltol.deck(2.5e-4)
    assert deck.count(".options reltol=0.00025") == 1
    assert f".lib {reltol.LIBRARY} tt" in deck
    assert "tran 10n 534u" in deck


def test_iteration_count():
    assert reltol.iterations("Transient timepoints = 12\nTransient iterations = 28404\n") == 28404
    with pytest.raises(MeasurementError):
        reltol.iterations("Total iterations = 5\n")


def test_result_of_a_known_tone(tmp_path):
    t = np.arange(0, 540e-6, 1e-7)
    w = 2 * np.pi * 10e3 * t
    np.savetxt(tmp_path / "out.txt", np.column_stack([t, 0.5 * np.sin(w) + 0.5e-3 * np.sin(3 * w)]))
    (tmp_path / "run.log").write_text("Transient iterations = 100\n")
    fig = reltol.result(tmp_path, 0)
    assert fig["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert fig["iterations"] == 100
    with pytest.raises(MeasurementError):
        reltol.result(tmp_path, 1)
    (tmp_path / "out.txt").unlink()
    with pytest.raises(MeasurementError):
        reltol.result(tmp_path, 0)


def test_a_reltol_of_the_deck_is_replaced(monkeypatch):
    text = "title\n.options reltol=1e-4 klu\n.options reltol=2e-4\n.control\ntran 10n 534u 0 50n\n.endc\n"
    monkeypatch.setattr(reltol, "hd3_deck", lambda models, sections: text)
    lines = reltol.deck(5e-4).splitlines()
    assert lines == ["title", ".options klu", ".options reltol=0.0005", ".control", "tran 10n 534u 0 50n", ".endc"]
