#!/usr/bin/env python3
"""Model bench"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from benches import ngrun, runs  # noqa: E402
from model import spectrum  # noqa: E402
from model.loop import FILTER_C1, FILTER_C2, FILTER_R  # noqa: E402

DECKS = ROOT / "benches"
LOOP_DECK = ROOT / "model" / "loop_model.sp"
SOURCES = ROOT / "model" / "va"
BLOCKS = ["vco", "div", "cp", "lpf"]
WRAPPER = ROOT / "rtl" / "cosim" / "ravspread_cosim.sv"

FREF = 250e6
OUTPUTS = (2.4e9, 3.0e9, 3.6e9)
SPREAD_OUTPUT = 3.0e9
SPREAD_PCT = 0.5
SEEDS = tuple(range(1, 11))
BANDWIDTH_LIMITS = (4.0, 10.0)

# Oscillator runs: band 0 over the window, one level at mid window on each bank bit and on band 31, then the bands
# of the three outputs over the gain taps' span
TOP_BAND = 0
MIDDLE_BANDS = (1, 2, 4, 8, 16, 31)
LEVELS = 4
MARGIN = 0.20
# The ring's gain peaks just below mid window and falls by about 40% towards the window's top. A quadratic in the
# period cannot follow that over the whole window, and fitted there it read the gain at the lock points up to 16%
# low. Over the span of the gain taps (shares of vdd) it keeps the gain within 7% and the tap count within one.
SHAPE_SPAN = (0.36, 0.64)
DWELL_PERIODS = 6
SETTLE_SHARE = 0.25
STEPS_PER_PERIOD = 40
# The first divider cell's edges stop trap beyond about 6 ps, and beyond 4 ps at ff
LONGEST_STEP = {"ss": 6e-12, "tt": 6e-12, "ff": 4e-12}
SPEED = {"ss": 0.79, "tt": 1.0, "ff": 1.2}
GUESS_SLOW = (1 / 4.4e9, 0.0645, 1.15)
GUESS_FAST = (1 / 4.95e9, 0.060, 1.15)

# Calibration rule of the logic
SEARCH_CAL = 8
SEARCH_CYCLES = 64
GAIN_CAL = 4
GAIN_CYCLES = 128
GAIN_TARGET = 361
TAPS = (0.36, 0.50, 0.64)

# Tracking code: the ring at the code ends and the middle, at mid window on the band calibrated for 3.0 GHz, and
# the ring-bias filter's response to a step of one segment
CODES = (0, 128, 255)
CODE_REACH = (0.6, 1.6)
CODE_START = 1.5e-9
CODE_PERIODS = 8
LAG_START = 1e-6
LAG_GUESS = 6e-6
LAG_SPAN = 8
LAG_POINTS = 800
LAG_FIT = (0.1, 0.9)

# Divider run: N_cal 8, then 4, at the top of the ring's range
DIVIDER_CYCLES = (3, 4)

# Loop model runs
PERIOD_CYCLES = 64 * 126
TARGET_MODULATION_HZ = FREF / PERIOD_CYCLES
AVERAGE_WINDOW = 0.5e-6
RESET_RELEASE = 20e-9
STEP_CYCLES = 0.025
STEP_RUN = 4e-6
STEP_MAX = 0.4e-9
COSIM_MAX = 0.5e-9
# The divider holds each modulus by tracking it quickly inside a window of its cycle. At steps longer than the
# tracking time trap rings about the new value, so the runs with the logic use Gear order 2.
COSIM_METHOD = "gear maxord=2"
# The logic's new modulus reaches the divider up to one time step after the divided edge, so the divider takes
# it from 35% to 60% of its cycle, which leaves room for a 0.5 ns step and holds two steps.
WINDOW = (0.35, 0.6)
# Tracking rate per divided cycle inside the window, about 25 time constants in the window
TRACK = 100
# At fractional N the divider's time-step errors move the output about 2 ppm from N times the reference at
# reltol 1e-5 (7 ppm at 1e-4), which the lock criterion's 20 ps cannot absorb over 2 us. The cold starts run tighter.
COLD_RELTOL = 3e-6
# A cold start first runs 8 us, and again for 12.5 us if it shows no lock 2 us before its end, which covers a
# lock time up to 10.5 us
COLD_RUNS = (8e-6, 12.5e-6)
LOCK_WINDOW = 2e-6
SPREAD_START = 500
SPREAD_PERIODS = 1.5
FILTER = {"r": FILTER_R, "c1": FILTER_C1, "c2": FILTER_C2, "rforce": 500.0}
LOOP_CYCLES = 10


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class Ledger:
    """CPU seconds of this process and its children, by part."""

    def __init__(self):
        self.parts = {}
        self.mark = child_cpu() + own_cpu()

    def charge(self, part):
        now = child_cpu() + own_cpu()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.mark
        self.mark = now


# Decks and runs

def number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def with_params(text, values, name="deck"):
    """The deck with the named .param values replaced; each must be set on a .param line."""
    for key, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\b[^\n]*?\b{re.escape(key)}=)(\S+)")
        text, count = pattern.subn(lambda match: match[1] + number(value), text)
        if count != 1:
            raise BenchError(f"{name} has no .param {key}")
    return text


def run_deck(folder, deck, values, method=None):
    text = with_params((DECKS / deck).read_text(), values, deck)
    if method:
        text, count = re.subn(r"(?im)^\.options method=\w+", f".options method={method}", text)
        if count != 1:
            raise BenchError(f"{deck} sets no integration method")
    before = child_cpu()
    try:
        output = ngrun.run(Path(deck), folder, text=text)
    except ngrun.SimulationFailed as failure:
        raise BenchError(str(failure)) from None
    say(f"{deck}: {child_cpu() - before:.1f} CPU seconds")
    return output


def rising(time_axis, value, level):
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time_axis[index] + share * (time_axis[index + 1] - time_axis[index])


def columns(path, count):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise BenchError(f"{path.name} holds no usable waveform")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# Oscillator

def guess(band, found, slow):
    """Period guess of a band, slow or fast, from the ring's rough scaling."""
    base, step, margin = GUESS_SLOW if slow else GUESS_FAST
    period = base * (1 + step * band * found["cscale"]) / SPEED.get(found["process"], 1.0)
    return period * margin if slow else period / margin


