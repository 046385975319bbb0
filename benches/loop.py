#!/usr/bin/env python3
"""ravspread transistor loop bench."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import edges, ngrun  # noqa: E402
from model.loop import FILTER_C1, FILTER_C2  # noqa: E402

BENCHES = ngrun.ROOT / "benches"
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIO = 12
TARGET = REFERENCE * RATIO
KIT = []
UNIT = 3.44e-6
GAIN_PRODUCT = 27.5e-6 * 1.35e9
LEAD = 100e-12
CYCLES = 10
AIM_PPM = 200
AIM_TRIES = 3
RING_STEPS = [5e-12, 4e-12, 3e-12]
SOLVER = {"klu": True}
HINT_RAW = "hint.raw"
HINT_SOLVER = {}
REPEATS = []
SETTLE_STEPS = [7e-12, 6e-12, 5e-12, 4e-12, 3e-12]
# Start ff at the caps that completed there. Its ring runs stopped at 5 and 4 ps and its settling run at 6 ps in
# every ff loop run so far, and each stopped attempt cost up to 300 CPU seconds. A 0.4 us ff settling run completed
# at 5 ps.
FIRST_STEP = {"ff": {"ring": 3e-12, "settle": 5e-12}}
SETTLE_STOP = 0.4e-6
WHOLE_STOP = 1.0e-6
LINE = {"rline": 1e3, "cline": 5e-15}
OPEN_REFERENCE = 1e-9
OPEN_FROM = 1.5e-9
OPEN_STOP = 5e-9
SETTLE_REFERENCE = 1e-9
EDGE_OFFSET = 5e-12
CHECK_MARGIN = 0.1e-9
SUPPLY_GUESS = 0.72
SUPPLY_TOLERANCE = 3e-3
OSDI = [ngrun.ROOT / "build" / "osdi" / f"{name}.osdi" for name in ("vco", "div")]


class BenchFailed(SystemExit):
    """A loop run that gave no usable result or failed its check."""


def fail(message):
    raise BenchFailed(f"loop: {message}")


def set_params(text, values):
    """The deck with each named .param line set to its value; a name the deck lacks is an error."""
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^\.param {re.escape(name)}=\S*[ \t]*$")
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"the deck has no single '.param {name}=' line")
        written = value if isinstance(value, str) else f"{value:.9g}"
        text = pattern.sub(f".param {name}={written}", text)
    return text


def without_klu(text):
    return re.sub(r"(?m)^(\.options\b.*?)\bklu\b ?", r"\1", text)


def hint_deck(text):
    """The deck cut to its operating point, which writes every vector to an ASCII raw file."""
    text = re.sub(r"(?m)^\.meas\b.*\n", "", text)
    text, runs = re.subn(r"(?m)^\.tran\b.*$", ".tran 1f 1f", text)
    text, blocks = re.subn(r"(?ms)^\.control\b.*?^\.endc\b",
                           f".control\nset filetype=ascii\nrun\nwrite {HINT_RAW}\n.endc", text)
    if runs != 1 or blocks != 1:
        raise ValueError("the deck has no single .tran line and .control block")
    return text


def first_point(raw):
    """Node voltages at the first point of an ASCII raw file, without the devices' internal nodes."""
    header, _, body = raw.partition("Values:")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+(\S+)\s*$", header.partition("Variables:")[2])
    words = body.split()
    if not names or len(words) < len(names) + 1:
        raise ValueError("the raw file holds no whole first point")
    voltages = {}
    for (name, kind), word in zip(names, words[1:]):
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and node and "#" not in node[1]:
            voltages[node[1]] = float(word)
    if not voltages:
        raise ValueError("the raw file holds no node voltage")
    return voltages


