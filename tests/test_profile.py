"""Spread profile solver"""

# import the model first, because it pins the numerical libraries to one core
from model import profile
from model.loop import nominal_loop

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPREAD = 0.5


@pytest.fixture(scope="module")
def loop():
    return nominal_loop(delay=0.0)


@pytest.fixture(scope="module")
def solved(loop):
    return profile.solve(loop, SPREAD)


def run(*arguments):
    result = subprocess.run([sys.executable, "-m", "model.profile", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_triangle_and_interpolation_are_exact():
    shape = profile.triangle()
    entries = shape[:profile.PERIOD // 2:profile.CYCLES_PER_NODE]
    print(f"triangle at cycles 0, 2016, 4032, 6048: {shape[[0, 2016, 4032, 6048]]}")
    assert shape[[0, 2016, 4032, 6048]] == pytest.approx([0.0, 1.0, 0.0, -1.0], abs=1e-12)
    assert shape[1] > 0
    assert entries.shape == (profile.ENTRIES,) == (32,)
    assert np.allclose(profile.interpolation_matrix() @ entries, shape, atol=1e-12)


def test_second_half_plays_the_entries_negated():
    matrix = profile.interpolation_matrix()
    first = np.zeros(profile.ENTRIES)
    first[0] = 1.0
    last = np.zeros(profile.ENTRIES)
    last[31] = 1.0
    played, ending = matrix @ first, matrix @ last
    cycles = [0, 63, 3969, 4032, 4095, 8001]
    print(f"entry 0 alone at cycles {cycles}: {played[cycles]}")
    print(f"entry 31 alone at cycles 3906, 3969, 7938, 8001: {ending[[3906, 3969, 7938, 8001]]}")
    assert matrix.shape == (8064, 32)
    assert played[cycles] == pytest.approx([1.0, 0.5, -0.5, -1.0, -0.5, 0.5], abs=1e-12)
    assert ending[[3906, 3969, 7938, 8001]] == pytest.approx([1.0, 0.5, -1.0, -0.5], abs=1e-12)
    assert np.allclose(played[4032:], -played[:4032], atol=1e-12)


def test_half_table_fits_as_well_as_a_whole_period(loop):
    model = profile.StateModel(loop)
    target = SPREAD / 100 * profile.triangle()
    whole, *_ = np.linalg.lstsq(model.periodic_frequency(profile.node_matrix()), target, rcond=None)
    whole_entries = np.rint(whole * loop.ratio * 65536)
    half = profile.solve(loop, SPREAD, nonlinear=False)
    whole_residual = profile.measure(model.periodic_frequency(profile.node_matrix() @ profile.decode(whole_entries)
                                                              / loop.ratio), SPREAD)["residual_pct"]
    gap = np.max(np.abs(whole_entries[32:] + whole_entries[:32]))
    print(f"64-node fit: second half against the negated first within {gap:.0f} LSB, residual "
          f"{whole_residual:.4f}%; half table: residual {half.residual_pct:.4f}%")
    assert gap <= 1
    assert half.residual_pct == pytest.approx(whole_residual, rel=0.02)
    assert np.max(np.abs(half.entries - whole_entries[:32])) <= 1


def test_state_model_holds_constant_ratio_as_frequency(loop):
    model = profile.StateModel(loop)
    offset = 0.004
    frequency = model.periodic_frequency(np.full(profile.PERIOD, offset))
    nonlinear = model.simulate(np.full(profile.PERIOD, offset))
    print(f"ratio +{offset} gives frequency {frequency.mean():+.6f} (linear), {nonlinear.mean():+.6f} (nonlinear)")
    assert np.allclose(frequency, offset, rtol=1e-9)
    assert np.allclose(nonlinear, offset, rtol=1e-4)


def test_wide_loop_returns_the_triangle(loop):
    wide = loop.scaled(icp=100.0)
    entries = profile.solve(wide, SPREAD, nonlinear=False).entries
    plain = profile.plain_entries(wide.ratio, SPREAD)
    worst = np.max(np.abs(entries - plain)) / np.max(np.abs(plain))
    print(f"wide loop: profile within {100 * worst:.4f}% of the ratio triangle (limit 0.1%)")
    assert worst < 1e-3


def test_profile_follows_the_triangle_better_than_plain(loop, solved):
    failures, plain, _ = profile.check(profile.plain_entries(loop.ratio, SPREAD), loop, SPREAD)
    print(f"precompensated (model, nonlinear): {solved.report()}".replace("\n", ", "))
    print(f"plain triangle (model, nonlinear): "
          + ", ".join(f"{key} {value:+.4f}" for key, value in plain.items()))
    assert solved.entries.shape == (32,)
    assert solved.entries[0] == pytest.approx(0, abs=8)
    assert solved.entries[16] > 0.9 * loop.ratio * SPREAD / 100 * 65536
    assert abs(solved.deviation_error_pct) < 1.0
    assert solved.residual_pct < 0.7 * plain["residual_pct"]
    assert solved.peak_error_pct < 0.7 * plain["peak_error_pct"]
    assert not profile.check(solved.entries, loop, SPREAD)[0]
    assert failures


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_loop_gain_is_caught(loop, factor):
    wrong = profile.solve(loop.scaled(icp=factor), SPREAD, nonlinear=False)
    failures, figures, optimum = profile.check(wrong.entries, loop, SPREAD, nonlinear=False)
    print(f"profile solved at gain x{factor}: residual {figures['residual_pct']:.4f}% against "
          f"optimum {optimum.residual_pct:.4f}%, failures {failures}")
    assert failures


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_loop_off_by_two_fails_a_correct_profile(loop, solved, factor):
    failures, figures, _ = profile.check(solved.entries, loop.scaled(kvco=factor), SPREAD, nonlinear=False)
    print(f"correct profile on a loop with gain x{factor}: failures {failures}")
    assert failures


def test_swapped_sign_is_caught(loop, solved):
    failures, figures, _ = profile.check(-solved.entries, loop, SPREAD, nonlinear=False)
    print(f"swapped profile: deviation {figures['deviation_error_pct']:+.3f}%, "
          f"residual {figures['residual_pct']:.1f}%, failures {failures}")
    assert failures


def test_hex_round_trip(tmp_path):
    entries = np.zeros(profile.ENTRIES, dtype=np.int64)
    entries[:4] = [-32767, 32767, -1, 3915]
    path = tmp_path / "table.hex"
    profile.write_hex(path, entries)
    lines = path.read_text().splitlines()
    print(f"first lines {lines[:4]}")
    assert lines[:4] == ["8001", "7fff", "ffff", "0f4b"]
    assert len(lines) == 32
    assert np.array_equal(profile.read_hex(path), entries)
    entries[0] = -32768
    with pytest.raises(profile.ProfileError, match="overflows"):
        profile.write_hex(path, entries)
    with pytest.raises(profile.ProfileError, match="32 entries"):
        profile.write_hex(path, np.zeros(64, dtype=np.int64))


def test_overflow_is_refused():
    print("an offset of half the ratio must overflow, because its negation does not fit 16 bits")
    with pytest.raises(profile.ProfileError, match="overflows"):
        profile.encode(np.full(profile.ENTRIES, 0.5))
    with pytest.raises(profile.ProfileError, match="overflows"):
        profile.encode(np.full(profile.ENTRIES, -0.5))
    assert profile.encode(np.full(profile.ENTRIES, -32767 / 65536))[0] == -32767


def test_command_line_writes_a_table(tmp_path):
    path = tmp_path / "nominal.hex"
    code, text = run("--out", str(path), "--linear")
    print(text)
    assert code == 0
    assert len(path.read_text().splitlines()) == len(profile.read_hex(path)) == 32
    code, text = run("--check", str(path), "--linear")
    print(text)
    assert code == 0 and "follows the triangle" in text


@pytest.mark.parametrize("arguments, message", [
    (["--spread", "-0.5"], "outside"),
    (["--spread", "1.5"], "outside"),
    (["--spread", "0"], "outside"),
    (["--spread", "half"], "not a number"),
    (["--icp", "-27.5e-6"], "positive"),
    (["--r", "8k5"], "not a number"),
    (["--c2", "nan"], "positive"),
    (["--ratio", "40"], "outside"),
    (["--icp", "1e-9"], "overflows"),
    ([], "required"),
])
def test_garbled_arguments_fail(tmp_path, arguments, message):
    code, text = run(*arguments, *(["--out", str(tmp_path / "x.hex")] if arguments else []))
    print(f"{arguments}: exit {code}, {text.strip().splitlines()[-1]}")
    assert code != 0
    assert message in text
    assert not (tmp_path / "x.hex").exists()


@pytest.mark.parametrize("name, message", [
    ("profile_short.hex", "31 lines, expected 32"),
    ("profile_whole_period.hex", "64 lines, expected 32"),
    ("profile_no_negation.hex", "8000 has no negation"),
    ("profile_bad_digit.hex", "not four hex digits"),
    ("profile_five_digits.hex", "not four hex digits"),
    ("absent.hex", "no such profile file"),
])
def test_garbled_hex_fails(name, message):
    code, text = run("--check", str(CASES / name), "--linear")
    print(f"{name}: exit {code}, {text.strip().splitlines()[-1]}")
    assert code != 0
    assert message in text


def test_saturated_detector_slews_at_full_current(loop):
    model = profile.StateModel(loop)
    offset = 0.2
    states = model.run(np.full(150, offset), np.zeros(3))
    window = slice(20, 100)
    charge = loop.c1 * states[:, 0] + loop.c2 * states[:, 1]
    cycle_time = (1 + offset) / (1 + states[:, 1])
    period = 1 / profile.REFERENCE_HZ
    expected = model.gain * loop.icp * period * np.sum(cycle_time[window])
    measured = charge[window.stop] - charge[window.start]
    print(f"phase error {states[window, 2].min():.2f} to {states[window, 2].max():.2f} cycles, "
          f"slew {measured:.4e} against {expected:.4e} at full current")
    assert states[window, 2].min() > 1.0
    assert measured == pytest.approx(expected, rel=0.01)


def test_state_model_agrees_with_the_frequency_domain_loop(loop):
    inputs = profile.interpolation_matrix() @ profile.decode(profile.plain_entries(loop.ratio, SPREAD)) / loop.ratio
    frequency = np.fft.fftfreq(profile.PERIOD, d=1 / profile.REFERENCE_HZ)
    response = np.ones(profile.PERIOD, dtype=complex)
    response[1:] = loop.closed_loop(np.abs(frequency[1:]))
    response[frequency < 0] = np.conj(response[frequency < 0])
    swept = np.fft.ifft(response * np.fft.fft(inputs)).real
    stepped = profile.StateModel(loop).periodic_frequency(inputs)
    worst = np.max(np.abs(swept - stepped)) / (SPREAD / 100)
    print(f"state model against the swept closed loop: worst difference {100 * worst:.3f}% of the peak deviation")
    assert worst < 0.002
