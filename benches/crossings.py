#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngrun, pump_mismatch  # noqa: E402
from model import corners  # noqa: E402
from model.loop import REFERENCE_HZ, Loop  # noqa: E402

OUT = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
PYTHON = os.path.relpath(sys.executable, ROOT) if Path(sys.executable).is_relative_to(ROOT) else sys.executable
MEMORY = "4000000000"
SAMPLES = 10
OUTPUT_HZ = (2.4e9, 3.0e9, 3.6e9)

CASES = {
    "ss_cold": ("ss", {"temp": -40}, "slow and cold: ss at -40 C"),
    "ff_hot_low": ("ff", {"temp": 125, "vdd": 0.665}, "fast and hot at low supply: ff at 125 C and 0.665 V"),
    "ss_passives_low": ("ss", {"rscale": 0.8, "cscale": 0.8}, "passives against the process: ss with R and C x 0.8"),
    "ff_passives_high": ("ff", {"rscale": 1.2, "cscale": 1.2}, "passives against the process: ff with R and C x 1.2"),
}

# Figures with no row of the specification are held to the design targets of the blocks.
TARGETS = {
    "icpr_up_pct": ("Icp x R of the up source against 8 x 3.44 uA x 8.5 kOhm", "%", -10, 10),
    "icpr_dn_pct": ("Icp x R of the down source against 8 x 3.44 uA x 8.5 kOhm", "%", -10, 10),
    "iref_ua": ("bias unit current", "uA", None, None),
    "bias_enable_ratio": ("pump input current 300 ns after bias_en, against the operating point", "ratio", 0.5, None),
    "bias_ramp_ratio": ("pump input current 300 ns after the supply ramp, against the operating point", "ratio", 0.5, None),
    "edge_low_pct": ("pump current at 0.20 V against mid-window, worst of codes 0, 3, 7 and both sides", "%", -10, None),
    "edge_top_pct": ("pump current at vdd - 0.20 V against mid-window, worst of codes and sides", "%", -10, None),
    "updown_pct": ("up against down current, worst over codes and the window", "%", -10, 10),
    "pulse_ps": ("detector pulse at zero offset", "ps", None, None),
    "dead_zone_ps": ("detector dead zone", "ps", None, 0),
    "offset_ps": ("detector static offset", "ps", -5, 5),
    "source_ohm": ("filter tap source resistance, worst of the four codes", "Ohm", None, 500),
    "droop_mv": ("filter droop over 1 us after release, worst code", "mV", -1, 1),
    "kick_mv": ("filter kick at release, worst code", "mV", None, None),
    "settle_pct": ("filter tap error left after 128 ns, worst code and node", "%", None, None),
    "icpr_locked_min_pct": ("lowest locked Icp x R of the nominal and seeded samples", "%", None, None),
    "icpr_locked_max_pct": ("highest locked Icp x R of the nominal and seeded samples", "%", None, None),
    "phase_margin_min_deg": ("smallest phase margin at the sampled extremes", "deg", None, None),
}
TARGET_SOURCE = {
    "icpr_up_pct": "design target: Icp x R within +-10% over corners",
    "icpr_dn_pct": "design target: Icp x R within +-10% over corners",
    "bias_enable_ratio": "bias started: half the operating point's current, as make startup",
    "bias_ramp_ratio": "bias started: half the operating point's current, as make startup",
    "edge_low_pct": "design target: compliance 0.20 V to vdd - 0.20 V, read as the Icp x R stack's 10%",
    "edge_top_pct": "design target: compliance 0.20 V to vdd - 0.20 V, read as the Icp x R stack's 10%",
    "updown_pct": "design target: 10% mismatch in the static phase offset budget",
    "pulse_ps": "no limit of its own: judged against the pump's switching and the ripple allocation (doc/pfd_reset_pulse.rst)",
    "dead_zone_ps": "design target: no dead zone",
    "offset_ps": "design target: static phase offset 5 ps",
    "source_ohm": "design target: tap source below 0.5 kOhm",
    "droop_mv": "filter bench: droop within 1 mV",
}

