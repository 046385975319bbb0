#!/usr/bin/env python3
"""Reference spur bench"""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngrun  # noqa: E402
from model import bench as model  # noqa: E402
from model.loop import FILTER_C1, FILTER_C2, FILTER_R  # noqa: E402

DECK = ROOT / "benches" / "pump.sp"
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIO = 12
TARGET = REFERENCE * RATIO
SIGMA = 6.7e-3
SEEDS = tuple(range(1, 11))
# Offsets are drawn cell by cell in this order. The window comparators come last, so each seed gives the other
# cells the same offsets with or without them.
CELLS = ("bias", "pfd", "cp", "track")

# One reference cycle is measured, from QUIET before the first edge. In a run at a 1 ps cap its net charge came
# within 1% and its ripple within 2% of the second cycle's (tt).
#
# The divided clock runs at zero offset and the drift is removed, as in the cp_tran deck. The net charge of the
# cycle then comes as one pulse. In lock it splits into two pulses of opposite sign a few picoseconds apart, whose
# fundamental is far smaller, so the figure bounds the locked ripple from above at half the cost of a search on
# the offset. Runs at the offset that nulls the charge read 0.00075 and 0.00077 mV against 0.0097 and 0.0264 mV
# at zero offset (tt, nominal and seed 2), so the bound stands more than 20 dB above the locked spur.
LEAD = 0.5e-9
QUIET = 0.25e-9
# Step cap outside the deck's step grid, and a cap for a run that stops on the time step
STEPS = (50e-12, 3e-12)
# Shunt on every node, and a stronger one for a sample whose operating point fails. The deck's own line must hold
# the first. 100 MOhm leaks under 7 nA a node, under 0.03 fC a cycle at vctrl.
SHUNTS = ("1e9", "1e8")

# Oscillator runs: the search tap, the gain taps and the span of the gain run about the lock voltage
SEARCH_TAP = model.TAPS[1]
GAIN_TAPS = (model.TAPS[0], model.TAPS[2])
KVCO_SPAN = 0.025
LOCK_TOLERANCE = 0.01


class MeasureError(ValueError):
    """A waveform or figure that cannot give a measurement."""


def say(text):
    print(f"pump: {text}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Measurements

def ripple_amplitude(time, value, frequency, start, stop):
    """Amplitude of the fundamental at frequency over [start, stop], after the line through the window's ends is
    removed.

    The window must hold a whole number of periods. A periodic waveform returns to its start value after them, so
    the line through the ends is the linear drift alone, whatever the ripple's shape."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 20:
        raise MeasureError(f"the waveform has {time.size} points, too few for the ripple")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time axis does not rise")
    if not (frequency > 0 and stop > start):
        raise MeasureError(f"no window from {start:g} to {stop:g} s at {frequency:g} Hz")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods, not a whole number")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the waveform's "
                           f"{time[0]:g} to {time[-1]:g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 10:
        raise MeasureError(f"the window holds only {inside} points")

    # remove the drift, then take the fundamental on a uniform grid
    count = 4000 * int(round(periods))
    grid = np.linspace(start, stop, count, endpoint=False)
    first, last = np.interp([start, stop], time, value)
    residual = np.interp(grid, time, value) - first - (last - first) * (grid - start) / (stop - start)
    phase = 2 * np.pi * frequency * (grid - start)
    return float(2 * abs(np.mean(residual * np.exp(-1j * phase))))


def net_charge(time, current, start, stop):
    """Charge that current carries over [start, stop]."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(current[inside])):
        raise MeasureError("the current waveform cannot give the net charge")
    return float(np.trapezoid(current[inside], time[inside]))


def spur_dbc(kvco, amplitude, reference):
    """Narrow-band FM sideband of a ripple of amplitude (V) at the reference on an oscillator of gain kvco (Hz/V)."""
    for name, value in (("gain", kvco), ("ripple", amplitude), ("reference", reference)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"the spur needs a positive {name}, not {value!r}")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


def worst(figures):
    """The (label, value) pair with the largest value; every value must be a number."""
    if not figures:
        raise MeasureError("no spur figures to pick the worst from")
    for label, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"{label} gave {value!r}, not a number")
    label = max(figures, key=lambda key: figures[key])
    return label, figures[label]


