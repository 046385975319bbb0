"""Drift range bench measurements."""

import numpy as np
import pytest

from benches import drift

VDD = 0.7


def ring_wave(frequency, stop, step=1e-12, swing=VDD, alternate=0.0):
    """A ring output at one frequency; alternate lengthens every other period by that share."""
    time = np.arange(0, stop, step)
    rate = frequency * (1 + alternate * np.sign(np.sin(np.pi * frequency * time)))
    phase = np.cumsum(rate * step)
    return time, VDD / 2 + swing / 2 * np.sin(2 * np.pi * phase)


def write_wave(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), header="time v(ring)", comments="")


# tracking lines

def test_code_128_holds_the_lower_eight_segments():
    levels = drift.code_levels(128)
    assert [levels[f"tseg{k}"] for k in range(15)] == [1] * 8 + [0] * 7
    assert [levels[f"trk{k}"] for k in range(4)] == [0, 0, 0, 0]


def test_code_lines_split_binary_and_thermometer():
    levels = drift.code_levels(0x5A)
    assert [levels[f"trk{k}"] for k in range(4)] == [0, 1, 0, 1]
    assert [levels[f"tseg{k}"] for k in range(15)] == [1] * 5 + [0] * 10
    assert set(drift.code_levels(255).values()) == {1}
    assert set(drift.code_levels(0).values()) == {0}


@pytest.mark.parametrize("code", [-1, 256, 12.5])
def test_a_code_outside_eight_bits_fails(code):
    with pytest.raises(drift.BenchError):
        drift.code_levels(code)


def test_ports_tell_the_ring_with_and_without_tracking_lines():
    old = ".subckt vco " + " ".join(drift.OLD_PORTS) + "\nNa 1 2 3 4 nmos_lvt\n.ends vco\n"
    new = ".subckt vco " + " ".join(drift.NEW_PORTS[:12]) + "\n+ " + " ".join(drift.NEW_PORTS[12:]) + "\n.ends\n"
    assert drift.tracking_ports(old) is False
    assert drift.tracking_ports(new) is True


@pytest.mark.parametrize("text", ["* nothing here\n", ".subckt vco vdd vss vctrl out\n.ends\n"])
def test_a_ring_with_unknown_ports_fails(text):
    with pytest.raises(drift.BenchError):
        drift.tracking_ports(text)


def test_deck_sets_every_line_of_the_code(tmp_path):
    place = drift.Place(0.665, 125.0, False, tmp_path)
    run = drift.Run(place, 5, 0x5A, (0.3325,), 400e-12).plan(1.2)
    deck = drift.range_deck(place, {"r": run}, True, "method=trap")
    assert "alter vtrk1 dc=0.665" in deck and "alter vtrk0 dc=0" in deck
    assert "alter vtseg4 dc=0.665" in deck and "alter vtseg5 dc=0" in deck
    assert "alter vb0 dc=0.665" in deck and "alter vb1 dc=0" in deck and "alter vb2 dc=0.665" in deck
    assert " ".join(f"tseg{k}" for k in range(15)) + " ring vco" in deck


def test_ring_without_lines_takes_only_the_middle_code(tmp_path):
    place = drift.Place(0.7, 25.0, True, tmp_path)
    run = drift.Run(place, 5, 0, (0.35,), 400e-12).plan(1.2)
    with pytest.raises(drift.BenchError):
        drift.range_deck(place, {"r": run}, False, "method=trap")


# header

def test_header_moves_to_the_place():
    text = ".include models.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n"
    moved = drift.condition_header(text, 0.665, -40)
    assert ".temp -40\n" in moved and ".param vdd=0.665\n" in moved and ".param rscale=1.0" in moved
    assert ".temp 25" not in moved


@pytest.mark.parametrize("text", [".param vdd=0.7\n", ".temp 25\n.temp 27\n.param vdd=0.7\n"])
def test_header_without_one_temperature_fails(text):
    with pytest.raises(drift.BenchError):
        drift.condition_header(text, 0.7, 25)


# frequency

