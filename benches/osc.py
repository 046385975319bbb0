"""Oscillator tuning bench: every band over the control window."""

import argparse
import csv
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

BANDS = 32
LEVELS = 2
MID_LEVELS = 3
MARGIN = 0.20
STARTUP = 1.0
SETTLE = 2.0
MEASURE = 4.0
LEAST_PERIODS = 3
STEPS = 40
STEP_CAP = 6e-12
RAMP = 20e-12
GEAR = "method=gear maxord=2 reltol=1e-4"
STANDIN = "INVx2_ASAP7_75t_L"
FIRST = [0, 10, 21, 31]
SPEED = {"ss": 0.79, "tt": 1.0, "ff": 1.2}
GUESS_SLOW = (1 / 4.4e9, 0.0645)
GUESS_FAST = (1 / 4.95e9, 0.060)
GUESS_MARGIN = 1.15
FIT_MARGIN = 1.06
RETRY_MARGIN = 1.1

DECK_HEAD = """osc tuning, {corner}
.include header.spice
.include cells.spice

* supplies, the oscillator on its own source for its current
vsvco vddvco 0 {{vdd}}
vsload vdd 0 {{vdd}}
ven vco_en 0 {{vdd}}
vfast ring_fast 0 {{vdd}}
{band_sources}

* control staircase from {vlow:g} V to {vhigh:g} V, each band sets its own levels and times
vstair stair 0 pwl(0 {vlow:g} 1 {vlow:g})
rstair stair vctrl 1k
cstair vctrl 0 20f

* tracking code 128, its high lines on the load supply
xvco vddvco 0 vctrl vco_en ring_fast band0 band1 band2 band3 band4
+ 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 out vco
{load}
* rshunt keeps the operating point of bands 8, 11 and 13 from failing at ff with R and C x 1.2
.ic v(xvco.a1)=0
.option {method} rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
"""

BAND_STEP = """
echo "band {band:02d}"
{alters}
alter @vstair[pwl] = [ {stair} ]
tran {tmax:.4e} {tstop:.5e} 0 {tmax:.4e}
wrdata band{band:02d}.txt v(out) i(vsvco)
destroy all
"""

OUTBUF_LOAD = """
* clock output buffer into the clock-tree estimate
xbuf vdd 0 out clk_out outbuf
cclk clk_out 0 30f
"""

DIV23_LOAD = """
* first 2/3 cell, dividing by two
xdiv vdd 0 out 0 0 modout divout div23
cmod modout 0 1f
cdiv divout 0 1f
"""

STANDIN_LOAD = f"""
* stand-in for the next stages, one kit inverter input and 10 fF
xload 0 vdd out loady {STANDIN}
cout out 0 10f
cloady loady 0 1f
"""


def loads(stand_in):
    """The next stages that exist in circuits/, or the stand-in for both."""
    found = {name: (ngrun.ROOT / "circuits" / f"{name}.sp").exists() for name in ("outbuf", "div23")}
    if stand_in or not any(found.values()):
        return {"outbuf": False, "div23": False}
    return found


def load_text(real):
    text = OUTBUF_LOAD if real["outbuf"] else STANDIN_LOAD
    return text + (DIV23_LOAD if real["div23"] else "")


def deck(found, real, plan, method="method=trap"):
    vdd = found["vdd"]
    vlow, vhigh = MARGIN, vdd - MARGIN
    sources = "\n".join(f"vb{bit} band{bit} 0 0" for bit in range(5))
    text = DECK_HEAD.format(corner=found["name"], band_sources=sources, vlow=vlow, vhigh=vhigh,
                            load=load_text(real), method=method)
    for band, entry in plan.items():
        alters = "\n".join(f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5))
        count = len(entry["begins"])
        step = (vhigh - vlow) / (count - 1)
        stair = [0.0, vlow]
        for k in range(1, count):
            edge = entry["bounds"][k]
            stair += [edge, vlow + (k - 1) * step, edge + RAMP, vlow + k * step]
        stair += [entry["bounds"][-1] + 1e-9, vhigh]
        text += BAND_STEP.format(band=band, alters=alters, stair=" ".join(f"{x:.6g}" for x in stair),
                                 tmax=entry["tmax"], tstop=entry["bounds"][-1])
    text += ".endc\n.end\n"
    return text


