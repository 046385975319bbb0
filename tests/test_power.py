"""Power bench measures"""

import os

import numpy as np
import pytest

from benches import power

PERIOD = power.PERIOD
VDD = 0.7

# Four reference cycles of a dump: a clock, a flag high for one cycle, and a
# three-bit sum, ending as Icarus ends a dump
VCD = """$timescale 1ps $end
$scope module power_activity_tb $end
$var reg 1 ! ref_clk $end
$scope module dut $end
$scope module core $end
$var wire 1 " ref_clk $end
$var wire 1 # lock $end
$scope module mash $end
$var reg 3 $ sum [2:0] $end
$upscope $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
0#
b000 $
$end
#2000
1!
1"
#4000
0!
0"
1#
b101 $
#6000
1!
1"
#8000
0!
0"
0#
b100 $
#10000
1!
1"
#12000
0!
0"
b1 $
#14000
1!
1"
#16000
0!
0"
$dumpoff
x!
x"
x#
bxxx $
$end
"""

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.097332e-04 6.692446e-06 2.895563e-06 4.193212e-04  94.1%
Combinational        1.185822e-05 9.786665e-06 4.726593e-06 2.637148e-05   5.9%
------------------------------------------------------------------------
Total                4.215915e-04 1.647912e-05 7.622139e-06 4.456928e-04 100.0%
"""


def supply_current(cycles=6, base=(1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3), pulse=0.4e-3):
    """ngspice's current in a supply source: negative while it delivers, on an uneven time grid.

    Cycle k draws base[k] steadily, plus a triangular pulse of peak pulse and 0.5 ns base at 1 ns into the cycle."""
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, cycles * PERIOD], rng.uniform(0, cycles * PERIOD, 4000))))
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    inside = time - cycle * PERIOD
    triangle = pulse * np.clip(1 - np.abs(inside - 1.25e-9) / 0.25e-9, 0, None)
    return time, -(np.asarray(base)[cycle] + triangle)


PULSE_MEAN = 0.4e-3 * 0.25e-9 / PERIOD


def test_average_over_whole_cycles():
    time, current = supply_current()
    found = power.cycle_average(time, current, PERIOD, 3)
    expected = -(3e-3 + PULSE_MEAN)
    print(f"cycles 2 to 4: {found * 1e3:.5f} mA, expected {expected * 1e3:.5f} mA")
    assert found == pytest.approx(expected, rel=2e-3)

    # one cycle more, one less or one later all move the figure
    for start, cycles in ((0.0, 3), (PERIOD, 4), (PERIOD, 2), (2 * PERIOD, 3)):
        other = power.cycle_average(time, current, start, cycles)
        print(f"from cycle {start / PERIOD + 1:.0f}, {cycles} cycles: {other * 1e3:.5f} mA")
        assert abs(other - expected) > 0.1e-3


def test_supply_power_from_the_source_current():
    time, current = supply_current()
    found = power.supply_power(time, current, VDD, PERIOD, 3, "ring")
    expected = VDD * (3e-3 + PULSE_MEAN)
    print(f"ring supply {found * 1e3:.4f} mW, expected {expected * 1e3:.4f} mW")
    assert found == pytest.approx(expected, rel=2e-3)

    # a current read the wrong way round must fail
    with pytest.raises(power.BenchFailed, match="wrong sign"):
        power.supply_power(time, -current, VDD, PERIOD, 3, "ring")


def test_sum_by_block():
    time, current = supply_current()
    record = {"ring": (time, current), "div": (time, current / 4)}
    blocks = power.block_powers(record, VDD, PERIOD, 3, [("ring", "ring"), ("divider", "div")])
    ring = VDD * (3e-3 + PULSE_MEAN)
    print("blocks: " + ", ".join(f"{name} {value * 1e3:.4f} mW" for name, value in blocks.items()))
    assert blocks["ring"] == pytest.approx(ring, rel=2e-3)
    assert blocks["divider"] == pytest.approx(ring / 4, rel=2e-3)
    total = power.total_power(blocks, 0.5e-3)
    assert total == pytest.approx(ring * 1.25 + 0.5e-3, rel=2e-3)

    # a block the record lacks, and a logic figure that is no number, fail
    with pytest.raises(power.BenchFailed, match="no current"):
        power.block_powers(record, VDD, PERIOD, 3, [("ring", "ring"), ("output buffer", "out")])
    with pytest.raises(power.BenchFailed, match="logic"):
        power.total_power(blocks, float("nan"))
    with pytest.raises(power.BenchFailed, match="analog blocks"):
        power.total_power({}, 0.5e-3)


def test_short_or_broken_records_fail():
    time, current = supply_current()

    # the window runs past the record's end
    with pytest.raises(power.BenchFailed, match="short of the window"):
        power.cycle_average(time, current, 4 * PERIOD, 3)

    # too few samples a cycle
    with pytest.raises(power.BenchFailed, match="fewer than"):
        power.cycle_average(time[::200], current[::200], PERIOD, 3)

    # a sample that is not a number
    broken = current.copy()
    broken[1000] = np.nan
    with pytest.raises(power.BenchFailed, match="not a number"):
        power.cycle_average(time, broken, PERIOD, 3)

    # a part of a cycle
    with pytest.raises(power.BenchFailed, match="whole number"):
        power.cycle_average(time, current, PERIOD, 2.5)


def test_window_follows_the_handover():
    times = power.schedule(1.06e-9, 0.03e-9)
    print(", ".join(f"{key} {value:.4g}" for key, value in times.items()))
    assert times["refstart"] == pytest.approx(1.03e-9)
    assert times["handover"] == pytest.approx(4.06e-9)
    assert times["start"] == pytest.approx(5.03e-9)
    assert times["stop"] - times["start"] == pytest.approx(power.CYCLES * PERIOD + power.STOP_MARGIN)

    # the last fast cycle ends before the handover
    assert times["fastcycles"] == 186
    assert power.FAST_START + times["fastcycles"] * power.FAST_PERIOD < times["handover"]

    # a handover before the logic's fast cycles are done fails
    with pytest.raises(power.BenchFailed, match="fast cycles"):
        power.schedule(-0.1e-9, 0.03e-9)


def test_divider_counts():
    power.judge_counts([12, 13, 11])
    power.judge_counts([9, 12])

    # counts the modulator cannot give, a run of 12 alone and too few cycles fail
    for counts in ([0, 0], [12, 17], [8, 12, 12], [12, 12, 12], [13]):
        with pytest.raises(power.BenchFailed):
            power.judge_counts(counts)


def test_opensta_total():
    found = power.report_total(REPORT)
    print(f"logic total {found * 1e3:.4f} mW")
    assert found == pytest.approx(4.456928e-4)

    # a missing or garbled Total line fails
    with pytest.raises(power.BenchFailed, match="no Total"):
        power.report_total(REPORT.replace("Total ", "Sum "))
    with pytest.raises(power.BenchFailed, match="garbled"):
        power.report_total(REPORT.replace("7.622139e-06", "7.62x139e-06"))
    with pytest.raises(power.BenchFailed, match="does not add up"):
        power.report_total(REPORT.replace("4.456928e-04 100.0%", "8.913856e-04 100.0%"))
    with pytest.raises(power.BenchFailed, match="no usable"):
        power.report_total(REPORT.replace("4.456928e-04 100.0%", "nan 100.0%"))


def test_annotated_nets_on_the_routed_netlist():
    log = ("Clock Period Waveform\npower: 1496 of 2203 nets annotated\n"
           "power: 770 of them through the outputs of registers\n" + REPORT)
    assert power.annotated_nets(log) == (1496, 2203, 770)

    # a missing or garbled count, or one that found nothing, fails
    with pytest.raises(power.BenchFailed, match="did not report"):
        power.annotated_nets(REPORT)
    with pytest.raises(power.BenchFailed, match="did not report"):
        power.annotated_nets(log.replace("power: 770 of them through the outputs of registers\n", ""))
    with pytest.raises(power.BenchFailed, match="garbled"):
        power.annotated_nets(log.replace("770 of them", "7x0 of them"))
    with pytest.raises(power.BenchFailed, match="more than it annotated"):
        power.annotated_nets(log.replace("770 of them", "1500 of them"))
    with pytest.raises(power.BenchFailed, match="garbled"):
        power.annotated_nets(log.replace("1496 of", "14g6 of"))
    with pytest.raises(power.BenchFailed, match="did not reach"):
        power.annotated_nets(log.replace("1496 of", "0 of"))
    with pytest.raises(power.BenchFailed, match="did not reach"):
        power.annotated_nets(log.replace("1496 of 2203", "2203 of 1496"))


def test_toggles_from_a_vcd(tmp_path):
    dump = tmp_path / "toggles.vcd"
    dump.write_text(VCD)
    toggles, length = power.vcd_toggles(dump, "power_activity_tb.dut.core")
    print(f"{length * 1e9:g} ns: " + ", ".join(f"{name} {count} {duty:.3f}" for name, (count, duty) in toggles.items()))
    assert length == pytest.approx(16e-9)
    assert toggles["ref_clk"] == (8, pytest.approx(0.5))
    assert toggles["lock"] == (2, pytest.approx(0.25))
    assert toggles["mash.sum[2]"] == (2, pytest.approx(0.5))
    assert toggles["mash.sum[1]"] == (0, pytest.approx(0.0))
    assert toggles["mash.sum[0]"] == (3, pytest.approx(0.5))
    assert set(toggles) == {"ref_clk", "lock", "mash.sum[2]", "mash.sum[1]", "mash.sum[0]"}

    # transitions a reference cycle, with the clock left to its definition
    script = power.activity_script(toggles, length)
    print(script)
    assert "power_activity {lock} 0.5 0.2500" in script
    assert "power_activity {mash.sum[0]} 0.75 0.5000" in script
    assert "ref_clk" not in script


def test_broken_vcd_fails(tmp_path):
    dump = tmp_path / "toggles.vcd"
    dump.write_text(VCD)

    # no end of the definitions
    cut = tmp_path / "cut.vcd"
    cut.write_text(VCD.replace("$enddefinitions $end", ""))
    with pytest.raises(power.BenchFailed, match="enddefinitions"):
        power.vcd_toggles(cut, "power_activity_tb.dut.core")

    # a scope the dump lacks
    with pytest.raises(power.BenchFailed, match="no signal"):
        power.vcd_toggles(dump, "power_activity_tb.dut.other")

    # a file that is not there
    with pytest.raises(power.BenchFailed, match="can't read"):
        power.vcd_toggles(tmp_path / "missing.vcd", "power_activity_tb.dut.core")


def test_time_reversals_of_the_icarus_shim():
    log = ("Note: run starts\n"
           "Error: time reversal (1.6717e-08->1.671491827e-08) in Icarus Shim VPI!\n"
           "Error: time reversal (9.392e-09->9.389502011e-09) in Icarus Shim VPI!\n"
           "Accepted timepoints = 6805\n")
    found = power.reversals_in(log, 5e-12)
    print("reversals (ps): " + " ".join(f"{value * 1e12:.3f}" for value in found))
    assert found == [pytest.approx(2.08173e-12, rel=1e-4), pytest.approx(2.497989e-12, rel=1e-4)]

    # a reversal of a whole step, one the wrong way and any other error fail
    with pytest.raises(power.BenchFailed, match="not under"):
        power.reversals_in("Error: time reversal (1.6717e-08->1.6711e-08) in Icarus Shim VPI!\n", 5e-12)
    with pytest.raises(power.BenchFailed, match="not under"):
        power.reversals_in("Error: time reversal (1.6711e-08->1.6717e-08) in Icarus Shim VPI!\n", 5e-12)
    with pytest.raises(power.BenchFailed, match="reported an error"):
        power.reversals_in(log + "Error: simulation(s) aborted\n", 5e-12)
    with pytest.raises(power.BenchFailed, match="reported an error"):
        power.reversals_in("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n", 5e-12)


def test_deck_writes_the_columns_in_the_bench_order():
    text = (power.ROOT / "benches" / "power.sp").read_text().replace("\n+", " ")
    written = next(line for line in text.split("\n") if line.startswith("wrdata power.dat")).split()[2:]
    assert written[:4] == ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(xtop.vctrl)"]
    assert written[4:] == ["i(vbias)", "i(vpfd)", "i(vring)", "i(vout)", "i(vdiv)", "i(vtrack)", "i(vrefdrv)",
                           "i(vtree)"]
    assert power.COLUMNS[4:] == ["bias", "pfd", "ring", "outbuf", "div", "track", "refdrv", "tree"]
    assert "xtrack vdd_track vss vctrl track_en ref_clk vc_hi vc_mid vc_lo track" in text


NETLIST = """module ravspread_logic (ref_clk, fb_clk, d, q);
  input ref_clk;
  input fb_clk;
  input d;
  output q;
  wire _1_;
  DFFHQNx1_ASAP7_75t_L \\held.bit[0]$_DFF_P_  (.CLK(ref_clk), .D(d), .QN(_1_));
  INVx1_ASAP7_75t_L _2_ (.A(_1_), .Y(q));
