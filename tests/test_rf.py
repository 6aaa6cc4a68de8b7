import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from quoterm import rf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def simulate(folder, deck, circuit, order="forward", celsius=None, edit=str):
    """Run a fixture deck in folder on a circuit from tests/cases."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    ports = "p1p p1n p2p p2n" if order == "forward" else "p2p p2n p1p p1n"
    lines = [f".include {CASES / (circuit + '.cir')}",
             ".subckt dut p1p p1n p2p p2n",
             f"x1 {ports} {circuit}",
             ".ends dut"]
    if celsius is not None:
        lines.append(f".temp {celsius}")
    (folder / "dut.cir").write_text("\n".join(lines) + "\n")
    (folder / deck).write_text(edit((CASES / deck).read_text()))

    run = subprocess.run(["ngspice", "-b", "-n", deck], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr


def post(module, folder):
    """Run a post as signoff does; returns exit code, figures and stderr."""
    run = subprocess.run([sys.executable, "-m", f"quoterm.{module}"], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"},
                         capture_output=True, text=True, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run.returncode, figures, run.stderr


def measured_s(folder):
    frequency, drive1 = rf.read_drive(folder / "sp_port1.txt")
    _, drive2 = rf.read_drive(folder / "sp_port2.txt")
    return frequency, rf.s_matrix(drive1, drive2)


# pads simulated by ngspice

def test_pi_pad_sparameters(tmp_path):
    simulate(tmp_path, "sparam.sp", "pi_pad")
    _, s = measured_s(tmp_path)
    assert np.allclose(s[:, 1, 0], 0.5, atol=1e-6)
    assert np.allclose(s[:, 0, 1], 0.5, atol=1e-6)
    assert np.allclose(s[:, 0, 0], 0, atol=1e-6)
    assert np.allclose(s[:, 1, 1], 0, atol=1e-6)

    code, figures, errors = post("sparam_post", tmp_path)
    assert code == 0, errors
    assert figures["s21_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-6)
    assert figures["s11_db"] < -100
    assert figures["mu_min"] == pytest.approx(4, rel=1e-5)
    assert "bw_ghz" not in figures
    assert "bw_ghz is not printed" in errors


@pytest.mark.parametrize("celsius", [27, 100])
def test_pi_pad_noise_figure(tmp_path, celsius):
    # A matched pad of loss L at T has a noise temperature of (L - 1) T. The
    # source is noiseless in the deck and counted at T0 by the formula.
    simulate(tmp_path, "noise.sp", "pi_pad", celsius=celsius)
    loss = 4
    factor = 1 + (loss - 1) * (celsius + 273.15) / 290

    code, figures, errors = post("noise_post", tmp_path)
    assert code == 0, errors
    assert figures["nf_db"] == pytest.approx(10 * math.log10(factor), abs=0.01)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_l_section_both_orders(tmp_path, order):
    simulate(tmp_path, "sparam.sp", "l_section", order=order)
    s11, s22, mu_min = (1 / 7, -3 / 7, 2) if order == "forward" else (-3 / 7, 1 / 7, 5)

    _, s = measured_s(tmp_path)
    assert np.allclose(s[:, 0, 0], s11, atol=1e-6)
    assert np.allclose(s[:, 1, 1], s22, atol=1e-6)
    assert np.allclose(s[:, 1, 0], 2 / 7, atol=1e-6)
    assert np.allclose(s[:, 0, 1], 2 / 7, atol=1e-6)

    code, figures, errors = post("sparam_post", tmp_path)
    assert code == 0, errors
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(s11)), abs=1e-3)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(abs(s22)), abs=1e-3)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(2 / 7), abs=1e-3)
    assert figures["mu_min"] == pytest.approx(mu_min, rel=1e-5)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_amplifier_both_orders(tmp_path, order):
    simulate(tmp_path, "sparam.sp", "amplifier", order=order)
    s21, s12 = (20 / 9, 1 / 18) if order == "forward" else (1 / 18, 20 / 9)

    _, s = measured_s(tmp_path)
    assert np.allclose(s[:, 1, 0], s21, atol=1e-6)
    assert np.allclose(s[:, 0, 1], s12, atol=1e-6)
    assert np.allclose(s[:, 0, 0], 1 / 9, atol=1e-6)

    code, figures, errors = post("sparam_post", tmp_path)
    assert code == 0, errors
    assert figures["s21_db"] == pytest.approx(20 * math.log10(s21), abs=1e-3)
    assert figures["mu_min"] == pytest.approx(4, rel=1e-5)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_s11_from_one_drive(tmp_path, order):
    simulate(tmp_path, "sparam.sp", "amplifier", order=order)
    frequency, drive1 = rf.read_drive(tmp_path / "sp_port1.txt")
    _, s = measured_s(tmp_path)
    assert np.allclose(rf.s11_terminated(drive1), s[:, 0, 0], atol=1e-9)
    assert np.allclose(rf.s11_terminated(drive1), 1 / 9, atol=1e-6)

    # port 2's drive has a wave coming into port 2, so it cannot stand for port 1's
    _, drive2 = rf.read_drive(tmp_path / "sp_port2.txt")
    swapped = {"v1": drive2["v2"], "i1": drive2["i2"], "v2": drive2["v1"], "i2": drive2["i1"]}
    assert np.allclose(rf.s11_terminated(swapped), s[:, 1, 1], atol=1e-9)
    with pytest.raises(rf.MeasurementError):
        rf.s11_terminated(drive2)


def test_repeated_frequency_columns(tmp_path):
    simulate(tmp_path, "sparam.sp", "l_section",
             edit=lambda text: text.replace("set wr_singlescale\n", ""))
    assert (tmp_path / "sp_port1.txt").read_text().split()[:4] == ["frequency", "v1", "v1", "frequency"]

    _, s = measured_s(tmp_path)
    assert np.allclose(s[:, 0, 0], 1 / 7, atol=1e-6)
    assert np.allclose(s[:, 1, 1], -3 / 7, atol=1e-6)


def test_shunt_rc_bandwidth(tmp_path):
    simulate(tmp_path, "sparam.sp", "shunt_rc")

    # S21 = 2 / (3 + jx) and S11 = -(1 + jx) / (3 + jx), x = 2 pi f C Z0
    capacitance = 12e-12
    x = lambda f: 2 * math.pi * f * capacitance * 100
    corner = 3 / x(1)
    bandwidth = math.sqrt(corner ** 2 + 2 * 100e6 ** 2)

    code, figures, errors = post("sparam_post", tmp_path)
    assert code == 0, errors
    assert figures["s21_db"] == pytest.approx(20 * math.log10(abs(2 / (3 + 1j * x(100e6)))), abs=1e-3)
    assert figures["bw_ghz"] == pytest.approx(bandwidth / 1e9, rel=0.01)
    assert figures["s11_db"] == pytest.approx(
        20 * math.log10(abs((1 + 1j * x(700e6)) / (3 + 1j * x(700e6)))), abs=0.01)
    assert figures["peaking_db"] == pytest.approx(
        20 * math.log10(abs((3 + 1j * x(100e6)) / (3 + 1j * x(10e6)))), abs=1e-4)


# figures on known responses

def two_port(s11, s12, s21, s22):
    return np.moveaxis(np.array([[s11, s12], [s21, s22]], dtype=complex), [0, 1], [-2, -1])


def test_mu_known_cases():
    assert rf.mu(two_port(0, 0.5, 0.5, 0)) == pytest.approx(4)
    assert rf.mu(two_port(1 / 7, 2 / 7, 2 / 7, -3 / 7)) == pytest.approx(2)
    assert rf.mu(two_port(-3 / 7, 2 / 7, 2 / 7, 1 / 7)) == pytest.approx(5)
    assert rf.mu(two_port(1.2, 0.1, 2, 0.3)) < 1

    # lines at either port move no load across the stability boundary
    port1, port2 = np.exp(-0.5j), np.exp(-0.9j)
    shifted = two_port(port1 ** 2 / 7, port1 * port2 * 2 / 7, port1 * port2 * 2 / 7, -port2 ** 2 * 3 / 7)
    assert rf.mu(shifted) == pytest.approx(2)


def test_mu_min_takes_the_least():
    frequency = np.logspace(7, math.log10(20e9), 101)
    low = frequency < 1e9
    s = two_port(np.where(low, 1 / 9, 1 / 7), np.where(low, 1 / 18, 2 / 7),
                 np.where(low, 20 / 9, 2 / 7), np.where(low, 1 / 9, -3 / 7))
    assert rf.mu(s[0]) == pytest.approx(4)
    assert rf.sparam_figures(frequency, s)["mu_min"] == pytest.approx(2)


def test_peaking_of_second_order():
    quality = 1.0
    response = lambda f: 4 / (1 - (f / 5e9) ** 2 + 1j * (f / 5e9) / quality)
    frequency = np.logspace(7, math.log10(20e9), 2001)
    ones = np.ones_like(frequency)
    s = two_port(0.1 * ones, 0.01 * ones, response(frequency), 0.1 * ones)

    peak = 4 * quality / math.sqrt(1 - 1 / (4 * quality ** 2))
    figures = rf.sparam_figures(frequency, s)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(peak / abs(response(100e6))), abs=1e-3)


def bench_sweep():
    """20 points a decade from 10 MHz, past 20 GHz as the sparam bench's sweep ends."""
    return 10e6 * 10 ** (np.arange(68) / 20)