def schedule(bands, slow, fast, margin, speed=1.0, levels=LEVELS):
    """Level windows and largest step of each band from estimates of its slowest and fastest period.

    Each of the levels, spread evenly over the control window, lasts SETTLE +
    MEASURE of its own period, taken on a straight line
    from the slowest period at the lowest level to the fastest at the highest and
    stretched by margin. bounds holds the start of every level and the end of the
    last; begins holds the start of each level's measuring window. The step is
    STEPS a period of the fastest level shrunk by margin, at most STEP_CAP over
    the process speed. Above about 8 ps at tt and 6 ps at ff the div23 load
    stops trap integration in the slow bands, whatever their period.
    """
    plan = {}
    for band in bands:
        per_slow, per_fast = slow(band) * margin, fast(band) * margin
        bounds, begins = [STARTUP * per_slow], []
        for k in range(levels):
            period = per_slow + (per_fast - per_slow) * k / (levels - 1)
            begins.append(bounds[-1] + SETTLE * period)
            bounds.append(bounds[-1] + (SETTLE + MEASURE) * period)
        tmax = min(fast(band) / margin / STEPS, STEP_CAP / speed)
        plan[band] = {"bounds": bounds, "begins": begins, "tmax": tmax}
    return plan


def crossings(t, v, level):
    """Times of the rising crossings of level, linearly interpolated."""
    below = v[:-1] < level
    index = np.nonzero(below & (v[1:] >= level))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def analyse(folder, found, plan, bands):
    """Rows of every level that held LEAST_PERIODS full periods, the levels that did not, and new periods for
    short bands."""
    vdd = found["vdd"]
    rows, problems, retry = [], [], {}
    for band in bands:
        levels = np.linspace(MARGIN, vdd - MARGIN, len(plan[band]["begins"]))
        path = folder / f"band{band:02d}.txt"
        if not path.exists():
            problems.append(f"band {band}: no waveform")
            continue
        data = np.loadtxt(path, skiprows=1)
        t, v, i = data[:, 0], data[:, 1], -data[:, 2]
        periods, short = [], False
        for k, vctrl in enumerate(levels):
            begin, end = plan[band]["begins"][k], plan[band]["bounds"][k + 1]
            inside = (t >= begin) & (t <= end)
            edges = crossings(t[inside], v[inside], vdd / 2)
            swing = v[inside].max() - v[inside].min() if inside.any() else 0.0
            if len(edges) >= 3 and swing >= 0.8 * vdd:
                periods.append((edges[-1] - edges[0]) / (len(edges) - 1))
            if len(edges) < LEAST_PERIODS + 1 or swing < 0.8 * vdd:
                short |= len(edges) >= 3 and swing >= 0.8 * vdd
                problems.append(f"band {band} at {vctrl:.3f} V: {max(len(edges) - 1, 0)} periods, swing {swing:.3f} V")
                continue
            span = edges[-1] - edges[0]
            held = (t >= edges[0]) & (t <= edges[-1])
            current = np.trapezoid(i[held], t[held]) / (t[held][-1] - t[held][0])
            rows.append({"band": band, "vctrl": vctrl, "freq": (len(edges) - 1) / span, "current": current,
                         "periods": len(edges) - 1})
        if short and len(periods) == len(levels):
            retry[band] = (max(periods), min(periods))
    return rows, problems, retry


def simulate(folder, found, real, name, plan):
    """Run the planned bands. Bands whose transient or operating point stops on the time step run again in a
    deck of their own at half the step, and those that stop again run with Gear order 2."""
    for band in plan:
        (folder / f"band{band:02d}.txt").unlink(missing_ok=True)
    attempts = [("method=trap", 1.0), ("method=trap", 0.5), (GEAR, 0.5)]
    expected = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|incomplete or empty netlist|"
                          r"operating point could not be simulated|no such vector")
    todo = plan
    for number, (method, shrink) in enumerate(attempts):
        deck_name = name if number == 0 else f"{name}_retry{number}"
        todo = {band: dict(todo[band], tmax=plan[band]["tmax"] * shrink) for band in todo}
        try:
            ngrun.run(Path(f"{deck_name}.sp"), folder, text=deck(found, real, todo, method))
            return
        except ngrun.SimulationFailed as failure:
            stop = failure
        log = (folder / f"{deck_name}.log").read_text()
        bad = [line for line in log.splitlines() if ngrun.ERRORS.search(line) and "measure" not in line.lower()]
        stopped = [band for band in todo if not complete(folder, band, todo[band])]
        if not stopped or not all(expected.search(line) for line in bad) or number == len(attempts) - 1:
            raise stop

        # A long step can stop the run on a div23 clock edge. Gear order 2 at reltol 1e-4 reads 0.1 to 0.25%
        # lower than trap and costs several times more, so it comes last.
        method_next, shrink_next = attempts[number + 1]
        print(f"osc: bands {', '.join(map(str, stopped))} stopped on the time step, again with "
              f"{'Gear order 2' if method_next == GEAR else 'trap'} at {shrink_next:g} of the step", flush=True)
        todo = {band: todo[band] for band in stopped}


