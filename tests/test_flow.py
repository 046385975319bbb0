"""Flow script parsers"""

import os

import pytest

from flow import run

# Two violations in the detailed router's report format, and the tail of its log
REPORT_TWO = """violation type: Short
	srcs: net:_0412_ net:_0413_
	bbox = ( 12.312, 30.240 ) - ( 12.330, 30.258 ) on Layer M2
violation type: Cut Spacing
	srcs: net:_1007_ PIN/VDD
	bbox = ( 40.005, 8.100 ) - ( 40.023, 8.118 ) on Layer V2
"""

LOG_TWO = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 3245.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 325.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

LOG_CLEAN = LOG_TWO.replace("= 2.", "= 0.")

# The global router's last congestion table, typed from the flow bench's run of 6413641, and the same
# table with overflow on M2 and M3
GRT_CLEAN = """[INFO GRT-0096] Final congestion report:
Layer         Resource        Demand        Usage (%)    Max H / Max V / Total Overflow
---------------------------------------------------------------------------------------
M1                   0             0            0.00%             0 /  0 /  0
M2               98674         31753           32.18%             0 /  0 /  0
M3              133581         32763           24.53%             0 /  0 /  0
M4              102358          6054            5.91%             0 /  0 /  0
M5               98587          1237            1.25%             0 /  0 /  0
M6               63041            29            0.05%             0 /  0 /  0
M7               71280             0            0.00%             0 /  0 /  0
---------------------------------------------------------------------------------------
Total           567521         71836           12.66%             0 /  0 /  0

[INFO GRT-0018] Total wirelength: 60792 um
[INFO GRT-0014] Routed nets: 12656
"""

GRT_CONGESTED = GRT_CLEAN.replace(
    "M2               98674         31753           32.18%             0 /  0 /  0",
    "M2               98674         99012          100.34%             3 /  0 / 57").replace(
    "M3              133581         32763           24.53%             0 /  0 /  0",
    "M3              133581        128470           96.17%             0 /  2 / 14").replace(
    "Total           567521         71836           12.66%             0 /  0 /  0",
    "Total           567521        234802           41.37%             3 /  2 / 71") + \
    "[ERROR GRT-0116] Global routing finished with congestion. Check the congestion regions in the DRC Viewer.\n"

TIMING = """Clock                   Period          Waveform
ref_clk                   4.00        0.00      2.00
fb_clk                    1.00        0.00      0.50
timing: periods_ns 4.0000 1.0000
timing: endpoints 3672
timing: setup_slack_ns 0.1332
timing: hold_slack_ns -0.0344
"""

EXTRACT = """extract: cells 14305
extract: cell_area_um2 1805.70
extract: core_area_um2 3736.62
extract: die_um 63.270 63.270
[INFO RCX-0443] 14243 nets finished
extract: done
"""


def test_violations_counted_from_the_report():
    assert run.route_violations(REPORT_TWO, LOG_TWO) == 2


def test_clean_route_reads_zero():
    assert run.route_violations("", LOG_CLEAN) == 0


@pytest.mark.parametrize("report, log", [
    (None, LOG_CLEAN),
    ("", None),
    ("", ""),
    (REPORT_TWO, LOG_CLEAN),
    ("", LOG_TWO),
    ("violations: some\n", LOG_CLEAN),
    ("", LOG_CLEAN.replace("= 0.", "= none.")),
])
def test_violations_fail_on_missing_or_disagreeing_reports(report, log):
    with pytest.raises(SystemExit):
        run.route_violations(report, log)


def test_corner_slacks_known_log():
    assert run.corner_slacks(TIMING) == (0.1332, -0.0344)


def test_corner_slacks_hold_the_sign_off_clocks():
    with pytest.raises(SystemExit):
        run.corner_slacks(TIMING.replace("periods_ns 4.0000 1.0000", "periods_ns 4.0000 4.0000"))
    with pytest.raises(SystemExit):
        run.corner_slacks(TIMING.replace("periods_ns 4.0000 1.0000", "periods_ns 1.0000 4.0000"))


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("timing: setup_slack_ns 0.1332\n", ""),
    TIMING.replace("timing: hold_slack_ns -0.0344\n", ""),
    TIMING.replace("timing: periods_ns 4.0000 1.0000\n", ""),
    TIMING.replace("0.1332", "0.13x2"),
    TIMING.replace("periods_ns 4.0000", "periods_ns four"),
    TIMING.replace("endpoints 3672", "endpoints 0"),
    TIMING.replace("-0.0344", "1000000000000000019884624838656.0000"),
    TIMING.replace("0.1332", "nan"),
])
def test_corner_slacks_fail_on_missing_or_garbled_logs(text):
    with pytest.raises(SystemExit):
        run.corner_slacks(text)


def test_worst_of_two_corners_in_both_orders():
    slow, fast = (0.133, 0.052), (0.371, 0.016)
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        found = run.worst_slacks(corners)
        assert (found["setup_slack_ns"], found["setup_corner"]) == (0.133, "slow")
        assert (found["hold_slack_ns"], found["hold_corner"]) == (0.016, "fast")
    swapped = run.worst_slacks({"slow": (0.371, 0.016), "fast": (-0.020, 0.052)})
    assert (swapped["setup_slack_ns"], swapped["setup_corner"]) == (-0.020, "fast")
    assert (swapped["hold_slack_ns"], swapped["hold_corner"]) == (0.016, "slow")


