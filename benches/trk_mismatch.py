#!/usr/bin/env python3
"""Tracking DAC steps under mismatch"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift  # noqa: E402
import ngrun  # noqa: E402

OUT = ngrun.ROOT / "build" / "trk_mismatch"
SIGMA = 6.7e-3
SAMPLES = 20
CORNERS = ("ss", "ff")
SUPPLY = 0.700
TEMPERATURE = 25.0
CODES = tuple(range(116, 140))
MIDDLE = 128
STEP_LIMIT_PCT = 0.6
DIODE = "nrefp2"
PROBE = ("Nseg7", 0.02)

DECK = """* ravspread tracking DAC current
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
vctl vctrl 0 {vdd/2}
SOURCES
xvco vdd 0 vctrl en fast b0 b1 b2 b3 b4 LINES ring vco
.options gmin=1e-12

.control
CODES
.endc
.end
"""

CODE_STEP = """alter_lines
op
let iref_CODE = -@n.xvco.DIODE[ids]
print iref_CODE
"""


def devices(text):
    """Line index and name of every FinFET inside the vco subcircuit."""
    lines = text.split("\n")
    found, inside = [], False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "vco"
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "Nn":
            found.append((index, words[0]))
    return lines, found


def with_offsets(text, offsets):
    """The netlist with delvtrand on every ring device, in file order, ahead of any inline comment."""
    lines, found = devices(text)
    if len(offsets) != len(found):
        raise ngrun.SimulationFailed(f"trk_mismatch: {len(offsets)} offsets for {len(found)} devices")
    for (index, _), offset in zip(found, offsets):
        body, mark, comment = lines[index].partition(" $")
        lines[index] = f"{body.rstrip()} delvtrand={offset:.6e}{mark}{comment}"
    return "\n".join(lines)


def seeded(seed, count):
    return np.random.default_rng(seed).normal(0.0, SIGMA, count)


def deck(vdd, codes=CODES):
    """One operating point per code, the tracking lines stepped between them."""
    names = list(drift.code_levels(MIDDLE))
    sources = [f"vb{bit} b{bit} 0 0" for bit in range(5)] + [f"v{name} {name} 0 0" for name in names]
    steps = []
    for code in codes:
        levels = drift.code_levels(code).items()
        alters = "\n".join(f"alter v{name} dc={vdd if level else 0:g}" for name, level in levels)
        steps.append(CODE_STEP.replace("alter_lines", alters).replace("CODE", str(code)).replace("DIODE", DIODE))
    text = DECK.replace("SOURCES", "\n".join(sources)).replace("LINES", " ".join(names))
    return text.replace("CODES", "\n".join(steps))


def currents(log, codes=CODES):
    """Reference current at every code from a run's log, or SimulationFailed when one is missing."""
    figures = ngrun.measures(log)
    missing = [code for code in codes if f"iref_{code}" not in figures]
    if missing:
        raise ngrun.SimulationFailed(f"trk_mismatch: no reference current at codes {missing}")
    values = np.array([figures[f"iref_{code}"] for code in codes])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ngrun.SimulationFailed(f"trk_mismatch: reference currents {values} are not all positive")
    return values


def steps_pct(values, codes=CODES):
    """Step from each code to the next, in % of the same sample's code-128 current."""
    codes = list(codes)
    return 100 * np.diff(values) / values[codes.index(MIDDLE)]


def reversals(rows, codes=CODES):
    """(sample, lower code, step) of every step of the wrong sign."""
    found = []
    for sample, steps in rows:
        for index in np.nonzero(steps < 0)[0]:
            found.append((sample, codes[index], float(steps[index])))
    return found


def summary(rows, codes=CODES):
    """Largest and smallest step over all samples, each with its sample and lower code."""
    every = [(float(step), sample, codes[index]) for sample, steps in rows for index, step in enumerate(steps)]
    return max(every), min(every)


def run_sample(folder, name, text, vdd):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    for extra in ("header.spice", ".spiceinit"):
        (place / extra).write_text((folder / extra).read_text())
    (place / "cells.spice").write_text(text)
    return currents(ngrun.run(Path("trk_dac.sp"), place, text=deck(vdd)))


