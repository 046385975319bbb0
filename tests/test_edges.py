"""Edge and lock measurements."""

import numpy as np
import pytest

from benches import edges


def square(period, delay, stop, step=1e-12, rise=20e-12):
    """A clock with linear edges, sampled every step."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return time, 0.7 * (up - down)


def test_crossings_find_rising_edges_at_their_times():
    time, value = square(4e-9, 1e-9, 20e-9)
    found = edges.crossings(time, value, 0.35)
    assert np.allclose(found, 1e-9 + 10e-12 + 4e-9 * np.arange(found.size), atol=0.05e-12)


def test_crossings_of_falling_edges_differ_by_half_a_period():
    time, value = square(4e-9, 1e-9, 20e-9)
    rising, falling = edges.crossings(time, value, 0.35), edges.crossings(time, value, 0.35, rising=False)
    assert np.allclose(falling[: rising.size] - rising[: falling.size], 2e-9, atol=0.05e-12)


def test_lock_error_reads_a_known_offset_and_its_sign():
    reference = 4e-9 * np.arange(60)
    late = reference + 12e-12
    assert edges.lock_error(reference, late) == pytest.approx((12e-12, 12e-12))
    early = reference - 7e-12
    assert edges.lock_error(reference, early) == pytest.approx((7e-12, -7e-12))


def test_lock_error_picks_the_worst_in_either_order():
    reference = 4e-9 * np.arange(60)
    feedback = reference.copy()
    feedback[-3] += 15e-12
    feedback[-40] -= 9e-12
    assert edges.lock_error(reference, feedback)[0] == pytest.approx(15e-12)
    feedback[-3] -= 15e-12 + 9e-12
    feedback[-40] += 9e-12 + 15e-12
    assert edges.lock_error(reference, feedback)[0] == pytest.approx(15e-12)


def test_lock_error_ignores_cycles_before_the_window():
    reference = 4e-9 * np.arange(100)
    feedback = reference.copy()
    feedback[:40] += 500e-12
    assert edges.lock_error(reference, feedback, cycles=50)[0] == pytest.approx(0, abs=1e-18)


def test_frequency_ppm_reads_a_known_error():
    period = 1 / 3.0e9 * (1 - 200e-6)
    ticks = period * np.arange(700)
    assert edges.frequency_ppm(ticks, 0, ticks[-1], 3.0e9) == pytest.approx(200, rel=1e-3)
    slow = ticks * (1 + 400e-6)
    assert edges.frequency_ppm(slow, 0, slow[-1], 3.0e9) < 0


def test_phase_ppm_reads_a_known_offset_and_its_sign():
    time = np.linspace(0, 1e-6, 2001)
    fast = 3.0e9 * 40e-6 * time
    assert edges.phase_ppm(time, fast, 0.2e-6, 0.4e-6, 3.0e9) == pytest.approx(40, rel=1e-9)
    assert edges.phase_ppm(time, -fast, 0.2e-6, 0.4e-6, 3.0e9) == pytest.approx(-40, rel=1e-9)
    assert edges.phase_ppm(time, 2 * fast, 0.2e-6, 0.4e-6, 3.0e9) == pytest.approx(80, rel=1e-9)


def test_phase_ppm_rejects_a_window_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        edges.phase_ppm(time, time * 0, 0.5e-6, 1.5e-6, 3.0e9)


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        edges.crossings([0.0], [0.0], 0.35)
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.35)
    with pytest.raises(ValueError):
        edges.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.35)
    with pytest.raises(ValueError):
        edges.lock_error(4e-9 * np.arange(10), 4e-9 * np.arange(10))
    with pytest.raises(ValueError):
        edges.frequency_ppm([1e-9, 2e-9], 0, 1, 3e9)


def test_read_columns_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 0 0 0\n1e-12 0.1 1e-12 0.2\n")
    assert set(edges.read_columns(path, ["a", "b"])) == {"a", "b"}
    with pytest.raises(ValueError):
        edges.read_columns(path, ["a", "b", "c"])
    path.write_text("0 0 x 0\n")
    with pytest.raises(ValueError):
        edges.read_columns(path, ["a", "b"])
    with pytest.raises(ValueError):
        edges.read_columns(tmp_path / "absent.dat", ["a"])


def test_edge_differences_pair_each_reference_edge_with_its_nearest():
    reference = 4e-9 * np.arange(5)
    feedback = reference + np.array([10e-12, -20e-12, 0, 30e-12, -5e-12])
    assert np.allclose(edges.edge_differences(reference, feedback), [10e-12, -20e-12, 0, 30e-12, -5e-12])
    with pytest.raises(ValueError):
        edges.edge_differences(reference, [])


def test_worst_deviation_reads_only_after_the_start_with_its_sign():
    time = np.linspace(0, 500e-9, 501)
    frequency = 3.0e9 * (1 + 0.02 * (time < 380e-9) + 0.003 * (time > 400e-9) - 0.004 * (time > 450e-9))
    worst = edges.worst_deviation(time, frequency, 3.0e9, 384e-9)
    assert worst == pytest.approx(0.003, rel=1e-9)
    assert edges.worst_deviation(time, frequency, 3.0e9, 460e-9) == pytest.approx(-0.001, rel=1e-9)
    assert edges.worst_deviation(time, frequency, 3.0e9, 0) == pytest.approx(0.02, rel=1e-9)


def test_worst_deviation_picks_the_worst_in_either_order():
    time = np.linspace(0, 10e-9, 11)
    first = np.full(11, 3.0e9)
    first[3], first[7] = 3.0e9 * 1.004, 3.0e9 * 0.995
    second = first.copy()
    second[3], second[7] = first[7], first[3]
    assert edges.worst_deviation(time, first, 3.0e9, 0) == pytest.approx(-0.005, rel=1e-9)
    assert edges.worst_deviation(time, second, 3.0e9, 0) == pytest.approx(-0.005, rel=1e-9)


def test_worst_deviation_refuses_a_short_or_garbled_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        edges.worst_deviation(time, np.full(11, 3.0e9), 3.0e9, 20e-9)
    with pytest.raises(ValueError):
        edges.worst_deviation(time, np.full(11, np.nan), 3.0e9, 0)
    with pytest.raises(ValueError):
        edges.worst_deviation(time, np.full(11, 3.0e9), 0.0, 0)
