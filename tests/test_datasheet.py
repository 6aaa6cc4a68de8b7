"""Touchstone writer and trim-code reader of tools/datasheet.py."""

import importlib.util
import pathlib

import numpy as np
import pytest
import skrf

from quoterm.rf import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


# A 6 dB pad made one-way: every entry differs, so a swap of ports or of S21
# with S12 shows.
PAD = np.array([[0.1 + 0.02j, 0.05 - 0.01j], [0.5 + 0.0j, -0.2 + 0.1j]])


def test_touchstone_round_trip(tmp_path):
    frequency = np.array([10e6, 100e6, 1e9])
    s = np.repeat(PAD[None], len(frequency), axis=0)
    path = datasheet.write_touchstone(tmp_path / "pad.s2p", frequency, s, "6 dB pad")

    network = skrf.Network(str(path))
    assert network.f == pytest.approx(frequency)
    assert network.z0 == pytest.approx(100)
    assert network.s == pytest.approx(s)
    assert 20 * np.log10(abs(network.s[0, 1, 0])) == pytest.approx(-6.02, abs=0.01)

    # Touchstone 1.0 orders a two-port's row as S11 S21 S12 S22
    row = next(line for line in path.read_text().splitlines() if line and line[0] not in "!#")
    values = np.array(row.split()[1:], dtype=float)
    assert values[0::2] + 1j * values[1::2] == pytest.approx([PAD[0, 0], PAD[1, 0], PAD[0, 1], PAD[1, 1]])


def test_touchstone_refuses_a_wrong_shape(tmp_path):
    with pytest.raises(ValueError):
        datasheet.write_touchstone(tmp_path / "pad.s2p", np.array([1e9, 2e9]), np.zeros((3, 2, 2)), "")


def trim_file(tmp_path, rows, closing="points 32"):
    path = tmp_path / "trim_codes.txt"
    path.write_text("\n".join(["code offset_mv", *rows] + ([closing] if closing else [])) + "\n")
    return path


def codes():
    return [f"{code} {16 - 1.1 * code:g}" for code in range(32)]


def test_trim_codes_in_order(tmp_path):
    offsets = datasheet.read_trim_codes(trim_file(tmp_path, codes()))
    assert offsets[0] == pytest.approx(16) and offsets[31] == pytest.approx(16 - 34.1)
    assert np.diff(offsets) == pytest.approx(-1.1)


def test_trim_codes_without_closing_line(tmp_path):
    with pytest.raises(MeasurementError, match="points 32"):
        datasheet.read_trim_codes(trim_file(tmp_path, codes(), closing=None))


def test_trim_codes_with_a_missing_code(tmp_path):
    rows = codes()
    del rows[7]
    with pytest.raises(MeasurementError):
        datasheet.read_trim_codes(trim_file(tmp_path, rows))
    rows.insert(7, rows[6])
    with pytest.raises(MeasurementError, match="not code 7"):
        datasheet.read_trim_codes(trim_file(tmp_path, rows))


def test_trim_codes_garbled(tmp_path):
    rows = codes()
    rows[3] = "3 nan"
    with pytest.raises(MeasurementError):
        datasheet.read_trim_codes(trim_file(tmp_path, rows))
    with pytest.raises(MeasurementError):
        datasheet.read_trim_codes(tmp_path / "absent.txt")


def test_agrees_with_a_figure_rounded_twice():
    # 35.31549 printed by a post script as 35.3155, and by signoff as 35.316
    assert datasheet.agrees(35.31549, "35.316")
    assert not datasheet.agrees(35.3149, "35.316")