def check_parameter(folder, text, count, vdd):
    """Fail unless delvtrand is taken by the model and moves one segment's current alone."""
    name, shift = PROBE
    _, found = devices(text)
    names = [device.lower() for _, device in found]
    if name.lower() not in names:
        raise ngrun.SimulationFailed(f"trk_mismatch: the vco subcircuit has no {name} to check delvtrand on")
    print(f"checking delvtrand on {name} ({1e3 * shift:+.0f} mV)", flush=True)
    zero = run_sample(folder, "check_zero", with_offsets(text, [0.0] * count), vdd)
    offsets = [shift if device == name.lower() else 0.0 for device in names]
    moved = run_sample(folder, "check_probe", with_offsets(text, offsets), vdd)
    return zero, moved


def sample_corner(out, corner, samples):
    """Nominal and seeded currents at every code; returns the nominal and (seed, currents) rows."""
    folder = out / corner
    found = ngrun.prepare(folder, corner, {"vdd": SUPPLY, "temp": TEMPERATURE})
    text = (folder / "cells.spice").read_text()
    _, listed = devices(text)
    if not listed:
        raise ngrun.SimulationFailed(f"trk_mismatch: {folder}/cells.spice holds no vco devices")
    vdd = found["vdd"]

    # run the nominal, then the probe on one segment
    nominal = run_sample(folder, "nominal", text, vdd)
    print(f"{corner}: nominal code-128 current {1e6 * nominal[CODES.index(MIDDLE)]:.3f} uA, "
          f"{len(listed)} devices take offsets", flush=True)
    zero, moved = check_parameter(folder, text, len(listed), vdd)
    if np.max(np.abs(zero / nominal - 1)) > 1e-6:
        raise ngrun.SimulationFailed("trk_mismatch: delvtrand=0 changed the nominal currents")
    below, above = CODES.index(MIDDLE - 1), CODES.index(MIDDLE)
    change_above = moved[above] / zero[above] - 1
    change_below = moved[below] / zero[below] - 1
    print(f"  {PROBE[0]} {1e3 * PROBE[1]:+.0f} mV: code 127 {100 * change_below:+.4f}%, code 128 "
          f"{100 * change_above:+.4f}%", flush=True)
    if abs(change_above) < 1e-4 or abs(change_below) > abs(change_above) / 10:
        raise ngrun.SimulationFailed(f"trk_mismatch: the offset on {PROBE[0]} did not move segment 7 alone")

    # sample every seed
    rows = []
    for seed in range(1, samples + 1):
        values = run_sample(folder, f"seed{seed:02d}", with_offsets(text, seeded(seed, len(listed))), vdd)
        steps = steps_pct(values)
        rows.append((seed, steps))
        print(f"  {corner} seed {seed}: code 128 {1e6 * values[CODES.index(MIDDLE)]:.3f} uA "
              f"({100 * (values[CODES.index(MIDDLE)] / nominal[CODES.index(MIDDLE)] - 1):+.2f}%), steps "
              f"{steps.min():+.3f}% to {steps.max():+.3f}%", flush=True)
    return nominal, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tracking DAC steps over seeded threshold mismatch.")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corner", action="append", help="process corner (default ss and ff)")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # sample each corner at the same supply and temperature
    misses = 0
    for corner in args.corner or CORNERS:
        print(f"sampling {corner} at {SUPPLY:.3f} V, {TEMPERATURE:.0f} C: nominal and {args.samples} seeds, "
              f"sigma {1e3 * SIGMA:.1f} mV, codes {CODES[0]} to {CODES[-1]}", flush=True)
        nominal, rows = sample_corner(out, corner, args.samples)
        steps = steps_pct(nominal)
        (high, high_seed, high_code), (low, low_seed, low_code) = summary(rows)
        wrong = reversals(rows)
        print(f"{corner} nominal: steps {steps.min():+.3f}% to {steps.max():+.3f}% of code 128")
        print(f"{corner}: largest step {high:+.3f}% (seed {high_seed}, code {high_code} to {high_code + 1}), "
              f"smallest {low:+.3f}% (seed {low_seed}, code {low_code} to {low_code + 1})")
        for seed, code, step in wrong:
            print(f"{corner}: reversal in seed {seed} from code {code} to {code + 1}, {step:+.3f}%")
        print(f"trk_iref_ua_{corner} = {1e6 * nominal[CODES.index(MIDDLE)]:.5g}")
        print(f"trk_step_max_pct_{corner} = {high:.4g}")
        print(f"trk_step_min_pct_{corner} = {low:.4g}")
        print(f"trk_reversals_{corner} = {len(wrong)}")
        misses += len(wrong) + (high > STEP_LIMIT_PCT)
        if high > STEP_LIMIT_PCT:
            print(f"{corner}: step of {high:.3f}% exceeds {STEP_LIMIT_PCT}%", file=sys.stderr)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f}")
    print(f"trk_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
