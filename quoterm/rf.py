"""S-parameters and noise figure from ngspice wrdata files."""

import math
import os
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 100.0


class MeasurementError(Exception):
    pass


def run_folder(argv):
    """The bench's run folder: the first argument, else $SIGNOFF_DIR."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("give the run folder, or set SIGNOFF_DIR")
    return Path(folder)


def read_wrdata(path, names):
    """Read the named vectors from a file written by ngspice's wrdata.

    The deck must set wr_vecnames, so that the first line names every column,
    and must close the file with a line "points N" (N the number of rows)
    echoed after wrdata:

        let points = length(frequency)
        echo points $&points >> FILE

    wrdata writes no end marker of its own, so without this line a file cut
    at a line boundary would look whole. A complex vector takes two columns
    under its name (real, then imaginary), a real vector one. Without
    wr_singlescale, wrdata repeats the frequency column before every vector,
    and each copy must equal the first.

    Returns the frequency and a dict of the vectors.
    """
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing, so the deck did not write it")

    if not lines or lines[0][0] != "frequency":
        raise MeasurementError(f"{path}: no header naming the columns (set wr_vecnames)")
    header = lines[0]
    if len(lines) < 2 or lines[-1][0] != "points":
        raise MeasurementError(f"{path}: no closing 'points N' line, so the file is cut off")
    rows = lines[1:-1]
    if len(lines[-1]) != 2 or lines[-1][1] != str(len(rows)):
        raise MeasurementError(
            f"{path}: holds {len(rows)} rows, but the deck wrote '{' '.join(lines[-1])}'")

    # rows
    table = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not all numbers")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} holds nan or inf")
        table.append(values)
    if not table:
        raise MeasurementError(f"{path}: holds no rows")
    table = np.array(table)

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise steadily")

    # columns by name
    columns = {}
    for index, name in enumerate(header):
        if name == "frequency":
            if not np.array_equal(table[:, index], frequency):
                raise MeasurementError(f"{path}: frequency columns disagree")
        else:
            columns.setdefault(name, []).append(index)

    vectors = {}
    for name in names:
        found = columns.get(name, [])
        if len(found) == 1:
            vectors[name] = table[:, found[0]]
        elif len(found) == 2:
            vectors[name] = table[:, found[0]] + 1j * table[:, found[1]]
        else:
            raise MeasurementError(f"{path}: no vector {name} in the header")
    return frequency, vectors


def read_drive(path):
    """Read one AC drive of the two-port: frequency, then v1, i1, v2, i2.

    v1 and v2 are the differential port voltages, v(pos) - v(neg), and i1 and
    i2 the currents into the positive pin of each port, complex. Written by

        set wr_vecnames
        set wr_singlescale
        let v1 = v(p1p) - v(p1n)
        let i1 = i(vm1)
        let v2 = v(p2p) - v(p2n)
        let i2 = i(vm2)
        wrdata sp_port1.txt v1 i1 v2 i2
        let points = length(frequency)
        echo points $&points >> sp_port1.txt

    with a zero-volt source vm1 from the port's 50 ohm leg to p1p (vm2 to
    p2p). The header reads "frequency v1 v1 i1 i1 v2 v2 i2 i2", and every row
    holds the frequency and the real and imaginary part of each vector.
    """
    frequency, vectors = read_wrdata(path, ["v1", "i1", "v2", "i2"])
    for name, vector in vectors.items():
        if not np.iscomplexobj(vector):
            raise MeasurementError(f"{path}: {name} has one column, not real and imaginary")
    return frequency, vectors


def read_noise(path):
    """Read the input-referred noise density (V/sqrt(Hz)) against frequency.

    Written after `noise v(outp, outn) VSRC dec N F1 F2` by

        setplot noise1
        wrdata noise.txt inoise_spectrum
        let points = length(frequency)
        echo points $&points >> noise.txt

    with wr_vecnames set. The header reads "frequency inoise_spectrum".
    """
    frequency, vectors = read_wrdata(path, ["inoise_spectrum"])
    inoise = vectors["inoise_spectrum"]
    if np.iscomplexobj(inoise) or np.any(inoise < 0):
        raise MeasurementError(f"{path}: inoise_spectrum is not a real, positive density")
    return frequency, inoise


def s_matrix(drive1, drive2, z0=Z0):
    """S matrix (points, 2, 2) from two drives, each a dict of v1, i1, v2, i2.

    Waves per port: a = (v + z0 i) / (2 sqrt(z0)), b = (v - z0 i) / (2 sqrt(z0)),
    with i into the port. Each drive gives one column of A and B, and S = B A^-1.
    """
    def waves(drive):
        a = [(drive[f"v{port}"] + z0 * drive[f"i{port}"]) / (2 * math.sqrt(z0)) for port in (1, 2)]
        b = [(drive[f"v{port}"] - z0 * drive[f"i{port}"]) / (2 * math.sqrt(z0)) for port in (1, 2)]
        return np.stack(a, axis=-1), np.stack(b, axis=-1)

    a1, b1 = waves(drive1)
    a2, b2 = waves(drive2)
    a = np.stack([a1, a2], axis=-1)
    b = np.stack([b1, b2], axis=-1)

    # two drives of one port give a singular A
    spread = np.linalg.norm(a1, axis=-1) * np.linalg.norm(a2, axis=-1)
    if np.any(np.abs(np.linalg.det(a)) <= 1e-6 * spread):
        raise MeasurementError(
            "the incident waves of the two drives are not independent, so each port must be driven once")

    return b @ np.linalg.inv(a)


def s11_terminated(drive, z0=Z0):
    """S11 from port 1's drive alone, which holds only while port 2 sits in z0 (no wave comes back into it)."""
    a1 = drive["v1"] + z0 * drive["i1"]
    a2 = drive["v2"] + z0 * drive["i2"]
    if np.any(np.abs(a2) > 1e-6 * np.abs(a1)):
        raise MeasurementError("port 2 is not terminated in the reference impedance, so S11 needs both drives")
    return (drive["v1"] - z0 * drive["i1"]) / a1


