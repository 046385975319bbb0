#!/usr/bin/env python3
"""Bring-up run"""

import argparse
import json
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngrun  # noqa: E402
from model import bench, spectrum  # noqa: E402

# Bus lines that the driver sets, as named in the deck, din[6] upwards
BUS_NODES = ["bsel", "bwrite", *(f"ba{bit}" for bit in range(7)), *(f"bd{bit}" for bit in range(16))]
READ_NODES = [f"rd{bit}" for bit in range(16)]
SAVED = " ".join(f"v({node})" for node in ["ophase", "freq", "held", "vctrl", "lockflag", "calfail", "b0", "b1", "b2",
                                            "b3", "b4", "c0", "c1", "c2", *READ_NODES])
RECORD = "phase.txt"
RECORD_KEYS = ("fout_hz", "programmed_hz", "spread_pct", "spread_start_s")
# The period is read between the crossings at a half and three halves of it, and the averaging window trims half a
# window off the record's end
MEASURE_CYCLES = math.ceil(1.5 * bench.PERIOD_CYCLES + bench.AVERAGE_WINDOW * bench.FREF)
OFF_TAIL_CYCLES = 2048
FIT_KEYS = {"corner": ("name", "vdd", "temp", "rscale", "cscale"), "fit": ("vcenter", "p", "g1", "g2"),
            "pump": ("vmid", "up", "dn", "up_shape", "dn_shape"), "detector": ("pulse_up", "pulse_dn")}


class BringupError(RuntimeError):
    pass