def oscillator_band(folder, found, band, levels, slowdown=1.0):
    """Frequencies of one band at each control level, and of the first divider cell's output.

    slowdown lengthens each level's dwell for a ring slower than its process's guess (a hot corner at low supply)."""
    slow, fast = guess(band, found, True), guess(band, found, False)
    dwell = DWELL_PERIODS * slow * slowdown
    start = 1e-9
    step = levels[1] - levels[0] if len(levels) > 1 else 0.0
    values = {"band": band, "vlow": levels[0], "vstep": step, "dwell": dwell, "start": start,
              "tmax": min(fast / STEPS_PER_PERIOD, LONGEST_STEP.get(found["process"], 4e-12)),
              "tstop": start + len(levels) * dwell}
    try:
        run_deck(folder, "model_osc.sp", values)
    except BenchError as failure:
        # Trap can stop on a div23 clock edge, as in the oscillator bench; Gear order 2 gets through
        if "timestep too small" not in str(failure).lower():
            raise
        say(f"osc band {band}: trapezoidal run stopped on the time step, again with Gear order 2 at half the step")
        values["tmax"] /= 2
        run_deck(folder, "model_osc.sp", values, method="gear maxord=2")
    time_axis, (out, _, divided) = columns(folder / "osc.txt", 3)
    vdd = found["vdd"]
    frequencies = []
    for index, level in enumerate(levels):
        begin = start + index * dwell + SETTLE_SHARE * dwell
        end = start + (index + 1) * dwell
        inside = (time_axis >= begin) & (time_axis <= end)
        edges = rising(time_axis[inside], out[inside], vdd / 2)
        swing = np.ptp(out[inside]) if inside.any() else 0.0
        if edges.size < 5 or swing < 0.8 * vdd:
            raise BenchError(f"band {band} at {level:.3f} V: {max(edges.size - 1, 0)} periods, swing {swing:.3f} V")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))

    # Count the first divider cell's edges against the ring's after the first level settles
    settled = time_axis >= start + SETTLE_SHARE * dwell
    counted = rising(time_axis[settled], out[settled], vdd / 2).size
    halved = rising(time_axis[settled], divided[settled], vdd / 2).size
    return np.array(frequencies), (counted, halved)


def fit_oscillator(points, vdd, shaped=None):
    """Period model of every band from the measured bands.

    The bank's capacitors and switches are binary, so the period at mid window is a smooth function of the band
    code, fitted as a cubic through every measured band. Its relative change with vctrl, linear and square terms,
    comes from the swept bands in shaped, each term a quadratic in the code through them. Without shaped the
    period does not change with vctrl."""
    centre = vdd / 2
    codes, periods, shapes = [], [], {}
    for band, (volts, hertz) in sorted(points.items()):
        offset = np.asarray(volts) - centre
        if offset.size >= 3:
            square, linear, constant = np.polyfit(offset, 1 / np.asarray(hertz), 2)
            shapes[band] = (linear / constant, square / constant)
            period = constant
        else:
            period = float(np.interp(centre, volts, 1 / np.asarray(hertz)))
        codes.append(band)
        periods.append(period)
    if len(codes) < 4:
        raise BenchError("the oscillator runs do not cover the bands that the fit needs")
    cubic = np.polyfit(codes, periods, 3)[::-1]
    if shaped is None:
        return {"vcenter": centre, "p": [float(value) for value in cubic], "g1": [0.0] * 3, "g2": [0.0] * 3}
    shaped = sorted(set(shaped))
    if len(shaped) < 3 or any(band not in shapes for band in shaped):
        raise BenchError("the oscillator runs do not cover the bands that the fit needs")
    linear = np.polyfit(shaped, [shapes[band][0] for band in shaped], 2)[::-1]
    square = np.polyfit(shaped, [shapes[band][1] for band in shaped], 2)[::-1]
    return {"vcenter": centre, "p": [float(value) for value in cubic], "g1": [float(value) for value in linear],
            "g2": [float(value) for value in square]}


def series(coefficients, code):
    return sum(value * code ** power for power, value in enumerate(coefficients))


def model_frequency(fit, band, vctrl):
    offset = np.asarray(vctrl, dtype=float) - fit["vcenter"]
    relative = 1 + series(fit["g1"], band) * offset + series(fit["g2"], band) * offset * offset
    return 1 / (series(fit["p"], band) * np.maximum(relative, 0.05))


def vco_values(fit):
    words = [f"p{index}={value:.8g}" for index, value in enumerate(fit["p"])]
    words += [f"g1{index}={value:.8g}" for index, value in enumerate(fit["g1"])]
    words += [f"g2{index}={value:.8g}" for index, value in enumerate(fit["g2"])]
    if "code" in fit:
        words += [f"code_low={fit['code']['low']:.8g}", f"code_high={fit['code']['high']:.8g}",
                  f"code_tau={fit['code']['tau']:.6g}"]
    return f"vcenter={fit['vcenter']:.6g} " + " ".join(words)


def measure_oscillator(folder, found):
    """The oscillator at mid window on every bank bit, band 0 over the window, the bands of the three outputs over
    the shape span, and the fit."""
    vdd = found["vdd"]
    window = list(np.linspace(MARGIN, vdd - MARGIN, LEVELS))
    points, swept = {}, {}

    def sweep(band, levels, into):
        frequencies, halves = oscillator_band(folder, found, band, levels)
        into[band] = (np.array(levels), frequencies)
        say(f"osc band {band:2d}: " + ", ".join(f"{f / 1e9:.4f} GHz at {v:.3f} V" for v, f in zip(levels, frequencies)))
        return halves

    # Measure the top band and mid window
    # The first 2/3 cell sees the top of the range, so it must divide by two there
    counted, halved = sweep(TOP_BAND, window, points)
    say(f"div first cell at the top band: {halved} edges out for {counted} ring edges")
    if halved < 8 or abs(counted - 2 * halved) > 2:
        raise BenchError(f"the first divider cell gave {halved} edges for {counted} at the top band")
    for band in MIDDLE_BANDS:
        sweep(band, [vdd / 2], points)

    # Sweep the bands that the search picks for the outputs
    # The search counts at mid window, so the period fit alone picks the bands.
    flat = fit_oscillator(points, vdd)
    shaped = sorted({search_band(flat, vdd, output / FREF) for output in OUTPUTS})
    span = list(np.linspace(SHAPE_SPAN[0] * vdd, SHAPE_SPAN[1] * vdd, LEVELS))
    for band in shaped:
        sweep(band, span, swept)
    fitted = {**points, **swept}
    fit = fit_oscillator(fitted, vdd, shaped)
    say(f"osc shape from bands {', '.join(str(band) for band in shaped)}")

    # Check the fit on the measured points
    # Band 0 over the window lies outside the shape's span, so its error is shown apart.
    def error(sweeps):
        return max(float(np.max(np.abs(model_frequency(fit, band, volts) / hertz - 1)))
                   for band, (volts, hertz) in sweeps.items())
    inside = {band: value for band, value in fitted.items() if band != TOP_BAND or band in swept}
    say(f"osc fit: period {', '.join(f'{value:.4g}' for value in fit['p'])} by code power, worst error "
        f"{error(inside):.3%} on the swept bands and mid window, {error({TOP_BAND: points[TOP_BAND]}):.3%} on "
        f"band {TOP_BAND} over the window")

    # The divider's check takes the top band's frequencies over the window
    return fit, {**fitted, TOP_BAND: points[TOP_BAND]}


