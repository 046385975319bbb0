#!/usr/bin/env python3
"""Held-band drift over supply and temperature."""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402

CASES = [("ss", 3.6e9), ("ff", 2.4e9), ("tt", 3.0e9), ("ss", 2.4e9), ("ff", 3.6e9)]
SUPPLIES = (0.665, 0.735)
TEMPERATURES = (-40.0, 125.0)
SPREAD = (0.99, 1.0, 1.01)
EDGE = 0.20
BANDS = 32
CLOSE = 2e-4
NEAR = 2e-3
RAIL = 0.02
PUMP_CODE = 3
FULL = 18e-9
SLACK = 0.85
SPEED = {"ss": 0.79, "tt": 1.0, "ff": 1.2}
PUSH_CORNERS = ("tt", "ss", "ff")
PUSH_TARGET = 3.0e9
SUPPLY_STEP = 0.010
TEMPERATURE_STEP = 10.0
REFINE = 4
ROOM = 0.1
OUT = ngrun.ROOT / "build" / "drift"

OSCILLATOR = """* ravspread held-band drift
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
vctl vctrl 0 VCTRL
ven en 0 {vdd}
vfast fast 0 0
BANKS
xvco vdd 0 vctrl en fast b0 b1 b2 b3 b4 CODES ring vco
xout vdd 0 ring clk_out outbuf
ctree clk_out 0 30f
xdiv vdd 0 ring 0 0 modout divout div23
.ic v(xvco.a1)=0
.options METHOD
.tran 2p STOP
.meas tran t1 when v(ring)={vdd/2} rise=4
.meas tran t2 when v(ring)={vdd/2} rise=16
.meas tran fosc param='12/(t2-t1)'
.meas tran vring avg v(xvco.vtop) from=HALF to=STOP
.end
"""

PUMP = """* ravspread pump compliance at a drift condition
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
vbe bias_en 0 {vdd}
xb vdd 0 bias_en iref bias
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
vc0 icp0 0 CODE0
vc1 icp1 0 CODE1
vc2 icp2 0 CODE2
vpe pump_en 0 {vdd}
xp vdd 0 iref up up_b dn dn_b pump_en icp0 icp1 icp2 vctrl cp
vvc vctrl 0 0.35
.options gmin=1e-10 rshunt=1e10
.csparam supply = {vdd}

.control
let low = EDGE
let middle = supply / 2
let high = supply - EDGE
foreach side 1 2
  if $side = 1
    set tag = up
    alter vup dc = supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = supply
  else
    set tag = dn
    alter vup dc = 0
    alter vupb dc = supply
    alter vdn dc = supply
    alter vdnb dc = 0
  end
  foreach place low middle high
    alter vvc dc = $place
    op
    let current = abs(i(vvc)) * 1e6
    echo i{$tag}_{$place}_ua = $&current
  end
end
.endc
.end
"""


class Condition:
    """One process at one supply and temperature, with its run folder and measured points."""

    def __init__(self, corner, vdd, temp, root=OUT):
        self.corner, self.vdd, self.temp = corner, vdd, temp
        self.folder = Path(root) / f"{corner}_{vdd * 1e3:.0f}mv_{temp:+.0f}c"
        self.found = ngrun.prepare(self.folder, corner, {"vdd": vdd, "temp": temp})
        self.points = {}
        self.runs = 0

    def __str__(self):
        return f"{self.corner} {self.vdd:.3f} V {self.temp:+.0f} C"

    def frequency(self, band, vctrl, expected=None):
        """Free-running frequency at one band and control voltage, run once and then remembered."""
        vctrl = round(float(vctrl), 5)
        key = (band, vctrl)
        if key in self.points:
            return self.points[key]

        # Stop after about 20 expected periods instead of 18 ns. The measured rises are the
        # same, and a ring slower than expected runs again for the full 18 ns.
        stop = FULL if expected is None else min(FULL, 20 / (SLACK * expected))
        figures = self.transient(band, vctrl, stop)
        if "fosc" not in figures and stop < FULL:
            figures = self.transient(band, vctrl, FULL)
        if "fosc" not in figures:
            sys.exit(f"drift: {self}: the oscillator did not run at band {band}, {vctrl:.4f} V")
        self.points[key] = figures["fosc"]
        print(f"drift: {self}: band {band:2d} at {vctrl:.4f} V runs at {figures['fosc'] / 1e9:.4f} GHz, "
              f"ring supply {figures.get('vring', float('nan')):.4f} V", flush=True)
        return figures["fosc"]

    def transient(self, band, vctrl, stop):
        bits = "\n".join(f"vb{k} b{k} 0 {{{'vdd' if band >> k & 1 else 0}}}" for k in range(5))
        tracked = tracking_ports((self.folder / "cells.spice").read_text())
        if tracked:
            bits += "\n" + "\n".join(f"v{name} {name} 0 {{{'vdd' if level else 0}}}"
                                      for name, level in code_levels(CODE_MID).items())
        text = OSCILLATOR.replace("BANKS", bits).replace("VCTRL", f"{vctrl:.5f}")
        text = text.replace(" CODES ", f" {' '.join(code_levels(CODE_MID))} " if tracked else " ")
        text = text.replace("HALF", f"{stop / 2:.4e}").replace("STOP", f"{stop:.4e}")
        name = f"b{band:02d}_{vctrl * 1e5:05.0f}_{stop * 1e12:.0f}ps"

        # fall back to Gear where the divider stops trapezoidal integration
        try:
            log = ngrun.run(Path(f"{name}.sp"), self.folder, text=text.replace("METHOD", "method=trap"))
        except ngrun.SimulationFailed as failure:
            print(f"drift: {self}: trapezoidal run stopped at band {band}, {vctrl:.4f} V, again with Gear ({failure})",
                  flush=True)
            log = ngrun.run(Path(f"{name}_gear.sp"), self.folder, text=text.replace("METHOD", "method=gear"))
        self.runs += 1
        return ngrun.measures(log)

    def curve(self, band):
        pairs = sorted((v, f) for (b, v), f in self.points.items() if b == band)
        return np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])

    def pump(self):
        """Up and down currents at code 3 at both window edges and mid-window."""
        text = PUMP.replace("EDGE", f"{EDGE}")
        for bit in range(3):
            text = text.replace(f"CODE{bit}", "{vdd}" if PUMP_CODE >> bit & 1 else "0")
        return ngrun.measures(ngrun.run(Path("pump.sp"), self.folder, text=text))


def band_search(condition, target):
    """Band that calibration keeps: the one whose mid-window frequency is nearest the target.

    The period grows about linearly with the band code, so two bands place the crossing and the
    bands on either side of it are then measured. The result is the band that the binary search
    and its sixth step pick, with fewer runs."""
    middle = condition.vdd / 2
    cscale = condition.found["cscale"]
    speed = SPEED.get(condition.found["process"], 1.0)

    def period(band):
        return (1 / 4.4e9) * (1 + 0.0645 * band * cscale) / speed

    def measured(band):
        return condition.frequency(band, middle, 1 / period(band) / 1.2)

    # place the crossing from two bands
    first = int(np.clip(round(((speed * 4.4e9 / target) - 1) / (0.0645 * cscale)), 0, BANDS - 2))
    second = first + 1 if measured(first) >= target else first - 1
    second = int(np.clip(second, 0, BANDS - 1))
    if second == first:
        second = first + 1
    return search(measured, target, first, second)


def search(measured, target, first, second, ahead=None):
    """The band search from two measured bands: the crossing placed between them, then steps until the
    target lies between two neighbouring bands, and the nearer of the two. ahead(bands), when given, is told
    the pair that the steps start from before they are measured."""
    slope = (1 / measured(second) - 1 / measured(first)) / (second - first)
    crossing = first + (1 / target - 1 / measured(first)) / slope
    low = int(np.clip(np.floor(crossing), 0, BANDS - 2))
    if ahead is not None:
        ahead((low, low + 1))

    # step until the target lies between two neighbouring bands
    for _ in range(BANDS):
        if measured(low) < target and low > 0:
            low -= 1
        elif measured(low + 1) >= target and low < BANDS - 2:
            low += 1
        else:
            break
    choices = {band: measured(band) for band in (low, low + 1)}
    return min(choices, key=lambda key: abs(choices[key] - target))


