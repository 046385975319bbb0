"""Logic and reset benches: summaries and typed oscillator data"""

import sys

import pytest

from benches import logic, reset

GOOD_CASE = """case cold_ss_3g0: start
  oscillator data tests/cases/oscillator_ss.txt, vdd 0.665 V
  ok   lock asserts without cal_fail (1490 reference cycles, 5.96 us)
  ok   chosen band is the nearest at mid-window
  ok   loop frequency 3.000001 GHz, +0.3 ppm from N x fref over the last 1 us
case cold_ss_3g0: PASS (3 checks passed, 0 failed, 7.61 us simulated)
checks 3 passed, 0 failed
"""

FAILED_CASE = """case loss_recal: start
  ok   first lock (6.10 us)
  FAIL lock falls (4.00 us after the jump)
  FAIL loss_seen set (STATUS 0x0001)
case loss_recal: FAIL (1 checks passed, 2 failed, 12.00 us simulated)
checks 1 passed, 2 failed
"""


def oscillator_text(levels=(0.2, 0.3, 0.4, 0.5), vdd=0.7, source=True, skip=None, swap=False):
    lines = ["# ss oscillator"]
    if source:
        lines.append("# from benches/osc.py --corner ss at commit 0123456")
    lines += [f"vdd {vdd}", "vctrl " + " ".join(f"{level:.4f}" for level in levels)]
    for band in range(32):
        if band == skip:
            continue
        base = 4.0 / (1 + 0.05 * band)
        freqs = [base * (1 + 0.1 * k) for k in range(len(levels))]
        if swap and band == 7:
            freqs = [4.0 / (1 + 0.05 * 5) * (1 + 0.1 * k) for k in range(len(levels))]
        lines.append(f"band {band} " + " ".join(f"{freq:.5f}" for freq in freqs))
    return "\n".join(lines) + "\n"


def test_case_summary_read():
    print("passing case read as (True, 0), failing case as (False, 2)")
    assert logic.parse_case("cold_ss_3g0", GOOD_CASE) == (True, 0)
    assert logic.parse_case("loss_recal", FAILED_CASE) == (False, 2)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("checks 3 passed, 0 failed\n", ""),
    lambda text: text.replace("case cold_ss_3g0: PASS", "case cold_ss_3g0: PAS"),
    lambda text: text.replace("checks 3 passed", "checks 4 passed"),
    lambda text: text.replace("PASS (3 checks passed, 0 failed", "PASS (3 checks passed, 1 failed"),
    lambda text: text.replace("PASS (3", "FAIL (3"),
    lambda text: text.replace("  ok   chosen", "  FAIL chosen"),
    lambda text: text + "case cold_ss_3g0: PASS (3 checks passed, 0 failed, 7.61 us simulated)\n",
    lambda text: text.replace("cold_ss_3g0: PASS", "cold_ss_3g6: PASS"),
], ids=["empty", "no checks line", "bad verdict", "counts disagree", "failed count unlisted", "fail with none failed",
        "listed fail uncounted", "two summaries", "other case"])
def test_garbled_case_summary_fails(garble):
    with pytest.raises(logic.BenchError):
        logic.parse_case("cold_ss_3g0", garble(GOOD_CASE))


def test_oscillator_table_read(tmp_path):
    path = tmp_path / "oscillator_ss.txt"
    path.write_text(oscillator_text())
    vdd, levels, table = logic.read_oscillator(path)
    print(f"vdd {vdd}, levels {levels}, band 0 {table[0]}, band 31 {table[31]}")
    assert vdd == 0.7
    assert levels == [0.2, 0.3, 0.4, 0.5]
    assert table[0][0] == pytest.approx(4.0e9)
    assert table[31][-1] == pytest.approx(4.0 / 2.55 * 1.3 * 1e9, rel=1e-4)


@pytest.mark.parametrize("text", [
    oscillator_text(source=False),
    oscillator_text(skip=12),
    oscillator_text(swap=True),
    oscillator_text(levels=(0.2, 0.4, 0.3, 0.5)),
    oscillator_text(levels=(0.25, 0.3, 0.4, 0.5)),
    oscillator_text().replace("band 3 ", "band 3 x"),
    oscillator_text().replace("vdd 0.7\n", ""),
    oscillator_text() + "band 3 1 2 3 4\n",
], ids=["no source", "band missing", "band out of order", "levels out of order", "window not from 0.20 V",
        "garbled number", "no vdd", "band repeated"])
def test_garbled_oscillator_table_fails(tmp_path, text):
    path = tmp_path / "oscillator_ss.txt"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_oscillator(path)


def test_missing_oscillator_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_oscillator(tmp_path / "oscillator_ss.txt")


def test_bench_stops_on_a_missing_case_file(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CASE_FOLDER", tmp_path)
    monkeypatch.setattr(sys, "argv", ["logic.py", "--out", str(tmp_path / "run")])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    print(f"bench stopped with: {stop.value.code}")
    assert stop.value.code not in (0, None)


def test_typed_corners_read_and_order():
    tables = {corner: logic.read_oscillator(logic.CASE_FOLDER / f"oscillator_{corner}.txt") for corner in logic.CORNERS}
    for corner, (vdd, levels, table) in tables.items():
        print(f"{corner}: vdd {vdd} V, band 0 at 0.20 V {table[0][0] / 1e9:.3f} GHz, "
              f"band 31 at the top {table[31][-1] / 1e9:.3f} GHz")
    assert tables["ss"][0] < tables["tt"][0] < tables["ff"][0]
    assert tables["ss"][2][0][0] < tables["tt"][2][0][0] < tables["ff"][2][0][0]
    assert tables["ss"][2][31][-1] < tables["tt"][2][31][-1] < tables["ff"][2][31][-1]


def test_reset_count_read():
    assert reset.unknown_outputs("reset_check: 40000 samples of 12 outputs\nunknown_outputs = 2\n") == 2
    assert reset.unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = x\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs=-1\n"],
                         ids=["missing", "empty", "garbled", "repeated", "negative"])
def test_garbled_reset_count_fails(text):
    with pytest.raises(reset.BenchError):
        reset.unknown_outputs(text)