def test_level_frequency_reads_the_window():
    time, value = ring_wave(2.5e9, 6e-9)
    assert drift.level_frequency(time, value, VDD, 1e-9, 5e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_even_count_cancels_the_divider_alternation():
    time, value = ring_wave(3.0e9, 6e-9, alternate=0.01)
    assert drift.level_frequency(time, value, VDD, 0.4e-9, 5.8e-9) == pytest.approx(3.0e9, rel=2e-4)


def test_too_few_periods_or_a_small_swing_read_nothing():
    time, value = ring_wave(2.5e9, 6e-9)
    assert drift.level_frequency(time, value, VDD, 1e-9, 1.7e-9) is None
    assert drift.level_frequency(time, value, VDD, 1e-9, 2.5e-9, least=4) is None
    time, value = ring_wave(2.5e9, 6e-9, swing=0.3)
    assert drift.level_frequency(time, value, VDD, 1e-9, 5e-9) is None


def test_staircase_levels_read_in_their_own_windows(tmp_path):
    place = drift.Place(0.7, 25.0, True, tmp_path)
    run = drift.Run(place, 3, 128, (0.325, 0.375), 1 / 2.5e9).plan(1.25)
    time = np.arange(0, run.bounds[-1], 1e-12)
    rate = np.where(time < run.bounds[1], 2.5e9, 2.6e9)
    write_wave(tmp_path / "r.txt", time, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * np.cumsum(rate * 1e-12)))
    ring = drift.Ring({"process": "tt", "cscale": 1.0}, True)
    assert ring.collect(place, "r", run) == 0
    assert ring.frequency(place, 3, 128, 0.325) == pytest.approx(2.5e9, rel=2e-4)
    assert ring.frequency(place, 3, 128, 0.375) == pytest.approx(2.6e9, rel=2e-4)


def test_a_short_level_is_wanted_again_with_a_longer_window(tmp_path):
    place = drift.Place(0.7, 25.0, True, tmp_path)
    run = drift.Run(place, 3, 128, (0.35,), 1 / 2.5e9).plan(1.25)
    time, value = ring_wave(1.2e9, run.bounds[-1])
    write_wave(tmp_path / "r.txt", time, value)
    ring = drift.Ring({"process": "tt", "cscale": 1.0}, True)
    assert ring.collect(place, "r", run) == 1
    assert ring.wanted and ring.hints[(place.tag, 3, 128)] == 2


@pytest.mark.parametrize("content", [None, "", "time v(ring)\n0 0.1\n1e-12 nan\n2e-12 0.3\n",
                                     "time v(ring)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n", "time v(ring)\n0 0.1\n"])
def test_a_missing_or_garbled_waveform_fails(tmp_path, content):
    path = tmp_path / "r.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(drift.BenchError):
        drift.read_waveform(path)


# margin, reach, steps, gain

def test_room_at_both_code_ends():
    top, bottom = drift.room(1.05 * 3.0e9, 0.90 * 3.0e9, 3.0e9)
    assert top == pytest.approx(100 * (1.05 / 1.01 - 1))
    assert bottom == pytest.approx(100 * (1 - 0.90 / 0.99))
    top, bottom = drift.room(0.99 * 3.0e9, 1.0 * 3.0e9, 3.0e9)
    assert top < 0 and bottom < 0


def test_smallest_margin_in_both_orders():
    cases = [{"name": "a", "top": 4.0, "bottom": 1.5}, {"name": "b", "top": 0.8, "bottom": 6.0}]
    for order in (cases, cases[::-1]):
        value, side, case = drift.smallest_margin(order)
        assert (value, side, case["name"]) == (0.8, "top", "b")


def test_smallest_margin_of_nothing_or_nan_fails():
    with pytest.raises(drift.BenchError):
        drift.smallest_margin([])
    with pytest.raises(drift.BenchError):
        drift.smallest_margin([{"top": float("nan"), "bottom": 1.0}])


