#!/usr/bin/env python3
"""Divider bench: every modulus 4 to 31 and a modulator-like sequence, driven by the ring's top band."""

import argparse
import os
import random
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import ngrun  # noqa: E402

DECK = Path(__file__).resolve().parent / "div.sp"
MARGIN = 0.20
WARMUP = [8] * 3
TAIL = [8, 8]
SEED = 20260
SWING = 0.8
TOLERANCE = 0.5

STARTUP = 2e-9
TAIL_TIME = 0.4e-9

# Lowest top frequency of each process, for the latest stop only. The deck ends
# the run TAIL_TIME after the divided edge that closes the sequence. The osc
# bench reads about 4.9, 3.8 and 6.0 GHz at band 0 and vdd - 0.20 V, and a ring
# under these figures reaches the latest stop short of divided edges, so it fails.
LOWEST_GHZ = {"tt": 3.5, "ss": 2.7, "ff": 4.3}

# Cap the step near three quarters of the cap at which trap stopped on the divider's
# edges: 6 ps at tt, 8 ps at ss and 4 ps at ff
STEP_PS = {"tt": 5, "ss": 6, "ff": 3}

# Keep 5 ps at ss away from its own corner values, because at -40 C the ring runs
# 17% faster and the 6 ps cap stopped there
CROSSING_STEP_PS = {"tt": 5, "ss": 5, "ff": 3}


def say(text):
    print(f"div: {text}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build_sequence(hold=1, length=10, seed=SEED):
    """Warm-up, every modulus 4 to 31, a seeded modulator-like stretch and a tail."""
    draw = random.Random(seed)
    sweep = [modulus for modulus in range(4, 32) for _ in range(hold)]
    modulator = [draw.randint(6, 18) for _ in range(length)]
    return WARMUP + sweep + modulator + TAIL


def state_file(sequence):
    """d_state table that steps through the sequence once per clock, then sets the last bit and holds.

    Each row gives the five modulus bits, low bit first, and the last bit, which rises one
    clock after the final modulus is taken, at the divided edge that ends the count."""
    rows = [(value, 0) for value in sequence] + [(sequence[-1], 1)]
    lines = []
    for index, (value, last) in enumerate(rows):
        following = min(index + 1, len(rows) - 1)
        bits = " ".join(f"{(value >> bit) & 1}s" for bit in range(5))
        lines.append(f"{index} {bits} {last}s 0 -> {following}")
        lines.append(f"{index} {bits} {last}s 1 -> {following}")
    return "\n".join(lines) + "\n"


def with_params(text, values):
    """The deck with the named .param values replaced; each must be set on a .param line."""
    for key, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\s+{re.escape(key)}=)(\S+)")
        text, count = pattern.subn(lambda match: f"{match[1]}{value:.6g}", text)
        if count != 1:
            raise ValueError(f"{DECK.name} has no .param {key}")
    return text


def divided_counts(ring_edges, divided_edges):
    """Ring periods in each divided period, from the ring's edge count interpolated at every divided edge.

    A divided edge outside the ring's first and last edge gives nan for the periods on either side."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if ring_edges.ndim != 1 or ring_edges.size < 2 or np.any(np.diff(ring_edges) <= 0):
        raise ValueError("the ring needs two rising edges or more, in time order")
    if divided_edges.ndim != 1 or divided_edges.size < 2 or np.any(np.diff(divided_edges) <= 0):
        raise ValueError("the divided clock needs two rising edges or more, in time order")
    phase = np.interp(divided_edges, ring_edges, np.arange(ring_edges.size, dtype=float), left=np.nan, right=np.nan)
    return np.diff(phase)


def miscounts(counts, sequence, skip=len(WARMUP)):
    """Divided periods, after the first skip, that differ from their modulus by TOLERANCE ring periods or more.

    The logic moves to sequence[j] after divided edge j - 1 (edges counted from 0) and the
    register takes it at edge j, so the period from edge j to edge j + 1 divides by sequence[j].
    Returns the (period, modulus, count) of every miscount and the number of periods checked."""
    counts = np.asarray(counts, dtype=float)
    checked = range(skip, len(sequence) - 1)
    if len(checked) == 0:
        raise ValueError("the sequence leaves no divided period to check")
    if counts.size < checked[-1] + 1:
        raise ValueError(f"only {counts.size + 1} divided edges for {len(sequence)} moduli")
    errors = []
    for j in checked:
        if not np.isfinite(counts[j]):
            raise ValueError(f"divided period {j} lies outside the ring's edges")
        if abs(counts[j] - sequence[j]) >= TOLERANCE:
            errors.append((j, sequence[j], float(counts[j])))
    return errors, len(checked)


def edge_lags(ring_edges, divided_edges):
    """Delay of each divided edge after the last rising ring edge before it, nan before the first."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    index = np.searchsorted(ring_edges, divided_edges) - 1
    lags = divided_edges - ring_edges[np.clip(index, 0, None)]
    return np.where(index >= 0, lags, np.nan)


