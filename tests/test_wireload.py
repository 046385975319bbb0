"""Wire-load margins"""

import pytest

from benches import wireload


def test_margin_max_and_min():
    assert wireload.margin(12.59, None, 20) == pytest.approx(7.41)
    assert wireload.margin(5.05, 4, 10) == pytest.approx(1.05)
    assert wireload.margin(9.5, 4, 10) == pytest.approx(0.5)
    assert wireload.margin(-60.0, None, -35) == pytest.approx(25.0)
    assert wireload.margin(3.7, 4, 10) == pytest.approx(-0.3)


def test_margin_without_limits_fails():
    with pytest.raises(ValueError):
        wireload.margin(1.0, None, None)


def test_values_read_and_corner_suffix_dropped(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbandwidth,ss cwire=3e-16,5.1,MHz,schematic\n"
                    "ref_spur,tt,,dBc,schematic\n")
    assert wireload.read_values(path) == {("bandwidth", "ss"): 5.1}


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(SystemExit):
        wireload.read_values(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nbandwidth,ss,five\n")
    with pytest.raises(SystemExit):
        wireload.read_values(path)
    path.write_text("name,value\nbandwidth,5\n")
    with pytest.raises(SystemExit):
        wireload.read_values(path)


def test_report_picks_the_larger_move_in_both_orders():
    limits = {"bandwidth": ("model.bandwidth_mhz", 4, 10, "MHz"), "peaking": ("model.peaking_db", None, 2.5, "dB")}
    nominal = {("bandwidth", "ss"): 5.0, ("peaking", "ss"): 1.8}
    _, moved = wireload.report(nominal, {("bandwidth", "ss"): 4.6, ("peaking", "ss"): 1.81}, limits)
    assert moved[1] == "bandwidth"
    _, moved = wireload.report(nominal, {("bandwidth", "ss"): 4.99, ("peaking", "ss"): 2.2}, limits)
    assert moved[1] == "peaking"


def test_report_needs_the_nominal_figure():
    limits = {"peaking": ("model.peaking_db", None, 2.5, "dB")}
    with pytest.raises(SystemExit):
        wireload.report({}, {("peaking", "ss"): 1.8}, limits)
