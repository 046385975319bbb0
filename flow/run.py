#!/usr/bin/env python3
"""ravspread logic flow."""

import argparse
import math
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "ravspread_logic"
NICKNAME = "ravspread"

# The sign-off's clocks, from the specification. The flow's own periods are in config.mk, and the timing check
# holds the routed design to these instead.
REF_PERIOD_NS = 4.0
FB_PERIOD_NS = 1.0

# the kit's low-threshold Liberty files at the flow's slow and fast corners
CORNERS = {"slow": "SS", "fast": "FF"}
LIBERTY = ["asap7sc7p5t_AO_LVT_{}_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_LVT_{}_nldm_220122.lib.gz",
           "asap7sc7p5t_OA_LVT_{}_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_LVT_{}_nldm_211120.lib.gz",
           "asap7sc7p5t_SEQ_LVT_{}_nldm_220123.lib"]

FLOW_MINUTES = 80
EXTRACT_MINUTES = 15
TIMING_MINUTES = 10
THREADS = 2
STEPS = {"route": "detailed routing", "grt": "global routing", "cts": "clock tree synthesis"}

# how far the placed design may miss before the flow stops
PLACED_MARGIN_NS = 0.1

VIOLATION = re.compile(r"(?m)^\s*violation type:")
ITERATION = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
EXTRACT = re.compile(r"(?m)^extract: (cells|cell_area_um2|core_area_um2) (\S+)$")
TIMING = re.compile(r"(?m)^timing: (setup_slack_ns|hold_slack_ns|endpoints) (\S+)$")
PERIODS = re.compile(r"(?m)^timing: periods_ns (\S+) (\S+)$")
CONGESTION_TABLE = "Final congestion report:"
CONGESTION_ROW = re.compile(r"^(\S+)\s+(\d+)\s+(\d+)\s+(\d+\.\d+)%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)$")
CONGESTION_ERROR = re.compile(r"(?m)^\[ERROR GRT-\d+\] Global routing finished with congestion\.")


class FlowFailed(SystemExit):
    """A flow run that gave no usable figure."""


def fail(message):
    raise FlowFailed(f"flow: {message}")


def say(message):
    print(f"flow: {message}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def run_tool(command, folder, log_name, minutes, env=None):
    """Run a tool in its own process group; its output, or a failure on a non-zero exit or the time-out."""
    log = folder / log_name
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} ran over {minutes} minutes; see {log}")
    if code != 0:
        fail(f"{command[0]} failed (exit {code}); see {log}")
    return log.read_text(errors="replace")


# Parsers

def route_violations(report, log):
    """Violations left by the detailed router, from its report, checked against the last count in its log."""
    if report is None:
        fail("the detailed router wrote no report")
    counts = ITERATION.findall(log or "")
    if not counts:
        fail("the detailed router's log holds no count of violations")
    try:
        last = int(counts[-1])
    except ValueError:
        fail(f"the detailed router's last count of violations is garbled: {counts[-1]}")
    listed = len(VIOLATION.findall(report))
    if report.strip() and listed == 0:
        fail("the detailed router's report holds text but no violation that can be read")
    if listed != last:
        fail(f"the detailed router's report lists {listed} violations and its log counts {last}")
    return listed


def global_overflow(log):
    """Overflow left by the global router, from the last congestion table of its log."""
    if log is None:
        fail("global routing wrote no log")
    if CONGESTION_TABLE not in log:
        fail("global routing's log holds no congestion table")
    lines = log.rsplit(CONGESTION_TABLE, 1)[1].splitlines()[1:]
    if len(lines) < 3 or not lines[0].startswith("Layer") or set(lines[1].strip()) != {"-"}:
        fail("global routing's congestion table has no header")
    layers = 0
    for line in lines[2:]:
        if line.strip() and set(line.strip()) == {"-"}:
            continue
        row = CONGESTION_ROW.match(line.strip())
        if row is None:
            fail(f"global routing's congestion table holds a line that cannot be read: {line.strip()!r}")
        if row.group(1) == "Total":
            total = int(row.group(7))
            break
        layers += int(row.group(7))
    else:
        fail("global routing's congestion table has no total")
    if total != layers:
        fail(f"global routing's congestion table totals {total} overflows and its layers {layers}")
    if CONGESTION_ERROR.search(log) and total == 0:
        fail("global routing's log reports congestion and its congestion table no overflow")
    return total


def named_figures(pattern, text, log):
    """{name: value} of the lines of a log that the pattern reads as a name and a number."""
    found = {}
    for name, value in pattern.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            fail(f"{log} holds a garbled {name}: {value}")
    return found


