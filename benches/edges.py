"""Edge times and lock figures from sampled waveforms."""

import numpy as np


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("a waveform needs matching time and value columns of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("the waveform's time runs backwards")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level in one direction, linearly interpolated."""
    time, value = _check(time, value)
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = value[index], value[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def edge_differences(reference, feedback):
    """Each reference edge's nearest feedback edge minus the reference edge."""
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise ValueError("edge differences need reference and feedback edges")
    after = feedback[np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)]
    before = feedback[np.clip(np.searchsorted(feedback, reference) - 1, 0, feedback.size - 1)]
    pick = np.where(np.abs(before - reference) < np.abs(after - reference), before, after)
    return pick - reference


def lock_error(reference, feedback, cycles=50):
    """Largest |feedback - reference| edge difference over the last cycles reference edges, and its sign.

    Each reference edge is paired with the nearest feedback edge, so a slip shows as half a period or more."""
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if reference.size < cycles + 1 or feedback.size < cycles:
        raise ValueError(f"lock error needs {cycles + 1} reference edges and {cycles} feedback edges; "
                         f"the run gave {reference.size} and {feedback.size}")
    difference = edge_differences(reference[-cycles:], feedback)
    worst = int(np.argmax(np.abs(difference)))
    return float(np.abs(difference[worst])), float(difference[worst])


def frequency_ppm(edges, start, stop, nominal):
    """Mean frequency of the edges inside [start, stop] against nominal, in ppm (signed)."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"frequency needs three edges or more between {start:g} s and {stop:g} s")
    if not nominal > 0:
        raise ValueError("the nominal frequency must be positive")
    mean = (inside.size - 1) / (inside[-1] - inside[0])
    return (mean / nominal - 1) * 1e6


def phase_ppm(time, phase, start, stop, nominal):
    """Mean frequency over [start, stop] from an excess phase in cycles, against nominal, in ppm (signed)."""
    time, phase = _check(time, phase)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the phase record does not cover {start:g} s to {stop:g} s")
    if not nominal > 0:
        raise ValueError("the nominal frequency must be positive")
    cycles = np.interp(stop, time, phase) - np.interp(start, time, phase)
    return cycles / (stop - start) / nominal * 1e6


def worst_deviation(time, frequency, nominal, start):
    """Largest relative deviation of a frequency record from nominal at or after start, with its sign."""
    time, frequency = _check(time, frequency)
    if not nominal > 0:
        raise ValueError("the nominal frequency must be positive")
    inside = time >= start
    if not inside.any():
        raise ValueError(f"the frequency record ends before {start:g} s")
    deviation = frequency[inside] / nominal - 1
    return float(deviation[np.argmax(np.abs(deviation))])


def read_columns(path, names):
    """Read an ngspice wrdata file (time and value pairs) into {name: (time, value)}."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"can't read waveforms from {path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise ValueError(f"{path} holds {table.shape[1]} columns, not the {2 * len(names)} of {', '.join(names)}")
    return {name: (table[:, 2 * k], table[:, 2 * k + 1]) for k, name in enumerate(names)}
