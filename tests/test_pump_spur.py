"""Reference spur figures."""

import math

import numpy as np
import pytest

from benches import pump

FREF = 250e6
PERIOD = 1 / FREF


def uneven_axis(stop, seed=1):
    """A rising time axis with uneven steps, as a transient writes it."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 6e-12, int(stop / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# spur from the ripple

def test_spur_of_a_known_ripple():
    # 1.5 GHz/V times 10 uV over 2 x 250 MHz is 3e-5, or -90.46 dBc
    assert pump.spur_dbc(1.5e9, 10e-6, FREF) == pytest.approx(20 * math.log10(3e-5), abs=1e-9)
    assert pump.spur_dbc(1.5e9, 10e-6, FREF) == pytest.approx(-90.458, abs=1e-3)


def test_spur_rises_6_db_for_twice_the_ripple_or_gain():
    base = pump.spur_dbc(1.5e9, 10e-6, FREF)
    assert pump.spur_dbc(1.5e9, 20e-6, FREF) - base == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur_dbc(3.0e9, 10e-6, FREF) - base == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur_dbc(1.5e9, 10e-6, 2 * FREF) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, ripple", [(-1.5e9, 10e-6), (1.5e9, 0.0), (1.5e9, float("nan")), (None, 10e-6)])
def test_spur_needs_a_positive_gain_and_ripple(kvco, ripple):
    with pytest.raises(pump.MeasureError):
        pump.spur_dbc(kvco, ripple, FREF)


# ripple at the reference

def test_ripple_of_a_sine_on_a_drift():
    time = uneven_axis(10e-9)
    value = 0.35 + 1e4 * time + 12e-6 * np.cos(2 * np.pi * FREF * time + 0.7) + 6e-6 * np.cos(4 * np.pi * FREF * time)
    assert pump.ripple_amplitude(time, value, FREF, 1e-9, 1e-9 + PERIOD) == pytest.approx(12e-6, rel=0.01)
    assert pump.ripple_amplitude(time, value, FREF, 1e-9, 1e-9 + 2 * PERIOD) == pytest.approx(12e-6, rel=0.01)


def test_ripple_ignores_the_second_harmonic():
    time = uneven_axis(6e-9)
    value = 0.35 + 12e-6 * np.sin(4 * np.pi * FREF * time)
    assert pump.ripple_amplitude(time, value, FREF, 1e-9, 1e-9 + PERIOD) < 0.2e-6


@pytest.mark.parametrize("place", [0.1, 0.45, 0.8])
def test_ripple_of_a_charge_staircase_wherever_the_step_falls(place):
    # One pump pulse a cycle steps the control by h, whose sawtooth carries h / pi at the reference.
    time = uneven_axis(10e-9)
    height = 30e-6
    value = 0.35 + height * np.floor(time / PERIOD - place + 1)
    start = 1e-9
    assert pump.ripple_amplitude(time, value, FREF, start, start + PERIOD) == pytest.approx(height / math.pi, rel=0.01)


@pytest.mark.parametrize("change", ["empty", "nan", "falling", "short window", "outside", "part period"])
def test_ripple_from_a_bad_waveform_fails(change):
    time = uneven_axis(10e-9)
    value = 0.35 + 12e-6 * np.cos(2 * np.pi * FREF * time)
    start, stop = 1e-9, 1e-9 + PERIOD
    if change == "empty":
        time, value = np.array([]), np.array([])
    elif change == "nan":
        value[len(value) // 2] = np.nan
    elif change == "falling":
        time = time[::-1]
    elif change == "short window":
        stop = start
    elif change == "outside":
        start, stop = 8e-9, 8e-9 + PERIOD
    elif change == "part period":
        stop = start + 0.75 * PERIOD
    with pytest.raises(pump.MeasureError):
        pump.ripple_amplitude(time, value, FREF, start, stop)


def test_net_charge_of_a_known_pulse():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 1.05e-9), 2e-6, 0.0)
    assert pump.net_charge(time, current, 0.25e-9, 4e-9) == pytest.approx(0.1e-15, rel=0.03)
    with pytest.raises(pump.MeasureError):
        pump.net_charge(time, np.full_like(time, np.nan), 0.25e-9, 4e-9)


# worst of the samples

def test_worst_is_the_largest_spur_in_either_order():
    assert pump.worst({"nominal": -90.0, "seed 1": -80.5}) == ("seed 1", -80.5)
    assert pump.worst({"seed 1": -80.5, "nominal": -90.0}) == ("seed 1", -80.5)
    assert pump.worst({"nominal": -80.5, "seed 1": -90.0}) == ("nominal", -80.5)


@pytest.mark.parametrize("figures", [{}, {"nominal": -90.0, "seed 1": float("nan")},
                                     {"nominal": -90.0, "seed 1": None}])
def test_worst_of_missing_or_garbled_figures_fails(figures):
    with pytest.raises(pump.MeasureError):
        pump.worst(figures)


# waveform file

GOOD = "time v(vctrl) i(vq)\n" + "\n".join(f"{k * 1e-11:.6e} 3.5e-01 {1e-9 * k:.3e}" for k in range(40)) + "\n"


def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "pump.txt"
    path.write_text(GOOD)
    time, vctrl, current = pump.read_waveform(path)
    assert time.size == 40 and vctrl[3] == pytest.approx(0.35) and current[2] == pytest.approx(2e-9)


@pytest.mark.parametrize("text", ["", "time v(vctrl)\n0 0.35\n", GOOD.replace("i(vq)", "i(vx)"),
                                  GOOD.replace("3.5e-01", "3.5e-01 junk", 1), "time v(vctrl) i(vq)\n0 0.35 0\n"])
def test_bad_waveform_file_fails(tmp_path, text):
    path = tmp_path / "pump.txt"
    path.write_text(text)
    with pytest.raises(pump.MeasureError):
        pump.read_waveform(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(pump.MeasureError):
        pump.read_waveform(tmp_path / "pump.txt")


# threshold offsets

BLOCKS = [
    ".subckt cp vdd vss a b\nNc1 a b vss vss nmos_lvt nfin=8 l=20n $ unit\nNc2 a b vdd vdd pmos_lvt nfin=8 l=20n\n"
    "Rc a vss {1k*rscale}\n.ends cp\n",
    ".subckt vco vdd vss a\nNv1 a a vss vss nmos_lvt nfin=4 l=20n\n.ends vco\n",
    ".subckt bias vdd vss a\nNb1 a a vss vss nmos_lvt nfin=2 l=20n $ unit\n.ends bias\n",
    ".subckt pfd vdd vss a\nNp1 a a vss vss nmos_lvt nfin=1 l=20n\n.ends pfd\n",
    ".subckt track vdd vss a\nNt1 a a vss vss nmos_lvt nfin=1 l=20n\nNt2 a a vdd vdd pmos_lvt nfin=1 l=20n\n"
    ".ends track\n",
]
NETLIST = "".join(BLOCKS)


def offsets(text):
    lines = [line for line in text.split("\n") if "delvtrand=" in line]
    return {line.split()[0]: float(line.split("delvtrand=")[1].split()[0]) for line in lines}


def test_offsets_go_on_the_listed_cells_only_and_before_the_comment():
    text, count, largest = pump.with_offsets(NETLIST, 3)
    drawn = offsets(text)
    assert count == 6 and sorted(drawn) == ["Nb1", "Nc1", "Nc2", "Np1", "Nt1", "Nt2"]
    assert "delvtrand" not in text.split("Nv1")[1].split("\n")[0]
    assert "Nc1 a b vss vss nmos_lvt nfin=8 l=20n delvtrand=" in text and text.count("$ unit") == 2
    assert largest == pytest.approx(max(abs(value) for value in drawn.values()))


def test_offsets_do_not_follow_the_order_of_the_cells():
    reordered = "".join([BLOCKS[4], BLOCKS[3], BLOCKS[1], BLOCKS[0], BLOCKS[2]])
    first, second = offsets(pump.with_offsets(NETLIST, 5)[0]), offsets(pump.with_offsets(reordered, 5)[0])
    assert first == second
    assert first != offsets(pump.with_offsets(NETLIST, 6)[0])


def test_offsets_are_drawn_at_the_stated_sigma():
    many = "".join(f".subckt {cell} a\n" + "".join(f"N{cell}{k} a a 0 0 nmos_lvt nfin=1 l=20n\n" for k in range(400))
                   + f".ends {cell}\n" for cell in pump.CELLS)
    values = np.array(list(offsets(pump.with_offsets(many, 1)[0]).values()))
    assert values.size == 1600 and np.std(values) == pytest.approx(6.7e-3, rel=0.08)


def test_offsets_need_every_cell():
    with pytest.raises(SystemExit):
        pump.with_offsets("".join(BLOCKS[:3]), 1)
    with pytest.raises(SystemExit):
        pump.with_offsets("".join(BLOCKS[:4]), 1)


def test_window_comparators_leave_the_other_cells_offsets_as_drawn_without_them(monkeypatch):
    drawn = offsets(pump.with_offsets(NETLIST, 4)[0])
    monkeypatch.setattr(pump, "CELLS", ("bias", "pfd", "cp"))
    without = offsets(pump.with_offsets("".join(BLOCKS[:4]), 4)[0])
    assert sorted(without) == ["Nb1", "Nc1", "Nc2", "Np1"]
    assert all(drawn[name] == value for name, value in without.items())


# operating point from the ring

def ring_of(scale):
    return lambda band: scale / (1 + 0.05 * band)


def logic_search(frequency_of, target=96):
    """The logic's binary search with the sixth step, on a synthetic ring."""
    chosen = 0
    for bit in (16, 8, 4, 2, 1):
        if pump.search_count(frequency_of(chosen + bit)) >= target:
            chosen += bit
    if chosen < 31 and abs(pump.search_count(frequency_of(chosen + 1)) - target) < abs(
            pump.search_count(frequency_of(chosen)) - target):
        chosen += 1
    return chosen