def with_nodesets(text, voltages):
    """The deck with a .nodeset for every node in voltages that its .ic and .nodeset lines leave free."""
    joined = text.replace("\n+", " ")
    given = {name.lower() for line in joined.split("\n") if re.match(r"\.(ic|nodeset)\b", line, re.I)
             for name in re.findall(r"v\(([^)]+)\)\s*=", line)}
    pairs = [f"v({node})={value:.6g}" for node, value in voltages.items() if node.lower() not in given]
    lines = "".join(".nodeset " + " ".join(pairs[index:index + 6]) + "\n" for index in range(0, len(pairs), 6))
    text, count = re.subn(r"(?m)^(?=\.options\b)", lambda match: lines, text, count=1)
    if count != 1:
        raise ValueError("the deck has no .options line")
    return text


def hinted(text, name, folder):
    """The KLU deck started from its operating point, found first with the default solver and then with KLU.

    The first Newton solve of these operating points meets a singular matrix at a device's internal node, and gmin
    stepping then fails in some decks with KLU and in others with the default solver. Given every node as a
    nodeset, KLU starts at the solution. A failed search costs more than a solved one, so the solver that solved
    the deck last is tried first."""
    solvers = [("the default solver", without_klu(text)), ("KLU", text)]
    solvers.sort(key=lambda solver: solver[0] != HINT_SOLVER.get(name))
    for solver, deck in solvers:
        (folder / HINT_RAW).unlink(missing_ok=True)
        try:
            ngrun.run(folder / f"hint_{name}", folder, text=hint_deck(deck))
        except ngrun.SimulationFailed as failure:
            retry_on_time_step(failure)
            print(f"loop: the operating point of {name} did not converge with {solver}", flush=True)
            continue
        HINT_SOLVER[name] = solver
        return with_nodesets(text, first_point((folder / HINT_RAW).read_text()))
    return text


def run_deck(name, folder, values, log_name=None):
    """Run benches/NAME in the folder with its params set; returns the log and the CPU seconds it took."""
    deck = BENCHES / name
    text = set_params(deck.read_text(), values)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if not SOLVER["klu"]:
        text = without_klu(text)
    elif re.search(r"(?m)^\.options\b.*\bklu\b", text) and re.search(r"(?m)^\.tran\b", text):
        text = hinted(text, name, folder)
    hint = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = ngrun.run(folder / (log_name or name), folder, text=text)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    counts = dict(re.findall(r"(?m)^(Transient iterations|Accepted timepoints|Rejected timepoints) = (\d+)", log))
    if counts:
        print(f"loop: {name} took {seconds:.0f} CPU seconds ({hint:.0f} for its operating point hint), "
              + ", ".join(f"{value} {key.lower()}" for key, value in counts.items()), flush=True)
    return log, seconds


def bits(prefix, value, width):
    return {f"{prefix}{bit}": value >> bit & 1 for bit in range(width)}


def oscillator(folder, band, vctrl):
    """Free-running frequency of the oscillator at one band and control voltage."""
    values = {**bits("band", band, 5), "vc": vctrl, "gear": 0}
    try:
        log, _ = run_deck("loop_preset.sp", folder, values)
    except ngrun.SimulationFailed as failure:
        retry_on_time_step(failure)
        print(f"loop: trapezoidal run stopped on the time step at band {band}, rerunning with Gear", flush=True)
        log, _ = run_deck("loop_preset.sp", folder, values | {"gear": 1})
    figures = ngrun.measures(log)
    if not {"t1", "t2"} <= set(figures) or not figures["t2"] > figures["t1"]:
        fail(f"the oscillator did not run at band {band}, vctrl {vctrl:.3f} V")
    return 12 / (figures["t2"] - figures["t1"])


def ring_bias(folder):
    """The filtered ring bias at the operating point, from the oscillator alone.

    The whole loop's operating point does not converge at every start unless this node is given."""
    log, _ = run_deck("loop_bias.sp", folder, {})
    value = ngrun.measures(log).get("vbp")
    if value is None:
        fail("the ring bias operating point gave no vbp")
    return value


