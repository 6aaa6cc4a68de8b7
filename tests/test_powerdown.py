"""The power-down bench's file reading, means, wake band and worst over runs, without ngspice."""

import tomllib

import pytest

from quoterm import powerdown

NODES = powerdown.NODES
TARGETS = {node: 0.5 for node in NODES}
SUPPLY = 20e-3


def waves(times, node_error=None, supply_error=None, extra=None):
    """Every node at its target and the supply at SUPPLY, unless an error function of time is given."""
    columns = {"time": list(times)}
    for node in NODES:
        columns[f"v({node})"] = [TARGETS[node] for _ in times]
    if node_error:
        node, error = node_error
        columns[f"v({node})"] = [TARGETS[node] + error(time) for time in times]
    shift = supply_error or (lambda time: 0.0)
    columns["i(vpin_supply)"] = [SUPPLY * (1 + shift(time)) for time in times]
    columns.update(extra or {})
    return columns


def ramp_down(start, height, length):
    """Falls linearly from height at start to zero at start + length, then stays at zero."""
    return lambda time: height * min(1.0, max(0.0, 1 - (time - start) / length)) if time >= start else height


def wrdata(rows, names=("time", "v(a)", "i(vpin_supply)")):
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.6e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


TIMES = [index * 0.05e-6 for index in range(61)]


# means and the settled power-down span

def test_mean_of_a_ramp_is_its_midpoint():
    times = [float(index) for index in range(11)]
    assert powerdown.mean(times, [2 * time for time in times], 2.0, 6.0) == pytest.approx(8.0)


def test_mean_needs_points_inside_the_run():
    times = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(powerdown.PowerDownError):
        powerdown.mean(times, [1.0] * 4, 1.0, 5.0)
    with pytest.raises(powerdown.PowerDownError):
        powerdown.mean(times, [1.0] * 4, 1.0, 2.0)


def test_powered_down_reads_each_current_in_microamperes():
    times = [index * 0.1e-6 for index in range(11)]
    run = {"time": times, "i(vpin_supply)": [4e-6] * 11, "i(vtap)": [-2.5e-6] * 11,
           "v(ibias)": [0.07] * 11, "v(outp)": [1.2] * 10 + [1.19], "v(outn)": [1.2] * 11}
    figures = powerdown.powered_down(run, 0.5e-6, 1.0e-6)
    assert figures["supply_ua"] == pytest.approx(4.0)
    # i(vtap) flows out of the tap's positive node, so a source driving the inputs reads negative there
    assert figures["source_ua"] == pytest.approx(2.5)
    assert figures["current_ua"] == pytest.approx(6.5)
    assert figures["pin_mv"] == pytest.approx(70.0)
    assert (figures["out_p"], figures["out_n"]) == (1.19, 1.2)


def test_source_sinking_still_adds_to_the_current():
    times = [index * 0.1e-6 for index in range(11)]
    run = {"time": times, "i(vpin_supply)": [3e-6] * 11, "i(vtap)": [1e-6] * 11,
           "v(ibias)": [0.07] * 11, "v(outp)": [1.2] * 11, "v(outn)": [1.2] * 11}
    figures = powerdown.powered_down(run, 0.5e-6, 1.0e-6)
    assert figures["source_ua"] == pytest.approx(-1.0)
    assert figures["current_ua"] == pytest.approx(4.0)


def test_floating_source_drives_nothing():
    run = {"time": [0.0, 1.0], "i(vpin_supply)": [1.0, 1.0]}
    assert powerdown.source_current(run) == [0.0, 0.0]


# wake-up

def test_wake_time_of_a_node_ramping_into_the_band():
    # 100 mV falling to zero over 1 us from release at 1 us crosses 5 mV 0.95 us after release
    run = waves(TIMES, node_error=(NODES[3], ramp_down(1e-6, 0.1, 1e-6)))
    assert powerdown.wake_time(run, 1e-6, TARGETS, SUPPLY) == pytest.approx(0.95e-6)