def solve(condition, band, targets, start, slope, tolerance=NEAR):
    """Control voltage for each target, by secant steps on the band's measured curve."""
    low, high = RAIL, condition.vdd - RAIL
    gain = slope
    expected = min(targets)
    if not any(b == band for b, _ in condition.points):
        condition.frequency(band, start, expected)
    for _ in range(6 * len(targets)):
        volts, hertz = condition.curve(band)
        if len(volts) >= 2:
            order = min(len(volts) - 1, 2)
            fitted = np.polyfit(volts, hertz, order)
            slope = float(np.polyval(np.polyder(fitted), np.median(volts)))
        needed = {}
        missing = None
        for target in targets:
            nearest = int(np.argmin(np.abs(hertz / target - 1)))
            if len(volts) >= 2:
                neighbours = np.argsort(np.abs(volts - volts[nearest]))[:3]
                local = np.polyfit(volts[neighbours], hertz[neighbours], min(len(neighbours) - 1, 2))
                roots = np.roots(np.polyadd(local, [-target]))
                roots = roots[np.isreal(roots)].real
                guess = volts[nearest] + (target - hertz[nearest]) / slope
                vctrl = float(roots[np.argmin(np.abs(roots - guess))]) if len(roots) else guess
            else:
                vctrl = float(volts[nearest] + (target - hertz[nearest]) / slope)
            needed[target] = vctrl
            if abs(hertz[nearest] / target - 1) >= tolerance and missing is None:
                missing = target
        if missing is None:
            return needed, {target: None for target in targets}
        vctrl = min(max(needed[missing], low), high)
        if (band, round(vctrl, 5)) in condition.points:
            break
        condition.frequency(band, vctrl, expected)

    # a target that the band cannot reach inside the rails
    volts, hertz = condition.curve(band)
    reached = {}
    for target in targets:
        inside = hertz.min() <= target <= hertz.max()
        reached[target] = None
        if not inside:
            # Carry on past the rail at the calibrated gain, because the curve flattens near the rail
            # and its own slope there would overstate the distance.
            edge = 0 if (target < hertz.min()) == (gain > 0) else -1
            needed[target] = float(volts[edge] + (target - hertz[edge]) / gain)
            reached[target] = hertz[edge] / target - 1
    return needed, reached


def rail_note(offset):
    return "" if offset is None else f" (not reached, {100 * offset:+.1f}% at the rail)"


def excursion(vctrl, vdd):
    """How far vctrl lies beyond the window, in mV; negative is the margin left."""
    return 1e3 * max(EDGE - vctrl, vctrl - (vdd - EDGE))


def calibrate(calibration, target):
    """Band that calibration keeps, the vctrl that gives the target on it, and the gain there."""
    band = band_search(calibration, target)
    middle = calibration.vdd / 2
    needed, _ = solve(calibration, band, [target], middle, 0.45 * target, CLOSE)
    preset = needed[target]
    volts, hertz = calibration.curve(band)
    gain = float(np.polyval(np.polyder(np.polyfit(volts, hertz, min(len(volts) - 1, 2))), preset))
    print(f"drift: band {band} at mid-window {calibration.frequency(band, middle) / 1e9:.4f} GHz, "
          f"preset {preset:.4f} V, Kvco {gain / 1e9:.3f} GHz/V", flush=True)
    return band, preset, gain


def slope(points):
    """Least-squares slope of frequency against a swept quantity, from (value, Hz) pairs."""
    if len(points) < 2:
        raise ValueError(f"drift: a slope needs two points, got {len(points)}")
    try:
        values = np.array([float(value) for value, _ in points])
        hertz = np.array([float(frequency) for _, frequency in points])
    except (TypeError, ValueError) as error:
        raise ValueError(f"drift: unreadable point in {points!r} ({error})") from None
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(hertz))) or np.any(hertz <= 0):
        raise ValueError(f"drift: points must be finite with positive frequencies, got {points!r}")
    if np.ptp(values) == 0:
        raise ValueError("drift: a slope needs two different values of the swept quantity")
    return float(np.polyfit(values, hertz, 1)[0])


def sweep_points(centre, step, low, high):
    """The centre and one step either side, kept inside the specification's range."""
    return sorted({round(min(max(value, low), high), 4) for value in (centre - step, centre, centre + step)})


def window_limits(edges, slopes, target):
    """Pairs (a, b) such that a drift x keeps the spread inside the window while a + b x >= 0.

    edges holds the held band's frequency at vctrl = 0.20 V and at vdd - 0.20 V
    before the drift, and slopes their change per unit of drift. The bottom edge
    must stay at or below the lowest spread point and the top edge at or above
    the highest.
    """
    (bottom, top), (bottom_slope, top_slope) = edges, slopes
    if not 0 < bottom < top:
        raise ValueError(f"drift: the window's edges must rise, got {bottom} and {top}")
    return [(min(SPREAD) * target - bottom, -bottom_slope), (top - max(SPREAD) * target, top_slope)]


def tolerated(limits):
    """Lowest and highest drift that every pair (a, b) allows with a + b x >= 0, the tightest bound on each side.

    A pair with b = 0 and a < 0 allows no drift at all, which is returned as (nan, nan).
    """
    if not limits:
        raise ValueError("drift: no window limits to solve")
    lower, upper = -np.inf, np.inf
    for a, b in limits:
        if not (np.isfinite(a) and np.isfinite(b)):
            raise ValueError(f"drift: window limit ({a}, {b}) is not finite")
        if b > 0:
            lower = max(lower, -a / b)
        elif b < 0:
            upper = min(upper, -a / b)
        elif a < 0:
            return float("nan"), float("nan")
    return float(lower), float(upper)


def narrowest(intervals):
    """The drift that every interval allows: the highest lower bound and the lowest upper bound."""
    if not intervals:
        raise ValueError("drift: no intervals to compare")
    if any(np.isnan(low) or np.isnan(high) for low, high in intervals):
        raise ValueError(f"drift: an interval allows no drift in {intervals!r}")
    return max(low for low, _ in intervals), min(high for _, high in intervals)


def conditions_in(root):
    """A lookup that makes each condition once under root and then returns it again."""
    made = {}

    def condition(corner, vdd, temp):
        key = (corner, round(vdd, 4), round(temp, 1))
        if key not in made:
            made[key] = Condition(corner, vdd, temp, root)
        return made[key]

    condition.made = made
    return condition


def window_edges(condition, band, expected):
    """The held band's frequency at both ends of the condition's window."""
    return condition.frequency(band, EDGE, expected), condition.frequency(band, condition.vdd - EDGE, expected)


def pushing(condition, corners=PUSH_CORNERS, target=PUSH_TARGET):
    """Supply pushing of the ring at the band and vctrl that give the target, and the drift the window absorbs."""
    ranges = {"vdd": (min(SUPPLIES), max(SUPPLIES)), "temp": (min(TEMPERATURES), max(TEMPERATURES))}
    rows = []
    for corner in corners:
        home = ngrun.corner(corner)
        calibration = condition(corner, home["vdd"], home["temp"])
        print(f"drift: pushing at {corner}, calibrating to {target / 1e9:.2f} GHz at {calibration}", flush=True)
        band, preset, gain = calibrate(calibration, target)
        centre = calibration.frequency(band, preset)
        row = {"corner": corner, "band": band, "preset": preset, "gain": gain, "frequency": centre, "checks": []}

        # step the supply, then the temperature, with band and vctrl held
        for quantity in ("vdd", "temp"):
            step = SUPPLY_STEP if quantity == "vdd" else TEMPERATURE_STEP
            places = [dict(home, **{quantity: value}) for value in sweep_points(home[quantity], step, *ranges[quantity])]
            here = [condition(corner, place["vdd"], place["temp"]) for place in places]
            held = slope([(place[quantity], point.frequency(band, preset, centre)) for place, point in zip(places, here)])
            edges = [window_edges(point, band, centre) for point in here]
            slopes = [slope([(place[quantity], edge[side]) for place, edge in zip(places, edges)]) for side in (0, 1)]
            start = window_edges(calibration, band, centre)
            limits = tolerated(window_limits(start, slopes, target))

            # Run the window's edges again at each estimated limit inside the range, and move the limit
            # along the chord from the start, because the band's drift is not linear over tens of degrees.
            found, inside = list(limits), [True, True]
            for side in (0, 1):
                change = limits[side]
                for attempt in range(REFINE):
                    value = home[quantity] + change
                    if not ranges[quantity][0] <= value <= ranges[quantity][1]:
                        found[side] = change
                        inside[side] = False
                        break
                    place = dict(home, **{quantity: round(value, 4 if quantity == "vdd" else 1)})
                    change = place[quantity] - home[quantity]
                    edges = window_edges(condition(corner, place["vdd"], place["temp"]), band, centre)
                    room = min(100 * (min(SPREAD) * target / edges[0] - 1), 100 * (edges[1] / (max(SPREAD) * target) - 1))
                    print(f"drift: {corner} at {quantity} {place[quantity]:g}: window {edges[0] / 1e9:.4f} to "
                          f"{edges[1] / 1e9:.4f} GHz, room {room:+.2f}% for the spread", flush=True)
                    found[side] = change
                    if abs(room) <= ROOM or attempt == REFINE - 1:
                        row["checks"].append((quantity, change, room, attempt + 1))
                        break
                    chords = [(edges[k] - start[k]) / change for k in (0, 1)]
                    change = tolerated(window_limits(start, chords, target))[side]
            # A limit beyond the range leaves that side open, because the drift cannot go there.
            row[quantity] = {"held": held, "edges": start, "slopes": slopes, "limits": tuple(found),
                             "open": tuple(value if inside[side] else (-np.inf, np.inf)[side]
                                           for side, value in enumerate(found))}
        rows.append(row)
        print(f"drift: {corner}: band {band}, {preset:.4f} V, {centre / 1e9:.4f} GHz, pushing "
              f"{row['vdd']['held'] / 1e6:+.0f} MHz/V, {row['temp']['held'] / 1e6:+.3f} MHz/C", flush=True)
    return rows


def beyond(value, bound):
    return f"{value:+6.1f}{' ' if np.isfinite(bound) else '*'}"


