"""Supply pushing figures."""

import numpy as np
import pytest

from benches import pushing


def modulated_ring(centre, depth, ripple, phase, stop, step=1e-12, vdd=0.7):
    """A ring output whose frequency moves by depth x centre at the ripple, with the given phase in degrees."""
    time = np.arange(0, stop, step)
    rate = centre * (1 + depth * np.sin(2 * np.pi * ripple * time + np.radians(phase)))
    return time, vdd / 2 + vdd / 2 * np.sin(2 * np.pi * np.cumsum(rate) * step)


def test_period_frequencies_find_a_steady_ring():
    time = np.arange(0, 5e-9, 1e-12)
    middle, hertz = pushing.period_frequencies(time, 0.35 + 0.35 * np.sin(2 * np.pi * 3e9 * time), 0.35)
    assert hertz == pytest.approx(3e9, rel=1e-4)
    assert np.all(np.diff(middle) > 0)


def test_a_flat_waveform_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(pushing.drift.BenchError):
        pushing.period_frequencies(time, np.full_like(time, 0.7), 0.35)


@pytest.mark.parametrize("phase", [0.0, -60.0, 120.0])
def test_fit_recovers_deviation_and_phase(phase):
    time, value = modulated_ring(3e9, 2e-3, 50e6, phase, 60e-9)
    middle, hertz = pushing.period_frequencies(time, value, 0.35)
    mean, amplitude, found, _ = pushing.ripple_fit(middle, hertz, 50e6, 0.0)
    assert mean == pytest.approx(3e9, rel=1e-4)
    assert amplitude == pytest.approx(6e6, rel=0.02)
    assert found == pytest.approx(phase, abs=2.0)


def test_fit_ignores_a_ramp():
    middle = np.linspace(0, 1e-6, 3000)
    hertz = 3e9 + 1e12 * middle + 4e6 * np.sin(2 * np.pi * 1e6 * middle)
    mean, amplitude, phase, residual = pushing.ripple_fit(middle, hertz, 1e6, 0.0)
    assert amplitude == pytest.approx(4e6, rel=1e-6)
    assert phase == pytest.approx(0.0, abs=1e-3)
    assert residual < 1.0


def test_fit_needs_enough_periods():
    with pytest.raises(pushing.drift.BenchError):
        pushing.ripple_fit(np.arange(4) * 1e-9, np.full(4, 3e9), 1e6, 0.0)


def test_deck_ties_high_lines_to_the_rippled_supply():
    text = pushing.deck(11, 128, 0.35, 1e6, 0.01, 1e-8, 1.01e-6, 5e-12, "ripple_1mhz")
    line = next(row for row in text.split("\n") if row.startswith("xvco"))
    words = line.split()
    assert words[4:6] == ["vdd", "0"]
    assert words[6:11] == ["vdd", "vdd", "0", "vdd", "0"]
    assert words[11:15] == ["0"] * 4
    assert words[15:30] == ["vdd"] * 8 + ["0"] * 7
    assert "sin({vdd} 0.01 1e+06 1.00000e-08 0 0)" in text
    assert "tran 5.0000e-12 1.010000e-06 0 5.0000e-12" in text
    assert "wrdata ripple_1mhz.txt v(ring)" in text
