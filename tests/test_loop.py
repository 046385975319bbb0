"""Loop analysis"""

# import the model first, because it pins the numerical libraries to one core
from model import corners
from model.loop import Loop, nominal_loop

import math
import re
from pathlib import Path

import control
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def known_case(**changes):
    values = dict(icp=100e-6, kvco=1e9, ratio=12, r=3.43e3, c1=20e-12)
    values.update(changes)
    return Loop(**values)


def test_known_second_order_case():
    loop = known_case()
    print(f"known case: fn {loop.natural_frequency / 1e6:.4f} MHz (3.25), damping {loop.damping:.4f} (0.70)")
    assert loop.natural_frequency == pytest.approx(3.25e6, rel=0.01)
    assert loop.damping == pytest.approx(0.70, rel=0.01)


def test_sweep_matches_second_order_formulas():
    loop = known_case()
    omega_n, zeta = loop.omega_n, loop.damping

    # compare the bandwidth with the second-order formula
    spread = 1 + 2 * zeta ** 2
    expected = omega_n * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    print(f"known case bandwidth {loop.bandwidth() / 1e6:.4f} MHz, formula {expected / 1e6:.4f} MHz")
    assert loop.bandwidth() == pytest.approx(expected, rel=1e-4)

    # compare crossover and phase margin
    omega_z = 1 / (loop.r * loop.c1)
    square = (omega_n ** 4 / omega_z ** 2 + math.sqrt(omega_n ** 8 / omega_z ** 4 + 4 * omega_n ** 4)) / 2
    margin = math.degrees(math.atan(math.sqrt(square) / omega_z))
    print(f"known case phase margin {loop.phase_margin():.3f} deg, formula {margin:.3f} deg")
    assert loop.crossover() == pytest.approx(math.sqrt(square) / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(margin, abs=1e-3)


def test_factor_of_two_in_gain_moves_fn_by_root_two():
    loop = known_case()
    doubled = loop.scaled(icp=2.0)
    print(f"fn {loop.natural_frequency / 1e6:.3f} MHz, doubled gain {doubled.natural_frequency / 1e6:.3f} MHz")
    assert doubled.natural_frequency / loop.natural_frequency == pytest.approx(math.sqrt(2), rel=1e-9)
    assert doubled.bandwidth() > 1.3 * loop.bandwidth()


def test_nominal_loop_with_c2_and_delay():
    loop = nominal_loop()
    figures = loop.summary()
    print("nominal loop (model): " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))

    # check the textbook figures
    assert figures["fn_hz"] == pytest.approx(1.565e6, rel=0.005)
    assert figures["damping"] == pytest.approx(1.337, rel=0.005)
    assert figures["zero_hz"] == pytest.approx(585e3, rel=0.005)
    assert figures["third_pole_hz"] == pytest.approx(8.387e6, rel=0.005)

    # check the sweep with C2 and the delay
    assert figures["bandwidth_hz"] == pytest.approx(6.16e6, rel=0.01)
    assert figures["peaking_db"] == pytest.approx(1.35, abs=0.03)
    assert figures["phase_margin_deg"] == pytest.approx(54.9, abs=0.3)


def test_c2_and_delay_each_raise_peaking():
    full = nominal_loop()
    without_c2 = nominal_loop(c2=0.0)
    without_delay = nominal_loop(delay=0.0)
    print(f"peaking {full.peaking_db():.3f} dB, without C2 {without_c2.peaking_db():.3f} dB, "
          f"without delay {without_delay.peaking_db():.3f} dB")
    assert without_c2.peaking_db() < full.peaking_db()
    assert without_delay.peaking_db() < full.peaking_db()


