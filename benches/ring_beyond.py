#!/usr/bin/env python3
"""Ring beyond the control window: one band's frequency past each edge against the edge."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402
import osc  # noqa: E402

HELD_BAND = {"tt": 11, "ss": 4, "ff": 22}
BEYOND_MV = (50, 100, 150)
GUESS = {"tt": (2.4e9, 3.4e9), "ss": (2.3e9, 3.4e9), "ff": (2.4e9, 3.6e9)}


def main():
    parser = argparse.ArgumentParser(description="Measure one band of the ring past both edges of the window.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, help="band (default the band held at 3.0 GHz at the corner)")
    parser.add_argument("--out", help="run folder (default build/sim/ring_beyond-CORNER)")
    args = parser.parse_args()
    band = HELD_BAND[args.corner] if args.band is None else args.band
    folder = Path(args.out or ngrun.ROOT / "build" / "sim" / f"ring_beyond-{args.corner}").resolve()

    real = osc.loads(False)
    found = ngrun.prepare(folder, args.corner)
    slow, fast = GUESS[args.corner]
    print(f"ring_beyond: corner {args.corner}, vdd {found['vdd']} V, band {band}, in {folder}", flush=True)

    # run each distance from the rails as its own pair of levels
    edges = {}
    for beyond in (0, *BEYOND_MV):
        osc.MARGIN = 0.20 - beyond * 1e-3
        plan = osc.schedule([band], lambda _: 1 / slow, lambda _: 1 / fast, 1.15, 1.0)
        osc.simulate(folder, found, real, f"beyond_{beyond}mv", plan)
        rows, problems, _ = osc.analyse(folder, found, plan, [band])
        if problems or len(rows) != 2:
            sys.exit(f"ring_beyond: {beyond} mV beyond the window did not oscillate: {problems}")
        edges[beyond] = (rows[0]["freq"], rows[1]["freq"])
        print(f"ring_beyond: {beyond:3d} mV beyond the window, {rows[0]['vctrl']:.3f} V {rows[0]['freq'] / 1e9:.4f} GHz, "
              f"{rows[1]['vctrl']:.3f} V {rows[1]['freq'] / 1e9:.4f} GHz", flush=True)

    # print the lines that the drift data takes
    low, high = edges[0]
    print("ring_beyond_mv " + " ".join(str(beyond) for beyond in BEYOND_MV))
    print("ring_below " + " ".join(f"{edges[beyond][0] / low:.4f}" for beyond in BEYOND_MV))
    print("ring_above " + " ".join(f"{edges[beyond][1] / high:.4f}" for beyond in BEYOND_MV))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring_beyond: {cpu:.0f} CPU seconds in ngspice", flush=True)


if __name__ == "__main__":
    main()