def test_reach_and_its_worst_in_both_orders():
    assert drift.reach(2.1e9, 3.0e9, 4.2e9) == pytest.approx((1.4, 0.7))
    rows = [("a", 1.45, 0.66), ("b", 1.36, 0.69), ("c", 1.50, 0.72)]
    for order in (rows, rows[::-1]):
        up, down = drift.worst_reach(order)
        assert up[0] == "b" and down[0] == "c"


def test_steps_in_percent_and_the_largest_by_size():
    hertz = {0: 1.000e9, 1: 1.006e9, 127: 2.0e9, 128: 2.008e9, 129: 2.0e9, 254: 3.0e9, 255: 3.0072e9}
    found = drift.steps(hertz)
    assert found[(0, 1)] == pytest.approx(0.6)
    assert found[(128, 129)] == pytest.approx(100 * (2.0 / 2.008 - 1))
    assert found[(254, 255)] == pytest.approx(0.24)
    pair, value = drift.largest_step(found)
    assert pair == (0, 1)
    backwards = {(0, 1): 0.3, (128, 129): -0.7}
    assert drift.largest_step(backwards) == ((128, 129), -0.7)
    assert drift.largest_step(dict(reversed(list(backwards.items())))) == ((128, 129), -0.7)


def test_a_missing_step_code_fails():
    with pytest.raises(drift.BenchError):
        drift.steps({0: 1e9, 1: 1.01e9})


def test_tracked_code_from_the_measured_codes():
    codes = [0, 128, 255]
    hertz = [2.0e9 + 4e6 * code for code in codes]
    assert drift.tracked_code(codes, hertz, 2.0e9 + 4e6 * 200) == (200, True)
    assert drift.tracked_code(codes[::-1], hertz[::-1], 2.0e9 + 4e6 * 37) == (37, True)
    assert drift.tracked_code(codes, hertz, 1.0e9) == (0, False)
    assert drift.tracked_code(codes, hertz, 4.0e9) == (255, False)
    with pytest.raises(drift.BenchError):
        drift.tracked_code(codes, [3.0e9, 2.5e9, 3.2e9], 2.8e9)


def test_gain_change_in_both_orders():
    rows = [("cold", 1.12), ("hot", 0.93), ("own", 1.01)]
    for order in (rows, rows[::-1]):
        rise, fall = drift.gain_change(order)
        assert rise == ("cold", 1.12) and fall == ("hot", 0.93)
    with pytest.raises(drift.BenchError):
        drift.gain_change([("bad", float("nan"))])


# band search

def test_search_keeps_the_nearer_band():
    period = lambda band: (1 / 4.4e9) * (1 + 0.0645 * band)
    measured = lambda band: 1 / period(band)
    for target in (2.4e9, 3.0e9, 3.6e9):
        nearest = min(range(32), key=lambda band: abs(measured(band) - target))
        assert drift.search(measured, target, 2, 20) == nearest
        assert drift.search(measured, target, 20, 2) == nearest


def test_settle_runs_what_the_jobs_miss():
    class Fake:
        def __init__(self):
            self.known, self.wanted, self.rounds = {}, {}, 0

        def want(self, key):
            if key not in self.known:
                self.wanted[key] = True

        def get(self, key):
            self.want(key)
            if key not in self.known:
                raise drift.Missing(key)
            return self.known[key]

        def run(self, label):
            self.rounds += 1
            self.known.update({key: 2 * key for key in self.wanted})
            self.wanted = {}

    fake = Fake()
    jobs = {"chain": lambda: fake.get(fake.get(3)), "one": lambda: fake.get(5)}
    assert drift.settle(fake, jobs, "test") == {"chain": 12, "one": 10}
    assert fake.rounds == 2


# comparator thresholds