def sweep_lags(ring_edges, divided_edges, sequence):
    """Lag of the divided edge that closes each period of the sweep 4 to 31, in sweep order."""
    sweep = list(range(4, 32))
    starts = [i for i in range(len(sequence) - len(sweep) + 1) if list(sequence[i:i + len(sweep)]) == sweep]
    if not starts:
        raise ValueError("the sequence holds no sweep of moduli 4 to 31")
    closing = np.arange(starts[0], starts[0] + len(sweep)) + 1
    if len(divided_edges) <= closing[-1]:
        raise ValueError(f"only {len(divided_edges)} divided edges, short of the sweep's end")
    lags = edge_lags(ring_edges, divided_edges)[closing]
    if not np.all(np.isfinite(lags)):
        raise ValueError("a divided edge of the sweep comes before the ring's first edge")
    return lags


def read_sequence(path):
    """The moduli of a d_state table that state_file wrote, without its final row."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 10 or words[8] != "->" or not all(word in ("0s", "1s") for word in words[1:7]):
            raise ValueError(f"{path} holds a row that is not a state row: {line!r}")
        bits = [int(word[0]) for word in words[1:7]]
        rows[int(words[0])] = (sum(bit << place for place, bit in enumerate(bits[:5])), bits[5])
    if not rows or sorted(rows) != list(range(len(rows))):
        raise ValueError(f"{path} holds no numbered state rows")
    return [value for index, (value, last) in sorted(rows.items()) if not last]


def compare_runs(folder, other, vdd):
    """Ring frequency of each run and the largest difference of the sweep edges' lags, in ps."""
    found = []
    for run in (Path(folder), Path(other)):
        ring_edges, divided_edges = read_run(run / "div.txt", vdd)
        late = ring_edges[ring_edges >= STARTUP]
        frequency = (late.size - 1) / (late[-1] - late[0])
        found.append((frequency, sweep_lags(ring_edges, divided_edges, read_sequence(run / "sequence.txt"))))
    (frequency, lags), (other_frequency, other_lags) = found
    return frequency, other_frequency, float(np.max(np.abs(lags - other_lags))) * 1e12


def read_run(path, vdd):
    """Rising edges of the ring and of the divided clock from the deck's wrdata file."""
    waves = edges.read_columns(path, ["ring", "fb"])
    time, ring = waves["ring"]
    if not np.allclose(time, waves["fb"][0]):
        raise ValueError(f"{path} holds ring and fb on different time axes")
    settled = time >= STARTUP
    if settled.sum() < 10:
        raise ValueError(f"{path} ends before the ring has started")
    swing = float(np.ptp(ring[settled]))
    if swing < SWING * vdd:
        raise ValueError(f"the ring swings {swing:.3f} V, under {SWING:.0%} of vdd")
    ring_edges = edges.crossings(time, ring, vdd / 2)
    divided_edges = edges.crossings(time, waves["fb"][1], vdd / 2)
    return ring_edges, divided_edges


def latest_stop(sequence, process):
    if process not in LOWEST_GHZ:
        raise ValueError(f"no top frequency for process {process}")
    return STARTUP + (sum(sequence) + 8) / (LOWEST_GHZ[process] * 1e9)


def check_ending(end, divided_edges, stop):
    """Time from the last divided edge to the end of the run, which must have stopped on the deck's flag."""
    if end >= stop * (1 - 1e-6):
        raise ValueError(f"the run reached its latest stop, {stop * 1e9:.1f} ns, before the sequence ended")
    after = end - divided_edges[-1]
    if not 0 < after <= TAIL_TIME * 1.5:
        raise ValueError(f"the run ended {after * 1e9:.3f} ns after the last divided edge, not within the tail")
    return after


def step_cap(found):
    """Step cap in seconds: the corner's own, or the crossing cap when any of its values is moved."""
    process = found.get("process", found["name"])
    if process not in STEP_PS:
        raise ValueError(f"no step cap for process {process}")
    own = ngrun.corner(found["name"]) if found["name"] in ngrun.corners() else {}
    at_own = own.get("process") == process and all(
        key in own and key in found and abs(float(found[key]) - float(own[key])) <= 1e-9 * abs(float(own[key]))
        for key in ("temp", "vdd", "rscale", "cscale", "cwire"))
    return (STEP_PS if at_own else CROSSING_STEP_PS)[process] * 1e-12


