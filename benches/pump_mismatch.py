"""Pump Icp x R under mismatch"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngrun  # noqa: E402
from model import corners  # noqa: E402

DECK = ROOT / "benches" / "bias_icpr.sp"
OUT = ROOT / "build" / "pump_mismatch"
SIGMA = 6.7e-3
SAMPLES = 30
CELLS = ("bias", "cp")
FIGURES = ("iup_ua", "idn_ua", "icpr_up_pct", "icpr_dn_pct")

# Code rounding 6%, gain count 4% and tap span 5%, summed as in the loop
# analysis. The sampled Icp x R multiplies them, low by 0.85 and high by 1/0.85,
# which gives the analysis's 0.75 and 1.33 within 2.5% at +-10%.
REST_OF_STACK = 0.06 + 0.04 + 0.05


def devices(text):
    """Line index, cell and name of every FinFET in the bias and pump subcircuits."""
    lines = text.split("\n")
    found, inside = [], None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1].lower() if words[1].lower() in CELLS else None
        elif words[:1] and words[0].lower() == ".ends":
            inside = None
        elif inside and words and words[0][0] in "Nn":
            found.append((index, inside, words[0]))
    return lines, found


def with_offsets(text, offsets):
    """The netlist with delvtrand on every listed device, ahead of any inline comment."""
    lines, found = devices(text)
    if len(offsets) != len(found):
        raise ngrun.SimulationFailed(f"pump_mismatch: {len(offsets)} offsets for {len(found)} devices")
    for (index, cell, name), offset in zip(found, offsets):
        body, mark, comment = lines[index].partition(" $")
        lines[index] = f"{body.rstrip()} delvtrand={offset:.6e}{mark}{comment}"
    return "\n".join(lines)


def pump_figures(text, folder):
    """The deck's four figures, or SimulationFailed when any is missing."""
    figures = ngrun.measures(text)
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise ngrun.SimulationFailed(f"pump_mismatch: {folder} printed no {', '.join(missing)}")
    return figures


def locked_ua(figures):
    """Current of the weaker source, which sets the gain in lock."""
    missing = [key for key in ("iup_ua", "idn_ua") if key not in figures]
    if missing:
        raise ngrun.SimulationFailed(f"pump_mismatch: no {', '.join(missing)} to pick the locked current from")
    return min(figures["iup_ua"], figures["idn_ua"])


def simulate(folder, corner, offsets=None, single=None):
    """One operating-point pair of the pump at code 4; returns the Icp x R deviations."""
    ngrun.prepare(folder, corner)
    cells = folder / "cells.spice"
    text = cells.read_text()
    _, found = devices(text)
    if single is not None:
        offsets = [single[1] if (cell, name) == single[0] else 0.0 for _, cell, name in found]
    if offsets is not None:
        cells.write_text(with_offsets(text, offsets))
    return pump_figures(ngrun.run(DECK, folder), folder), len(found)


def icpr_samples(folder, found, seeds):
    """Nominal currents and each seed's locked Icp x R over the nominal one, in a prepared run folder."""
    folder = Path(folder)
    absent = [name for name in ("header.spice", "cells.spice", ".spiceinit") if not (folder / name).is_file()]
    if absent:
        raise ngrun.SimulationFailed(f"pump_mismatch: {folder} has no {', '.join(absent)}; prepare it first")
    text = (folder / "cells.spice").read_text()
    _, listed = devices(text)
    if not listed:
        raise ngrun.SimulationFailed(f"pump_mismatch: {folder}/cells.spice holds no bias or cp devices")

    # run one copy of the folder
    def run(name, cells):
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        for extra in ("header.spice", ".spiceinit"):
            (place / extra).write_text((folder / extra).read_text())
        (place / "cells.spice").write_text(cells)
        return pump_figures(ngrun.run(DECK, place), place)

    # nominal, then every seed against it
    print(f"pump Icp x R at {found['name']}: nominal and {len(seeds)} seeds", flush=True)
    nominal = run("icpr_nominal", text)
    samples = []
    for seed in seeds:
        offsets = np.random.default_rng(seed).normal(0.0, SIGMA, len(listed))
        figures = run(f"icpr_seed{seed:02d}", with_offsets(text, offsets))
        samples.append((seed, locked_ua(figures) / locked_ua(nominal)))
        print(f"  seed {seed}: up {figures['iup_ua']:.3f} uA, down {figures['idn_ua']:.3f} uA, "
              f"locked Icp x R {samples[-1][1]:.4f} of nominal", flush=True)
    return {"nominal": {"iup_ua": nominal["iup_ua"], "idn_ua": nominal["idn_ua"]}, "samples": samples}


