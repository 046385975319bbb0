"""Bring-up driver and make bringup"""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DRIVER = ROOT / "build" / "bringup" / "bringup"
LOGIC = ROOT / "build" / "bringup" / "ravspread_bus.so"
FIT = CASES / "bringup_fit_tt.json"
TABLE_NAME = "profile_n12.0000_s0.500.hex"
# The triangle rises by the peak deviation in a quarter of its 8064 cycles; the driver polls every 257 cycles
RAMP_PER_POLL_PCT = 0.5 / 2016 * 257
PERIOD = 8064 / 250e6

# Load the Python step as a module of its own name
_spec = importlib.util.spec_from_file_location("bringup_run", ROOT / "bringup" / "run.py")
bringup_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bringup_run)


@pytest.fixture(scope="module")
def driver():
    if not DRIVER.is_file():
        pytest.fail(f"{DRIVER.relative_to(ROOT)} is not built; make test builds it")
    return DRIVER


def check(driver, fout, spread):
    return subprocess.run([str(driver), "--check", "--fout", fout, "--spread", spread], capture_output=True, text=True)


def ratio_of(text):
    found = re.search(r"(?m)^bringup: ratio (\d+) \+ 0x([0-9a-f]{4})/65536", text)
    assert found, text
    return int(found[1]), int(found[2], 16)


def quiet_run(driver, folder, fout, spread, table=None):
    """A driver run in an empty folder, with a library that does not exist; returns the run and the new files."""
    tables = folder / "tables"
    tables.mkdir()
    if table is not None:
        shutil.copy(table, tables / TABLE_NAME)
    (folder / "bringup.sp").write_text("* deck\n.end\n")
    before = sorted(path.relative_to(folder) for path in folder.rglob("*"))
    done = subprocess.run([str(driver), "--fout", fout, "--spread", spread, "--deck", "bringup.sp", "--tables",
                           "tables", "--ngspice", str(folder / "missing" / "libngspice.so"), "--log", "ngspice.log"],
                          cwd=folder, capture_output=True, text=True)
    after = sorted(path.relative_to(folder) for path in folder.rglob("*"))
    print(done.stdout + done.stderr)
    return done, [path for path in after if path not in before]


def good_table(folder):
    path = folder / "good.hex"
    path.write_text("".join(f"{value & 0xFFFF:04x}\n" for value in range(-16, 16)))
    return path


# Ratio

@pytest.mark.parametrize("fout, integer, fraction", [
    ("3.0e9", 12, 0x0000),
    ("2.4e9", 9, 0x999A),
    ("3.6e9", 14, 0x6666),
    ("2499990000", 9, 0xFFFD),
    ("2499999750", 10, 0x0000),
])
def test_ratio(driver, fout, integer, fraction):
    done = check(driver, fout, "0.5")
    print(done.stdout)
    assert done.returncode == 0
    assert ratio_of(done.stdout) == (integer, fraction)


def test_table_name_gives_ratio_and_spread(driver):
    assert f"bringup: table {TABLE_NAME}" in check(driver, "3.0e9", "0.5").stdout
    assert "bringup: table profile_n9.999a_s1.000.hex" in check(driver, "2.4e9", "1").stdout


def test_zero_spread_needs_no_table(driver):
    done = check(driver, "3.0e9", "0")
    assert done.returncode == 0
    assert "spread off" in done.stdout
    assert "bringup: table" not in done.stdout


# Bad input