# Tracking code

def code_frequency(folder, found, band, code, level):
    """Frequency of one band at one tracking code and control level, the ring bias settled through its bypass."""
    slow = guess(band, found, True) / CODE_REACH[0]
    fast = guess(band, found, False) / CODE_REACH[1]
    values = {"band": band, "code": code, "vlevel": level, "tstop": CODE_START + CODE_PERIODS * slow,
              "tmax": min(fast / STEPS_PER_PERIOD, LONGEST_STEP.get(found["process"], 4e-12))}
    run_deck(folder, "model_code.sp", values)
    time_axis, (out,) = columns(folder / "code.txt", 1)
    vdd = found["vdd"]
    inside = time_axis >= CODE_START
    edges = rising(time_axis[inside], out[inside], vdd / 2)
    swing = np.ptp(out[inside]) if inside.any() else 0.0
    if edges.size < 5 or swing < 0.8 * vdd:
        raise BenchError(f"band {band} at code {code}: {max(edges.size - 1, 0)} periods, swing {swing:.3f} V")
    return (edges.size - 1) / (edges[-1] - edges[0])


def code_factors(frequencies):
    """Frequency at code 0 and at code 255 over that at the middle code; the code must raise the frequency."""
    if sorted(frequencies) != sorted(CODES):
        raise BenchError(f"the code runs cover codes {sorted(frequencies)}, not {', '.join(map(str, CODES))}")
    values = [frequencies[code] for code in CODES]
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"a code run gave no frequency: {values}")
    low, middle, high = values
    if not low < middle < high:
        raise BenchError(f"the ring does not speed up with the code: {low / 1e9:.4f}, {middle / 1e9:.4f} and "
                         f"{high / 1e9:.4f} GHz at codes {', '.join(map(str, CODES))}")
    return low / middle, high / middle


def lag_constant(time_axis, value, start):
    """Time constant of a first-order step response that starts at start, from the log of the remaining share
    between LAG_FIT of the whole change; the record must settle by its end."""
    time_axis, value = np.asarray(time_axis, dtype=float), np.asarray(value, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != value.shape or time_axis.size < 20:
        raise BenchError("the filter's step record is too short")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(value))) or np.any(np.diff(time_axis) <= 0):
        raise BenchError("the filter's step record is garbled")
    if not time_axis[0] < start < time_axis[-1]:
        raise BenchError(f"the step at {start:g} s lies outside the record")
    before = float(np.interp(start, time_axis, value))
    after = float(value[-1])
    if abs(after - before) < 1e-5:
        raise BenchError(f"the step moved the filtered bias by {(after - before) * 1e3:.4f} mV only")
    share = (value - before) / (after - before)
    chosen = (time_axis > start) & (share >= LAG_FIT[0]) & (share <= LAG_FIT[1])
    if np.count_nonzero(chosen) < 5:
        raise BenchError("the filter's step record holds too few points inside the fitted span")
    slope, _ = np.polyfit(time_axis[chosen] - start, np.log(1 - share[chosen]), 1)
    if not slope < 0:
        raise BenchError("the filtered bias does not settle towards its final value")
    tau = -1 / slope
    tail = time_axis >= time_axis[-1] - tau
    if np.max(np.abs(share[tail] - 1)) > 0.02:
        raise BenchError(f"the filtered bias has not settled {(time_axis[-1] - start) * 1e6:.1f} us after the step")
    return tau


def measure_code(folder, found, band):
    """The code ends against the middle code at mid window, and the bias filter's time constant, on transistors."""
    level = found["vdd"] / 2
    frequencies = {code: code_frequency(folder, found, band, code, level) for code in CODES}
    low, high = code_factors(frequencies)
    guessed = LAG_GUESS * found["rscale"] * found["cscale"]
    stop = LAG_START + LAG_SPAN * guessed
    run_deck(folder, "model_lag.sp", {"band": band, "vlevel": level, "tstep": LAG_START, "tmax": stop / LAG_POINTS,
                                      "tstop": stop})
    time_axis, (bias,) = columns(folder / "lag.txt", 1)
    tau = lag_constant(time_axis, bias, LAG_START)
    say(f"tracking code on band {band} at {level:.3f} V: " + ", ".join(
        f"{frequencies[code] / 1e9:.4f} GHz at code {code}" for code in CODES)
        + f", so x{low:.4f} and x{high:.4f} of the middle code; bias filter {tau * 1e6:.3f} us from a step of "
        f"one segment")
    return {"low": low, "high": high, "tau": tau}


# Calibration as the logic makes it

def counts(fit, band, vctrl, modulus, cycles):
    return math.floor(float(model_frequency(fit, band, vctrl)) * cycles / (modulus * FREF))


def search_band(fit, vdd, ratio):
    """Band search at the 0.50 tap: the slowest band whose count reaches the target, or its slower neighbour
    where that one is nearer."""
    vctrl = TAPS[1] * vdd
    target = SEARCH_CAL * ratio
    chosen = 0
    for bit in (16, 8, 4, 2, 1):
        trial = chosen + bit
        if counts(fit, trial, vctrl, SEARCH_CAL, SEARCH_CYCLES) >= target:
            chosen = trial
    if chosen < 31:
        here = abs(counts(fit, chosen, vctrl, SEARCH_CAL, SEARCH_CYCLES) - target)
        there = abs(counts(fit, chosen + 1, vctrl, SEARCH_CAL, SEARCH_CYCLES) - target)
        if there < here:
            chosen += 1
    return chosen


def trim_code(fit, band, vdd, ratio):
    low = counts(fit, band, TAPS[0] * vdd, GAIN_CAL, GAIN_CYCLES)
    high = counts(fit, band, TAPS[2] * vdd, GAIN_CAL, GAIN_CYCLES)
    delta = high - low
    if delta <= 0:
        raise BenchError(f"band {band} shows no gain between the taps ({delta} counts)")
    raw = math.floor(GAIN_TARGET / 16 * ratio / delta + 0.5) - 4
    return min(max(raw, 0), 7), delta


def lock_voltage(fit, band, target, vdd):
    """Control voltage at which the fitted band gives target, by bisection inside the rails."""
    low, high = 0.05, vdd - 0.05
    f_low, f_high = float(model_frequency(fit, band, low)) - target, float(model_frequency(fit, band, high)) - target
    if f_low * f_high > 0:
        raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz at any control voltage")
    for _ in range(60):
        middle = 0.5 * (low + high)
        value = float(model_frequency(fit, band, middle)) - target
        if value * f_low > 0:
            low, f_low = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def shape_at(fit, band, vctrl):
    """The band's curve about vctrl in the quadratic form that the loop bench takes."""
    small = 1e-3
    values = [float(model_frequency(fit, band, vctrl + k * small)) for k in (-1, 0, 1)]
    slope = (values[2] - values[0]) / (2 * small)
    bend = (values[2] - 2 * values[1] + values[0]) / (2 * small * small)
    return {"FCENTER": values[1], "VCENTER": vctrl, "GAIN": slope / values[1], "CURVE": bend / values[1]}


