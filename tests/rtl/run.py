#!/usr/bin/env python3
"""Logic testbenches, co-simulation smoke run and synthesis check."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "rtl"
COSIM = ROOT / "build" / "cosim"
CORE = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
WRAPPER = "rtl/cosim/ravspread_cosim.sv"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
NGSPICE_ERRORS = re.compile(r"(?im)^\s*error\b|unable to open|mismatched xspice|timestep too small|aborted")
LIBERTY = ["asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib", "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz", "asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_OA_LVT_TT_nldm_211120.lib.gz"]

SYNC = ["rtl/sync.sv", "rtl/reset_sync.sv"]
BENCHES = [
    ("sync_tb", SYNC),
    ("regs_tb", ["rtl/regs.sv"]),
    ("fb_counter_tb", SYNC + ["rtl/fb_counter.sv"]),
    ("lock_detect_tb", ["rtl/lock_detect.sv"]),
    ("drift_track_tb", SYNC + ["rtl/drift_track.sv"]),
    ("sequencer_tb", ["rtl/sequencer.sv"]),
    ("mash3_tb", ["rtl/mash3.sv"]),
    ("spread_profile_tb", ["rtl/spread_profile.sv"]),
    ("modulus_path_tb", SYNC + ["rtl/mash3.sv", "rtl/modulus_path.sv"]),
    ("ravspread_logic_tb", CORE),
    ("reset_tb", CORE + [WRAPPER]),
]
# label, plusargs, defines, a line the run must print
COSIM_CASES = [
    ("spread from the table", ["+table=tests/cases/cosim_table.hex", "+spread=1", "+spread_start=500",
                               "+n_frac=20000", "+band=7", "+icp=6"], [], None),
    ("spread with no table", ["+spread=1"], [], None),
    ("garbled table", ["+table=tests/cases/cosim_table_garbled.hex", "+expect=broken"], [], None),
    ("missing table", ["+table=tests/cases/cosim_table_missing.hex", "+expect=broken"], [], None),
    ("whole-period table", ["+table=tests/cases/profile_whole_period.hex", "+expect=broken"], [], None),
    ("table holding 8000", ["+table=tests/cases/profile_no_negation.hex", "+expect=broken"], [], None),
    ("cold start with spread", ["+cal=1", "+spread=1", "+table=tests/cases/cosim_table.hex"], [],
     r"^ravspread_cosim: lock=1 at \d+ ps$"),
    ("cold start at 2.4 GHz with recal", ["+cal=1", "+n_int=9", "+n_frac=39322", "+recal=1"], [],
     r"^ravspread_cosim: lock=1 at \d+ ps$"),
    ("cold start out of range", ["+cal=1", "+n_int=20", "+expect=fail"], [],
     r"^ravspread_cosim: cal_fail=1 at \d+ ps$"),
    ("preset image, pump off", ["+expect=preset", "+band=19", "+icp=6"],
     ["RESET_MANUAL=1", "RESET_BAND=19", "RESET_ICP=6", "RESET_PUMP=0"], None),
    ("preset image by RESET_ON", ["+expect=preset", "+band=22", "+icp=2"],
     ["RESET_ON=1", "RESET_BAND=22", "RESET_ICP=2", "RESET_PUMP=1"], None),
]
SMOKE_EXPECTED = {
    "modulus_reset": (12.0, 12.0),
    "modulus_mean": (12.45, 12.55),
    "modulus_min": (9.0, 16.0),
    "modulus_max": (9.0, 16.0),
    "band_code": (21.0, 21.0),
    "icp_code": (5.0, 5.0),
    "flag_bits": (53.0, 53.0),
    "status_bits": (0.0, 0.0),
    "track_code_reset": (128.0, 128.0),
    "track_code": (128.0, 128.0),
    "track_power": (1.0, 1.0),
}


def run(command, cwd=ROOT):
    print("  $", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def summary(name, result, expect_line=None):
    """Passed and failed counts from a testbench's last line, or a failure."""
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip() and "$finish" not in line]
    found = SUMMARY.match(lines[-1]) if lines else None
    if result.returncode != 0 or not found:
        print(result.stdout + result.stderr)
        print(f"{name}: no summary line (exit {result.returncode})")
        return 0, 1
    for line in lines:
        if line.startswith("FAIL") or line.startswith("Error"):
            print("   ", line)
    passed, failed = int(found.group(1)), int(found.group(2))
    if expect_line:
        if any(re.match(expect_line, line) for line in lines):
            passed += 1
        else:
            print(f"    FAIL no line matching {expect_line}")
            failed += 1
    return passed, failed


def compile_bench(name, sources, defines=(), suffix=""):
    output = BUILD / f"{name}{suffix}.vvp"
    flags = [f"-D{define}" for define in defines]
    result = run(["iverilog", "-g2012", *flags, "-o", output] + sources + [f"tests/rtl/{name}.sv"])
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        return None
    return output


