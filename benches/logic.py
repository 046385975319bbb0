#!/usr/bin/env python3
"""Logic bench: the logic closed around the loop model in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "tests" / "cases"
TESTBENCH = ["tests/rtl/loop_model.sv", "tests/rtl/logic_bench_tb.sv"]
CORNERS = ("tt", "ss", "ff")
BANDS = 32
LEVELS = 4

CASES = [
    "cold_ss_2g4", "cold_ss_3g0", "cold_ss_3g6",
    "cold_ff_2g4", "cold_ff_3g0", "cold_ff_3g6",
    "cold_tt_3g0_frac",
    "spread_ss_3g6", "spread_tt_2g4", "spread_recal", "spread_end",
    "band_0", "band_31",
    "sixth_step",
    "loss_no_recal", "loss_recal", "ratio_step",
    "loss_threshold", "offset_0p5", "offset_0p1",
    "gain_window", "lock_timeout",
    "registers",
    "ring_hold",
    "unreachable_high", "unreachable_low",
]

CASE_LINE = re.compile(r"^case (\w+): (PASS|FAIL) \((\d+) checks passed, (\d+) failed, ([0-9.]+) us simulated\)$")
CHECKS_LINE = re.compile(r"^checks (\d+) passed, (\d+) failed$")


class BenchError(Exception):
    """A case file or a simulation output that the bench cannot use."""


def read_oscillator(path):
    """The typed oscillator table: (vdd, levels, {band: [Hz at each level]}); any fault raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such case file")
    vdd, levels, table, source = None, None, {}, False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            source |= "benches/osc.py" in line
            continue
        words = line.split()
        try:
            if words[0] == "vdd" and len(words) == 2:
                vdd = float(words[1])
            elif words[0] == "vctrl" and len(words) == LEVELS + 1:
                levels = [float(word) for word in words[1:]]
            elif words[0] == "band" and len(words) == LEVELS + 2:
                band = int(words[1])
                if band in table or not 0 <= band < BANDS:
                    raise ValueError(f"band {band} repeated or out of range")
                table[band] = [float(word) * 1e9 for word in words[2:]]
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise BenchError(f"{path}:{number}: cannot read '{line}' ({error})") from None
    if not source:
        raise BenchError(f"{path}: no comment naming the osc bench run it came from")
    if vdd is None or levels is None:
        raise BenchError(f"{path}: no vdd or vctrl line")
    if sorted(table) != list(range(BANDS)):
        raise BenchError(f"{path}: bands {sorted(set(range(BANDS)) - set(table))} missing")
    if levels[0] != 0.20 or abs(levels[-1] - (vdd - 0.20)) > 1e-3 or levels != sorted(levels):
        raise BenchError(f"{path}: vctrl levels {levels} do not span 0.20 V to vdd - 0.20 V")
    for band in range(BANDS):
        row = table[band]
        if min(row) <= 0 or row != sorted(row):
            raise BenchError(f"{path}: band {band} does not rise with vctrl")
        if band and any(slow >= fast for slow, fast in zip(row, table[band - 1])):
            raise BenchError(f"{path}: band {band} is not slower than band {band - 1}")
    return vdd, levels, table


def parse_case(name, output):
    """(passed, failed checks) from one case's simulation output; a missing or garbled summary raises."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    results = [CASE_LINE.match(line) for line in lines if line.startswith("case ") and not line.endswith(": start")]
    totals = [CHECKS_LINE.match(line) for line in lines if line.startswith("checks ")]
    if len(results) != 1 or not results[0] or len(totals) != 1 or not totals[0]:
        raise BenchError(f"{name}: no single readable case summary")
    found, verdict, passed, failed = results[0].group(1), results[0].group(2), int(results[0].group(3)), int(
        results[0].group(4))
    if found != name:
        raise BenchError(f"{name}: summary is for case {found}")
    if (passed, failed) != (int(totals[0].group(1)), int(totals[0].group(2))):
        raise BenchError(f"{name}: the check counts disagree")
    listed = sum(line.startswith("FAIL") for line in lines)
    if listed != failed:
        raise BenchError(f"{name}: {listed} failed checks listed against {failed} counted")
    good = verdict == "PASS"
    if good != (failed == 0 and passed > 0):
        raise BenchError(f"{name}: verdict {verdict} with {passed} passed and {failed} failed")
    return good, failed


def run(command, folder):
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


def main():
    parser = argparse.ArgumentParser(description="Run the logic bench closed around the loop model.")
    parser.add_argument("--out", help="run folder (default build/logic)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = args.case or CASES
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        sys.exit(f"logic: unknown cases {', '.join(unknown)}")
    missing = [tool for tool in ("iverilog", "vvp") if not shutil.which(tool)]
    if missing:
        sys.exit(f"logic: missing tools: {', '.join(missing)}")

    # check the typed oscillators
    for corner in CORNERS:
        path = CASE_FOLDER / f"oscillator_{corner}.txt"
        try:
            vdd, levels, table = read_oscillator(path)
        except BenchError as error:
            sys.exit(f"logic: {error}")
        print(f"logic: {path.name}: vdd {vdd} V, band 0 {table[0][0] / 1e9:.3f} to {table[0][-1] / 1e9:.3f} GHz, "
              f"band 31 {table[31][0] / 1e9:.3f} to {table[31][-1] / 1e9:.3f} GHz", flush=True)

    # compile the logic with the model and the testbench
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    image = folder / "logic_bench.vvp"
    print(f"logic: compiling {len(sources)} logic files with the model", flush=True)
    result = run(["iverilog", "-g2012", "-o", image, *sources, *TESTBENCH], ROOT)
    if result.returncode != 0 or not image.exists():
        print(result.stdout + result.stderr)
        sys.exit("logic: the bench does not compile")

    # run every case
    def simulate(name):
        return name, run(["vvp", "-n", image, f"+case={name}", f"+osc={CASE_FOLDER}"], folder)

    passed, failures, broken = 0, 0, []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for name, result in pool.map(simulate, cases):
            (folder / f"{name}.log").write_text(result.stdout + result.stderr)
            try:
                if result.returncode != 0:
                    raise BenchError(f"{name}: vvp exit {result.returncode}")
                good, failed = parse_case(name, result.stdout)
            except BenchError as error:
                print(result.stdout[-2000:] + result.stderr[-2000:])
                print(f"logic: {error}", flush=True)
                broken.append(name)
                failures += 1
                continue
            passed += good
            failures += failed
            for line in result.stdout.splitlines():
                if line.strip().startswith("FAIL"):
                    print(f"logic:   {name}: {line.strip()}")
            print(f"logic: {name} {'pass' if good else 'FAIL'}", flush=True)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"logic: {passed} of {len(cases)} cases passed, {cpu:.0f} CPU seconds in Icarus", flush=True)
    print(f"cases_passed = {passed}")
    print(f"failures = {failures}")
    if broken:
        sys.exit(f"logic: cases {', '.join(broken)} did not run to a summary")


if __name__ == "__main__":
    main()
