#!/usr/bin/env python3
"""Noise budget bench"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from benches import ngrun, runs  # noqa: E402
from model import bench as blocks  # noqa: E402
from model.loop import FILTER_C1, FILTER_C2, FILTER_R, REFERENCE_HZ, Loop  # noqa: E402

DECKS = ROOT / "benches"
OUTPUT_HZ = 3.0e9
RATIO = OUTPUT_HZ / REFERENCE_HZ
BAND_HZ = (10e3, 100e6)
BOLTZMANN = 1.380649e-23

# Kicks: each node in turn, every gap a little over four cycles so the kicks walk through the cycle
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
KICK_PHASES = 24
GAP_CYCLES = 4
CHECK_KICKS = 6
KICK_START = 3e-9
# The ring and its supply node settle from the operating point by 1.5 ns
CLEAN_FROM = 1.5e-9
# Crossings that each segment keeps: the last ones before the next kick, once the amplitude has settled
SEGMENT_CROSSINGS = 2
SETTLE_CYCLES = 1.5
# A kick just ahead of a crossing can move that crossing ahead of the kick, so the last crossing before a
# kick is kept only if it comes a tenth of a cycle before it
GUARD_CYCLES = 0.1
TREND_ORDER = 3
ISF_STEP = 2e-12
SENSE_STEP = 3e-12
SENSE_RUN = 4e-9
BIAS_PUSH = 1e-9
SUPPLY_PUSH = 10e-6

# Frozen points of the cycle for the stage noise
FREEZE_POINTS = 36
FLICKER_AT = 1e4

# Edge stages: name, subcircuit and its NMOS and PMOS, whose fins are read from the netlist
TAP = ("tap", "vco", "ntapn", "ntapp")
BUFFER_FIRST = ("buffer first stage", "outbuf", "nn1", "np1")
BUFFER_SECOND = ("buffer second stage", "outbuf", "nn2", "np2")
CLOCK_TREE_LOAD = 30e-15
# The divider's and detector's gates are mostly 2-fin inverters and latches. Each edge is taken as a chain of
# such stages at a fanout of four: the divider's output edge passes 8 from the ring's edge (first cell's clock
# buffer and flip-flop, the swallow path and the fb buffer), and each side of the detector 4 to its pump switch.
LOGIC_STAGE = ("2-fin inverter", None, 2, 2)
LOGIC_FANOUT = 4
DIVIDER_STAGES = 8
DETECTOR_STAGES = 8

# Allocation of the random jitter, ps rms
ALLOCATION = {"ring devices": 3.0, "ring bias (filtered)": 1.3, "pump and bias": 1.5, "filter resistor": 1.0,
              "divider and detector": 1.0, "buffer": 0.5}


class BudgetError(RuntimeError):
    pass


def say(text):
    print(f"budget: {text}", flush=True)


# Ring split at its supply node

ELEMENT_NODES = {"N": 4, "R": 2, "C": 2}
CORE_NODES = ("a1", "a2", "a3", "out")
CORE_PREFIXES = ("pl", "bandb", "bandr")
CORE_PORTS = "vdd vss vtop band0 band1 band2 band3 band4 a1 a2 a3 out"
CODE_PORTS = " ".join([f"trk{bit}" for bit in range(4)] + [f"tseg{segment}" for segment in range(15)])
HEAD_PORTS = "vdd vss vctrl vco_en ring_fast vtop vbp " + CODE_PORTS


def split_ring(cells):
    """The ring oscillator of the netlist as two subcircuits that meet at vtop: ring_core (stages, bank, tap) and
    ring_head (enable, bias, filter, V-to-I and supply heads). Every element keeps its line."""
    joined = re.sub(r"\n\+", " ", cells)
    found = re.search(r"(?ims)^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", joined)
    if not found:
        raise BudgetError("the netlist has no vco subcircuit")
    core, head, core_nodes, head_nodes = [], [], set(), set()
    for line in found[2].split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        count = ELEMENT_NODES.get(words[0][0].upper())
        if count is None or len(words) <= count:
            raise BudgetError(f"vco line not understood: {line.strip()}")
        nodes = [node.lower() for node in words[1:1 + count]]
        if any(node in CORE_NODES or node.startswith(CORE_PREFIXES) for node in nodes):
            core.append(line)
            core_nodes |= set(nodes)
        else:
            head.append(line)
            head_nodes |= set(nodes)
    shared = core_nodes & head_nodes
    if "vtop" not in shared or not shared <= {"vdd", "vss", "vtop"}:
        raise BudgetError(f"the ring's stages and heads share {sorted(shared)}, not only vdd, vss and vtop")
    if "vbp" not in head_nodes:
        raise BudgetError("the ring has no filtered bias node vbp")
    return (f".subckt ring_core {CORE_PORTS}\n" + "\n".join(core) + "\n.ends ring_core\n\n"
            f".subckt ring_head {HEAD_PORTS}\n" + "\n".join(head) + "\n.ends ring_head\n")


# Runs

def run_deck(folder, deck, values, outputs=(), quiet=False):
    """Run one deck with its params set; the named output files are removed first so none is read stale."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    text = blocks.with_params((DECKS / deck).read_text(), values, deck)
    before = blocks.child_cpu()
    try:
        log = ngrun.run(Path(deck), folder, text=text)
    except ngrun.SimulationFailed as failure:
        raise BudgetError(str(failure)) from None
    if not quiet:
        say(f"{deck}: {blocks.child_cpu() - before:.1f} CPU seconds")
    return log


