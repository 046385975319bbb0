"""Crossing figures and the held band's supply pushing."""

import math

import pytest

from benches import crossings, drift

CP_LOG = "\n".join(
    f"i{side}_c{code}_{place}_ua = {value}"
    for side, base in (("up", 20.0), ("dn", 20.0))
    for code in (0, 3, 7)
    for place, value in (("low", base * 0.98), ("mid", base), ("top", base * 0.99))
)


def test_pushing_slope_of_a_straight_line():
    points = [(0.69, 3.0e9 - 2.0e9 * 0.01), (0.70, 3.0e9), (0.71, 3.0e9 + 2.0e9 * 0.01)]
    assert drift.slope(points) == pytest.approx(2.0e9, rel=1e-9)


def test_pushing_slope_keeps_its_sign_and_order():
    falling = [(0.735, 2.9e9), (0.725, 3.0e9)]
    assert drift.slope(falling) == pytest.approx(-1.0e10, rel=1e-9)
    assert drift.slope(list(reversed(falling))) == pytest.approx(-1.0e10, rel=1e-9)


@pytest.mark.parametrize("points", [
    [],
    [(0.7, 3e9)],
    [(0.7, 3e9), (0.7, 3.1e9)],
    [(0.7, 3e9), (0.71, float("nan"))],
    [(0.7, 3e9), (0.71, -1.0)],
    [(0.7, 3e9), ("garbled", 3.1e9)],
])
def test_pushing_slope_fails_on_bad_points(points):
    with pytest.raises(ValueError):
        drift.slope(points)


def test_sweep_points_stay_inside_the_range():
    assert drift.sweep_points(0.70, 0.01, 0.665, 0.735) == [0.69, 0.70, 0.71]
    assert drift.sweep_points(0.665, 0.01, 0.665, 0.735) == [0.665, 0.675]
    assert drift.sweep_points(-40.0, 10.0, -40.0, 125.0) == [-40.0, -30.0]


def test_tolerated_takes_the_tightest_bound_in_either_order():
    limits = [(0.10, 1.0), (0.05, 1.0), (0.30, -2.0), (0.08, -2.0)]
    assert drift.tolerated(limits) == pytest.approx((-0.05, 0.04))
    assert drift.tolerated(list(reversed(limits))) == pytest.approx((-0.05, 0.04))


def test_tolerated_with_no_room_at_all():
    low, high = drift.tolerated([(-0.01, 0.0), (0.1, 1.0)])
    assert math.isnan(low) and math.isnan(high)


@pytest.mark.parametrize("limits", [[], [(float("inf"), 1.0)], [(0.1, float("nan"))]])
def test_tolerated_fails_on_bad_limits(limits):
    with pytest.raises(ValueError):
        drift.tolerated(limits)


def test_window_absorbs_a_known_drift():
    # The bottom edge at 2.9 GHz rises 1 GHz a unit and reaches 0.99 x 3.0 GHz
    # after 0.07. The top edge at 3.2 GHz rises 2 GHz a unit and falls to
    # 1.01 x 3.0 GHz after -0.085.
    limits = drift.window_limits((2.9e9, 3.2e9), (1.0e9, 2.0e9), 3.0e9)
    assert drift.tolerated(limits) == pytest.approx((-0.085, 0.07))


def test_window_absorbs_a_falling_drift():
    # A band that slows with the drift, as with temperature, swaps the sides.
    limits = drift.window_limits((2.9e9, 3.2e9), (-1.0e9, -2.0e9), 3.0e9)
    assert drift.tolerated(limits) == pytest.approx((-0.07, 0.085))


def test_window_limits_fail_on_falling_edges():
    with pytest.raises(ValueError):
        drift.window_limits((3.2e9, 2.9e9), (1.0e9, 2.0e9), 3.0e9)
    with pytest.raises(ValueError):
        drift.window_limits((0.0, 2.9e9), (1.0e9, 2.0e9), 3.0e9)