# Failure notes cited when a step misses or fails, in one case or in any
NOTES = {
    ("bias_start", "ss_cold"): "Bias start-up deck stops at the enable edge when cold",
    ("osc", "ff_passives_high"): "Oscillator bench operating point at ff with the passives high",
}

# Rows of the specification that the crossings judge, with the figure each bench prints.
ROWS = {
    "f_low_ghz": "range_low",
    "f_high_ghz": "range_high",
    "overlap_min_pct": "band_overlap",
    "modulus_errors": "divider_modulus",
    "ref_spur_dbc": "ref_spur",
    "bandwidth_min_mhz": "bandwidth",
    "bandwidth_max_mhz": "bandwidth",
    "peaking_max_db": "peaking",
}


@dataclass
class Figure:
    name: str
    value: float
    about: str
    unit: str
    low: float = None
    high: float = None
    source: str = ""

    @property
    def verdict(self):
        if self.value is None or not math.isfinite(self.value):
            return "failed"
        if self.low is None and self.high is None:
            return "reported"
        if (self.low is not None and self.value < self.low) or (self.high is not None and self.value > self.high):
            return "miss"
        return "pass"

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return "none"


@dataclass
class Step:
    block: str
    name: str
    command: list
    kind: str
    figures: list = field(default_factory=list)
    cpu: float = 0.0
    error: str = ""


def load_rows(path=ngrun.LIMITS):
    """{row: (min, max, unit, about)} from the specification's limits file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"crossings: {path} is missing")
    found = {}
    for row in tomllib.loads(path.read_text()).get("spec", []):
        if row.get("stretch"):
            continue
        found[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), row.get("about", ""))
    missing = sorted(set(ROWS.values()) - set(found))
    if missing:
        raise KeyError(f"crossings: {path} has no row {', '.join(missing)}")
    return found


def judged(name, value, rows):
    """A Figure with the limit of its specification row, or of its design target."""
    if name in ROWS:
        low, high, unit, about = rows[ROWS[name]]
        return Figure(name, value, about, unit, low, high, f"specification row {ROWS[name]}")
    if name in TARGETS:
        about, unit, low, high = TARGETS[name]
        return Figure(name, value, about, unit, low, high, TARGET_SOURCE.get(name, "no limit"))
    raise KeyError(f"crossings: no row or target for {name}")


def read_figures(text, names):
    """{name: value} of the printed figures; a missing or unreadable one fails."""
    found = ngrun.measures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ValueError(f"figures not finite: {', '.join(bad)}")
    return {name: found[name] for name in names}


def worst_ratio(figures, pairs):
    """Largest drop of each pair (value, reference) in %, the most negative of all."""
    if not pairs:
        raise ValueError("crossings: no pairs to compare")
    changes = []
    for value, reference in pairs:
        if figures[reference] <= 0:
            raise ValueError(f"crossings: {reference} is not positive ({figures[reference]})")
        changes.append(100 * (figures[value] / figures[reference] - 1))
    return min(changes)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign; the first one seen wins a tie."""
    values = list(values)
    if not values:
        raise ValueError("crossings: no values to pick from")
    if any(not math.isfinite(value) for value in values):
        raise ValueError(f"crossings: values not finite in {values!r}")
    return max(values, key=abs)


def cp_figures(text):
    """Window ends and up-down mismatch from the cp_dc deck."""
    names = [f"i{side}_c{code}_{place}_ua" for side in ("up", "dn") for code in (0, 3, 7) for place in ("low", "mid", "top")]
    found = read_figures(text, names)
    low = worst_ratio(found, [(f"i{side}_c{code}_low_ua", f"i{side}_c{code}_mid_ua")
                              for side in ("up", "dn") for code in (0, 3, 7)])
    top = worst_ratio(found, [(f"i{side}_c{code}_top_ua", f"i{side}_c{code}_mid_ua")
                              for side in ("up", "dn") for code in (0, 3, 7)])
    split = worst_magnitude(100 * (found[f"iup_c{code}_{place}_ua"] / found[f"idn_c{code}_{place}_ua"] - 1)
                            for code in (0, 3, 7) for place in ("low", "mid", "top"))
    return {"edge_low_pct": low, "edge_top_pct": top, "updown_pct": split}


