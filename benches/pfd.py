"""Detector bench: pulse, static offset and small-offset gain from the pfd_offsets deck."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

DECK = ngrun.ROOT / "benches" / "pfd_offsets.sp"
OFFSETS = {"m100": -100, "m20": -20, "m5": -5, "m1": -1, "p0": 0, "p1": 1, "p5": 5, "p20": 20, "p100": 100}
SMALL = (1, 5)
LEAST_GAIN = 0.5

# Switching deck: fb 500 ps late in the up cycle, 500 ps early in the dn cycle, then zero offset
SWITCHING_DECK = ngrun.ROOT / "benches" / "pfd_switch.sp"
SWITCHING_COLUMNS = ["time", "v(up)", "v(up_b)", "v(dn)", "v(dn_b)", "i(vctrl)"]
UP_CYCLE = (12.5e-9, 16.0e-9)
DN_CYCLE = (16.0e-9, 20.0e-9)
PULSE_CYCLE = (20.5e-9, 23.5e-9)
TOLERANCE = 0.1
PLATEAU = 100e-12
GUARD = 20e-12


def figures(found):
    """Pulse, reset, static offset, dead zone, gains and skew from the deck's measures, times in ps.

    The gain at an offset x is (net(x) - net(0)) / x. The dead zone is the largest
    of the small offsets at which the gain on either side falls below LEAST_GAIN,
    or 0 where none does. The charge gain is the same ratio taken on the pump's
    output charge and divided by the charge slope between -20 and +20 ps.
    """
    names = [f"{kind}_{label}" for label in OFFSETS for kind in ("up", "dn", "reset", "net", "q")]
    names += [f"{side}skew{edge}_p0" for side in ("up", "dn") for edge in ("r", "f")]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"pfd: measures missing: {', '.join(missing)}")
    zero = found["net_p0"]
    gains = {}
    for label, offset in OFFSETS.items():
        if offset:
            gains[offset] = (found[f"net_{label}"] - zero) / offset
    dead = [size for size in SMALL if min(gains[size], gains[-size]) < LEAST_GAIN]
    slope = (found["q_p20"] - found["q_m20"]) / 40
    if slope <= 0:
        raise ValueError(f"pfd: the pump's charge falls as the reference leads ({slope * 1e15:.4f} fC/ps)")
    charge = {label: (found[f"q_{label}"] - found["q_p0"]) / offset / slope
              for label, offset in OFFSETS.items() if abs(offset) in SMALL}
    skews = [found[f"{side}skew{edge}_p0"] for side in ("up", "dn") for edge in ("r", "f")]
    return {
        "pulse_ps": (found["up_p0"] + found["dn_p0"]) / 2 * 1e12,
        "reset_ps": found["reset_p0"] * 1e12,
        "offset_ps": zero,
        "dead_zone_ps": float(max(dead, default=0)),
        "gain_min": min(gains[sign * size] for size in SMALL for sign in (1, -1)),
        "charge_gain_min": min(charge.values()),
        "charge_fc_per_ps": slope * 1e15,
        "skew_ps": max(skews, key=abs) * 1e12,
    }


def crossing(time, value, level, rising, start, stop):
    """First time in [start, stop] at which value crosses level in the given direction, interpolated."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise ValueError(f"pfd: no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    below = value[inside] < level
    turns = np.nonzero(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])[0]
    if not turns.size:
        direction = "rising" if rising else "falling"
        raise ValueError(f"pfd: no {direction} crossing of {level:g} from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    first, second = inside[turns[0]], inside[turns[0] + 1]
    share = (level - value[first]) / (value[second] - value[first])
    return float(time[first] + share * (time[second] - time[first]))


def settling(time, current, edge, stop):
    """Time from edge until current last enters the band of TOLERANCE about its level, and that level.

    The level is the mean over the PLATEAU before stop. Current that still moves on the plateau, that stays inside
    the band from the edge on, or that leaves it inside the plateau fails."""
    if stop - PLATEAU <= edge:
        raise ValueError(f"pfd: the window from {edge * 1e9:.4f} to {stop * 1e9:.4f} ns is shorter than the plateau")
    flat = (time >= stop - PLATEAU) & (time <= stop)
    if np.count_nonzero(flat) < 2:
        raise ValueError("pfd: no samples on the plateau")
    level = float(np.trapezoid(current[flat], time[flat]) / (time[flat][-1] - time[flat][0]))
    if level == 0:
        raise ValueError("pfd: no current on the plateau")

    # a source still rising on the plateau would set a level short of its full current
    middle = stop - PLATEAU / 2
    halves = [np.mean(current[flat & (time < middle)]), np.mean(current[flat & (time >= middle)])]
    if abs(halves[1] - halves[0]) > TOLERANCE / 4 * abs(level):
        raise ValueError(f"pfd: the current moves {(halves[1] - halves[0]) / level:+.1%} over the plateau, "
                         f"so it is not settled {(stop - PLATEAU - edge) * 1e12:.0f} ps after the edge")
    inside = np.nonzero((time >= edge) & (time <= stop))[0]
    away = np.abs(current[inside] - level) > TOLERANCE * abs(level)
    if not away.any():
        raise ValueError(f"pfd: the current is already within {TOLERANCE:.0%} of its level at the edge")
    last = inside[np.nonzero(away)[0][-1]]
    if time[last] >= stop - PLATEAU:
        raise ValueError(f"pfd: the current is not settled {(stop - PLATEAU - edge) * 1e12:.0f} ps after the edge")

    # interpolate where the distance from the level falls through the band
    distance = np.abs(current[last:last + 2] - level) - TOLERANCE * abs(level)
    share = distance[0] / (distance[0] - distance[1])
    return float(time[last] + share * (time[last + 1] - time[last]) - edge), level


def read_switching(path):
    """Columns of the switching deck's wrdata file by name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ValueError(f"pfd: {path} was not written")
    lines = path.read_text().splitlines()
    names = [name.lower() for name in lines[0].split()]
    if names != SWITCHING_COLUMNS:
        raise ValueError(f"pfd: {path} has the columns {names}, not {', '.join(SWITCHING_COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"pfd: {path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 100 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"pfd: {path} holds no usable waveform")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"pfd: the time axis of {path} does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def switching_figures(wave, vdd):
    """Pulse at zero offset against the time each source takes to reach its full current, times in ps.

    A source's switching runs from the 50% crossing of its output switch's gate (up_b falling, dn rising) until
    the current stays within TOLERANCE of its level before the other switch's gate moves."""
    time, current, half = wave["time"], wave["i(vctrl)"], vdd / 2

    # up alone, ended by dn
    up_edge = crossing(time, wave["v(up_b)"], half, False, *UP_CYCLE)
    up_end = crossing(time, wave["v(dn)"], half, True, up_edge, UP_CYCLE[1])
    up_time, up_level = settling(time, current, up_edge, up_end - GUARD)
    if up_level <= 0:
        raise ValueError(f"pfd: the up source gives {up_level * 1e6:+.2f} uA into vctrl, not a positive current")

    # dn alone, ended by up
    dn_edge = crossing(time, wave["v(dn)"], half, True, *DN_CYCLE)
    dn_end = crossing(time, wave["v(up_b)"], half, False, dn_edge, DN_CYCLE[1])
    dn_time, dn_level = settling(time, current, dn_edge, dn_end - GUARD)
    if dn_level >= 0:
        raise ValueError(f"pfd: the down source gives {dn_level * 1e6:+.2f} uA into vctrl, not a negative current")

    # both at zero offset
    widths = {}
    for side in ("up", "dn"):
        rise = crossing(time, wave[f"v({side})"], half, True, *PULSE_CYCLE)
        widths[side] = crossing(time, wave[f"v({side})"], half, False, rise, PULSE_CYCLE[1]) - rise
    return {
        "pulse_ps": (widths["up"] + widths["dn"]) / 2 * 1e12,
        "up_switching_ps": up_time * 1e12,
        "dn_switching_ps": dn_time * 1e12,
        "switching_ps": max(up_time, dn_time) * 1e12,
        "switching_margin_ps": (min(widths.values()) - max(up_time, dn_time)) * 1e12,
        "iup_ua": up_level * 1e6,
        "idn_ua": -dn_level * 1e6,
    }


def run_switching(folder, corner, changes, step, code):
    """Run the switching deck at one corner and trim code and print its figures."""
    text = SWITCHING_DECK.read_text()
    for name, value in [("tmax", f"{step:g}p"), *((f"icp{bit}", str(code >> bit & 1)) for bit in range(3))]:
        text, count = re.subn(rf"(?m)^\.param {name}=\S+", f".param {name}={value}", text)
        if count != 1:
            sys.exit(f"pfd: {SWITCHING_DECK.name} has no single .param {name} line")

    # run the deck
    found = ngrun.prepare(folder, corner, changes)
    print(f"pfd: switching at corner {found['name']}, vdd {found['vdd']} V, {found['temp']} C, code {code}, "
          f"step cap {step:g} ps, in {folder}", flush=True)
    (folder / "switch.txt").unlink(missing_ok=True)
    ngrun.run(SWITCHING_DECK, folder, text=text)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        result = switching_figures(read_switching(folder / "switch.txt"), found["vdd"])
    except ValueError as error:
        sys.exit(str(error))

    # report
    print(f"pfd: up {result['iup_ua']:.2f} uA in {result['up_switching_ps']:.1f} ps, dn {result['idn_ua']:.2f} uA "
          f"in {result['dn_switching_ps']:.1f} ps, to within {TOLERANCE:.0%}", flush=True)
    print(f"pfd: ngspice used {cpu:.0f} CPU seconds", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


def main():
    parser = argparse.ArgumentParser(description="Run the detector's offset deck at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as temp=-40 or cwire=3e-16")
    parser.add_argument("--step", type=float, default=1, help="largest time step, ps")
    parser.add_argument("--out", help="run folder (default build/sim/pfd-CORNER)")
    parser.add_argument("--switching", action="store_true",
                        help="run the switching deck instead: pulse against the pump's switching")
    parser.add_argument("--code", type=int, default=7, choices=range(8), help="pump trim code of the switching deck")
    args = parser.parse_args()
    changes = dict(item.split("=", 1) for item in args.at)
    folder = Path(args.out) if args.out else ngrun.ROOT / "build" / "sim" / "-".join(
        ["pfd", args.corner, *(f"{k}{v}" for k, v in changes.items())])
    if args.switching:
        run_switching(folder if args.out else folder.with_name(f"{folder.name}-switching{args.code}"),
                      args.corner, changes, args.step, args.code)
        return

    # set the step cap
    text = DECK.read_text()
    text, count = re.subn(r"(?m)^\.param tmax=\S+", f".param tmax={args.step:g}p", text)
    if count != 1:
        sys.exit(f"pfd: {DECK.name} has no single .param tmax line")

    # run the deck
    found = ngrun.prepare(folder, args.corner, changes)
    print(f"pfd: corner {found['name']}, vdd {found['vdd']} V, {found['temp']} C, step cap {args.step:g} ps, "
          f"in {folder}", flush=True)
    log = ngrun.run(DECK, folder, text=text)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    measured = ngrun.measures(log)
    try:
        result = figures(measured)
    except ValueError as error:
        sys.exit(str(error))

    # report the edges and the figures
    edges = [measured.get(name) for name in ("ref_rise", "ref_fall", "fb_rise", "fb_fall")]
    if None in edges:
        sys.exit("pfd: the input edge measures are missing")
    print(f"pfd: input edges at the detector, 10% to 90%: ref {edges[0] * 1e12:.1f} and {edges[1] * 1e12:.1f} ps, "
          f"fb {edges[2] * 1e12:.1f} and {edges[3] * 1e12:.1f} ps", flush=True)
    for label, offset in OFFSETS.items():
        print(f"pfd: fb offset {offset:+4d} ps: up {measured[f'up_{label}'] * 1e12:6.2f} ps, "
              f"dn {measured[f'dn_{label}'] * 1e12:6.2f} ps, net {measured[f'net_{label}']:+8.3f} ps, "
              f"pump charge {measured[f'q_{label}'] * 1e15:+8.4f} fC", flush=True)
    print(f"pfd: ngspice used {cpu:.0f} CPU seconds", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
