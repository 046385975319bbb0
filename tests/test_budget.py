"""Noise budget measures."""

import math

import numpy as np
import pytest

from benches import budget
from model.loop import Loop

OUTPUT = budget.OUTPUT_HZ


# Jitter integration

def test_flat_phase_noise_integrates_to_its_area():
    f = np.logspace(4, 8, 401)
    level = 1e-16
    expected = math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * OUTPUT) * 1e12
    assert budget.jitter_ps(f, np.full_like(f, level)) == pytest.approx(expected, rel=1e-3)


def test_random_walk_phase_noise_has_its_closed_form():
    # S_phi = a / f^2 integrates to a (1/f1 - 1/f2)
    f = np.logspace(4, 8, 2001)
    a = 1e-4
    expected = math.sqrt(a * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * OUTPUT) * 1e12
    assert budget.jitter_ps(f, a / f ** 2) == pytest.approx(expected, rel=1e-3)


def test_integration_keeps_to_the_band():
    f = np.logspace(3, 9, 601)
    inside = budget.jitter_ps(f, np.full_like(f, 1e-16))
    assert inside == pytest.approx(math.sqrt(1e-16 * (1e8 - 1e4)) / (2 * math.pi * OUTPUT) * 1e12, rel=1e-3)


@pytest.mark.parametrize("bad", ["short", "negative", "nan", "falling", "narrow"])
def test_integration_refuses_bad_input(bad):
    f = np.logspace(4, 8, 101)
    s = np.full_like(f, 1e-16)
    if bad == "short":
        s = s[:-1]
    elif bad == "negative":
        s[5] = -1e-16
    elif bad == "nan":
        s[5] = np.nan
    elif bad == "falling":
        f = f[::-1]
    elif bad == "narrow":
        f = np.logspace(5, 8, 101)
    with pytest.raises(budget.BudgetError):
        budget.jitter_ps(f, s)


# Impulse sensitivity from a phase record

def synthetic_edges(gamma, kicks, period=1 / 3e9, start=0.0, count=2000, drift=0.0):
    """Rising crossings of a ring of the given period that each kick shifts by gamma(phase) times its charge.
    With drift the period grows by that share every cycle."""
    edges, shift, index = [], 0.0, 0
    pending = list(kicks)
    for cycle in range(count):
        nominal = start + cycle * period * (1 + drift * cycle / 2)
        while pending and pending[0][0] < nominal - shift * period / (2 * math.pi):
            time, _, charge = pending.pop(0)
            phase = ((time - (start - shift * period / (2 * math.pi))) / period) % 1.0
            shift += gamma(phase) * charge
        edges.append(nominal - shift * period / (2 * math.pi))
        index += 1
    return np.array(edges)


def test_isf_comes_back_from_a_known_record():
    period = 1 / 3e9
    gamma = lambda phase: 4e12 * math.sin(2 * math.pi * phase) + 1e12
    _, kicks = budget.kick_plan(period, phases=24, check=6)
    edges = synthetic_edges(gamma, kicks, period)
    found_period, phases, shifts = budget.phase_shifts(edges, kicks, budget.CLEAN_FROM)
    assert found_period == pytest.approx(period, rel=1e-6)
    table = budget.isf_table(phases, shifts, kicks, "a2")
    assert table[0].size == 24
    assert np.ptp(table[0]) > 0.9
    expected = np.array([gamma(phase) for phase in table[0]])
    assert np.allclose(table[1], expected, rtol=0, atol=1e10)
    # linear record, so the larger kicks agree within the table's interpolation
    assert budget.linearity(budget.isf_table(phases, shifts, kicks, "a1"), phases, shifts, kicks) < 0.01


def test_an_earlier_crossing_is_a_phase_advance():
    period = 1 / 3e9
    _, kicks = budget.kick_plan(period, phases=8, check=2)
    edges = synthetic_edges(lambda phase: 5e12, kicks, period)
    _, _, shifts = budget.phase_shifts(edges, kicks, budget.CLEAN_FROM)
    assert np.all(shifts > 0)
    assert shifts[0] == pytest.approx(5e12 * budget.KICK_CHARGE, rel=1e-6)


