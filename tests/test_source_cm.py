"""Window search of the source common-mode bench, on made-up tables."""

import io
import math

import pytest

from quoterm import source_cm

LIMITS = {"gain_db": (12, math.inf), "s11_db": (-math.inf, -10), "o1_error_mv": (-20, 20)}
GOOD = {"pin_cm_v": 0.9, "gain_db": 14.0, "ac_gain_db": 14.1, "function": False, "s11_db": -12.0, "o1_error_mv": 1.0}


def table(offsets, bad=None):
    """Passing points at every offset, with the figures in bad replacing some."""
    points = {offset: dict(GOOD) for offset in offsets}
    for offset, figures in (bad or {}).items():
        points[offset].update(figures)
    return points


def test_contiguous_range_stops_at_first_failure_each_side():
    # -100 passes again, but lies beyond the failure at -75.
    points = table(range(-100, 101, 25), {-75: {"o1_error_mv": -25.0}, 100: {"s11_db": -9.5}})
    ends = source_cm.window(points, LIMITS)
    assert ends == {"low": (-50, -75), "high": (75, 100)}


def test_edge_not_found_gives_sweep_end():
    ends = source_cm.window(table(range(-100, 101, 25)), LIMITS)
    assert ends == {"low": (-100, None), "high": (100, None)}


def test_failure_next_to_own_level_gives_zero_width():
    points = table(range(-50, 51, 25), {25: {"gain_db": 11.9}, -25: {"gain_db": 11.9}})
    assert source_cm.window(points, LIMITS) == {"low": (0, -25), "high": (0, 25)}


def test_failing_own_level_gives_no_window():
    points = table(range(-50, 51, 25), {0: {"gain_db": 10.3}})
    assert source_cm.window(points, LIMITS) is None


def test_missing_own_level_is_an_error():
    with pytest.raises(source_cm.WindowError):
        source_cm.window(table([-25, 25]), LIMITS)


def test_o1_error_is_bounded_on_both_sides():
    assert source_cm.failures(dict(GOOD, o1_error_mv=-20.5), LIMITS) == ["o1_error_mv"]
    assert source_cm.failures(dict(GOOD, o1_error_mv=20.0), LIMITS) == []


def test_transient_where_the_function_can_move_the_window():
    near = LIMITS["gain_db"][0] + source_cm.GUARD_DB - 0.1
    points = table(range(-100, 101, 25), {
        -100: {"ac_gain_db": 11.0, "gain_db": 11.0},     # past the Sdd11 failure, so it cannot matter
        -75: {"s11_db": -9.0, "ac_gain_db": near, "gain_db": near},
        -50: {"ac_gain_db": near, "gain_db": near},
        75: {"ac_gain_db": near, "gain_db": near},
        100: {"ac_gain_db": 11.5, "gain_db": 11.5},      # first beyond, on gain alone
    })
    assert source_cm.function_offsets(points, LIMITS) == [-50, 0, 75, 100]


def test_transient_not_repeated():
    points = table(range(-50, 51, 25), {0: {"function": True}})
    assert source_cm.function_offsets(points, LIMITS) == []


def test_transient_at_own_level_alone_when_it_fails():
    points = table(range(-50, 51, 25), {0: {"ac_gain_db": 11.0, "gain_db": 11.0}})
    assert source_cm.function_offsets(points, LIMITS) == [0]


def test_report_says_when_the_sweep_ends_first(capsys):
    log = io.StringIO()
    points = table(range(-50, 51, 25), {-50: {"s11_db": -9.0}})
    source_cm.report(0.9, points, LIMITS, log)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"own_cm_v": "0.90000", "cm_low_v": "0.87500", "cm_high_v": "0.95000",
                       "cm_below_mv": "25", "cm_above_mv": "50"}
    assert "no high edge within the sweep" in log.getvalue()
    assert "low edge between -25 and -50 mV (s11_db" in log.getvalue()


def test_report_prints_no_window_when_own_level_fails(capsys):
    log = io.StringIO()
    source_cm.report(0.9, table([-25, 0, 25], {0: {"gain_db": 10.3}}), LIMITS, log)
    assert capsys.readouterr().out == "own_cm_v = 0.90000\n"
    assert "no window, because gain_db fails" in log.getvalue()


def test_limits_come_from_the_spec_rows():
    limits = source_cm.spec_limits()
    assert set(limits) == set(LIMITS)
    assert math.isfinite(limits["gain_db"][0])
    assert math.isfinite(limits["s11_db"][1])
    assert all(math.isfinite(bound) for bound in limits["o1_error_mv"])


def test_sweep_reaches_the_tap_ceiling_and_the_floor():
    offsets = source_cm.sweep_offsets(0.883)
    assert offsets[0] == 0
    assert len(set(offsets)) == len(offsets)
    assert max(offsets) == 257 and 0.883 + max(offsets) / 1000 >= source_cm.TAP_CEILING
    assert min(offsets) == -source_cm.STEP_MV * source_cm.STEPS_BELOW
    assert sorted(o for o in offsets if 0 < o < 257) == list(range(50, 251, 50))


def test_sweep_above_ceiling_has_no_upper_points():
    assert max(source_cm.sweep_offsets(1.2)) == 0


def test_end_check_fails_an_unmeasured_figure():
    limits = {"bw_ghz": (1.0, math.inf), "cmfb_pm_deg": (45, math.inf), "nf_db": (-math.inf, 6.5)}
    assert source_cm.end_failures({"bw_ghz": math.inf, "cmfb_pm_deg": 60.0, "nf_db": 4.0}, limits) == []
    assert source_cm.end_failures({"bw_ghz": 0.9, "cmfb_pm_deg": math.nan, "nf_db": 6.6}, limits) == \
        ["bw_ghz", "cmfb_pm_deg", "nf_db"]


def test_end_limits_cover_every_rf_row():
    limits = source_cm.spec_limits(rows=source_cm.END_ROWS)
    assert set(limits) == {"s21_db", "bw_ghz", "peaking_db", "s11_db", "mu_min", "nf_db", "cmfb_pm_deg", "o1_error_mv"}


def test_report_takes_the_checked_ends(capsys):
    log = io.StringIO()
    source_cm.report(0.9, table(range(-50, 51, 25)), LIMITS, log, {"low": -25, "high": 50})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["cm_below_mv"] == "25" and printed["cm_above_mv"] == "50"


def test_stability_deck_drives_the_tap(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    text = source_cm.stability_deck(0.6)
    assert "vtap mid 0 dc 0.60000\n" in text and "rmid mid 0 1g" not in text
    assert text.splitlines()[1:3] == [".include h.spice", ".include n.spice"]
    assert "print cmfb_pm_deg" in text
