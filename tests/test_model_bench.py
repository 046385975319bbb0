"""Tests of the model bench's measurements and picks"""

import math
import os
import subprocess
import sys
import types

import numpy as np
import pytest
from scipy import signal

from benches import ngrun
from model import bench, spectrum
from model.loop import Loop

FREF = 250e6


def known_loop(**changes):
    values = dict(icp=100e-6, kvco=1e9, ratio=12, r=3.43e3, c1=20e-12)
    values.update(changes)
    return Loop(**values)


def second_order_step(loop, stop=4e-6, points=40001, stretch=1.0):
    """Step response of the second-order loop (C2 and delay left out), its time axis stretched."""
    omega, zeta = loop.omega_n, loop.damping
    system = signal.lti([2 * zeta * omega, omega ** 2], [1, 2 * zeta * omega, omega ** 2])
    time_axis = np.linspace(0, stop, points)
    _, response = signal.step(system, T=time_axis)
    return time_axis * stretch, response


# Bandwidth and peaking from a phase step

def test_known_case_step_gives_its_bandwidth_and_peaking():
    loop = known_loop()
    bandwidth, peaking, _ = spectrum.step_response_figures(*second_order_step(loop))
    print(f"known case from the step: {bandwidth / 1e6:.4f} MHz, {peaking:.4f} dB; "
          f"sweep {loop.bandwidth() / 1e6:.4f} MHz, {loop.peaking_db():.4f} dB")
    assert bandwidth == pytest.approx(loop.bandwidth(), rel=0.01)
    assert peaking == pytest.approx(loop.peaking_db(), abs=0.05)
    assert 1.0 < peaking < 3.0


def test_slower_step_halves_the_bandwidth():
    loop = known_loop()
    fast, _, _ = spectrum.step_response_figures(*second_order_step(loop))
    slow, _, _ = spectrum.step_response_figures(*second_order_step(loop, stop=4e-6, stretch=2.0))
    assert slow == pytest.approx(fast / 2, rel=0.01)


def test_more_damping_lowers_the_peaking():
    light = spectrum.step_response_figures(*second_order_step(known_loop()))[1]
    heavy = spectrum.step_response_figures(*second_order_step(known_loop(r=6.86e3)))[1]
    assert heavy < light - 0.5


def test_inverted_step_fails():
    time_axis, response = second_order_step(known_loop())
    with pytest.raises(spectrum.MeasurementError):
        spectrum.step_response_figures(time_axis, -response)


def test_unsettled_step_fails():
    time_axis, response = second_order_step(known_loop(), stop=0.1e-6)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.step_response_figures(time_axis, response)


def test_garbled_step_fails():
    time_axis, response = second_order_step(known_loop())
    response[100] = np.nan
    with pytest.raises(spectrum.MeasurementError):
        spectrum.step_response_figures(time_axis, response)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.step_response_figures(time_axis[:10], response)


def test_model_step_reads_the_detector_error():
    # The detector error falls from the step to its final value, so the response rises to 1
    time_axis, response = second_order_step(known_loop())
    record = {"time": time_axis, "v(error)": 0.03 - 0.025 * response}
    bandwidth, _, _ = bench.step_figures(record, 0.03)
    assert bandwidth == pytest.approx(known_loop().bandwidth(), rel=0.01)


# Lock time

def settling_record(tau=0.5e-6, flag_at=0.5e-6, enabled=0.1e-6, stop=5e-6, fout=3e9):
    """Phase settling exponentially from 100 ps at enable, and a flag that rises at flag_at after enable."""
    time_axis = np.arange(0, stop, 0.1e-9)
    offset = np.where(time_axis >= enabled, 100e-12 * np.exp(-(time_axis - enabled) / tau), 100e-12)
    flag = time_axis >= enabled + flag_at
    return time_axis, offset * fout + 7.0, flag


def expected_settling(tau):
    # Phase within 20 ps of its final value, and 100 ppm of frequency, whichever is later
    phase = tau * math.log(100 / 20)
    frequency = tau * math.log(100e-12 / tau / 100e-6)
    return max(phase, frequency)


