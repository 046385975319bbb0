"""Spread-spectrum and lock measurements"""

import re
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_raw(path):
    """The vectors of a real binary ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no raw file {path}")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    head = data[:mark].decode("ascii", "replace")
    flags = re.search(r"(?m)^Flags:\s*(.*)$", head)
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    listing = re.search(r"(?ms)^Variables:\s*\n(.*)", head)
    if not (flags and count and points and listing):
        raise MeasurementError(f"{path} has a garbled header")
    if "complex" in flags[1]:
        raise MeasurementError(f"{path} holds complex data")
    count, points = int(count[1]), int(points[1])
    names = [line.split()[1].lower() for line in listing[1].strip().split("\n")]
    if len(names) != count:
        raise MeasurementError(f"{path} lists {len(names)} of {count} variables")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasurementError(f"{path} is truncated ({len(body)} of {8 * count * points} bytes)")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def check_record(time, value, name="record"):
    """Both arrays as float, or an error for an empty, ragged, unordered or non-finite record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.size < 2:
        raise MeasurementError(f"{name} is empty")
    if time.shape != value.shape:
        raise MeasurementError(f"{name} has {time.size} times and {value.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name} goes back in time")
    return time, value


def resample(time, value, start, stop, step):
    """Linear interpolation onto a uniform grid from start to stop, which the record must cover."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover "
                               f"{start:.4g} s to {stop:.4g} s")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count + 1)
    return grid, np.interp(grid, time, value)


def averaged_frequency(time, phase, window, step=2e-9):
    """Frequency offset in Hz averaged over window, from an excess phase in cycles."""
    time, phase = check_record(time, phase, "phase record")
    half = int(round(window / 2 / step))
    grid, sampled = resample(time, phase, time[0], time[-1], step)
    if grid.size <= 2 * half + 1:
        raise MeasurementError(f"phase record of {time[-1] - time[0]:.3g} s is shorter than the {window:.3g} s window")
    frequency = (sampled[2 * half:] - sampled[:-2 * half]) / (2 * half * step)
    return grid[half:-half], frequency


def crossings(time, value, hysteresis):
    """Times of zero crossings, each counted only after a swing beyond the opposite threshold, with their signs."""
    found, armed = [], 0
    for index in range(1, value.size):
        before, after = value[index - 1], value[index]
        if armed and before != after and before * after <= 0:
            rising = after > before
            if (rising and armed < 0) or (not rising and armed > 0):
                share = before / (before - after)
                found.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if rising else -1))
                armed = 0
        if after > hysteresis:
            armed = 1
        elif after < -hysteresis:
            armed = -1
    return found


def modulation_period(time, frequency, start):
    """Mean period of the modulation from crossings of its mid level, two apart, after start."""
    time, frequency = check_record(time, frequency, "frequency record")
    keep = time >= start
    time, frequency = time[keep], frequency[keep]
    if time.size < 3:
        raise MeasurementError("frequency record ends before the modulation starts")
    centre = 0.5 * (frequency.max() + frequency.min())
    swing = 0.5 * (frequency.max() - frequency.min())
    if swing <= 0:
        raise MeasurementError("frequency record shows no modulation")
    found = crossings(time, frequency - centre, 0.4 * swing)
    if len(found) < 3:
        raise MeasurementError(f"frequency record is too short for one modulation period ({len(found)} crossings)")
    times = np.array([moment for moment, _ in found])
    return float(np.mean(times[2:] - times[:-2]))


def triangle(phase):
    """Unit triangle that starts at zero and rises, one period per unit of phase."""
    phase = np.mod(phase, 1.0)
    return np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))


def deviation(time, frequency, start, period, window):
    """Signed peak-to-peak deviation in Hz over whole periods from start.

    The averaging window rounds the apexes of a triangle by a share window / period of its peak-to-peak
    value, so the reading is divided by 1 - window / period. The sign is that of the correlation with a
    triangle rising from start, so a modulation of the wrong sense reads negative.
    """
    time, frequency = check_record(time, frequency, "frequency record")
    if not 0 < window < period:
        raise MeasurementError(f"window {window:.3g} s must be shorter than the period {period:.3g} s")
    whole = int(np.floor((time[-1] - start) / period + 1e-6))
    if whole < 1 or time[0] > start:
        raise MeasurementError("frequency record is too short for one modulation period")
    keep = (time >= start) & (time <= start + whole * period)
    span = frequency[keep]
    reading = (span.max() - span.min()) / (1 - window / period)
    sense = np.sum((span - span.mean()) * triangle((time[keep] - start) / period))
    return float(reading if sense >= 0 else -reading)


def peak_power(time, phase, start, period, periods=1, rbw=1e6, shape="gaussian", step=0.5e-9):
    """Peak power of exp(j 2 pi phase) in the resolution bandwidth, as a share of the whole signal.

    The record is taken over whole periods from start, phase in cycles. A pure tone reads 1.
    """
    time, phase = check_record(time, phase, "phase record")
    if periods < 1 or period <= 0:
        raise MeasurementError("the spectrum needs at least one whole period")
    stop = start + periods * period
    count = int(round((stop - start) / step))
    grid, sampled = resample(time, phase, start, stop, (stop - start) / count)
    envelope = np.exp(2j * np.pi * sampled[:-1])
    power = np.abs(np.fft.fftshift(np.fft.fft(envelope))) ** 2 / count ** 2
    spacing = 1.0 / (stop - start)
    reach = int(np.ceil(3 * rbw / spacing))
    offsets = spacing * np.arange(-reach, reach + 1)
    if shape == "gaussian":
        weights = np.exp(-4 * np.log(2) * (offsets / rbw) ** 2)
    elif shape == "flat":
        weights = (np.abs(offsets) <= rbw / 2).astype(float)
    else:
        raise MeasurementError(f"unknown filter shape {shape}")
    return float(np.max(np.convolve(power, weights, mode="same")))


def peak_reduction_db(time, phase, start, period, periods=1, rbw=1e6, shape="gaussian"):
    """Reduction of the spectral peak below the unspread carrier, in dB."""
    return -10 * np.log10(peak_power(time, phase, start, period, periods, rbw, shape))


def worst_peak_reduction_db(time, phase, starts, period, rbw=1e6, shape="gaussian"):
    """Least reduction over one-period windows that begin at each of starts, and the start that gave it."""
    if len(starts) == 0:
        raise MeasurementError("no window start given")
    readings = [(peak_reduction_db(time, phase, start, period, 1, rbw, shape), start) for start in starts]
    return min(readings)


def lock_figures(time, error, phase, at, fref, fout):
    """Phase error in ps, averaged over 8 reference cycles, and frequency error in ppm over 32, at time at.

    error is the reference phase less the divided phase in reference cycles, phase the output's
    excess phase over fout in cycles.
    """
    time, error = check_record(time, error, "phase error record")
    time, phase = check_record(time, phase, "phase record")
    cycle = 1.0 / fref
    if at - 32 * cycle < time[0] or at > time[-1]:
        raise MeasurementError(f"record does not cover 32 reference cycles before {at:.4g} s")
    grid, sampled = resample(time, error, at - 8 * cycle, at, cycle / 64)
    error_ps = float(np.mean(sampled) * cycle * 1e12)
    drift = np.interp(at, time, phase) - np.interp(at - 32 * cycle, time, phase)
    ppm = float(drift / (32 * cycle) / fout * 1e6)
    return error_ps, ppm


def step_response_figures(time, response, points=8000, tail_share=0.1, settled_share=0.02):
    """Closed-loop bandwidth in Hz and peaking in dB from a step response that settles to 1.

    The transfer function is H(f) = 1 - j 2 pi f E(f), where E is the transform of 1 - response over the record,
    so the record must run until the response has settled. Returns the bandwidth, the peaking and the response.
    """
    time, response = check_record(time, response, "step response")
    start, stop = time[0], time[-1]
    grid, sampled = resample(time, response, start, stop, (stop - start) / points)
    error = 1.0 - sampled
    peak = float(np.max(np.abs(error)))
    if peak <= 0:
        raise MeasurementError("step response shows no step")
    tail = grid >= stop - tail_share * (stop - start)
    if np.max(np.abs(error[tail])) > settled_share * peak:
        raise MeasurementError(f"step response has not settled: {np.max(np.abs(error[tail])):.3g} of a unit step "
                               f"over the last {100 * tail_share:.0f}% of the record")
    moment = grid - start
    spacing = moment[1] - moment[0]
    frequency = np.logspace(4, np.log10(0.1 / spacing), 600)
    weights = np.full(moment.size, spacing)
    weights[[0, -1]] *= 0.5
    transform = np.exp(-2j * np.pi * np.outer(frequency, moment)) @ (error * weights)
    magnitude = np.abs(1.0 - 2j * np.pi * frequency * transform)
    top = int(np.argmax(magnitude))
    peaking = max(0.0, 20 * float(np.log10(magnitude[top])))
    level = 1 / np.sqrt(2)
    below = np.nonzero(magnitude[top:] < level)[0]
    if below.size == 0:
        raise MeasurementError("closed loop never falls 3 dB within the record's resolution")
    index = top + int(below[0])
    if index == 0:
        raise MeasurementError("closed loop is 3 dB down at the lowest frequency")
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    bandwidth = float(10 ** (low + share * (high - low)))
    return bandwidth, peaking, response


def lock_time(time, phase, flag, enabled, fref, fout, window=2e-6, phase_limit=20e-12, ppm_limit=100.0,
              average_cycles=8, frequency_cycles=32):
    """Lock time from enable, the later of the lock flag and the settling of phase and frequency.

    phase is the output's excess phase over fout in cycles, which is the output phase against N times the
    reference phase, and flag the lock flag as booleans on the same time axis. The phase, averaged over
    average_cycles reference cycles, must stay within phase_limit of its final value, and the frequency, averaged
    over frequency_cycles, within ppm_limit, from the lock moment to the end of the record, which must run at
    least window longer.
    """
    time, phase = check_record(time, phase, "phase record")
    flag = np.asarray(flag)
    if flag.shape != time.shape:
        raise MeasurementError(f"lock flag has {flag.size} samples for {time.size} times")
    flag = flag.astype(bool)
    cycle = 1.0 / fref
    first = enabled + frequency_cycles * cycle
    if enabled < time[0] or first >= time[-1]:
        raise MeasurementError("record does not cover the start from enable")

    # Average phase and frequency on a grid of eight points a reference cycle
    step = cycle / 8
    grid, sampled = resample(time, phase, enabled, time[-1], step)
    width = int(round(average_cycles * cycle / step))
    span = int(round(frequency_cycles * cycle / step))
    seconds = sampled / fout
    averaged = np.convolve(seconds, np.ones(width) / width, mode="full")[:seconds.size]
    ppm = np.full(seconds.size, np.inf)
    ppm[span:] = (sampled[span:] - sampled[:-span]) / (span * step) / fout * 1e6
    keep = grid >= first
    grid, averaged, ppm = grid[keep], averaged[keep], ppm[keep]
    final = float(np.mean(averaged[grid >= grid[-1] - 0.5e-6]))
    good = (np.abs(averaged - final) <= phase_limit) & (np.abs(ppm) <= ppm_limit)
    if not good[-1]:
        raise MeasurementError("phase and frequency are not settled at the end of the record")
    bad = np.nonzero(~good)[0]
    settled = grid[bad[-1] + 1] if bad.size else grid[0]

    # Take the flag's last rise
    if not flag[-1]:
        raise MeasurementError("lock flag is low at the end of the record")
    low = np.nonzero(~flag)[0]
    if low.size == 0:
        raise MeasurementError("lock flag is high from the start of the record")
    index = low[-1]
    share = 0.5
    raised = time[index] + share * (time[index + 1] - time[index])
    locked = max(raised, settled)
    if time[-1] - locked < window:
        cause = ""
        if bad.size:
            last = bad[-1]
            cause = (f"; the last miss at {(grid[last] - enabled) * 1e6:.3f} us after enable had the phase "
                     f"{(averaged[last] - final) * 1e12:+.1f} ps from its final value and the frequency "
                     f"{ppm[last]:+.1f} ppm")
        raise MeasurementError(f"record ends {(time[-1] - locked) * 1e6:.2f} us after lock, "
                               f"not the {window * 1e6:.1f} us needed{cause}")
    return {"lock_time_us": (locked - enabled) * 1e6, "flag_us": (raised - enabled) * 1e6,
            "settled_us": (settled - enabled) * 1e6, "enabled_s": enabled}