BAD_INPUTS = [
    ("2.3e9", "0.5", "FOUT 2.3 GHz is outside 2.4 to 3.6 GHz"),
    ("3.7e9", "0.5", "FOUT 3.7 GHz is outside 2.4 to 3.6 GHz"),
    ("3.0e9", "-0.1", "SPREAD -0.1% is outside 0 to 1%"),
    ("3.0e9", "1.5", "SPREAD 1.5% is outside 0 to 1%"),
    ("3.0e9x", "0.5", "FOUT '3.0e9x' is not a number"),
    ("", "0.5", "FOUT '' is not a number"),
    ("abc", "0.5", "FOUT 'abc' is not a number"),
    ("nan", "0.5", "FOUT 'nan' is not a number"),
    ("inf", "0.5", "FOUT 'inf' is not a number"),
    ("3.0e9", "", "SPREAD '' is not a number"),
    ("3.0e9", "0.5x", "SPREAD '0.5x' is not a number"),
    ("3.0e9", "nan", "SPREAD 'nan' is not a number"),
    ("3.0", "0.5", "FOUT 3.0 reads as 3 Hz; FOUT is in Hz, for example 3.0e9 for 3.0 GHz"),
    ("3.6", "0.5", "FOUT 3.6 reads as 3.6 Hz; FOUT is in Hz, for example 3.0e9 for 3.0 GHz"),
    ("2400", "0.5", "FOUT 2400 reads as 2400 Hz; FOUT is in Hz, for example 3.0e9 for 3.0 GHz"),
    ("999999", "0.5", "FOUT 999999 reads as 999999 Hz; FOUT is in Hz, for example 3.0e9 for 3.0 GHz"),
]


@pytest.mark.parametrize("fout, spread, message", BAD_INPUTS)
def test_bad_input_is_refused_in_the_check(driver, fout, spread, message):
    done = check(driver, fout, spread)
    assert done.returncode == 2
    assert f"bringup: error: {message}" in done.stderr
    assert "ratio" not in done.stdout


@pytest.mark.parametrize("fout, spread, message", BAD_INPUTS)
def test_bad_input_writes_nothing(driver, tmp_path, fout, spread, message):
    done, written = quiet_run(driver, tmp_path, fout, spread, good_table(tmp_path))
    assert done.returncode == 2
    assert f"bringup: error: {message}" in done.stderr
    assert "loading" not in done.stdout and "write" not in done.stdout
    assert written == []


@pytest.mark.parametrize("case, message", [
    (None, f"no profile table tables/{TABLE_NAME}"),
    ("profile_short.hex", f"tables/{TABLE_NAME} has 31 lines, expected 32"),
    ("profile_whole_period.hex", f"tables/{TABLE_NAME} has more than 32 lines"),
    ("profile_no_negation.hex", f"tables/{TABLE_NAME} line 9: 8000 has no negation for the second half"),
    ("profile_bad_digit.hex", f"tables/{TABLE_NAME} line 21: '0g1a' is not four hex digits"),
    ("profile_five_digits.hex", f"tables/{TABLE_NAME} line 6: '01f4a' is not four hex digits"),
])
def test_bad_table_writes_nothing(driver, tmp_path, case, message):
    done, written = quiet_run(driver, tmp_path, "3.0e9", "0.5", CASES / case if case else None)
    assert done.returncode == 2
    assert f"bringup: error: {message}" in done.stderr
    assert "loading" not in done.stdout and "write" not in done.stdout
    assert written == []


def test_good_input_goes_on_to_load_ngspice(driver, tmp_path):
    done, written = quiet_run(driver, tmp_path, "3.0e9", "0.5", good_table(tmp_path))
    assert done.returncode == 1
    assert "32 entries from -16 to 15" in done.stdout
    assert "bringup: loading" in done.stdout
    assert "libngspice.so" in done.stderr
    assert written == []


