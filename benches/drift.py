#!/usr/bin/env python3
"""Held-band drift over supply and temperature."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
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
xvco vdd 0 vctrl en fast b0 b1 b2 b3 b4 ring vco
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
        text = OSCILLATOR.replace("BANKS", bits).replace("VCTRL", f"{vctrl:.5f}")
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
    slope = (1 / measured(second) - 1 / measured(first)) / (second - first)
    crossing = first + (1 / target - 1 / measured(first)) / slope
    low = int(np.clip(np.floor(crossing), 0, BANDS - 2))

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


def main():
    parser = argparse.ArgumentParser(description="Hold the calibrated band and follow supply and temperature.")
    parser.add_argument("--case", action="append", help="corner:GHz, as ss:3.6 (default all five)")
    parser.add_argument("--no-pump", action="store_true", help="skip the pump current check at each condition")
    parser.add_argument("--pushing-only", action="store_true", help="run only the supply pushing table")
    parser.add_argument("--out", default=str(OUT), help="root of the run folders (default build/drift)")
    args = parser.parse_args()
    condition = conditions_in(Path(args.out))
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