def test_wake_time_of_the_supply_uses_a_one_percent_band():
    # 2% falling to zero over 1 us crosses 1% half way
    for sign in (1, -1):
        run = waves(TIMES, supply_error=ramp_down(1e-6, sign * 0.02, 1e-6))
        assert powerdown.wake_time(run, 1e-6, TARGETS, SUPPLY) == pytest.approx(0.5e-6)


def test_wake_time_takes_the_slower_of_a_node_and_the_supply_in_both_orders():
    slow_node = waves(TIMES, node_error=(NODES[0], ramp_down(1e-6, 0.1, 1e-6)),
                      supply_error=ramp_down(1e-6, 0.02, 1e-6))
    slow_supply = waves(TIMES, node_error=(NODES[0], ramp_down(1e-6, 0.01, 1e-6)),
                        supply_error=ramp_down(1e-6, 0.1, 1e-6))
    assert powerdown.wake_time(slow_node, 1e-6, TARGETS, SUPPLY) == pytest.approx(0.95e-6)
    assert powerdown.wake_time(slow_supply, 1e-6, TARGETS, SUPPLY) == pytest.approx(0.9e-6)


def test_wake_time_takes_the_slowest_node_in_both_orders():
    first, last = NODES[0], NODES[-1]
    for slow, fast in ((first, last), (last, first)):
        run = waves(TIMES, node_error=(slow, ramp_down(1e-6, 0.1, 1e-6)))
        run[f"v({fast})"] = [TARGETS[fast] + ramp_down(1e-6, 0.01, 1e-6)(time) for time in TIMES]
        assert powerdown.wake_time(run, 1e-6, TARGETS, SUPPLY) == pytest.approx(0.95e-6)


def test_wake_time_is_none_when_a_node_ends_outside():
    run = waves(TIMES, node_error=(NODES[1], lambda time: 0.006))
    assert powerdown.wake_time(run, 1e-6, TARGETS, SUPPLY) is None


def test_wake_time_is_zero_when_never_disturbed():
    assert powerdown.wake_time(waves(TIMES), 1e-6, TARGETS, SUPPLY) == 0.0


# worst over the runs

def down(supply=4.0, source=1.0, pin=70.0, out_p=1.2, out_n=1.2):
    return {"supply_ua": supply, "source_ua": source, "current_ua": abs(supply) + abs(source), "pin_mv": pin,
            "out_p": out_p, "out_n": out_n}


def summary(runs, wakes=None, leave=1.0e-6, at_vss=None):
    return powerdown.figures(dict(runs), dict(wakes or {"floating": 0.2e-6}), leave, 2.5e-6,
                             at_vss or TARGETS, TARGETS, SUPPLY, SUPPLY, 1.2)


@pytest.mark.parametrize("figure, small, large, expected", [
    ("pd_supply_ua", down(supply=3.0), down(supply=7.0), 7.0),
    ("pd_current_ua", down(supply=3.0, source=0.5), down(supply=3.0, source=-4.0), 7.0),
    ("pd_source_ua", down(source=0.5), down(source=-4.0), 4.0),
    ("pd_pin_mv", down(pin=67.0), down(pin=84.0), 84.0),
    ("pd_output_low_mv", down(out_p=1.2, out_n=1.199), down(out_p=1.19, out_n=1.2), 10.0),
    ("pd_output_diff_mv", down(out_p=1.2, out_n=1.199), down(out_p=1.196, out_n=1.2), 4.0),
])
def test_figures_take_the_worst_run_in_both_orders(figure, small, large, expected):
    assert summary([("floating", small), ("tap_high", large)])[figure] == pytest.approx(expected)
    assert summary([("floating", large), ("tap_high", small)])[figure] == pytest.approx(expected)


def test_wake_figure_takes_the_slowest_run_in_both_orders():
    runs = [("floating", down())]
    assert summary(runs, {"floating": 0.2e-6, "tap_low": 0.31e-6})["wake_us"] == pytest.approx(0.31)
    assert summary(runs, {"floating": 0.31e-6, "tap_low": 0.2e-6})["wake_us"] == pytest.approx(0.31)


def test_wake_that_never_settles_reads_the_window():
    figures = summary([("floating", down())], {"floating": 0.2e-6, "tap_high": None})
    assert figures["wake_us"] == pytest.approx(1e6 * powerdown.WAKE_SPAN)