def track_waves(levels=(0.42, 0.35, 0.28), swap=None, still=None, period=4e-9):
    """An ideal track block under the bench's sweep: each output sampled on the rising clock edge and held."""
    corners = drift.track_sweep(VDD, period=period)
    stop = corners[-1][0]
    time = np.arange(0, stop, period / 40)
    vctrl = np.interp(time, *zip(*corners))
    clock = np.where((time % period) >= period / 2, VDD, 0.0)
    ticks = np.arange(period / 2, stop, period)
    sampled = np.interp(ticks, time, vctrl)
    outputs = {}
    for (name, _, sense), level in zip(drift.TRACK_TAPS, levels):
        decision = (sampled > level) if sense > 0 else (sampled < level)
        if name == swap:
            decision = ~decision
        if name == still:
            decision[:] = False
        index = np.searchsorted(ticks, time + 40e-12, side="right") - 1
        held = np.where(index >= 0, decision[np.clip(index, 0, None)], False)
        outputs[name] = np.where(held, VDD, 0.0)
    return time, vctrl, clock, outputs


def test_thresholds_of_an_ideal_block():
    time, vctrl, clock, outputs = track_waves()
    found = drift.thresholds(time, vctrl, clock, outputs, VDD)
    for (name, _, _), level in zip(drift.TRACK_TAPS, (0.42, 0.35, 0.28)):
        assert found[name]["rising"] == pytest.approx(level, abs=drift.TRACK_RATE / 2 + 1e-6)
        assert found[name]["falling"] == pytest.approx(level, abs=drift.TRACK_RATE / 2 + 1e-6)


def test_thresholds_follow_an_offset():
    time, vctrl, clock, outputs = track_waves(levels=(0.431, 0.339, 0.288))
    found = drift.thresholds(time, vctrl, clock, outputs, VDD)
    assert found["vc_hi"]["rising"] == pytest.approx(0.431, abs=1.1e-3)
    assert found["vc_mid"]["falling"] == pytest.approx(0.339, abs=1.1e-3)
    assert found["vc_lo"]["rising"] == pytest.approx(0.288, abs=1.1e-3)


def test_the_sweep_passes_each_tap_once_each_way_and_never_on_a_jump():
    corners = drift.track_sweep(VDD)
    for _, share, _ in drift.TRACK_TAPS:
        tap = share * VDD
        crossing = [(a, b) for a, b in zip(corners, corners[1:]) if min(a[1], b[1]) < tap < max(a[1], b[1])]
        assert len(crossing) == 2
        assert all(b[0] - a[0] > 10 / drift.TRACK_CLOCK for a, b in crossing)


@pytest.mark.parametrize("name", ["vc_hi", "vc_lo"])
def test_an_output_of_the_wrong_sense_fails(name):
    time, vctrl, clock, outputs = track_waves(swap=name)
    with pytest.raises(drift.BenchError):
        drift.thresholds(time, vctrl, clock, outputs, VDD)


def test_an_output_that_never_changes_fails():
    time, vctrl, clock, outputs = track_waves(still="vc_mid")
    with pytest.raises(drift.BenchError):
        drift.thresholds(time, vctrl, clock, outputs, VDD)


def test_a_missing_or_garbled_track_output_fails():
    time, vctrl, clock, outputs = track_waves()
    del outputs["vc_lo"]
    with pytest.raises(drift.BenchError):
        drift.thresholds(time, vctrl, clock, outputs, VDD)
    time, vctrl, clock, outputs = track_waves()
    outputs["vc_hi"] = outputs["vc_hi"][:-5]
    with pytest.raises(drift.BenchError):
        drift.thresholds(time, vctrl, clock, outputs, VDD)
    with pytest.raises(drift.BenchError):
        drift.thresholds(time[::-1], vctrl, clock, outputs, VDD)


# loop record

def test_loop_record_scales_the_gain():
    from model import corners

    rows, limits = drift.loop_record("tt", [("low", 0.9)], [("fall", 0.8), ("rise", 1.25)])
    expected = corners.corner_loop("tt", 3.0e9, 0.9 * 1.25).summary()["bandwidth_hz"] / 1e6
    assert rows[1]["bandwidth"][1] == pytest.approx(expected)
    assert rows[0]["bandwidth"][1] < rows[1]["bandwidth"][1]
    assert limits["peaking_max_db"] > 0