def pushing_table(rows):
    print("drift: supply pushing at 3.0 GHz and the drift that the window absorbs at the held band (schematic)")
    print("drift:   corner  band  vctrl (V)  Kvco (GHz/V)  MHz/V   %/V     MHz/C   window (GHz)     supply (mV)"
          "      temp (C)")
    for row in rows:
        supply, heat = row["vdd"], row["temp"]
        print(f"drift:   {row['corner']:6s}  {row['band']:4d}  {row['preset']:9.4f}  {row['gain'] / 1e9:12.3f}  "
              f"{supply['held'] / 1e6:+6.0f}  {100 * supply['held'] / row['frequency']:+6.1f}  "
              f"{heat['held'] / 1e6:+7.3f}  {supply['edges'][0] / 1e9:.3f} to {supply['edges'][1] / 1e9:.3f}  "
              f"{beyond(1e3 * supply['limits'][0], supply['open'][0])} to "
              f"{beyond(1e3 * supply['limits'][1], supply['open'][1])}  "
              f"{beyond(heat['limits'][0], heat['open'][0])} to {beyond(heat['limits'][1], heat['open'][1])}")
    print("drift:   * beyond the specification's range from the calibration point, so that side is open")
    for row in rows:
        for quantity, change, room, runs in row["checks"]:
            unit = f"{1e3 * change:+.1f} mV" if quantity == "vdd" else f"{change:+.1f} C"
            settled = "" if abs(room) <= ROOM else f", not within {ROOM}% after {runs} runs"
            print(f"drift:   {row['corner']} limit at {unit} after {runs} runs of the edges: {room:+.2f}% of room "
                  f"left for the spread{settled}")
    for row in rows:
        print(f"pushing_mhz_per_v_{row['corner']} = {row['vdd']['held'] / 1e6:.4g}")
        print(f"pushing_pct_per_v_{row['corner']} = {100 * row['vdd']['held'] / row['frequency']:.4g}")
        print(f"drift_mhz_per_c_{row['corner']} = {row['temp']['held'] / 1e6:.4g}")
    low, high = narrowest([row["vdd"]["open"] for row in rows])
    cold, hot = narrowest([row["temp"]["open"] for row in rows])
    print(f"supply_drift_low_mv = {1e3 * low:.4g}")
    print(f"supply_drift_high_mv = {1e3 * high:.4g}")
    print(f"temp_drift_low_c = {cold:.4g}")
    print(f"temp_drift_high_c = {hot:.4g}")


# Tracking range

TARGETS = (2.4e9, 3.0e9, 3.6e9)
CODE_LOW, CODE_MID, CODE_HIGH = 0, 128, 255
TRIM_BITS, SEGMENTS = 4, 15
UNIT = 0.0034
REACH_UP, REACH_DOWN = 1.37, 0.71
STEP_BAND = 16
HELD_TARGET = 3.0e9
STEP_PAIRS = ((0, 1), (127, 128), (128, 129), (254, 255))
KVCO_SPAN = 0.025
SETTLE_PERIODS = 2
MEASURE_PERIODS = 2
STARTUP_PERIODS = 1
FIRST_MARGIN = 1.5
KNOWN_MARGIN = 1.15
WINDOW_MARGIN = 1.25
RAMP = 20e-12
STEP_LIMIT = 5e-12
STEPS_PER_PERIOD = 50
FINE_STEP = 2e-12
ATTEMPTS = (("method=trap klu", 1.0), ("method=trap", 0.5), ("method=gear maxord=2 reltol=1e-4", 0.5))
ROUNDS = 8
WORKERS = 2
TRACK_CLOCK = 250e6
TRACK_TAPS = (("vc_hi", 0.60, +1), ("vc_mid", 0.50, +1), ("vc_lo", 0.40, -1))
TRACK_WINDOW = 0.016
TRACK_RATE = 3e-3
TRACK_HOLD = 20
TRACK_STEPS = (5e-12, 2.5e-12)
RANGE_OUT = ngrun.ROOT / "build" / "drift_range"
OLD_PORTS = ["vdd", "vss", "vctrl", "vco_en", "ring_fast", *(f"band{k}" for k in range(5)), "out"]
NEW_PORTS = OLD_PORTS[:-1] + [f"trk{k}" for k in range(TRIM_BITS)] + [f"tseg{k}" for k in range(SEGMENTS)] + ["out"]


class BenchError(SystemExit):
    """A measurement that cannot be made; it ends the bench with a non-zero exit."""


class Missing(Exception):
    """A frequency that has not been simulated yet."""


def code_levels(code):
    """Logic level of every tracking line for an 8-bit code: binary trk[3:0], thermometer tseg[14:0]."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 255):
        raise BenchError(f"drift: tracking code {code!r} is not an integer from 0 to 255")
    levels = {f"trk{bit}": code >> bit & 1 for bit in range(TRIM_BITS)}
    levels.update({f"tseg{segment}": int(code >> TRIM_BITS > segment) for segment in range(SEGMENTS)})
    return levels


def tracking_ports(netlist):
    """True when the ring's subcircuit has the tracking lines, False for the ring without them."""
    match = re.search(r"(?im)^\.subckt\s+vco\b([^\n]*(?:\n\+[^\n]*)*)", netlist)
    if match is None:
        raise BenchError("drift: the netlist holds no vco subcircuit")
    ports = [word.lower() for word in match[1].replace("\n+", " ").split() if "=" not in word]
    if ports == NEW_PORTS:
        return True
    if ports == OLD_PORTS:
        return False
    raise BenchError(f"drift: the vco subcircuit has ports {' '.join(ports)}, which neither the ring with nor "
                     "without the tracking code has")


def condition_header(text, vdd, temp):
    """The corner's header moved to another supply and temperature."""
    lines = text.split("\n")
    temps = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.temp\s", line)]
    supplies = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.param\s+vdd\s*=", line)]
    if len(temps) != 1 or len(supplies) != 1:
        raise BenchError(f"drift: the header has {len(temps)} .temp and {len(supplies)} '.param vdd' lines, "
                         "one of each is needed")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines)


@dataclass
class Place:
    """One supply and temperature at the corner's process, with its own run folder."""

    vdd: float
    temp: float
    own: bool
    folder: Path

    def __str__(self):
        return f"{self.vdd:.3f} V {self.temp:+.0f} C{' (own point)' if self.own else ''}"

    @property
    def tag(self):
        return f"{self.vdd * 1e3:.0f}mv_{self.temp:+.0f}c".replace("+", "p").replace("-", "m")

    @property
    def extreme(self):
        return any(abs(self.vdd - vdd) < 1e-6 for vdd in SUPPLIES) and any(abs(self.temp - temp) < 1e-6
                                                                          for temp in TEMPERATURES)


def places(root, found, header, netlist):
    """The four extremes of supply and temperature and the corner's own point, each in a prepared folder."""
    points = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
    own = (round(found["vdd"], 4), round(found["temp"], 2))
    if own not in [(round(v, 4), round(t, 2)) for v, t in points]:
        points.append(own)
    return [prepared(root, vdd, temp, (round(vdd, 4), round(temp, 2)) == own, header, netlist) for vdd, temp in points]


def moved_to(spots, calibration):
    """The extremes that a band calibrated at one place is moved to."""
    return [place for place in spots if place.extreme and place is not calibration]


def prepared(root, vdd, temp, own, header, netlist):
    """A place with its run folder filled."""
    place = Place(vdd, temp, own, Path(root))
    place.folder = Path(root) / place.tag
    place.folder.mkdir(parents=True, exist_ok=True)
    (place.folder / "header.spice").write_text(condition_header(header, vdd, temp))
    (place.folder / "cells.spice").write_text(netlist)
    ngrun.spiceinit(place.folder)
    return place


def neighbours(root, own, header, netlist):
    """The own point and one step of supply and of temperature either side, kept inside the ranges."""
    swept = {}
    for quantity, step, bounds in (("vdd", SUPPLY_STEP, SUPPLIES), ("temp", TEMPERATURE_STEP, TEMPERATURES)):
        centre = getattr(own, quantity)
        swept[quantity] = []
        for value in sweep_points(centre, step, min(bounds), max(bounds)):
            if abs(value - centre) < 1e-9:
                swept[quantity].append(own)
                continue
            point = {"vdd": own.vdd, "temp": own.temp, quantity: value}
            swept[quantity].append(prepared(root, point["vdd"], point["temp"], False, header, netlist))
    return swept