def presets(folder, vdd):
    """Band, control voltage and pump code for 3.0 GHz, found as calibration would."""
    middle = vdd / 2
    low, high = 0, 31
    while low < high:
        band = (low + high + 1) // 2
        if oscillator(folder, band, middle) >= TARGET:
            low = band
        else:
            high = band - 1
    choices = {band: oscillator(folder, band, middle) for band in {low, min(low + 1, 31)}}
    band = min(choices, key=lambda key: abs(choices[key] - TARGET))
    print(f"loop: band {band} gives {choices[band] / 1e9:.4f} GHz at mid-window", flush=True)

    # solve for the control voltage by secant
    points = [(middle - 0.04, oscillator(folder, band, middle - 0.04)), (middle, choices[band]),
              (middle + 0.04, oscillator(folder, band, middle + 0.04))]
    for _ in range(3):
        (v0, f0), (v1, f1) = points[-2:]
        vctrl = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        vctrl = min(max(vctrl, 0.15), vdd - 0.15)
        points.append((vctrl, oscillator(folder, band, vctrl)))
        if abs(points[-1][1] / TARGET - 1) < 2e-4:
            break
    (v0, f0), (v1, f1) = points[-2:]
    gain = (f1 - f0) / (v1 - v0)
    code = min(max(round(GAIN_PRODUCT / gain / UNIT) - 4, 0), 7)
    print(f"loop: vctrl {points[-1][0]:.4f} V gives {points[-1][1] / 1e9:.4f} GHz, Kvco {gain / 1e9:.3f} GHz/V, "
          f"pump code {code}", flush=True)
    return band, points, code


def fit(points):
    """Quadratic of the oscillator frequency in vctrl, in the form the model's oscillator takes."""
    volts = np.array([point[0] for point in points])
    hertz = np.array([point[1] for point in points])
    centre = float(volts[-1])
    curve, slope, offset = np.polyfit(volts - centre, hertz, 2)
    return {"FCENTER": offset, "VCENTER": centre, "GAIN": slope / offset, "CURVE": curve / offset}


def fitted(shape, vctrl):
    """Frequency of the fitted curve at one control voltage."""
    offset = vctrl - shape["VCENTER"]
    return shape["FCENTER"] * (1 + shape["GAIN"] * offset + shape["CURVE"] * offset * offset)


def waveforms(folder):
    return edges.read_columns(folder / "loop.dat", ["ref", "fb", "out", "vctrl", "plate"])


def open_loop(folder, found, band, code, vctrl, vtop, vbp, step, line=None):
    """First divided edge, output frequency, ring supply and reference driver delay from the whole loop with the
    pump off."""
    values = {**bits("band", band, 5), **bits("icp", code, 3), "vbp0": vbp, "vtop0": vtop, "vctrl0": vctrl,
              "refstart": OPEN_REFERENCE, "step": step, **(line or LINE)}
    log, seconds = run_guarded("loop_open.sp", folder, values, step)
    supply = ngrun.measures(log).get("vtop")
    waves = waveforms(folder)
    vdd = found["vdd"]
    feedback = edges.crossings(*waves["fb"], vdd / 2)
    feedback = feedback[feedback > 0.2e-9]
    reference = edges.crossings(*waves["ref"], vdd / 2)
    if feedback.size == 0 or reference.size == 0 or supply is None:
        fail("the open-loop run gave no divided edge, no reference edge or no ring supply")
    output = edges.crossings(*waves["out"], vdd / 2)
    frequency = TARGET * (1 + 1e-6 * edges.frequency_ppm(output, OPEN_FROM, OPEN_STOP, TARGET))
    return {"first_edge": float(feedback[0]), "frequency": frequency, "vtop": supply,
            "delay": float(reference[0] - OPEN_REFERENCE), "cpu": seconds}