def operating_point(fit, vdd, output, band=None, code=None):
    """Band and code for output as the logic would choose them from the fit, or as given, and the lock point."""
    ratio = output / FREF
    band = search_band(fit, vdd, ratio) if band is None else band
    fitted, delta = trim_code(fit, band, vdd, ratio)
    code = fitted if code is None else code
    vctrl = lock_voltage(fit, band, output, vdd)
    shape = shape_at(fit, band, vctrl)
    return {"output": output, "ratio": ratio, "band": band, "code": code, "delta": delta, "vctrl": vctrl,
            "kvco": shape["GAIN"] * shape["FCENTER"], "shape": shape}


def measure_divider(folder, found, top):
    """The whole divider at the ring's top frequency, counting by N_cal 8 and then 4."""
    period = 1 / top
    first, second = DIVIDER_CYCLES
    switch = (first + 0.5) * SEARCH_CAL * period
    stop = switch + (second + 0.5) * GAIN_CAL * period
    values = {"period": period, "tswitch": switch, "tstop": stop, "tmax": min(period / 40, 5e-12)}
    gear = {"tmax": values["tmax"] / 2}
    if found["process"] == "ff":
        # Trap stops on the input edges at ff, as in the divider bench
        run_deck(folder, "model_div.sp", {**values, **gear}, method="gear maxord=2")
    else:
        try:
            run_deck(folder, "model_div.sp", values)
        except BenchError as failure:
            if "timestep too small" not in str(failure).lower():
                raise
            say("div: trapezoidal run stopped on the time step, again with Gear order 2 at half the step")
            run_deck(folder, "model_div.sp", {**values, **gear}, method="gear maxord=2")
    time_axis, (divided,) = columns(folder / "fb.txt", 1)
    edges = rising(time_axis, divided, found["vdd"] / 2)
    counts = np.diff(edges) / period
    say(f"div at {top / 1e9:.3f} GHz: divided periods of {', '.join(f'{count:.2f}' for count in counts)} input cycles")

    # After the first period, a run of eights must give way to a run of fours
    body = list(counts[1:])
    eights = next((index for index, count in enumerate(body) if abs(count - SEARCH_CAL) > 0.25), len(body))
    fours = body[eights:]
    if eights < first - 2 or len(fours) < second - 2 or any(abs(count - GAIN_CAL) > 0.25 for count in fours):
        raise BenchError(f"the divider miscounts at {top / 1e9:.3f} GHz: periods of "
                         f"{', '.join(f'{count:.2f}' for count in counts)} input cycles, not eights then fours")


# Pump and detector

def measure_pump(folder, found):
    """Up and down currents per code at mid window, and their common change over the window."""
    vdd = found["vdd"]
    middle = vdd / 2
    run_deck(folder, "model_pump.sp", {"vlow": 0.1, "vhigh": vdd - 0.1, "vstep": 0.1})
    result = {"vmid": middle}
    for side in ("up", "down"):
        offsets, shares, currents = [], [], []
        for code in range(8):
            path = folder / f"{side}{code}.txt"
            if not path.exists():
                raise BenchError(f"the pump run wrote no {path.name}")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
            if data.shape[0] < 5 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
                raise BenchError(f"{path.name} holds no usable sweep")
            volts, amps = data[:, 0], data[:, 1]
            current = float(np.interp(middle, volts, amps))
            if current <= 0:
                raise BenchError(f"pump code {code} {side} current is {current:.3g} A at {middle:.3f} V")
            currents.append(current)
            inside = (volts >= MARGIN - 1e-9) & (volts <= vdd - MARGIN + 1e-9)
            offsets += list(volts[inside] - middle)
            shares += list(amps[inside] / current - 1)
        offsets, shares = np.array(offsets), np.array(shares)
        (linear, square), *_ = np.linalg.lstsq(np.column_stack([offsets, offsets ** 2]), shares, rcond=None)
        key = "up" if side == "up" else "dn"
        result[key] = currents
        result[f"{key}_shape"] = (float(linear), float(square))
    say("pump at mid window, up/down per code (uA): "
        + ", ".join(f"{u * 1e6:.2f}/{d * 1e6:.2f}" for u, d in zip(result["up"], result["dn"])))
    say(f"pump change over the window: up {result['up_shape'][0]:+.3f}/V {result['up_shape'][1]:+.3f}/V2, "
        f"down {result['dn_shape'][0]:+.3f}/V {result['dn_shape'][1]:+.3f}/V2")
    return result


def measure_detector(folder):
    figures = ngrun.measures(run_deck(folder, "model_pfd.sp", {"offset": 0.0}))
    missing = [name for name in ("up_width", "dn_width") if name not in figures]
    if missing:
        raise BenchError(f"the detector run measured no {', '.join(missing)}")
    up, down = figures["up_width"], figures["dn_width"]
    for name, value in (("up", up), ("down", down)):
        if not 5e-12 < value < 300e-12:
            raise BenchError(f"the detector's {name} pulse is {value * 1e12:.1f} ps at zero offset")
    say(f"detector pulses at zero offset: up {up * 1e12:.2f} ps, down {down * 1e12:.2f} ps")
    return {"pulse_up": up, "pulse_dn": down}


def static_error(pump, detector, code, share=1.0):
    """Phase error in reference cycles at which the pulses' charges cancel, reference minus divided."""
    iup, idn = pump["up"][code] * share, pump["dn"][code] * share
    up, down = detector["pulse_up"] * FREF, detector["pulse_dn"] * FREF
    if iup * up > idn * down:
        return down - iup * up / idn
    return idn * down / iup - up


def cp_values(pump, detector, share):
    words = [f"iup{code}={value * share:.6g}" for code, value in enumerate(pump["up"])]
    words += [f"idn{code}={value * share:.6g}" for code, value in enumerate(pump["dn"])]
    words += [f"vmid={pump['vmid']:.6g}", f"up1={pump['up_shape'][0]:.6g}", f"up2={pump['up_shape'][1]:.6g}",
              f"dn1={pump['dn_shape'][0]:.6g}", f"dn2={pump['dn_shape'][1]:.6g}",
              f"pulse_up={detector['pulse_up']:.6g}", f"pulse_dn={detector['pulse_dn']:.6g}"]
    return " ".join(words)


