"""Short tests of the modulator-noise check."""

import numpy as np
import pytest

from model import modulator_noise as noise
from model.loop import nominal_loop


def test_integer_ratio_has_no_steps_and_no_noise():
    assert not np.any(noise.mash_steps(0.0, 500))
    ppm = noise.frequency_ppm(nominal_loop(ratio=12.0), 3.0e9, count=4096)
    print(f"largest 32-cycle frequency at N = 12: {np.max(np.abs(ppm)):.3g} ppm")
    assert np.max(np.abs(ppm)) < 1e-6


def test_steps_average_to_the_fraction_within_their_range():
    steps = noise.mash_steps(0.6, 8000)
    phase = np.cumsum(steps - 0.6)
    print(f"steps {steps.min()} to {steps.max()}, mean {steps.mean():.5f}, phase {phase.min():.3f} to {phase.max():.3f}")
    assert steps.min() >= -3 and steps.max() <= 4
    assert steps.mean() == pytest.approx(0.6, abs=1e-3)
    # a third-order modulator keeps the divider's phase error within a few output cycles
    assert np.max(np.abs(phase)) < 4


def test_window_peaks_known_answer_in_both_orders():
    ppm = np.zeros(2000 + 30)
    ppm[2005], ppm[2025] = -7.0, 3.0
    assert list(noise.window_peaks(ppm, 10)) == [7.0, 0.0, 3.0]
    ppm[2005], ppm[2025] = 3.0, -7.0
    assert list(noise.window_peaks(ppm, 10)) == [3.0, 0.0, 7.0]


def test_wider_c2_lowers_the_noise():
    narrow = noise.window_peaks(noise.frequency_ppm(nominal_loop(ratio=9.6, c2=1.6e-12), 2.4e9, 1 << 14), 1900)
    wide = noise.window_peaks(noise.frequency_ppm(nominal_loop(ratio=9.6, c2=2.4e-12), 2.4e9, 1 << 14), 1900)
    print(f"median peak {np.median(narrow):.1f} ppm with 1.6 pF, {np.median(wide):.1f} ppm with 2.4 pF")
    assert np.median(wide) < np.median(narrow)


@pytest.mark.parametrize("fraction, count", [(1.0, 10), (-0.1, 10), (0.5, 0)])
def test_bad_inputs_fail(fraction, count):
    with pytest.raises(ValueError):
        noise.mash_steps(fraction, count)


def test_too_short_a_record_fails():
    with pytest.raises(ValueError):
        noise.window_peaks(np.zeros(100), 1900)