def test_window_scale_of_a_code_comes_from_measured_bands(tmp_path):
    home = drift.Place(0.7, 25.0, True, tmp_path)
    cold = drift.Place(0.665, -40.0, False, tmp_path)
    ring = drift.Ring({"process": "tt", "cscale": 1.0}, True)
    assert ring.code_scale(home, 255) == 1.0
    assert ring.code_scale(home, 0) == pytest.approx(1 - 128 * drift.UNIT)
    ring.known[ring.key(cold, 4, 128, 0.3325)] = 3.0e9
    ring.known[ring.key(cold, 4, 255, 0.3325)] = 3.3e9
    assert ring.code_scale(home, 255) == pytest.approx(1.1)
    ring.known[ring.key(home, 9, 128, 0.35)] = 2.0e9
    ring.known[ring.key(home, 9, 255, 0.35)] = 2.5e9
    assert ring.code_scale(home, 255) == pytest.approx(1.25)


# held band and bias filter

def test_code_ratios_against_the_middle_code():
    assert drift.code_ratios({0: 2.1e9, 128: 3.0e9, 255: 4.2e9}) == pytest.approx((0.7, 1.0, 1.4))
    with pytest.raises(drift.BenchError):
        drift.code_ratios({0: 2.1e9, 128: 3.0e9})
    with pytest.raises(drift.BenchError):
        drift.code_ratios({0: 0.0, 128: 3.0e9, 255: 4.2e9})


def test_corner_time_of_a_single_pole():
    frequency = np.logspace(2, 8, 241)
    tau = 6.0e-6
    magnitude = 3e-3 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
    assert drift.corner_time(frequency, magnitude) == pytest.approx(tau, rel=2e-3)


@pytest.mark.parametrize("magnitude", [np.ones(50), np.linspace(1, 0.5, 50), np.full(50, np.nan)])
def test_a_response_without_a_clean_pole_fails(magnitude):
    with pytest.raises(drift.BenchError):
        drift.corner_time(np.logspace(2, 8, 50), magnitude)


def test_filter_deck_drives_one_segment_that_is_on(tmp_path):
    place = drift.Place(0.7, 25.0, True, tmp_path)
    deck = drift.filter_deck(place, 11)
    assert "vtseg0 tseg0 0 dc 0.7 ac 1" in deck
    assert deck.count(" ac 1") == 1 and "vtseg8 tseg8 0 dc 0\n" in deck
    assert "vb0 b0 0 0.7" in deck and "vb2 b2 0 0\n" in deck and "vb3 b3 0 0.7" in deck
    with pytest.raises(drift.BenchError):
        drift.filter_deck(place, 11, code=15)


def test_neighbours_stay_inside_the_ranges(tmp_path, monkeypatch):
    monkeypatch.setattr(drift.ngrun, "spiceinit", lambda folder: None)
    header = ".temp 125\n.param vdd=0.665\n"
    own = drift.prepared(tmp_path, 0.665, 125.0, True, header, "")
    swept = drift.neighbours(tmp_path, own, header, "")
    assert [place.vdd for place in swept["vdd"]] == [0.665, 0.675]
    assert [place.temp for place in swept["temp"]] == [115.0, 125.0]
    assert swept["vdd"][0] is own and swept["temp"][1] is own
    assert ".temp 115\n" in (swept["temp"][0].folder / "header.spice").read_text()


def test_held_figures_from_a_filled_ring(tmp_path):
    own = drift.Place(0.7, 25.0, True, tmp_path)
    swept = {"vdd": [drift.Place(0.69, 25.0, False, tmp_path), own, drift.Place(0.71, 25.0, False, tmp_path)],
             "temp": [drift.Place(0.7, 15.0, False, tmp_path), own, drift.Place(0.7, 35.0, False, tmp_path)]}
    ring = drift.Ring({"process": "tt", "cscale": 1.0}, True)
    base = {0: 2.1e9, 128: 3.0e9, 255: 4.2e9}
    gain = {0: 0.9e9, 128: 1.5e9, 255: 2.0e9}
    for code in base:
        for offset in (-drift.KVCO_SPAN, 0.0, drift.KVCO_SPAN):
            ring.known[ring.key(own, 11, code, 0.35 + offset)] = base[code] + gain[code] * offset
    for place in swept["vdd"] + swept["temp"]:
        drift_share = 1.45 * (place.vdd - 0.7) - 0.0011 * (place.temp - 25)
        ring.known[ring.key(place, 11, 128, 0.35)] = 3.0e9 * (1 + drift_share)
    found = drift.held_figures(ring, own, 11, swept)
    assert found["vdd"] == pytest.approx(145.0)
    assert found["temp"] == pytest.approx(-0.11)
    assert found["frequency"] == pytest.approx((0.7, 1.0, 1.4))
    assert found["kvco"][0] == pytest.approx((0.9 / 2.1) / 0.5)
    assert found["kvco"][2] == pytest.approx((2.0 / 4.2) / 0.5)


