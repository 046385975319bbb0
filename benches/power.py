#!/usr/bin/env python3
"""ravspread power bench."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import edges, loop, ngrun  # noqa: E402
from flow import run as flow  # noqa: E402
from model.loop import FILTER_C1, FILTER_C2, FILTER_R  # noqa: E402

ROOT = ngrun.ROOT
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIO = 12
TARGET = REFERENCE * RATIO
SPREAD_PCT = 0.5
UNIT = loop.UNIT

# The loop bench's preset search at tt (band 11 gives 2.9832 GHz at mid-window, vctrl 0.3604 V gives 3.0000 GHz,
# Kvco 1.613 GHz/V, pump code 3). One open-loop run checks the ring against them, because a search of its own
# costs about 80 CPU seconds a band here.
PRESETS = {"tt": {"band": 11, "vctrl": 0.3604, "code": 3, "kvco": 1.613e9}}
PRESET_PPM = 1000

STEP = 5e-12
OPEN_STOP = 3e-9
OPEN_FROM = 1.5e-9
FAST_START = 0.3e-9
FAST_PERIOD = 20e-12  # the deck's 50 GHz clock
# fast cycles for the writes after reset (4 waits, 2 ratio, 32 table, manual, control), the spread write, its
# start in the fb domain and at least 60 divided cycles of the profile, by which the modulator's third stage is busy
FAST_LOGIC_CYCLES = 150
HANDOVER_AFTER_EDGE = 3e-9
CYCLES = 3
STOP_MARGIN = 0.05e-9
MIN_POINTS_PER_CYCLE = 40

# block supplies of the IP, in the deck's order, and the bench's own supplies
BLOCKS = [("pump, bias and filter", "bias"), ("detector", "pfd"), ("ring", "ring"),
          ("output buffer and load", "outbuf"), ("divider", "div"), ("window comparators", "track")]
OUTSIDE = [("reference driver", "refdrv"), ("clock tree's first inverter", "tree")]
COLUMNS = ["ref", "fb", "clk_out", "vctrl"] + [name for _, name in BLOCKS + OUTSIDE]

LIBERTY = ["asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib", "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz", "asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_OA_LVT_TT_nldm_211120.lib.gz"]
ACTIVITY_CYCLES = 8064
ACTIVITY_SKIP = 200
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!$")
POWER_TOTAL = re.compile(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
ANNOTATED = re.compile(r"(?m)^power: (\S+) of (\S+) nets annotated$")
THROUGH_REGISTERS = re.compile(r"(?m)^power: (\S+) of them through the outputs of registers$")


class BenchFailed(SystemExit):
    """A power run that gave no usable figure."""


def fail(message):
    raise BenchFailed(f"power: {message}")


def say(message):
    print(f"power: {message}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Averages

def cycle_average(time, value, start, cycles, period=PERIOD):
    """Mean of a sampled waveform over a whole number of cycles from start, by the trapezoidal rule.

    The samples need not be evenly spaced. The window's ends are interpolated, and the record must cover the
    window with MIN_POINTS_PER_CYCLE samples a cycle or more."""
    if int(cycles) != cycles or cycles < 1:
        fail(f"an average needs a whole number of cycles, not {cycles}")
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        fail("an average needs matching time and value columns of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        fail("the record holds a sample that is not a number")
    if np.any(np.diff(time) < 0):
        fail("the record's time runs backwards")
    stop = start + cycles * period
    if not (np.isfinite(start) and time[0] <= start and time[-1] >= stop):
        fail(f"the record runs {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, short of the window "
             f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MIN_POINTS_PER_CYCLE * cycles:
        fail(f"the record holds {np.count_nonzero(inside)} samples in {cycles} cycles, fewer than "
             f"{MIN_POINTS_PER_CYCLE} a cycle")
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def supply_power(time, current, vdd, start, cycles, name):
    """Power in W that one supply source delivers, from ngspice's source current (positive into the + node)."""
    power = -vdd * cycle_average(time, current, start, cycles)
    if not power > 0:
        fail(f"the {name} supply delivers {power * 1e3:+.4f} mW; a block supply must deliver power, so the "
             f"current is read with the wrong sign or the block is not on its source")
    return power