def test_delay_lowers_phase_margin_by_crossover_times_delay():
    loop = nominal_loop()
    plain = nominal_loop(delay=0.0)
    lost = math.degrees(2 * math.pi * loop.crossover() * loop.delay)
    print(f"phase margin {plain.phase_margin():.3f} deg without delay, {loop.phase_margin():.3f} deg with, "
          f"expected loss {lost:.3f} deg")
    assert loop.crossover() == pytest.approx(plain.crossover(), rel=1e-9)
    assert plain.phase_margin() - loop.phase_margin() == pytest.approx(lost, abs=1e-6)


def test_pade_state_space_matches_exact_delay():
    loop = nominal_loop()
    system = control.ss(control.feedback(loop.transfer_function(pade_order=4), 1))
    frequency = np.logspace(5, 7.5, 40)
    pade = np.array([abs(control.evalfr(system, 2j * math.pi * f)) for f in frequency])
    exact = np.abs(loop.closed_loop(frequency))
    worst = np.max(np.abs(20 * np.log10(pade / exact)))
    print(f"Pade order 4 against exact delay, 100 kHz to 32 MHz: worst {worst:.2e} dB")
    assert worst < 0.01


@pytest.mark.parametrize("changes", [dict(r=-3.43e3), dict(c1=0.0), dict(icp=float("nan")),
                                     dict(kvco="1e9"), dict(delay=-1e-9)])
def test_garbled_parameters_fail(changes):
    print(f"garbled loop parameters {changes} must be refused")
    with pytest.raises(ValueError):
        known_case(**changes)


def fake_case(label, bandwidth, peaking):
    figures = dict(fn_hz=1e6, damping=1.0, bandwidth_hz=bandwidth, peaking_db=peaking, phase_margin_deg=60.0)
    return corners.Case(label, 3.0e9, 1.0, figures)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_extremes_pick_the_worst_in_either_order(order):
    cases = [fake_case("first", 5e6, 2.0), fake_case("second", 7e6, 1.0)]
    cases = [cases[index] for index in order]
    found = corners.extremes(cases)
    print(f"order {order}: lowest bandwidth at {found['bandwidth_hz'][0].corner}, "
          f"highest peaking at {found['peaking_db'][1].corner}")
    assert found["bandwidth_hz"][0].corner == "first"
    assert found["bandwidth_hz"][1].corner == "second"
    assert found["peaking_db"][1].corner == "first"
    assert found["peaking_db"][0].corner == "second"


def test_extremes_refuse_a_missing_figure():
    cases = [fake_case("first", 5e6, 2.0), fake_case("second", float("nan"), 1.0)]
    print("a NaN bandwidth must stop the search for extremes")
    with pytest.raises(ValueError):
        corners.extremes(cases)
    with pytest.raises(ValueError):
        corners.extremes([])


def test_misses_flag_rows_outside_the_limits():
    limits = dict(bandwidth_min_hz=4e6, bandwidth_max_hz=10e6, peaking_max_db=2.5)
    cases = [fake_case("low", 3.9e6, 1.0), fake_case("good", 6e6, 1.0),
             fake_case("peaky", 6e6, 2.6), fake_case("high", 10.1e6, 1.0)]
    found = corners.misses(cases, limits)
    print("misses: " + "; ".join(found))
    assert len(found) == 3
    assert not any(text.startswith("good") for text in found)


def test_missing_limits_file_fails(tmp_path):
    print("a missing or incomplete limits file must fail")
    with pytest.raises(FileNotFoundError):
        corners.load_limits(tmp_path / "absent.toml")
    partial = tmp_path / "partial.toml"
    partial.write_text('[[spec]]\nname = "peaking"\nmax = 2.5\n')
    with pytest.raises(KeyError):
        corners.load_limits(partial)


def test_corner_scaling_keeps_damping_proportional_to_scale():
    typical = corners.corner_loop("tt", 3.0e9, 1.0)
    slow = corners.corner_loop("ss", 3.0e9, 1.0)
    fast = corners.corner_loop("ff", 3.0e9, 1.0)
    print(f"damping tt {typical.damping:.3f}, ss {slow.damping:.3f}, ff {fast.damping:.3f}")
    assert slow.damping / typical.damping == pytest.approx(1.2, rel=1e-9)
    assert fast.damping / typical.damping == pytest.approx(0.8, rel=1e-9)
    assert slow.icp * slow.r == pytest.approx(27.5e-6 * 8.5e3, rel=1e-12)
    assert corners.corner_loop("tt", 2.4e9, 1.0).kvco / 9.6 == pytest.approx(112.5e6, rel=1e-12)