def aim(folder, found, band, code, shape, vctrl, vbp, step):
    """The control voltage that gives the target inside the whole loop, the ring supply there, and the fitted
    curve scaled to it.

    The ring inside the loop runs a little off the frequency that a separate oscillator deck or the fit gives,
    because its loads differ, so vctrl is corrected along the fitted curve and measured again with the pump off
    until the ring is within AIM_PPM of the target. Each run starts the ring supply where the last one ran it."""
    shape = dict(shape)
    vtop = SUPPLY_GUESS * found["vdd"]
    for _ in range(AIM_TRIES):
        opened = open_loop(folder, found, band, code, vctrl, vtop, vbp, step)
        inside = opened["frequency"]
        shape["FCENTER"] *= inside / fitted(shape, vctrl)
        print(f"loop: inside the loop the ring runs at {inside / 1e9:.5f} GHz at {vctrl:.4f} V "
              f"({(inside / TARGET - 1) * 1e6:+.0f} ppm), its supply at {opened['vtop']:.4f} V from {vtop:.4f} V",
              flush=True)
        started = abs(opened["vtop"] - vtop) < SUPPLY_TOLERANCE
        vtop = opened["vtop"]
        if abs(inside / TARGET - 1) < AIM_PPM * 1e-6:
            if started:
                return vctrl, vtop, shape, opened
            continue
        slope = shape["FCENTER"] * (shape["GAIN"] + 2 * shape["CURVE"] * (vctrl - shape["VCENTER"]))
        vctrl -= (inside - TARGET) / slope
    fail(f"the ring did not come within {AIM_PPM} ppm of {TARGET / 1e9:g} GHz in {AIM_TRIES} open-loop runs")