def test_worst_of_no_corner_fails():
    with pytest.raises(SystemExit):
        run.worst_slacks({})


def test_extract_figures_known_log():
    assert run.extract_figures(EXTRACT) == {"cells": 14305, "cell_area_um2": 1805.70, "core_area_um2": 3736.62}


@pytest.mark.parametrize("text", [
    "",
    EXTRACT.replace("extract: done\n", ""),
    EXTRACT.replace("extract: cells 14305\n", ""),
    EXTRACT.replace("1805.70", "18o5.70"),
    EXTRACT.replace("1805.70", "4000.00"),
])
def test_extract_figures_fail_on_missing_or_garbled_logs(text):
    with pytest.raises(SystemExit):
        run.extract_figures(text)


def test_overflow_read_from_the_last_table():
    assert run.global_overflow(GRT_CONGESTED) == 71
    assert run.global_overflow(GRT_CLEAN) == 0
    assert run.global_overflow(GRT_CONGESTED.split("[ERROR")[0] + GRT_CLEAN) == 0
    assert run.global_overflow(GRT_CLEAN + GRT_CONGESTED) == 71


@pytest.mark.parametrize("log", [
    None,
    "",
    "[INFO GRT-0018] Total wirelength: 31250 um\n",
    GRT_CLEAN.split("Total ")[0],
    GRT_CLEAN.replace("Layer ", "Level "),
    GRT_CLEAN.replace("M4              102358", "M4              102.4k"),
    GRT_CONGESTED.replace("3 /  2 / 71", "3 /  2 / 17"),
    GRT_CONGESTED.replace("3 /  0 / 57", "3 /  0 / 0"),
    GRT_CLEAN + "[ERROR GRT-0116] Global routing finished with congestion. Check the congestion regions.\n",
])
def test_overflow_fails_on_missing_garbled_or_disagreeing_logs(log):
    with pytest.raises(SystemExit):
        run.global_overflow(log)


def test_placed_misses_beyond_the_margin():
    found = {"setup_slack_ns": -0.25, "hold_slack_ns": 0.012}
    assert run.placed_misses(found, 0.1) == {"setup_slack_ns": -0.25}
    assert run.placed_misses(found, 0.5) == {}
    assert run.placed_misses({"setup_slack_ns": 0.04, "hold_slack_ns": -0.12}, 0.1) == {"hold_slack_ns": -0.12}
    assert run.placed_misses({"setup_slack_ns": -0.08, "hold_slack_ns": -0.02}, 0.1) == {}


@pytest.mark.parametrize("found, printed, left_out", [
    ({"route_violations": 71, "stopped": "global routing", "why": "overflow"},
     ["route_violations = 71\n"], ["setup_slack_ns", "hold_slack_ns"]),
    ({"setup_slack_ns": -1.2345, "stopped": "clock tree synthesis", "why": "a miss"},
     ["setup_slack_ns = -1.2345\n"], ["route_violations", "hold_slack_ns"]),
    ({"route_violations": 0, "setup_slack_ns": 0.104, "hold_slack_ns": 0.015, "setup_corner": "slow",
      "hold_corner": "fast"},
     ["route_violations = 0\n", "setup_slack_ns = 0.1040\n", "hold_slack_ns = 0.0150\n"], []),
])
def test_a_stopped_flow_prints_only_its_failing_figures(monkeypatch, capsys, tmp_path, found, printed, left_out):
    monkeypatch.setattr(run, "run_flow", lambda folder: found)
    monkeypatch.setattr("sys.argv", ["run.py", "--out", str(tmp_path)])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    run.main()
    out = capsys.readouterr().out
    for line in printed:
        assert line in out
    for name in left_out:
        assert f"{name} =" not in out


def congested_make(log_text, age=0.0):
    """A stand-in for the stock flow's make that fails after writing the global router's log."""
    def make(command, folder, log_name, minutes, env=None):
        logs = folder / "orfs" / "logs" / "asap7" / run.NICKNAME / "base"
        logs.mkdir(parents=True, exist_ok=True)
        (logs / "5_1_grt.log").write_text(log_text)
        if age:
            stamp = (logs / "5_1_grt.log").stat().st_mtime - age
            os.utime(logs / "5_1_grt.log", (stamp, stamp))
        run.fail("make failed (exit 2)")
    return make


def test_congested_global_route_returns_its_logs(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "run_tool", congested_make(GRT_CONGESTED))
    paths = run.orfs(tmp_path, "grt", congestion_stops=True)
    assert run.read_overflow(paths) == 71


@pytest.mark.parametrize("log_text, stops, age", [
    (GRT_CONGESTED, False, 0.0),
    (GRT_CLEAN, True, 0.0),
    (GRT_CONGESTED, True, 3600.0),
])
def test_other_flow_failures_stay_failures(monkeypatch, tmp_path, log_text, stops, age):
    monkeypatch.setattr(run, "run_tool", congested_make(log_text, age))
    with pytest.raises(SystemExit):
        run.orfs(tmp_path, "grt", congestion_stops=stops)