def block_powers(record, vdd, start, cycles, blocks=BLOCKS):
    """{label: power in W} of each named supply in the record."""
    found = {}
    for label, name in blocks:
        if name not in record:
            fail(f"the record has no current of the {label} supply ({name})")
        found[label] = supply_power(*record[name], vdd, start, cycles, label)
    return found


def total_power(blocks, logic):
    """Analog blocks and logic in W; every part must be a positive number."""
    parts = {**blocks, "logic": logic}
    bad = [name for name, value in parts.items()
           if not (isinstance(value, float) and math.isfinite(value) and value > 0)]
    if bad or not blocks:
        fail(f"no usable power for {', '.join(bad) or 'the analog blocks'}")
    return sum(parts.values())


def report_total(text):
    """Total power in W from OpenSTA's report_power."""
    found = POWER_TOTAL.search(text)
    if found is None:
        fail("the OpenSTA report has no Total line")
    try:
        values = [float(word) for word in found.groups()]
    except ValueError:
        fail(f"the OpenSTA Total line is garbled: {found[0].strip()}")
    internal, switching, leakage, total = values
    if not (all(math.isfinite(value) and value >= 0 for value in values) and total > 0):
        fail(f"the OpenSTA Total line holds no usable power: {found[0].strip()}")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        fail(f"the OpenSTA Total line does not add up: {found[0].strip()}")
    return total


def annotated_nets(text):
    """Named signals of the activity found on the netlist, all named signals, and those found as registers."""
    found = ANNOTATED.search(text)
    registers = THROUGH_REGISTERS.search(text)
    if found is None or registers is None:
        fail("OpenSTA did not report the annotated nets and registers")
    try:
        annotated, named, through = int(found[1]), int(found[2]), int(registers[1])
    except ValueError:
        fail(f"OpenSTA's count of annotated nets is garbled: {found[0]} / {registers[0]}")
    if not 0 < annotated <= named:
        fail(f"OpenSTA annotated {annotated} of {named} named nets; the activity did not reach the netlist")
    if not 0 <= through <= annotated:
        fail(f"OpenSTA found {through} of {annotated} annotated signals as registers, more than it annotated")
    return annotated, named, through


# Loop run

def bits(prefix, value, width):
    return {f"{prefix}{bit}": value >> bit & 1 for bit in range(width)}