def test_a_slow_drift_of_the_period_is_not_read_as_a_shift():
    # 0.04 ps over 300 cycles, as the ss kick run shows
    period = 1 / 3e9
    _, kicks = budget.kick_plan(period, phases=24, check=6)
    edges = synthetic_edges(lambda phase: 5e12, kicks, period, drift=0.04e-12 / period / 300)
    _, _, shifts = budget.phase_shifts(edges, kicks, budget.CLEAN_FROM)
    charges = np.array([kick[2] for kick in kicks])
    assert shifts / charges == pytest.approx(np.full(len(kicks), 5e12), rel=0.01)


def test_phase_is_measured_from_the_crossing():
    period = 1 / 3e9
    start = 0.1e-12
    kicks = [(budget.KICK_START + start + 0.25 * period, "a1", 1e-15),
             (budget.KICK_START + start + 5.6 * period, "a1", 1e-15)]
    edges = synthetic_edges(lambda phase: 0.0, kicks, period, start=start)
    _, phases, _ = budget.phase_shifts(edges, kicks, budget.CLEAN_FROM)
    assert phases == pytest.approx([0.25, 0.6], abs=1e-6)


def test_isf_needs_settled_crossings():
    period = 1 / 3e9
    edges = np.arange(0, 40) * period
    kicks = [(3e-9, "a1", 1e-15), (3e-9 + 1.2 * period, "a2", 1e-15)]
    with pytest.raises(budget.BudgetError):
        budget.phase_shifts(edges, kicks, budget.CLEAN_FROM)


def test_isf_needs_clean_cycles_and_kicks():
    period = 1 / 3e9
    with pytest.raises(budget.BudgetError):
        budget.phase_shifts(np.arange(0, 5) * period, [(1e-9, "a1", 1e-15)], 0.0)
    with pytest.raises(budget.BudgetError):
        budget.phase_shifts(np.arange(0, 50) * period, [], 0.0)


# Ring phase noise from the ISF

def test_white_noise_through_a_flat_isf():
    f = np.array([1e5, 1e6])
    gammas = {"a1": np.full(8, 2e12)}
    white = {"a1": np.full(8, 1e-22)}
    s, rate, _ = budget.ring_phase_noise(f, gammas, white, {"a1": {}})
    assert rate == pytest.approx(4e24 * 1e-22)
    assert s == pytest.approx(rate / (2 * math.pi * f) ** 2)


def test_flicker_of_a_device_cancels_over_an_odd_isf_but_not_across_devices():
    f = np.array([1e6])
    phase = (np.arange(16) + 0.5) / 16
    gammas = {"a1": 1e12 * np.sign(np.sin(2 * math.pi * phase))}
    white = {"a1": np.zeros(16)}
    # one device noisy all cycle: its flicker cancels; two devices each noisy on one half: they do not
    one = {"a1": {"n.x.n1": np.full(16, 1e-12)}}
    _, _, flicker_one = budget.ring_phase_noise(f, gammas, white, one)
    assert flicker_one == pytest.approx(0.0, abs=1e-20)
    halves = {"a1": {"n.x.n1": np.where(phase < 0.5, 1e-12, 0.0), "n.x.p1": np.where(phase < 0.5, 0.0, 1e-12)}}
    _, _, flicker_two = budget.ring_phase_noise(f, gammas, white, halves)
    assert flicker_two == pytest.approx(2 * (0.5 * 1e12 * 1e-6) ** 2)


# Loop shaping

def known_loop():
    return Loop(icp=100e-6, kvco=1e9, ratio=12, r=3.43e3, c1=20e-12)


def test_known_second_order_loop_shapes_both_ways():
    loop = known_loop()
    assert loop.natural_frequency == pytest.approx(3.25e6, rel=0.01)
    assert loop.damping == pytest.approx(0.70, abs=0.01)
    f = np.array([1e3, 3.25e6, 1e9])
    closed, high = budget.shaped(loop, f)
    assert closed[0] == pytest.approx(1.0, abs=1e-6)
    assert high[0] == pytest.approx((f[0] / loop.natural_frequency) ** 4, rel=0.01)
    assert closed[2] < 1e-4
    assert high[2] == pytest.approx(1.0, rel=1e-3)
    # at fn, |H|^2 = (1 + 4 z^2) / (4 z^2) and |1 - H|^2 = 1 / (4 z^2) for the second-order loop
    zeta = loop.damping
    assert closed[1] == pytest.approx((1 + 4 * zeta ** 2) / (4 * zeta ** 2), rel=1e-3)
    assert high[1] == pytest.approx(1 / (4 * zeta ** 2), rel=1e-3)