def test_corners_script_writes_page_and_plot(tmp_path):
    document, plot = tmp_path / "loop_analysis.rst", tmp_path / "loop_response.png"
    code = corners.main(["--document", str(document), "--plot", str(plot)])
    text = document.read_text()
    print(f"exit {code}, page {len(text)} characters, plot {plot.stat().st_size} bytes")
    assert code == 0
    assert "Generated by model/corners.py" in text.splitlines()[1]
    assert text.count("\ntt ") == text.count("\nss ") == text.count("\nff ") == 15
    assert plot.stat().st_size < 80_000


def test_corners_script_fails_without_limits(tmp_path):
    document = tmp_path / "loop_analysis.rst"
    code = corners.main(["--limits", str(tmp_path / "absent.toml"), "--document", str(document),
                         "--plot", str(tmp_path / "plot.png")])
    print(f"missing limits file: exit {code}")
    assert code != 0
    assert not document.exists()


# Loop bench measures

from benches import loop as bench  # noqa: E402


def test_params_are_set_line_by_line():
    deck = ".param stop=5n\n.param step=3p\nr1 a 0 {rline}\n.param rline=1k\n"
    text = bench.set_params(deck, {"stop": 4.02e-08, "rline": 5000})
    print(text)
    assert ".param stop=4.02e-08\n" in text and ".param rline=5000\n" in text and ".param step=3p\n" in text
    assert "r1 a 0 {rline}" in text


@pytest.mark.parametrize("deck", [".param stop=5n\n", ".param stop=5n\n.param rline=1k\n.param rline=2k\n",
                                  "* .param rline=1k\n"])
def test_params_missing_or_doubled_fail(deck):
    print(f"setting rline in {deck!r} must fail")
    with pytest.raises(ValueError):
        bench.set_params(deck, {"rline": 1e3})


def test_phase_errors_read_each_cycle_with_its_sign():
    reference = 1e-9 + 4e-9 * np.arange(12)
    lag = np.linspace(100e-12, -20e-12, 12)
    feedback = reference + lag
    errors = bench.phase_errors(reference, feedback)
    print("errors (ps): " + " ".join(f"{value * 1e12:+.1f}" for value in errors))
    assert len(errors) == 10
    assert np.allclose(errors, lag[:10], atol=1e-16)
    early = bench.phase_errors(reference, reference - 30e-12)
    assert np.allclose(early, -30e-12, atol=1e-16)


def test_phase_errors_need_ten_reference_edges():
    reference = 4e-9 * np.arange(9)
    with pytest.raises(SystemExit):
        bench.phase_errors(reference, reference + 1e-12)


def test_check_passes_a_right_correction():
    print("12 output cycles in each of 10 divided cycles, late edge and positive charge")
    bench.judge_check([12] * 10, 60e-12, 4e-15)
    bench.judge_check([12] * 10, -60e-12, -4e-15)


@pytest.mark.parametrize("counts", [[12] * 9, [12] * 9 + [11], [13] + [12] * 9, []])
def test_check_stops_on_a_miscount(counts):
    print(f"counts {counts} must stop the bench")
    with pytest.raises(SystemExit):
        bench.judge_check(counts, 60e-12, 4e-15)


@pytest.mark.parametrize("lag, charge", [(60e-12, -4e-15), (-60e-12, 4e-15), (60e-12, 0.0)])
def test_check_stops_on_a_wrong_sign(lag, charge):
    print(f"lag {lag * 1e12:+.0f} ps with {charge * 1e15:+.1f} fC must stop the bench")
    with pytest.raises(SystemExit):
        bench.judge_check([12] * 10, lag, charge)