def extract_figures(text):
    """Cell count and the standard-cell and core areas in um2 from the extraction log."""
    found = named_figures(EXTRACT, text, "the extraction log")
    missing = [name for name in ("cells", "cell_area_um2", "core_area_um2") if name not in found]
    if missing or "extract: done" not in text:
        fail(f"the extraction did not finish or printed no {', '.join(missing) or 'end'}")
    if not (found["cells"] >= 1 and 0 < found["cell_area_um2"] < found["core_area_um2"]):
        fail(f"the extraction's figures make no sense: {found}")
    return {"cells": int(found["cells"]), "cell_area_um2": found["cell_area_um2"],
            "core_area_um2": found["core_area_um2"]}


def corner_slacks(text, periods=(REF_PERIOD_NS, FB_PERIOD_NS)):
    """Worst setup and hold slack in ns from one corner's timing log, whose clocks must have the given periods."""
    found = named_figures(TIMING, text, "the timing log")
    missing = [name for name in ("setup_slack_ns", "hold_slack_ns", "endpoints") if name not in found]
    timed = PERIODS.search(text)
    if missing or timed is None:
        fail(f"the timing log has no {', '.join(missing) or 'clock periods'}")
    try:
        timed = tuple(float(value) for value in timed.groups())
    except ValueError:
        fail(f"the timing log's clock periods are garbled: {timed[0]}")
    if any(abs(got - wanted) > 1e-6 for got, wanted in zip(timed, periods)):
        fail(f"the check timed ref_clk and fb_clk at {timed[0]:g} and {timed[1]:g} ns, not at "
             f"{periods[0]:g} and {periods[1]:g} ns")
    if found["endpoints"] < 1:
        fail("the timing check found no endpoint")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(found[name]) or abs(found[name]) > 1e3:
            fail(f"the timing check found no path for {name} ({found[name]})")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def worst_slacks(corners):
    """The worst setup and hold slack over {corner: (setup, hold)}, with the corner of each."""
    if not corners:
        fail("no corner was timed")
    setup = min(corners.items(), key=lambda item: item[1][0])
    hold = min(corners.items(), key=lambda item: item[1][1])
    return {"setup_slack_ns": setup[1][0], "setup_corner": setup[0],
            "hold_slack_ns": hold[1][1], "hold_corner": hold[0]}


# Steps

def liberty(corner):
    folder = flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
    files = [folder / name.format(CORNERS[corner]) for name in LIBERTY]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        fail(f"the kit's Liberty files are missing: {', '.join(missing)}")
    return files


def orfs(folder, target="route", congestion_stops=False):
    """The stock flow up to the target's step; its results, reports and logs.

    With congestion_stops, a global route that fails on congestion alone returns as well, and its log tells."""
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    tail = Path("asap7") / NICKNAME / "base"
    paths = {kind: work / kind / tail for kind in ("results", "reports", "logs")}
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home()}", target]
    say(f"stock flow to {STEPS[target]} in {work}")
    before, started = cpu_seconds(), time.time()
    try:
        run_tool(command, folder, f"orfs_{target}.log", FLOW_MINUTES)
    except FlowFailed:
        log = paths["logs"] / "5_1_grt.log"
        if not (congestion_stops and log.exists() and log.stat().st_mtime >= started
                and CONGESTION_ERROR.search(log.read_text(errors="replace"))):
            raise
        say(f"global routing failed on congestion, {cpu_seconds() - before:.0f} CPU seconds")
        return paths
    say(f"stock flow done, {cpu_seconds() - before:.0f} CPU seconds")
    return paths


def read_overflow(paths):
    log = paths["logs"] / "5_1_grt.log"
    count = global_overflow(log.read_text(errors="replace") if log.exists() else None)
    say(f"global routing left {count} overflows ({log.name})")
    return count


def read_violations(paths):
    report = paths["reports"] / "5_route_drc.rpt"
    log = paths["logs"] / "5_2_route.log"
    count = route_violations(report.read_text() if report.exists() else None,
                             log.read_text() if log.exists() else None)
    say(f"detailed routing left {count} violations ({report.name})")
    return count


def extract(folder, paths, database="5_route.odb", parasitics="extract"):
    """Netlist and SPEF of the layout, extracted or estimated from the global routes or the placement; the cell
    count and areas."""
    routed = paths["results"] / database
    if not routed.exists():
        fail(f"the flow left no database {routed}")
    netlist, spef = folder / f"{DESIGN}.v", folder / f"{DESIGN}.spef"
    platform = flow_home() / "platforms" / "asap7"
    env = dict(os.environ, ROUTED_DB=str(routed), LIBERTY=" ".join(map(str, liberty("slow"))),
               PARASITICS=parasitics, RCX_RULES=str(platform / "rcx_patterns.rules"),
               SET_RC=str(platform / "setRC.tcl"), NETLIST_OUT=str(netlist), SPEF_OUT=str(spef))
    text = run_tool(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                     str(FLOW / "extract.tcl")], folder, "extract.log", EXTRACT_MINUTES, env)
    figures = extract_figures(text)
    if not (netlist.exists() and spef.exists()):
        fail("the extraction wrote no netlist or SPEF")
    return {**figures, "netlist": netlist, "spef": spef}


