"""Tracking bench: case summaries and typed drift data"""

import sys

import pytest

from benches import tracking

GOOD_CASE = """case ramp_ss: start
  ss data, table at 0.665 V and 125 C, calibrated at 0.735 V and -40 C
  ok   lock at 3.0 GHz without cal_fail (5.03 us), band 8, code 128
  ok   lock held through the ramp (0 losses)
  ok   code moved up, to 201
case ramp_ss: PASS (3 checks passed, 0 failed, 544.32 us simulated)
checks 3 passed, 0 failed
losses 0
"""

FAILED_CASE = """case ramp_ss: start
  ok   lock at 3.0 GHz without cal_fail (5.03 us), band 8, code 128
  lock lost at 139.49 us, vctrl 0.702 V, supply 0.713 V, 11.9 C, code 131
  lock lost at 141.41 us, vctrl 0.701 V, supply 0.713 V, 12.7 C, code 131
  FAIL lock held through the ramp (2 losses)
  FAIL vctrl stayed inside the window while locked
case ramp_ss: FAIL (1 checks passed, 2 failed, 544.32 us simulated)
checks 1 passed, 2 failed
losses 2
"""

DRIFT = """# tt drift data
# from `benches/drift.py --pushing-only` at commit 0123456
# from `benches/cp_rails.sp` and `benches/ring_beyond.py` at commit 0123456
corner tt
table_point 0.700 25
supply_pct_per_volt +145 provisional
temp_pct_per_degree -0.111 provisional
code_frequency 0.71 1.00 1.37 provisional
code_kvco 1.00 1.00 1.00 provisional
filter_us 6.0 provisional
pump_rail_mv 20 50 80 100 120 150 200
pump_down 0.180 0.431 0.649 0.768 0.860 0.948 1.000
pump_up 0.164 0.398 0.610 0.735 0.841 0.950 1.000
ring_beyond_mv 50 100 150
ring_below 0.9811 0.9677 0.9579
ring_above 1.0055 1.0082 1.0100
"""


def test_case_summary_read():
    print("passing case read as (True, 0, 0), failing case as (False, 2, 2)")
    assert tracking.parse_case("ramp_ss", GOOD_CASE) == (True, 0, 0)
    assert tracking.parse_case("ramp_ss", FAILED_CASE) == (False, 2, 2)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("losses 0\n", ""),
    lambda text: text + "losses 0\n",
    lambda text: text.replace("losses 0", "losses x"),
    lambda text: text.replace("losses 0", "losses -1"),
    lambda text: text.replace("case ramp_ss: PASS (3 checks passed, 0 failed, 544.32 us simulated)\n", ""),
    lambda text: text.replace("  ok   code moved", "  FAIL code moved"),
    lambda text: text.replace("checks 3 passed", "checks 2 passed"),
    lambda text: text.replace("ramp_ss: PASS", "ramp_ff: PASS"),
], ids=["empty", "no losses line", "two losses lines", "garbled losses", "negative losses", "no case line",
        "listed fail uncounted", "counts disagree", "other case"])
def test_garbled_case_summary_fails(garble):
    with pytest.raises((tracking.BenchError, tracking.logic.BenchError)):
        tracking.parse_case("ramp_ss", garble(GOOD_CASE))


def test_drift_data_read(tmp_path):
    path = tmp_path / "drift_tt.txt"
    path.write_text(DRIFT)
    found = tracking.read_drift(path, "tt", 0.7)
    print(f"read {found['supply_pct_per_volt']} %/V, provisional {found['provisional']}")
    assert found["supply_pct_per_volt"] == [145.0]
    assert found["code_frequency"] == [0.71, 1.0, 1.37]
    assert found["pump_up"][0] == pytest.approx(0.164)
    assert found["provisional"] == ["supply_pct_per_volt", "temp_pct_per_degree", "code_frequency", "code_kvco",
                                    "filter_us"]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("filter_us 6.0", "filter_us 6.o"),
    lambda text: text.replace("code_kvco 1.00 1.00 1.00 provisional\n", ""),
    lambda text: text + "filter_us 6.0\n",
    lambda text: text.replace("benches/", ""),
    lambda text: text.replace("corner tt", "corner ss"),
    lambda text: text.replace("code_frequency 0.71 1.00", "code_frequency 0.71 1.02"),
    lambda text: text.replace("code_frequency 0.71 1.00 1.37", "code_frequency 1.37 1.00 0.71"),
    lambda text: text.replace("pump_down 0.180 0.431", "pump_down 0.431 0.180"),
    lambda text: text.replace("ring_below 0.9811", "ring_below 1.0811"),
    lambda text: text.replace("ring_above 1.0055 1.0082", "ring_above 1.0082 1.0055"),
    lambda text: text.replace("table_point 0.700", "table_point 0.665"),
    lambda text: text.replace("pump_up 0.164 ", "pump_up "),
    lambda text: text.replace("filter_us 6.0 provisional", "filter_us 6.0 estimated"),
    lambda text: text + "spread 1\n",
], ids=["garbled number", "missing key", "repeated key", "no source", "other corner", "middle code not 1",
        "code ends swapped", "pump shares out of order", "ring below the edge faster", "ring above out of order",
        "table point against the oscillator", "too few values", "unknown trailing word", "unknown key"])
def test_garbled_drift_data_fails(tmp_path, garble):
    path = tmp_path / "drift_tt.txt"
    path.write_text(garble(DRIFT))
    with pytest.raises(tracking.BenchError):
        tracking.read_drift(path, "tt", 0.7)


def test_missing_drift_file_fails(tmp_path):
    with pytest.raises(tracking.BenchError):
        tracking.read_drift(tmp_path / "drift_tt.txt", "tt")


def test_typed_corners_read():
    for corner in tracking.CORNERS:
        vdd, _, _ = tracking.logic.read_oscillator(tracking.CASE_FOLDER / f"oscillator_{corner}.txt")
        found = tracking.read_drift(tracking.CASE_FOLDER / f"drift_{corner}.txt", corner, vdd)
        print(f"{corner}: {found['supply_pct_per_volt'][0]:+.0f} %/V, {found['temp_pct_per_degree'][0]:+.3f} %/C, "
              f"provisional {', '.join(found['provisional'])}")
        assert found["table_point"][0] == vdd


def test_bench_stops_on_a_missing_case_file(tmp_path, monkeypatch):
    monkeypatch.setattr(tracking, "CASE_FOLDER", tmp_path)
    monkeypatch.setattr(sys, "argv", ["tracking.py", "--out", str(tmp_path / "run")])
    with pytest.raises(SystemExit) as stop:
        tracking.main()
    print(f"bench stopped with: {stop.value.code}")
    assert stop.value.code not in (0, None)


def test_every_must_hold_case_is_a_case():
    names = [name for name, _ in tracking.CASES]
    assert len(names) == len(set(names))
    assert tracking.MUST_HOLD < set(names)
    assert tracking.SELF_CHECK in names and tracking.SELF_CHECK not in tracking.MUST_HOLD
