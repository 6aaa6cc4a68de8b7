"""The start-up bench's decks, parsing and settling arithmetic, without ngspice."""

import pytest

from quoterm import startup

OP_LINES = ["v(vdd) = 1.2000000000e+00", "i(vdd) = -1.860976456e-02", "i(vpin) = 1.0000000000e-04"]
OP_LINES += [f"v({node}) = 5.0e-01" for node in startup.NODES]


def test_ramp_deck_starts_from_zero_without_nodeset():
    text = startup.deck("ramp", "h.spice", "n.spice", transient=True)
    assert "vdd vdd 0 pwl(0 0 1u {vdd})" in text
    assert "ibias vdd pin pwl(0 0 1u 100u)" in text
    assert ".nodeset" not in text
    assert "tran 5n 3e-06 0 5n uic" in text
    assert "wrdata startup_tran.txt" in text
    assert "\nop\n" not in text


def test_op_decks_hold_the_final_supply_and_bias():
    text = startup.deck("op", "h.spice", "n.spice")
    assert "vdd vdd 0 {vdd}\n" in text
    assert "ibias vdd pin 100u\n" in text
    assert "pwl" not in text and "tran 2n" not in text


def test_intended_deck_sets_the_reference():
    text = startup.deck("op", "h.spice", "n.spice", startup.nodeset_lines())
    assert ".nodeset v(xdut.xbias.a)=0.389 v(xdut.xbias.b)=0.74 v(xdut.xbias.s)=0.142 v(xdut.vbn)=0.446" in text


def test_every_judged_node_is_printed_after_op():
    text = startup.deck("op", "h.spice", "n.spice")
    printed = next(line for line in text.splitlines() if line.startswith("print "))
    for node in startup.NODES:
        assert f"v({node})" in printed.split()


def test_operating_point_reads_each_value():
    values = startup.operating_point("\n".join(["Note: something"] + OP_LINES))
    assert values["i(vpin)"] == pytest.approx(100e-6)
    assert values["v(xdut.xbias.s)"] == 0.5


def test_operating_point_missing_or_repeated_is_an_error():
    with pytest.raises(ValueError, match="xdut.xbias.b"):
        startup.operating_point("\n".join(line for line in OP_LINES if "xbias.b" not in line))
    with pytest.raises(ValueError, match="twice"):
        startup.operating_point("\n".join(OP_LINES + OP_LINES[:1]))


def test_read_waves_by_header():
    waves = startup.read_waves(" time v(a) i(vdd)\n 0 0 0\n 1e-9 0.5 -1e-3\n")
    assert waves == {"time": [0.0, 1e-9], "v(a)": [0.0, 0.5], "i(vdd)": [0.0, -1e-3]}


def test_read_waves_short_row_is_an_error():
    with pytest.raises(ValueError):
        startup.read_waves(" time v(a)\n 0 0\n 1e-9\n 2e-9 1\n")


def test_settle_interpolates_the_last_exit_from_the_band():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    first = [0.0, 0.9, 1.0, 1.0, 1.0]
    second = [0.0, 0.5, 0.99, 1.02, 1.0]
    # the second wave is 20 mV out at 3 and back inside at 4, crossing 5 mV at 3.75
    assert startup.settle_time(times, [first, second], [1.0, 1.0], 5e-3) == pytest.approx(3.75)


def test_settle_is_none_when_a_wave_ends_outside():
    times = [0.0, 1.0, 2.0]
    assert startup.settle_time(times, [[0.0, 1.0, 1.0], [0.0, 0.0, 0.0]], [1.0, 0.5], 5e-3) is None


def test_settle_inside_from_the_start():
    assert startup.settle_time([0.0, 1.0], [[1.0, 1.001]], [1.0], 5e-3) == 0.0


def test_average_interpolates_the_start():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert startup.average(times, values, 1.5) == pytest.approx(2.25)
    assert startup.average(times, [4.0] * 4, 0.0) == pytest.approx(4.0)


def test_average_outside_the_run_is_an_error():
    with pytest.raises(ValueError):
        startup.average([0.0, 1.0], [1.0, 1.0], 1.0)


def test_design_supply_by_condition():
    assert startup.design_supply("tt", 1.2, 27.0, "typ", "typ") == 19.45
    assert startup.design_supply("ss", 1.14, 100.0, "bcs", "wcs") == 22.50
    assert startup.design_supply("ss", 1.14, 100.0, "wcs", "wcs") == 19.00
    assert startup.design_supply("tt", 1.3, 27.0, "typ", "typ") is None


def test_plain_decks_hold_the_same_reference_nodeset():
    # offset.sp and trim_steps_body.inc are plain decks and cannot call nodeset_lines(), so they
    # carry its values written out; this keeps the copies equal to NODESET
    for deck in ("offset.sp", "trim_steps_body.inc"):
        lines = [line for line in (startup.ROOT / "benches" / deck).read_text().splitlines()
                 if line.startswith(".nodeset")]
        assert len(lines) == 1, deck
        pairs = dict(item.split("=") for item in lines[0].split()[1:])
        assert {name[2:-1]: float(value) for name, value in pairs.items()} == startup.NODESET, deck
