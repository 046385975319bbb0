#!/usr/bin/env python3
"""Ring supply pushing, static and against ripple"""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift  # noqa: E402
import ngrun  # noqa: E402

OUT = ngrun.ROOT / "build" / "pushing"
CORNER = "tt"
SUPPLY = 0.700
TEMPERATURE = 25.0
TARGET = 3.0e9
VCTRL = 0.35
CODE = 128
STATIC_STEP = 0.010
RIPPLE = 0.010
RIPPLES = ((1e6, 1), (10e6, 2))
LEAD_PERIODS = 30
STEP_LIMIT = 5e-12
STEPS_PER_PERIOD = 50
WORKERS = 2

DECK = """* ravspread ring under supply ripple
.include header.spice
.include cells.spice
vsup vdd 0 sin({vdd} AMPLITUDE FREQUENCY DELAY 0 0)
vctl vctrl 0 VCTRL
xvco vdd 0 vctrl vdd 0 BANDS LINES ring vco
xout vdd 0 ring clk_out outbuf
ctree clk_out 0 30f
xdiv vdd 0 ring 0 0 modout divout div23
.ic v(xvco.a1)=0
.options METHOD

.control
set wr_singlescale
set wr_vecnames
tran STEP STOP 0 STEP
wrdata NAME.txt v(ring)
.endc
.end
"""


def deck(band, code, vctrl, frequency, amplitude, delay, stop, step, name, method="method=trap"):
    """The ring with its loads, every high control line on the rippled supply as a logic output would be."""
    bands = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(5))
    lines = " ".join("vdd" if level else "0" for level in drift.code_levels(code).values())
    swaps = {"AMPLITUDE": f"{amplitude:g}", "FREQUENCY": f"{frequency:g}", "DELAY": f"{delay:.5e}",
             "VCTRL": f"{vctrl:.5f}", "BANDS": bands, "LINES": lines, "METHOD": method, "STEP": f"{step:.4e}",
             "STOP": f"{stop:.6e}", "NAME": name}
    text = DECK
    for key, value in swaps.items():
        text = text.replace(key, value)
    return text


def period_frequencies(time, value, level):
    """Midpoint time and frequency of every whole period between rising crossings of level."""
    found = drift.edges(time, value, level)
    if len(found) < 3:
        raise drift.BenchError(f"pushing: only {len(found)} rising edges in the waveform")
    return (found[1:] + found[:-1]) / 2, 1 / np.diff(found)


def ripple_fit(time, hertz, frequency, start):
    """Mean frequency, deviation amplitude, its phase against the ripple sin(2 pi f (t - start)), and the rms residual.

    A slope is fitted alongside, because the bias filter's own response to the ripple's start decays over
    microseconds, and inside a short window it looks like a ramp."""
    if len(time) < 8:
        raise drift.BenchError(f"pushing: {len(time)} periods are too few to fit a ripple")
    angle = 2 * np.pi * frequency * (time - start)
    basis = np.column_stack([np.ones_like(time), time - time.mean(), np.sin(angle), np.cos(angle)])
    fitted, *_ = np.linalg.lstsq(basis, hertz, rcond=None)
    mean, _, inphase, quadrature = fitted
    residual = float(np.sqrt(np.mean((hertz - basis @ fitted) ** 2)))
    phase = float(np.degrees(np.arctan2(quadrature, inphase)))
    return float(mean), float(np.hypot(inphase, quadrature)), phase, residual