def complete(folder, band, entry):
    """True if the band's waveform reaches the end of its planned transient."""
    path = folder / f"band{band:02d}.txt"
    if not path.exists() or path.stat().st_size == 0:
        return False
    last = path.read_text().rstrip().rsplit("\n", 1)[-1].split()
    try:
        return float(last[0]) >= 0.999 * entry["bounds"][-1]
    except (ValueError, IndexError):
        return False


def sweep(folder, found, real, name, plan):
    """Measure the planned bands; a band whose levels held too few periods runs again on its measured periods."""
    simulate(folder, found, real, name, plan)
    rows, problems, retry = analyse(folder, found, plan, list(plan))
    if retry:
        print(f"osc: bands {', '.join(map(str, retry))} ran short, again on their measured periods", flush=True)
        count = len(plan[next(iter(retry))]["begins"])
        again = schedule(list(retry), lambda band: retry[band][0], lambda band: retry[band][1], RETRY_MARGIN,
                         SPEED.get(found["process"], 1.0), count)
        simulate(folder, found, real, f"{name}_again", again)
        plan.update(again)
        rows, problems, _ = analyse(folder, found, plan, list(plan))
    if problems:
        for problem in problems:
            print(f"osc: no oscillation measured, {problem}", flush=True)
        sys.exit(f"osc: {len(problems)} band levels did not oscillate for {LEAST_PERIODS} periods")
    return rows


def fit(rows):
    """Quadratic per band; adds Kvco to every row and returns {band: coefficients}."""
    fits = {}
    for band in sorted({row["band"] for row in rows}):
        mine = [row for row in rows if row["band"] == band]
        x = np.array([row["vctrl"] for row in mine])
        y = np.array([row["freq"] for row in mine])
        coef = np.polyfit(x, y, 2 if len(mine) >= 3 else 1)
        fits[band] = coef
        slope = np.polyder(coef)
        for row in mine:
            row["kvco"] = float(np.polyval(slope, row["vctrl"]))
    return fits


def coverage(by_band):
    """Lowest and highest frequency of all bands, and the overlap in % of each band with the next slower one."""
    if sorted(by_band) != list(range(BANDS)) or not all(by_band.values()):
        raise ValueError(f"osc: coverage needs rows for all {BANDS} bands")
    rows = [row for mine in by_band.values() for row in mine]
    overlaps = []
    for band in range(BANDS - 1):
        slower_max = max(row["freq"] for row in by_band[band + 1])
        faster_min = min(row["freq"] for row in by_band[band])
        overlaps.append((slower_max - faster_min) / faster_min * 100)
    return min(row["freq"] for row in rows), max(row["freq"] for row in rows), overlaps