def lpf_figures(text):
    """Worst tap source, droop, kick and settling over the four select codes of lpf_force."""
    names = [f"{kind}{code}" for code in range(4) for kind in
             ("source_ohm", "droop_mv", "kick_mv", "settle_vctrl_pct", "settle_c1_pct")]
    found = read_figures(text, names)
    return {"source_ohm": max(found[f"source_ohm{code}"] for code in range(4)),
            "droop_mv": worst_magnitude(found[f"droop_mv{code}"] for code in range(4)),
            "kick_mv": worst_magnitude(found[f"kick_mv{code}"] for code in range(4)),
            "settle_pct": max(found[f"settle_{node}_pct{code}"] for code in range(4) for node in ("vctrl", "c1"))}


def locked_extremes(rows):
    """Lowest and highest locked Icp x R in % over the samples; each sample's is its weaker side."""
    if not rows:
        raise ValueError("crossings: no Icp x R samples")
    locked = []
    for row in rows:
        if "icpr_up_pct" not in row or "icpr_dn_pct" not in row:
            raise ValueError(f"crossings: a sample lacks a side: {row!r}")
        locked.append(min(row["icpr_up_pct"], row["icpr_dn_pct"]))
    if any(not math.isfinite(value) for value in locked):
        raise ValueError("crossings: an Icp x R sample is not finite")
    return min(locked), max(locked)


def passive_loop(output_hz, gain_factor, rscale, cscale):
    """The trimmed loop of the loop analysis with its R and its C1 and C2 scaled apart."""
    resistor = corners.RESISTOR * rscale
    return Loop(icp=gain_factor * corners.PUMP_TIMES_R / resistor, kvco=corners.KVCO_PER_HZ * output_hz,
                ratio=output_hz / REFERENCE_HZ, r=resistor, c1=corners.C1 * cscale, c2=corners.C2 * cscale,
                delay=corners.DELAY)


def loop_figures(low_pct, high_pct, rscale, cscale):
    """Bandwidth and peaking at the sampled Icp x R extremes with the rest of the gain stack."""
    gains = ((1 + low_pct / 100) * (1 - pump_mismatch.REST_OF_STACK),
             (1 + high_pct / 100) / (1 - pump_mismatch.REST_OF_STACK))
    summaries = [passive_loop(output, gain, rscale, cscale).summary() for output in OUTPUT_HZ for gain in gains]
    bandwidth = [summary["bandwidth_hz"] / 1e6 for summary in summaries]
    return {"gain_low": gains[0], "gain_high": gains[1], "bandwidth_min_mhz": min(bandwidth),
            "bandwidth_max_mhz": max(bandwidth), "peaking_max_db": max(s["peaking_db"] for s in summaries),
            "phase_margin_min_deg": min(s["phase_margin_deg"] for s in summaries)}