def test_group_delay_of_a_line_across_many_turns():
    frequency = bench_sweep()
    delay = 250e-12
    line = np.exp(-2j * math.pi * frequency * delay)
    assert rf.group_delay(frequency[frequency <= 1e9], line[frequency <= 1e9]) == pytest.approx(delay, rel=1e-3)
    assert rf.group_delay_variation(frequency, line) == pytest.approx(0, abs=1e-15)


def test_group_delay_variation_of_one_pole():
    frequency = bench_sweep()
    pole = 2e9
    response = 4 / (1 + 1j * frequency / pole)
    ones = np.ones_like(frequency)
    figures = rf.sparam_figures(frequency, two_port(0.1 * ones, 0.01 * ones, response, 0.1 * ones))

    # delay 1/(2 pi fp) / (1 + (f/fp)^2): 79.58 ps at 10 MHz, 63.66 ps at 1 GHz
    tau = 1 / (2 * math.pi * pole)
    expected = tau / (1 + (10e6 / pole) ** 2) - tau / (1 + (1e9 / pole) ** 2)
    assert figures["gd_variation_ps"] == pytest.approx(1e12 * expected, rel=0.01)
    assert figures["gd_ps"] == pytest.approx(1e12 * tau / (1 + (100e6 / pole) ** 2), rel=0.01)