def build_logic(folder, band, code):
    """Compile the logic in manual mode with the preset codes as its reset values, so the loop starts with
    everything on and the pump running."""
    sources = sorted((ngrun.ROOT / "rtl").glob("*.sv")) + [ngrun.ROOT / "rtl" / "cosim" / "ravspread_cosim.sv"]
    command = ["iverilog", "-g2012", f"-DRESET_BAND={band}", f"-DRESET_ICP={code}", "-DRESET_MANUAL=1",
               "-DRESET_PUMP=1", "-o", str(folder / "logic.vvp"), *(str(path) for path in sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"the logic did not compile: {done.stderr.strip()[:400]}")


def phase_errors(reference, feedback, count=CYCLES):
    """Divided edge minus reference edge for the first count reference edges."""
    if reference.size < count:
        fail(f"the run gave {reference.size} reference edges, fewer than {count}")
    return [float(value) for value in edges.edge_differences(reference[:count], feedback)]


def retry_on_time_step(failure):
    """Let a run that stopped on the time step be repeated, and end the bench on any other failure."""
    if "timestep too small" not in str(failure).lower():
        raise failure


def repeat(text):
    """Say plainly that a run is repeated, and count it."""
    REPEATS.append(text)
    print(f"loop: REPEATED RUN: {text}", flush=True)


def run_guarded(name, folder, values, cap):
    """Run one loop deck with KLU, and once more with the default solver if it stops on the time step.

    The repeat is a guard only. A stop on the time step of the second run goes to the caller, which moves to the
    next shorter cap."""
    try:
        return run_deck(name, folder, values)
    except ngrun.SimulationFailed as failure:
        retry_on_time_step(failure)
    repeat(f"{name} stopped on the time step with KLU at the {cap * 1e12:g} ps cap and runs again without KLU")
    SOLVER["klu"] = False
    try:
        return run_deck(name, folder, values)
    finally:
        SOLVER["klu"] = True


def steps(found, run, caps):
    """The step caps to try in turn for one kind of run at this corner, longest first."""
    first = FIRST_STEP.get(found["process"], {}).get(run, caps[0])
    return [cap for cap in caps if cap <= first]


def settle(folder, found, band, code, shape, vctrl, stop):
    """The settling run: transistor bias, detector, pump and filter with the fitted oscillator and divider.

    The divided clock passes the same driver as the reference. The model's divided edge is placed LEAD plus
    EDGE_OFFSET after the start of the reference source's ramp. The offset is the half ramp of the source less
    the 5 ps by which the model's edge passes the driver more slowly (105 ps seen at the detector with 10 ps, tt)."""
    vdd = found["vdd"]
    values = {**bits("band", band, 5), **bits("icp", code, 3), **LINE, "stop": stop, "refstart": SETTLE_REFERENCE,
              "fcenter": shape["FCENTER"], "vcenter": shape["VCENTER"], "gain": shape["GAIN"],
              "curve": shape["CURVE"], "vctrl0": vctrl,
              "slip0": REFERENCE * (SETTLE_REFERENCE + EDGE_OFFSET + LEAD) - 1}
    print(f"loop: settling run of {stop * 1e6:.2f} us with the oscillator fitted at {shape['FCENTER'] / 1e9:.5f} GHz, "
          f"Kvco/f {shape['GAIN']:.3f} /V at {shape['VCENTER']:.4f} V, from {vctrl:.4f} V", flush=True)
    # repeat a run that stops at the next shorter step cap
    for step in steps(found, "settle", SETTLE_STEPS):
        try:
            _, seconds = run_guarded("loop_settle.sp", folder, values | {"maxstep": step}, step)
            break
        except ngrun.SimulationFailed as failure:
            retry_on_time_step(failure)
            repeat(f"the settling run stopped on the time step with its cap at {step * 1e12:g} ps and runs again at "
                   f"the next shorter cap")
    else:
        fail(f"the settling run stopped at every step cap of {[value * 1e12 for value in SETTLE_STEPS]} ps")
    print(f"loop: settling run took {seconds:.0f} CPU seconds", flush=True)
    waves = edges.read_columns(folder / "settle.dat", ["ref", "fb", "phase", "vctrl"])
    reference, feedback = edges.crossings(*waves["ref"], vdd / 2), edges.crossings(*waves["fb"], vdd / 2)
    error, signed = edges.lock_error(reference, feedback)
    ppm = edges.phase_ppm(*waves["phase"], reference[-51], reference[-1], TARGET)
    return {"lock_error": error, "signed": signed, "ppm": ppm, "errors": phase_errors(reference, feedback),
            "cpu": seconds, "vctrl_end": float(waves["vctrl"][1][-1])}


def check_cycles(folder, found, band, code, vctrl, vtop, vbp, opened, step):
    """Ten reference cycles on transistors alone, from the aimed vctrl with the reference LEAD early.

    The correction is the charge that the pump puts into the filter from the first reference edge on, read from
    C1 and C2 together, so that charge moving between them does not count."""
    vdd = found["vdd"]
    start = opened["first_edge"] - LEAD - opened["delay"]
    stop = opened["first_edge"] + CYCLES * PERIOD + CHECK_MARGIN
    values = {**bits("band", band, 5), **bits("icp", code, 3), **LINE, "vbp0": vbp, "vtop0": vtop, "vctrl0": vctrl,
              "refstart": start, "stop": stop, "step": step}
    _, seconds = run_guarded("loop_transistor.sp", folder, values, step)
    waves = waveforms(folder)
    feedback = edges.crossings(*waves["fb"], vdd / 2)
    feedback = feedback[feedback > 0.2e-9]
    output = edges.crossings(*waves["out"], vdd / 2)
    counts = [int(np.sum((output >= low) & (output < high))) for low, high in zip(feedback[:-1], feedback[1:])]
    reference = edges.crossings(*waves["ref"], vdd / 2)
    errors = phase_errors(reference, feedback)
    lag = float(np.mean(errors))
    charge = pump_charge(waves, start, found["cscale"])
    print(f"loop: transistor check of {CYCLES} cycles took {seconds:.0f} CPU seconds; output cycles per divided "
          f"cycle {counts}; mean divided-edge lag {lag * 1e12:+.2f} ps; the pump put {charge * 1e15:+.2f} fC into "
          f"the filter", flush=True)
    return {"counts": counts, "lag": lag, "charge": charge, "errors": errors, "cpu": seconds}


def pump_charge(waves, start, cscale):
    """Charge added to the filter from start to the end of the run."""
    plate_time, plate = waves["plate"]
    control_time, control = waves["vctrl"]
    c1, c2 = FILTER_C1 * cscale, FILTER_C2 * cscale
    return (c1 * (plate[-1] - np.interp(start, plate_time, plate))
            + c2 * (control[-1] - np.interp(start, control_time, control)))


def judge_check(counts, lag, charge):
    """Stop the bench on a miscount or a correction of the wrong sign."""
    if len(counts) < CYCLES or any(count != RATIO for count in counts):
        fail(f"the transistor check miscounted: {counts} output cycles per divided cycle, not {CYCLES} of {RATIO}")
    # A late divided edge must raise vctrl, and an early one lower it
    if lag * charge <= 0:
        fail(f"the transistor check corrected the wrong way: the pump put {charge * 1e15:+.2f} fC into the filter "
             f"with the divided edge {lag * 1e12:+.2f} ps late")


def prepare(folder, found, models=True):
    """Fill the run folder for the loop decks at the corner that found describes."""
    changes = {key: found[key] for key in ("vdd", "temp", "rscale", "cscale", "cwire") if key in found}
    missing = [path for path in OSDI if not path.exists()]
    if models and missing:
        fail(f"the behavioural oscillator and divider are not built ({missing[0]}); run make osdi")
    return ngrun.prepare(folder, found["name"], changes, extra_kit=KIT, osdi=OSDI if models else [])


def transistor_runs(folder, found, band, code, shape, vctrl):
    """Aim, settling run and ten-cycle transistor run at one corner from a fitted band.

    shape is the fitted curve of the band at this corner (FCENTER, VCENTER, GAIN, CURVE, as fit gives) and vctrl
    the fitted control voltage for the target. The runs work in folder/loop. A simulation failure, a miscount or a
    correction of the wrong sign stops the bench."""
    folder = Path(folder) / "loop"
    found = prepare(folder, found)
    build_logic(folder, band, code)

    # aim the start inside the loop and run the ten cycles, both at one step
    # The ring's frequency depends on the step, so a run that stops is repeated
    # from the aim at the next shorter step.
    vbp = ring_bias(folder)
    fitted_shape, fitted_vctrl = shape, vctrl
    for step in steps(found, "ring", RING_STEPS):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            vctrl, vtop, shape, opened = aim(folder, found, band, code, fitted_shape, fitted_vctrl, vbp, step)
            aim_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            print(f"loop: aimed at {vctrl:.4f} V in {aim_seconds:.0f} CPU seconds with {step * 1e12:g} ps steps; "
                  f"first divided edge {opened['first_edge'] * 1e9:.4f} ns, reference driver delay "
                  f"{opened['delay'] * 1e12:.1f} ps", flush=True)
            checked = check_cycles(folder, found, band, code, vctrl, vtop, vbp, opened, step)
            break
        except ngrun.SimulationFailed as failure:
            retry_on_time_step(failure)
            repeat(f"the ring runs stopped on the time step at {step * 1e12:g} ps steps and run again from the aim at "
                   f"the next shorter step")
    else:
        fail(f"the ring runs stopped at every step of {[value * 1e12 for value in RING_STEPS]} ps")
    judge_check(checked["counts"], checked["lag"], checked["charge"])

    settled = settle(folder, found, band, code, shape, vctrl, SETTLE_STOP)
    if REPEATS:
        print(f"loop: {len(REPEATS)} run(s) were repeated: " + "; ".join(REPEATS), flush=True)
    else:
        print("loop: every run completed on its first attempt", flush=True)
    print("loop: phase error per cycle, transistor run (ps): "
          + " ".join(f"{value * 1e12:+.1f}" for value in checked["errors"]), flush=True)
    print("loop: phase error per cycle, settling run (ps): "
          + " ".join(f"{value * 1e12:+.1f}" for value in settled["errors"]), flush=True)
    return {"lock_error_ps": settled["lock_error"] * 1e12, "lock_ppm": abs(settled["ppm"]),
            "settle_cpu_s": settled["cpu"], "check_cpu_s": checked["cpu"], "aim_cpu_s": aim_seconds,
            "vctrl": vctrl, "shape": shape, "step_s": LEAD, "transistor_errors_s": checked["errors"],
            "settling_errors_s": settled["errors"], "code": code, "band": band}


def whole(folder, found, band, code, shape, vctrl, stop):
    """The whole loop on transistors from preset codes, the reference LEAD early."""
    build_logic(folder, band, code)
    vbp = ring_bias(folder)
    step = RING_STEPS[0]
    vctrl, vtop, shape, opened = aim(folder, found, band, code, shape, vctrl, vbp, step)
    start = opened["first_edge"] - LEAD - opened["delay"]
    print(f"loop: whole transistor run of {stop * 1e6:.2f} us, reference from {start * 1e9:.4f} ns", flush=True)
    values = {**bits("band", band, 5), **bits("icp", code, 3), **LINE, "vbp0": vbp, "vtop0": vtop, "vctrl0": vctrl,
              "refstart": start, "stop": stop, "step": step}
    _, seconds = run_deck("loop_transistor.sp", folder, values)
    print(f"loop: whole transistor run took {seconds:.0f} CPU seconds", flush=True)
    waves = waveforms(folder)
    vdd = found["vdd"]
    reference, feedback = edges.crossings(*waves["ref"], vdd / 2), edges.crossings(*waves["fb"], vdd / 2)
    error, signed = edges.lock_error(reference, feedback)
    ppm = edges.frequency_ppm(edges.crossings(*waves["out"], vdd / 2), reference[-51], reference[-1], TARGET)
    return error, signed, ppm


def main():
    parser = argparse.ArgumentParser(description="Close the loop on transistors and measure its lock.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, help="length of the whole run in seconds (default 1.0 us)")
    parser.add_argument("--whole", action="store_true", help="run the whole loop on transistors (hours of CPU)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ngrun.ROOT / "build" / ("loop-whole" if args.whole else "loop")
                  / args.corner)
    found = prepare(folder, ngrun.signoff_corner() or ngrun.corner(args.corner), models=not args.whole)
    print(f"loop: corner {found['name']}, {found['vdd']} V, {found['temp']} C, in {folder}", flush=True)

    band, points, code = presets(folder, found["vdd"])
    shape, vctrl = fit(points), points[-1][0]
    if args.whole:
        error, signed, ppm = whole(folder, found, band, code, shape, vctrl, args.stop or WHOLE_STOP)
        print(f"loop: whole transistor run, last 50 cycles: worst edge difference {signed * 1e12:+.2f} ps "
              f"(feedback minus reference), frequency {ppm:+.3f} ppm", flush=True)
        print(f"lock_error_ps = {error * 1e12:.4f}")
        print(f"lock_ppm = {abs(ppm):.4f}")
        return
    figures = transistor_runs(folder, found, band, code, shape, vctrl)
    print(f"loop: CPU seconds: aim {figures['aim_cpu_s']:.0f}, settling {figures['settle_cpu_s']:.0f}, "
          f"check {figures['check_cpu_s']:.0f}", flush=True)
    print(f"lock_error_ps = {figures['lock_error_ps']:.4f}")
    print(f"lock_ppm = {figures['lock_ppm']:.4f}")


if __name__ == "__main__":
    main()