def test_filter_resistor_reaches_vctrl_through_the_c2_pole():
    loop = Loop(icp=27e-6, kvco=1.2e9, ratio=12, r=10e3, c1=36e-12, c2=4e-12)
    gain = budget.filter_noise_gain(loop, np.array([1.0, 1e12]))
    assert abs(gain[0]) == pytest.approx(0.9, rel=1e-6)
    assert abs(gain[1]) < 1e-3


# Edge jitter

def test_stage_jitter_from_noise_current_and_slew():
    # 1e-22 A^2/Hz, 50 uA into 10 fF at 0.7 V: 70 ps to half supply, sqrt(0.5e-22 x 70e-12) / 50e-6
    expected = math.sqrt(0.5e-22 * 70e-12) / 50e-6
    assert budget.stage_jitter(1e-22, 50e-6, 10e-15, 0.7) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(budget.BudgetError):
        budget.stage_jitter(1e-22, 0.0, 10e-15, 0.7)


def test_the_weaker_edge_sets_the_drive_in_either_order():
    assert budget.weaker_drive({"rise_current": 30e-6, "fall_current": 50e-6}) == 30e-6
    assert budget.weaker_drive({"rise_current": 50e-6, "fall_current": 30e-6}) == 30e-6
    with pytest.raises(budget.BudgetError):
        budget.weaker_drive({"rise_current": 0.0, "fall_current": 30e-6})


def test_edge_jitter_spreads_flat_to_half_the_rate():
    f = np.logspace(4, 8, 101)
    s = budget.edge_phase_noise(f, 1e-15, 250e6)
    total = (2 * math.pi * OUTPUT * 1e-15) ** 2
    assert s[0] * 125e6 == pytest.approx(total, rel=1e-9)


# Netlists and noise files

VCO = """* ring
.subckt vco vdd vss vctrl vco_en ring_fast band0 band1 band2 band3 band4 out
Nref vbp vbp vdd vdd pmos_lvt nfin=2 l=20n $ bias
Nhead vtop vbp vdd vdd pmos_lvt nfin=4 l=20n $ head
Nrp a2 a1 vtop vtop pmos_lvt nfin=4 l=20n $ stage
Nrn a2 a1 vss vss nmos_lvt nfin=4 l=20n $ stage
Nsw a1 bandr0 pl10 vss nmos_lvt nfin=2 l=20n $ switch
Cb pl10 vss {1f*cscale}
Ctop vtop vss {1p*cscale}
.ends vco
"""


def test_ring_splits_at_its_supply_node():
    text = budget.split_ring(VCO)
    core = text.split(".subckt ring_head")[0]
    head = text.split(".subckt ring_head")[1]
    assert "Nrp" in core and "Nsw" in core and "Cb" in core
    assert "Nhead" in head and "Nref" in head and "Ctop" in head
    assert "Nrp" not in head


def test_stage_fins_come_from_the_netlist():
    assert budget.fins(VCO, "vco", "nrp") == 4
    assert budget.fins(VCO, "vco", "nref") == 2
    with pytest.raises(budget.BudgetError):
        budget.fins(VCO, "vco", "ntap")
    with pytest.raises(budget.BudgetError):
        budget.fins(VCO, "outbuf", "nn1")


def test_ring_split_refuses_a_second_shared_node():
    with pytest.raises(budget.BudgetError):
        budget.split_ring(VCO.replace("Nhead vtop vbp", "Nhead a1 vbp"))
    with pytest.raises(budget.BudgetError):
        budget.split_ring(VCO.replace("Cb pl10 vss", "Xb pl10 vss"))
    with pytest.raises(budget.BudgetError):
        budget.split_ring("* nothing\n")


RAW = """Title: test
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.x.n1\tvoltage-density
\t3\tonoise_n.x.n1_1overf\tvoltage-density
\t4\tonoise_r.x.r1\tvoltage-density
Values:
 0\t1e4
\t5e-12
\t4e-12
\t3e-12
\t3e-12
 1\t1e6
\t3.2e-12
\t1.1e-12
\t3e-13
\t3e-12
"""


