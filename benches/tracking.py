#!/usr/bin/env python3
"""Tracking bench: the drift tracker closed around the loop model in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "tests" / "cases"
TESTBENCH = ["tests/rtl/loop_model.sv", "tests/rtl/tracking_bench_tb.sv"]
CORNERS = ("tt", "ss", "ff")
MOST_JOBS = 2

# case name and whether lock must hold in it
CASES = [
    ("ramp_ss", True), ("ramp_ff", True), ("ramp_tt_warm", True), ("ramp_tt_cool", True),
    ("near_tap", True), ("short_interval", True),
    ("end_no_recal", False), ("end_recal", False),
    ("disabled", False),
]
MUST_HOLD = {name for name, hold in CASES if hold}
SELF_CHECK = "disabled"

LOSSES_LINE = re.compile(r"^losses (\d+)$")
RAIL_POINTS = 7
BEYOND_POINTS = 3
DRIFT_KEYS = {
    "corner": 1, "table_point": 2, "supply_pct_per_volt": 1, "temp_pct_per_degree": 1, "code_frequency": 3,
    "code_kvco": 3, "filter_us": 1, "pump_rail_mv": RAIL_POINTS, "pump_down": RAIL_POINTS, "pump_up": RAIL_POINTS,
    "ring_beyond_mv": BEYOND_POINTS, "ring_below": BEYOND_POINTS, "ring_above": BEYOND_POINTS,
}


class BenchError(Exception):
    """A case file or a simulation output that the bench cannot use."""


def read_drift(path, corner, vdd=None):
    """The typed drift data as {key: values} with 'provisional' listing the provisional keys; any fault raises."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such case file")
    found, provisional, sources = {}, [], 0
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            sources += "benches/" in line
            continue
        words = line.split()
        try:
            key, values = words[0], words[1:]
            if key not in DRIFT_KEYS:
                raise ValueError("unknown key")
            if key in found:
                raise ValueError("repeated key")
            if values and values[-1] == "provisional":
                provisional.append(key)
                values = values[:-1]
            if len(values) != DRIFT_KEYS[key]:
                raise ValueError(f"{len(values)} values, {DRIFT_KEYS[key]} expected")
            found[key] = values if key == "corner" else [float(value) for value in values]
        except ValueError as error:
            raise BenchError(f"{path}:{number}: cannot read '{line}' ({error})") from None
    missing = [key for key in DRIFT_KEYS if key not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if sources < 2:
        raise BenchError(f"{path}: no comments naming the runs that its figures come from")
    if found["corner"] != [corner]:
        raise BenchError(f"{path}: data for corner {found['corner'][0]}, not {corner}")
    if vdd is not None and abs(found["table_point"][0] - vdd) > 1e-6:
        raise BenchError(f"{path}: table point {found['table_point'][0]} V against the oscillator's {vdd} V")

    # orders that the model relies on
    low, middle, high = found["code_frequency"]
    if middle != 1.0 or not low < 1.0 < high:
        raise BenchError(f"{path}: code frequencies {found['code_frequency']} are not below, at and above 1")
    if found["code_kvco"][1] != 1.0 or min(found["code_kvco"]) <= 0.0 or found["filter_us"][0] <= 0.0:
        raise BenchError(f"{path}: code Kvco or filter out of range")
    for key, ascending in (("pump_rail_mv", True), ("pump_down", True), ("pump_up", True), ("ring_beyond_mv", True),
                           ("ring_above", True), ("ring_below", False)):
        values = found[key]
        if values != sorted(values, reverse=not ascending) or len(set(values)) != len(values):
            raise BenchError(f"{path}: {key} {values} out of order")
    if not all(0.0 < share <= 1.0 for share in found["pump_down"] + found["pump_up"]):
        raise BenchError(f"{path}: pump shares outside 0 to 1")
    if max(found["ring_below"]) > 1.0 or min(found["ring_above"]) < 1.0:
        raise BenchError(f"{path}: the ring past the window must not pass its edge frequency the wrong way")
    found["provisional"] = provisional
    return found


def parse_case(name, output):
    """(passed, failed checks, losses) from one case's simulation output; a missing or garbled summary raises."""
    good, failed = logic.parse_case(name, output)
    counts = [LOSSES_LINE.match(line.strip()) for line in output.splitlines() if line.strip().startswith("losses")]
    if len(counts) != 1 or not counts[0]:
        raise BenchError(f"{name}: no single readable losses line")
    return good, failed, int(counts[0].group(1))


def simulate(image, name, folder):
    """Run one case; returns its exit status, output and CPU seconds."""
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["vvp", "-n", str(image), f"+case={name}", f"+cases={CASE_FOLDER}"], cwd=folder,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, log.read_text(), usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Run the tracking bench closed around the loop model.")
    parser.add_argument("--out", help="run folder (default build/tracking)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"simulations at once, at most {MOST_JOBS}")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "tracking").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [name for name, _ in CASES]
    cases = args.case or names
    unknown = [name for name in cases if name not in names]
    if unknown:
        sys.exit(f"tracking: unknown cases {', '.join(unknown)}")
    missing = [tool for tool in ("iverilog", "vvp") if not shutil.which(tool)]
    if missing:
        sys.exit(f"tracking: missing tools: {', '.join(missing)}")

    # check the typed oscillators and drift data
    for corner in CORNERS:
        try:
            vdd, _, _ = logic.read_oscillator(CASE_FOLDER / f"oscillator_{corner}.txt")
            drift = read_drift(CASE_FOLDER / f"drift_{corner}.txt", corner, vdd)
        except (BenchError, logic.BenchError) as error:
            sys.exit(f"tracking: {error}")
        print(f"tracking: drift_{corner}.txt: {drift['supply_pct_per_volt'][0]:+.0f} %/V, "
              f"{drift['temp_pct_per_degree'][0]:+.3f} %/C, code ends x{drift['code_frequency'][0]:.2f} and "
              f"x{drift['code_frequency'][2]:.2f}, filter {drift['filter_us'][0]:.1f} us; provisional: "
              f"{', '.join(drift['provisional']) or 'none'}", flush=True)

    # compile the logic with the model and the testbench
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    image = folder / "tracking_bench.vvp"
    print(f"tracking: compiling {len(sources)} logic files with the model", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, *TESTBENCH], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        print(result.stdout + result.stderr)
        sys.exit("tracking: the bench does not compile")

    # run every case, two at most at once
    passed, failures, losses, total_cpu, broken, lines = 0, 0, 0, 0.0, [], []
    jobs = max(1, min(args.jobs, MOST_JOBS))
    print(f"tracking: {len(cases)} cases, {jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, (status, output, cpu) in zip(cases, pool.map(lambda name: simulate(image, name, folder), cases)):
            total_cpu += cpu
            try:
                if status != 0:
                    raise BenchError(f"{name}: vvp exit {status}")
                good, failed, lost = parse_case(name, output)
            except (BenchError, logic.BenchError) as error:
                print(output[-3000:])
                print(f"tracking: {error}", flush=True)
                broken.append(name)
                failures += 1
                continue
            passed += good
            failures += failed
            if name in MUST_HOLD:
                losses += lost
            for line in output.splitlines():
                if line.strip().startswith("FAIL"):
                    print(f"tracking:   {name}: {line.strip()}")
            summary = next(line.strip() for line in output.splitlines() if line.startswith(f"case {name}: ")
                           and not line.endswith(": start"))
            lines.append(summary)
            print(f"tracking: {summary}, {lost} losses, {cpu:.1f} CPU seconds", flush=True)

    print(f"tracking: {passed} of {len(cases)} cases passed, {total_cpu:.0f} CPU seconds in Icarus", flush=True)
    for line in lines:
        print(line)
    print(f"drift_losses = {losses}")
    print(f"cases_passed = {passed}")
    print(f"failures = {failures}")
    if broken:
        sys.exit(f"tracking: cases {', '.join(broken)} did not run to a summary")
    if SELF_CHECK in cases and not any(line.startswith(f"case {SELF_CHECK}: PASS") for line in lines):
        sys.exit(f"tracking: lock held on the crossed ramp with tracking off, so the bench cannot show a loss")


if __name__ == "__main__":
    main()