def say(text):
    print(f"bringup: {text}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Fitted blocks

def fit(corner, out):
    """Measure the blocks at the corner as the model bench does, and write the fitted values."""
    found = ngrun.corner(corner)
    folder = out.parent.resolve()
    blocks = folder / "blocks"
    ngrun.prepare(blocks, found["name"], extra_kit=["BUFx2_ASAP7_75t_L"])
    before = child_cpu()
    fitted, _ = bench.measure_oscillator(blocks, found)
    pump = bench.measure_pump(blocks, found)
    detector = bench.measure_detector(blocks)
    values = {"source": f"bringup/run.py fit --corner {corner}",
              "corner": {key: found[key] for key in FIT_KEYS["corner"]},
              "fit": fitted, "pump": pump, "detector": detector}
    text = json.dumps(values, indent=1)
    out.write_text(text + "\n")
    say(f"fitted values at {corner}, {child_cpu() - before:.1f} CPU seconds, written to {out}:")
    print(text, flush=True)


def load_fit(path):
    """The fitted values of a fit run, each key checked."""
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise BringupError(f"cannot read the fitted values in {path}: {problem}") from None
    for part, keys in FIT_KEYS.items():
        missing = [key for key in keys if key not in values.get(part, {})]
        if missing:
            raise BringupError(f"{path} has no {part} {', '.join(missing)}")
    pump = values["pump"]
    if len(pump["up"]) != 8 or len(pump["dn"]) != 8 or len(values["fit"]["p"]) != 4:
        raise BringupError(f"{path} does not hold eight pump codes and a cubic period fit")
    numbers = [values["corner"][key] for key in FIT_KEYS["corner"][1:]] + pump["up"] + pump["dn"]
    numbers += values["fit"]["p"] + values["fit"]["g1"] + values["fit"]["g2"] + list(values["detector"].values())
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise BringupError(f"{path} holds a value that is not a number")
    return values


# Spread measurement

def read_record(path):
    """The header values, times and output phase in cycles of the driver's phase record."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise BringupError(f"cannot read the phase record {path}: {problem}") from None
    header, rows = {}, []
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            words = line[1:].split()
            if len(words) == 2 and words[0] in RECORD_KEYS:
                try:
                    header[words[0]] = float(words[1])
                except ValueError:
                    raise BringupError(f"{path} line {number}: {line!r} has no number") from None
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise BringupError(f"{path} line {number}: {line!r} is not a time and a phase") from None
    missing = [key for key in RECORD_KEYS if key not in header]
    if missing:
        raise BringupError(f"{path} has no {', '.join(missing)} in its header")
    if len(rows) < 2:
        raise BringupError(f"{path} holds {len(rows)} points")
    time_axis, phase = np.array(rows).T
    try:
        spectrum.check_record(time_axis, phase, str(path))
    except spectrum.MeasurementError as problem:
        raise BringupError(str(problem)) from None
    return header, time_axis, phase


def measure_spread(header, time_axis, phase):
    """Peak-to-peak deviation and modulation period of the output, averaged over 0.5 us as the model bench does."""
    start = header["spread_start_s"]
    if start < time_axis[0] + bench.AVERAGE_WINDOW:
        raise BringupError(f"the phase record starts at {time_axis[0] * 1e6:.3f} us, too late for the spread "
                           f"that starts at {start * 1e6:.3f} us")
    try:
        grid, frequency = spectrum.averaged_frequency(time_axis, phase, bench.AVERAGE_WINDOW)
        period = spectrum.modulation_period(grid, frequency, start)
        deviation = spectrum.deviation(grid, frequency, start, period, bench.AVERAGE_WINDOW)
    except spectrum.MeasurementError as problem:
        raise BringupError(f"spread not measured: {problem}") from None
    programmed_deviation = 2 * header["spread_pct"] / 100
    programmed_period = bench.PERIOD_CYCLES / bench.FREF
    measured = deviation / header["programmed_hz"]
    return {"deviation_pct": measured * 100, "programmed_deviation_pct": programmed_deviation * 100,
            "deviation_error_pct": (measured / programmed_deviation - 1) * 100,
            "period_us": period * 1e6, "programmed_period_us": programmed_period * 1e6,
            "period_error_pct": (period / programmed_period - 1) * 100}


def report_spread(path):
    """Measure the spread in a phase record and print it against the programmed values."""
    header, time_axis, phase = read_record(path)
    figures = measure_spread(header, time_axis, phase)
    say(f"spread over {(time_axis[-1] - header['spread_start_s']) * bench.FREF:.0f} reference cycles from "
        f"{header['spread_start_s'] * 1e6:.3f} us, output averaged over {bench.AVERAGE_WINDOW * 1e6:.1f} us")
    say(f"peak-to-peak deviation {figures['deviation_pct']:.4f}%, programmed {figures['programmed_deviation_pct']:.4f}% "
        f"(error {figures['deviation_error_pct']:+.2f}%)")
    say(f"modulation period {figures['period_us']:.3f} us ({1e3 / figures['period_us']:.3f} kHz), programmed "
        f"{figures['programmed_period_us']:.3f} us ({1e3 / figures['programmed_period_us']:.3f} kHz) "
        f"(error {figures['period_error_pct']:+.3f}%)")
    if figures["deviation_pct"] <= 0:
        raise BringupError("the output frequency falls where the profile rises")
    return figures


# Driver

def check(driver, fout, spread):
    """The ratio and table name that the driver works out, or its refusal."""
    done = subprocess.run([str(driver), "--check", "--fout", fout, "--spread", spread], capture_output=True, text=True)
    if done.returncode != 0:
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        raise BringupError(f"the driver refused FOUT={fout!r} SPREAD={spread!r}")
    ratio = re.search(r"(?m)^bringup: ratio (\d+) \+ 0x([0-9a-f]{4})/65536", done.stdout)
    table = re.search(r"(?m)^bringup: table (\S+)", done.stdout)
    spread_pct = re.search(r"(?m)^bringup: spread ([0-9.]+)%", done.stdout)
    if not ratio or not spread_pct:
        raise BringupError("the driver's check printed no ratio or spread")
    return int(ratio[1]), int(ratio[2], 16), float(spread_pct[1]), table[1] if table else None


def logic_block(library, vdd):
    """The logic in Verilator with its bus lines driven by the driver's external sources."""
    inputs = ["logicref", "fbclk", "rstn", *BUS_NODES]
    digital = [f"d{node}" for node in inputs]
    outputs = [f"q{bit}" for bit in range(len(bench.OUTPUT_NODES))]
    reads = [f"r{bit}" for bit in range(16)]
    track = [f"t{bit}" for bit in range(20)]
    lines = ["* Logic in Verilator, bus from the driver", bench.bridges(vdd).rstrip()]
    # Clock the logic from a copy of the reference that stays low until its second rising edge. An output of
    # d_cosim that falls among the divider's femtosecond start-up edges is lost, and the shim never sends it again.
    lines.append(f"vlogicref logicref 0 sin({vdd / 2:.4g} {vdd / 2:.4g} {bench.FREF:.6g} {0.75 / bench.FREF:.6g} 0 -90)")
    lines += [f"v{node} {node} 0 external" for node in ["rstn", *BUS_NODES]]
    lines.append(f"abus [{' '.join(inputs)}] [{' '.join(digital)}] toggle")
    # The model has no window comparators, so hold vctrl inside the tracker's dead band
    lines.append("vwindow window 0 0")
    lines.append("awindow [window window window] [dvchi dvcmid dvclo] toggle")
    # The shim takes each vector from its top bit down, with the comparators at the bottom of din, and Verilator
    # lists the 16-bit read port before the 22-bit control port and the tracker's 20 lines after it
    lines.append(f"alogic [{' '.join(reversed(digital))} dvchi dvcmid dvclo] [{' '.join(reversed(reads))} "
                 f"{' '.join(reversed(outputs))} {' '.join(reversed(track))}] logic")
    lines.append(f".model logic d_cosim delay=1p simulation=\"{library}\"")
    lines.append(f"alevels [{' '.join(outputs)}] [{' '.join(bench.OUTPUT_NODES)}] level")
    lines.append(f"areads [{' '.join(reads)}] [{' '.join(READ_NODES)}] level")
    lines.append("vfrac frac 0 0")
    return "\n".join(lines) + "\n"


def render(folder, values, library, programmed):
    """The model deck with the driver's logic, its analysis left to the driver."""
    found, vdd = values["corner"], values["corner"]["vdd"]
    deck_values = bench.base_values(found, values["fit"], values["pump"], values["detector"], programmed, 1.0)
    deck_values.update({"band": -1, "modulus": -1, "code": -1, "logic": logic_block(library, vdd), "vstart": 0.0,
                        "method": bench.COSIM_METHOD, "reltol": bench.COLD_RELTOL, "error_start": 0.0,
                        "held_start": bench.SEARCH_CAL, "bank_start": 0.0, "step": "0", "stop": "0", "raw": "none",
                        "saved": SAVED})
    text = bench.loop_deck(deck_values)
    text, count = re.subn(r"(?ms)^\.control\n.*?^\.endc\n", f".save {SAVED}\n", text)
    if count != 1:
        raise BringupError("the model deck has no control block to replace")
    deck = folder / "bringup.sp"
    deck.write_text(text)
    return deck


def run(args):
    driver, library = Path(args.driver).resolve(), Path(args.logic).resolve()
    folder = Path(args.out).resolve()

    # Validate the request
    for path in (driver, library):
        if not path.is_file():
            raise BringupError(f"{path} is not built (make {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path})")
    integer, fraction, spread, table_name = check(driver, args.fout, args.spread)
    if spread > 0 and args.tail_cycles is not None and args.tail_cycles < MEASURE_CYCLES:
        raise BringupError(f"--tail-cycles {args.tail_cycles} is shorter than the {MEASURE_CYCLES} reference cycles "
                           f"that the spread measurement needs")
    say(f"FOUT {args.fout} and SPREAD {args.spread} accepted: ratio {integer} + 0x{fraction:04x}/65536")
    programmed = bench.FREF * (integer + fraction / 65536)
    values = load_fit(args.fit)
    found = values["corner"]
    vdd = found["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    say(f"fitted values of {values['source']} at {found['name']} (vdd {vdd} V, {found['temp']} C)")

    # Work out the operating point and the profile
    point = bench.operating_point(values["fit"], vdd, programmed)
    say(f"{programmed / 1e9:.6f} GHz from the fit: band {point['band']}, code {point['code']}, lock at "
        f"{point['vctrl']:.4f} V, Kvco {point['kvco'] / 1e9:.3f} GHz/V")
    tables = folder / "tables"
    tables.mkdir(exist_ok=True)
    if table_name:
        bench.profile_table(tables, point, values["pump"], vdd, found["cscale"], found["rscale"], spread, table_name)
        say(f"profile written to {tables / table_name}")

    # Prepare the model
    osdi = bench.build_osdi(folder)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                                  *(f"osdi '{path}'" for path in osdi)]) + "\n")
    deck = render(folder, values, library, programmed)
    say(f"model deck {deck}")

    # Run the driver
    command = [str(driver), "--fout", args.fout, "--spread", args.spread, "--deck", deck.name, "--tables",
               str(tables), "--vdd", f"{vdd}", "--step", f"{bench.COSIM_MAX:.4g}", "--log", "ngspice.log",
               "--record", RECORD]
    # With spread off there is nothing to measure, so poll only as long as before the measurement
    tail = args.tail_cycles if args.tail_cycles is not None or spread > 0 else OFF_TAIL_CYCLES
    if tail is not None:
        command += ["--tail-cycles", str(tail)]
    say("driver: " + " ".join(command[1:]))
    before, started = child_cpu(), time.time()
    done = subprocess.run(command, cwd=folder)
    say(f"driver exit {done.returncode}, {child_cpu() - before:.1f} CPU seconds, {time.time() - started:.0f} s wall")
    if done.returncode != 0:
        return done.returncode

    # Measure the spread
    if spread > 0:
        report_spread(folder / RECORD)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at a corner, or run the bring-up driver in it.")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="measure the blocks at the corner and write the fitted values")
    fitting.add_argument("--corner", default="tt")
    fitting.add_argument("--out", required=True, help="JSON file of the fitted values")
    running = commands.add_parser("run", help="program the logic through the driver inside the model run")
    running.add_argument("--fout", required=True)
    running.add_argument("--spread", required=True)
    running.add_argument("--fit", required=True, help="JSON file of a fit run")
    running.add_argument("--driver", default=str(ROOT / "build" / "bringup" / "bringup"))
    running.add_argument("--logic", default=str(ROOT / "build" / "bringup" / "ravspread_bus.so"))
    running.add_argument("--out", required=True, help="run folder")
    running.add_argument("--tail-cycles", type=int, help="reference cycles of polling after lock")
    args = parser.parse_args(argv)
    try:
        if args.command == "fit":
            fit(args.corner, Path(args.out))
            return 0
        return run(args)
    except (BringupError, bench.BenchError, ngrun.SimulationFailed, spectrum.MeasurementError) as problem:
        say(f"FAILED: {problem}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
