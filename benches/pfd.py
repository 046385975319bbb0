"""Detector bench: pulse, static offset and small-offset gain from the pfd_offsets deck."""

import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

DECK = ngrun.ROOT / "benches" / "pfd_offsets.sp"
OFFSETS = {"m100": -100, "m20": -20, "m5": -5, "m1": -1, "p0": 0, "p1": 1, "p5": 5, "p20": 20, "p100": 100}
SMALL = (1, 5)
LEAST_GAIN = 0.5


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


def main():
    parser = argparse.ArgumentParser(description="Run the detector's offset deck at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as temp=-40 or cwire=3e-16")
    parser.add_argument("--step", type=float, default=1, help="largest time step, ps")
    parser.add_argument("--out", help="run folder (default build/sim/pfd-CORNER)")
    args = parser.parse_args()
    changes = dict(item.split("=", 1) for item in args.at)
    folder = Path(args.out) if args.out else ngrun.ROOT / "build" / "sim" / "-".join(
        ["pfd", args.corner, *(f"{k}{v}" for k, v in changes.items())])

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