def test_narrowest_interval_in_either_order():
    intervals = [(-0.030, 0.050), (-0.020, 0.060), (-0.040, 0.010)]
    assert drift.narrowest(intervals) == (-0.020, 0.010)
    assert drift.narrowest(list(reversed(intervals))) == (-0.020, 0.010)


def test_narrowest_keeps_an_open_side():
    assert drift.narrowest([(-float("inf"), 0.02), (-0.01, 0.05)]) == (-0.01, 0.02)


@pytest.mark.parametrize("intervals", [[], [(-0.01, float("nan"))]])
def test_narrowest_fails_on_bad_intervals(intervals):
    with pytest.raises(ValueError):
        drift.narrowest(intervals)


def test_figures_are_read_and_missing_or_garbled_ones_fail():
    assert crossings.read_figures("f_low_ghz = 2.1\nf_high_ghz = 4.0\n", ["f_low_ghz", "f_high_ghz"]) == {
        "f_low_ghz": 2.1, "f_high_ghz": 4.0}
    with pytest.raises(ValueError):
        crossings.read_figures("f_low_ghz = 2.1\n", ["f_low_ghz", "f_high_ghz"])
    with pytest.raises(ValueError):
        crossings.read_figures("f_low_ghz = 2.1\nf_high_ghz = abc\n", ["f_low_ghz", "f_high_ghz"])


def test_rows_judge_both_sides():
    rows = crossings.load_rows()
    assert crossings.judged("f_low_ghz", 2.30, rows).verdict == "pass"
    assert crossings.judged("f_low_ghz", 2.40, rows).verdict == "miss"
    assert crossings.judged("f_high_ghz", 3.70, rows).verdict == "pass"
    assert crossings.judged("f_high_ghz", 3.60, rows).verdict == "miss"
    assert crossings.judged("bandwidth_min_mhz", 3.9, rows).verdict == "miss"
    assert crossings.judged("bandwidth_max_mhz", 10.5, rows).verdict == "miss"
    assert crossings.judged("modulus_errors", 0, rows).verdict == "pass"
    assert crossings.judged("modulus_errors", 1, rows).verdict == "miss"
    assert crossings.judged("peaking_max_db", float("nan"), rows).verdict == "failed"


def test_a_figure_with_no_row_or_target_fails():
    with pytest.raises(KeyError):
        crossings.judged("nothing_ghz", 1.0, crossings.load_rows())


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.load_rows(tmp_path / "none.toml")


def test_a_limits_file_without_the_rows_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "range_low"\nmax = 2.35\n')
    with pytest.raises(KeyError):
        crossings.load_rows(path)


def test_pump_window_figures():
    figures = crossings.cp_figures(CP_LOG)
    assert figures["edge_low_pct"] == pytest.approx(-2.0)
    assert figures["edge_top_pct"] == pytest.approx(-1.0)
    assert figures["updown_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, last", [(0.95, 1.15), (1.15, 0.95)])
def test_pump_mismatch_takes_the_larger_split_with_its_sign(first, last):
    text = CP_LOG.replace("iup_c0_low_ua = 19.6", f"iup_c0_low_ua = {19.6 * first}").replace(
        "iup_c7_top_ua = 19.8", f"iup_c7_top_ua = {19.8 * last}")
    figures = crossings.cp_figures(text)
    assert figures["updown_pct"] == pytest.approx(15.0)
    assert figures["edge_low_pct"] == pytest.approx(100 * (min(19.6 * first, 19.6) / 20.0 - 1))


def test_pump_window_takes_the_lowest_end():
    text = CP_LOG.replace("idn_c3_top_ua = 19.8", "idn_c3_top_ua = 18.0")
    assert crossings.cp_figures(text)["edge_top_pct"] == pytest.approx(-10.0)
    assert crossings.cp_figures(text)["updown_pct"] == pytest.approx(10.0)


def test_pump_window_fails_when_a_current_is_missing():
    with pytest.raises(ValueError):
        crossings.cp_figures(CP_LOG.replace("idn_c7_mid_ua", "idn_c7_middle"))