def test_held_figures_want_every_point_at_once(tmp_path):
    own = drift.Place(0.7, 25.0, True, tmp_path)
    swept = {"vdd": [own, drift.Place(0.71, 25.0, False, tmp_path)], "temp": [own, drift.Place(0.7, 35.0, False, tmp_path)]}
    ring = drift.Ring({"process": "tt", "cscale": 1.0}, True)
    with pytest.raises(drift.Missing):
        drift.held_figures(ring, own, 11, swept)
    assert len(ring.wanted) == 5


def test_needed_reach_from_the_middle_code():
    moves = [{"target": 3.0e9, "ends": {128: 2.5e9}}, {"target": 2.4e9, "ends": {128: 3.0e9}},
             {"target": 3.6e9, "ends": {128: 3.6e9}}]
    (up, high), (down, low) = drift.needed_reach(moves)
    assert up == pytest.approx(1.01 * 3.0 / 2.5) and high is moves[0]
    assert down == pytest.approx(0.99 * 2.4 / 3.0) and low is moves[1]
    with pytest.raises(drift.BenchError):
        drift.needed_reach([])


def test_a_band_moves_to_the_other_extremes_only(tmp_path):
    spots = [drift.Place(vdd, temp, False, tmp_path) for vdd in (0.665, 0.735) for temp in (-40.0, 125.0)]
    spots.append(drift.Place(0.7, 25.0, True, tmp_path))
    assert [place.extreme for place in spots] == [True] * 4 + [False]
    assert drift.moved_to(spots, spots[4]) == spots[:4]
    assert drift.moved_to(spots, spots[1]) == [spots[0], spots[2], spots[3]]
    corner = [drift.Place(0.665, 125.0, True, tmp_path), drift.Place(0.735, -40.0, False, tmp_path)]
    assert drift.moved_to(corner, corner[1]) == [corner[0]]


def test_track_input_behind_a_resistor():
    plain = ".subckt track vdd vss vctrl track_en clk vc_hi vc_mid vc_lo\nNa x vctrl y vss nmos_lvt nfin=1 l=20n\n.ends\n"
    assert drift.track_input(plain) is None
    filtered = (".subckt track vdd vss vctrl track_en clk vc_hi vc_mid vc_lo\nRin vctrl vsense {100e3*rscale}\n"
                "Cin vsense vss {200e-15*cscale}\n.ends\n")
    assert drift.track_input(filtered) == "vsense"
    with pytest.raises(drift.BenchError):
        drift.track_input(filtered.replace("Cin", "Rtwo vctrl other 1k\nCin"))
    with pytest.raises(drift.BenchError):
        drift.track_input("* nothing\n")


def test_track_deck_reads_the_filtered_input(tmp_path):
    place = drift.Place(0.7, 25.0, True, tmp_path)
    assert "wrdata track.txt v(vctrl)" in drift.track_deck(place, 5e-12)
    assert "wrdata track.txt v(xtrk.vsense) v(clk)" in drift.track_deck(place, 5e-12, "vsense")


def test_the_sweep_holds_at_the_end_of_each_window():
    corners = drift.track_sweep(VDD, period=4e-9, hold=20)
    flats = [(a, b) for a, b in zip(corners, corners[1:]) if a[1] == b[1] and b[0] - a[0] > 70e-9]
    assert len(flats) == 6