def test_ramp_that_never_settles_reads_the_run_end():
    assert summary([("floating", down())], leave=None)["pd_ramp_settle_us"] == pytest.approx(2.5)
    assert summary([("floating", down())], leave=1.02e-6)["pd_ramp_settle_us"] == pytest.approx(1.02)


def test_low_level_shift_takes_the_worst_node_in_both_orders():
    first, last = NODES[0], NODES[-1]
    for large, small in ((first, last), (last, first)):
        at_vss = dict(TARGETS, **{large: 0.5 - 0.8e-3, small: 0.5 + 0.3e-3})
        assert summary([("floating", down())], at_vss=at_vss)["pd_low_shift_mv"] == pytest.approx(0.8)


def test_every_printed_figure_is_computed():
    assert set(summary([("floating", down())])) == set(powerdown.FIGURES)


# wrdata files

def test_read_run_gives_the_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(wrdata([(0.0, 0.5, 1e-3), (5e-9, 0.51, 2e-3)]) + "points 2\n")
    run = powerdown.read_run(path)
    assert run["v(a)"] == [0.5, 0.51]
    assert run["i(vpin_supply)"] == [1e-3, 2e-3]


def test_read_run_without_its_points_line_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(wrdata([(0.0, 0.5, 1e-3), (5e-9, 0.51, 2e-3)]))
    with pytest.raises(powerdown.PowerDownError, match="cut off"):
        powerdown.read_run(path)


def test_read_run_cut_inside_the_data_fails(tmp_path):
    path = tmp_path / "run.txt"
    text = wrdata([(0.0, 0.5, 1e-3), (5e-9, 0.51, 2e-3), (1e-8, 0.52, 3e-3)])
    path.write_text(text[:text.rindex(" ")] + "\n")
    with pytest.raises(powerdown.PowerDownError):
        powerdown.read_run(path)


def test_read_run_with_fewer_rows_than_written_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(wrdata([(0.0, 0.5, 1e-3), (5e-9, 0.51, 2e-3)]) + "points 3\n")
    with pytest.raises(powerdown.PowerDownError, match="holds 2 rows"):
        powerdown.read_run(path)


def test_read_run_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(wrdata([(0.0, 0.5, 1e-3), (5e-9, 0.51, 2e-3)]).replace("5.100000e-01", "5.1000#0e-01")
                    + "points 2\n")
    with pytest.raises(powerdown.PowerDownError):
        powerdown.read_run(path)


def test_read_run_of_a_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(powerdown.PowerDownError):
        powerdown.read_run(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(powerdown.PowerDownError):
        powerdown.read_run(tmp_path / "empty.txt")


# decks

def test_window_ends_of_the_centre_tap():
    assert powerdown.TAP_LEVELS == {"tap_low": 0.64, "tap_high": 1.14}
    text = powerdown.deck("pd_tap_low", "centre tap", "h.spice", "n.spice", powerdown.pd_wave(0, 1e-7, 2e-7), 3e-7,
                          tap=0.64)
    assert "vtap sn 0 0.64\n" in text
    assert "i(vtap)" in text


def test_pd_wave_toggles_at_each_edge():
    assert powerdown.pd_wave(0, 2e-7, 2.7e-6) == "0 0 2e-07 0 2.01e-07 1 2.7e-06 1 2.701e-06 0"


# the two benches

def test_tap_bench_prints_what_it_computes():
    values = dict(powerdown.held_figures({"tap": down()}, {"tap": 0.2e-6}, 1.2), supply_on_ma=19.0)
    assert set(values) == set(powerdown.TAP_FIGURES)
    assert set(powerdown.TAP_FIGURES) < set(powerdown.FIGURES)


def test_tap_rows_run_at_both_window_ends():
    config = tomllib.loads((powerdown.ROOT / "signoff" / "quoterm.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"].startswith("pd_tap.")]
    assert {row["name"] for row in rows} == {"pd_supply_tap", "pd_current_tap", "wake_tap"}
    for row in rows:
        assert sorted(row["at"]["tap"]) == sorted(powerdown.TAP_LEVELS.values())