@pytest.mark.parametrize("tau", [0.5e-6, 1.0e-6])
def test_lock_time_follows_the_settling(tau):
    time_axis, phase, flag = settling_record(tau=tau, flag_at=0.2e-6, stop=9e-6)
    result = spectrum.lock_time(time_axis, phase, flag, 0.1e-6, FREF, 3e9)
    print(f"tau {tau * 1e6} us: lock {result['lock_time_us']:.4f} us, expected {expected_settling(tau) * 1e6:.4f} us")
    # The eight-cycle average lags by four cycles
    assert result["lock_time_us"] == pytest.approx(expected_settling(tau) * 1e6 + 0.016, abs=0.01)
    assert result["flag_us"] == pytest.approx(0.2, abs=0.001)


def test_lock_time_takes_the_later_of_flag_and_settling():
    settled = expected_settling(0.5e-6) * 1e6
    early = spectrum.lock_time(*settling_record(flag_at=0.3e-6), 0.1e-6, FREF, 3e9)
    late = spectrum.lock_time(*settling_record(flag_at=1.5e-6), 0.1e-6, FREF, 3e9)
    assert early["lock_time_us"] == pytest.approx(settled + 0.016, abs=0.01)
    assert late["lock_time_us"] == pytest.approx(1.5, abs=0.001)


def test_lock_time_needs_two_microseconds_after_lock():
    time_axis, phase, flag = settling_record(flag_at=2.0e-6, stop=3.5e-6)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.lock_time(time_axis, phase, flag, 0.1e-6, FREF, 3e9)


def test_lock_time_fails_without_flag_or_settling():
    time_axis, phase, flag = settling_record()
    with pytest.raises(spectrum.MeasurementError):
        spectrum.lock_time(time_axis, phase, np.zeros_like(flag), 0.1e-6, FREF, 3e9)
    drifting = phase + 200e-6 * 3e9 * time_axis
    with pytest.raises(spectrum.MeasurementError):
        spectrum.lock_time(time_axis, drifting, flag, 0.1e-6, FREF, 3e9)
    phase[5000] = np.inf
    with pytest.raises(spectrum.MeasurementError):
        spectrum.lock_time(time_axis, phase, flag, 0.1e-6, FREF, 3e9)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.lock_time(time_axis, phase[:-1], flag, 0.1e-6, FREF, 3e9)


# Worst-of picks

@pytest.mark.parametrize("values, worst", [
    ([5.0, 9.5], 9.5), ([9.5, 5.0], 9.5),
    ([4.2, 9.0], 4.2), ([9.0, 4.2], 4.2),
    ([3.9, 6.0], 3.9), ([6.0, 3.9], 3.9),
    ([10.5, 4.1], 10.5), ([4.1, 10.5], 10.5),
])
def test_worst_bandwidth_is_nearest_or_farthest_outside(values, worst):
    assert bench.worst_bandwidth(values) == worst


@pytest.mark.parametrize("pick, values, worst", [
    (bench.worst_peaking, [1.0, 2.0], 2.0), (bench.worst_peaking, [2.0, 1.0], 2.0),
    (bench.worst_lock_time, [5.0, 7.5, 6.0], 7.5), (bench.worst_lock_time, [7.5, 6.0, 5.0], 7.5),
])
def test_largest_is_worst(pick, values, worst):
    assert pick(values) == worst


@pytest.mark.parametrize("pick", [bench.worst_bandwidth, bench.worst_peaking, bench.worst_lock_time])
def test_empty_pick_fails(pick):
    with pytest.raises(bench.BenchError):
        pick([])


def stub_mismatch(monkeypatch, samples):
    module = types.ModuleType("benches.pump_mismatch")
    module.icpr_samples = lambda folder, found, seeds: {"nominal": {}, "samples": samples}
    monkeypatch.setitem(sys.modules, "benches.pump_mismatch", module)


@pytest.mark.parametrize("samples", [
    [(seed, 1 + 0.01 * seed) for seed in range(1, 11)],
    [(seed, 1.2 - 0.01 * seed) for seed in range(1, 11)],
])
def test_mismatch_ends_in_either_order(monkeypatch, tmp_path, samples):
    stub_mismatch(monkeypatch, samples)
    ends = bench.mismatch_extremes(tmp_path, {})
    shares = [share for _, share in samples]
    assert ends["low"][1] == min(shares) and ends["high"][1] == max(shares)


