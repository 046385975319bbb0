"""The modulator's quantization noise through the linear loop, as the lock criterion reads it.

The divider's phase error is the running sum of the MASH 1-1-1 steps less the fraction, in output cycles. The
loop's closed-loop response carries it to the output, and the frequency averaged over 32 reference cycles is the
difference of the output's timing error across that span. The figure is the worst of that frequency in each window
of a given length, which the lock criterion holds within 100 ppm.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import REFERENCE_HZ, nominal_loop  # noqa: E402

BITS = 16
SPAN = 32


def mash_steps(fraction, count, bits=BITS):
    """The divider's steps from a MASH 1-1-1 of bits-wide accumulators, cleared at the start."""
    if not 0 <= fraction < 1 or count < 1:
        raise ValueError(f"the fraction must be in [0, 1) and the count positive, got {fraction!r} and {count!r}")
    full = 1 << bits
    word = int(round(fraction * full))
    first = second = third = 0
    carries = np.zeros((3, count), dtype=int)
    for index in range(count):
        first += word
        carries[0, index], first = divmod(first, full)
        second += first
        carries[1, index], second = divmod(second, full)
        third += second
        carries[2, index], third = divmod(third, full)
    # c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    once = np.diff(carries[1], prepend=0)
    twice = np.diff(np.diff(carries[2], prepend=0), prepend=0)
    return carries[0] + once + twice


def frequency_ppm(loop, output_hz, count=1 << 17):
    """The output frequency averaged over SPAN reference cycles, in ppm, at each reference cycle."""
    ratio = output_hz / REFERENCE_HZ
    fraction = ratio - math.floor(ratio)
    phase = np.cumsum(mash_steps(fraction, count) - fraction)
    phase = phase - phase.mean()
    grid = np.fft.rfftfreq(count, 1 / REFERENCE_HZ)
    response = np.ones(grid.size, dtype=complex)
    response[1:] = loop.closed_loop(grid[1:])
    timing = np.fft.irfft(np.fft.rfft(phase) * response, count) / output_hz
    return (timing[SPAN:] - timing[:-SPAN]) / (SPAN / REFERENCE_HZ) * 1e6


def window_peaks(ppm, window, skip=2000):
    """The largest magnitude in each whole window after the first skip cycles."""
    ppm = np.asarray(ppm, dtype=float)
    if window < 1 or ppm.size < skip + window:
        raise ValueError(f"{ppm.size} cycles hold no window of {window} after {skip}")
    return np.array([np.max(np.abs(ppm[start:start + window]))
                     for start in range(skip, ppm.size - window + 1, window)])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst 32-cycle frequency from the modulator's noise.")
    parser.add_argument("--output", type=float, default=2.4e9, help="output frequency in Hz")
    parser.add_argument("--bandwidth", type=float, default=7.7e6, help="closed-loop bandwidth in Hz, set by Icp")
    parser.add_argument("--c2", type=float, default=None, help="C2 in F (default the nominal loop's)")
    parser.add_argument("--window", type=int, default=1900, help="window in reference cycles")
    args = parser.parse_args(argv)
    from scipy.optimize import brentq

    changes = {"ratio": args.output / REFERENCE_HZ} | ({"c2": args.c2} if args.c2 is not None else {})
    base = nominal_loop(**changes)
    scale = brentq(lambda factor: base.scaled(icp=factor).bandwidth() - args.bandwidth, 0.05, 20)
    loop = base.scaled(icp=scale)
    peaks = window_peaks(frequency_ppm(loop, args.output), args.window)
    print(f"modulator noise (model, linear loop): {args.output / 1e9:g} GHz, bandwidth {args.bandwidth / 1e6:g} MHz, "
          f"C2 {loop.c2 * 1e12:g} pF; worst 32-cycle frequency in {peaks.size} windows of {args.window} cycles: "
          f"median {np.median(peaks):.1f} ppm, largest {np.max(peaks):.1f} ppm")


if __name__ == "__main__":
    main()