def check_parameter(out):
    """Fail unless delvtrand is taken by the model and moves the pump current."""
    print("checking delvtrand on the pump mirror input (tt)", flush=True)
    base, count = simulate(out / "check_tt_zero", "tt", offsets=None)
    zero, _ = simulate(out / "check_tt_zero_all", "tt", offsets=[0.0] * count)
    shifted, _ = simulate(out / "check_tt_nra1_20mv", "tt", single=(("cp", "Nra1"), 0.02))
    print(f"  {count} devices in bias and cp", flush=True)
    print(f"  nominal {base['idn_ua']:.4f} uA down, delvtrand=0 on all {zero['idn_ua']:.4f} uA, "
          f"+20 mV on Nra1 {shifted['idn_ua']:.4f} uA", flush=True)
    if abs(zero["idn_ua"] - base["idn_ua"]) > 1e-6 * base["idn_ua"]:
        raise ngrun.SimulationFailed("pump_mismatch: delvtrand=0 changed the nominal current")
    change = shifted["idn_ua"] / base["idn_ua"] - 1
    if abs(change) < 1e-3:
        raise ngrun.SimulationFailed("pump_mismatch: +20 mV delvtrand on Nra1 left the pump current unchanged")
    print(f"check_nra1_20mv_dn_pct = {100 * change:.4g}")
    print(f"check_nra1_20mv_up_pct = {100 * (shifted['iup_ua'] / base['iup_ua'] - 1):.4g}")
    return count


def sample_corner(out, corner, count, samples):
    rows = []
    nominal, _ = simulate(out / corner / "nominal", corner)
    print(f"  {corner} nominal: up {nominal['icpr_up_pct']:+.2f}%, down {nominal['icpr_dn_pct']:+.2f}%", flush=True)
    for seed in range(1, samples + 1):
        offsets = np.random.default_rng(seed).normal(0.0, SIGMA, count)
        figures, _ = simulate(out / corner / f"seed{seed:02d}", corner, offsets=offsets)
        rows.append(figures)
        print(f"  {corner} seed {seed}: up {figures['icpr_up_pct']:+.2f}%, down {figures['icpr_dn_pct']:+.2f}%, "
              f"worst offset {1e3 * np.max(np.abs(offsets)):.1f} mV", flush=True)
    return nominal, rows


def loop_cases(corner, low_pct, high_pct):
    """Loop figures at the sampled Icp x R extremes with the rest of the gain stack."""
    low_gain = (1 + low_pct / 100) * (1 - REST_OF_STACK)
    high_gain = (1 + high_pct / 100) / (1 - REST_OF_STACK)
    return low_gain, high_gain, corners.sweep(corners=(corner,), gains=(low_gain, high_gain))