def read_waveform(path):
    """Time, vctrl and pump current from a pump run's wrdata file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if [name.lower() for name in names] != ["time", "v(vctrl)", "i(vq)"]:
        raise MeasureError(f"{path} has the columns {names}, not time, v(vctrl) and i(vq)")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 20 or data.shape[1] != 3:
        raise MeasureError(f"{path} holds no usable waveform")
    return data[:, 0], data[:, 1], data[:, 2]


# Threshold offsets

def devices(text):
    """(line index, cell, name) of every FinFET in the subcircuits of CELLS."""
    found, inside = [], None
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1].lower() if len(words) > 1 and words[1].lower() in CELLS else None
        elif words[:1] and words[0].lower() == ".ends":
            inside = None
        elif inside and words and words[0][0] in "Nn":
            found.append((index, inside, words[0]))
    return lines, found


def with_offsets(text, seed):
    """The netlist with a seeded delvtrand on every listed device, and the largest offset drawn.

    The draw is in the order of CELLS and then of the devices inside each cell, so a netlist that lists the cells
    in another order gets the same offset on every device."""
    lines, found = devices(text)
    if sorted({cell for _, cell, _ in found}) != sorted(CELLS):
        raise ngrun.SimulationFailed(f"pump: the netlist lacks {', '.join(set(CELLS) - {c for _, c, _ in found})}")
    ordered = sorted(found, key=lambda entry: (CELLS.index(entry[1]), entry[0]))
    offsets = np.random.default_rng(seed).normal(0.0, SIGMA, len(ordered))
    for (index, _, _), offset in zip(ordered, offsets):
        body, mark, comment = lines[index].partition(" $")
        lines[index] = f"{body.rstrip()} delvtrand={offset:.6e}{mark}{comment}"
    return "\n".join(lines), len(ordered), float(np.max(np.abs(offsets)))


# Oscillator at 3.0 GHz

def search_count(frequency):
    return math.floor(frequency * model.SEARCH_CYCLES / (model.SEARCH_CAL * REFERENCE))


def gain_count(frequency):
    return math.floor(frequency * model.GAIN_CYCLES / (model.GAIN_CAL * REFERENCE))


def first_band(found):
    """The band that the ring's rough period scaling puts nearest the target at mid window."""
    def period(band):
        return math.sqrt(model.guess(band, found, True) * model.guess(band, found, False))
    return min(range(32), key=lambda band: abs(period(band) - 1 / TARGET))


def choose_band(measure, start):
    """The band that the logic's search picks, from measure(band), the frequency at the search tap.

    The search takes the slowest band whose count reaches the target, or its slower neighbour where that count is
    nearer. Frequency falls with the band code, so the walk goes up from a band that reaches the target and down
    from one that does not."""
    target = model.SEARCH_CAL * RATIO
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = search_count(measure(band))
        return counts[band]

    band = start
    if count(band) >= target:
        while band < 31 and count(band + 1) >= target:
            band += 1
    else:
        while count(band) < target:
            if band == 0:
                raise MeasureError("no band reaches the target at the search tap")
            band -= 1
    if band < 31 and abs(count(band + 1) - target) < abs(count(band) - target):
        band += 1
    return band, counts


def trim_code(low, high):
    """Pump code that the logic sets from the frequencies at the two gain taps."""
    delta = gain_count(high) - gain_count(low)
    if delta <= 0:
        raise MeasureError(f"the band shows no gain between the taps ({delta} counts)")
    raw = math.floor(model.GAIN_TARGET / 16 * RATIO / delta + 0.5) - 4
    return min(max(raw, 0), 7), delta


def lock_guess(volts, hertz, target):
    """Control voltage at which the quadratic through three measured points reaches target."""
    coefficients = np.polyfit(volts, hertz, 2)
    coefficients[-1] -= target
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-12]
    near = [root for root in roots if min(volts) - 0.1 <= root <= max(volts) + 0.1]
    if not near:
        raise MeasureError(f"the band does not reach {target / 1e9:.3f} GHz near the taps")
    middle = float(np.mean(volts))
    return min(near, key=lambda root: abs(root - middle))