def test_pump_charge_adds_both_capacitors():
    time = np.linspace(0, 40e-9, 401)
    plate = 0.35 + 1e-3 * (time > 10e-9)
    control = 0.35 + 2e-3 * (time > 10e-9)
    waves = {"plate": (time, plate), "vctrl": (time, control)}
    charge = bench.pump_charge(waves, 5e-9, 1.0)
    print(f"charge {charge * 1e15:.3f} fC (32 pF x 1 mV + 2.4 pF x 2 mV = 36.8 fC)")
    assert charge == pytest.approx(36.8e-15, rel=1e-9)
    assert bench.pump_charge(waves, 20e-9, 1.0) == pytest.approx(0.0, abs=1e-20)
    assert bench.pump_charge(waves, 5e-9, 1.2) == pytest.approx(1.2 * 36.8e-15, rel=1e-9)


def test_step_caps_start_lower_at_ff_only():
    def caps(process, run, given):
        return list(bench.steps({"process": process}, run, given))
    assert caps("ff", "ring", bench.RING_STEPS) == [3e-12]
    assert caps("ff", "settle", bench.SETTLE_STEPS) == [5e-12, 4e-12, 3e-12]
    assert caps("tt", "ring", bench.RING_STEPS) == bench.RING_STEPS
    assert caps("ss", "settle", bench.SETTLE_STEPS) == bench.SETTLE_STEPS


def test_a_stop_is_run_once_more_without_klu_and_counted(tmp_path, monkeypatch):
    from benches import ngrun
    solvers = []

    def stops_once(name, folder, values):
        solvers.append(bench.SOLVER["klu"])
        if len(solvers) == 1:
            raise ngrun.SimulationFailed("deck failed: ['doAnalyses: TRAN:  Timestep too small; initial timepoint']")
        return "log", 1.0

    monkeypatch.setattr(bench, "run_deck", stops_once)
    monkeypatch.setattr(bench, "REPEATS", [])
    assert bench.run_guarded("loop_settle.sp", tmp_path, {}, 7e-12) == ("log", 1.0)
    print(f"solvers tried {solvers}, repeats {bench.REPEATS}")
    assert solvers == [True, False] and bench.SOLVER["klu"]
    assert len(bench.REPEATS) == 1 and "loop_settle.sp" in bench.REPEATS[0]

    # a run that completes is not repeated, and any other failure ends the bench
    solvers.clear()
    monkeypatch.setattr(bench, "run_deck", lambda name, folder, values: solvers.append(1) or ("log", 1.0))
    bench.run_guarded("loop_open.sp", tmp_path, {}, 5e-12)
    assert solvers == [1] and len(bench.REPEATS) == 1

    def crashes(name, folder, values):
        raise ngrun.SimulationFailed("deck failed: ['Error: unable to open cells.spice']")
    monkeypatch.setattr(bench, "run_deck", crashes)
    with pytest.raises(ngrun.SimulationFailed):
        bench.run_guarded("loop_open.sp", tmp_path, {}, 5e-12)
    assert len(bench.REPEATS) == 1 and bench.SOLVER["klu"]