def testbench(name, sources):
    output = compile_bench(name, sources)
    if output is None:
        return [(name, 0, 1)]
    passed, failed = summary(name, run(["vvp", "-n", output]))
    print(f"{name}: {passed} passed, {failed} failed", flush=True)
    return [(name, passed, failed)]


def cosim_cases():
    """Run the co-simulation top's testbench once for each case, building an image per set of defines."""
    images = {}
    results = []
    for label, plusargs, defines, expect_line in COSIM_CASES:
        key = tuple(defines)
        if key not in images:
            images[key] = compile_bench("cosim_tb", CORE + [WRAPPER], defines, f"_{len(images)}")
        title = f"cosim_tb ({label})"
        if images[key] is None:
            results.append((title, 0, 1))
            continue
        passed, failed = summary(title, run(["vvp", "-n", images[key]] + plusargs), expect_line)
        print(f"{title}: {passed} passed, {failed} failed", flush=True)
        results.append((title, passed, failed))
    return results


def smoke():
    """Run the d_cosim smoke deck on the co-simulation top."""
    result = run(["iverilog", "-g2012", "-o", COSIM / "ravspread_cosim.vvp"] + CORE + [WRAPPER])
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        return [("cosim build", 0, 1)]
    (COSIM / ".spiceinit").write_text("set num_threads=1\n")
    result = run(["ngspice", "-b", ROOT / "benches" / "cosim_smoke.sp"], cwd=COSIM)
    log = result.stdout + result.stderr
    (COSIM / "cosim_smoke.log").write_text(log)
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in SMOKE_EXPECTED:
            found[match.group(1)] = float(match.group(2))
    passed = failed = 0
    if result.returncode != 0 or NGSPICE_ERRORS.search(log):
        print(log[-3000:])
        print("cosim smoke: ngspice failed, see build/cosim/cosim_smoke.log")
        failed += 1
    for name, (low, high) in SMOKE_EXPECTED.items():
        value = found.get(name)
        good = value is not None and low - 1e-6 <= value <= high + 1e-6
        print(f"  {name} = {value} (expected {low} to {high}) {'ok' if good else 'FAIL'}")
        passed += good
        failed += not good
    print(f"cosim smoke: {passed} passed, {failed} failed", flush=True)
    return [("cosim smoke", passed, failed)]


def liberty_files():
    """The kit's low-threshold Liberty files at the typical corner, or None when one is missing."""
    folder = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
    files = [folder / name for name in LIBERTY]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        print(f"synthesis: Liberty files missing: {', '.join(missing)}")
        return None
    return files


def synthesis():
    """Synthesise the core with yosys onto the kit's cells and read its cell count and area."""
    files = liberty_files()
    if files is None:
        return [("synthesis", 0, 1)]
    read = " ".join(f"read_liberty -lib {path};" for path in files)
    cells = " ".join(f"-liberty {path}" for path in files)
    script = (f"{read} read_slang {' '.join(CORE)}; synth -top ravspread_logic -flatten; "
              f"dfflibmap -liberty {files[0]}; abc {cells}; opt_clean; check -assert; stat {cells}")
    result = run(["yosys", "-p", script])
    log = result.stdout + result.stderr
    (BUILD / "yosys.log").write_text(log)
    counts = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", log, re.M)
    area = re.findall(r"Chip area for module '\\ravspread_logic': ([0-9.]+)", log)
    unmapped = re.findall(r"^\s+\d+\s+\S+\s+\$_\w+", log, re.M)
    good = (result.returncode == 0 and "Found and reported 0 problems" in log and bool(counts) and bool(area)
            and not unmapped)
    if not good:
        print(log[-3000:])
    print(f"synthesis: {counts[-1] if counts else 'no'} cells, {area[-1] if area else 'no'} um2 "
          f"(ASAP7 low threshold, TT), {'ok' if good else 'FAIL'}", flush=True)
    return [("synthesis", int(good), int(not good))]


def main():
    missing = [tool for tool in ("iverilog", "vvp", "ngspice", "yosys") if not shutil.which(tool)]
    if missing:
        print(f"run.py: missing tools: {', '.join(missing)}")
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)
    COSIM.mkdir(parents=True, exist_ok=True)

    results = []
    for name, sources in BENCHES:
        print(f"== {name}", flush=True)
        results += testbench(name, sources)
    print("== cosim_tb", flush=True)
    results += cosim_cases()
    print("== cosim smoke", flush=True)
    results += smoke()
    print("== synthesis", flush=True)
    results += synthesis()

    print("\n| check | passed | failed |")
    print("|---|---|---|")
    for title, passed, failed in results:
        print(f"| {title} | {passed} | {failed} |")
    total_failed = sum(failed for _, _, failed in results)
    total_passed = sum(passed for _, passed, _ in results)
    print(f"\n{total_passed} passed, {total_failed} failed")
    return 1 if total_failed else 0


if __name__ == "__main__":
    sys.exit(main())
