"""The eye measurement on made-up waveforms of known jitter and opening."""

import numpy as np
import pytest

from quoterm import eye

BITS = eye.prbs7(127)
T = eye.BIT_TIME


def waveform(delay=100e-12, rise_late=0.0, isi=0.0, amplitude=0.1, edge=80e-12):
    """Two periods of NRZ with linear edges, rising edges later by rise_late, and a post-cursor isi."""
    bits = BITS * 2
    times = np.arange(0, len(bits) * T, 1e-12)
    values = np.zeros_like(times)
    for index, bit in enumerate(bits):
        level = amplitude * (2 * bit - 1) + isi * amplitude * (2 * bits[index - 1] - 1)
        values[(times >= index * T) & (times < (index + 1) * T)] = level
    # edges: a moving average of edge width, then the delays
    width = int(edge / 1e-12)
    values = np.convolve(values, np.ones(width) / width, mode="same")
    shifted = np.interp(times - delay, times, values)
    if rise_late:
        late = np.interp(times - delay - rise_late, times, values)
        rising = np.gradient(late) > 0
        shifted = np.where(rising | (np.gradient(shifted) > 0), np.minimum(shifted, late), shifted)
    return times, shifted


def test_prbs7_repeats_with_64_ones():
    bits = eye.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len({tuple(bits[i:i + 7]) for i in range(127)}) == 127


def test_clean_eye_has_no_jitter_and_full_opening():
    times, values = waveform()
    figures = eye.eye_figures(times, values, 127 * T, BITS)
    assert figures["ddj_ps"] == pytest.approx(0, abs=1.5)
    assert figures["delay_ps"] == pytest.approx(100, abs=1.5)
    assert figures["opening_mv"] == pytest.approx(200, rel=0.01)
    assert figures["opening_pct"] == pytest.approx(100, rel=0.01)


def test_late_rising_edges_give_their_delay_as_jitter():
    times, values = waveform(rise_late=20e-12)
    assert eye.eye_figures(times, values, 127 * T, BITS)["ddj_ps"] == pytest.approx(20, abs=2)


def test_post_cursor_closes_the_eye_by_twice_its_size():
    # levels 0.1 +- 0.025: the least one is 0.075, the greatest zero -0.075
    times, values = waveform(isi=0.25)
    figures = eye.eye_figures(times, values, 127 * T, BITS)
    assert figures["opening_mv"] == pytest.approx(150, rel=0.02)
    assert figures["ddj_ps"] > 10


def test_inverted_waveform_reads_the_same_eye():
    times, values = waveform(isi=0.25)
    straight = eye.eye_figures(times, values, 127 * T, BITS)
    inverted = eye.eye_figures(times, -values, 127 * T, [1 - bit for bit in BITS])
    assert inverted["opening_mv"] == pytest.approx(straight["opening_mv"], rel=1e-3)


def test_closed_eye_fails():
    times = np.arange(0, 254 * T, 1e-12)
    with pytest.raises(eye.EyeError):
        eye.eye_figures(times, np.sin(2 * np.pi * times / (3.3 * T)), 127 * T, BITS)


def test_cut_file_fails(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text("time vin vout\n0 0 0\n1e-12 0 0\n2e-12 0 0\n")
    with pytest.raises(eye.EyeError):
        eye.read_eye(path)
    path.write_text("time vin vout\n0 0 0\n1e-12 0 0\n2e-12 0 0\npoints 3\n")
    assert len(eye.read_eye(path)[0]) == 3


def test_source_swing_and_pattern_length():
    points = eye.nrz([0, 1, 1, 0])
    assert max(v for _, v in points) == pytest.approx(eye.SWING / 4)
    assert len(eye.pattern()) == int(round(eye.SETTLE / T)) + 127 * eye.PATTERNS
    assert eye.pattern()[-127:] == BITS
