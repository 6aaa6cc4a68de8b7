"""Output 1 dB compression point from the p1db bench's amplitude steps."""

import glob
import os
import sys

import numpy as np

from quoterm.rf import MeasurementError

FREQUENCY = 100e6
LOAD_OHM = 100.0
LEAST_STEPS = 8


def read_step(path):
    """Time, differential input and output of one step written by wrdata."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 4 or len(data) < 100:
        raise MeasurementError(f"{path}: expected 4 columns and at least 100 rows, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3]


def fundamental(time, wave, frequency=FREQUENCY):
    """Peak amplitude at the drive frequency over the whole periods in the record."""
    period = 1.0 / frequency
    periods = int(round((time[-1] - time[0]) / period))
    if periods < 1 or abs(time[-1] - time[0] - periods * period) > 1e-3 * period:
        raise MeasurementError("record does not span whole periods of the drive")
    step = np.diff(time)
    if np.ptp(step) > 1e-3 * step.mean():
        raise MeasurementError("record is not on a uniform time grid")
    time, wave = time[:-1], wave[:-1]
    phase = 2 * np.pi * frequency * time
    return 2 * abs(np.mean(wave * np.exp(-1j * phase)))


def compression_point(inputs, outputs, drop_db=1.0):
    """Output amplitude where the gain has fallen drop_db below its small-signal value."""
    order = np.argsort(inputs)
    inputs, outputs = np.asarray(inputs)[order], np.asarray(outputs)[order]
    gain_db = 20 * np.log10(outputs / inputs)
    compression = gain_db[0] - gain_db
    beyond = np.nonzero(compression >= drop_db)[0]
    if len(beyond) == 0:
        raise MeasurementError(f"gain fell only {compression.max():.2f} dB over the sweep")
    upper = beyond[0]
    if upper == 0:
        raise MeasurementError("the smallest step is already compressed")
    lower = upper - 1
    share = (drop_db - compression[lower]) / (compression[upper] - compression[lower])
    log_out = np.log(outputs[lower]) + share * (np.log(outputs[upper]) - np.log(outputs[lower]))
    return float(np.exp(log_out)), float(gain_db[0])


def dbm(amplitude, load_ohm=LOAD_OHM):
    return 10 * np.log10(amplitude**2 / 2 / load_ohm / 1e-3)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = sorted(glob.glob(os.path.join(folder, "p1db_*.txt")))
    if len(paths) < LEAST_STEPS:
        raise MeasurementError(f"{folder}: {len(paths)} amplitude steps found, at least {LEAST_STEPS} needed")
    inputs, outputs = [], []
    for path in paths:
        time, vin, vout = read_step(path)
        inputs.append(fundamental(time, vin))
        outputs.append(fundamental(time, vout))
    output_amplitude, gain_db = compression_point(inputs, outputs)
    print(f"small_signal_gain_db = {gain_db:.3f}")
    print(f"p1db_out_mv = {1e3 * output_amplitude:.2f}")
    print(f"p1db_dbm = {dbm(output_amplitude):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        sys.exit(f"p1db: {error}")