# At 4.62 and 4.75 GHz the sixth step moves to the slower neighbour, at 4.7 GHz it stays.
@pytest.mark.parametrize("scale, expected", [(4.62e9, 11), (4.7e9, 11), (4.75e9, 12)])
@pytest.mark.parametrize("start", [0, 8, 11, 12, 20, 31])
def test_band_is_the_logic_search_from_any_start(scale, expected, start):
    band, _ = pump.choose_band(ring_of(scale), start)
    assert band == logic_search(ring_of(scale)) == expected


def test_band_search_fails_when_no_band_is_fast_enough():
    with pytest.raises(pump.MeasureError):
        pump.choose_band(lambda band: 2.0e9, 5)


def test_trim_code_from_the_gain_taps():
    # 2.8251 and 3.1179 GHz count 361 and 399 over 128 cycles at modulus 4
    assert pump.trim_code(2.8251e9, 3.1179e9) == (3, 38)
    # 270.75 / 36 is 7.52, which rounds up to code 4
    assert pump.trim_code(2.8251e9, 3.1025e9) == (4, 36)
    assert pump.trim_code(2.8251e9, 2.9e9)[0] == 7
    with pytest.raises(pump.MeasureError):
        pump.trim_code(3.1179e9, 2.8251e9)


def test_lock_guess_of_a_known_quadratic():
    def curve(volts):
        return 2.8e9 + 1.6e9 * (volts - 0.25) - 0.8e9 * (volts - 0.25) ** 2
    volts = [0.252, 0.35, 0.448]
    found = pump.lock_guess(volts, [curve(v) for v in volts], 3.0e9)
    assert curve(found) == pytest.approx(3.0e9, rel=1e-9)
    assert 0.35 < found < 0.448
    with pytest.raises(pump.MeasureError):
        pump.lock_guess(volts, [curve(v) for v in volts], 9.0e9)