def read_table(path, count):
    """Time and count columns of a wrdata file, which repeats the scale before every vector."""
    if not path.exists():
        raise BudgetError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise BudgetError(f"{path.name} holds no usable waveform")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_raw(path):
    """{vector: values} of an ASCII raw file with one real plot."""
    if not path.exists():
        raise BudgetError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(variables)]
        body = lines.index("Values:") + 1
        numbers = " ".join(lines[body:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BudgetError(f"{path.name} is not an ASCII raw file") from None
    # Every point starts with its index, then one value a vector
    if len(numbers) != points * (variables + 1) or points < 2:
        raise BudgetError(f"{path.name} holds {len(numbers)} numbers for {points} points of {variables} vectors")
    table = np.array([float(value) for value in numbers]).reshape(points, variables + 1)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name.lower(), table[:, index])
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BudgetError(f"{path.name} has no noise spectrum")
    return vectors


def device_spectra(vectors):
    """{device: (total, flicker)} output noise PSD of every device in a noise run's per-device summary."""
    devices = {}
    for name, values in vectors.items():
        found = re.fullmatch(r"onoise_([a-z]\.[\w.]+?)(_1overf)?", name)
        if not found or name.startswith("onoise_total"):
            continue
        entry = devices.setdefault(found[1], [None, None])
        entry[1 if found[2] else 0] = values ** 2
    spectra = {}
    for device, (total, flicker) in devices.items():
        if total is None:
            continue
        spectra[device] = (total, flicker if flicker is not None else np.zeros_like(total))
    if not spectra:
        raise BudgetError("the noise run listed no device contributions")
    return spectra


def at_frequency(frequency, values, target):
    """Log-log interpolation of a PSD at one frequency inside the swept range."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BudgetError(f"{target:.3g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(np.maximum(values, 1e-300)))))


def split_noise(vectors, white_at, flicker_at=FLICKER_AT):
    """{device: (white PSD at white_at, flicker PSD times frequency at flicker_at)} of one noise run."""
    frequency = vectors["frequency"]
    found = {}
    for device, (total, flicker) in device_spectra(vectors).items():
        fl = at_frequency(frequency, flicker, flicker_at) * flicker_at if flicker.any() else 0.0
        white = at_frequency(frequency, np.maximum(total - flicker, 0.0), white_at)
        found[device] = (white, fl)
    return found


# Impulse sensitivity

def rising(time_axis, value, level):
    return blocks.rising(time_axis, value, level)


def kick_plan(period, phases=KICK_PHASES, check=CHECK_KICKS, start=KICK_START, charge=KICK_CHARGE):
    """Deck values and the list of kicks (centre time, node, charge) for a ring of the given period."""
    gap = (GAP_CYCLES + 1 / (3 * phases)) * period
    centre = (KICK_WIDTH + KICK_EDGE) / 2
    kicks = []
    for index in range(3 * phases):
        kicks.append((start + index * gap + centre, f"a{index % 3 + 1}", charge))
    check_start = start + 3 * phases * gap
    for index in range(check):
        kicks.append((check_start + index * gap + centre, "a1", 2 * charge))
    stop = check_start + check * gap + 0.5 * gap
    values = {"charge": charge, "width": KICK_WIDTH, "edge": KICK_EDGE, "start": start, "gap": gap,
              "kicks": phases, "check_kicks": check, "tstop": stop}
    return values, kicks


def phase_shifts(edges, kicks, clean_from, settle_cycles=SETTLE_CYCLES, keep=SEGMENT_CROSSINGS, order=TREND_ORDER):
    """Phase of each kick in its cycle and the phase shift that it left, from rising crossing times.

    The settled crossings of every stretch between kicks are fitted at once as an offset of their own plus a
    common slow trend, a polynomial in the crossing count, so that a slow drift of the period is not read as
    a shift. The shift is the step in offset at the kick, and an earlier crossing is a phase advance. The
    phase is the kick's time after the reference crossing before it, as a share of that cycle. Returns the
    median period, and for each kick its phase in [0, 1) and its shift in rad."""
    edges = np.asarray(edges, dtype=float)
    times = np.array([kick[0] for kick in kicks], dtype=float)
    if edges.size < 10 or times.size == 0:
        raise BudgetError("too few crossings or kicks for the impulse sensitivity")
    if np.any(np.diff(times) <= 0):
        raise BudgetError("the kicks are not in time order")
    bounds = np.concatenate([[clean_from], times, [edges[-1] + 1e-15]])
    spans = [np.nonzero((edges > begin) & (edges < end))[0] for begin, end in zip(bounds[:-1], bounds[1:])]
    if spans[0].size < 3:
        raise BudgetError("no clean cycles before the first kick")
    period = float(np.median(np.diff(edges[spans[0]])))

    # Settled crossings of every stretch
    rows, stretch = [], []
    for index, span in enumerate(spans):
        settled = span[edges[span] < bounds[index + 1] - GUARD_CYCLES * period]
        if index > 0:
            settled = settled[edges[settled] > bounds[index] + settle_cycles * period]
        if settled.size < keep:
            raise BudgetError(f"the stretch after kick {index} holds {settled.size} settled crossings, "
                              f"fewer than {keep}")
        used = settled if index == 0 else settled[-keep:]
        rows += list(used)
        stretch += [index] * used.size
    rows, stretch = np.array(rows), np.array(stretch)

    # Fit offsets and the common trend to what the median period leaves, which keeps the fit well conditioned
    scale = max(float(edges.size), 1.0)
    residue = edges - np.arange(edges.size) * period
    powers = np.column_stack([(rows / scale) ** power for power in range(1, order + 1)])
    offsets = np.zeros((rows.size, len(spans)))
    offsets[np.arange(rows.size), stretch] = 1.0
    design = np.hstack([offsets, powers])
    solution, *_ = np.linalg.lstsq(design, residue[rows], rcond=None)
    intercepts, trend = solution[:len(spans)], solution[len(spans):]
    if np.max(np.abs(design @ solution - residue[rows])) > 0.01 * period:
        raise BudgetError("the settled crossings do not follow one trend")

    def reference(index, count):
        return (intercepts[index] + count * period
                + sum(value * (count / scale) ** (power + 1) for power, value in enumerate(trend)))

    phases, shifts = [], []
    for index, time in enumerate(times):
        count = np.arange(edges.size + 1, dtype=float)
        before = reference(index, count)
        below = int(np.searchsorted(before, time)) - 1
        if below < 0 or below + 1 >= count.size:
            raise BudgetError(f"kick {index} lies outside the crossings")
        cycle = before[below + 1] - before[below]
        phases.append((time - before[below]) / cycle)
        shifts.append(-2 * math.pi * (intercepts[index + 1] - intercepts[index]) / cycle)
    return period, np.mod(np.array(phases), 1.0), np.array(shifts)


def isf_table(phases, shifts, kicks, node):
    """Phases (sorted) and Gamma in rad/C of the kicks on one node at the common charge."""
    charges = np.array([kick[2] for kick in kicks])
    nodes = np.array([kick[1] for kick in kicks])
    chosen = nodes == node
    if not chosen.any():
        raise BudgetError(f"no kick on {node}")
    smallest = charges[chosen].min()
    chosen &= np.isclose(charges, smallest, rtol=1e-6, atol=0.0)
    order = np.argsort(phases[chosen])
    return phases[chosen][order], shifts[chosen][order] / smallest


def gamma_at(table, phase):
    """Periodic linear interpolation of an ISF table at the given phases."""
    points, values = table
    if points.size < 4:
        raise BudgetError("the ISF table holds fewer than 4 phases")
    return np.interp(np.mod(phase, 1.0), points, values, period=1.0)


def linearity(table, phases, shifts, kicks, node="a1"):
    """Largest difference between the twice-size kicks' Gamma and the table's, as a share of the table's peak."""
    charges = np.array([kick[2] for kick in kicks])
    nodes = np.array([kick[1] for kick in kicks])
    base = charges[nodes == node].min()
    larger = (nodes == node) & (charges > 1.5 * base)
    if not larger.any():
        raise BudgetError("no larger kicks for the linearity check")
    measured = shifts[larger] / charges[larger]
    expected = gamma_at(table, phases[larger])
    return float(np.max(np.abs(measured - expected)) / np.max(np.abs(table[1])))


# Phase noise of the ring

def ring_phase_noise(frequency, gammas, white, flicker):
    """S_phi of the ring's free run, rad^2/Hz, from the ISF and the cyclostationary device noise.

    gammas[node] holds Gamma (rad/C) at the frozen phases, white[node] the summed white current PSD (A^2/Hz)
    into the node at those phases, and flicker[node][device] that device's flicker PSD times frequency
    (A^2) there. White sources of different devices add in power. Each device's flicker is one slow source
    whose size follows the cycle, so it enters through the mean of Gamma times its amplitude."""
    frequency = np.asarray(frequency, dtype=float)
    omega2 = (2 * math.pi * frequency) ** 2
    white_rate = sum(float(np.mean(gammas[node] ** 2 * white[node])) for node in gammas)
    flicker_rate = 0.0
    for node in gammas:
        for values in flicker[node].values():
            flicker_rate += float(np.mean(gammas[node] * np.sqrt(np.maximum(values, 0.0)))) ** 2
    return white_rate / omega2 + flicker_rate / frequency / omega2, white_rate, flicker_rate


# Edge jitter

def stage_jitter(white, current, load, vdd):
    """rms time jitter of one edge of a stage that charges its load with current and has white current noise
    (one-sided PSD) at its switching point: the noise charge over the time to reach half supply, over the
    current."""
    if min(white, current, load, vdd) <= 0:
        raise BudgetError("edge jitter needs positive noise, current, load and supply")
    crossing = load * vdd / 2 / current
    return math.sqrt(white / 2 * crossing) / current


def edge_phase_noise(frequency, jitter, rate, output=OUTPUT_HZ):
    """S_phi at the output of white edge jitter sampled once a period of rate, rad^2/Hz, flat to rate/2."""
    return np.full_like(np.asarray(frequency, dtype=float), (2 * math.pi * output * jitter) ** 2 * 2 / rate)


# Loop shaping and integration

def filter_noise_gain(loop, frequency):
    """vctrl per volt of noise in series with the filter resistor, pump open."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    total = loop.c1 + loop.c2
    return loop.c1 / total / (1 + s * loop.r * loop.c1 * loop.c2 / total)


def shaped(loop, frequency):
    """|H|^2 and |1 - H|^2 of the loop."""
    closed = loop.closed_loop(frequency)
    return np.abs(closed) ** 2, np.abs(1 - closed) ** 2


def jitter_ps(frequency, phase_noise, band=BAND_HZ, output=OUTPUT_HZ):
    """rms jitter in ps of a one-sided S_phi (rad^2/Hz) integrated over the band, trapezoids in log f."""
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.shape != phase_noise.shape or frequency.size < 2:
        raise BudgetError("frequency and phase noise differ in length")
    if not (np.all(np.isfinite(phase_noise)) and np.all(phase_noise >= 0)):
        raise BudgetError("the phase noise holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise BudgetError("the frequencies do not rise")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise BudgetError("the phase noise does not cover the band")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, s = frequency[inside], phase_noise[inside]
    area = float(np.sum(0.5 * (f[1:] * s[1:] + f[:-1] * s[:-1]) * np.diff(np.log(f))))
    return math.sqrt(area) / (2 * math.pi * output) * 1e12


def grid(points_per_decade=50):
    low, high = BAND_HZ
    count = int(round(math.log10(high / low) * points_per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# Bench

def measure_loop(folder, found):
    """Band, code, lock point, Kvco and pump current at 3.0 GHz after trim, from the corner's block benches."""
    fit, _ = blocks.measure_oscillator(folder, found)
    pump = blocks.measure_pump(folder, found)
    detector = blocks.measure_detector(folder)
    point = blocks.operating_point(fit, found["vdd"], OUTPUT_HZ)
    code = point["code"]
    icp = 0.5 * (pump["up"][code] + pump["dn"][code])
    pulse = 0.5 * (detector["pulse_up"] + detector["pulse_dn"])
    loop = Loop(icp=icp, kvco=point["kvco"], ratio=RATIO, r=FILTER_R * found["rscale"],
                c1=FILTER_C1 * found["cscale"], c2=FILTER_C2 * found["cscale"], delay=0.5 / REFERENCE_HZ)
    say(f"3.0 GHz after trim: band {point['band']}, code {code}, lock at {point['vctrl']:.4f} V, "
        f"Kvco {point['kvco'] / 1e9:.3f} GHz/V, Icp {icp * 1e6:.2f} uA, reset pulse {pulse * 1e12:.1f} ps")
    say(f"loop at {found['name']} after trim: bandwidth {loop.bandwidth() / 1e6:.2f} MHz, peaking {loop.peaking_db():.2f} dB")
    return point, icp, pulse, loop


def measure_isf(folder, found, point, frequency):
    vdd = found["vdd"]
    values, kicks = kick_plan(1 / frequency)
    values.update({"band": point["band"], "vctrl": point["vctrl"], "tmax": ISF_STEP})
    run_deck(folder, "budget_isf.sp", values, outputs=["isf.txt"])
    return analyse_isf(folder, vdd, kicks)


def analyse_isf(folder, vdd, kicks):
    time_axis, (out, a1, a2, a3, vtop, _) = read_table(folder / "isf.txt", 6)
    edges = rising(time_axis, out, vdd / 2)
    period, phases, shifts = phase_shifts(edges, kicks, CLEAN_FROM)
    say(f"ring at {1 / period / 1e9:.4f} GHz in the kick run, {len(kicks)} kicks")
    tables = {node: isf_table(phases, shifts, kicks, node) for node in ("a1", "a2", "a3")}
    for node, (where, gamma) in tables.items():
        peak = np.max(np.abs(gamma))
        say(f"ISF {node}: {where.size} phases, peak {peak:.3g} rad/C, mean {np.mean(gamma):+.3g} rad/C, "
            f"rms {np.sqrt(np.mean(gamma ** 2)):.3g} rad/C")
    spread = linearity(tables["a1"], phases, shifts, kicks)
    say(f"ISF linearity: kicks of {2 * KICK_CHARGE * 1e15:.0f} fC differ from {KICK_CHARGE * 1e15:.0f} fC by at most "
        f"{spread:.1%} of the peak")
    if spread > 0.1:
        raise BudgetError(f"the kicks are not linear: twice the charge moves Gamma by {spread:.1%} of its peak")

    # Freeze the last clean cycle before the kicks
    clean = edges[edges < kicks[0][0]]
    if clean.size < 2:
        raise BudgetError("no clean cycle before the first kick")
    freeze = (np.arange(FREEZE_POINTS) + 0.5) / FREEZE_POINTS
    at = clean[-2] + freeze * (clean[-1] - clean[-2])
    states = {name: np.interp(at, time_axis, wave) for name, wave in (("a1", a1), ("a2", a2), ("a3", a3),
                                                                      ("vtop", vtop))}
    gammas = {node: gamma_at(tables[node], freeze) for node in tables}
    return period, tables, freeze, states, gammas, float(np.mean(vtop[time_axis > CLEAN_FROM]))


def measure_stage_noise(folder, point, states):
    white = {node: np.zeros(FREEZE_POINTS) for node in ("a1", "a2", "a3")}
    flicker = {node: {} for node in white}
    before = blocks.child_cpu()
    for index in range(FREEZE_POINTS):
        values = {"band": point["band"], "va1": states["a1"][index], "va2": states["a2"][index],
                  "va3": states["a3"][index], "vvtop": states["vtop"][index]}
        run_deck(folder, "budget_ring_noise.sp", values, outputs=[f"noise_{node}.raw" for node in white], quiet=True)
        for node in white:
            parts = split_noise(read_raw(folder / f"noise_{node}.raw"), OUTPUT_HZ)
            white[node][index] = sum(part[0] for part in parts.values())
            for device, (_, fl) in parts.items():
                flicker[node].setdefault(device, np.zeros(FREEZE_POINTS))[index] = fl
    say(f"budget_ring_noise.sp at {FREEZE_POINTS} frozen points: {blocks.child_cpu() - before:.1f} CPU seconds")
    return white, flicker


def frequency_of(path, vdd):
    time_axis, (out, vbp, vtop) = read_table(path, 3)
    edges = rising(time_axis, out, vdd / 2)
    edges = edges[edges > SENSE_RUN / 2]
    if edges.size < 4:
        raise BudgetError(f"{path.name} shows too few cycles")
    return (edges.size - 1) / (edges[-1] - edges[0]), float(np.mean(vbp[-50:])), float(np.mean(vtop[-200:]))


def measure_sensitivities(folder, found, point):
    vdd = found["vdd"]
    run_deck(folder, "budget_sense.sp", {"band": point["band"], "vctrl": point["vctrl"], "bias_push": BIAS_PUSH,
                                         "supply_push": SUPPLY_PUSH, "tmax": SENSE_STEP, "tstop": SENSE_RUN},
             outputs=["sense_none.txt", "sense_bias.txt", "sense_supply.txt"])
    base, vbp0, _ = frequency_of(folder / "sense_none.txt", vdd)
    biased, vbp1, _ = frequency_of(folder / "sense_bias.txt", vdd)
    supplied, _, _ = frequency_of(folder / "sense_supply.txt", vdd)
    if abs(vbp1 - vbp0) < 1e-4:
        raise BudgetError(f"the bias push moved vbp by {(vbp1 - vbp0) * 1e3:.3f} mV only")
    per_volt = (biased - base) / (vbp1 - vbp0)
    per_amp = (supplied - base) / SUPPLY_PUSH
    say(f"ring at {base / 1e9:.4f} GHz; sensitivities {per_volt / 1e9:+.3f} GHz/V at vbp "
        f"({(vbp1 - vbp0) * 1e3:+.2f} mV push), {per_amp * 1e-6 / 1e6:+.3f} MHz/uA into vtop")
    return base, per_volt, per_amp


# Devices of the ring's bias reference ahead of its filter, and of the tracking DAC among them
DAC_DEVICES = ("nfix", "nbit", "nseg", "ntsw")
BIAS_DEVICES = ("nref", "rfilt", "nbypass", "npower", "ntie") + DAC_DEVICES


def measure_supply_noise(folder, point, vtop):
    """Noise of the ring's supply current from the heads, of the filtered bias, and of the tracking DAC's share of
    the filtered bias, each as (frequency, PSD)."""
    run_deck(folder, "budget_head_noise.sp", {"vctrl": point["vctrl"], "vvtop": vtop},
             outputs=["noise_supply.raw", "noise_bias.raw"])
    supply = read_raw(folder / "noise_supply.raw")
    bias = read_raw(folder / "noise_bias.raw")
    return head_groups(supply, bias)


def head_groups(supply, bias):
    def group(vectors, kinds, inside):
        parts = device_spectra(vectors)
        chosen = [total for device, (total, _) in parts.items()
                  if (device.split(".")[-1].startswith(kinds)) == inside]
        if not chosen:
            raise BudgetError("a device group of the ring's heads is empty")
        return vectors["frequency"], sum(chosen)

    # Take the DAC apart by its own names, so a renamed DAC stops the bench rather than leaving the bias group
    names = [device.split(".")[-1] for device in device_spectra(bias)]
    missing = [kind for kind in DAC_DEVICES if not any(name.startswith(kind) for name in names)]
    if missing:
        raise BudgetError(f"the ring bias noise has no tracking DAC devices named {', '.join(missing)}")
    return group(supply, BIAS_DEVICES, False), group(bias, BIAS_DEVICES, True), group(bias, DAC_DEVICES, True)


def fins(cells, subckt, device):
    """nfin of one device of a subcircuit in the netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{subckt}\b.*?^\.ends\b", cells)
    line = re.search(rf"(?im)^{device}\s[^\n]*?\bnfin=(\d+)", found[0]) if found else None
    if not line:
        raise BudgetError(f"{subckt} has no device {device} with nfin")
    return int(line[1])


def weaker_drive(figures):
    """The smaller of a stage's rise and fall currents, which sets its slower edge."""
    rise, fall = figures["rise_current"], figures["fall_current"]
    if not (rise > 0 and fall > 0):
        raise BudgetError(f"a stage drives {rise:.3g} A up and {fall:.3g} A down")
    return min(rise, fall)


def measure_edges(folder, found):
    """rms jitter of one edge of each named stage and its input capacitance."""
    cells = (folder / "cells.spice").read_text()
    result = {}
    for name, subckt, first, second in (TAP, BUFFER_FIRST, BUFFER_SECOND, LOGIC_STAGE):
        nfin_n, nfin_p = (first, second) if subckt is None else (fins(cells, subckt, first), fins(cells, subckt, second))
        log = run_deck(folder, "budget_edges.sp", {"nfin_n": nfin_n, "nfin_p": nfin_p}, outputs=["noise_edge.raw"])
        figures = ngrun.measures(log)
        missing = [key for key in ("input_cap", "rise_current", "fall_current") if key not in figures]
        if missing:
            raise BudgetError(f"budget_edges.sp measured no {', '.join(missing)}")
        vectors = read_raw(folder / "noise_edge.raw")
        white = at_frequency(vectors["frequency"], vectors["onoise_spectrum"] ** 2, OUTPUT_HZ)
        result[name] = {"white": white, "cin": figures["input_cap"], "current": weaker_drive(figures)}
    cwire = found["cwire"]
    loads = {TAP[0]: result[BUFFER_FIRST[0]]["cin"] + cwire,
             BUFFER_FIRST[0]: result[BUFFER_SECOND[0]]["cin"] + cwire,
             BUFFER_SECOND[0]: CLOCK_TREE_LOAD + cwire,
             LOGIC_STAGE[0]: LOGIC_FANOUT * result[LOGIC_STAGE[0]]["cin"] + cwire}
    for name, entry in result.items():
        entry["load"] = loads[name]
        entry["jitter"] = stage_jitter(entry["white"], entry["current"], entry["load"], found["vdd"])
        say(f"edge of the {name}: {entry['jitter'] * 1e15:.2f} fs rms into {entry['load'] * 1e15:.1f} fF "
            f"at {entry['current'] * 1e6:.1f} uA")
    return result


def budget(args):
    given = ngrun.signoff_corner()
    name = given["name"] if given else args.corner
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "budget"
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "budget" / name
    folder = folder.resolve()
    found = ngrun.prepare(folder, name, extra_kit=["BUFx2_ASAP7_75t_L"])
    (folder / "ring.spice").write_text(split_ring((folder / "cells.spice").read_text()))
    vdd, kelvin = found["vdd"], found["temp"] + 273.15
    run_name = f"budget-{name}"
    say(f"run {run_name} at vdd={vdd} temp={found['temp']} rscale={found['rscale']} cscale={found['cscale']} "
        f"in {folder}")
    say("every figure below is an estimate from .noise at operating points and simulated sensitivities "
        "(schematic), not a noise transient")

    # Loop after trim
    point, icp, pulse, loop = measure_loop(folder, found)
    f = grid()
    closed, open_shaped = shaped(loop, f)

    # Ring stages, ISF and cyclostationary noise
    base, per_volt, per_amp = measure_sensitivities(folder, found, point)
    period, tables, freeze, states, gammas, vtop = measure_isf(folder, found, point, base)
    white, flicker = measure_stage_noise(folder, point, states)
    stage_free, white_rate, flicker_rate = ring_phase_noise(f, gammas, white, flicker)
    corner = flicker_rate / white_rate if white_rate > 0 else math.inf
    say(f"ring stages: white {white_rate:.3g} rad^2/s, flicker {flicker_rate:.3g} rad^2/s^2 "
        f"(1/f^3 corner {corner / 1e3:.1f} kHz); free-running L(1 MHz) "
        f"{10 * math.log10(np.interp(1e6, f, stage_free) / 2):.1f} dBc/Hz")

    # Ring heads and filtered bias
    (supply_f, supply_psd), (bias_f, bias_psd), (dac_f, dac_psd) = measure_supply_noise(folder, point, vtop)
    supply_free = per_amp ** 2 * np.exp(np.interp(np.log(f), np.log(supply_f), np.log(supply_psd))) / f ** 2
    bias_free = per_volt ** 2 * np.exp(np.interp(np.log(f), np.log(bias_f), np.log(bias_psd))) / f ** 2
    dac_free = per_volt ** 2 * np.exp(np.interp(np.log(f), np.log(dac_f), np.log(dac_psd))) / f ** 2

    # Pump and its bias, gated by the reset pulse
    run_deck(folder, "budget_pump_noise.sp", {"code": point["code"], "vctrl": point["vctrl"]},
             outputs=["noise_pump.raw"])
    pump_vectors = read_raw(folder / "noise_pump.raw")
    duty = pulse * REFERENCE_HZ
    pump_psd = {"pump": np.zeros(f.size), "pump bias": np.zeros(f.size)}
    for device, (total, fl) in device_spectra(pump_vectors).items():
        key = "pump bias" if device.split(".")[1] == "xb" else "pump"
        thermal = np.maximum(total - fl, 0.0)
        frequency = pump_vectors["frequency"]
        for part, weight in ((thermal, duty), (fl, duty ** 2)):
            pump_psd[key] += weight * np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(part, 1e-300))))
    to_output = (2 * math.pi * RATIO / icp) ** 2 * closed
    pump_out = {key: value * to_output for key, value in pump_psd.items()}

    # Filter resistor
    resistor = 4 * BOLTZMANN * kelvin * loop.r
    resistor_out = resistor * np.abs(filter_noise_gain(loop, f)) ** 2 * (loop.kvco / f) ** 2 * open_shaped

    # Divider, detector and buffer edges
    edges = measure_edges(folder, found)
    logic = edges[LOGIC_STAGE[0]]["jitter"]
    divider_jitter = math.sqrt(DIVIDER_STAGES) * logic
    detector_jitter = math.sqrt(DETECTOR_STAGES) * logic
    in_loop = edge_phase_noise(f, math.hypot(divider_jitter, detector_jitter), REFERENCE_HZ) * closed
    buffer_jitter = math.sqrt(sum(edges[stage[0]]["jitter"] ** 2 for stage in (TAP, BUFFER_FIRST, BUFFER_SECOND)))
    buffer_out = edge_phase_noise(f, buffer_jitter, OUTPUT_HZ)

    terms = {"ring devices": (stage_free + supply_free) * open_shaped,
             "ring bias (filtered)": bias_free * open_shaped,
             "pump and bias": pump_out["pump"] + pump_out["pump bias"],
             "filter resistor": resistor_out,
             "divider and detector": in_loop,
             "buffer": buffer_out}
    details = {"ring stages": stage_free * open_shaped, "ring supply heads": supply_free * open_shaped,
               "ring bias tracking DAC": dac_free * open_shaped,
               "pump": pump_out["pump"], "pump bias": pump_out["pump bias"]}
    total = sum(terms.values())
    figures = {key: jitter_ps(f, value) for key, value in terms.items()}
    parts = {key: jitter_ps(f, value) for key, value in details.items()}
    result = jitter_ps(f, total)

    say(f"integrated from {BAND_HZ[0] / 1e3:.0f} kHz to {BAND_HZ[1] / 1e6:.0f} MHz at {OUTPUT_HZ / 1e9:.1f} GHz, "
        f"spread off, N = {RATIO:.0f} (estimate)")
    for key, value in figures.items():
        say(f"term {key}: {value:.3f} ps rms (estimate; {ALLOCATION[key]:.1f} ps allocated)")
    for key, value in parts.items():
        say(f"  of which {key}: {value:.3f} ps rms (estimate)")
    rss = math.sqrt(sum(value ** 2 for value in ALLOCATION.values()))
    say(f"sum in power: {result:.3f} ps rms (estimate; {rss:.1f} ps allocated in all)")

    if args.plot:
        plot(f, terms, total, ROOT / "doc" / "plots" / "phase_noise_budget.png", run_name, result)
    return result