def profile_table(folder, found, code, kvco):
    """The precompensated table for +-0.5% at 3.0 GHz, from the nominal pump current of the code."""
    path = folder / "profile.hex"
    command = [sys.executable, "-m", "model.profile", "--spread", f"{SPREAD_PCT}", "--ratio", f"{RATIO}",
               "--icp", f"{(4 + code) * UNIT:.6g}", "--kvco", f"{kvco:.6g}", "--r", f"{FILTER_R * found['rscale']:.6g}",
               "--c1", f"{FILTER_C1 * found['cscale']:.6g}", "--c2", f"{FILTER_C2 * found['cscale']:.6g}",
               "--out", str(path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not path.exists():
        fail(f"model.profile failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    return path


def open_run(folder, found, preset, vbp):
    """First divided edge, reference driver delay, ring supply and ring frequency with the pump off."""
    vdd = found["vdd"]
    vtop = loop.SUPPLY_GUESS * vdd
    values = {**bits("band", preset["band"], 5), **bits("icp", preset["code"], 3), "vbp0": vbp, "vtop0": vtop,
              "vctrl0": preset["vctrl"], "refstart": loop.OPEN_REFERENCE, "step": STEP, "stop": OPEN_STOP,
              **loop.LINE}
    log, seconds = loop.run_deck("loop_open.sp", folder, values)
    supply = ngrun.measures(log).get("vtop")
    waves = loop.waveforms(folder)
    feedback = edges.crossings(*waves["fb"], vdd / 2)
    feedback = feedback[feedback > 0.2e-9]
    reference = edges.crossings(*waves["ref"], vdd / 2)
    output = edges.crossings(*waves["out"], vdd / 2)
    if feedback.size == 0 or reference.size == 0 or supply is None or output.size < 4:
        fail("the open-loop run gave no divided edge, reference edge, ring supply or output")
    ppm = edges.frequency_ppm(output, OPEN_FROM, OPEN_STOP, TARGET)
    return {"first_edge": float(feedback[0]), "delay": float(reference[0] - loop.OPEN_REFERENCE), "vtop": supply,
            "ppm": ppm, "cpu": seconds}


def schedule(first_edge, delay):
    """Reference start, handover and averaging window of the power run."""
    refstart = first_edge - delay
    handover = first_edge + HANDOVER_AFTER_EDGE
    fast = math.floor((handover - FAST_START) / FAST_PERIOD) - 1
    if fast < FAST_LOGIC_CYCLES:
        fail(f"a handover at {handover * 1e9:.3f} ns leaves the logic {fast} fast cycles, fewer than "
             f"{FAST_LOGIC_CYCLES}")
    start = refstart + PERIOD * math.ceil((handover - refstart) / PERIOD)
    return {"refstart": refstart, "handover": handover, "fastcycles": fast, "start": start,
            "stop": start + CYCLES * PERIOD + STOP_MARGIN}


def power_run(folder, found, preset, vbp, opened):
    """The whole loop on transistors with spread on; the record and the window start."""
    times = schedule(opened["first_edge"], opened["delay"])
    start, stop = times["start"], times["stop"]
    values = {**bits("band", preset["band"], 5), **bits("icp", preset["code"], 3), "vbp0": vbp,
              "vtop0": opened["vtop"], "vctrl0": preset["vctrl"], "refstart": times["refstart"],
              "handover": times["handover"], "faststart": FAST_START, "fastcycles": times["fastcycles"], "stop": stop,
              "step": STEP, **loop.LINE}
    say(f"power run of {stop * 1e9:.2f} ns, reference from {times['refstart'] * 1e9:.4f} ns, {times['fastcycles']} "
        f"fast logic cycles, logic handed to the loop's clocks at {times['handover'] * 1e9:.4f} ns, averaged over "
        f"{CYCLES} cycles from {start * 1e9:.4f} ns")
    log, seconds = run_power_deck(folder, values)
    if "ravspread_cosim: n_int=12 n_frac=0 spread=1" not in log:
        fail("the logic did not report its spread settings; see power.log")
    try:
        record = edges.read_columns(folder / "power.dat", COLUMNS)
    except ValueError as error:
        fail(str(error))
    return record, start, seconds


def run_power_deck(folder, values):
    """Run benches/power.sp with its params set; the log and the CPU seconds.

    This is ngrun.run with one exception. The Icarus shim reports a "time reversal" whenever ngspice backs up
    a rejected step to before the time that Icarus has reached by more than its 1 ps tick. The shim then goes on
    from its own time, so an input change reaches the logic that much late. A reversal shorter than the step cap
    is accepted and counted, and any other error line, a longer reversal or a non-zero exit fails."""
    text = loop.set_params((ngrun.ROOT / "benches" / "power.sp").read_text(), values)
    deck = folder / "power.sp"
    deck.write_text(text.replace("$ROOT", str(ngrun.ROOT)))
    before = cpu_seconds()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    seconds = cpu_seconds() - before
    log = done.stdout + done.stderr
    (folder / "power.log").write_text(log)
    if done.returncode != 0:
        fail(f"ngspice stopped with exit {done.returncode} on power.sp; see {folder / 'power.log'}")
    reversals = reversals_in(log, values["step"])
    counts = dict(re.findall(r"(?m)^(Accepted timepoints|Rejected timepoints) = (\d+)", log))
    say(f"power.sp took {seconds:.0f} CPU seconds, {counts.get('Accepted timepoints', 'unknown')} accepted and "
        f"{counts.get('Rejected timepoints', 'unknown')} rejected time points, {len(reversals)} time reversals of "
        f"the Icarus shim" + (f" (longest {max(reversals) * 1e12:.2f} ps)" if reversals else ""))
    return log, seconds


def reversals_in(log, step):
    """The backward jumps of the Icarus shim's time reversals in s; any other error line or a jump of a step or
    more fails."""
    reversals = []
    for line in log.split("\n"):
        found = REVERSAL.match(line.strip())
        if found:
            back = float(found[1]) - float(found[2])
            if not 0 < back < step:
                fail(f"a time reversal of {back * 1e12:.2f} ps, not under the {step * 1e12:g} ps step: {line.strip()}")
            reversals.append(back)
        elif ngrun.ERRORS.search(line) and "measure" not in line.lower():
            fail(f"ngspice reported an error on power.sp: {line.strip()}")
    return reversals


def modulus_counts(record, vdd, start, stop):
    """Output cycles in each divided cycle that starts inside the window."""
    feedback = edges.crossings(*record["fb"], vdd / 2)
    output = edges.crossings(*record["clk_out"], vdd / 2)
    feedback = feedback[(feedback >= start - PERIOD / 2) & (feedback <= stop + PERIOD / 2)]
    return [int(np.sum((output >= low) & (output < high))) for low, high in zip(feedback[:-1], feedback[1:])]


def judge_counts(counts):
    """Stop the bench unless every divided cycle holds a count that the modulator can give, and not all are 12."""
    if len(counts) < CYCLES - 1 or any(count < RATIO - 3 or count > RATIO + 4 for count in counts):
        fail(f"the divider counted {counts} output cycles per divided cycle in the window, not {CYCLES - 1} or more "
             f"counts of {RATIO - 3} to {RATIO + 4}")
    if all(count == RATIO for count in counts):
        fail(f"the modulator did not move the divider in the window ({counts})")


# Logic estimate

def liberty_files():
    folder = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
    files = [folder / name for name in LIBERTY]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        fail(f"the kit's Liberty files are missing: {', '.join(missing)}")
    return files


def run_tool(command, folder, log_name, env=None):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    text = done.stdout + done.stderr
    (folder / log_name).write_text(text)
    if done.returncode != 0:
        fail(f"{command[0]} failed (exit {done.returncode}); see {folder / log_name}")
    return text


def activity_run(folder):
    """VCD of the logic in the spread state, from Icarus."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "rtl" / "cosim" / "ravspread_cosim.sv"))
    bench = folder / "power_activity_tb.sv"
    bench.write_text(ACTIVITY_BENCH.format(skip=ACTIVITY_SKIP, cycles=ACTIVITY_CYCLES))
    image = folder / "activity.vvp"
    command = ["iverilog", "-g2012", "-DRESET_MANUAL=1", "-o", str(image), *sources, str(bench)]
    run_tool(command, folder, "activity_build.log")
    text = run_tool(["vvp", "-n", str(image), "+spread=1", "+spread_start=0", "+n_int=12", "+n_frac=0",
                     "+table=./profile.hex"], folder, "activity.log")
    if "power_activity: dump done" not in text:
        fail("the activity run did not finish its dump; see activity.log")
    return folder / "activity.vcd"


# Drive the co-simulation top as the loop does, and dump the core once the
# profile runs. The divided clock is held at 250 MHz here, a quarter cycle
# from the reference, because the modulus only moves its edges.
ACTIVITY_BENCH = """// power activity run
`timescale 1ps / 1ps
module power_activity_tb;
  reg ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b0;
  wire [21:0] dout;
  ravspread_cosim dut (.din({{rst_n, fb_clk, ref_clk}}), .dout(dout));
  always #2000 ref_clk = ~ref_clk;
  initial #1000 forever #2000 fb_clk = ~fb_clk;
  initial begin
    #10000 rst_n = 1'b1;
    #({skip} * 4000);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut.core);
    #({cycles} * 4000);
    $dumpoff;
    $display("power_activity: dump done, profile busy %0d", dut.core.profile.busy);
    $finish;
  end
endmodule
"""


def vcd_toggles(path, scope):
    """{net: (transitions, share of time high)} for every bit below scope in a VCD, and the dump's length in s.

    Names are joined with dots below scope, as a flattened netlist names them (profile.value[3])."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f"can't read the VCD {path}: {error}")
    header, _, body = text.partition("$enddefinitions")
    if not body:
        fail(f"{path} has no $enddefinitions")
    unit = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if unit is None:
        fail(f"{path} has no timescale")
    scale = int(unit[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit[2]]
    wanted = scope.split(".")
    path_now, signals = [], {}
    for token in re.finditer(r"\$scope\s+\w+\s+(\S+)\s+\$end|\$upscope\s+\$end|"
                             r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(\d+)(?::(\d+))?\])?\s+\$end", header):
        if token[1]:
            path_now.append(token[1])
        elif token[0].startswith("$upscope"):
            path_now.pop()
        elif path_now[:len(wanted)] == wanted:
            width, code, name = int(token[2]), token[3], ".".join(path_now[len(wanted):] + [token[4]])
            if width == 1:
                bits_named = [name]
            else:
                left = int(token[5]) if token[5] else width - 1
                right = int(token[6]) if token[6] else left - width + 1
                step = -1 if left >= right else 1
                bits_named = [f"{name}[{index}]" for index in range(left, right + step, step)]
            signals.setdefault(code, []).append(bits_named)
    if not signals:
        fail(f"{path} holds no signal below {scope}")

    # count the changes of each bit, and the time it spends high
    state, count, high, since = {}, {}, {}, {}
    now = start = None
    for line in body.split("\n"):
        line = line.strip()
        # Icarus marks every signal unknown at $dumpoff, which is no toggle
        if line.startswith("$dumpoff"):
            break
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:])
            start = now if start is None else start
            continue
        if line[0] in "bB":
            value, _, code = line[1:].partition(" ")
        else:
            value, code = line[0], line[1:]
        if code not in signals or now is None:
            continue
        width = len(signals[code][0])
        value = value.lower().rjust(width, "0" if value[0] in "01" else value[0])[-width:]
        old = state.get(code)
        if old is not None:
            held = now - since[code]
            for bit in range(width):
                key = (code, bit)
                if old[bit] != value[bit]:
                    count[key] = count.get(key, 0) + 1
                if old[bit] == "1":
                    high[key] = high.get(key, 0) + held
        since[code] = now
        state[code] = value
    if now is None or start is None or now <= start:
        fail(f"{path} has no time span")
    for code, value in state.items():
        for bit in range(len(value)):
            if value[bit] == "1":
                high[(code, bit)] = high.get((code, bit), 0) + now - since[code]
    toggles = {}
    for code, names in signals.items():
        for bits_named in names:
            for bit, name in enumerate(bits_named):
                toggles[name] = (count.get((code, bit), 0), high.get((code, bit), 0) / (now - start))
    return toggles, (now - start) * scale


def activity_script(toggles, length, period=PERIOD):
    """set_power_activity lines, one a net, in transitions a reference cycle; clock-like nets are left out."""
    cycles = length / period
    if not cycles >= 1:
        fail(f"the activity run lasts {length * 1e9:.1f} ns, less than a reference cycle")
    lines = []
    for name, (transitions, duty) in sorted(toggles.items()):
        activity = transitions / cycles
        if activity >= 1.5:
            continue
        lines.append(f"power_activity {{{name}}} {activity:.6g} {duty:.4f}")
    return "\n".join(lines) + "\n"


def logic_power(folder):
    """Power in W of the placed and routed logic at TT, with the clocks and the counted toggles of a spread run.

    The netlist is the flow's after global routing, with its clock tree, buffers and hold cells, and the parasitics
    are estimated from the global routes."""
    files = liberty_files()
    layout = flow.global_routed(folder / "flow")
    say(f"logic: placed and globally routed in {folder / 'flow'}, {layout['cells']} cells, "
        f"{layout['cell_area_um2']:.0f} um2 of cells in a core of {layout['core_area_um2']:.0f} um2")
    vcd = activity_run(folder)
    toggles, length = vcd_toggles(vcd, "power_activity_tb.dut.core")
    activity = folder / "activity.tcl"
    activity.write_text(activity_script(toggles, length))
    env = dict(os.environ, POWER_LIBERTY=" ".join(str(path) for path in files), POWER_NETLIST=str(layout["netlist"]),
               POWER_SPEF=str(layout["spef"]), POWER_ACTIVITY=str(activity), POWER_PERIOD_NS=f"{PERIOD * 1e9:g}")
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "power.tcl")], folder,
                    "sta.log", env)
    annotated, named, through = annotated_nets(text)
    say(f"logic: toggles counted over {length / PERIOD:.0f} reference cycles of the logic in Icarus with spread on, "
        f"{annotated} of {named} named signals found on the flow's netlist ({through} of them as the registers that "
        f"drive a renamed net); the other nets, among them those that the "
        f"flow added (buffers, hold cells, the clock tree), are propagated by OpenSTA from these and the clocks")
    return report_total(text), text


def main():
    parser = argparse.ArgumentParser(description="Power of the whole IP at 3.0 GHz with spread on.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/power/CORNER)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "power" / args.corner).resolve()
    found = loop.prepare(folder, ngrun.signoff_corner() or ngrun.corner(args.corner), models=False)
    say(f"corner {found['name']}, {found['vdd']} V, {found['temp']} C, in {folder}")
    preset = PRESETS.get(found["process"])
    if preset is None:
        fail(f"no preset band and control voltage for process {found['process']}; the bench runs at tt")

    # logic image and table
    loop.build_logic(folder, preset["band"], preset["code"])
    profile_table(folder, found, preset["code"], preset["kvco"])

    # logic from the flow's netlist, with the same table
    logic_dir = folder / "logic"
    logic_dir.mkdir(exist_ok=True)
    (logic_dir / "profile.hex").write_text((folder / "profile.hex").read_text())
    logic, _ = logic_power(logic_dir)

    # open loop from the preset
    vbp = loop.ring_bias(folder)
    opened = open_run(folder, found, preset, vbp)
    say(f"open loop: ring {opened['ppm']:+.0f} ppm from 3.0 GHz at {preset['vctrl']:.4f} V on band {preset['band']}, "
        f"its supply {opened['vtop']:.4f} V, first divided edge {opened['first_edge'] * 1e9:.4f} ns, "
        f"{opened['cpu']:.0f} CPU seconds")
    if abs(opened["ppm"]) > PRESET_PPM:
        fail(f"the preset ring runs {opened['ppm']:+.0f} ppm from 3.0 GHz, more than {PRESET_PPM}; "
             f"rerun the loop bench's preset search and update PRESETS")

    # whole loop with spread on
    record, start, seconds = power_run(folder, found, preset, vbp, opened)
    vdd = found["vdd"]
    stop = start + CYCLES * PERIOD
    counts = modulus_counts(record, vdd, start, stop)
    reference = edges.crossings(*record["ref"], vdd / 2)
    feedback = edges.crossings(*record["fb"], vdd / 2)
    window = reference[(reference >= start) & (reference <= stop)]
    errors = edges.edge_differences(window, feedback) if window.size else np.array([])
    say(f"output cycles per divided cycle {counts}; divided edge minus reference "
        + " ".join(f"{value * 1e12:+.0f}" for value in errors) + " ps")
    judge_counts(counts)
    blocks = block_powers(record, vdd, start, CYCLES)
    outside = block_powers(record, vdd, start, CYCLES, OUTSIDE)
    for cycle in range(CYCLES):
        each = block_powers(record, vdd, start + cycle * PERIOD, 1)
        say(f"cycle {cycle + 1}: " + ", ".join(f"{label} {value * 1e3:.3f}" for label, value in each.items()) + " mW")

    # figures by block, over the whole window
    for label, value in blocks.items():
        say(f"{label} {value * 1e3:.3f} mW (schematic)")
    say(f"logic {logic * 1e3:.3f} mW (estimate from the flow's netlist after global routing, with parasitics "
        f"estimated from the global routes, OpenSTA at TT)")
    say("the ring's supply carries the input charge of the output buffer and the divider, and the buffer's the "
        "clock-tree load")
    for label, value in outside.items():
        say(f"left out, outside the IP: {label} {value * 1e3:.3f} mW (schematic)")
    say("left out, outside the IP: the logic's bridges and line drivers (ideal sources of the testbench)")
    total = total_power(blocks, logic)
    say(f"CPU seconds {cpu_seconds():.0f} in all, {seconds:.0f} of them in the power run")
    print(f"total_mw = {total * 1e3:.4f}")


if __name__ == "__main__":
    main()
