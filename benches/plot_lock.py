#!/usr/bin/env python3
"""Lock transient of the settling run beside the model's"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import edges, ngrun, runs  # noqa: E402
from model import spectrum  # noqa: E402

FREF = 250e6
DECK = "model_cycles.sp"
SETTLING = Path("loop") / "settle.dat"
PLOT = ROOT / "doc" / "plots" / "loop_lock.png"


def settling_errors(path, vdd):
    """Divided edge minus reference edge at every reference edge of the settling run, in seconds."""
    waves = edges.read_columns(path, ["ref", "fb", "phase", "vctrl"])
    reference = edges.crossings(*waves["ref"], vdd / 2)
    feedback = edges.crossings(*waves["fb"], vdd / 2)
    if reference.size < 10 or feedback.size < 10:
        raise SystemExit(f"plot_lock: {path} holds too few edges")
    return edges.edge_differences(reference, feedback)


def model_errors(run, cycles, out):
    """The model's phase error at each reference edge, from the loop bench's own model deck run longer."""
    deck = (run / DECK).read_text()
    stop = (cycles + 2) / FREF
    deck, count = re.subn(r"(?m)^(tran\s+\S+\s+)\S+", lambda match: f"{match[1]}{stop:.6g}", deck)
    if count != 1:
        raise SystemExit(f"plot_lock: {run / DECK} has no single tran line")
    out.mkdir(parents=True, exist_ok=True)
    (out / DECK).write_text(deck)
    (out / ".spiceinit").write_text((run / ".spiceinit").read_text())

    # run the model
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out))
    done = subprocess.run(["ngspice", "-b", DECK], cwd=out, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (out / "model_cycles.log").write_text(log)
    if done.returncode != 0 or ngrun.ERRORS.search(log):
        raise SystemExit(f"plot_lock: the model run failed; see {out / 'model_cycles.log'}")
    record = spectrum.read_raw(out / "model_cycles.raw")
    moments = np.arange(cycles) / FREF
    return np.interp(moments, record["time"], record["v(error)"]) / FREF


def main():
    parser = argparse.ArgumentParser(description="Plot the settling run's lock transient beside the model's.")
    parser.add_argument("run", help="run folder of the loop bench at one corner (holds model_cycles.sp and loop/)")
    parser.add_argument("--commit", required=True, help="commit that the loop bench's run was made at")
    parser.add_argument("--corner", default="tt", help="corner of the loop bench's run")
    parser.add_argument("--name", help="name of the run, as 'sign-off run', added to the title")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", default=str(PLOT))
    args = parser.parse_args()
    run = Path(args.run)
    try:
        commit = runs.known_commit(args.commit)
    except runs.RunNameError as problem:
        raise SystemExit(f"plot_lock: {problem}") from None
    title = runs.title_line("loop", args.corner, commit, "schematic and model")
    if args.name:
        title = f"{args.name}, {title}"

    # measure both runs
    settling = settling_errors(run / SETTLING, args.vdd)
    print(f"plot_lock: {settling.size} reference edges in the settling run", flush=True)
    model = model_errors(run, settling.size, ROOT / "build" / "plot_lock")
    print(f"plot_lock: model from the same start over {model.size} cycles", flush=True)

    # plot them
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycle = np.arange(settling.size) / FREF * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(cycle, settling * 1e12, lw=1.2, label="settling run (transistor pump, detector, bias, filter)")
    axis.plot(cycle, model * 1e12, lw=1.0, ls="--", color="black", label="model from the same start")
    axis.axhline(0, color="grey", lw=0.5)
    axis.set_xlabel("time from the first reference edge (ns)")
    axis.set_ylabel("divided edge minus\nreference edge (ps)")
    axis.set_title(f"Lock from a 100 ps phase step at 3.0 GHz\n{title}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    plt.close(figure)
    worst = float(np.max(np.abs(model - settling)))
    print(f"plot_lock: largest difference {worst * 1e12:.2f} ps; plot of {title} written to {args.out}", flush=True)


if __name__ == "__main__":
    main()