def test_klu_is_stripped_only_while_switched_off(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param stop=1n\n.options klu method=trap gmin=1e-10\n")
    written = []
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    monkeypatch.setattr(bench.ngrun, "run", lambda path, folder, text: written.append(text) or "")
    for klu in (True, False):
        bench.SOLVER["klu"] = klu
        bench.run_deck("deck.sp", tmp_path, {"stop": 2e-9})
    bench.SOLVER["klu"] = True
    assert ".options klu method=trap" in written[0]
    assert ".options method=trap gmin=1e-10" in written[1]


def test_retry_only_on_the_time_step():
    from benches import ngrun
    assert bench.retry_on_time_step(ngrun.SimulationFailed("deck failed: ['TRAN:  Timestep too small; time = 1e-9']")) is None
    with pytest.raises(ngrun.SimulationFailed):
        bench.retry_on_time_step(ngrun.SimulationFailed("deck failed: ['Error: unable to open cells.spice']"))


# Logic and tracking lines of the transistor decks

def logic_vectors(text):
    line = next(line for line in text.replace("\n+", " ").split("\n") if line.startswith("alogic "))
    inputs, outputs = line.split("[")[1:3]
    return inputs.split("]")[0].split(), outputs.split("]")[0].split()


@pytest.mark.parametrize("deck", ["loop_settle.sp", "loop_transistor.sp", "power.sp"])
def test_decks_give_the_logic_the_tracker_ports(deck):
    text = (ROOT / "benches" / deck).read_text()
    inputs, outputs = logic_vectors(text)
    print(f"{deck}: {len(inputs)} logic inputs, {len(outputs)} outputs")
    assert len(inputs) == 6 and inputs[3:] == ["d_vc_hi", "d_vc_mid", "d_vc_lo"]
    assert len(outputs) == 42 and outputs[22:] == [f"d_t{bit}" for bit in range(19, -1, -1)]
    assert "awindow [window window window] [d_vc_hi d_vc_mid d_vc_lo] clock_in" in text


@pytest.mark.parametrize("deck", ["loop_open.sp", "loop_transistor.sp"])
def test_transistor_decks_hold_code_128(deck):
    text = (ROOT / "benches" / deck).read_text()
    driven = dict(re.findall(r"(?m)^rd_(t\w+) (a_code\w+) ", text))
    print(f"{deck}: code lines {driven}")
    assert sorted(driven) == sorted([f"trk{bit}" for bit in range(4)] + [f"tseg{seg}" for seg in range(15)])
    high = sorted(line for line, source in driven.items() if source == "a_codehi")
    assert high == sorted(f"tseg{seg}" for seg in range(8))
    assert "vcodehi a_codehi 0 {vdd}" in text and "vcodelo a_codelo 0 0" in text



# Operating point hint for the KLU runs

RAW = """Title: hint
Plotname: Transient Analysis
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vctrl)\tvoltage
\t2\tv(n.xtop.xpfd.nr8n#di)\tvoltage
\t3\ti(vsup)\tcurrent
\t4\tv(xtop.xpfd.ust)\tvoltage
Values:
 0\t0.000000e+00
\t3.500000e-01
\t1.000000e-03
\t-2.000000e-04
\t7.000000e-01
 1\t1.000000e-15
\t3.600000e-01
\t2.000000e-03
\t-3.000000e-04
\t6.000000e-01
"""


def test_hint_deck_keeps_only_the_operating_point():
    deck = ("title\n.options klu method=trap gmin=1e-10\n.meas tran vtop avg v(top) from=1n to=5n\n"
            ".tran 5p 40n 0 5p\n.control\nsave v(a)\nrun\nwrdata loop.dat v(a)\n.endc\n.end\n")
    text = bench.hint_deck(deck)
    print(text)
    assert ".options klu method=trap gmin=1e-10" in text
    assert ".meas" not in text and ".tran 1f 1f\n" in text and "wrdata" not in text
    assert f"write {bench.HINT_RAW}" in text and "set filetype=ascii" in text
    with pytest.raises(ValueError):
        bench.hint_deck("title\n.options klu\n.tran 5p 40n\n.end\n")


def test_first_point_reads_node_voltages_only():
    voltages = bench.first_point(RAW)
    print(voltages)
    assert voltages == {"vctrl": 0.35, "xtop.xpfd.ust": 0.7}


@pytest.mark.parametrize("raw", [RAW.split("Values:")[0], RAW.replace("Variables:", "Names:"),
                                 RAW.replace("7.000000e-01", "garbled"), RAW[:RAW.index("\t3.500000e-01") + 14]])
def test_first_point_refuses_a_garbled_raw_file(raw):
    with pytest.raises(ValueError):
        bench.first_point(raw)


def test_nodesets_leave_given_nodes_alone():
    deck = ".ic v(xtop.xpfd.UST)=0\n+ v(b)=1\n.options klu method=trap\n.tran 5p 40n\n"
    text = bench.with_nodesets(deck, {"vctrl": 0.35, "xtop.xpfd.ust": 0.7, "b": 0.2, "c": 0.1})
    print(text)
    assert text.index(".nodeset v(vctrl)=0.35 v(c)=0.1\n") < text.index(".options klu")
    assert text.count(".nodeset") == 1
    with pytest.raises(ValueError):
        bench.with_nodesets(".tran 5p 40n\n", {"vctrl": 0.35})


def test_run_deck_hints_only_klu_transients(tmp_path, monkeypatch):
    decks = {"tran.sp": "t\n.ic v(a)=0\n.options klu method=trap\n.tran 5p 40n\n.control\nrun\n.endc\n",
             "op.sp": "t\n.options klu\n.control\nop\n.endc\n"}
    for name, text in decks.items():
        (tmp_path / name).write_text(text)
    runs = []

    def fake_run(path, folder, text):
        runs.append((path.name, text))
        (folder / bench.HINT_RAW).write_text(RAW)
        return ""

    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    monkeypatch.setattr(bench.ngrun, "run", fake_run)
    bench.run_deck("tran.sp", tmp_path, {})
    assert [name for name, _ in runs] == ["hint_tran.sp", "tran.sp"]
    assert ".options method=trap" in runs[0][1]
    assert ".nodeset v(vctrl)=0.35 v(xtop.xpfd.ust)=0.7\n.options klu" in runs[1][1]
    runs.clear()
    bench.run_deck("op.sp", tmp_path, {})
    bench.SOLVER["klu"] = False
    bench.run_deck("tran.sp", tmp_path, {})
    bench.SOLVER["klu"] = True
    assert [name for name, _ in runs] == ["op.sp", "tran.sp"] and ".nodeset" not in runs[1][1]


def test_hint_falls_back_to_klu_and_then_to_no_hint(tmp_path, monkeypatch):
    from benches import ngrun
    deck = "t\n.options klu method=trap\n.tran 5p 40n\n.control\nrun\n.endc\n"
    solvers = []

    def sparse_fails(path, folder, text):
        solvers.append("klu" if ".options klu" in text else "sparse")
        if solvers[-1] == "sparse":
            raise ngrun.SimulationFailed("hint failed: ['doAnalyses: TRAN:  Timestep too small; initial timepoint']")
        (folder / bench.HINT_RAW).write_text(RAW)
        return ""

    monkeypatch.setattr(bench.ngrun, "run", sparse_fails)
    monkeypatch.setattr(bench, "HINT_SOLVER", {})
    text = bench.hinted(deck, "deck.sp", tmp_path)
    print(solvers)
    assert solvers == ["sparse", "klu"] and ".nodeset v(vctrl)=0.35" in text

    # the next hint of the same deck starts with KLU, another deck with the default solver
    solvers.clear()
    bench.hinted(deck, "deck.sp", tmp_path)
    bench.hinted(deck, "other.sp", tmp_path)
    assert solvers == ["klu", "sparse", "klu"]

    def both_fail(path, folder, text):
        raise ngrun.SimulationFailed("hint failed: ['doAnalyses: TRAN:  Timestep too small; initial timepoint']")
    monkeypatch.setattr(bench.ngrun, "run", both_fail)
    assert bench.hinted(deck, "deck.sp", tmp_path) == deck

    def crashes(path, folder, text):
        raise ngrun.SimulationFailed("hint failed: ['Error: unable to open cells.spice']")
    monkeypatch.setattr(bench.ngrun, "run", crashes)
    with pytest.raises(ngrun.SimulationFailed):
        bench.hinted(deck, "deck.sp", tmp_path)
