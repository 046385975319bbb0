#!/usr/bin/env python3
"""Reset bench: unknown logic outputs after reset in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = "tests/rtl/reset_check_tb.sv"
COUNT = re.compile(r"^unknown_outputs = (\d+)$")


class BenchError(Exception):
    """A reset run whose output the bench cannot use."""


def unknown_outputs(output):
    """The count of outputs seen unknown; a missing, repeated or garbled count raises."""
    found = [COUNT.match(line.strip()) for line in output.splitlines() if line.strip().startswith("unknown_outputs")]
    if len(found) != 1 or not found[0]:
        raise BenchError("no single readable unknown_outputs line")
    return int(found[0].group(1))


def main():
    parser = argparse.ArgumentParser(description="Run the reset check of the logic.")
    parser.add_argument("--out", help="run folder (default build/reset)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "reset").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in ("iverilog", "vvp") if not shutil.which(tool)]
    if missing:
        sys.exit(f"reset: missing tools: {', '.join(missing)}")

    # compile every logic file with the check
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    image = folder / "reset_check.vvp"
    print(f"reset: compiling {len(sources)} logic files with {TESTBENCH}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, TESTBENCH], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        sys.exit("reset: the check does not compile")

    # run and read the count
    print("reset: running", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_check.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if not line.startswith("unknown_outputs"):
            print(line, flush=True)
    try:
        if result.returncode != 0:
            raise BenchError(f"vvp exit {result.returncode}")
        count = unknown_outputs(result.stdout)
    except BenchError as error:
        print(result.stderr)
        sys.exit(f"reset: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"reset: {cpu:.1f} CPU seconds in Icarus", flush=True)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
