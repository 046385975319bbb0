"""Bias and ring start-up bench."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402
from edges import worst_deviation  # noqa: E402

DECK = Path(__file__).resolve().parent / "startup.sp"
OUT = ngrun.ROOT / "build" / "startup"
TBIAS = 5e-9
AVERAGE = 32
SPAN = 40e-9
SKIP = 5e-9
IREF_TOLERANCE = 0.01
VBP_TOLERANCE = 1e-3
PPM_TOLERANCE = 1000.0
FILTER_TAU = 1e6 * 6e-12
SLOPE_SPAN = 20e-3
SEARCH = 1.92e-6
RING_HOLD = 80 * 4e-9
SEARCH_START = 96 * 4e-9
SEARCH_TOLERANCE = 0.5e-2
# The run from zero supply stops on the time step at ff as the ring starts with a 5 ps cap, and completes at 4 ps
STEP = {"ff": 4e-12}
TRAN_ABORTED = re.compile(r"doAnalyses: TRAN|tran simulation\(s\) aborted")


def deck_text(stop, step, release, sparse=0):
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.param sparse=.*$", f".param sparse={sparse}", text)
    text = re.sub(r"(?m)^\.param tbias=.*$", f".param tbias={TBIAS:.4g} tring={TBIAS + 4e-9:.4g} "
                  f"release={release:.6g} edge=20p", text)
    return re.sub(r"(?m)^tran .*$", f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic", text)


def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < AVERAGE:
        raise ngrun.SimulationFailed(f"startup: fewer than {AVERAGE} edges between {start:.4g} and {stop:.4g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def last_outside(time, error, tolerance, until):
    """Time of the last sample before until whose error exceeds the tolerance."""
    mask = (time < until) & (np.abs(error) > tolerance)
    return time[mask][-1] if mask.any() else time[0]


def window_mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def measure(corner, step, release, after, reuse=False):
    stop = release + after
    folder = OUT / f"{corner}-release{release * 1e9:g}ns-step{step * 1e12:g}ps"
    if reuse:
        print(f"reading the start-up run at {corner} in {folder}", flush=True)
        found = ngrun.corner(corner)
        log = (folder / "startup.log").read_text()
    else:
        print(f"running start-up at {corner}: release {release * 1e9:g} ns, stop {stop * 1e9:g} ns, "
              f"step {step * 1e12:g} ps, in {folder}", flush=True)
        found = ngrun.prepare(folder, corner)
        try:
            log = ngrun.run(DECK, folder, text=deck_text(stop, step, release))
        except ngrun.SimulationFailed as failure:
            # Rerun only a transient that KLU stopped, since the operating point after it is solved sparse anyway
            if not TRAN_ABORTED.search((folder / "startup.log").read_text()):
                raise
            print(f"startup: KLU stopped the run at {corner}, rerunning with the sparse solver ({failure})", flush=True)
            log = ngrun.run(DECK, folder, text=deck_text(stop, step, release, sparse=1))
    operating = ngrun.measures(log)
    data = np.loadtxt(folder / "startup.txt", skiprows=1)
    time, ring, vbp, iref = data[:, 0], data[:, 1], data[:, 2], data[:, 6]
    figures = {}

    # Judge the bias start
    final_iref = window_mean(time, iref, release - SPAN, release)
    figures["iref_final_ua"] = final_iref * 1e6
    figures["bias_started"] = float(final_iref > 0.5 * operating["iref_open"])
    figures["startup_iref_ns"] = (last_outside(time, iref / final_iref - 1, IREF_TOLERANCE, release) - TBIAS) * 1e9

    # Settle vbp with the bypass on
    held_vbp = window_mean(time, vbp, release - SPAN, release)
    figures["vbp_held_mv"] = held_vbp * 1e3
    figures["startup_vbp_ns"] = (last_outside(time, vbp - held_vbp, VBP_TOLERANCE, release) - TBIAS) * 1e9

    # Settle the frequency with the bypass on
    # Skip the crossing of the supply ramp before the bias starts
    edges = rising_edges(time, ring, found["vdd"] / 2)
    edges = edges[edges > TBIAS]
    middle = 0.5 * (edges[AVERAGE:] + edges[:-AVERAGE])
    frequency = AVERAGE / (edges[AVERAGE:] - edges[:-AVERAGE])
    held = mean_frequency(edges, release - SPAN, release)
    error = (frequency / held - 1) * 1e6
    figures["first_edge_ns"] = (edges[0] - TBIAS) * 1e9
    figures["f_held_ghz"] = held * 1e-9
    before = middle < release - AVERAGE / held
    figures["startup_freq_ns"] = (last_outside(middle[before], error[before], PPM_TOLERANCE, release) - TBIAS) * 1e9
    figures["freq_drift_ppm"] = (mean_frequency(edges, release - SPAN, release)
                                 / mean_frequency(edges, release - 2 * SPAN, release - SPAN) - 1) * 1e6

    # Fit the frequency to vbp over the last 20 mV of the approach
    near = before & (np.abs(np.interp(middle, time, vbp) - held_vbp) < SLOPE_SPAN)
    slope = np.polyfit(np.interp(middle[near], time, vbp) - held_vbp, error[near], 1)[0]
    figures["ppm_per_mv"] = slope * 1e-3

    # Step at release and the level after it
    after_release = mean_frequency(edges, release + SKIP, release + SKIP + SPAN)
    figures["release_step_ppm"] = (after_release / held - 1) * 1e6
    figures["end_ppm"] = (mean_frequency(edges, stop - SPAN, stop) / held - 1) * 1e6
    figures["vbp_step_mv"] = (window_mean(time, vbp, release + SKIP, release + SKIP + SPAN) - held_vbp) * 1e3
    late = middle > release + SKIP
    figures["after_release_worst_ppm"] = error[late][np.argmax(np.abs(error[late]))]

    # Estimate the final offset with the filter open
    # The filter settles over microseconds, so the operating point with the
    # bypass open stands in for the end of that settling.
    figures["open_offset_mv"] = (operating["vbp_open"] - operating["vbpr_open"]) * 1e3
    figures["open_offset_ppm"] = figures["open_offset_mv"] * figures["ppm_per_mv"]
    fit = time > release + SKIP
    drift = np.polyfit(time[fit], vbp[fit], 1)[0]
    figures["drift_offset_mv"] = drift * FILTER_TAU * found["rscale"] * found["cscale"] * 1e3

    # Judge the release time
    tolerance = PPM_TOLERANCE - abs(figures["release_step_ppm"])
    figures["safe_release_ns"] = (last_outside(middle[before], error[before], tolerance, release) - TBIAS) * 1e9
    tau = FILTER_TAU * found["rscale"] * found["cscale"]
    figures["search_drift_ppm"] = figures["open_offset_ppm"] * (1 - np.exp(-SEARCH / tau))
    figures["open_within_tolerance"] = float(abs(figures["open_offset_ppm"] + figures["release_step_ppm"])
                                             < PPM_TOLERANCE)

    # Judge the ring from the start of the band search on
    # The settled frequency is the held one moved along the fitted slope to the
    # open-filter bias, and every 32-cycle window after the search starts is held
    # against it. After the run the frequency only relaxes toward that value.
    settled = held * (1 + figures["ppm_per_mv"] * (operating["vbp_open"] - held_vbp) * 1e3 * 1e-6)
    figures["f_settled_ghz"] = settled * 1e-9
    window_start = middle - AVERAGE / (2 * held)
    try:
        worst = worst_deviation(window_start, frequency, settled, TBIAS + SEARCH_START)
    except ValueError as error:
        raise ngrun.SimulationFailed(f"startup: {error} at {corner}") from None
    figures["search_worst_pct"] = worst * 100
    figures["search_end_pct"] = (frequency[-1] / settled - 1) * 100
    figures["search_within_tolerance"] = float(abs(worst) < SEARCH_TOLERANCE)

    np.savetxt(folder / "frequency.txt", np.column_stack([middle, error]), header="time ppm_from_held")
    return figures


def check_step(corner, step, stop):
    """Frequency over the last fifth of a bypassed run, at the step and at half of it."""
    runs = []
    for size in (step, step / 2):
        folder = OUT / f"{corner}-check-step{size * 1e12:g}ps"
        print(f"running the step check at {corner}: stop {stop * 1e9:g} ns, step {size * 1e12:g} ps", flush=True)
        found = ngrun.prepare(folder, corner)
        ngrun.run(DECK, folder, text=deck_text(stop, size, 2 * stop))
        data = np.loadtxt(folder / "startup.txt", skiprows=1)
        edges = rising_edges(data[:, 0], data[:, 1], found["vdd"] / 2)
        runs.append(edges[edges > 0.8 * stop])
    coarse, fine = runs
    figures = {"check_edges_coarse": len(coarse), "check_edges_fine": len(fine)}
    figures["check_f_coarse_ghz"] = mean_frequency(coarse, 0, stop) * 1e-9
    figures["check_f_fine_ghz"] = mean_frequency(fine, 0, stop) * 1e-9
    figures["check_f_ppm"] = (figures["check_f_coarse_ghz"] / figures["check_f_fine_ghz"] - 1) * 1e6
    for name, edges in (("coarse", coarse), ("fine", fine)):
        windows = AVERAGE / (edges[AVERAGE:] - edges[:-AVERAGE])
        figures[f"check_spread_{name}_ppm"] = (windows.max() / windows.min() - 1) * 1e6
    return figures


def main():
    parser = argparse.ArgumentParser(description="Bias and ring start-up at each corner.")
    parser.add_argument("--corner", action="append", help="tt, ss or ff (default all three)")
    parser.add_argument("--step", type=float, help="max time step in s (default 5 ps, 4 ps at ff; 10 ps stops the run)")
    parser.add_argument("--release", type=float, default=TBIAS + RING_HOLD, help="ring_fast release in s")
    parser.add_argument("--after", type=float, default=100e-9, help="simulated time after release in s")
    parser.add_argument("--reuse", action="store_true", help="read the run folder of an earlier run")
    parser.add_argument("--check", type=float, help="compare the step with half of it over this many s, and stop")
    args = parser.parse_args()
    if args.check:
        corner = (args.corner or ["tt"])[0]
        for name, value in check_step(corner, args.step or STEP.get(corner, 5e-12), args.check).items():
            print(f"{name} = {value:.6g}", flush=True)
        return
    missed = []
    for corner in args.corner or ["tt", "ss", "ff"]:
        figures = measure(corner, args.step or STEP.get(corner, 5e-12), args.release, args.after, args.reuse)
        for name, value in figures.items():
            print(f"{corner}_{name} = {value:.6g}", flush=True)
        if not figures["search_within_tolerance"]:
            missed.append(f"{corner} ({figures['search_worst_pct']:+.3f}%)")

    # Stop on a ring outside the tolerance once the band search starts
    if missed:
        sys.exit(f"startup: the ring is more than {SEARCH_TOLERANCE * 100:g}% from its settled frequency after "
                 f"the band search starts at {', '.join(missed)}")


if __name__ == "__main__":
    main()
