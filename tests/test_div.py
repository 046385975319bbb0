"""Divider bench counts."""

import numpy as np
import pytest

from benches import div

VDD = 0.7
SKIP = len(div.WARMUP)


def ring_edges(count, period=200e-12, wobble=0.02, start=1e-9):
    """Ring edges with a slowly varying period, as a ring that drifts a little."""
    periods = period * (1 + wobble * np.sin(np.arange(count) / 37.0))
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def divided_edges(ring, moduli, first=3, delay=60e-12):
    """Divided edges a fixed delay after the ring edge that ends each modulus."""
    index = first + np.concatenate([[0], np.cumsum(moduli)])
    return ring[index] + delay


def square(edge_times, stop, high, step=1e-12, rise=10e-12):
    """A sampled clock that rises at each edge time and stays high for high seconds, one value or one an edge."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge, length in zip(edge_times, np.broadcast_to(high, len(edge_times))):
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - length) / rise + 0.5, 0, 1)
    return time, VDD * np.clip(value, 0, 1)


def test_counts_read_each_modulus_in_ring_periods():
    moduli = [12, 4, 31, 5, 17, 6, 18, 9]
    ring = ring_edges(200)
    counts = div.divided_counts(ring, divided_edges(ring, moduli))
    assert counts == pytest.approx(moduli, abs=0.01)


def test_counts_do_not_depend_on_the_delay_to_the_divided_edge():
    moduli = [7, 8, 9]
    ring = ring_edges(60)
    for delay in (10e-12, 190e-12, 250e-12):
        assert div.divided_counts(ring, divided_edges(ring, moduli, delay=delay)) == pytest.approx(moduli, abs=0.02)


def test_an_extra_ring_period_is_one_miscount_with_its_count():
    sequence = div.WARMUP + [5, 6, 7, 8] + div.TAIL
    made = list(sequence)
    made[SKIP + 2] += 1
    ring = ring_edges(120)
    errors, checked = div.miscounts(div.divided_counts(ring, divided_edges(ring, made)), sequence)
    assert checked == len(sequence) - 1 - SKIP
    assert [(j, modulus, round(count, 2)) for j, modulus, count in errors] == [(SKIP + 2, 7, 8.0)]


def test_a_late_edge_is_two_miscounts_of_opposite_sign():
    sequence = div.WARMUP + [9, 10, 11, 12] + div.TAIL
    ring = ring_edges(150)
    fb = divided_edges(ring, sequence)
    fb[SKIP + 2] += 200e-12
    errors, _ = div.miscounts(div.divided_counts(ring, fb), sequence)
    assert [(j, round(count)) for j, _, count in errors] == [(SKIP + 1, 11), (SKIP + 2, 10)]


def test_unequal_miscounts_are_reported_in_either_order():
    sequence = div.WARMUP + [6, 18, 6, 18] + div.TAIL
    for short, long in ((SKIP, SKIP + 3), (SKIP + 3, SKIP)):
        made = list(sequence)
        made[short] -= 2
        made[long] += 3
        ring = ring_edges(200)
        errors, _ = div.miscounts(div.divided_counts(ring, divided_edges(ring, made)), sequence)
        found = {j: round(count) for j, _, count in errors}
        assert found == {short: sequence[short] - 2, long: sequence[long] + 3}


def test_warm_up_periods_are_not_checked():
    sequence = div.WARMUP + [13, 14] + div.TAIL
    made = list(sequence)
    made[0], made[SKIP - 1] = 4, 5
    ring = ring_edges(120)
    errors, _ = div.miscounts(div.divided_counts(ring, divided_edges(ring, made)), sequence)
    assert errors == []


def test_a_sequence_read_one_period_off_miscounts_throughout():
    sequence = div.build_sequence(length=4)
    ring = ring_edges(sum(sequence) + 20)
    counts = div.divided_counts(ring, divided_edges(ring, sequence))
    shifted, _ = div.miscounts(counts[1:], sequence[:-1])
    assert len(shifted) >= 28


def test_the_sequence_covers_every_modulus():
    sequence = div.build_sequence()
    assert set(range(4, 32)) <= set(sequence[len(div.WARMUP):])
    seeded = sequence[len(div.WARMUP) + 28:-len(div.TAIL)]
    assert len(seeded) == 10 and all(6 <= value <= 18 for value in seeded)
    assert sequence == div.build_sequence()


def test_state_file_steps_once_a_clock_and_sets_the_last_bit_one_clock_after_the_end():
    lines = div.state_file([12, 5]).splitlines()
    assert lines == ["0 0s 0s 1s 1s 0s 0s 0 -> 1", "0 0s 0s 1s 1s 0s 0s 1 -> 1",
                     "1 1s 0s 1s 0s 0s 0s 0 -> 2", "1 1s 0s 1s 0s 0s 0s 1 -> 2",
                     "2 1s 0s 1s 0s 0s 1s 0 -> 2", "2 1s 0s 1s 0s 0s 1s 1 -> 2"]


def test_waveforms_give_the_counts(tmp_path):
    moduli = div.WARMUP + [4, 11, 31, 6] + div.TAIL
    ring = ring_edges(sum(moduli) + 10, start=div.STARTUP + 0.2e-9)
    fb = divided_edges(ring, moduli)
    stop = ring[-1] + 0.5e-9
    time, ring_wave = square(ring, stop, 100e-12)
    # Hold fb high for half of each divided period, so falling edges would count other moduli
    _, fb_wave = square(fb, stop, np.diff(fb, append=stop) / 2)
    path = tmp_path / "div.txt"
    np.savetxt(path, np.column_stack([time, ring_wave, time, fb_wave]))
    found_ring, found_fb = div.read_run(path, VDD)
    counts = div.divided_counts(found_ring, found_fb)
    assert counts == pytest.approx(moduli, abs=0.02)
    assert div.miscounts(counts, moduli)[0] == []


def test_too_few_divided_edges_fail():
    sequence = div.WARMUP + [8, 9, 10] + div.TAIL
    ring = ring_edges(120)
    counts = div.divided_counts(ring, divided_edges(ring, sequence[:-2]))
    with pytest.raises(ValueError, match="divided edges"):
        div.miscounts(counts, sequence)


def test_a_ring_that_stops_fails():
    sequence = div.WARMUP + [8, 9, 10] + div.TAIL
    ring = ring_edges(120)
    fb = divided_edges(ring, sequence)
    counts = div.divided_counts(ring[: int(np.searchsorted(ring, fb[-2]))], fb)
    with pytest.raises(ValueError, match="outside the ring"):
        div.miscounts(counts, sequence)


def test_edges_out_of_order_fail():
    ring = ring_edges(50)
    with pytest.raises(ValueError):
        div.divided_counts(ring[::-1], ring[::5])
    with pytest.raises(ValueError):
        div.divided_counts(ring, ring[::-5])
    with pytest.raises(ValueError):
        div.divided_counts(ring, ring[:1])


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        div.read_run(tmp_path / "div.txt", VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0\n1e-9 0.2 x\n")
    with pytest.raises(ValueError):
        div.read_run(garbled, VDD)
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.column_stack([np.arange(100) * 1e-10, np.zeros(100)]))
    with pytest.raises(ValueError):
        div.read_run(narrow, VDD)


def test_a_weak_ring_fails(tmp_path):
    ring = ring_edges(40, start=div.STARTUP + 0.2e-9)
    time, wave = square(ring, ring[-1] + 0.5e-9, 100e-12)
    path = tmp_path / "div.txt"
    np.savetxt(path, np.column_stack([time, 0.5 * wave, time, wave]))
    with pytest.raises(ValueError, match="swings"):
        div.read_run(path, VDD)


def test_the_deck_takes_its_run_values():
    text = div.with_params(div.DECK.read_text(), {"margin": 0.2, "stop": 1.5e-7, "step": 5e-12, "tail": 4e-10})
    assert ".param stop=1.5e-07\n" in text and ".param step=5e-12\n" in text and ".param margin=0.2\n" in text
    assert ".param tail=4e-10\n" in text
    with pytest.raises(ValueError):
        div.with_params(text, {"speed": 1})


def test_an_unknown_process_fails():
    with pytest.raises(ValueError):
        div.latest_stop([12], "nokit")
    assert div.latest_stop([12] * 10, "tt") > div.STARTUP + 120 / 4.9e9


def test_the_run_ends_on_the_flag_a_tail_after_the_last_divided_edge():
    divided = np.array([1e-9, 2e-9, 3e-9])
    assert div.check_ending(3e-9 + 0.45e-9, divided, 10e-9) == pytest.approx(0.45e-9)


def test_a_run_that_reaches_its_latest_stop_fails():
    with pytest.raises(ValueError, match="latest stop"):
        div.check_ending(10e-9, np.array([1e-9, 9.8e-9]), 10e-9)


def test_a_run_that_ends_long_after_or_before_the_last_divided_edge_fails():
    divided = np.array([1e-9, 2e-9, 3e-9])
    for end in (3e-9 + 2 * div.TAIL_TIME, 2.9e-9):
        with pytest.raises(ValueError, match="tail"):
            div.check_ending(end, divided, 10e-9)


def test_lags_read_each_divided_edge_after_its_ring_edge():
    ring = ring_edges(100, wobble=0)
    fb = divided_edges(ring, [7, 9, 12], delay=60e-12)
    assert div.edge_lags(ring, fb) == pytest.approx([60e-12] * 4, abs=1e-15)
    assert np.isnan(div.edge_lags(ring, [ring[0] - 1e-12, ring[5] + 1e-12])[0])


def test_sweep_lags_follow_the_sweep_wherever_it_starts():
    for warmup in ([4], [8, 8, 8]):
        sequence = warmup + list(range(4, 32)) + [9, 4, 4]
        ring = ring_edges(sum(sequence) + 10, wobble=0)
        fb = divided_edges(ring, sequence, delay=50e-12)
        fb[len(warmup) + 1 + 5] += 7e-12
        lags = div.sweep_lags(ring, fb, sequence)
        assert lags.size == 28
        assert lags[5] == pytest.approx(57e-12, abs=1e-15)
        assert np.delete(lags, 5) == pytest.approx([50e-12] * 27, abs=1e-15)


def test_a_sequence_without_the_sweep_or_its_edges_fails():
    ring = ring_edges(600)
    with pytest.raises(ValueError, match="no sweep"):
        div.sweep_lags(ring, ring[::20], [4] + list(range(4, 31)) + [4])
    with pytest.raises(ValueError, match="short of"):
        div.sweep_lags(ring, ring[:40:4], div.build_sequence())


def test_the_state_file_reads_back_as_its_sequence(tmp_path):
    sequence = div.build_sequence()
    path = tmp_path / "sequence.txt"
    path.write_text(div.state_file(sequence))
    assert div.read_sequence(path) == sequence
    path.write_text(div.state_file(sequence).replace("1s", "x", 1))
    with pytest.raises(ValueError):
        div.read_sequence(path)
    path.write_text("")
    with pytest.raises(ValueError):
        div.read_sequence(path)


def test_two_runs_compare_by_their_sweeps(tmp_path):
    found = []
    for name, warmup, shift in (("first", [4], 0.0), ("second", [8, 8, 8], 3e-12)):
        sequence = warmup + list(range(4, 32)) + [12, 6] + [4, 4]
        ring = ring_edges(sum(sequence) + 10, wobble=0, start=div.STARTUP + 0.2e-9)
        fb = divided_edges(ring, sequence, delay=60e-12 + shift)
        stop = ring[-1] + 0.5e-9
        time, ring_wave = square(ring, stop, 100e-12)
        _, fb_wave = square(fb, stop, 150e-12)
        run = tmp_path / name
        run.mkdir()
        np.savetxt(run / "div.txt", np.column_stack([time, ring_wave, time, fb_wave]))
        (run / "sequence.txt").write_text(div.state_file(sequence))
        found.append(run)
    first, second, difference = div.compare_runs(*found, VDD)
    assert first == pytest.approx(5e9, rel=1e-3) and second == pytest.approx(5e9, rel=1e-3)
    assert difference == pytest.approx(3.0, abs=0.05)
    (found[1] / "sequence.txt").unlink()
    with pytest.raises(OSError):
        div.compare_runs(*found, VDD)


def test_the_step_cap_is_the_corner_own_and_falls_back_at_a_crossing():
    from benches import ngrun
    assert div.step_cap(ngrun.corner("ss")) == pytest.approx(6e-12)
    assert div.step_cap(ngrun.corner("tt")) == pytest.approx(5e-12)
    assert div.step_cap(ngrun.corner("ff")) == pytest.approx(3e-12)
    assert div.step_cap(ngrun.corner("ss", {"temp": -40})) == pytest.approx(5e-12)
    assert div.step_cap(ngrun.corner("ff", {"temp": 125, "vdd": 0.665})) == pytest.approx(3e-12)
    assert div.step_cap(ngrun.corner("ss", {"rscale": 0.8, "cscale": 0.8})) == pytest.approx(5e-12)
    assert div.step_cap(ngrun.corner("ss", {"cwire": 3e-16})) == pytest.approx(5e-12)
    with pytest.raises(ValueError):
        div.step_cap({"name": "ss", "process": "nokit", "temp": 125, "vdd": 0.665})
