"""Detector bench figures."""

import pytest

from benches import ngrun, pfd


def measures(pulse=47e-12, offset=0.0, gain=1.0, flat=(), skew=0.5e-12, current=30e-6, leak=-0.2e-15):
    """Deck measures of a detector whose net pulse is offset + gain x, and offset alone at the flat offsets.
    The pump's charge in each cycle is the net pulse times current, plus leak."""
    found = {}
    for label, shift in pfd.OFFSETS.items():
        net = offset if shift in flat else offset + gain * shift
        found[f"q_{label}"] = net * 1e-12 * current + leak
        found[f"up_{label}"] = pulse + max(net, 0) * 1e-12
        found[f"dn_{label}"] = pulse - min(net, 0) * 1e-12
        found[f"reset_{label}"] = pulse + 20e-12
        found[f"net_{label}"] = net
    for side in ("up", "dn"):
        for edge in ("r", "f"):
            found[f"{side}skew{edge}_p0"] = skew
    return found


def test_figures_read_a_known_detector():
    result = pfd.figures(measures(pulse=47e-12, offset=0.3))
    assert result["pulse_ps"] == pytest.approx(47.15)
    assert result["reset_ps"] == pytest.approx(67)
    assert result["offset_ps"] == pytest.approx(0.3)
    assert result["gain_min"] == pytest.approx(1.0)
    assert result["dead_zone_ps"] == 0
    assert result["charge_gain_min"] == pytest.approx(1.0)
    assert result["charge_fc_per_ps"] == pytest.approx(0.030)


def test_pulse_is_the_mean_of_up_and_down():
    found = measures()
    found["up_p0"], found["dn_p0"] = 40e-12, 60e-12
    assert pfd.figures(found)["pulse_ps"] == pytest.approx(50)


def test_a_flat_response_near_zero_is_a_dead_zone():
    assert pfd.figures(measures(flat=(-1, 1)))["dead_zone_ps"] == 1
    assert pfd.figures(measures(flat=(-5, -1, 1, 5)))["dead_zone_ps"] == 5


def test_a_dead_zone_on_one_side_is_found_in_either_order():
    early, late = measures(flat=(-1,)), measures(flat=(1,))
    assert pfd.figures(early)["dead_zone_ps"] == pfd.figures(late)["dead_zone_ps"] == 1
    assert pfd.figures(early)["gain_min"] == pfd.figures(late)["gain_min"] == pytest.approx(0)
    assert pfd.figures(early)["charge_gain_min"] == pfd.figures(late)["charge_gain_min"] == pytest.approx(0)


def test_charge_gain_is_relative_to_the_wide_offsets():
    found = measures(current=30e-6)
    found["q_p5"] = found["q_p0"] + 5e-12 * 15e-6
    assert pfd.figures(found)["charge_gain_min"] == pytest.approx(0.5)
    assert pfd.figures(measures(current=60e-6))["charge_gain_min"] == pytest.approx(1.0)




def test_swapped_outputs_fail_on_the_charge():
    with pytest.raises(ValueError, match="charge falls"):
        pfd.figures(measures(gain=-1.0))


def test_swapped_pulse_measures_give_a_negative_gain():
    found = measures(gain=-1.0)
    found.update({name: value for name, value in measures().items() if name.startswith("q_")})
    result = pfd.figures(found)
    assert result["gain_min"] == pytest.approx(-1.0)
    assert result["dead_zone_ps"] == 5


def test_half_gain_is_seen():
    assert pfd.figures(measures(gain=2.0))["gain_min"] == pytest.approx(2.0)
    assert pfd.figures(measures(gain=0.4))["dead_zone_ps"] == 5


def test_skew_keeps_the_worst_sign_in_either_order():
    found = measures()
    found["upskewr_p0"], found["dnskewf_p0"] = 3e-12, -4e-12
    assert pfd.figures(found)["skew_ps"] == pytest.approx(-4)
    found["upskewr_p0"], found["dnskewf_p0"] = -4e-12, 3e-12
    assert pfd.figures(found)["skew_ps"] == pytest.approx(-4)


def test_a_missing_measure_fails():
    found = measures()
    del found["net_p1"]
    with pytest.raises(ValueError, match="net_p1"):
        pfd.figures(found)


def test_a_garbled_log_fails():
    text = "\n".join(f"{name} = {value:.6e}" for name, value in measures().items())
    text = text.replace("up_p0 = ", "up_p0 = failed ")
    with pytest.raises(ValueError, match="up_p0"):
        pfd.figures(ngrun.measures(text))
