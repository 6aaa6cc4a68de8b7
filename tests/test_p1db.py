"""Compression point on a cubic amplifier with a known answer."""

import numpy as np
import pytest

from quoterm import p1db_post

FREQUENCY = 100e6


def cubic_step(amplitude, gain=4.0, cubic=40.0):
    time = np.linspace(0, 2 / FREQUENCY, 2001)
    vin = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    vout = gain * (vin - cubic * vin**3)
    return time, vin, vout


def test_fundamental_of_a_known_sine():
    time, vin, _ = cubic_step(0.01)
    assert p1db_post.fundamental(time, vin) == pytest.approx(0.01, rel=1e-6)


def test_cubic_compression_point():
    # Fundamental out = g (A - 3/4 c A^3), so 1 dB down at A^2 = (1 - 10^-0.05) 4 / (3 c).
    gain, cubic = 4.0, 40.0
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * cubic))
    expected = gain * amplitude * 10 ** (-1 / 20)
    inputs, outputs = [], []
    for step in np.linspace(0.005, 0.12, 40):
        time, vin, vout = cubic_step(step, gain, cubic)
        inputs.append(p1db_post.fundamental(time, vin))
        outputs.append(p1db_post.fundamental(time, vout))
    found, small_signal_db = p1db_post.compression_point(inputs[::-1], outputs[::-1])
    assert found == pytest.approx(expected, rel=0.01)
    assert small_signal_db == pytest.approx(20 * np.log10(gain * (1 - 0.75 * cubic * 0.005**2)), abs=1e-3)


def test_dbm_into_100_ohm():
    # 1 V peak into 100 ohm is 5 mW.
    assert p1db_post.dbm(1.0) == pytest.approx(10 * np.log10(5), abs=1e-9)


def test_no_compression_fails():
    inputs = [0.001, 0.01, 0.1]
    with pytest.raises(p1db_post.MeasurementError):
        p1db_post.compression_point(inputs, [4 * value for value in inputs])


def test_missing_steps_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(p1db_post.MeasurementError):
        p1db_post.main()


def test_cut_step_fails(tmp_path):
    path = tmp_path / "p1db_10m.txt"
    path.write_text(" 0.0 0.0 0.0 0.0\n 1e-11 0.1 1e-11\n")
    with pytest.raises(p1db_post.MeasurementError):
        p1db_post.read_step(path)


def bench_amplitudes():
    """The source amplitudes, in volts, that the p1db bench steps through."""
    import pathlib
    import re
    deck = (pathlib.Path(__file__).resolve().parent.parent / "benches" / "p1db.sp").read_text()
    line = re.search(r"(?m)^foreach amplitude (.+)$", deck).group(1)
    return [float(step.rstrip("m")) / 1000 for step in line.split()]


def tanh_points(amplitudes, gain=5.0, knee=0.04):
    inputs, outputs = [], []
    for amplitude in amplitudes:
        time = np.linspace(0, 2 / FREQUENCY, 2001)
        vin = 1.2 * amplitude * np.sin(2 * np.pi * FREQUENCY * time)
        vout = gain * knee * np.tanh(vin / knee)
        inputs.append(p1db_post.fundamental(time, vin))
        outputs.append(p1db_post.fundamental(time, vout))
    return inputs, outputs


def test_bench_steps_find_the_point_of_a_soft_limiter():
    # A tanh limiter compresses about as fast as the block does; the bench's own
    # steps must land within 0.25 dB of a fine sweep.
    fine, _ = p1db_post.compression_point(*tanh_points(np.linspace(0.001, 0.1, 400)))
    coarse, _ = p1db_post.compression_point(*tanh_points(bench_amplitudes()))
    source = fine / (5.0 * 10 ** (-1 / 20)) / 1.2
    assert 0.012 <= source <= 0.035
    assert abs(p1db_post.dbm(coarse) - p1db_post.dbm(fine)) < 0.25