def test_make_refuses_a_fout_in_ghz_before_building(driver):
    corner = "unitcheck"
    done = subprocess.run(["make", "--no-print-directory", "bringup", "FOUT=3.0", "SPREAD=0.5", f"CORNER={corner}"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "FOUT 3.0 reads as 3 Hz; FOUT is in Hz, for example 3.0e9 for 3.0 GHz" in done.stderr
    assert "fit" not in done.stdout
    assert not (ROOT / "build" / "bringup" / corner).exists()


def test_python_step_refuses_before_the_run_folder(driver, tmp_path):
    folder = tmp_path / "run"
    done = subprocess.run([sys.executable, str(ROOT / "bringup" / "run.py"), "run", "--fout", "3.7e9", "--spread",
                           "0.5", "--fit", str(FIT), "--out", str(folder), "--driver", str(driver)],
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "FOUT 3.7 GHz is outside 2.4 to 3.6 GHz" in done.stderr
    assert not folder.exists()


# Spread measurement

def phase_record(path, periods=1.55, spread=0.5, period=PERIOD, sense=1, start=6e-6, noise=5e6, header=None):
    """A phase record of a triangle spread at 3.0 GHz, with shaped frequency noise as the modulator leaves."""
    step = 1e-9
    time_axis = np.arange(0, start + periods * period, step)
    triangle = np.mod((time_axis - start) / period, 1.0)
    triangle = np.where(triangle < 0.25, 4 * triangle, np.where(triangle < 0.75, 2 - 4 * triangle, 4 * triangle - 4))
    offset = np.where(time_axis >= start, sense * spread / 100 * 3e9 * triangle, 0.0)
    white = np.random.default_rng(7).standard_normal(time_axis.size + 1)
    offset = offset + noise * np.diff(white) / np.sqrt(2)
    phase = np.concatenate([[0.0], np.cumsum(offset[:-1] * step)])
    values = {"fout_hz": 3e9, "programmed_hz": 3e9, "spread_pct": spread, "spread_start_s": start}
    values.update(header or {})
    lines = ["# ravspread bring-up phase record", *(f"# {key} {value}" for key, value in values.items() if value),
             "# time_s phase_cycles", *(f"{moment:.10e} {cycles:.10e}" for moment, cycles in zip(time_axis, phase))]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("spread, period", [(0.5, PERIOD), (0.25, PERIOD), (1.0, PERIOD), (0.5, PERIOD / 2)])
def test_measurement_reads_a_known_triangle(tmp_path, spread, period):
    path = phase_record(tmp_path / "phase.txt", periods=1.55 * PERIOD / period, spread=spread, period=period)
    figures = bringup_run.report_spread(path)
    assert figures["deviation_pct"] == pytest.approx(2 * spread, rel=0.01)
    assert figures["programmed_deviation_pct"] == pytest.approx(2 * spread)
    assert figures["period_us"] == pytest.approx(period * 1e6, rel=0.001)
    assert figures["programmed_period_us"] == pytest.approx(32.256)


def test_measurement_refuses_a_falling_triangle(tmp_path):
    with pytest.raises(bringup_run.BringupError, match="falls where the profile rises"):
        bringup_run.report_spread(phase_record(tmp_path / "phase.txt", sense=-1))


@pytest.mark.parametrize("periods", [0.8, 1.2])
def test_measurement_refuses_a_short_record(tmp_path, periods):
    with pytest.raises(bringup_run.BringupError, match="too short for one modulation period"):
        bringup_run.report_spread(phase_record(tmp_path / "phase.txt", periods=periods))


def test_measurement_refuses_a_flat_record(tmp_path):
    with pytest.raises(bringup_run.BringupError, match="spread not measured"):
        bringup_run.report_spread(phase_record(tmp_path / "phase.txt", spread=0.0, noise=0.0,
                                               header={"spread_pct": 0.5}))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:8] + ["1.0e-05 0.25 7"] + lines[8:], "is not a time and a phase"),
    (lambda lines: lines[:8] + ["1.0e-05 x"] + lines[8:], "is not a time and a phase"),
    (lambda lines: lines[:8] + ["1.0e-05 nan"] + lines[8:], "NaN or infinite"),
    (lambda lines: lines[:10] + ["0.0 0.0"] + lines[10:], "goes back in time"),
    (lambda lines: [line for line in lines if "spread_start_s" not in line], "no spread_start_s"),
    (lambda lines: [line.replace("3000000000.0", "3.0e9GHz") for line in lines], "has no number"),
    (lambda lines: lines[:6], "holds 0 points"),
])
def test_measurement_refuses_a_garbled_record(tmp_path, change, message):
    path = phase_record(tmp_path / "phase.txt")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(bringup_run.BringupError, match=message):
        bringup_run.report_spread(path)


def test_measurement_refuses_a_missing_record(tmp_path):
    with pytest.raises(bringup_run.BringupError, match="cannot read the phase record"):
        bringup_run.report_spread(tmp_path / "phase.txt")