def main():
    parser = argparse.ArgumentParser(description="Tune every band of the oscillator over the control window.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as temp=-40 or cscale=0.8")
    parser.add_argument("--out", help="run folder (default build/sim/osc-CORNER)")
    parser.add_argument("--stand-in", action="store_true",
                        help="load with one kit inverter and 10 fF even where outbuf and div23 exist")
    args = parser.parse_args()
    changes = dict(item.split("=", 1) for item in args.at)

    # pick the run folder
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    elif args.out:
        folder = Path(args.out)
    else:
        folder = ngrun.ROOT / "build" / "sim" / "-".join(["osc", args.corner, *(f"{k}{v}" for k, v in changes.items())])

    # write the corner and the cells
    real = loads(args.stand_in)
    found = ngrun.prepare(folder, args.corner, changes, extra_kit=() if real["outbuf"] else (STANDIN,))
    print(f"osc: corner {found['name']}, vdd {found['vdd']} V, {found['temp']} C, cscale {found['cscale']}, "
          f"in {folder}", flush=True)
    named = ["outbuf with 30 fF" if real["outbuf"] else "stand-in kit inverter with 10 fF"]
    named += ["one div23 clock input"] if real["div23"] else []
    print(f"osc: load is {' and '.join(named)}", flush=True)

    # run a few bands on a guess, then the rest on periods interpolated from them
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    speed = SPEED.get(found["process"], 1.0)
    cscale = found["cscale"]
    plan = schedule(FIRST, lambda band: GUESS_SLOW[0] * (1 + GUESS_SLOW[1] * band * cscale) / speed,
                    lambda band: GUESS_FAST[0] * (1 + GUESS_FAST[1] * band * cscale) / speed, GUESS_MARGIN, speed)
    print(f"osc: bands {', '.join(map(str, FIRST))} on a guess for the {found['process']} process", flush=True)
    rows = sweep(folder, found, real, "osc_first", plan)
    low_end = [1 / min(row["freq"] for row in rows if row["band"] == band) for band in FIRST]
    high_end = [1 / max(row["freq"] for row in rows if row["band"] == band) for band in FIRST]
    for band, slow, fast in zip(FIRST, low_end, high_end):
        print(f"osc: band {band:2d} {1e-9 / slow:.3f} to {1e-9 / fast:.3f} GHz", flush=True)
    slow_fit, fast_fit = np.polyfit(FIRST, low_end, 2), np.polyfit(FIRST, high_end, 2)
    rest = [band for band in range(BANDS) if band not in FIRST]
    later = schedule(rest, lambda band: np.polyval(slow_fit, band), lambda band: np.polyval(fast_fit, band),
                     FIT_MARGIN, speed)
    print(f"osc: the other {len(rest)} bands on periods interpolated from these", flush=True)
    rows += sweep(folder, found, real, "osc_bands", later)

    # add the middle of the window on the band nearest 3.0 GHz there, for its gain and current
    middle = (MARGIN + found["vdd"] - MARGIN) / 2
    lines = {band: np.polyfit([row["vctrl"] for row in rows if row["band"] == band],
                              [row["freq"] for row in rows if row["band"] == band], 1) for band in range(BANDS)}
    near = min(lines, key=lambda band: abs(np.polyval(lines[band], middle) - 3.0e9))
    ends = [row["freq"] for row in rows if row["band"] == near]
    print(f"osc: band {near} again at {MID_LEVELS} levels", flush=True)
    mid = schedule([near], lambda band: 1 / min(ends), lambda band: 1 / max(ends), FIT_MARGIN, speed, MID_LEVELS)
    rows = [row for row in rows if row["band"] != near] + sweep(folder, found, real, "osc_mid", mid)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    rows.sort(key=lambda row: (row["band"], row["vctrl"]))
    fits = fit(rows)
    with open(folder / "osc_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_ghz", "kvco_ghz_per_v", "kvco_over_f_per_v", "ivco_ma", "periods"])
        for row in rows:
            writer.writerow([row["band"], f"{row['vctrl']:.4f}", f"{row['freq'] / 1e9:.5f}", f"{row['kvco'] / 1e9:.4f}",
                             f"{row['kvco'] / row['freq']:.4f}", f"{row['current'] * 1e3:.4f}", row["periods"]])
    print(f"osc: wrote {folder / 'osc_tuning.csv'}", flush=True)

    # report each band
    by_band = {band: [row for row in rows if row["band"] == band] for band in range(BANDS)}
    for band, mine in by_band.items():
        low, high = min(row["freq"] for row in mine), max(row["freq"] for row in mine)
        print(f"osc: band {band:2d} {low / 1e9:.4f} to {high / 1e9:.4f} GHz, "
              f"Kvco/f {mine[len(mine) // 2]['kvco'] / mine[len(mine) // 2]['freq']:.3f} /V", flush=True)

    # range and overlap
    low, high, overlaps = coverage(by_band)
    worst = int(np.argmin(overlaps))
    print(f"osc: smallest overlap between bands {worst} and {worst + 1}", flush=True)

    # gain and current at 3.0 GHz
    f_mid = np.polyval(fits[near], middle)
    kvco = np.polyval(np.polyder(fits[near]), middle)
    current = np.interp(middle, [row["vctrl"] for row in by_band[near]], [row["current"] for row in by_band[near]])
    print(f"osc: at mid window on band {near}: {f_mid / 1e9:.3f} GHz, Kvco {kvco / 1e9:.3f} GHz/V, "
          f"Kvco/f {kvco / f_mid:.3f} /V, oscillator supply {current * 1e3:.3f} mA "
          f"({current * found['vdd'] * 1e3:.3f} mW)", flush=True)
    print(f"osc: ngspice used {cpu:.0f} CPU seconds", flush=True)

    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")


if __name__ == "__main__":
    main()