def edges(time, value, level):
    """Rising crossings of level, linearly interpolated."""
    below = value[:-1] < level
    index = np.nonzero(below & (value[1:] >= level))[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def level_frequency(time, value, vdd, begin, end, least=MEASURE_PERIODS):
    """Frequency over the whole periods inside [begin, end], an even count of at least least, or None."""
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        return None
    window = value[inside]
    if window.max() - window.min() < 0.8 * vdd:
        return None
    found = edges(time[inside], window, vdd / 2)
    count = len(found) - 1
    count -= count % 2
    if count < least:
        return None
    return count / (found[count] - found[0])


def read_waveform(path):
    """Time and value columns of a wrdata file, checked."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"drift: no waveform in {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"drift: unreadable waveform {path} ({error})") from None
    if data.shape[0] < 3 or data.shape[1] < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"drift: garbled waveform {path}")
    return data


@dataclass
class Run:
    """One transient: a band and code held, vctrl stepped through levels."""

    place: Place
    band: int
    code: int
    levels: tuple
    period: float
    fine: bool = False
    bounds: list = field(default_factory=list)
    begins: list = field(default_factory=list)

    def plan(self, margin):
        period = self.period * margin
        self.bounds, self.begins = [STARTUP_PERIODS * period], []
        for _ in self.levels:
            self.begins.append(self.bounds[-1] + SETTLE_PERIODS * period)
            self.bounds.append(self.bounds[-1] + (SETTLE_PERIODS + MEASURE_PERIODS + 1) * period)
        return self

    @property
    def step(self):
        if self.fine:
            return FINE_STEP
        return min(STEP_LIMIT, self.period / STEPS_PER_PERIOD)

    def stair(self):
        points = [0.0, self.levels[0]]
        for index in range(1, len(self.levels)):
            edge = self.bounds[index]
            points += [edge, self.levels[index - 1], edge + RAMP, self.levels[index]]
        return points + [self.bounds[-1] + 1e-9, self.levels[-1]]


RANGE_DECK = """* ravspread drift range at {place}
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
vstair stair 0 pwl(0 {middle} 1 {middle})
rstair stair vctrl 1k
cstair vctrl 0 20f
ven en 0 {vdd}
vfast fast 0 0
{sources}
xvco vdd 0 vctrl en fast b0 b1 b2 b3 b4 {lines}ring vco
xout vdd 0 ring clk_out outbuf
ctree clk_out 0 30f
xdiv vdd 0 ring 0 0 modout divout div23
.ic v(xvco.a1)=0
.options {method} rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

RANGE_RUN = """
echo "run {name}"
{alters}
alter @vstair[pwl] = [ {stair} ]
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {name}.txt v(ring)
destroy all
"""


def range_deck(place, runs, tracked, method, shrink=1.0):
    """One deck that runs every listed transient at one place."""
    lines = [f"vb{bit} b{bit} 0 0" for bit in range(5)]
    names = list(code_levels(CODE_MID)) if tracked else []
    lines += [f"v{name} {name} 0 0" for name in names]
    text = RANGE_DECK.format(place=place, vdd=f"{place.vdd:g}", middle=f"{place.vdd / 2:g}", sources="\n".join(lines),
                             lines="".join(f"{name} " for name in names), method=method, runs="{runs}")
    blocks = []
    for name, run in runs.items():
        alters = [f"alter vb{bit} dc={place.vdd if run.band >> bit & 1 else 0:g}" for bit in range(5)]
        if tracked:
            alters += [f"alter v{line} dc={place.vdd if level else 0:g}" for line, level in code_levels(run.code).items()]
        elif run.code != CODE_MID:
            raise BenchError(f"drift: the ring has no tracking lines, so code {run.code} cannot be set")
        blocks.append(RANGE_RUN.format(name=name, alters="\n".join(alters), stair=" ".join(f"{x:.6g}" for x in run.stair()),
                                       step=run.step * shrink, stop=run.bounds[-1]))
    return text.replace("{runs}", "".join(blocks))


def complete(path, stop):
    """True when a waveform file reaches the end of its transient."""
    if not path.is_file() or path.stat().st_size == 0:
        return False
    last = path.read_text().rstrip().rsplit("\n", 1)[-1].split()
    try:
        return float(last[0]) >= 0.999 * stop
    except (ValueError, IndexError):
        return False


def first_period(place, band, cscale, speed):
    """Rough period of a band at mid-window before anything is measured there."""
    drift = (1 + 1.4 * (place.vdd - 0.70)) * (1 - 0.001 * (place.temp - 25))
    return (1 / 4.4e9) * (1 + 0.0645 * band * cscale) / (speed * drift)


class Ring:
    """Frequencies of the ring at (place, band, code, vctrl), each simulated once in batches of one deck a place."""

    def __init__(self, found, tracked, workers=WORKERS):
        self.found, self.tracked, self.workers = found, tracked, workers
        self.known, self.wanted, self.hints = {}, {}, {}
        self.decks, self.transients = 0, 0

    @staticmethod
    def key(place, band, code, vctrl, fine=False):
        return place.tag, int(band), int(code), round(float(vctrl), 5), bool(fine)

    def want(self, place, band, code, vctrl, fine=False):
        key = self.key(place, band, code, vctrl, fine)
        if key not in self.known:
            self.wanted.setdefault(key[:3] + key[4:], (place, set()))[1].add(key[3])
        return key

    def frequency(self, place, band, code, vctrl, fine=False):
        key = self.want(place, band, code, vctrl, fine)
        if key not in self.known:
            raise Missing(key)
        return self.known[key]

    def period(self, place, band, code):
        """Expected period from what was measured at this place, or a rough guess with a wider margin."""
        here = [(b, c, f) for (tag, b, c, _, _), f in self.known.items() if tag == place.tag]
        scale = self.code_scale(place, code)
        same = [f for b, c, f in here if b == band and c == code]
        if same:
            return 1 / min(same), KNOWN_MARGIN
        middle = [(b, f) for b, c, f in here if c == CODE_MID]
        if len({b for b, _ in middle}) >= 2:
            fitted = np.polyfit([b for b, _ in middle], [1 / f for _, f in middle], 1)
            return float(np.polyval(fitted, band)) / scale, WINDOW_MARGIN
        speed = SPEED.get(self.found["process"], 1.0)
        return first_period(place, band, self.found["cscale"], speed) / scale, FIRST_MARGIN

    def code_scale(self, place, code):
        """Frequency at a code against the middle code, as measured on any band, nearest this place first.

        Before any code has run, a code above the middle is taken as no faster and one below as slow as the
        plan's unit allows, so the window is long enough."""
        if code == CODE_MID:
            return 1.0
        middle = {(tag, b): f for (tag, b, c, _, _), f in self.known.items() if c == CODE_MID}
        ratios = {}
        for (tag, b, c, _, _), f in self.known.items():
            if c == code and (tag, b) in middle:
                ratios.setdefault(tag == place.tag, []).append(f / middle[(tag, b)])
        for local in (True, False):
            if local in ratios:
                return float(np.median(ratios[local]))
        return 1.0 if code > CODE_MID else max(0.5, 1 + UNIT * (code - CODE_MID))

    def run(self, label):
        """Simulate every wanted point, one deck a place, at most workers at once."""
        jobs = {}
        for (tag, band, code, fine), (place, levels) in sorted(self.wanted.items(), key=lambda item: item[0]):
            period, margin = self.period(place, band, code)
            period *= self.hints.get((tag, band, code), 1.0)
            runs = jobs.setdefault(tag, (place, {}))[1]
            runs[f"{label}_{len(runs):03d}"] = Run(place, band, code, tuple(sorted(levels)), period, fine).plan(margin)
        self.wanted = {}
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            results = list(pool.map(lambda item: self.simulate(label, *item), jobs.values()))
        short = 0
        for place, runs in jobs.values():
            for name, run in runs.items():
                short += self.collect(place, name, run)
        self.decks += len(jobs)
        self.transients += sum(len(runs) for _, runs in jobs.values())
        print(f"drift: {label}: {sum(len(runs) for _, runs in jobs.values())} transients at {len(jobs)} places"
              f"{f', {short} ran short and go again' if short else ''}", flush=True)
        return results

    def simulate(self, label, place, runs):
        """Run the deck; transients stopped by the time step run again at half the step, then with Gear."""
        todo = dict(runs)
        for number, (method, shrink) in enumerate(ATTEMPTS):
            for name in todo:
                (place.folder / f"{name}.txt").unlink(missing_ok=True)
            deck = f"{label}{'' if number == 0 else f'_retry{number}'}.sp"
            try:
                ngrun.run(Path(deck), place.folder, text=range_deck(place, todo, self.tracked, method, shrink))
                return
            except ngrun.SimulationFailed as failure:
                stopped = {name: run for name, run in todo.items()
                           if not complete(place.folder / f"{name}.txt", run.bounds[-1])}
                if not stopped or number == len(ATTEMPTS) - 1:
                    raise BenchError(f"drift: {place}: {failure}") from None
                print(f"drift: {place}: {len(stopped)} transients stopped, again with {ATTEMPTS[number + 1][0]} at "
                      f"{ATTEMPTS[number + 1][1]:g} of the step", flush=True)
                todo = stopped

    def collect(self, place, name, run):
        """Store each level's frequency; a level with too few periods is wanted again with a longer window."""
        data = read_waveform(place.folder / f"{name}.txt")
        short = 0
        for index, vctrl in enumerate(run.levels):
            value = level_frequency(data[:, 0], data[:, 1], place.vdd, run.begins[index], run.bounds[index + 1])
            key = self.key(place, run.band, run.code, vctrl, run.fine)
            if value is None:
                hint = (place.tag, run.band, run.code)
                self.hints[hint] = self.hints.get(hint, 1.0) * 2
                if self.hints[hint] > 8:
                    raise BenchError(f"drift: {place}: band {run.band} code {run.code} at {vctrl:.4f} V did not run "
                                     f"{MEASURE_PERIODS} full-swing periods in four ever longer windows")
                self.want(place, run.band, run.code, vctrl, run.fine)
                short += 1
                continue
            self.known[key] = value
        return short


def settle(ring, jobs, label):
    """Call every job until each returns, simulating what they miss in rounds."""
    done = {}
    for number in range(ROUNDS):
        for key, job in jobs.items():
            if key not in done:
                try:
                    done[key] = job()
                except Missing:
                    pass
        if len(done) == len(jobs):
            return done
        if not ring.wanted:
            raise BenchError(f"drift: {label}: {len(jobs) - len(done)} jobs wait on nothing")
        ring.run(f"{label}{number}")
    raise BenchError(f"drift: {label}: {len(jobs) - len(done)} jobs unsettled after {ROUNDS} rounds")


def anchors(place, found):
    """Two bands that straddle the targets by the rough guess, shared by every target's search."""
    speed = SPEED.get(found["process"], 1.0)
    guess = [first_period(place, band, found["cscale"], speed) for band in range(BANDS)]
    fast = int(np.argmin([abs(1 / period - max(TARGETS)) for period in guess]))
    slow = int(np.argmin([abs(1 / period - min(TARGETS)) for period in guess]))
    if slow <= fast:
        slow = min(fast + 1, BANDS - 1)
        fast = slow - 1
    return fast, slow


def calibrate_bands(ring, spots, found):
    """Band that the sequencer keeps at every place and target, with the code at the middle."""

    def job(place, target):
        measured = lambda band: ring.frequency(place, band, CODE_MID, place.vdd / 2)
        ahead = lambda bands: [ring.want(place, band, CODE_MID, place.vdd / 2) for band in bands]
        first, second = anchors(place, found)
        ahead((first, second))
        return search(measured, target, first, second, ahead)

    jobs = {(place.tag, target): (lambda place=place, target=target: job(place, target))
            for place in spots for target in TARGETS}
    return settle(ring, jobs, "search")


def ask(ring, points):
    """Want every point, then read them, so one round runs them all."""
    keys = [ring.want(*point) for point in points]
    missing = [key for key in keys if key not in ring.known]
    if missing:
        raise Missing(missing[0])
    return [ring.known[key] for key in keys]


def kvco(ring, place, band, code):
    """Gain at mid-window from one level either side, and the frequency midway."""
    middle = place.vdd / 2
    low, high = ask(ring, [(place, band, code, middle - KVCO_SPAN), (place, band, code, middle + KVCO_SPAN)])
    return (high - low) / (2 * KVCO_SPAN), (high + low) / 2


def held_figures(ring, own, band, swept):
    """Drift coefficients at code 128 and the code's frequency and gain ratios at mid-window, on one band.

    vctrl stays at the own point's mid-window while supply and temperature step, as the loop filter holds it."""
    middle = own.vdd / 2
    codes = (CODE_LOW, CODE_MID, CODE_HIGH)
    points = [(place, band, CODE_MID, middle) for quantity in swept for place in swept[quantity]]
    points += [(own, band, code, middle + offset) for code in codes for offset in (-KVCO_SPAN, 0.0, KVCO_SPAN)]
    ask(ring, points)

    centre = ring.frequency(own, band, CODE_MID, middle)
    found = {}
    for quantity in swept:
        pairs = [(getattr(place, quantity), ring.frequency(place, band, CODE_MID, middle)) for place in swept[quantity]]
        found[quantity] = 100 * slope(pairs) / centre
    hertz = {code: ring.frequency(own, band, code, middle) for code in codes}
    gains = {code: kvco(ring, own, band, code)[0] for code in codes}
    found["frequency"] = code_ratios(hertz)
    found["kvco"] = code_ratios({code: gains[code] / hertz[code] for code in codes})
    found["hertz"], found["gains"] = hertz, gains
    return found


def code_ratios(values):
    """Values at codes 0, 128 and 255 against the middle code's."""
    if not all(code in values for code in (CODE_LOW, CODE_MID, CODE_HIGH)):
        raise BenchError(f"drift: codes {sorted(values)} lack one of 0, 128 and 255")
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise BenchError(f"drift: ratios need positive values, got {values!r}")
    return tuple(values[code] / values[CODE_MID] for code in (CODE_LOW, CODE_MID, CODE_HIGH))


FILTER_DECK = """* ravspread ring bias filter at {place}
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
vctl vctrl 0 {middle}
ven en 0 {vdd}
vfast fast 0 0
{sources}
xvco vdd 0 vctrl en fast b0 b1 b2 b3 b4 {lines}ring vco
.options rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 100meg
wrdata filter.txt vm(xvco.vbp)
.endc
.end
"""


def filter_deck(place, band, code=CODE_MID):
    """Small-signal run from the lowest segment line that is on to the filtered ring bias."""
    levels = code_levels(code)
    driven = next((name for name in (f"tseg{k}" for k in range(SEGMENTS)) if levels[name]), None)
    if driven is None:
        raise BenchError(f"drift: code {code} has no segment on to drive the filter")
    lines = [f"vb{bit} b{bit} 0 {place.vdd if band >> bit & 1 else 0:g}" for bit in range(5)]
    lines += [f"v{name} {name} 0 dc {place.vdd if level else 0:g}{' ac 1' if name == driven else ''}"
              for name, level in levels.items()]
    return FILTER_DECK.format(place=place, vdd=f"{place.vdd:g}", middle=f"{place.vdd / 2:g}", sources="\n".join(lines),
                              lines="".join(f"{name} " for name in levels))


def corner_time(frequency, magnitude):
    """Time constant of a single pole from a response's fall to 1/sqrt(2) of its low-frequency level."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(magnitude)) \
            or np.any(magnitude <= 0):
        raise BenchError("drift: garbled filter response")
    share = magnitude / magnitude[0]
    if share[1] < 0.999:
        raise BenchError(f"drift: the filter response falls from its first point ({share[1]:.4f})")
    below = np.nonzero(share < 2 ** -0.5)[0]
    if not len(below):
        raise BenchError("drift: the filter response never falls 3 dB")
    index = int(below[0])
    crossing = np.exp(np.interp(np.log(2 ** -0.5), np.log(share[[index, index - 1]]),
                                np.log(frequency[[index, index - 1]])))
    return 1 / (2 * np.pi * crossing)


def filter_time(place, band):
    """Time constant of the ring bias filter at one place, by a small-signal run at the middle code."""
    ngrun.run(Path("filter.sp"), place.folder, text=filter_deck(place, band))
    data = read_waveform(place.folder / "filter.txt")
    return corner_time(data[:, 0], data[:, 1])


def tracked_code(codes, hertz, target):
    """Code at which the ring reaches the target, from a quadratic through the measured codes, kept to 0 to 255.

    Returns the code and whether the target lies inside the measured range."""
    codes, hertz = np.asarray(codes, dtype=float), np.asarray(hertz, dtype=float)
    if len(codes) < 2 or len(codes) != len(hertz) or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise BenchError(f"drift: cannot interpolate the code from {list(codes)} and {list(hertz)}")
    order = np.argsort(codes)
    codes, hertz = codes[order], hertz[order]
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"drift: the ring does not speed up with the code ({list(hertz)})")
    if target <= hertz[0]:
        return int(codes[0]), False
    if target >= hertz[-1]:
        return int(codes[-1]), False
    fitted = np.polyfit(codes, hertz, min(2, len(codes) - 1))
    roots = np.roots(np.polyadd(fitted, [-target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= codes[0]) & (roots <= codes[-1])]
    guess = float(np.interp(target, hertz, codes))
    value = float(roots[np.argmin(np.abs(roots - guess))]) if len(roots) else guess
    return int(np.clip(round(value), 0, 255)), True


def room(f_top, f_bottom, target):
    """Room left for the +-1% spread at both code ends, in percent of the target: (top, bottom)."""
    if not (f_top > 0 and f_bottom > 0 and target > 0):
        raise BenchError(f"drift: frequencies must be positive, got {f_top}, {f_bottom} for {target}")
    return 100 * (f_top / (max(SPREAD) * target) - 1), 100 * (1 - f_bottom / (min(SPREAD) * target))


def smallest_margin(cases):
    """The case with the least room; cases hold 'top' and 'bottom' in percent. Ties keep the first."""
    if not cases:
        raise BenchError("drift: no moved cases to judge")
    best = None
    for case in cases:
        for side in ("top", "bottom"):
            value = case[side]
            if not np.isfinite(value):
                raise BenchError(f"drift: room {value!r} in {case!r}")
            if best is None or value < best[0]:
                best = (value, side, case)
    return best


def reach(f_low, f_middle, f_high):
    """Reach of the code ends against the middle code at one place and band: (up, down)."""
    if not (f_low > 0 and f_middle > 0 and f_high > 0):
        raise BenchError(f"drift: frequencies must be positive, got {f_low}, {f_middle}, {f_high}")
    return f_high / f_middle, f_low / f_middle


def needed_reach(moves):
    """Largest f255/f128 and smallest f0/f128 that the +-1% spread needs over the moved cases, with the case."""
    if not moves:
        raise BenchError("drift: no moved cases to judge")
    up = max(((max(SPREAD) * move["target"] / move["ends"][CODE_MID], move) for move in moves), key=lambda item: item[0])
    down = min(((min(SPREAD) * move["target"] / move["ends"][CODE_MID], move) for move in moves), key=lambda item: item[0])
    return up, down


def worst_reach(rows):
    """Least upward reach and least downward reach (highest f0/f128) over rows of (label, up, down)."""
    if not rows:
        raise BenchError("drift: no reach to judge")
    up = min(rows, key=lambda row: row[1])
    down = max(rows, key=lambda row: row[2])
    return up, down


def steps(hertz, pairs=STEP_PAIRS):
    """Step in percent from each code to the next, keyed by the pair."""
    found = {}
    for low, high in pairs:
        if low not in hertz or high not in hertz:
            raise BenchError(f"drift: no frequency at code {low if low not in hertz else high}")
        if not (hertz[low] > 0 and hertz[high] > 0):
            raise BenchError(f"drift: frequencies must be positive, got {hertz[low]}, {hertz[high]}")
        found[(low, high)] = 100 * (hertz[high] / hertz[low] - 1)
    return found


def largest_step(found):
    """The pair with the largest step in size; a step that goes backwards counts by its size too."""
    if not found:
        raise BenchError("drift: no steps to judge")
    return max(found.items(), key=lambda item: abs(item[1]))


def gain_change(ratios):
    """Largest rise and largest fall of Kvco from (label, ratio) rows."""
    if not ratios:
        raise BenchError("drift: no gain ratios to judge")
    for label, value in ratios:
        if not (np.isfinite(value) and value > 0):
            raise BenchError(f"drift: gain ratio {value!r} at {label}")
    return max(ratios, key=lambda row: row[1]), min(ratios, key=lambda row: row[1])


TRACK_DECK = """* ravspread track thresholds at {place}
.include header.spice
.include cells.spice
vsup vdd 0 {vdd}
ven track_en 0 {vdd}
vclk clk 0 pulse(0 {vdd} {delay:.4e} 20p 20p {width:.4e} {period:.4e})
vctl vctrl 0 pwl({sweep})
xtrk vdd 0 vctrl track_en clk vc_hi vc_mid vc_lo track
chi vc_hi 0 1f
cmid vc_mid 0 1f
clo vc_lo 0 1f
.options method=trap

.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata track.txt v(vctrl) v(clk) v(vc_hi) v(vc_mid) v(vc_lo)
.endc
.end
"""


def track_sweep(vdd, window=TRACK_WINDOW, rate=TRACK_RATE, period=1 / TRACK_CLOCK, hold=TRACK_HOLD):
    """Corners of the vctrl sweep: slowly through a window round each tap going up, then each going down, with a
    one-cycle jump between windows so that every output changes once each way and never on a jump.

    Each window ends with a hold of hold cycles, so that an input filter in the block catches up inside it."""
    taps = sorted(share * vdd for _, share, _ in TRACK_TAPS)
    slow = 2 * window / rate * period
    points = [(0.0, taps[0] - window), (period, taps[0] - window)]
    for sense, order in ((1, taps), (-1, taps[::-1])):
        for index, tap in enumerate(order):
            if index:
                points.append((points[-1][0] + period, tap - sense * window))
            points.append((points[-1][0] + slow, tap + sense * window))
            points.append((points[-1][0] + hold * period, tap + sense * window))
    points.append((points[-1][0] + period, points[-1][1]))
    return points


def track_input(netlist):
    """The node behind the track block's input resistor from vctrl, or None when the comparators take vctrl itself."""
    match = re.search(r"(?ims)^\.subckt\s+track\b(.*?)^\.ends\b", netlist)
    if match is None:
        raise BenchError("drift: the netlist holds no track subcircuit")
    lines = match[1].replace("\n+", " ").split("\n")
    ports = lines[0].split()
    if len(ports) < 3:
        raise BenchError(f"drift: the track subcircuit has ports {' '.join(ports)}")
    vctrl = ports[2].lower()
    found = []
    for line in lines[1:]:
        words = line.split()
        if len(words) >= 3 and words[0][0].lower() == "r" and vctrl in (words[1].lower(), words[2].lower()):
            found.append(words[2] if words[1].lower() == vctrl else words[1])
    if len(found) > 1:
        raise BenchError(f"drift: the track block has {len(found)} resistors on vctrl, one input node is needed")
    return found[0] if found else None


def track_deck(place, step, sense=None):
    """The sweep deck; with sense, the comparators' own input is written in the place of vctrl."""
    period = 1 / TRACK_CLOCK
    sweep = track_sweep(place.vdd)
    text = TRACK_DECK.format(place=place, vdd=f"{place.vdd:g}", delay=period / 2, width=period / 2 - 20e-12,
                             period=period, sweep=" ".join(f"{t:.5e} {v:.5f}" for t, v in sweep),
                             stop=sweep[-1][0], step=step)
    return text if sense is None else text.replace("wrdata track.txt v(vctrl)", f"wrdata track.txt v(xtrk.{sense})")


def thresholds(time, vctrl, clock, outputs, vdd, taps=TRACK_TAPS):
    """Where each comparator output changes, from its state held after every rising clock edge.

    outputs maps each name of taps to its waveform. Returns {name: {"rising": volts, "falling": volts}}, the vctrl
    midway between the two edges that sampled each side of the change, for vctrl going up and going down. Each
    output must change exactly once each way, in the sense that taps gives (+1 high above the tap, -1 below)."""
    time, vctrl, clock = (np.asarray(item, dtype=float) for item in (time, vctrl, clock))
    if len(time) < 3 or np.any(np.diff(time) <= 0) or not all(np.all(np.isfinite(x)) for x in (time, vctrl, clock)):
        raise BenchError("drift: garbled track waveform")
    ticks = edges(time, clock, vdd / 2)
    if len(ticks) < 4:
        raise BenchError(f"drift: the track clock has {len(ticks)} rising edges")
    period = float(np.median(np.diff(ticks)))
    ticks = ticks[ticks + 0.6 * period <= time[-1]]
    sampled = np.interp(ticks, time, vctrl)
    found = {}
    for name, _, sense in taps:
        if name not in outputs:
            raise BenchError(f"drift: no waveform of {name}")
        wave = np.asarray(outputs[name], dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise BenchError(f"drift: garbled waveform of {name}")
        state = np.interp(ticks + 0.6 * period, time, wave) > vdd / 2
        changes = np.nonzero(state[1:] != state[:-1])[0] + 1
        found[name] = {}
        for direction, moving in (("rising", 1), ("falling", -1)):
            mine = [index for index in changes if np.sign(sampled[index] - sampled[index - 1]) == moving]
            if len(mine) != 1:
                raise BenchError(f"drift: {name} changed {len(mine)} times while vctrl was {direction}, not once")
            index = mine[0]
            expected = (moving * sense) > 0
            if bool(state[index]) != expected:
                raise BenchError(f"drift: {name} went {'high' if state[index] else 'low'} with vctrl {direction}, "
                                 f"the wrong way for its tap")
            found[name][direction] = float((sampled[index - 1] + sampled[index]) / 2)
    return found


def track_thresholds(place, sense=None):
    """Thresholds of the track block at one place, from a slow sweep of vctrl under the reference clock.

    An input filter in the block lags the sweep by several mV, so the sweep is read at the filter's output, which
    has the DC level of vctrl, whenever the block has one."""

    # run again at half the step where the latches stop the time step
    for number, step in enumerate(TRACK_STEPS):
        try:
            ngrun.run(Path(f"track{number}.sp"), place.folder, text=track_deck(place, step, sense))
            break
        except ngrun.SimulationFailed as failure:
            if number == len(TRACK_STEPS) - 1:
                raise BenchError(f"drift: {place}: {failure}") from None
            print(f"drift: the track sweep stopped at a {step * 1e12:g} ps step, again at "
                  f"{TRACK_STEPS[number + 1] * 1e12:g} ps", flush=True)
    data = read_waveform(place.folder / "track.txt")
    if data.shape[1] < 6:
        raise BenchError(f"drift: the track waveform has {data.shape[1]} columns, not 6")
    names = [name for name, _, _ in TRACK_TAPS]
    return thresholds(data[:, 0], data[:, 1], data[:, 2], dict(zip(names, data[:, 3:6].T)), place.vdd)


def icpr_extremes(folder, found):
    """Lowest and highest seeded Icp x R of the model bench's seeds, against the nominal circuit."""
    from benches.pump_mismatch import icpr_samples
    from model.bench import SEEDS

    result = icpr_samples(folder, found, SEEDS)
    samples = result.get("samples") if isinstance(result, dict) else None
    if not samples or len(samples) != len(SEEDS):
        raise BenchError(f"drift: {len(samples or [])} Icp x R samples for {len(SEEDS)} seeds")
    return min(samples, key=lambda item: item[1]), max(samples, key=lambda item: item[1])


def loop_record(corner, shares, ratios):
    """Bandwidth and peaking of the loop analysis at each Icp x R share times each Kvco ratio."""
    from model import corners

    limits = corners.load_limits()
    rows = []
    for share_label, share in shares:
        for ratio_label, ratio in ratios:
            cases = [corners.Case(corner, output, share * ratio,
                                  corners.corner_loop(corner, output, share * ratio).summary())
                     for output in corners.OUTPUT_HZ]
            rows.append({"label": f"Icp x R {share_label} x{share:.4f}, Kvco {ratio_label} x{ratio:.4f}",
                         "bandwidth": [case.figures["bandwidth_hz"] / 1e6 for case in cases],
                         "peaking": [case.figures["peaking_db"] for case in cases],
                         "misses": corners.misses(cases, limits)})
    return rows, limits


def cpu_seconds():
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return child.ru_utime + child.ru_stime, own.ru_utime + own.ru_stime


def describe(case):
    return (f"{case['target'] / 1e9:.1f} GHz, band {case['band']} calibrated at {case['calibration']}, "
            f"moved to {case['place']}")


def tracking_range(args):
    """The drift_range row: reach of the tracking code from every calibration point to every other."""
    started = cpu_seconds()

    # read the corner and the cells
    given = ngrun.signoff_corner()
    if given is not None:
        found, root = given, Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        found = ngrun.corner(args.corner, dict(item.split("=", 1) for item in args.at))
        root = Path(args.out) / found["name"]
        header, netlist = ngrun.header(found), ngrun.leaf_netlist()
        block = ngrun.ROOT / "circuits" / "track.sp"
        if "track" not in ngrun.LEAVES and block.exists():
            netlist += "\n" + block.read_text()
    tracked = tracking_ports(netlist)
    if not tracked and not args.untracked:
        raise BenchError("drift: the ring has no tracking lines (trk0 to trk3, tseg0 to tseg14), so the code's reach "
                         "cannot be measured")
    spots = places(root, found, header, netlist)
    own = next(place for place in spots if place.own)
    ring = Ring(found, tracked)
    step_codes = sorted({code for pair in STEP_PAIRS for code in pair})
    if tracked:
        for code in step_codes:
            ring.want(own, STEP_BAND, code, own.vdd / 2, True)
    print(f"drift: range at {found['name']}, {len(spots)} places: {', '.join(map(str, spots))}; "
          f"{'tracking code 0, 128 and 255' if tracked else 'ring without tracking lines, code 128 only'}", flush=True)

    # calibrate at every place
    bands = calibrate_bands(ring, spots, found)
    for target in TARGETS:
        print(f"drift: {target / 1e9:.1f} GHz calibrates to band " + ", ".join(
            f"{bands[(place.tag, target)]} at {place}" for place in spots), flush=True)

    # drift figures on the band that the own point holds at 3.0 GHz
    held = bands[(own.tag, HELD_TARGET)]
    swept = neighbours(root, own, header, netlist) if tracked else None

    # code ends wherever a band moves, gains at each calibration, steps at the own point
    # A band is moved to the extremes only. The ring drifts monotonically with supply and temperature, so an own
    # point inside the ranges never needs more code than the extreme beyond it.
    codes = (CODE_LOW, CODE_MID, CODE_HIGH) if tracked else (CODE_MID,)
    pairs = sorted({(place.tag, bands[(calibration.tag, target)]) for target in TARGETS for calibration in spots
                    for place in moved_to(spots, calibration)})
    lookup = {place.tag: place for place in spots}
    jobs = {}
    for target in TARGETS:
        for calibration in spots:
            band = bands[(calibration.tag, target)]
            jobs[("gain", calibration.tag, target)] = lambda c=calibration, b=band: kvco(ring, c, b, CODE_MID)
    for tag, band in pairs:
        jobs[("ends", tag, band)] = lambda p=lookup[tag], b=band: dict(
            zip(codes, ask(ring, [(p, b, code, p.vdd / 2) for code in codes])))
    if tracked:
        jobs[("steps",)] = lambda: dict(zip(step_codes, ask(ring, [(own, STEP_BAND, code, own.vdd / 2, True)
                                                                   for code in step_codes])))
        jobs[("held",)] = lambda: held_figures(ring, own, held, swept)
    measured = settle(ring, jobs, "ends")

    # track the code to the target at every moved place, then its gain there
    moves = []
    for target in TARGETS:
        for calibration in spots:
            band = bands[(calibration.tag, target)]
            for place in moved_to(spots, calibration):
                ends = measured[("ends", place.tag, band)]
                code, inside = tracked_code(list(ends), list(ends.values()), target) if tracked else (CODE_MID, True)
                moves.append({"target": target, "band": band, "calibration": calibration, "place": place,
                              "code": code, "inside": inside, "ends": ends})
    # A case whose code stops at an end is left out of the gain change, so its gain is not run.
    jobs = {(move["place"].tag, move["band"], move["code"]): (lambda m=move: kvco(ring, m["place"], m["band"], m["code"]))
            for move in moves if move["inside"]}
    gains = settle(ring, jobs, "tracked")
    made = cpu_seconds()

    # margins at the code ends
    print("drift: moved cases: target, band, calibrated at, moved to, f0 / f128 / f255 at mid-window (GHz), room "
          "for the spread at code 255 and code 0, tracked code and its gain against the calibration's")
    for move in moves:
        ends = move["ends"]
        if tracked:
            move["top"], move["bottom"] = room(ends[CODE_HIGH], ends[CODE_LOW], move["target"])
        text = " / ".join(f"{ends[code] / 1e9:.4f}" for code in codes)
        rooms = f"room {move['top']:+.2f}% top, {move['bottom']:+.2f}% bottom, " if tracked else ""
        if move["inside"]:
            gain, midway = gains[(move["place"].tag, move["band"], move["code"])]
            start, _ = measured[("gain", move["calibration"].tag, move["target"])]
            move["ratio"], move["midway"] = gain / start, midway
            tail = f"code {move['code']} at {midway / 1e9:.4f} GHz, Kvco x{move['ratio']:.4f}"
        else:
            tail = f"code {move['code']} (end, target not reached)"
        print(f"drift:   {move['target'] / 1e9:.1f} GHz band {move['band']:2d} {move['calibration']} -> {move['place']}: "
              f"{text}, {rooms}{tail}", flush=True)

    # gains at calibration
    for target in TARGETS:
        print(f"drift: Kvco at calibration, {target / 1e9:.1f} GHz: " + ", ".join(
            f"{measured[('gain', place.tag, target)][0] / 1e9:.3f} GHz/V at {place}" for place in spots))

    # reach of the code ends
    if tracked:
        rows = []
        for tag, band in pairs:
            ends = measured[("ends", tag, band)]
            rows.append((f"{band} at {lookup[tag]}", *reach(ends[CODE_LOW], ends[CODE_MID], ends[CODE_HIGH])))
        up, down = worst_reach(rows)
        print(f"drift: reach f255/f128 at least {up[1]:.4f} (band {up[0]}), {'meets' if up[1] >= REACH_UP else 'misses'} "
              f"x{REACH_UP}")
        print(f"drift: reach f0/f128 at most {down[2]:.4f} (band {down[0]}), "
              f"{'meets' if down[2] <= REACH_DOWN else 'misses'} x{REACH_DOWN}")
        wanted_up, wanted_down = needed_reach(moves)
        print(f"drift: the spread at every moved case needs f255/f128 of x{wanted_up[0]:.4f} ({describe(wanted_up[1])}) "
              f"and f0/f128 of x{wanted_down[0]:.4f} ({describe(wanted_down[1])})")

        # steps at the own point
        hertz = measured[("steps",)]
        found_steps = steps(hertz)
        for (low, high), value in found_steps.items():
            print(f"drift: step from code {low} to {high} at {own}, band {STEP_BAND}: {value:+.3f}%")
        (low, high), largest = largest_step(found_steps)

    # gain change with the code tracked, where the code reaches the target
    reached = [move for move in moves if move["inside"]]
    if len(reached) < len(moves):
        print(f"drift: {len(moves) - len(reached)} of {len(moves)} moved cases need a code beyond 0 to 255 and are left "
              "out of the gain change")
    rise, fall = gain_change([(describe(move), move["ratio"]) for move in reached])
    print(f"drift: Kvco with the code tracked, largest rise x{rise[1]:.4f} ({rise[0]}), largest fall x{fall[1]:.4f} "
          f"({fall[0]})", flush=True)

    # the loop analysis at the seeded Icp x R extremes
    pump_folder = root / "icpr"
    pump_folder.mkdir(parents=True, exist_ok=True)
    (pump_folder / "header.spice").write_text(header)
    (pump_folder / "cells.spice").write_text(netlist)
    ngrun.spiceinit(pump_folder)
    low_share, high_share = icpr_extremes(pump_folder, found)
    record, limits = loop_record(found["name"], [(f"lowest (seed {low_share[0]})", low_share[1]),
                                                  (f"highest (seed {high_share[0]})", high_share[1])],
                                 [("fall", fall[1]), ("rise", rise[1])])
    print(f"drift: loop analysis (model) with the tracked gains, rows {limits['bandwidth_min_hz'] / 1e6:g} to "
          f"{limits['bandwidth_max_hz'] / 1e6:g} MHz and under {limits['peaking_max_db']:g} dB, at 2.4, 3.0 and 3.6 GHz")
    for row in record:
        verdict = "inside the rows" if not row["misses"] else "MISSES: " + "; ".join(row["misses"])
        print(f"drift:   {row['label']}: bandwidth {min(row['bandwidth']):.2f} to {max(row['bandwidth']):.2f} MHz, "
              f"peaking up to {max(row['peaking']):.2f} dB, {verdict}")

    # comparator thresholds
    problems, levels = [], None
    if re.search(r"(?im)^\.subckt\s+track\b", netlist) is None:
        problems.append("the netlist holds no track subcircuit, so its thresholds were not measured")
    else:
        sense = track_input(netlist)
        if sense is not None:
            print(f"drift: the comparators take vctrl through a resistor, so thresholds are read at {sense}")
        levels = track_thresholds(own, sense)
        for name, share, _ in TRACK_TAPS:
            both = levels[name]
            print(f"drift: {name} changes at {both['rising']:.4f} V rising ({both['rising'] / own.vdd:.4f} vdd) and "
                  f"{both['falling']:.4f} V falling ({both['falling'] / own.vdd:.4f} vdd), tap {share:.2f} vdd "
                  f"at {own}")

    # held band and bias filter at the own point
    if tracked:
        figures = measured[("held",)]
        hertz, gains = figures["hertz"], figures["gains"]
        print(f"drift: band {held} held at {own}, vctrl {own.vdd / 2:.4f} V, code 128 at "
              f"{hertz[CODE_MID] / 1e9:.4f} GHz: supply {figures['vdd']:+.1f} %/V over "
              f"{', '.join(f'{place.vdd:.3f}' for place in swept['vdd'])} V, temperature {figures['temp']:+.4f} %/C "
              f"over {', '.join(f'{place.temp:+.0f}' for place in swept['temp'])} C")
        for code in (CODE_LOW, CODE_MID, CODE_HIGH):
            print(f"drift: band {held} code {code:3d} at mid-window: {hertz[code] / 1e9:.4f} GHz, "
                  f"Kvco {gains[code] / 1e9:.3f} GHz/V, Kvco/f {gains[code] / hertz[code]:.4f} /V")
        tau = filter_time(own, held)
        print(f"drift: ring bias filter at {own}, code 128: time constant {tau * 1e6:.3f} us", flush=True)

    # cost
    child, mine = cpu_seconds()
    print(f"drift: {ring.transients} ring transients in {ring.decks} decks, ngspice {child - started[0]:.0f} CPU seconds "
          f"({made[0] - started[0]:.0f} for the ring), python {mine - started[1]:.0f}", flush=True)

    # figures
    if not tracked:
        problems.append("no margin without the tracking code; the record above holds the code-128 ring only")
        raise BenchError("drift: " + "; ".join(problems))
    value, side, case = smallest_margin(moves)
    end = "code 255 short of 1.01 x target" if side == "top" else "code 0 above 0.99 x target"
    print(f"drift: margin set by {describe(case)}, {end}")
    print(f"reach_up_min = {up[1]:.4f}")
    print(f"reach_down_max = {down[2]:.4f}")
    print(f"step_max_pct = {abs(largest):.4f}")
    print(f"kvco_rise = {rise[1]:.4f}")
    print(f"kvco_fall = {fall[1]:.4f}")
    for name, _, _ in TRACK_TAPS if levels else ():
        print(f"{name}_rising_v = {levels[name]['rising']:.4f}")
    print(f"supply_pct_per_v = {figures['vdd']:.2f}")
    print(f"temp_pct_per_c = {figures['temp']:.4f}")
    print(f"code_f0 = {figures['frequency'][0]:.4f}")
    print(f"code_f255 = {figures['frequency'][2]:.4f}")
    print(f"code_kvco0 = {figures['kvco'][0]:.4f}")
    print(f"code_kvco255 = {figures['kvco'][2]:.4f}")
    print(f"filter_us = {tau * 1e6:.3f}")
    print(f"cpu_s = {child - started[0] + mine - started[1]:.0f}")
    print(f"reach_up_needed = {wanted_up[0]:.4f}")
    print(f"reach_down_needed = {wanted_down[0]:.4f}")
    print(f"margin_pct = {value:.3f}")
    if problems:
        raise BenchError("drift: " + "; ".join(problems))


def main():
    parser = argparse.ArgumentParser(description="Hold the calibrated band and follow supply and temperature.")
    parser.add_argument("--case", action="append", help="corner:GHz, as ss:3.6 (default all five)")
    parser.add_argument("--no-pump", action="store_true", help="skip the pump current check at each condition")
    parser.add_argument("--pushing-only", action="store_true", help="run only the supply pushing table")
    parser.add_argument("--out", help="root of the run folders (default build/drift, or build/drift_range with --range)")
    parser.add_argument("--range", action="store_true",
                        help="the tracking code's reach from every calibration point (the drift_range row)")
    parser.add_argument("--corner", default="tt", help="corner of --range outside signoff (default tt)")
    parser.add_argument("--at", action="append", default=[], help="name=value for --range, as temp=-40")
    parser.add_argument("--untracked", action="store_true",
                        help="with --range, run the ring without tracking lines at code 128 and print no margin")
    args = parser.parse_args()
    if args.range:
        args.out = args.out or str(RANGE_OUT)
        tracking_range(args)
        return
    condition = conditions_in(Path(args.out or OUT))
    if args.pushing_only:
        pushing_table(pushing(condition))
        return
    cases = [(item.split(":")[0], float(item.split(":")[1]) * 1e9) for item in args.case] if args.case else CASES

    conditions = condition.made
    print(f"drift: control window {EDGE:.2f} V to vdd - {EDGE:.2f} V at the supply of each condition", flush=True)
    results = []
    for corner, target in cases:
        home = ngrun.corner(corner)
        calibration = condition(corner, home["vdd"], home["temp"])
        print(f"drift: case {corner} {target / 1e9:.2f} GHz, calibrating at {calibration}", flush=True)

        # pick the band and the calibration vctrl
        band, preset, gain = calibrate(calibration, target)

        # follow the held band over the ranges
        places = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
        if (home["vdd"], home["temp"]) not in places:
            places.insert(0, (home["vdd"], home["temp"]))
        rows = []
        for vdd, temp in places:
            here = condition(corner, vdd, temp)
            before = here.runs
            needed, reached = solve(here, band, [target * scale for scale in SPREAD], preset, gain)
            for scale in SPREAD:
                vctrl = needed[target * scale]
                rows.append({"vdd": vdd, "temp": temp, "scale": scale, "vctrl": vctrl, "rail": reached[target * scale],
                             "beyond": excursion(vctrl, vdd)})
            print(f"drift: {here}: band {band} needs " + ", ".join(
                f"{needed[target * scale]:.4f} V{rail_note(reached[target * scale])} for x{scale:.2f}"
                for scale in SPREAD) + f", {here.runs - before} runs", flush=True)
        results.append({"corner": corner, "target": target, "band": band, "preset": preset, "gain": gain, "rows": rows})

    # pump currents at every condition visited
    pump = {}
    if not args.no_pump:
        for key, here in sorted(conditions.items()):
            figures = here.pump()
            pump[key] = figures
            spread = []
            for side in ("up", "dn"):
                middle = figures[f"i{side}_middle_ua"]
                for place in ("low", "high"):
                    spread.append(figures[f"i{side}_{place}_ua"] / middle - 1)
            print(f"drift: {here}: pump code {PUMP_CODE} at the window edges within "
                  f"{100 * min(spread):+.1f}% to {100 * max(spread):+.1f}% of mid-window, "
                  f"up {figures['iup_middle_ua']:.2f} uA, down {figures['idn_middle_ua']:.2f} uA", flush=True)

    # report the cases
    print("drift: case, band, preset, then vctrl for x0.99 / x1.00 / x1.01 and the excursion at each condition")
    worst = None
    for result in results:
        print(f"drift: {result['corner']} {result['target'] / 1e9:.2f} GHz band {result['band']} preset "
              f"{result['preset']:.4f} V Kvco {result['gain'] / 1e9:.3f} GHz/V")
        for vdd, temp in dict.fromkeys((row["vdd"], row["temp"]) for row in result["rows"]):
            mine = [row for row in result["rows"] if row["vdd"] == vdd and row["temp"] == temp]
            text = " / ".join(f"{row['vctrl']:.4f}{'' if row['rail'] is None else '*'}" for row in mine)
            print(f"drift:   {vdd:.3f} V {temp:+4.0f} C  window {EDGE:.3f} to {vdd - EDGE:.3f} V  vctrl {text}  "
                  f"worst {max(row['beyond'] for row in mine):+.1f} mV")
        top = max(result["rows"], key=lambda row: row["beyond"])
        unreached = "" if top["rail"] is None else f" (* not reached at the rail, {100 * top['rail']:+.1f}% there, extended at Kvco)"
        print(f"case {result['corner']} {result['target'] / 1e9:.1f} GHz: band {result['band']}, worst excursion "
              f"{top['beyond']:+.1f} mV at {top['vdd']:.3f} V {top['temp']:+.0f} C x{top['scale']:.2f}{unreached}")
        worst = top["beyond"] if worst is None else max(worst, top["beyond"])

    runs = sum(here.runs for here in conditions.values())
    print(f"drift: {runs} oscillator runs", flush=True)
    print(f"drift_margin_mv = {worst:.1f}")

    # supply pushing at 3.0 GHz
    pushing_table(pushing(condition))


if __name__ == "__main__":
    main()