def test_python_step_refuses_a_tail_shorter_than_the_measurement(driver, tmp_path):
    folder = tmp_path / "run"
    done = subprocess.run([sys.executable, str(ROOT / "bringup" / "run.py"), "run", "--fout", "3.0e9", "--spread",
                           "0.5", "--fit", str(FIT), "--out", str(folder), "--driver", str(driver), "--tail-cycles",
                           "8064"], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "--tail-cycles 8064 is shorter than the 12221 reference cycles" in done.stdout
    assert not folder.exists()


# Register header

def test_register_header_matches_the_register_map(tmp_path):
    text = (ROOT / "doc" / "register_map.rst").read_text()
    rows, open_row = [], False
    for line in text.splitlines():
        row = re.match(r"(0x[0-9A-F]{2})(?:-0x[0-9A-F]{2})?\s+([A-Z_]+)\s+(rw|ro|wo)\s+\d+\s+(.*)$", line)
        if row:
            rows.append(list(row.groups()))
        elif open_row and line.startswith(" ") and line.strip():
            rows[-1][3] += " " + line.strip()
        open_row = bool(row) or (open_row and line.startswith(" "))
    assert len(rows) == 14, rows
    span = re.search(r"(?m)^0x40-0x([0-9A-F]{2})\s+TABLE\s", text)
    assert span, "no TABLE row"
    table_entries = int(span[1], 16) - 0x40 + 1
    section = text.split("Sequencer states")[1].split("Cause")[0]
    states = re.findall(r"(?m)^(\d+)\s+([a-z][a-z ]*?)\s{2,}", section)
    assert len(states) == 12, states

    # Print the header's values from C
    names = [name for _, name, _, _ in rows]
    probe = tmp_path / "probe.c"
    lines = ['#include <stdio.h>', '#include "ravspread_regs.h"', "int main(void) {"]
    lines += [f'  printf("{name} %u\\n", (unsigned) RAVSPREAD_{name});' for name in names]
    lines += [f'  printf("STATE {state} %u\\n", (unsigned) RAVSPREAD_STATE_{name.upper().replace(" ", "_")});'
              for state, name in states]
    for field in ("CONTROL_ENABLE", "CONTROL_SPREAD_EN", "CONTROL_RECAL", "CONTROL_MANUAL", "STATUS_LOCK",
                  "STATUS_CAL_FAIL", "STATUS_LOSS_SEEN", "STATUS_TRACK_END", "TRACK_ENABLE", "TRACK_RECAL",
                  "TRACK_INTERVAL_DEFAULT", "TRACK_CODE_MIDDLE"):
        lines.append(f'  printf("{field} %u\\n", (unsigned) RAVSPREAD_{field});')
    for field in ("STATUS_STATE", "STATUS_CAUSE", "RESULT_BAND", "RESULT_CODE"):
        lines.append(f'  for (unsigned k = 0; k < 16; k++) printf("{field} %u %u\\n", k, '
                     f'(unsigned) RAVSPREAD_{field}(1u << k));')
    lines += ['  printf("TABLE_ENTRIES %u\\n", (unsigned) RAVSPREAD_TABLE_ENTRIES);', "  return 0;", "}"]
    probe.write_text("\n".join(lines) + "\n")
    built = subprocess.run(["gcc", "-I", str(ROOT / "bringup"), "-o", str(tmp_path / "probe"), str(probe)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    printed = subprocess.run([str(tmp_path / "probe")], capture_output=True, text=True, check=True).stdout
    values = {}
    for line in printed.splitlines():
        *key, value = line.split()
        values[" ".join(key)] = int(value)

    # Addresses and states
    for address, name, _, _ in rows:
        assert values[name] == int(address, 16), name
    assert values["TABLE_ENTRIES"] == table_entries == 32
    for state, _ in states:
        assert values[f"STATE {state}"] == int(state)

    # Single-bit fields
    fields = {name: dict((label, bits) for bits, label in re.findall(r"\[([\d:]+)\] ([a-z_ ]+?)(?:,|$)", spec.strip()))
              for _, name, _, spec in rows}
    for label in ("enable", "spread_en", "recal", "manual"):
        assert values[f"CONTROL_{label.upper()}"] == 1 << int(fields["CONTROL"][label])
    for label in ("lock", "cal_fail", "loss_seen", "track_end"):
        assert values[f"STATUS_{label.upper()}"] == 1 << int(fields["STATUS"][label])
    assert values["TRACK_ENABLE"] == 1 << int(fields["TRACK"]["enable"])
    assert values["TRACK_RECAL"] == 1 << int(fields["TRACK"]["recal at a code end"])

    # Reset values of the tracker's registers
    resets = {name: int(reset) for _, name, _, reset in (
        re.match(r"(0x[0-9A-F]{2})\s+([A-Z_]+)\s+(rw|ro)\s+(\d+)", line).groups()
        for line in text.splitlines() if re.match(r"0x0[67C]\s", line))}
    assert values["TRACK_INTERVAL_DEFAULT"] == resets["TRACK_INTERVAL"]
    assert values["TRACK_CODE_MIDDLE"] == resets["TRACK_CODE"]

    # Wider fields: bit k of the register gives bit k - low of the field
    for macro, register, label in (("STATUS_STATE", "STATUS", "state"), ("STATUS_CAUSE", "STATUS", "failure cause"),
                                   ("RESULT_BAND", "RESULT", "chosen band"), ("RESULT_CODE", "RESULT", "pump code")):
        high, low = (int(bit) for bit in fields[register][label].split(":"))
        for k in range(16):
            expected = 1 << (k - low) if low <= k <= high else 0
            assert values[f"{macro} {k}"] == expected, (macro, k)


# Model run

def model_run(tmp_path, spread, tail_cycles=None):
    for path in (DRIVER, LOGIC):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is not built; make test builds it")
    command = [sys.executable, str(ROOT / "bringup" / "run.py"), "run", "--fout", "3.0e9", "--spread", spread, "--fit",
               str(FIT), "--out", str(tmp_path / "run")]
    if tail_cycles is not None:
        command += ["--tail-cycles", str(tail_cycles)]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def offsets(text):
    return [float(value) for value in re.findall(r"output\s+[-+][\d.]+ MHz \(([-+][\d.]+)%\)", text)]


def test_model_run_follows_one_modulation_period(tmp_path):
    done = model_run(tmp_path, "0.5")
    assert done.returncode == 0
    assert "bringup: PASS: locked at 3.000000 GHz with spread running" in done.stdout

    # Calibration
    predicted = re.search(r"from the fit: band (\d+), code (\d+)", done.stdout)
    result = re.search(r"RESULT 0x[0-9a-f]{4}: band (\d+), pump code (\d+)", done.stdout)
    assert predicted and result
    assert result.groups() == predicted.groups()
    rose = re.search(r"the lock line rose at [\d.]+ us, ([\d.]+) us after enable", done.stdout)
    assert rose and 4.0 < float(rose[1]) < 8.0

    # Spread follows the triangle's first quarter
    seen = offsets(done.stdout)
    assert len(seen) == 48
    assert 0 < seen[0] < RAMP_PER_POLL_PCT
    assert seen[1] - seen[0] == pytest.approx(RAMP_PER_POLL_PCT, rel=0.15)
    assert "loss_seen 1" not in done.stdout

    # Whole period, measured
    deviation = re.search(r"peak-to-peak deviation ([\d.]+)%, programmed ([\d.]+)%", done.stdout)
    period = re.search(r"modulation period ([\d.]+) us \(([\d.]+) kHz\), programmed ([\d.]+) us", done.stdout)
    assert deviation and period
    assert float(deviation[2]) == pytest.approx(1.0)
    assert float(deviation[1]) == pytest.approx(1.0, rel=0.03)
    assert float(period[3]) == pytest.approx(32.256)
    assert float(period[1]) == pytest.approx(32.256, rel=0.002)


def test_model_run_locks_without_spread(tmp_path):
    done = model_run(tmp_path, "0", tail_cycles=512)
    assert done.returncode == 0
    assert "bringup: PASS: locked at 3.000000 GHz with spread off" in done.stdout
    assert "write TABLE" not in done.stdout and "spread_en" not in done.stdout
    seen = offsets(done.stdout)
    assert len(seen) == 2
    assert all(abs(value) < 0.005 for value in seen)