def ring(folder, found, band, levels):
    """Frequencies of one band at evenly spaced control levels, from the model bench's oscillator deck."""
    try:
        frequencies, _ = model.oscillator_band(folder, found, band, list(levels))
    except model.BenchError as failure:
        if "periods" not in str(failure):
            raise ngrun.SimulationFailed(f"pump: oscillator run of band {band}: {failure}") from None

        # give a ring slower than its process's guess twice the dwell
        say(f"band {band}: {failure}, again with twice the dwell")
        try:
            frequencies, _ = model.oscillator_band(folder, found, band, list(levels), slowdown=2.0)
        except model.BenchError as again:
            raise ngrun.SimulationFailed(f"pump: oscillator run of band {band}: {again}") from None
    return [float(value) for value in frequencies]


def operating_point(folder, found):
    """Band, code, lock voltage and gain at the target, from short runs of the ring."""
    vdd = found["vdd"]
    tap = SEARCH_TAP * vdd

    # search the band at the middle tap
    def measure(band):
        frequency = ring(folder, found, band, [tap])[0]
        say(f"band {band} runs at {frequency / 1e9:.4f} GHz at {tap:.3f} V")
        return frequency

    start = first_band(found)
    first = measure(start)
    period = math.sqrt(model.guess(start, found, True) * model.guess(start, found, False))
    step = (math.sqrt(model.guess(start + 1, found, True) * model.guess(start + 1, found, False)) - period)
    jump = start + round((1 / TARGET - 1 / first) * period * first / step)
    middle = {start: first}

    def cached(band):
        if band not in middle:
            middle[band] = measure(band)
        return middle[band]

    band, _ = choose_band(cached, min(max(jump, 0), 31))

    # code from the gain taps, then the lock voltage
    low, high = ring(folder, found, band, [GAIN_TAPS[0] * vdd, GAIN_TAPS[1] * vdd])
    code, delta = trim_code(low, high)
    volts = [GAIN_TAPS[0] * vdd, tap, GAIN_TAPS[1] * vdd]
    guess = lock_guess(volts, [low, middle[band], high], TARGET)
    say(f"band {band}: {low / 1e9:.4f} and {high / 1e9:.4f} GHz at the gain taps, {delta} counts, code {code}, "
        f"lock near {guess:.4f} V")

    # gain about the lock voltage
    below, above = ring(folder, found, band, [guess - KVCO_SPAN, guess + KVCO_SPAN])
    kvco = (above - below) / (2 * KVCO_SPAN)
    if not kvco > 0:
        raise MeasureError(f"the ring's gain at band {band} is {kvco:.4g} Hz/V, not positive")
    vctrl = guess - KVCO_SPAN + (TARGET - below) / kvco
    if abs(vctrl - guess) > KVCO_SPAN or abs(vctrl - guess) * kvco > LOCK_TOLERANCE * TARGET:
        raise MeasureError(f"the lock voltage {vctrl:.4f} V is far from the guess {guess:.4f} V")
    say(f"band {band}: {below / 1e9:.4f} and {above / 1e9:.4f} GHz at {guess - KVCO_SPAN:.4f} and "
        f"{guess + KVCO_SPAN:.4f} V, gain {kvco / 1e9:.4f} GHz/V, lock at {vctrl:.4f} V")
    return {"band": band, "code": code, "vctrl": vctrl, "kvco": kvco}


# Pump runs

def pump_values(point, step):
    code = point["code"]
    return {"stop": LEAD - QUIET + PERIOD, "maxstep": step, "refstart": LEAD, "offset": 0.0,
            "icp0": code & 1, "icp1": code >> 1 & 1, "icp2": code >> 2 & 1, "vctrl0": point["vctrl"],
            "rfilter": FILTER_R, "c1filter": FILTER_C1, "c2filter": FILTER_C2}