def loop_analysis(corner, changes, folder, samples):
    """Icp x R of bias and pump over seeded samples at the point, then the loop at its passives."""
    found = ngrun.prepare(folder, corner, changes)
    text = (folder / "cells.spice").read_text()
    _, listed = pump_mismatch.devices(text)
    if not listed:
        raise ngrun.SimulationFailed(f"crossings: {folder}/cells.spice holds no bias or cp devices")
    print(f"loop analysis at {corner} {changes}: nominal and {samples} seeds on {len(listed)} devices", flush=True)

    # run the nominal pump and each seed
    rows = []
    for seed in [None, *range(1, samples + 1)]:
        place = folder / ("nominal" if seed is None else f"seed{seed:02d}")
        place.mkdir(parents=True, exist_ok=True)
        for name in ("header.spice", ".spiceinit"):
            (place / name).write_text((folder / name).read_text())
        cells = text if seed is None else pump_mismatch.with_offsets(
            text, np.random.default_rng(seed).normal(0.0, pump_mismatch.SIGMA, len(listed)))
        (place / "cells.spice").write_text(cells)
        figures = pump_mismatch.pump_figures(ngrun.run(pump_mismatch.DECK, place), place)
        rows.append(figures)
        print(f"  {'nominal' if seed is None else f'seed {seed}'}: up {figures['icpr_up_pct']:+.2f}%, "
              f"down {figures['icpr_dn_pct']:+.2f}%", flush=True)

    # close the loop at both ends
    low, high = locked_extremes(rows)
    result = {"icpr_up_pct": rows[0]["icpr_up_pct"], "icpr_dn_pct": rows[0]["icpr_dn_pct"],
              "icpr_locked_min_pct": low, "icpr_locked_max_pct": high}
    result.update(loop_figures(low, high, found["rscale"], found["cscale"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def at_options(changes):
    return [word for key, value in changes.items() for word in ("--at", f"{key}={value:g}")]


def plan(case, folder, samples):
    """The steps of one case, each a command with the figures it must print."""
    corner, changes, _ = CASES[case]
    at = at_options(changes)
    deck = lambda name, *kit: [PYTHON, "-m", "benches.ngrun", f"benches/{name}.sp", "--corner", corner, *at,
                               *(word for cell in kit for word in ("--kit", cell)), "--out", str(folder / name)]
    bench = lambda name, *extra: [PYTHON, f"benches/{name}.py", "--corner", corner, *at,
                                  "--out", str(folder / name), *extra]
    return [
        Step("vco, outbuf, div23", "osc", bench("osc"), "schematic"),
        Step("div23, mmd", "div", bench("div"), "schematic"),
        Step("pfd, cp, lpf", "pump", bench("pump"), "schematic"),
        Step("pfd", "pfd", bench("pfd"), "schematic"),
        Step("bias", "bias_dc", deck("bias_dc"), "schematic"),
        Step("bias", "bias_start", deck("bias_start"), "schematic"),
        Step("bias", "bias_ramp", deck("bias_ramp"), "schematic"),
        Step("cp", "cp_dc", deck("cp_dc"), "schematic"),
        Step("lpf", "lpf_force", deck("lpf_force", "BUFx2_ASAP7_75t_L"), "schematic"),
        Step("bias, cp, loop", "loop", [PYTHON, "benches/crossings.py", "--loop", "--corner", corner, *at,
                                        "--samples", str(samples), "--out", str(folder / "loop")],
             "schematic Icp x R, model loop"),
    ]


def interpret(step, text, results, rows):
    """The step's figures, judged; raises ValueError when they cannot be read."""
    if step.name == "osc":
        values = read_figures(text, ["f_low_ghz", "f_high_ghz", "overlap_min_pct"])
    elif step.name == "div":
        values = read_figures(text, ["modulus_errors"])
    elif step.name == "pump":
        values = read_figures(text, ["ref_spur_dbc"])
    elif step.name == "pfd":
        values = read_figures(text, ["pulse_ps", "dead_zone_ps", "offset_ps"])
    elif step.name == "bias_dc":
        values = read_figures(text, ["iref_ua"])
    elif step.name in ("bias_start", "bias_ramp"):
        key = "iu_en_ua" if step.name == "bias_start" else "iu_ramp_ua"
        current = read_figures(text, [key])[key]
        if "bias_dc" not in results:
            raise ValueError("bias_dc gave no operating point to compare with")
        values = {"bias_enable_ratio" if step.name == "bias_start" else "bias_ramp_ratio": current / results["bias_dc"]}
    elif step.name == "cp_dc":
        values = cp_figures(text)
    elif step.name == "lpf_force":
        values = lpf_figures(text)
    elif step.name == "loop":
        values = read_figures(text, ["icpr_up_pct", "icpr_dn_pct", "icpr_locked_min_pct", "icpr_locked_max_pct",
                                     "bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_max_db",
                                     "phase_margin_min_deg"])
    else:
        raise ValueError(f"no reading for step {step.name}")
    return [judged(name, value, rows) for name, value in values.items()]


def reason(text, code):
    """A short cause for a command that exited with code, from its log."""
    unknown = re.search(r"unrecognized arguments: (.*)", text)
    if unknown:
        options = sorted(set(re.findall(r"(--[\w-]+)", unknown[1])))
        return f"exit {code}, the script does not take {' or '.join(options) or unknown[1]}"
    for pattern, cause in ((r"(?i)operating point could not be simulated", "the operating point failed"),
                           (r"(?i)timestep too small", "the transient stopped with Timestep too small")):
        if re.search(pattern, text):
            place = re.search(r'trouble with node "([^"]+)"', text)
            return f"exit {code}, {cause}" + (f" at node {place[1]}" if place else "")
    last = [line for line in text.strip().split("\n") if line.strip()][-1:]
    return f"exit {code}: {last[0][:160] if last else 'no output'}"


def execute(step, log):
    """Run one command under the memory cap; returns (exit code, CPU seconds of it and its children)."""
    with open(log, "w") as handle:
        handle.write(" ".join(step.command) + "\n")
        handle.flush()
        process = subprocess.Popen(["prlimit", f"--as={MEMORY}", *step.command], cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_case(case, folder, samples, pool, rows, only=None):
    """Submit every step of a case in chains; a chain runs its steps in order in one worker.

    The start-up decks of the bias run after its operating point, whose current
    they are compared with.
    """
    folder.mkdir(parents=True, exist_ok=True)
    steps = {step.name: step for step in plan(case, folder, samples)}
    results, lock = {}, threading.Lock()

    def one(step):
        if step.name in ("pump", "div") and not (ROOT / "benches" / f"{step.name}.py").is_file():
            step.error = f"benches/{step.name}.py is not in the tree"
            print(f"crossings: {case} {step.name}: FAILED, {step.error}", flush=True)
            return
        print(f"crossings: {case} {step.name}: {' '.join(step.command)}", flush=True)
        code, step.cpu = execute(step, folder / f"{step.name}.log")
        text = (folder / f"{step.name}.log").read_text()
        if code != 0:
            step.error = reason(text, code)
        else:
            try:
                with lock:
                    step.figures = interpret(step, text, results, rows)
                    results.update({figure.name: figure.value for figure in step.figures})
                    if step.name == "bias_dc":
                        results["bias_dc"] = results["iref_ua"]
            except (ValueError, KeyError) as error:
                step.error = str(error)
        state = "FAILED, " + step.error if step.error else ", ".join(
            f"{figure.name} {figure.value:.4g} {figure.verdict}" for figure in step.figures)
        print(f"crossings: {case} {step.name} ({step.cpu:.0f} CPU s): {state}", flush=True)

    def chain(names):
        for name in names:
            one(steps[name])

    chains = [["osc"], ["pfd"], ["div"], ["loop"], ["lpf_force"], ["pump"], ["bias_dc", "bias_start", "bias_ramp"],
              ["cp_dc"]]
    if only:
        chains = [[name for name in names if name in only or (name == "bias_dc" and only & set(names))]
                  for names in chains]
    futures = [pool.submit(chain, names) for names in chains if names]
    return [step for name, step in steps.items() if not only or any(name in names for names in chains)], futures


def save(case, steps, folder):
    """Write the case's steps and figures to results.json in its run folder."""
    path = folder / "results.json"
    earlier = json.loads(path.read_text()).get("commits", []) if path.is_file() else []
    made = earlier + [commit()] if commit() not in earlier else earlier
    record = {"case": case, "commits": made, "steps": [asdict(step) for step in steps]}
    path.write_text(json.dumps(record, indent=1))


def load(case, folder, rows):
    """The steps of a case from results.json, each finished step's figures read again from its log.

    A missing or unreadable file fails.
    """
    path = Path(folder) / "results.json"
    try:
        record = json.loads(path.read_text())
        steps = [Step(**{**entry, "figures": []}) for entry in record["steps"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"crossings: {path} cannot be read ({error})") from None
    if record.get("case") != case:
        raise ValueError(f"crossings: {path} holds case {record.get('case')}, not {case}")
    results = {}
    for step in steps:
        log = Path(folder) / f"{step.name}.log"
        code = re.match(r"exit (-?\d+)", step.error)
        if code and log.is_file():
            step.error = reason(log.read_text(), int(code[1]))
        if step.error:
            continue
        try:
            step.figures = interpret(step, log.read_text(), results, rows)
        except (OSError, ValueError, KeyError) as error:
            step.error = str(error)
            continue
        results.update({figure.name: figure.value for figure in step.figures})
        if step.name == "bias_dc":
            results["bias_dc"] = results["iref_ua"]
    return steps, record.get("commits", [record.get("commit", "unknown")])


def merged(case, steps, folder):
    """The saved steps of a case with the steps just run in their place."""
    record = json.loads((Path(folder) / "results.json").read_text())
    if record.get("case") != case:
        raise ValueError(f"crossings: {folder}/results.json holds case {record.get('case')}, not {case}")
    fresh = {step.name: step for step in steps}
    saved = [Step(**{**entry, "figures": [Figure(**figure) for figure in entry["figures"]]}) for entry in record["steps"]]
    return [fresh.get(step.name, step) for step in saved]


def commit():
    """The checked-out commit, with a mark when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with local changes" if dirty else head


def format_value(figure):
    if figure.value is None or not math.isfinite(figure.value):
        return "none"
    return f"{figure.value:.3f}" if figure.unit == "ratio" else f"{figure.value:.4g}"


def case_rows(steps):
    body = []
    for step in steps:
        if step.error:
            body.append([step.block, step.name, "none", "", "failed", step.name])
            continue
        for figure in step.figures:
            unit = "" if figure.unit in ("", "ratio") else f" {figure.unit}"
            body.append([step.block, figure.name, f"{format_value(figure)}{unit}", figure.limit, figure.verdict,
                         step.name])
    return body


def write_document(done, path, samples, notes, commits):
    sections = []
    for case, steps in done.items():
        corner, changes, title = CASES[case]
        commands = []
        for step in steps:
            state = f" It failed: {step.error}." if step.error else ""
            commands.append(f"- ``{step.name}`` ({step.kind}, {step.cpu:.0f} CPU seconds): "
                            f"``{' '.join(step.command)}``.{state}")
        heading = f"{title[0].upper()}{title[1:]}"
        sections.append(f"{heading}\n{'-' * len(heading)}\n\n"
                        f"{corners.table(['block', 'figure', 'value', 'limit', 'result', 'run'], case_rows(steps))}\n\n"
                        "The runs of this case:\n\n" + "\n".join(commands) + "\n")
    limits = sorted({(figure.name, figure.about, figure.source) for steps in done.values() for step in steps
                     for figure in step.figures})
    limit_rows = [list(entry) for entry in limits]
    misses = [(case, step, figure) for case, steps in done.items() for step in steps for figure in step.figures
              if figure.verdict == "miss"]
    failed = [(case, step) for case, steps in done.items() for step in steps if step.error]
    summary = [f"- {case}: {figure.about} is {format_value(figure)} {figure.unit} against {figure.limit} {figure.unit} "
               f"({figure.name}, {step.name} run)" for case, step, figure in misses]
    summary += [f"- {case}: the {step.name} run gave no figures ({step.error})" for case, step in failed]
    cited = [NOTES.get((step.name, case), NOTES.get((step.name, None))) for case, step, _ in misses]
    cited += [NOTES.get((step.name, case), NOTES.get((step.name, None))) for case, step in failed]
    notes = list(dict.fromkeys([title for title in cited if title] + list(notes)))
    note_text = "\n".join(f"- {title}" for title in notes) if notes else ""
    text = f"""\
..
   Generated by benches/crossings.py (``make crossings``). Edit the script, not this page.

Crossings
=========

Each block's shortest bench is run once at the crossings of the specification's
ranges, where process, supply, temperature and the passives move against each
other. The sign-off corners pair ss with 0.665 V, 125 C and R and C x 1.2, and ff
with 0.735 V, -40 C and R and C x 0.8. The crossings are these four cases:

{corners.table(["case", "corner", "changes"], [[case, corner, ", ".join(f"{k} = {v:g}" for k, v in changes.items())]
                                      for case, (corner, changes, _) in CASES.items()])}

Every figure is held to its row of the specification where it has one, and
otherwise to the design target of its block, given in the last table. A figure
marked reported has no limit. A run that stopped, or printed no figure, is
marked failed and counts as a miss. The loop run samples the bias and pump over
{samples} seeded threshold offsets (seeds 1 to {samples}, the first {samples} of make
pump-mismatch) and runs the loop analysis of model.corners at the lowest and
highest locked Icp x R with the rest of the gain stack, at the case's R, C1 and
C2. Its Icp x R is from the schematic and its bandwidth and peaking from the
model. Every other figure is from the schematic.

The figures below come from runs at {"commit " + commits[0] if len(commits) == 1 else "commits " + ", ".join(commits[:-1]) + " and " + commits[-1]}, in that order. A step run again
replaces its figures in its case.
You can run every case with ``make crossings``, or one case with
``.venv/bin/python benches/crossings.py --case ss_cold``.

Results
-------

{chr(10).join(summary) if summary else "Every figure meets its limit in every case."}

{("These failure notes explain the results:" + chr(10) + chr(10) + note_text + chr(10)) if notes else ""}
{chr(10).join(sections)}
Limits
------

{corners.table(["figure", "meaning", "limit taken from"], limit_rows)}
"""
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--case", action="append", choices=list(CASES), help="one case (default all four)")
    parser.add_argument("--jobs", "-j", type=int, default=2, help="steps at once, each one ngspice at a time")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="seeded Icp x R samples of the loop run")
    parser.add_argument("--out", default=str(OUT), help="root of the run folders")
    parser.add_argument("--document", default=str(DOCUMENT), help="page written after a run of all four cases")
    parser.add_argument("--note", action="append", default=[], help="title of a failure note to cite in the page")
    parser.add_argument("--document-from", help="write the page from the results.json of every case under this root")
    parser.add_argument("--step", action="append", help="run only this step of each case and replace it in the "
                        "case's results.json, as --step div")
    parser.add_argument("--loop", action="store_true", help="run only the Icp x R samples and loop analysis")
    parser.add_argument("--corner", default="tt", help="with --loop, the corner")
    parser.add_argument("--at", action="append", default=[], help="with --loop, name=value as rscale=0.8")
    args = parser.parse_args(argv)

    # one loop analysis
    if args.loop:
        changes = dict(item.split("=", 1) for item in args.at)
        loop_analysis(args.corner, changes, Path(args.out), args.samples)
        return 0

    # every step of every case
    try:
        rows = load_rows()
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(error, file=sys.stderr)
        return 1
    names = args.case or list(CASES)
    done, commits = {}, []
    if args.document_from:
        for case in CASES:
            try:
                done[case], made = load(case, Path(args.document_from) / case, rows)
            except ValueError as error:
                print(error, file=sys.stderr)
                return 1
            commits += [entry for entry in made if entry not in commits]
        names = list(CASES)
    else:
        pending = []
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for case in names:
                steps, futures = run_case(case, Path(args.out) / case, args.samples, pool, rows,
                                          set(args.step) if args.step else None)
                done[case], pending = steps, pending + [(case, futures)]
            for case, futures in pending:
                for future in futures:
                    future.result()
                if args.step:
                    done[case] = merged(case, done[case], Path(args.out) / case)
                save(case, done[case], Path(args.out) / case)
        commits = []
        for case in names:
            record = json.loads((Path(args.out) / case / "results.json").read_text())
            commits += [entry for entry in record["commits"] if entry not in commits]

    # report
    misses, failed = 0, 0
    for case, steps in done.items():
        print(f"crossings: {case} ({CASES[case][2]})")
        for step in steps:
            if step.error:
                failed += 1
                print(f"  {step.name}: FAILED, {step.error}")
            for figure in step.figures:
                misses += figure.verdict in ("miss", "failed")
                print(f"  {step.name}: {figure.name} = {format_value(figure)} {figure.unit}, limit {figure.limit}, "
                      f"{figure.verdict}")
    cpu = sum(step.cpu for steps in done.values() for step in steps)
    print(f"crossings: {cpu:.0f} CPU seconds in all")
    if set(names) == set(CASES):
        write_document(done, Path(args.document), args.samples, args.note, commits)
        print(f"crossings: wrote {args.document}")
    print(f"crossing_misses = {misses}")
    print(f"crossing_failures = {failed}")
    return 1 if misses or failed else 0


if __name__ == "__main__":
    sys.exit(main())