endmodule
"""

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "ravspread_logic"
*DATE "none"
*VENDOR "none"
*PROGRAM "none"
*VERSION "none"
*DESIGN_FLOW "none"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET q 1.0
*CONN
*P q O
*I _2_:Y O
*CAP
1 q 1.0
*END
"""


def sta_power(folder, activity):
    (folder / "logic.v").write_text(NETLIST)
    (folder / "logic.spef").write_text(SPEF)
    (folder / "activity.tcl").write_text(activity)
    env = dict(os.environ, POWER_LIBERTY=" ".join(str(path) for path in power.liberty_files()),
               POWER_NETLIST=str(folder / "logic.v"), POWER_SPEF=str(folder / "logic.spef"),
               POWER_ACTIVITY=str(folder / "activity.tcl"), POWER_PERIOD_NS="4")
    text = power.run_tool(["sta", "-no_init", "-no_splash", "-exit", str(power.ROOT / "benches" / "power.tcl")],
                          folder, "sta.log", env)
    return power.annotated_nets(text), power.report_total(text)


def test_register_outputs_take_the_counted_activity(tmp_path):
    # a signal that names no net is found as the register that holds it
    idle_folder, busy_folder = tmp_path / "idle", tmp_path / "busy"
    idle_folder.mkdir()
    busy_folder.mkdir()
    idle, idle_total = sta_power(idle_folder, "power_activity {held.bit[0]} 0 0.5\npower_activity {nothing} 0 0.5\n")
    busy, busy_total = sta_power(busy_folder, "power_activity {held.bit[0]} 0.5 0.5\npower_activity {nothing} 0 0.5\n")
    assert idle == busy == (1, 2, 1)

    # the inverter behind the register's renamed output follows the counted toggles
    assert busy_total > idle_total * 1.2
