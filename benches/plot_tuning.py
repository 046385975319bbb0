"""Tuning curves of every band from the osc bench's CSV."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import runs  # noqa: E402

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot frequency against vctrl for every band.")
    parser.add_argument("csv", help="osc_tuning.csv from an osc run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--corner", default="tt", help="corner of the osc run")
    parser.add_argument("--commit", required=True, help="commit that the osc run was made at")
    parser.add_argument("--low", type=float, default=2.35, help="lower edge of the required range, GHz")
    parser.add_argument("--high", type=float, default=3.65, help="upper edge of the required range, GHz")
    args = parser.parse_args()
    try:
        commit = runs.known_commit(args.commit)
    except runs.RunNameError as problem:
        sys.exit(f"plot_tuning: {problem}")

    # read the bands
    bands = defaultdict(list)
    with open(args.csv, newline="") as handle:
        for row in csv.DictReader(handle):
            bands[int(row["band"])].append((float(row["vctrl_v"]), float(row["freq_ghz"])))
    if not bands:
        sys.exit(f"plot_tuning: {args.csv} holds no rows")
    print(f"plot_tuning: {len(bands)} bands from {args.csv}", flush=True)

    # draw each band as its quadratic through the measured points
    figure, axis = plt.subplots(figsize=(6.0, 5.6), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 1, len(bands)))
    for colour, (band, points) in zip(colours, sorted(bands.items())):
        points.sort()
        x, y = np.array(points).T
        coef = np.polyfit(x, y, 2 if len(x) >= 3 else 1)
        smooth = np.linspace(x.min(), x.max(), 40)
        axis.plot(smooth, np.polyval(coef, smooth), color=colour, linewidth=1.0)
        axis.plot(x, y, ".", color=colour, markersize=3)
        # Number even bands at the right end and odd bands at the left, so that the labels do not crowd
        at, shift, side = ((x.max(), y[-1]), 3, "left") if band % 2 == 0 else ((x.min(), y[0]), -3, "right")
        axis.annotate(str(band), at, xytext=(shift, 0), textcoords="offset points", fontsize=6, va="center",
                      ha=side, color="0.2")
    axis.axhspan(args.low, args.high, color="0.85", zorder=0, label=f"required {args.low} to {args.high} GHz")
    levels = [level for points in bands.values() for level, _ in points]
    axis.set_xlim(min(levels) - 0.03, max(levels) + 0.03)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("output frequency (GHz)")
    run = runs.title_line("osc", args.corner, commit, "schematic")
    axis.set_title(f"Oscillator tuning of every band, numbered\n{run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()

    # write a small palette picture
    out = Path(args.png)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plot_tuning: wrote {out} ({out.stat().st_size // 1024} kB) from the {run}", flush=True)


if __name__ == "__main__":
    main()