def pump_run(folder, point, cells):
    """Ripple and net charge of one reference cycle; a run that stops on the time step is repeated at a shorter cap."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", ".spiceinit"):
        (folder / name).write_text((folder.parent / name).read_text())
    (folder / "cells.spice").write_text(cells)
    attempts = [(STEPS[0], SHUNTS[0])]
    while attempts:
        step, shunt = attempts.pop(0)
        text = model.with_params(DECK.read_text(), pump_values(point, step), DECK.name)
        if f"rshunt={SHUNTS[0]}" not in text:
            raise MeasureError(f"{DECK.name} does not set rshunt={SHUNTS[0]}")
        text = text.replace(f"rshunt={SHUNTS[0]}", f"rshunt={shunt}")
        (folder / "pump.txt").unlink(missing_ok=True)
        try:
            ngrun.run(DECK, folder, text=text)
            break
        except ngrun.SimulationFailed as failure:
            reason = str(failure).lower()
            if "operating point" in reason and shunt == SHUNTS[0]:
                say(f"{folder.name}: the operating point failed with a {shunt} Ohm shunt, again with {SHUNTS[1]}")
                attempts = [(step, SHUNTS[1])]
            elif "timestep too small" in reason and step != STEPS[-1]:
                say(f"{folder.name} stopped on the time step with a {step * 1e12:g} ps cap outside the grid, "
                    f"again with {STEPS[-1] * 1e12:g} ps everywhere")
                attempts = [(STEPS[-1], shunt)]
            else:
                raise

    # measure the cycle
    time, vctrl, current = read_waveform(folder / "pump.txt")
    start = LEAD - QUIET
    amplitude = ripple_amplitude(time, vctrl, REFERENCE, start, start + PERIOD)
    charge = net_charge(time, current, start, start + PERIOD)
    return {"ripple": amplitude, "charge": charge, "step": step}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference spur at 3.0 GHz over seeded threshold offsets.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as temp=-40 or rscale=0.8")
    parser.add_argument("--out", help="run folder (default build/sim/pump-CORNER)")
    parser.add_argument("--samples", type=int, default=len(SEEDS),
                        help="seeded samples to run (default all 10); fewer give a development figure, not the row's")
    args = parser.parse_args(argv)
    if not 1 <= args.samples <= len(SEEDS):
        parser.error(f"--samples must lie between 1 and {len(SEEDS)}")
    changes = dict(item.split("=", 1) for item in args.at)

    # pick the run folder
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    elif args.out:
        folder = Path(args.out)
    else:
        folder = ROOT / "build" / "sim" / "-".join(["pump", args.corner, *(f"{k}{v}" for k, v in changes.items())])
    found = ngrun.prepare(folder, args.corner, changes)
    say(f"corner {found['name']}, vdd {found['vdd']} V, {found['temp']} C, rscale {found['rscale']}, "
        f"cscale {found['cscale']}, in {folder}")
    started = child_cpu()

    try:
        # find the lock point on the ring
        point = operating_point(folder, found)

        # nominal, then every seed
        cells = (folder / "cells.spice").read_text()
        runs, spurs = {}, {}
        samples = [("nominal", cells, "no offsets")]
        for seed in SEEDS[:args.samples]:
            text, count, largest = with_offsets(cells, seed)
            samples.append((f"seed {seed}", text, f"offsets up to {largest * 1e3:.1f} mV on {count} devices"))
        for label, text, note in samples:
            runs[label] = pump_run(folder / label.replace(" ", ""), point, text)
            spurs[label] = spur_dbc(point["kvco"], runs[label]["ripple"], REFERENCE)
            say(f"{label}: ripple {runs[label]['ripple'] * 1e3:.5f} mV, net charge "
                f"{runs[label]['charge'] * 1e15:+.4f} fC a cycle, spur {spurs[label]:.2f} dBc "
                f"({'step grid' if runs[label]['step'] == STEPS[0] else f'{STEPS[-1] * 1e12:g} ps cap'}, {note})")

        # The offsets must move the pump, or delvtrand was not taken.
        if all(runs[label]["ripple"] == runs["nominal"]["ripple"] for label in runs):
            raise MeasureError("every seeded sample gave the nominal ripple, so the offsets were not taken")
        label, value = worst(spurs)
    except MeasureError as error:
        sys.exit(f"pump: {error}")

    # report the corner
    say(f"band {point['band']}, code {point['code']}, lock at {point['vctrl']:.4f} V, "
        f"gain {point['kvco'] / 1e9:.4f} GHz/V")
    say(f"worst spur {value:.2f} dBc at {label}, {child_cpu() - started:.0f} CPU seconds of simulation")
    print(f"ref_spur_dbc = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