def mismatch_extremes(folder, found):
    """Lowest and highest Icp x R share of the seeded samples, against the nominal circuit, run in the prepared
    block folder."""
    try:
        from benches.pump_mismatch import icpr_samples
    except ImportError:
        raise BenchError("benches/pump_mismatch.py has no icpr_samples") from None
    result = icpr_samples(folder, found, SEEDS)
    samples = result.get("samples") if isinstance(result, dict) else None
    if not samples or len(samples) != len(SEEDS):
        raise BenchError(f"icpr_samples gave {len(samples or [])} samples for {len(SEEDS)} seeds")
    for seed, share in samples:
        if not (isinstance(share, (int, float)) and math.isfinite(share) and share > 0):
            raise BenchError(f"icpr_samples gave share {share!r} for seed {seed}")
    low = min(samples, key=lambda item: item[1])
    high = max(samples, key=lambda item: item[1])
    say(f"Icp x R over seeds {SEEDS[0]} to {SEEDS[-1]}: lowest {low[1]:.4f} (seed {low[0]}), "
        f"highest {high[1]:.4f} (seed {high[0]}) of nominal")
    return {"low": low, "high": high}


# Worst-of picks

def worst_bandwidth(values, limits=BANDWIDTH_LIMITS):
    """The bandwidth farthest outside, or nearest to, the limits."""
    if not values:
        raise BenchError("no bandwidth to judge")
    low, high = limits
    return min(values, key=lambda value: min(value - low, high - value))


def worst_peaking(values):
    if not values:
        raise BenchError("no peaking to judge")
    return max(values)


def worst_lock_time(values):
    if not values:
        raise BenchError("no lock time to judge")
    return max(values)


# Loop model

def build_osdi(folder):
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on the PATH")
    target = folder / "osdi"
    target.mkdir(parents=True, exist_ok=True)
    built = []
    for name in BLOCKS:
        source, image = SOURCES / f"{name}.va", target / f"{name}.osdi"
        done = subprocess.run(["openvaf", str(source), "-o", str(image)], capture_output=True, text=True)
        if done.returncode != 0 or not image.exists():
            raise BenchError(f"openvaf failed on {source.name}: {done.stderr.strip()[-400:]}")
        built.append(image)
    return built


def build_logic(folder, name, defines=()):
    """Compile the logic and its d_cosim wrapper into the run folder."""
    if "[21:0] dout" not in WRAPPER.read_text():
        raise BenchError("the d_cosim wrapper does not give the 22-bit output with lock and cal_fail")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(WRAPPER)]
    image = folder / name
    command = ["iverilog", "-g2012", *(f"-D{item}" for item in defines), "-o", str(image), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"the logic did not compile: {(done.stdout + done.stderr).strip()[-600:]}")
    return image


def bridges(vdd):
    return (f".model toggle adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p\n"
            f".model level dac_bridge out_low=0 out_high={vdd:.4g} t_rise=20p t_fall=20p input_load=0\n")


# Outputs of the wrapper, bit 0 first
OUTPUT_NODES = ["m0", "m1", "m2", "m3", "m4", "b0", "b1", "b2", "b3", "b4", "c0", "c1", "c2", "en", "fen", "fs0",
                "fs1", "biasen", "vcoen", "ringfast", "lockflag", "calfail"]
TRACK_LINES = 20


def cosim_block(image, arguments, vdd):
    """The logic in Icarus, driving every control node of the model."""
    listed = " ".join(f'"{word}"' for word in [f"./{image.name}", *arguments])
    # List every vector from its top bit down, as ivlng orders them
    outputs = " ".join(f"q{bit}" for bit in range(len(OUTPUT_NODES) - 1, -1, -1))
    track = " ".join(f"t{bit}" for bit in range(TRACK_LINES - 1, -1, -1))
    # The deck has no window comparators, so hold vctrl inside the tracker's dead band. Its code then stays at
    # the middle, which the deck's trk node holds.
    return ("* Logic in Icarus\n" + bridges(vdd)
            + f"vrst rstn 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 20e-12:.4g} {vdd})\n"
            + "aclocks [refclk fbclk rstn] [dref dfb drst] toggle\n"
            + "vwindow window 0 0\n"
            + "awindow [window window window] [dvchi dvcmid dvclo] toggle\n"
            + f"alogic [drst dfb dref dvchi dvcmid dvclo] [{outputs} {track}] logic\n"
            + f".model logic d_cosim delay=1p simulation=\"ivlng\" sim_args=[{listed}]\n"
            + f"alevels [{' '.join(f'q{bit}' for bit in range(len(OUTPUT_NODES)))}] [{' '.join(OUTPUT_NODES)}] level\n"
            + "vfrac frac 0 0\n")


def fixed_block(vdd, fraction):
    """Constant control nodes, for runs with the band, modulus and code held in the blocks."""
    lines = ["* Constant controls"]
    for node in OUTPUT_NODES:
        level = vdd if node in ("en", "vcoen", "biasen") else 0.0
        lines.append(f"v{node} {node} 0 {level:.4g}")
    lines.append(f"vfrac frac 0 {fraction:.8g}")
    return "\n".join(lines) + "\n"


SAVED = ("v(freq) v(ophase) v(error) v(vctrl) v(plate) v(held) v(band) v(vcoen) v(lockflag) v(calfail) v(en) v(fen) "
         "v(b0) v(b1) v(b2) v(b3) v(b4) v(c0) v(c1) v(c2)")


def loop_deck(values):
    return Template(LOOP_DECK.read_text()).substitute({key: number(value) for key, value in values.items()})


