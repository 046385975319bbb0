"""Pump Icp x R figures."""

import pytest

from benches import ngrun, pump_mismatch


DECK_LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
iup_ua = 27.60
idn_ua = 27.50
icpr_up_pct = 0.3
icpr_dn_pct = -0.1
"""


def test_locked_current_is_the_weaker_side_in_either_order():
    assert pump_mismatch.locked_ua({"iup_ua": 25.0, "idn_ua": 30.0}) == 25.0
    assert pump_mismatch.locked_ua({"iup_ua": 30.0, "idn_ua": 25.0}) == 25.0


def test_locked_current_needs_both_sides():
    with pytest.raises(ngrun.SimulationFailed):
        pump_mismatch.locked_ua({"iup_ua": 25.0})
    with pytest.raises(ngrun.SimulationFailed):
        pump_mismatch.locked_ua({"idn_ua": 25.0})


def test_deck_figures_are_read():
    figures = pump_mismatch.pump_figures(DECK_LOG, "run")
    assert figures["iup_ua"] == pytest.approx(27.6)
    assert figures["idn_ua"] == pytest.approx(27.5)
    assert figures["icpr_dn_pct"] == pytest.approx(-0.1)


@pytest.mark.parametrize("name", pump_mismatch.FIGURES)
def test_a_missing_figure_fails(name):
    lines = [line for line in DECK_LOG.split("\n") if not line.startswith(name + " ")]
    with pytest.raises(ngrun.SimulationFailed):
        pump_mismatch.pump_figures("\n".join(lines), "run")


def test_a_garbled_figure_fails():
    with pytest.raises(ngrun.SimulationFailed):
        pump_mismatch.pump_figures(DECK_LOG.replace("idn_ua = 27.50", "idn_ua = nan"), "run")


def test_samples_need_a_prepared_folder(tmp_path):
    with pytest.raises(ngrun.SimulationFailed):
        pump_mismatch.icpr_samples(tmp_path, {"name": "tt"}, [1, 2])