def time_corner(folder, corner, layout, view="routed layout"):
    env = dict(os.environ, LIBERTY=" ".join(map(str, liberty(corner))), NETLIST=str(layout["netlist"]),
               SPEF=str(layout["spef"]), SDC=str(FLOW / "ravspread.sdc"),
               REF_PERIOD_PS=f"{REF_PERIOD_NS * 1e3:g}", FB_PERIOD_PS=f"{FB_PERIOD_NS * 1e3:g}")
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], folder,
                    f"timing_{corner}.log", TIMING_MINUTES, env)
    setup, hold = corner_slacks(text)
    say(f"{view}, {corner} corner: setup slack {setup:+.4f} ns, hold slack {hold:+.4f} ns "
        f"({(folder / f'timing_{corner}.log').relative_to(folder.parent)})")
    return setup, hold


def placed_misses(slacks, margin=PLACED_MARGIN_NS):
    """The slacks of the placed design that miss by more than the margin, {name: slack}."""
    return {name: slacks[name] for name in ("setup_slack_ns", "hold_slack_ns") if slacks[name] < -margin}


def run_flow(folder):
    """The logic through the stock flow and its own timing check; the figures and the routed views.

    A flow stopped early gives only its failing figures, with stopped naming the step."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Time the placed design with the sign-off's clocks
    # A miss beyond the margin is taken as final, because the later repairs and the routed wires move the
    # slack far less. Only the failing figure is printed then.
    paths = orfs(folder, "cts")
    placed_folder = folder / "placed"
    placed_folder.mkdir(exist_ok=True)
    placed = extract(placed_folder, paths, "4_cts.odb", "placement")
    estimate = worst_slacks({corner: time_corner(placed_folder, corner, placed, "placed design")
                             for corner in CORNERS})
    if misses := placed_misses(estimate):
        return {**misses, "stopped": "clock tree synthesis",
                "why": f"the placed design misses by more than {PLACED_MARGIN_NS:g} ns with parasitics estimated "
                       f"from the placement"}

    # Stop at overflow after global routing. The stock flow does not route a congested design in detail,
    # and the overflow stands in for the violations that detailed routing would have left.
    paths = orfs(folder, "grt", congestion_stops=True)
    if overflow := read_overflow(paths):
        return {"route_violations": overflow, "stopped": "global routing",
                "why": "global routing left overflows, and route_violations gives their count"}

    orfs(folder, "route")
    violations = read_violations(paths)
    layout = extract(folder, paths)
    say(f"{layout['cells']} cells, standard-cell area {layout['cell_area_um2']:.1f} um2 in a core of "
        f"{layout['core_area_um2']:.1f} um2")
    slacks = worst_slacks({corner: time_corner(folder, corner, layout) for corner in CORNERS})
    return {"route_violations": violations, **slacks, **layout}


def global_routed(folder):
    """The logic through global routing, its netlist and the parasitics estimated from the global routes.

    The power bench takes this in place of the routed layout, because the detailed router, which costs most of
    the flow, changes wires and not cells."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = orfs(folder, "grt")
    if read_overflow(paths):
        fail("global routing left overflows, so its routes give no parasitics")
    layout = extract(folder, paths, "5_1_grt.odb", "global_routing")
    say(f"{layout['cells']} cells after global routing, standard-cell area {layout['cell_area_um2']:.1f} um2")
    return layout


def main():
    parser = argparse.ArgumentParser(description="The logic through the stock OpenROAD flow, timed at slow and fast.")
    parser.add_argument("--out", help="run folder (default build/flow)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "flow").resolve()
    say(f"run folder {folder}; clocks ref_clk {REF_PERIOD_NS} ns and fb_clk {FB_PERIOD_NS} ns, 5% derate")
    found = run_flow(folder)
    if "stopped" in found:
        say(f"the flow stopped after {found['stopped']}, because {found['why']}. Detailed routing did not run, "
            f"and only the failing figures are printed for the unfinished layout")
    else:
        say(f"worst setup at {found['setup_corner']}, worst hold at {found['hold_corner']}")
    say(f"CPU seconds {cpu_seconds():.0f}")
    for name, form in (("route_violations", "{}"), ("setup_slack_ns", "{:.4f}"), ("hold_slack_ns", "{:.4f}")):
        if name in found:
            print(f"{name} = {form.format(found[name])}")


if __name__ == "__main__":
    main()
