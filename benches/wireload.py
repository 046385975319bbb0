"""Margins at doubled wire load"""

import argparse
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ravspread.toml"
LIMITS = ROOT / "signoff" / "ravspread.limits.toml"
OUT = ROOT / "build" / "wireload"
DOUBLED = "3e-16"

# Each bench runs at the corner of its least margin in the sign-off run. The
# oscillator's two range rows have their least margins at different corners,
# so it runs at both.
WORST = {
    "osc": ["ff", "ss"],
    "div": ["ff"],
    "model": ["ss"],
    "loop": ["tt"],
    "pump": ["ff"],
    "budget": ["ss"],
    "power": ["tt"],
}

# The logic benches simulate no wires.
NO_WIRES = {"logic": "logic simulation in Icarus has no wire load",
            "reset": "logic simulation in Icarus has no wire load"}


def rows():
    """{row: (figure, min, max, unit)} of the sign-off's rows, stretch rows left out."""
    table = tomllib.loads(LIMITS.read_text())
    return {row["name"]: (row["figure"], row.get("min"), row.get("max"), row.get("unit", ""))
            for row in table["spec"] if not row.get("stretch")}


def read_values(path):
    """{(row, corner): value} from a signoff values.csv; the corner drops any --at suffix."""
    if not path.is_file():
        sys.exit(f"wireload: {path} is missing")
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            if not {"row", "where", "value"} <= set(line):
                sys.exit(f"wireload: {path} has no row, where and value columns")
            if line["value"] == "":
                continue
            try:
                found[(line["row"], line["where"].split()[0])] = float(line["value"])
            except ValueError:
                sys.exit(f"wireload: {path} has an unreadable value {line['value']!r} for {line['row']}")
    return found


def margin(value, low, high):
    """Distance to the nearer limit in the row's unit, negative when the row fails."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise ValueError("a row with neither limit has no margin")
    return min(distances)


def simulate(bench, corner, keep):
    folder = OUT / f"{bench}-{corner}"
    values = folder / "spec" / "values.csv"
    if keep and values.is_file():
        print(f"wireload: {bench} at {corner}: kept the run in {folder}", flush=True)
        return values
    log = OUT / f"{bench}-{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"cwire={DOUBLED}",
               "-j", "1", "--out", str(folder)]
    print(f"wireload: {' '.join(command)}", flush=True)
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not values.is_file():
        sys.exit(f"wireload: {bench} at {corner} failed (exit {done.returncode}); see {log}")
    return values


def report(nominal, doubled, limits):
    """Table lines of every row measured at both loads, and the row whose margin moved most."""
    lines, moved = [], None
    for name, (_, low, high, unit) in limits.items():
        for (row, corner), value in sorted(doubled.items()):
            if row != name:
                continue
            if (row, corner) not in nominal:
                sys.exit(f"wireload: the sign-off values hold no {row} at {corner}")
            before, after = margin(nominal[(row, corner)], low, high), margin(value, low, high)
            limit = " and ".join(part for part in (f"at least {low}" if low is not None else "",
                                                   f"at most {high}" if high is not None else "") if part)
            lines.append((row, corner, limit, nominal[(row, corner)], value, before, after, unit))
            scale = abs(low if low is not None else high) or 1.0
            change = abs(after - before) / scale
            if moved is None or change > moved[0]:
                moved = (change, row, corner)
    return lines, moved


def main():
    parser = argparse.ArgumentParser(description="Every bench at its worst corner with doubled wire load.")
    parser.add_argument("--nominal", default=str(ROOT / "build" / "signoff" / "ravspread" / "spec" / "values.csv"),
                        help="values.csv of a whole sign-off run at the corners' own wire load")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--keep", action="store_true", help="reuse finished runs under build/wireload")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    # read the sign-off figures first, so a missing file stops before any run
    nominal = read_values(Path(args.nominal))
    limits = rows()
    benches = args.bench or list(WORST)
    unknown = [bench for bench in benches if bench not in WORST]
    if unknown:
        sys.exit(f"wireload: no worst corner is set for {', '.join(unknown)}")
    for bench, reason in NO_WIRES.items():
        print(f"wireload: {bench} not run, because {reason}", flush=True)

    # run each bench at its worst corners
    jobs = [(bench, corner) for bench in benches for corner in WORST[bench]]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = list(pool.map(lambda job: simulate(*job, args.keep), jobs))
    doubled = {}
    for (bench, corner), path in zip(jobs, found):
        for (row, where), value in read_values(path).items():
            if limits.get(row, ("",))[0].split(".")[0] == bench and where == corner:
                doubled[(row, where)] = value

    # print the margins at both loads
    lines, moved = report(nominal, doubled, limits)
    if not lines:
        sys.exit("wireload: no row was measured")
    print("row | corner | limit | 0.15 fF | 0.30 fF | margin at 0.15 fF | margin at 0.30 fF | unit")
    for row, corner, limit, before, after, margin_before, margin_after, unit in lines:
        print(f"{row} | {corner} | {limit} | {before:.5g} | {after:.5g} | {margin_before:.4g} | "
              f"{margin_after:.4g} | {unit}")
    print(f"wireload: the margin of {moved[1]} at {moved[2]} moved most, by {100 * moved[0]:.2f}% of its limit")
    failing = [f"{row} at {corner}" for row, corner, *_, margin_after, _ in lines if margin_after < 0]
    if failing:
        print(f"wireload: failing at 0.30 fF: {', '.join(failing)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
