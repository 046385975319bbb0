"""Oscillator bench windows and measurements."""

import numpy as np
import pytest

from benches import osc

CORNER = {"name": "tt", "vdd": 0.7}


def write_band(folder, band, entry, freqs, swing=0.7, current=2e-3, step=1e-12):
    """A band's waveform file with one frequency a level, as the deck's wrdata writes it."""
    time = np.arange(0, entry["bounds"][-1], step)
    frequency = np.select([time < end for end in entry["bounds"][1:]], freqs, freqs[-1])
    phase = np.cumsum(frequency * step)
    value = 0.35 + swing / 2 * np.sin(2 * np.pi * phase)
    data = np.column_stack([time, value, np.full_like(time, -current)])
    np.savetxt(folder / f"band{band:02d}.txt", data, header="time v(out) i(vsvco)", comments="")


def test_windows_follow_each_level_period_with_margin():
    plan = osc.schedule([5], lambda band: 500e-12, lambda band: 300e-12, 1.1, levels=3)
    entry = plan[5]
    lengths = np.diff(entry["bounds"])
    periods = np.array([500e-12, 400e-12, 300e-12]) * 1.1
    assert entry["bounds"][0] == pytest.approx(osc.STARTUP * 550e-12)
    assert lengths == pytest.approx((osc.SETTLE + osc.MEASURE) * periods)
    assert np.array(entry["begins"]) - entry["bounds"][:-1] == pytest.approx(osc.SETTLE * periods)
    assert entry["tmax"] == pytest.approx(300e-12 / 1.1 / osc.STEPS)


def test_step_is_capped_for_slow_bands():
    plan = osc.schedule([31], lambda band: 700e-12, lambda band: 600e-12, 1.0)
    assert plan[31]["tmax"] == osc.STEP_CAP


def test_analyse_reads_the_window_ends(tmp_path):
    plan = osc.schedule([3], lambda band: 1 / 2.0e9, lambda band: 1 / 3.0e9, 1.06)
    write_band(tmp_path, 3, plan[3], [2.0e9, 3.0e9])
    rows, problems, retry = osc.analyse(tmp_path, CORNER, plan, [3])
    assert not problems and not retry
    assert [row["freq"] for row in rows] == pytest.approx([2.0e9, 3.0e9], rel=1e-4)
    assert [row["vctrl"] for row in rows] == pytest.approx([0.2, 0.5])


def test_analyse_reads_each_level(tmp_path):
    plan = osc.schedule([3], lambda band: 1 / 2.0e9, lambda band: 1 / 3.0e9, 1.06, levels=3)
    write_band(tmp_path, 3, plan[3], [2.0e9, 2.4e9, 3.0e9])
    rows, problems, retry = osc.analyse(tmp_path, CORNER, plan, [3])
    assert not problems and not retry
    assert [row["freq"] for row in rows] == pytest.approx([2.0e9, 2.4e9, 3.0e9], rel=1e-4)
    assert [row["vctrl"] for row in rows] == pytest.approx([0.2, 0.35, 0.5])
    assert [row["current"] for row in rows] == pytest.approx([2e-3] * 3)


def test_a_short_level_is_a_problem_and_runs_again(tmp_path):
    plan = osc.schedule([3], lambda band: 1 / 2.0e9, lambda band: 1 / 3.0e9, 1.0, levels=3)
    write_band(tmp_path, 3, plan[3], [2.0e9, 2.4e9, 2.0e9])
    rows, problems, retry = osc.analyse(tmp_path, CORNER, plan, [3])
    assert len(rows) == 2 and len(problems) == 1 and "0.500 V" in problems[0]
    assert retry[3][0] == pytest.approx(1 / 2.0e9, rel=1e-3)


def test_a_small_swing_is_a_problem(tmp_path):
    plan = osc.schedule([3], lambda band: 1 / 2.0e9, lambda band: 1 / 3.0e9, 1.06, levels=3)
    write_band(tmp_path, 3, plan[3], [2.0e9, 2.4e9, 3.0e9], swing=0.3)
    rows, problems, _ = osc.analyse(tmp_path, CORNER, plan, [3])
    assert not rows and len(problems) == 3


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    plan = osc.schedule([3, 4], lambda band: 1 / 2.0e9, lambda band: 1 / 3.0e9, 1.06)
    rows, problems, _ = osc.analyse(tmp_path, CORNER, plan, [3])
    assert problems == ["band 3: no waveform"]
    (tmp_path / "band04.txt").write_text("time v(out) i(vsvco)\n1e-12 0.3 garbled\n")
    with pytest.raises(ValueError):
        osc.analyse(tmp_path, CORNER, plan, [4])


def rows_of(table):
    return {band: [{"band": band, "freq": freq} for freq in freqs] for band, freqs in table.items()}


def test_coverage_finds_range_and_the_smallest_overlap_in_either_place():
    table = {band: [5e9 / (1.05 ** band), 5e9 / (1.05 ** band) * 1.12] for band in range(osc.BANDS)}
    table[7][0] *= 1.02
    low, high, overlaps = osc.coverage(rows_of(table))
    assert low == pytest.approx(5e9 / 1.05 ** 31)
    assert high == pytest.approx(5e9 * 1.12)
    assert int(np.argmin(overlaps)) == 7
    assert min(overlaps) == pytest.approx((1.12 / 1.05 - 1.02) / 1.02 * 100)
    table[7][0] /= 1.02
    table[20][0] *= 1.03
    _, _, overlaps = osc.coverage(rows_of(table))
    assert int(np.argmin(overlaps)) == 20


def test_coverage_needs_every_band():
    table = {band: [1e9, 1.1e9] for band in range(osc.BANDS - 1)}
    with pytest.raises(ValueError):
        osc.coverage(rows_of(table))
