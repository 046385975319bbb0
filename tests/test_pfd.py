"""Detector bench figures."""

import numpy as np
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


# Switching deck

UP_EDGE, DN_EDGE, PULSE_EDGE = 13.05e-9, 16.55e-9, 21.05e-9
OFFSET = 500e-12
VDD = 0.7


def ramp(time, at, rising):
    """A 10 ps gate edge centred on at."""
    share = np.clip((time - at + 5e-12) / 10e-12, 0, 1)
    return VDD * (share if rising else 1 - share)


def gate(time, spans):
    """A gate that is high over each (start, stop)."""
    return sum(ramp(time, start, True) - ramp(time, stop, True) for start, stop in spans)


def switching_wave(up_tau=5e-12, dn_tau=8e-12, up_pulse=48e-12, dn_pulse=49e-12, iup=36e-6, idn=38e-6,
                   overshoot=0.0, spike_tau=4e-12):
    """Deck columns of a pump whose sources rise as 1 - exp(-t / tau) from their gate edges, with an optional
    overshoot that decays with spike_tau."""
    time = np.arange(0, 23.5e-9, 0.5e-12)
    up = gate(time, [(UP_EDGE, UP_EDGE + OFFSET + 50e-12), (DN_EDGE + OFFSET, DN_EDGE + OFFSET + 50e-12),
                     (PULSE_EDGE, PULSE_EDGE + up_pulse)])
    dn = gate(time, [(UP_EDGE + OFFSET, UP_EDGE + OFFSET + 50e-12), (DN_EDGE, DN_EDGE + OFFSET + 50e-12),
                     (PULSE_EDGE, PULSE_EDGE + dn_pulse)])
    current = np.zeros_like(time)
    for edge, tau, full in ((UP_EDGE, up_tau, iup), (DN_EDGE, dn_tau, -idn)):
        after = (time >= edge) & (time < edge + OFFSET)
        elapsed = time[after] - edge
        current[after] = full * (1 - np.exp(-elapsed / tau) + overshoot * np.exp(-elapsed / spike_tau))
    return {"time": time, "v(up)": up, "v(up_b)": VDD - up, "v(dn)": dn, "v(dn_b)": VDD - dn, "i(vctrl)": current}


def test_switching_reads_known_sources():
    result = pfd.switching_figures(switching_wave(), VDD)
    assert result["up_switching_ps"] == pytest.approx(5 * np.log(10), abs=0.05)
    assert result["dn_switching_ps"] == pytest.approx(8 * np.log(10), abs=0.05)
    assert result["switching_ps"] == pytest.approx(8 * np.log(10), abs=0.05)
    assert result["pulse_ps"] == pytest.approx(48.5, abs=0.05)
    assert result["switching_margin_ps"] == pytest.approx(48 - 8 * np.log(10), abs=0.1)
    assert result["iup_ua"] == pytest.approx(36, rel=1e-3)
    assert result["idn_ua"] == pytest.approx(38, rel=1e-3)


def test_a_doubled_time_constant_doubles_the_switching():
    single = pfd.switching_figures(switching_wave(up_tau=6e-12, dn_tau=3e-12), VDD)["switching_ps"]
    double = pfd.switching_figures(switching_wave(up_tau=12e-12, dn_tau=3e-12), VDD)["switching_ps"]
    assert double == pytest.approx(2 * single, rel=0.01)


def test_the_slower_source_is_taken_in_either_order():
    first = pfd.switching_figures(switching_wave(up_tau=5e-12, dn_tau=10e-12), VDD)
    second = pfd.switching_figures(switching_wave(up_tau=10e-12, dn_tau=5e-12), VDD)
    assert first["switching_ps"] == pytest.approx(10 * np.log(10), abs=0.05)
    assert second["switching_ps"] == pytest.approx(10 * np.log(10), abs=0.05)
    assert first["up_switching_ps"] == pytest.approx(second["dn_switching_ps"], abs=0.05)


def test_the_margin_takes_the_shorter_pulse_in_either_order():
    first = pfd.switching_figures(switching_wave(up_pulse=40e-12, dn_pulse=60e-12), VDD)
    second = pfd.switching_figures(switching_wave(up_pulse=60e-12, dn_pulse=40e-12), VDD)
    for result in (first, second):
        assert result["pulse_ps"] == pytest.approx(50, abs=0.05)
        assert result["switching_margin_ps"] == pytest.approx(40 - 8 * np.log(10), abs=0.1)


def test_an_overshoot_counts_until_it_decays():
    result = pfd.switching_figures(switching_wave(up_tau=1e-12, overshoot=0.5, spike_tau=10e-12), VDD)
    assert result["up_switching_ps"] == pytest.approx(10 * np.log(5), abs=0.2)


def test_a_current_of_the_wrong_sign_fails():
    wave = switching_wave()
    wave["i(vctrl)"] = -wave["i(vctrl)"]
    with pytest.raises(ValueError, match="not a positive current"):
        pfd.switching_figures(wave, VDD)


def test_swapped_gates_fail():
    wave = switching_wave()
    wave["v(up_b)"], wave["v(dn)"] = wave["v(dn)"], wave["v(up_b)"]
    with pytest.raises(ValueError):
        pfd.switching_figures(wave, VDD)


def test_a_source_that_does_not_settle_fails():
    with pytest.raises(ValueError, match="not settled"):
        pfd.switching_figures(switching_wave(dn_tau=300e-12), VDD)


def test_a_source_already_on_at_its_edge_fails():
    wave = switching_wave()
    cycle = (wave["time"] > 12.5e-9) & (wave["time"] < UP_EDGE + OFFSET)
    wave["i(vctrl)"][cycle] = 36e-6
    with pytest.raises(ValueError, match="already within"):
        pfd.switching_figures(wave, VDD)


def write_wave(path, wave, names=pfd.SWITCHING_COLUMNS):
    rows = np.column_stack([wave[name] for name in pfd.SWITCHING_COLUMNS])
    body = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
    path.write_text(" ".join(names) + "\n" + body + "\n")
    return path


def test_the_switching_file_reads_back(tmp_path):
    wave = switching_wave()
    found = pfd.read_switching(write_wave(tmp_path / "switch.txt", wave))
    assert pfd.switching_figures(found, VDD)["dn_switching_ps"] == pytest.approx(8 * np.log(10), abs=0.05)


def test_a_missing_or_garbled_switching_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not written"):
        pfd.read_switching(tmp_path / "absent.txt")
    names = ["time", "v(up)", "v(up_b)", "v(dn)", "v(dn_b)", "v(vctrl)"]
    with pytest.raises(ValueError, match="columns"):
        pfd.read_switching(write_wave(tmp_path / "named.txt", switching_wave(), names))
    garbled = write_wave(tmp_path / "garbled.txt", switching_wave())
    garbled.write_text(garbled.read_text().replace("\n", "\nfailed\n", 1))
    with pytest.raises(ValueError, match="not numbers"):
        pfd.read_switching(garbled)