def plot(f, terms, total, path, run_name, result):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for key, value in terms.items():
        axis.semilogx(f, 10 * np.log10(np.maximum(value, 1e-30) / 2), label=key, linewidth=1.0)
    axis.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=1.8, label=f"total, {result:.2f} ps rms")
    axis.set_xlim(*BAND_HZ)
    axis.set_ylim(max(-200, 10 * math.log10(total.min() / 2) - 60), 10 * math.log10(total.max() / 2) + 10)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Estimated phase noise at 3.0 GHz, ss, spread off, N = 12\n"
                   f"schematic .noise and ISF, run {run_name}, commit {runs.head_commit()}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    say(f"plot written to {path.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the random jitter from .noise and the ring's ISF.")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", help="run folder (default build/budget/CORNER)")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/phase_noise_budget.png")
    args = parser.parse_args(argv)
    started = time.time()
    ledger = blocks.Ledger()
    try:
        result = budget(args)
    except (BudgetError, blocks.BenchError, ngrun.SimulationFailed, ValueError) as problem:
        say(f"FAILED: {problem}")
        return 1
    ledger.charge("all")
    print(f"estimated random jitter from device noise (schematic), {time.time() - started:.0f} s wall, "
          f"{ledger.parts['all']:.0f} s CPU")
    print(f"random_jitter_ps = {result:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