def simulate(folder, step, stop):
    """Run the deck with trap, and again at shorter caps while it stops on the time step, last with Gear order 2."""
    base = DECK.read_text()
    attempts = [("trap", step), ("trap", step * 0.75), ("gear maxord=2", step * 0.375)]
    for number, (method, cap) in enumerate(attempts):
        text = with_params(base, {"margin": MARGIN, "stop": stop, "step": cap, "tail": TAIL_TIME})
        text, count = re.subn(r"(?im)^\.options method=\w+", f".options method={method}", text)
        if count != 1:
            raise ValueError(f"{DECK.name} sets no integration method")
        (folder / "div.txt").unlink(missing_ok=True)
        before = child_cpu()
        try:
            ngrun.run(DECK, folder, text=text)
        except ngrun.SimulationFailed as failure:
            if "timestep too small" not in str(failure).lower() or number + 1 == len(attempts):
                raise
            say(f"{method} at a {cap * 1e12:.2f} ps cap stopped on the time step, again at the next shorter cap")
            continue
        finally:
            say(f"{method} at a {cap * 1e12:.2f} ps cap: {child_cpu() - before:.1f} CPU seconds")
        return


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as temp=-40 or rscale=0.8")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--hold", type=int, default=1, help="divided periods each modulus of the sweep is held")
    parser.add_argument("--random", type=int, default=10, help="length of the modulator-like sequence")
    parser.add_argument("--compare", nargs=2, metavar="RUN", help="compare two run folders and run nothing")
    args = parser.parse_args()
    changes = dict(item.split("=", 1) for item in args.at)

    # compare two earlier runs of the same corner
    if args.compare:
        try:
            first, second, difference = compare_runs(*args.compare, ngrun.corner(args.corner, changes)["vdd"])
        except (OSError, ValueError) as problem:
            sys.exit(f"div: {problem}")
        say(f"ring at {first / 1e9:.4f} and {second / 1e9:.4f} GHz, "
            f"sweep edges' lag differs by {difference:.2f} ps at most")
        return

    # prepare the run folder and the sequence
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        tag = "-".join(["div", args.corner, *(f"{key}{value}" for key, value in changes.items())])
        folder = Path(args.out) if args.out else ngrun.ROOT / "build" / "sim" / tag
    found = ngrun.prepare(folder, args.corner, changes)
    process = found.get("process", found["name"])
    sequence = build_sequence(args.hold, args.random)
    try:
        stop = latest_stop(sequence, process)
        step = step_cap(found)
    except ValueError as problem:
        sys.exit(f"div: {problem}")
    (folder / "sequence.txt").write_text(state_file(sequence))
    say(f"corner {found['name']}, band 0 at vctrl {found['vdd'] - MARGIN:.3f} V, {len(sequence)} moduli, "
        f"{stop * 1e9:.1f} ns at the latest")

    # run the deck
    simulate(folder, step, stop)

    # count every divided period in ring periods
    try:
        ring_edges, divided_edges = read_run(folder / "div.txt", found["vdd"])
        counts = divided_counts(ring_edges, divided_edges)
        errors, checked = miscounts(counts, sequence)
        end = float(edges.read_columns(folder / "div.txt", ["ring", "fb"])["ring"][0][-1])
        after = check_ending(end, divided_edges, stop)
    except ValueError as problem:
        sys.exit(f"div: {problem}")
    late = ring_edges[ring_edges >= STARTUP]
    lags = edge_lags(ring_edges, divided_edges)[len(WARMUP):] * 1e12
    say(f"ring at {(late.size - 1) / (late[-1] - late[0]) / 1e9:.3f} GHz, "
        f"{divided_edges.size} divided edges for {len(sequence)} moduli, "
        f"run ended at {end * 1e9:.2f} ns, {after * 1e12:.0f} ps after the last")
    for j, modulus, count in errors[:20]:
        say(f"period {j} counted {count:.2f} ring periods, modulus {modulus}")
    say(f"{checked} divided periods checked, moduli {min(sequence[len(WARMUP):])} to {max(sequence)}, "
        f"divided edges {np.nanmin(lags):.1f} to {np.nanmax(lags):.1f} ps after their ring edge")
    print(f"modulus_errors = {len(errors)}")


if __name__ == "__main__":
    main()