def run_loop(folder, name, values, logic):
    """Run the loop deck in batch mode and return its record; any error, abort or tiny step fails."""
    deck, log, raw = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.raw"
    text = loop_deck({**values, "raw": raw.name, "saved": SAVED})
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = child_cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    seconds = child_cpu() - before
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line.strip() for line in output.split("\n")
           if ngrun.ERRORS.search(line) or re.search(r"(?i)aborted|unable to open|mismatch", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {bad[:3]}; see {log}")
    if logic and "ravspread_cosim: n_int=" not in output:
        raise BenchError(f"the logic did not report its settings in {name}; see {log}")
    points = re.search(r"(?i)transient timepoints\D*(\d+)", output)
    say(f"{name}: {points[1] if points else 'unknown'} time points, {seconds:.1f} CPU seconds")
    try:
        return spectrum.read_raw(raw), output
    except spectrum.MeasurementError as problem:
        raise BenchError(str(problem)) from None


def base_values(found, fit, pump, detector, output, share):
    vdd = found["vdd"]
    return {"vco_values": vco_values(fit), "cp_values": cp_values(pump, detector, share), "vdd": vdd, "fout": output,
            "fref": FREF, "rscale": found["rscale"], "cscale": found["cscale"], **FILTER,
            "vmid": vdd / 2, "sharpness": 8, "method": "trap", "reltol": 1e-4, "open": WINDOW[0], "close": WINDOW[1],
            "track": TRACK}


def step_run(folder, found, fit, pump, detector, point, share, tag, shape=None, error_start=None, stop=STEP_RUN):
    """Loop in lock with fixed codes and the fraction as a plain ratio, the reference early by the step."""
    vdd = found["vdd"]
    integer = math.floor(point["ratio"])
    values = base_values(found, fit, pump, detector, point["output"], share)
    if shape is not None:
        values["vco_values"] = (f"fcenter={shape['FCENTER']:.8g} bcenter=0 vcenter={shape['VCENTER']:.8g} "
                                f"gain={shape['GAIN']:.8g} curve={shape['CURVE']:.8g}")
    settled = static_error(pump, detector, point["code"], share)
    start = settled + STEP_CYCLES if error_start is None else error_start
    values.update({"band": 0 if shape is not None else point["band"], "modulus": integer, "code": point["code"],
                   "logic": fixed_block(vdd, point["ratio"] - integer), "vstart": point["vctrl"],
                   "error_start": start, "held_start": point["ratio"], "bank_start": 0 if shape is not None else
                   point["band"], "sharpness": 1, "step": f"{STEP_MAX:.4g}", "stop": f"{stop:.6g}"})
    record, _ = run_loop(folder, tag, values, logic=False)
    return record, start, settled


def step_figures(record, start):
    """Bandwidth in MHz and peaking in dB of the step response read from the detector's error."""
    time_axis, error = record["time"], record["v(error)"]
    tail = time_axis >= time_axis[-1] - 0.2e-6
    final = float(np.mean(error[tail]))
    response = (start - error) / (start - final)
    return spectrum.step_response_figures(time_axis, response)


def cold_run(folder, found, fit, pump, detector, output, image, tag, stop):
    """Cold start from reset: enable, band search, gain trim, close and lock, through the logic."""
    vdd = found["vdd"]
    ratio = output / FREF
    integer = math.floor(ratio)
    fraction = int(round((ratio - integer) * 65536))
    # Measure against the programmed ratio, which the 16-bit fraction rounds
    programmed = FREF * (integer + fraction / 65536)
    values = base_values(found, fit, pump, detector, programmed, 1.0)
    arguments = ["+cal=1", f"+n_int={integer}", f"+n_frac={fraction}"]
    values.update({"band": -1, "modulus": -1, "code": -1, "logic": cosim_block(image, arguments, vdd), "vstart": 0.0,
                   "method": COSIM_METHOD,
                   "reltol": COLD_RELTOL,
                   "error_start": 0.0, "held_start": SEARCH_CAL, "bank_start": 0.0,
                   "step": f"{COSIM_MAX:.4g}", "stop": f"{stop:.6g}"})
    record, _ = run_loop(folder, tag, values, logic=True)
    return record, programmed


def decode(record, nodes, vdd, at):
    value = 0
    for bit, node in enumerate(nodes):
        if np.interp(at, record["time"], record[f"v({node})"]) > vdd / 2:
            value |= 1 << bit
    return value


def cold_figures(record, output, vdd):
    time_axis = record["time"]
    enabled = rising(time_axis, record["v(vcoen)"], vdd / 2)
    if enabled.size == 0:
        raise BenchError("the logic never enabled the oscillator")
    if np.any(record["v(calfail)"] > vdd / 2):
        raise BenchError("the logic flagged a calibration failure")
    tail = time_axis >= time_axis[-1] - 1e-6
    reached = output + 1e6 * float(np.mean(record["v(freq)"][tail]))
    if abs(reached / output - 1) > 1e-3:
        raise BenchError(f"the cold start to {output / 1e9:.2f} GHz ends at {reached / 1e9:.4f} GHz, with the divider "
                         f"at {np.mean(record['v(held)'][tail]):.3f} on average")
    flag = record["v(lockflag)"] > vdd / 2
    return spectrum.lock_time(time_axis, record["v(ophase)"], flag, enabled[0], FREF, output, LOCK_WINDOW)


def spread_run(folder, found, fit, pump, detector, point, image, table, tag):
    """Lock from preset codes, then one and a half modulation periods of spread."""
    vdd = found["vdd"]
    integer = math.floor(point["ratio"])
    fraction = int(round((point["ratio"] - integer) * 65536))
    values = base_values(found, fit, pump, detector, point["output"], 1.0)
    arguments = [f"+n_int={integer}", f"+n_frac={fraction}", "+spread=1", f"+spread_start={SPREAD_START}",
                 f"+band={point['band']}", f"+icp={point['code']}", "+pump_en=1", "+force=0", "+ring_fast=0",
                 f"+table=./{table.name}"]
    lock_at = RESET_RELEASE + SPREAD_START / FREF
    stop = lock_at + SPREAD_PERIODS * PERIOD_CYCLES / FREF + AVERAGE_WINDOW
    values.update({"band": -1, "modulus": -1, "code": -1, "logic": cosim_block(image, arguments, vdd),
                   "method": COSIM_METHOD,
                   "vstart": point["vctrl"] + 0.01, "error_start": STEP_CYCLES, "held_start": integer,
                   "bank_start": point["band"], "step": f"{COSIM_MAX:.4g}", "stop": f"{stop:.6g}"})
    record, _ = run_loop(folder, tag, values, logic=True)
    return record, lock_at


def spread_figures(record, output, lock_at, spread=SPREAD_PCT):
    time_axis, phase = record["time"], record["v(ophase)"]
    grid, frequency = spectrum.averaged_frequency(time_axis, phase, AVERAGE_WINDOW)
    period = spectrum.modulation_period(grid, frequency, lock_at)
    programmed = 2 * spread / 100 * output
    measured = spectrum.deviation(grid, frequency, lock_at, period, AVERAGE_WINDOW)
    starts = [lock_at + share * period for share in (0.0, 0.25, 0.5)]
    reduction, _ = spectrum.worst_peak_reduction_db(time_axis, phase, starts, period)
    return {"deviation_mhz": measured / 1e6, "deviation_error_pct": abs(measured - programmed) / programmed * 100,
            "modulation_khz": 1e-3 / period,
            "modulation_error_pct": abs(1 / period - TARGET_MODULATION_HZ) / TARGET_MODULATION_HZ * 100,
            "peak_reduction_db": reduction}, (grid, frequency, period)


def profile_table(folder, point, pump, vdd, cscale, rscale, spread=SPREAD_PCT, name="profile.hex"):
    """The precompensated profile for the loop at its trimmed code, written as the table file."""
    path = folder / name
    code = point["code"]
    icp = min(pump["up"][code], pump["dn"][code])
    command = [sys.executable, "-m", "model.profile", "--spread", f"{spread}", "--ratio", f"{point['ratio']}",
               "--icp", f"{icp:.6g}", "--kvco", f"{point['kvco']:.6g}", "--r", f"{FILTER['r'] * rscale:.6g}",
               "--c1", f"{FILTER['c1'] * cscale:.6g}", "--c2", f"{FILTER['c2'] * cscale:.6g}", "--out", str(path)]
    say("precompensated profile: " + " ".join(command[3:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not path.exists():
        raise BenchError(f"model.profile failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-600:]}")
    return path


# Model against transistors

def cycle_errors(record, cycles=LOOP_CYCLES):
    """Phase error at each reference edge from the start, divided edge minus reference edge, in seconds."""
    moments = np.arange(cycles) / FREF
    time_axis = record["time"]
    if time_axis[-1] < moments[-1]:
        raise BenchError("the model run ends before the compared cycles")
    return np.interp(moments, time_axis, record["v(error)"]) / FREF


def agreement_pct(model, reference):
    """Largest per-cycle difference as a share of the reference response's peak."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.size == 0 or model.shape != reference.shape:
        raise BenchError(f"{model.size} model cycles against {reference.size} transistor cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise BenchError("a compared cycle is not a number")
    peak = float(np.max(np.abs(reference)))
    if peak <= 0:
        raise BenchError("the transistor response has no peak")
    return float(np.max(np.abs(model - reference))) / peak * 100


def transistor_comparison(folder, found, fit, pump, detector, point, ledger):
    try:
        from benches.loop import transistor_runs
    except ImportError:
        raise BenchError("benches/loop.py has no transistor_runs") from None
    shape = point["shape"]
    result = transistor_runs(folder, found, point["band"], point["code"], dict(shape), point["vctrl"])
    ledger.charge("transistor runs")
    needed = ("lock_error_ps", "lock_ppm", "vctrl", "shape", "step_s", "transistor_errors_s", "settling_errors_s")
    missing = [key for key in needed if key not in result]
    if missing:
        raise BenchError(f"transistor_runs gave no {', '.join(missing)}")
    aimed = {**point, "vctrl": float(result["vctrl"])}
    record, _, _ = step_run(folder, found, fit, pump, detector, aimed, 1.0, "model_cycles", shape=result["shape"],
                            error_start=float(result["step_s"]) * FREF, stop=(LOOP_CYCLES + 2) / FREF)
    ledger.charge("model cycles")
    model = cycle_errors(record)
    transistor = np.asarray(result["transistor_errors_s"], dtype=float)
    settling = np.asarray(result["settling_errors_s"], dtype=float)
    say("phase error per cycle, model (ps): " + " ".join(f"{value * 1e12:+.1f}" for value in model))
    say("phase error per cycle, transistors (ps): " + " ".join(f"{value * 1e12:+.1f}" for value in transistor))
    say("phase error per cycle, settling run (ps): " + " ".join(f"{value * 1e12:+.1f}" for value in settling))
    return {"lock_error_ps": float(result["lock_error_ps"]), "lock_ppm": float(result["lock_ppm"]),
            "model_error_pct": agreement_pct(model, transistor),
            "settling_agreement_pct": agreement_pct(model, settling)}


# Plots

def plot_cold(record, output, enabled, path, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_axis = record["time"]
    frequency = output + 1e6 * record["v(freq)"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.plot((time_axis - enabled) * 1e6, frequency / 1e9, lw=0.6)
    upper.axhline(output / 1e9, color="grey", lw=0.5)
    upper.set_ylabel("ring (GHz)")
    lower.plot((time_axis - enabled) * 1e6, record["v(vctrl)"] * 1e3, lw=0.8, label="vctrl")
    lower.plot((time_axis - enabled) * 1e6, record["v(lockflag)"] * 1e3, lw=0.8, label="lock flag")
    lower.set_ylabel("vctrl and lock flag (mV)")
    lower.set_xlabel("time from enable (us)")
    lower.legend(fontsize=8)
    upper.set_title(f"Cold start to {output / 1e9:.2f} GHz\n{run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_spread(measured, output, lock_at, path, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid, frequency, period = measured
    keep = (grid >= lock_at) & (grid <= lock_at + period)
    moment = grid[keep] - lock_at
    target = SPREAD_PCT / 100 * output * spectrum.triangle(moment / (PERIOD_CYCLES / FREF))
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(moment * 1e6, frequency[keep] / 1e6, lw=1, label="model, 0.5 us average")
    axis.plot(moment * 1e6, target / 1e6, lw=0.8, ls="--", color="black", label="target triangle")
    axis.set_xlabel("time from spread start (us)")
    axis.set_ylabel(f"offset from {output / 1e9:.2f} GHz (MHz)")
    axis.set_title(f"Spread at +-{SPREAD_PCT}% at {output / 1e9:.2f} GHz\n{run_name}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_steps(responses, path, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    outputs = sorted({output for output, _, _, _ in responses})
    colours = dict(zip(outputs, ["tab:blue", "tab:orange", "tab:green", "tab:red"]))
    for (output, end, share, seed), (time_axis, response) in responses.items():
        axis.plot(time_axis * 1e6, response, lw=0.9, color=colours[output], ls="-" if end == "low" else "--",
                  label=f"{output / 1e9:.1f} GHz, {end}est Icp x R, x{share:.3f} (seed {seed})")
    axis.axhline(1, color="grey", lw=0.5)
    axis.set_xlim(0, 2)
    axis.set_xlabel("time from the phase step (us)")
    axis.set_ylabel("output phase over the step")
    axis.set_title(f"Phase steps after trim\n{run_name}", fontsize=9)
    axis.legend(fontsize=7, title="step at, Icp x R sample", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# Bench

def run(args, ledger):
    given = ngrun.signoff_corner()
    found = given if given is not None else ngrun.corner(args.corner)
    run_name = "model-" + found["name"]
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "model" / found["name"]
    folder = folder.resolve()
    blocks = folder / "blocks"
    ngrun.prepare(blocks, found["name"], extra_kit=["BUFx2_ASAP7_75t_L"])
    found = ngrun.signoff_corner() or found
    vdd = found["vdd"]
    say(f"run {run_name} at vdd={vdd} temp={found['temp']} rscale={found['rscale']} cscale={found['cscale']} "
        f"in {folder}")
    figures, failures = {}, []

    # Measure the blocks
    fit, measured = measure_oscillator(blocks, found)
    ledger.charge("oscillator")
    # The divider's count at the ring's top frequency is the model bench's check; the loop bench's ten-cycle run
    # counts on transistors at 3.0 GHz
    if not args.loop:
        measure_divider(blocks, found, float(np.max(measured[0][1])))
        ledger.charge("divider")
    pump = measure_pump(blocks, found)
    ledger.charge("pump")
    detector = measure_detector(blocks)
    ledger.charge("detector")

    # Calibrate as the logic does
    points = {}
    for output in OUTPUTS:
        point = operating_point(fit, vdd, output)
        points[output] = point
        say(f"{output / 1e9:.1f} GHz: band {point['band']}, gain count {point['delta']}, code {point['code']}, "
            f"lock at {point['vctrl']:.4f} V, Kvco {point['kvco'] / 1e9:.3f} GHz/V")
        if not MARGIN <= point["vctrl"] <= vdd - MARGIN:
            raise BenchError(f"{output / 1e9:.1f} GHz locks at {point['vctrl']:.4f} V, outside the control window")
    # Measure the tracking code on the band calibrated for the spread output
    if not args.loop:
        fit["code"] = measure_code(blocks, found, points[SPREAD_OUTPUT]["band"])
        ledger.charge("tracking code")

    # Prepare the model
    osdi = build_osdi(folder)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                                  *(f"osdi '{path}'" for path in osdi)]) + "\n")
    ledger.charge("model build")

    # The loop bench needs only the fitted blocks and the preset point at 3.0 GHz; the cold starts, phase steps
    # and spread are the model bench's rows and are not run again here
    if args.loop:
        figures.update(transistor_comparison(folder, found, fit, pump, detector, points[SPREAD_OUTPUT], ledger))
        return run_name, figures, failures

    ends = mismatch_extremes(blocks, found)
    ledger.charge("mismatch samples")

    # Start cold at each output
    cold_image = build_logic(folder, "logic.vvp")
    times, cold = [], {}
    for output, point in points.items():
        tag = f"cold_{output / 1e9:.1f}"
        for stop in COLD_RUNS:
            record, programmed = cold_run(folder, found, fit, pump, detector, output, cold_image, tag, stop)
            try:
                result = cold_figures(record, programmed, vdd)
                break
            except spectrum.MeasurementError as problem:
                result = problem
                if stop < COLD_RUNS[-1]:
                    say(f"{tag}: {problem}; again for {COLD_RUNS[-1] * 1e6:.1f} us")
        end = record["time"][-1]
        band = decode(record, ["b0", "b1", "b2", "b3", "b4"], vdd, end)
        code = decode(record, ["c0", "c1", "c2"], vdd, end)
        say(f"{tag}: logic chose band {band} and code {code} (fit: {point['band']} and {point['code']})")
        points[output] = operating_point(fit, vdd, output, band, code)

        # Count a cold start that never meets the lock criterion at its longest run as locking no earlier than
        # LOCK_WINDOW before that run's end, so the row sees a figure over its limit rather than none
        if isinstance(result, spectrum.MeasurementError):
            enabled = rising(record["time"], record["v(vcoen)"], vdd / 2)
            if enabled.size == 0:
                raise BenchError(f"{tag}: the logic never enabled the oscillator")
            bound = (record["time"][-1] - LOCK_WINDOW - enabled[0]) * 1e6
            say(f"{tag}: not locked by the lock criterion ({result}); lock time counted as at least {bound:.3f} us")
            times.append(bound)
            continue
        say(f"{tag}: lock flag {result['flag_us']:.3f} us, phase and frequency settled {result['settled_us']:.3f} us "
            f"after enable")
        times.append(result["lock_time_us"])
        cold[output] = (record, result)
    ledger.charge("cold starts")
    if len(times) == len(points):
        figures["lock_time_us"] = worst_lock_time(times)

    # Step the phase after the logic's trim at both ends of the samples
    bandwidths, peakings, responses = [], [], {}
    for output, point in points.items():
        for end in ("low", "high"):
            seed, share = ends[end]
            tag = f"step_{output / 1e9:.1f}_{end}"
            record, start, _ = step_run(folder, found, fit, pump, detector, point, share, tag)
            bandwidth, peaking, response = step_figures(record, start)
            bandwidths.append(bandwidth / 1e6)
            peakings.append(peaking)
            responses[(output, end, share, seed)] = (record["time"], response)
            say(f"{tag}: Icp x R x{share:.4f} (seed {seed}), bandwidth {bandwidth / 1e6:.3f} MHz, "
                f"peaking {peaking:.3f} dB")
    ledger.charge("phase steps")
    figures["bandwidth_mhz"] = worst_bandwidth(bandwidths)
    figures["bandwidth_min_mhz"] = min(bandwidths)
    figures["bandwidth_max_mhz"] = max(bandwidths)
    figures["peaking_db"] = worst_peaking(peakings)

    # Spread at 3.0 GHz
    point = points[SPREAD_OUTPUT]
    table = profile_table(folder, point, pump, vdd, found["cscale"], found["rscale"])
    preset_image = build_logic(folder, "preset.vvp", [f"RESET_BAND={point['band']}", f"RESET_ICP={point['code']}",
                                                       "RESET_MANUAL=1", "RESET_PUMP=1"])
    record, lock_at = spread_run(folder, found, fit, pump, detector, point, preset_image, table, "spread")
    spread, measured = spread_figures(record, SPREAD_OUTPUT, lock_at)
    ledger.charge("spread")
    say(f"spread: deviation {spread['deviation_mhz']:.3f} MHz, modulation {spread['modulation_khz']:.4f} kHz")
    for name in ("deviation_error_pct", "modulation_error_pct", "peak_reduction_db"):
        figures[name] = spread[name]

    if args.plots:
        plots = Path(args.plots).resolve()
        plots.mkdir(parents=True, exist_ok=True)
        plot_name = runs.title_line("model", found["name"], runs.head_commit(), "model")
        record, result = cold.get(SPREAD_OUTPUT, (None, None))
        if record is not None:
            plot_cold(record, SPREAD_OUTPUT, result["enabled_s"], plots / "model_lock.png", plot_name)
        plot_spread(measured, SPREAD_OUTPUT, lock_at, plots / "model_spread.png", plot_name)
        plot_steps(responses, plots / "model_steps.png", plot_name)
        say(f"plots of {plot_name} written to {plots}")

    return run_name, figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model to the corner's block benches and print its figures.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--loop", action="store_true",
                        help="after the block fits, run the transistor runs and the comparison in place of the model's rows")
    parser.add_argument("--out", help="run folder (default build/model/CORNER)")
    parser.add_argument("--plots", nargs="?", const=str(ROOT / "doc" / "plots"), metavar="DIR",
                        help="write model_lock, model_spread and model_steps PNGs into DIR (default doc/plots)")
    args = parser.parse_args(argv)
    started = time.time()
    ledger = Ledger()
    try:
        run_name, figures, failures = run(args, ledger)
    except (BenchError, spectrum.MeasurementError, ngrun.SimulationFailed) as problem:
        say(f"FAILED: {problem}")
        return 1
    ledger.charge("other")
    total = sum(ledger.parts.values())
    say("CPU seconds by part: " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in ledger.parts.items()
                                             if seconds >= 0.05) + f"; total {total:.1f}")
    print(f"figures of the behavioural model fitted at the corner, run {run_name}, "
          f"{time.time() - started:.0f} s wall, {total:.0f} s CPU in all")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        say(f"FAILED: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