def test_worst_magnitude_in_either_order():
    assert crossings.worst_magnitude([0.4, -1.2, 1.0]) == -1.2
    assert crossings.worst_magnitude([1.0, -1.2, 0.4]) == -1.2
    assert crossings.worst_magnitude([1.5, -1.2]) == 1.5
    with pytest.raises(ValueError):
        crossings.worst_magnitude([])


def test_worst_ratio_in_either_order():
    figures = {"a": 9.0, "b": 10.0, "c": 19.0, "d": 20.0}
    assert crossings.worst_ratio(figures, [("a", "b"), ("c", "d")]) == pytest.approx(-10.0)
    assert crossings.worst_ratio(figures, [("c", "d"), ("a", "b")]) == pytest.approx(-10.0)


def test_locked_extremes_take_the_weaker_side_in_either_order():
    rows = [{"icpr_up_pct": 2.0, "icpr_dn_pct": -1.0}, {"icpr_up_pct": -4.0, "icpr_dn_pct": 3.0},
            {"icpr_up_pct": 5.0, "icpr_dn_pct": 6.0}]
    assert crossings.locked_extremes(rows) == (-4.0, 5.0)
    assert crossings.locked_extremes(list(reversed(rows))) == (-4.0, 5.0)
    with pytest.raises(ValueError):
        crossings.locked_extremes([{"icpr_up_pct": 1.0}])
    with pytest.raises(ValueError):
        crossings.locked_extremes([])


def test_passive_loop_keeps_the_trimmed_gain():
    # With Icp tracking 1/R, scaling R and C together by 0.8 moves the zero up by
    # 1/0.64 and leaves the proportional gain, so peaking rises.
    nominal = crossings.loop_figures(0.0, 0.0, 1.0, 1.0)
    small = crossings.loop_figures(0.0, 0.0, 0.8, 0.8)
    assert small["peaking_max_db"] > nominal["peaking_max_db"]
    low = crossings.passive_loop(3.0e9, 1.0, 0.8, 1.0)
    assert low.icp * low.r == pytest.approx(crossings.corners.PUMP_TIMES_R)
    assert low.c1 == pytest.approx(crossings.corners.C1)


def test_lpf_figures_fail_without_a_code():
    text = "\n".join(f"{kind}{code} = 1.0" for code in range(3)
                     for kind in ("source_ohm", "droop_mv", "kick_mv", "settle_vctrl_pct", "settle_c1_pct"))
    with pytest.raises(ValueError):
        crossings.lpf_figures(text)


def saved_case(folder, case="ss_cold", log="f_low_ghz = 2.2\nf_high_ghz = 3.9\noverlap_min_pct = 4.0\n"):
    step = crossings.Step("vco, outbuf, div23", "osc", ["osc.py"], "schematic", cpu=12.0)
    crossings.save(case, [step], folder)
    (folder / "osc.log").write_text(log)


def test_saved_case_is_read_again_from_its_logs(tmp_path):
    saved_case(tmp_path)
    steps, _ = crossings.load("ss_cold", tmp_path, crossings.load_rows())
    assert [(figure.name, figure.verdict) for figure in steps[0].figures] == [
        ("f_low_ghz", "pass"), ("f_high_ghz", "pass"), ("overlap_min_pct", "pass")]
    assert steps[0].cpu == 12.0


def test_saved_case_with_a_garbled_log_fails_its_step(tmp_path):
    saved_case(tmp_path, log="f_low_ghz = 2.2\nf_high_ghz = x\n")
    steps, _ = crossings.load("ss_cold", tmp_path, crossings.load_rows())
    assert steps[0].error and not steps[0].figures


def test_saved_case_must_exist_and_match(tmp_path):
    with pytest.raises(ValueError):
        crossings.load("ss_cold", tmp_path, crossings.load_rows())
    saved_case(tmp_path, case="ff_hot_low")
    with pytest.raises(ValueError):
        crossings.load("ss_cold", tmp_path, crossings.load_rows())
