"""Tracking DAC mismatch figures."""

import numpy as np
import pytest

from benches import trk_mismatch

NETLIST = """* two cells
.subckt bias vdd vss
Nb1 a b vss vss nmos_lvt nfin=2 l=20n $ not a ring device
.ends bias
.subckt vco vdd vss
Nrefp2 vbpr vbpr rp1 vdd pmos_lvt nfin=28 l=20n $ series half
Nseg7 vbpr ensoft sg7 vss nmos_lvt nfin=1 l=20n
Rsoft enr ensoft 1e4
.ends vco
"""


def test_only_ring_devices_take_offsets():
    _, found = trk_mismatch.devices(NETLIST)
    assert [name for _, name in found] == ["Nrefp2", "Nseg7"]


def test_offsets_go_ahead_of_the_comment():
    text = trk_mismatch.with_offsets(NETLIST, [0.004, -0.002])
    assert "Nrefp2 vbpr vbpr rp1 vdd pmos_lvt nfin=28 l=20n delvtrand=4.000000e-03 $ series half" in text
    assert "Nseg7 vbpr ensoft sg7 vss nmos_lvt nfin=1 l=20n delvtrand=-2.000000e-03\n" in text
    assert "Nb1 a b vss vss nmos_lvt nfin=2 l=20n $" in text


def test_a_wrong_offset_count_fails():
    with pytest.raises(trk_mismatch.ngrun.SimulationFailed):
        trk_mismatch.with_offsets(NETLIST, [0.001])


def test_seeds_repeat_and_have_the_project_sigma():
    assert np.array_equal(trk_mismatch.seeded(3, 50), trk_mismatch.seeded(3, 50))
    assert not np.array_equal(trk_mismatch.seeded(3, 50), trk_mismatch.seeded(4, 50))
    assert np.std(trk_mismatch.seeded(1, 4000)) == pytest.approx(6.7e-3, rel=0.05)


def test_deck_sets_each_code_before_its_operating_point():
    text = trk_mismatch.deck(0.7, codes=(127, 128))
    first, second = text.split("print iref_127")
    assert "alter vtrk3 dc=0.7" in first and "alter vtseg6 dc=0.7" in first and "alter vtseg7 dc=0" in first
    assert "alter vtrk3 dc=0" in second and "alter vtseg7 dc=0.7" in second and "alter vtseg8 dc=0" in second
    assert text.count("\nop\n") == 2
    assert "-@n.xvco.nrefp2[ids]" in text


def test_currents_are_read_and_a_missing_code_fails():
    log = "iref_127 = 1.80e-04\niref_128 = 1.805e-04\n"
    assert trk_mismatch.currents(log, codes=(127, 128)) == pytest.approx([1.8e-4, 1.805e-4])
    with pytest.raises(trk_mismatch.ngrun.SimulationFailed):
        trk_mismatch.currents(log, codes=(127, 128, 129))
    with pytest.raises(trk_mismatch.ngrun.SimulationFailed):
        trk_mismatch.currents("iref_127 = -1e-4\niref_128 = 1e-4\n", codes=(127, 128))


def test_steps_are_taken_against_code_128():
    steps = trk_mismatch.steps_pct(np.array([99.0, 100.0, 100.5]), codes=(127, 128, 129))
    assert steps == pytest.approx([1.0, 0.5])


def test_reversals_and_extremes_name_sample_and_code():
    codes = (126, 127, 128, 129)
    rows = [(1, np.array([0.3, 0.4, 0.2])), (2, np.array([0.3, -0.05, 0.7]))]
    assert trk_mismatch.reversals(rows, codes) == [(2, 127, -0.05)]
    assert trk_mismatch.summary(rows, codes) == ((0.7, 2, 128), (-0.05, 2, 127))


def test_the_ring_has_the_diode_and_probe_devices():
    text = (trk_mismatch.ngrun.ROOT / "circuits" / "vco.sp").read_text()
    _, found = trk_mismatch.devices(text)
    names = {name.lower() for _, name in found}
    assert trk_mismatch.DIODE in names
    assert trk_mismatch.PROBE[0].lower() in names