def test_group_delay_band_outside_the_sweep_fails():
    frequency = np.logspace(8, 9, 21)
    with pytest.raises(rf.MeasurementError):
        rf.group_delay_variation(frequency, np.ones_like(frequency, dtype=complex))


def test_noise_figure_of_a_known_density():
    frequency = np.logspace(8, 9, 11)
    inoise = np.full_like(frequency, math.sqrt(4 * 1.380649e-23 * 290 * 100))
    assert rf.noise_figure_db(frequency, inoise) == pytest.approx(10 * math.log10(2))


# broken ngspice output

@pytest.fixture(scope="module")
def good_runs(tmp_path_factory):
    sparam = tmp_path_factory.mktemp("sparam")
    simulate(sparam, "sparam.sp", "l_section")
    noise = tmp_path_factory.mktemp("noise")
    simulate(noise, "noise.sp", "pi_pad")
    return {"sparam_post": sparam, "noise_post": noise}


def cut_mid_line(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2])


def drop_rows(path, count, keep_count_line):
    lines = path.read_text().splitlines()
    rows = lines[1:-1][: -count]
    closing = [f"points {len(rows)}"] if keep_count_line else []
    path.write_text("\n".join([lines[0]] + rows + closing) + "\n")


def lose_row(path):
    lines = path.read_text().splitlines()
    del lines[5]
    path.write_text("\n".join(lines) + "\n")


def garble(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


BROKEN = {
    "missing": ("sparam_post", "sp_port2.txt", lambda path: path.unlink()),
    "cut mid-line": ("sparam_post", "sp_port1.txt", cut_mid_line),
    "cut at a line": ("sparam_post", "sp_port2.txt", lambda path: drop_rows(path, 10, False)),
    "fewer rows": ("sparam_post", "sp_port2.txt", lambda path: drop_rows(path, 3, True)),
    "garbled": ("sparam_post", "sp_port1.txt", garble),
    "one port driven twice": ("sparam_post", "sp_port2.txt",
                              lambda path: shutil.copy(path.with_name("sp_port1.txt"), path)),
    "noise missing": ("noise_post", "noise.txt", lambda path: path.unlink()),
    "noise cut mid-line": ("noise_post", "noise.txt", cut_mid_line),
    "noise row lost": ("noise_post", "noise.txt", lose_row),
    "noise sweep short of 500 MHz": ("noise_post", "noise.txt", lambda path: drop_rows(path, 10, True)),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_output_fails(tmp_path, good_runs, case):
    module, name, damage = BROKEN[case]
    folder = tmp_path / "run"
    shutil.copytree(good_runs[module], folder)
    damage(folder / name)

    code, figures, errors = post(module, folder)
    assert code != 0
    assert figures == {}
    assert f"{module}: error:" in errors