def db(values):
    return 20 * np.log10(np.abs(values))


def at_frequency(frequency, values, target):
    """Value at target, interpolated linearly in log frequency."""
    if not frequency[0] * (1 - 1e-6) <= target <= frequency[-1] * (1 + 1e-6):
        raise MeasurementError(
            f"{target:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def over_band(frequency, values, low, high):
    """Values at the band's edges and at every sweep point inside it."""
    inside = values[(frequency > low) & (frequency < high)]
    edges = [at_frequency(frequency, values, low), at_frequency(frequency, values, high)]
    return np.concatenate([edges, inside])


def mu(s):
    """Edwards-Sinsky mu, from port 1; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def bandwidth(frequency, gain_db, reference=100e6):
    """First frequency above reference where gain_db falls 3 dB below its value there.

    Returns None if it stays within 3 dB to the end of the sweep.
    """
    target = at_frequency(frequency, gain_db, reference) - 3
    previous = (math.log10(reference), target + 3)
    for f, gain in zip(frequency, gain_db):
        if f <= reference:
            continue
        if gain <= target:
            share = (previous[1] - target) / (previous[1] - gain)
            return 10 ** (previous[0] + share * (math.log10(f) - previous[0]))
        previous = (math.log10(f), gain)
    return None


def group_delay(frequency, values):
    """Group delay -d(phase)/d(omega) in seconds at every sweep point, from the unwrapped phase."""
    phase = np.unwrap(np.angle(values))
    return -np.gradient(phase, 2 * math.pi * frequency)


def group_delay_variation(frequency, values, low=10e6, high=1e9):
    """Largest less smallest group delay from low to high, in seconds, at the band's edges and the points inside."""
    if ((frequency > low) & (frequency < high)).sum() < 2:
        raise MeasurementError(f"fewer than two sweep points between {low:.4g} and {high:.4g} Hz")
    delay = over_band(frequency, group_delay(frequency, values), low, high)
    return float(delay.max() - delay.min())


def sparam_figures(frequency, s):
    """Figures of the differential two-port; bw_ghz is None if S21 never falls 3 dB."""
    s11_db, s21_db, s22_db = db(s[:, 0, 0]), db(s[:, 1, 0]), db(s[:, 1, 1])
    gain = at_frequency(frequency, s21_db, 100e6)
    bw = bandwidth(frequency, s21_db)
    return {
        "s21_db": gain,
        "bw_ghz": None if bw is None else bw / 1e9,
        "peaking_db": max(0.0, float(over_band(frequency, s21_db, 10e6, 20e9).max()) - gain),
        "s11_db": float(over_band(frequency, s11_db, 10e6, 700e6).max()),
        "s22_db": float(over_band(frequency, s22_db, 10e6, 700e6).max()),
        "mu_min": float(over_band(frequency, mu(s), 10e6, 20e9).min()),
        "gd_ps": 1e12 * at_frequency(frequency, group_delay(frequency, s[:, 1, 0]), 100e6),
        "gd_variation_ps": 1e12 * group_delay_variation(frequency, s[:, 1, 0]),
    }


def noise_figure_db(frequency, inoise, target=500e6, source_resistance=Z0):
    """Noise figure against a source at T0.

    The deck keeps its source resistors noiseless, so inoise holds the
    circuit's own noise alone and F = 1 + inoise^2 / (4 k T0 Rs).
    """
    factor = 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * source_resistance)
    return at_frequency(frequency, 10 * np.log10(factor), target)