def ripple_run(folder, band, frequency, count, guess, ripple=RIPPLE, step_limit=STEP_LIMIT):
    """Deviation of the ring under one ripple frequency, measured over count whole ripple periods."""
    delay = LEAD_PERIODS / guess
    stop = delay + count / frequency
    step = min(step_limit, 1 / (guess * STEPS_PER_PERIOD))
    name = f"ripple_{frequency / 1e6:g}mhz"
    print(f"pushing: {frequency / 1e6:g} MHz ripple of {1e3 * ripple:g} mV, {count} period{'s' if count > 1 else ''}, "
          f"{1e9 * stop:.1f} ns at {1e12 * step:.1f} ps", flush=True)

    # fall back to Gear where the divider stops trapezoidal integration
    try:
        ngrun.run(Path(f"{name}.sp"), folder, text=deck(band, CODE, VCTRL, frequency, ripple, delay, stop, step, name))
    except ngrun.SimulationFailed as failure:
        print(f"pushing: {frequency / 1e6:g} MHz trapezoidal run stopped, again with Gear ({failure})", flush=True)
        ngrun.run(Path(f"{name}_gear.sp"), folder,
                  text=deck(band, CODE, VCTRL, frequency, ripple, delay, stop, step, name, "method=gear"))

    data = drift.read_waveform(folder / f"{name}.txt")
    if data[-1, 0] < 0.999 * stop:
        raise drift.BenchError(f"pushing: the {frequency / 1e6:g} MHz run ended at {data[-1, 0]:.4e} s of {stop:.4e}")
    middle, hertz = period_frequencies(data[:, 0], data[:, 1], SUPPLY / 2)
    inside = (middle >= delay) & (middle <= stop)
    mean, amplitude, phase, residual = ripple_fit(middle[inside], hertz[inside], frequency, delay)
    return {"frequency": frequency, "periods": int(inside.sum()), "mean": mean, "amplitude": amplitude,
            "phase": phase, "residual": residual, "ripple": ripple, "pct_per_v": 100 * amplitude / mean / ripple,
            "mhz_per_v": amplitude / ripple / 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply pushing of the ring at the 3.0 GHz band, static and "
                                                 "against ripple.")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--band", type=int, help="skip the band search and use this band")
    parser.add_argument("--ripple", type=float, action="append",
                        help="ripple frequency in Hz (default 1 MHz and 10 MHz)")
    parser.add_argument("--amplitude", type=float, default=RIPPLE, help=f"ripple amplitude in V (default {RIPPLE:g})")
    parser.add_argument("--step", type=float, default=STEP_LIMIT,
                        help=f"largest time step in s (default {STEP_LIMIT:g})")
    args = parser.parse_args(argv)
    out = Path(args.out)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    conditions = drift.conditions_in(out)

    # pick the band as calibration does
    home = conditions(CORNER, SUPPLY, TEMPERATURE)
    band = drift.band_search(home, TARGET) if args.band is None else args.band
    centre = home.frequency(band, VCTRL, TARGET)
    print(f"pushing: {home}, band {band} at {VCTRL:.3f} V and code {CODE} runs at {centre / 1e9:.4f} GHz", flush=True)

    # step the supply with band and vctrl held
    supplies = (SUPPLY - STATIC_STEP, SUPPLY, SUPPLY + STATIC_STEP)
    points = [(vdd, conditions(CORNER, vdd, TEMPERATURE).frequency(band, VCTRL, centre)) for vdd in supplies]
    static = drift.slope(points)

    # run each ripple frequency in its own folder
    wanted = [(frequency, count) for frequency, count in RIPPLES if args.ripple is None or frequency in args.ripple]
    if args.ripple and len(wanted) != len(args.ripple):
        sys.exit(f"pushing: ripple frequencies are {', '.join(f'{f:g}' for f, _ in RIPPLES)}")
    folders = []
    for frequency, _ in wanted:
        folder = out / f"ripple_{frequency / 1e6:g}mhz"
        ngrun.prepare(folder, CORNER, {"vdd": SUPPLY, "temp": TEMPERATURE})
        folders.append(folder)
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda pair: ripple_run(pair[0], band, *pair[1], centre, args.amplitude, args.step),
                             zip(folders, wanted)))

    # print the table and figures
    print(f"pushing: {CORNER} {SUPPLY:.3f} V {TEMPERATURE:.0f} C, band {band}, vctrl {VCTRL:.3f} V, code {CODE} "
          "(schematic)")
    print("pushing:   supply        periods  MHz/V    %/V     phase (deg)  fit residual (MHz rms)")
    print(f"pushing:   static +-{1e3 * STATIC_STEP:g} mV  {'':7s}  {static / 1e6:+7.0f}  {100 * static / centre:+6.1f}")
    for row in rows:
        print(f"pushing:   {row['frequency'] / 1e6:4g} MHz {1e3 * row['ripple']:g} mV  {row['periods']:7d}  "
              f"{row['mhz_per_v']:7.0f}  {row['pct_per_v']:6.1f}  {row['phase']:+7.1f}      "
              f"{row['residual'] / 1e6:.3f}")
    print(f"pushing_band = {band}")
    print(f"pushing_ghz = {centre / 1e9:.5g}")
    print(f"pushing_static_mhz_per_v = {static / 1e6:.4g}")
    print(f"pushing_static_pct_per_v = {100 * static / centre:.4g}")
    for row in rows:
        tag = f"{row['frequency'] / 1e6:g}mhz"
        print(f"pushing_{tag}_mhz_per_v = {row['mhz_per_v']:.4g}")
        print(f"pushing_{tag}_pct_per_v = {row['pct_per_v']:.4g}")
        print(f"pushing_{tag}_phase_deg = {row['phase']:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