def test_noise_file_splits_white_and_flicker(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    parts = budget.split_noise(budget.read_raw(path), white_at=1e6, flicker_at=1e4)
    white, flicker = parts["n.x.n1"]
    assert white == pytest.approx(1.1e-12 ** 2 - 3e-13 ** 2)
    assert flicker == pytest.approx(3e-12 ** 2 * 1e4)
    assert parts["r.x.r1"] == (pytest.approx(9e-24), 0.0)


@pytest.mark.parametrize("damage", ["missing", "truncated", "no spectrum", "not raw"])
def test_noise_file_refuses_damage(tmp_path, damage):
    path = tmp_path / "noise.raw"
    if damage == "truncated":
        path.write_text(RAW.rsplit("\n", 3)[0])
    elif damage == "no spectrum":
        path.write_text(RAW.replace("onoise_spectrum", "inoise_spectrum"))
    elif damage == "not raw":
        path.write_text("garbage\n1 2 3\n")
    with pytest.raises(budget.BudgetError):
        budget.read_raw(path)


@pytest.mark.parametrize("damage", ["missing", "short", "columns", "nan"])
def test_waveform_file_refuses_damage(tmp_path, damage):
    path = tmp_path / "wave.txt"
    time_axis = np.linspace(0, 1e-9, 200)
    data = np.column_stack([time_axis, np.sin(time_axis * 1e10), time_axis, np.cos(time_axis * 1e10)])
    if damage == "short":
        data = data[:20]
    elif damage == "columns":
        data = data[:, :3]
    elif damage == "nan":
        data[50, 1] = np.nan
    if damage != "missing":
        np.savetxt(path, data)
    with pytest.raises(budget.BudgetError):
        budget.read_table(path, 2)


def test_waveform_file_reads_its_columns(tmp_path):
    path = tmp_path / "wave.txt"
    time_axis = np.linspace(0, 1e-9, 200)
    np.savetxt(path, np.column_stack([time_axis, 2 * time_axis, time_axis, 3 * time_axis]))
    found, (first, second) = budget.read_table(path, 2)
    assert first[-1] == pytest.approx(2e-9) and second[-1] == pytest.approx(3e-9)


# Ring heads: supply, filtered bias and the tracking DAC

def head_noise(powers):
    vectors = {"frequency": np.array([1e3, 1e6]), "onoise_spectrum": np.array([1.0, 1.0])}
    for device, power in powers.items():
        vectors[f"onoise_n.xhead.{device}"] = np.sqrt(np.array([power, power]))
    return vectors


HEAD_POWERS = {"nrefp1": 1.0, "nfix1": 2.0, "nbit0": 4.0, "nseg3": 8.0, "ntsw3": 16.0, "nhf1": 32.0, "nvn1": 64.0}


def test_head_groups_put_the_dac_in_the_filtered_bias():
    (_, supply), (_, bias), (_, dac) = budget.head_groups(head_noise(HEAD_POWERS), head_noise(HEAD_POWERS))
    assert supply[0] == pytest.approx(96.0)
    assert bias[0] == pytest.approx(31.0)
    assert dac[0] == pytest.approx(30.0)


@pytest.mark.parametrize("gone", ["nfix1", "nbit0", "nseg3", "ntsw3"])
def test_head_groups_need_every_part_of_the_dac(gone):
    powers = {device: power for device, power in HEAD_POWERS.items() if device != gone}
    with pytest.raises(budget.BudgetError):
        budget.head_groups(head_noise(powers), head_noise(powers))


def test_ring_head_takes_the_code_lines():
    head = budget.split_ring(VCO).split(".subckt ring_head")[1].split("\n")[0].split()
    assert head[:7] == ["vdd", "vss", "vctrl", "vco_en", "ring_fast", "vtop", "vbp"]
    assert head[7:] == [f"trk{bit}" for bit in range(4)] + [f"tseg{segment}" for segment in range(15)]


def test_ring_split_reads_continued_lines():
    continued = VCO.replace("band4 out\n", "band4\n+ trk0 trk1 trk2 trk3 out\n").replace(
        "Nhead vtop vbp vdd vdd pmos_lvt nfin=4", "Nhead vtop vbp vdd vdd\n+ pmos_lvt nfin=4")
    text = budget.split_ring(continued)
    head = text.split(".subckt ring_head")[1]
    assert "Nhead vtop vbp vdd vdd  pmos_lvt nfin=4 l=20n" in head and "\n+" not in text