@pytest.mark.parametrize("samples", [[], [(1, 1.0)], [(seed, float("nan")) for seed in range(1, 11)],
                                     [(seed, -1.0) for seed in range(1, 11)]])
def test_garbled_mismatch_samples_fail(monkeypatch, tmp_path, samples):
    stub_mismatch(monkeypatch, samples)
    with pytest.raises(bench.BenchError):
        bench.mismatch_extremes(tmp_path, {})


def test_missing_mismatch_samples_fail(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "benches.pump_mismatch", types.ModuleType("benches.pump_mismatch"))
    with pytest.raises(bench.BenchError):
        bench.mismatch_extremes(tmp_path, {})


# Cycle-by-cycle agreement

def test_agreement_is_the_largest_difference_over_the_peak():
    reference = np.array([100, 80, 60, 45, 30, 20, 12, 6, 2, 0]) * 1e-12
    for cycle in (0, 9):
        model = reference.copy()
        model[cycle] += 10e-12
        assert bench.agreement_pct(model, reference) == pytest.approx(10.0)
    assert bench.agreement_pct(2 * reference, reference) == pytest.approx(100.0)
    assert bench.agreement_pct(-reference, reference) == pytest.approx(200.0)


def test_agreement_fails_on_garbled_input():
    reference = np.linspace(100e-12, 0, 10)
    with pytest.raises(bench.BenchError):
        bench.agreement_pct(reference[:9], reference)
    with pytest.raises(bench.BenchError):
        bench.agreement_pct(reference, np.zeros(10))
    broken = reference.copy()
    broken[3] = np.nan
    with pytest.raises(bench.BenchError):
        bench.agreement_pct(broken, reference)


