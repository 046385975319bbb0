"""Corner headers, leaf netlists and ngspice runs for the project's benches."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ravspread.limits.toml"
LEAVES = ["bias", "pfd", "cp", "lpf", "vco", "div23", "outbuf", "track"]
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_CELL = re.compile(r"\b(\w+_ASAP7_75t_L)\b")
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|unable to open")


class SimulationFailed(SystemExit):
    """An ngspice run that failed; it ends a script as sys.exit does unless it is caught."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        sys.exit("ngrun: PDK_ROOT does not hold the asap7 kit")
    return Path(root)


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def corner(name, changes=None):
    """The corner as a flat dict of process, vdd, temp and params, with --at style changes applied."""
    table = corners()
    if name not in table:
        sys.exit(f"ngrun: unknown corner {name}; the corners are {', '.join(table)}")
    entry = table[name]
    found = {"name": name, "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"], **entry.get("params", {})}
    for key, value in (changes or {}).items():
        found[key] = float(value)
    return found


def signoff_corner():
    """The corner that signoff hands a command bench, or None outside signoff."""
    if "SIGNOFF_HEADER" not in os.environ:
        return None
    found = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
             "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    for key in ("rscale", "cscale", "cwire"):
        found[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
    return found


def header(found):
    lines = [f".include {pdk_root()}/asap7/models/ngspice/7nm_{found['process'].upper()}.pm",
             f".temp {found['temp']}", f".param vdd={found['vdd']}"]
    lines += [f".param {key}={found[key]}" for key in ("rscale", "cscale", "cwire")]
    return "\n".join(lines) + "\n"


def kit_cells(names):
    """The kit subcircuits named, with every subcircuit below them, instance lines renamed for OpenVAF."""
    text = (pdk_root() / KIT_NETLIST).read_text()
    blocks = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    wanted, done, out = [name.lower() for name in names], set(), []
    while wanted:
        name = wanted.pop()
        if name in done:
            continue
        if name not in blocks:
            sys.exit(f"ngrun: the kit has no cell {name}")
        done.add(name)
        block = re.sub(r"(?m)^M(\S+)(.*?) W=\S+", r"NM\1\2", blocks[name])
        out.append(block)
        joined = block.replace("\n+", " ")
        wanted += [word.lower() for word in re.findall(r"(?im)^x\S+.*?\s(\S+)[ \t]*$", joined)]
    return "\n".join(out) + "\n"


def leaf_netlist(extra_kit=()):
    """The leaf blocks from circuits/, and the kit cells that they and the benches use."""
    texts = [(ROOT / "circuits" / f"{name}.sp").read_text() for name in LEAVES if (ROOT / "circuits" / f"{name}.sp").exists()]
    used = set(extra_kit)
    for text in texts:
        used |= set(KIT_CELL.findall(text))
    return "\n".join(texts) + "\n" + kit_cells(sorted(used))


def spiceinit(folder, osdi=()):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi", *(f"osdi '{path}'" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(folder, corner_name="tt", changes=None, extra_kit=(), osdi=()):
    """Fill a run folder with header.spice, cells.spice and .spiceinit, and return the corner."""
    folder.mkdir(parents=True, exist_ok=True)
    given = signoff_corner()
    if given is not None:
        (folder / "header.spice").write_text(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        (folder / "cells.spice").write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text() + kit_cells(extra_kit))
        found = given
    else:
        found = corner(corner_name, changes)
        (folder / "header.spice").write_text(header(found))
        (folder / "cells.spice").write_text(leaf_netlist(extra_kit))
    spiceinit(folder, osdi)
    return found


def run(deck, folder, text=None):
    """Run one deck in its folder; returns the log. Any error line or a non-zero exit stops the bench."""
    deck = Path(deck)
    local = folder / deck.name
    local.write_text((deck.read_text() if text is None else text).replace("$ROOT", str(ROOT)))
    log = local.with_suffix(".log")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", local.name], cwd=folder, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.split("\n") if ERRORS.search(line) and "measure" not in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationFailed(f"ngrun: {deck} failed (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def measures(text):
    """{name: value} of the 'name = number' lines that .meas and print write."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s*$|\s+\w+\s*=)", text):
        found[name.lower()] = float(value)
    return found


def main():
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as rscale=0.8 or temp=-40")
    parser.add_argument("--out", help="run folder (default build/sim/DECK-CORNER)")
    parser.add_argument("--kit", action="append", default=[], help="kit cells that the deck uses directly")
    args = parser.parse_args()
    changes = dict(item.split("=", 1) for item in args.at)
    deck = Path(args.deck).resolve()
    tag = "-".join([deck.stem, args.corner, *(f"{k}{v}" for k, v in changes.items())])
    folder = Path(args.out) if args.out else ROOT / "build" / "sim" / tag
    prepare(folder, args.corner, changes, args.kit)
    print(f"running {deck.name} at {args.corner} in {folder}", flush=True)
    text = run(deck, folder)
    for name, value in measures(text).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