def sensitivity(out, corner, count):
    """Icp x R change for one sigma on each device alone, largest first."""
    print(f"one-sigma sensitivity of every device at {corner}", flush=True)
    base, _ = simulate(out / f"sens_{corner}" / "nominal", corner)
    _, found = devices((out / f"sens_{corner}" / "nominal" / "cells.spice").read_text())
    rows = []
    for _, cell, name in found:
        figures, _ = simulate(out / f"sens_{corner}" / f"{cell}_{name}", corner, single=((cell, name), SIGMA))
        rows.append((cell, name, figures["icpr_up_pct"] - base["icpr_up_pct"],
                     figures["icpr_dn_pct"] - base["icpr_dn_pct"]))
    rows.sort(key=lambda row: -(row[2] ** 2 + row[3] ** 2))
    up_total = sum(row[2] ** 2 for row in rows)
    down_total = sum(row[3] ** 2 for row in rows)
    print(f"sens_up_sigma_pct_{corner} = {up_total ** 0.5:.4g}")
    print(f"sens_dn_sigma_pct_{corner} = {down_total ** 0.5:.4g}")
    for cell, name, up, down in rows[:16]:
        print(f"  {cell}.{name}: up {up:+.2f}%, down {down:+.2f}% per sigma "
              f"({100 * up ** 2 / up_total:.0f}% and {100 * down ** 2 / down_total:.0f}% of the variance)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pump Icp x R over seeded threshold mismatch.")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corner", action="append", help="tt, ss or ff (default all three)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--sensitivity", action="store_true", help="one-sigma run of every device at tt")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = args.corner or ["tt", "ss", "ff"]

    # check the parameter once
    count = check_parameter(out)
    if args.sensitivity:
        sensitivity(out, "tt", count)

    # sample every corner
    limits = corners.load_limits()
    every, failures, lows, highs = [], [], [], []
    for corner in names:
        print(f"sampling {corner}: nominal and {args.samples} seeds, sigma {1e3 * SIGMA:.1f} mV "
              f"on {count} devices", flush=True)
        nominal, rows = sample_corner(out, corner, count, args.samples)
        up = np.array([row["icpr_up_pct"] for row in rows])
        down = np.array([row["icpr_dn_pct"] for row in rows])
        split = np.array([100 * (row["iup_ua"] / row["idn_ua"] - 1) for row in rows])
        # In lock the weaker source carries the longer pulse, so its current sets the
        # small-signal gain of each sample.
        locked = np.minimum(np.append(up, nominal["icpr_up_pct"]), np.append(down, nominal["icpr_dn_pct"]))
        low, high = locked.min(), locked.max()
        ratio = np.array([locked_ua(row) / locked_ua(nominal) for row in rows])

        lows.append(min(up.min(), down.min()))
        highs.append(max(up.max(), down.max()))

        # close the loop at both ends
        low_gain, high_gain, cases = loop_cases(corner, low, high)
        every += cases
        failures += corners.misses(cases, limits)
        bandwidth = [case.figures["bandwidth_hz"] / 1e6 for case in cases]
        peaking = [case.figures["peaking_db"] for case in cases]
        margin = [case.figures["phase_margin_deg"] for case in cases]

        # report the corner
        results = {
            "icpr_up_nominal_pct": nominal["icpr_up_pct"], "icpr_dn_nominal_pct": nominal["icpr_dn_pct"],
            "icpr_up_min_pct": up.min(), "icpr_up_max_pct": up.max(), "icpr_up_sigma_pct": up.std(ddof=1),
            "icpr_dn_min_pct": down.min(), "icpr_dn_max_pct": down.max(), "icpr_dn_sigma_pct": down.std(ddof=1),
            "updown_nominal_pct": 100 * (nominal["iup_ua"] / nominal["idn_ua"] - 1),
            "updown_min_pct": split.min(), "updown_max_pct": split.max(),
            "icpr_min_pct": min(up.min(), down.min()), "icpr_max_pct": max(up.max(), down.max()),
            "icpr_locked_min_pct": low, "icpr_locked_max_pct": high,
            "icpr_locked_min_rel_pct": 100 * (ratio.min() - 1), "icpr_locked_max_rel_pct": 100 * (ratio.max() - 1),
            "gain_low": low_gain, "gain_high": high_gain,
            "bandwidth_min_mhz": min(bandwidth), "bandwidth_max_mhz": max(bandwidth),
            "peaking_max_db": max(peaking), "phase_margin_min_deg": min(margin),
        }
        for name, value in results.items():
            print(f"{name}_{corner} = {value:.4g}")

    # overall figures
    print(f"icpr_min_pct = {min(lows):.4g}")
    print(f"icpr_max_pct = {max(highs):.4g}")
    bandwidth = [case.figures["bandwidth_hz"] / 1e6 for case in every]
    print(f"bandwidth_min_mhz = {min(bandwidth):.4g}")
    print(f"bandwidth_max_mhz = {max(bandwidth):.4g}")
    print(f"peaking_max_db = {max(case.figures['peaking_db'] for case in every):.4g}")
    print(f"row_misses = {len(failures)}")
    for failure in failures:
        print(f"misses the specification's row: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