def test_cycle_errors_read_a_late_divided_edge_as_positive():
    time_axis = np.linspace(0, 50e-9, 501)
    record = {"time": time_axis, "v(error)": 0.025 * np.exp(-time_axis / 20e-9)}
    errors = bench.cycle_errors(record)
    assert errors[0] == pytest.approx(100e-12)
    assert errors[5] == pytest.approx(100e-12 * math.exp(-1), rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.cycle_errors({"time": time_axis[:50], "v(error)": record["v(error)"][:50]})


def test_comparison_against_a_stub_of_the_transistor_runs(monkeypatch, tmp_path):
    transistor = 100e-12 * np.exp(-np.arange(10) / 4.0)
    settling = transistor * 1.1
    module = types.ModuleType("benches.loop")
    module.transistor_runs = lambda folder, found, band, code, shape, vctrl: {
        "lock_error_ps": 2.0, "lock_ppm": 5.0, "settle_cpu_s": 1, "check_cpu_s": 1, "aim_cpu_s": 1, "vctrl": vctrl,
        "shape": shape, "step_s": 100e-12, "transistor_errors_s": list(transistor),
        "settling_errors_s": list(settling), "code": code, "band": band}
    monkeypatch.setitem(sys.modules, "benches.loop", module)
    seen = {}

    def model_run(folder, found, fit, pump, detector, point, share, tag, shape=None, error_start=None, stop=None):
        seen.update(error_start=error_start, shape=shape, vctrl=point["vctrl"])
        time_axis = np.linspace(0, 48e-9, 4801)
        return {"time": time_axis, "v(error)": transistor[0] * FREF * np.exp(-time_axis * FREF / 4.0)}, 0, 0

    monkeypatch.setattr(bench, "step_run", model_run)
    point = {"band": 11, "code": 4, "vctrl": 0.36, "shape": {"FCENTER": 3e9, "VCENTER": 0.36, "GAIN": 0.45, "CURVE": 0}}
    result = bench.transistor_comparison(tmp_path, {}, None, None, None, point, bench.Ledger())
    assert seen["error_start"] == pytest.approx(0.025)
    assert seen["vctrl"] == 0.36
    assert result["model_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["settling_agreement_pct"] == pytest.approx(100 * 10e-12 / 110e-12, rel=1e-3)
    assert result["lock_error_ps"] == 2.0 and result["lock_ppm"] == 5.0


# Oscillator fit and calibration

def binary_ring(band, vctrl):
    """A ring whose period grows with the band code a little faster than linearly."""
    period = 0.21e-9 + 9.4e-12 * band + 0.2e-12 * band ** 2
    return 1 / (period * (1 - 0.5 * (vctrl - 0.35)))


def measured(bands_full=(0, 16, 31), bands_bits=(1, 2, 4, 8)):
    points = {}
    window = np.linspace(0.2, 0.5, 4)
    for band in bands_full:
        points[band] = (window, binary_ring(band, window))
    for band in bands_bits:
        points[band] = (np.array([0.35]), binary_ring(band, np.array([0.35])))
    return points


def test_fit_reproduces_every_band():
    fit = bench.fit_oscillator(measured(), 0.7, (0, 16, 31))
    for band in range(32):
        for vctrl in (0.2, 0.35, 0.5):
            assert bench.model_frequency(fit, band, vctrl) == pytest.approx(binary_ring(band, vctrl), rel=2e-3)


def test_fit_needs_the_swept_bands():
    with pytest.raises(bench.BenchError):
        bench.fit_oscillator(measured(bands_full=(0, 31), bands_bits=(1, 2, 4, 8, 16)), 0.7, (0, 16, 31))
    with pytest.raises(bench.BenchError):
        bench.fit_oscillator(measured(), 0.7, (0, 31))
    with pytest.raises(bench.BenchError):
        bench.fit_oscillator(measured(bands_full=(0, 16, 31), bands_bits=()), 0.7, (0, 16, 31))


def test_period_fit_alone_ignores_vctrl():
    fit = bench.fit_oscillator(measured(), 0.7)
    for band in (0, 5, 11, 31):
        assert bench.model_frequency(fit, band, 0.2) == bench.model_frequency(fit, band, 0.5)
        assert bench.model_frequency(fit, band, 0.35) == pytest.approx(binary_ring(band, 0.35), rel=2e-3)


def test_band_search_and_trim_follow_the_logic():
    fit = bench.fit_oscillator(measured(), 0.7, (0, 16, 31))
    ratio = 12
    band = bench.search_band(fit, 0.7, ratio)
    target = 8 * ratio
    count = [math.floor(binary_ring(b, 0.35) * 64 / (8 * FREF)) for b in range(32)]
    reaching = max(b for b in range(32) if count[b] >= target)
    nearest = min((reaching, reaching + 1), key=lambda b: (abs(count[b] - target), b))
    assert band == nearest
    code, delta = bench.trim_code(fit, band, 0.7, ratio)
    expected_delta = (math.floor(binary_ring(band, 0.448) * 32 / FREF)
                      - math.floor(binary_ring(band, 0.252) * 32 / FREF))
    assert delta == expected_delta
    assert code == min(max(math.floor(361 / 16 * ratio / delta + 0.5) - 4, 0), 7)


def test_lock_voltage_hits_the_target():
    fit = bench.fit_oscillator(measured(), 0.7, (0, 16, 31))
    vctrl = bench.lock_voltage(fit, 10, 3.0e9, 0.7)
    assert bench.model_frequency(fit, 10, vctrl) == pytest.approx(3.0e9, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(fit, 31, 3.0e9, 0.7)


def bending_ring(band, vctrl):
    """A ring whose gain peaks below mid window and falls at the top, shaped as the tt ring of band 11 measured."""
    offset = np.asarray(vctrl, dtype=float) - 0.35
    shape = 1 + (0.48 + 0.006 * band) * offset - 0.47 * offset ** 2 - 4.2 * offset ** 3
    return shape / (0.21e-9 + 9.4e-12 * band + 0.2e-12 * band ** 2)


def bending_gain(band, vctrl):
    small = 1e-4
    return (bending_ring(band, vctrl + small) - bending_ring(band, vctrl - small)) / (2 * small)


def stub_ring(monkeypatch, halves=(28, 14), scale=1.0):
    runs = []

    def oscillator_band(folder, found, band, levels):
        runs.append((band, [round(level, 4) for level in levels]))
        return scale * bending_ring(band, np.array(levels)), halves

    monkeypatch.setattr(bench, "oscillator_band", oscillator_band)
    return runs


def test_oscillator_sweeps_the_chosen_bands_over_the_taps(monkeypatch, tmp_path):
    runs = stub_ring(monkeypatch)
    fit, points = bench.measure_oscillator(tmp_path, {"vdd": 0.7})
    chosen = sorted({bench.operating_point(fit, 0.7, output)["band"] for output in bench.OUTPUTS})
    assert runs[0] == (0, [0.2, 0.3, 0.4, 0.5])
    assert [band for band, levels in runs[1:7]] == [1, 2, 4, 8, 16, 31]
    assert all(levels == [0.35] for _, levels in runs[1:7])
    assert [band for band, _ in runs[7:]] == chosen and len(chosen) == 3
    assert all(levels == [0.252, 0.3173, 0.3827, 0.448] for _, levels in runs[7:])
    assert list(points[0][0]) == pytest.approx([0.2, 0.3, 0.4, 0.5])


def test_top_band_keeps_its_window_sweep(monkeypatch, tmp_path):
    runs = stub_ring(monkeypatch, scale=0.76)
    fit, points = bench.measure_oscillator(tmp_path, {"vdd": 0.7})
    assert bench.operating_point(fit, 0.7, 3.6e9)["band"] == 0
    assert [levels for band, levels in runs if band == 0] == [[0.2, 0.3, 0.4, 0.5], [0.252, 0.3173, 0.3827, 0.448]]
    assert list(points[0][0]) == pytest.approx([0.2, 0.3, 0.4, 0.5])


def test_oscillator_fit_holds_the_gain_at_the_lock_points(monkeypatch, tmp_path):
    stub_ring(monkeypatch)
    fit, _ = bench.measure_oscillator(tmp_path, {"vdd": 0.7})
    for output in bench.OUTPUTS:
        point = bench.operating_point(fit, 0.7, output)
        truth = bending_gain(point["band"], point["vctrl"])
        count = (math.floor(bending_ring(point["band"], 0.448) * 32 / FREF)
                 - math.floor(bending_ring(point["band"], 0.252) * 32 / FREF))
        print(f"{output / 1e9:.1f} GHz: band {point['band']}, Kvco {point['kvco'] / 1e9:.3f} against "
              f"{truth / 1e9:.3f} GHz/V, count {point['delta']} against {count}")
        assert point["kvco"] == pytest.approx(truth, rel=0.06)
        assert abs(point["delta"] - count) <= 1

    # The same bands fitted over the whole window read the gain far lower
    window = np.linspace(0.2, 0.5, 4)
    wide = {band: (window, bending_ring(band, window)) for band in (0, 16, 31)}
    wide.update({band: (np.array([0.35]), bending_ring(band, np.array([0.35]))) for band in (1, 2, 4, 8)})
    old = bench.fit_oscillator(wide, 0.7, (0, 16, 31))
    shares = [point["kvco"] / bending_gain(point["band"], point["vctrl"])
              for point in (bench.operating_point(old, 0.7, output) for output in bench.OUTPUTS)]
    assert min(shares) < 0.9


def test_oscillator_fails_on_the_first_divider_cell(monkeypatch, tmp_path):
    stub_ring(monkeypatch, halves=(28, 20))
    with pytest.raises(bench.BenchError):
        bench.measure_oscillator(tmp_path, {"vdd": 0.7})


def test_static_error_sign():
    pump = {"up": [30e-6] * 8, "dn": [30e-6] * 8}
    detector = {"pulse_up": 50e-12, "pulse_dn": 50e-12}
    assert bench.static_error(pump, detector, 4) == pytest.approx(0.0)
    # A stronger source must be balanced by a longer down pulse, so the divided edge leads
    stronger = {"up": [33e-6] * 8, "dn": [30e-6] * 8}
    assert bench.static_error(stronger, detector, 4) == pytest.approx(-0.1 * 50e-12 * FREF)
    weaker = {"up": [27e-6] * 8, "dn": [30e-6] * 8}
    assert bench.static_error(weaker, detector, 4) > 0


# Deck parameters

def test_params_are_set_on_param_lines_only():
    text = "title\n.param band=16 vlow=0.2\nvb band 0 {band}\n"
    assert ".param band=5 vlow=0.25\n" in bench.with_params(text, {"band": 5, "vlow": 0.25})
    with pytest.raises(bench.BenchError):
        bench.with_params(text, {"dwell": 1e-9})


# Divider count at the top frequency

def divider_wave(periods, input_period, folder, step=1e-12):
    """A divided clock with the given periods, in input cycles, written as the divider run writes it."""
    edges = np.cumsum([0.3e-9] + [count * input_period for count in periods])
    time_axis = np.arange(0, edges[-1] + 0.3e-9, step)
    level = np.zeros_like(time_axis)
    for edge, count in zip(edges, list(periods) + [4]):
        level[(time_axis >= edge) & (time_axis < edge + count * input_period / 2)] = 0.7
    np.savetxt(folder / "fb.txt", np.column_stack([time_axis, level]))


@pytest.mark.parametrize("periods, good", [
    ([8, 8, 8, 8, 8, 4, 4, 4, 4, 4], True),
    ([8, 8, 9, 8, 8, 4, 4, 4, 4, 4], False),
    ([8, 8, 8, 8, 8, 4, 4, 5, 4, 4], False),
    ([8, 8, 8, 8, 8, 8, 8, 8, 8, 8], False),
])
def test_divider_counts(monkeypatch, tmp_path, periods, good):
    top = 5e9
    monkeypatch.setattr(bench, "run_deck", lambda folder, deck, values, method=None:
                        divider_wave(periods, 1 / top, folder))
    if good:
        bench.measure_divider(tmp_path, {"vdd": 0.7, "process": "tt"}, top)
    else:
        with pytest.raises(bench.BenchError):
            bench.measure_divider(tmp_path, {"vdd": 0.7, "process": "tt"}, top)


def test_divider_without_waveform_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_deck", lambda folder, deck, values, method=None: None)
    with pytest.raises(bench.BenchError):
        bench.measure_divider(tmp_path, {"vdd": 0.7, "process": "tt"}, 5e9)


# Tracking code

def lag_record(tau, start=1e-6, stop=60e-6, before=0.19, after=0.185, points=1200):
    time_axis = np.linspace(0, stop, points)
    moved = np.where(time_axis > start, 1 - np.exp(-(time_axis - start) / tau), 0.0)
    return time_axis, before + (after - before) * moved


@pytest.mark.parametrize("tau", [3e-6, 6e-6])
def test_lag_reads_a_known_time_constant(tau):
    time_axis, value = lag_record(tau)
    assert bench.lag_constant(time_axis, value, 1e-6) == pytest.approx(tau, rel=0.01)


def test_lag_reads_a_rising_step_as_a_falling_one():
    time_axis, value = lag_record(6e-6, before=0.18, after=0.19)
    assert bench.lag_constant(time_axis, value, 1e-6) == pytest.approx(6e-6, rel=0.01)


def test_lag_fails_on_an_unsettled_record():
    time_axis, value = lag_record(20e-6)
    with pytest.raises(bench.BenchError):
        bench.lag_constant(time_axis, value, 1e-6)


@pytest.mark.parametrize("change", ["flat", "nan", "short", "late"])
def test_lag_fails_on_a_garbled_record(change):
    time_axis, value = lag_record(6e-6)
    start = 1e-6
    if change == "flat":
        value = np.full_like(value, 0.19)
    elif change == "nan":
        value[300] = np.nan
    elif change == "short":
        time_axis, value = time_axis[:10], value[:10]
    else:
        start = 70e-6
    with pytest.raises(bench.BenchError):
        bench.lag_constant(time_axis, value, start)


def test_code_factors_are_the_ends_over_the_middle():
    low, high = bench.code_factors({0: 2.1e9, 128: 3.0e9, 255: 4.2e9})
    assert low == pytest.approx(0.7)
    assert high == pytest.approx(1.4)


@pytest.mark.parametrize("frequencies", [
    {0: 4.2e9, 128: 3.0e9, 255: 2.1e9},
    {0: 3.0e9, 128: 2.1e9, 255: 4.2e9},
    {0: 2.1e9, 255: 4.2e9},
    {0: 2.1e9, 128: float("nan"), 255: 4.2e9},
])
def test_code_factors_fail_on_a_wrong_or_missing_code(frequencies):
    with pytest.raises(bench.BenchError):
        bench.code_factors(frequencies)


def test_code_values_reach_the_oscillator_model():
    fit = {"vcenter": 0.35, "p": [2e-10, 1e-11, 0.0, 0.0], "g1": [0.0] * 3, "g2": [0.0] * 3}
    assert "code_" not in bench.vco_values(fit)
    words = bench.vco_values({**fit, "code": {"low": 0.7, "high": 1.4, "tau": 6e-6}}).split()
    assert {"code_low=0.7", "code_high=1.4", "code_tau=6e-06"} <= set(words)


STEP_DECK = """vco code step
.model ring ravspread_vco fcenter=3e9 bcenter=0 vcenter=0.35 gain=0.45 curve=0 band=0 vhigh=0.7 fnom=3e9
+ code_low=0.7 code_high=1.4 code_tau=1u supply_coef=0.02 temp_coef=-0.001
vc vctrl 0 0.35
ven en 0 0.7
vtrk trk 0 pwl(0 0 1u 0 1.001u 16 5u 16 5.001u -64)
vdv dvdd 0 pwl(0 0 8u 0 8.001u 0.01)
vdt dtemp 0 pwl(0 0 9u 0 9.001u 10)
nvco vctrl 0 0 0 0 0 en bank freq phase trk dvdd dtemp ring
nopen vctrl 0 0 0 0 0 en bank2 freq2 phase2 ring
.control
tran 10n 10u 0 10n uic
meas tran first find v(freq) at=2u
meas tran settled find v(freq) at=4.999u
meas tran down find v(freq) at=7.99u
meas tran supply find v(freq) at=8.5u
meas tran temp find v(freq) at=9.5u
meas tran open find v(freq2) at=9.5u
.endc
.end
"""


def test_oscillator_model_follows_the_code_through_the_filter_and_the_drift(tmp_path):
    """Code +16 units, then -64, then 10 mV of supply and 10 C, against the closed forms in MHz from 3.0 GHz.

    The second instance leaves the three inputs open. Its phase node has no DC solution, so the run starts from
    uic, as every model run does."""
    image = tmp_path / "vco.osdi"
    done = subprocess.run(["openvaf", str(bench.SOURCES / "vco.va"), "-o", str(image)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{image}'\n")
    (tmp_path / "step.sp").write_text(STEP_DECK)
    done = subprocess.run(["ngspice", "-b", "step.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    figures = ngrun.measures(done.stdout)
    assert done.returncode == 0 and len(figures) == 6, done.stdout + done.stderr

    def factor(units):
        return 1 + (1 - 0.7) * units / 128 if units < 0 else 1 + (1.4 - 1) * units / 127

    def lagged(start, end, elapsed):
        return end + (start - end) * math.exp(-elapsed)

    expected = {"first": factor(lagged(0, 16, 1)), "settled": factor(lagged(0, 16, 3.999)),
                "down": factor(lagged(lagged(0, 16, 4), -64, 2.99)),
                "supply": factor(lagged(lagged(0, 16, 4), -64, 3.5)) * (1 + 0.02 * 0.01),
                "temp": factor(lagged(lagged(0, 16, 4), -64, 4.5)) * (1 + 0.02 * 0.01 - 0.001 * 10),
                "open": 1.0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx((value - 1) * 3e3, abs=0.05), name


# Logic in the model deck

def test_cosim_block_gives_the_wrapper_every_port():
    text = bench.cosim_block(types.SimpleNamespace(name="logic.vvp"), [], 0.7)
    line = next(line for line in text.split("\n") if line.startswith("alogic "))
    inputs, outputs = [group.split() for group in line.split("[")[1:3]]
    outputs = [word.rstrip("]") for word in outputs if word != "logic"]
    assert inputs == ["drst", "dfb", "dref", "dvchi", "dvcmid", "dvclo]"]
    assert len(outputs) == len(bench.OUTPUT_NODES) + bench.TRACK_LINES == 42
    assert outputs[0] == f"q{len(bench.OUTPUT_NODES) - 1}" and outputs[-1] == "t0"
    assert "awindow [window window window] [dvchi dvcmid dvclo] toggle" in text
    assert "vwindow window 0 0" in text


def test_wrapper_has_the_ports_that_the_model_deck_lists():
    wrapper = bench.WRAPPER.read_text()
    assert "[21:0] dout" in wrapper and "[2:0]  track_in" in wrapper
    assert f"[{bench.TRACK_LINES - 1}:0] track_out" in wrapper
