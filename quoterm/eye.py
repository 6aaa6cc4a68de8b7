"""Eye at 2.5 Gb/s: PRBS7 through the 50 ohm a side source, data-dependent jitter and vertical opening."""

import os
import pathlib
import sys

import numpy as np

from quoterm import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BIT_TIME = 400e-12
EDGE = 80e-12
SWING = 40e-3
SETTLE = 10e-9
PATTERNS = 2
STEP = 2e-12

BENCH = """* quoterm eye, 2.5 Gb/s PRBS7
.include {header}
.include {netlist}
.include {root}/spice/quoterm.spice

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 100u

{fixture}
* source: PRBS7 NRZ, {swing_mv:g} mV peak to peak differential, 50 ohm a side, centre tap open
vsp sp mid pwl({wave})
esn mid sn sp mid 1
rmid mid 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

{load}
.control
set num_threads=1
option klu
save v(inp) v(inn) v(outp) v(outn)
tran {step:g} {stop:g} 0 {step:g}
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vin vout
let points = length(time)
echo points $&points >> eye.txt
.endc
.end
"""


class EyeError(Exception):
    pass


def prbs7(count):
    """Bits of x^7 + x^6 + 1 from the all-ones state; the pattern repeats every 127 bits."""
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def nrz(bits, bit_time=BIT_TIME, edge=EDGE, swing=SWING, start=0.0):
    """PWL points (time, volts) of one half of the source: +-swing/4, linear edges centred on each bit boundary."""
    half = swing / 4
    points = [(0.0, (2 * bits[0] - 1) * half)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = start + index * bit_time
            points.append((boundary - edge / 2, (2 * bits[index - 1] - 1) * half))
            points.append((boundary + edge / 2, (2 * bits[index] - 1) * half))
    return points


def pattern():
    """Bits of the run: the settling span repeats the start of the pattern, then whole patterns follow."""
    lead = int(round(SETTLE / BIT_TIME))
    sequence = prbs7(127)
    return [sequence[index % 127] for index in range(-lead % 127, -lead % 127 + lead)] + sequence * PATTERNS


def deck(header, netlist):
    bits = pattern()
    wave = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in nrz(bits))
    stop = len(bits) * BIT_TIME
    return BENCH.format(header=header, netlist=netlist, root=ROOT, wave=wave, step=STEP, stop=stop,
                        swing_mv=1000 * SWING, fixture=spice.TRIM_CODE_16, load=spice.LOAD)


def read_eye(path):
    """time, vin and vout from the bench's wrdata file, which must end with its 'points N' line."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as problem:
        raise EyeError(f"{path}: {problem}")
    if not lines or lines[0] != ["time", "vin", "vout"]:
        raise EyeError(f"{path}: no header 'time vin vout'")
    if lines[-1][0] != "points" or lines[-1][1:] != [str(len(lines) - 2)]:
        raise EyeError(f"{path}: no closing 'points N' line that counts its rows, so the run is cut off")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:-1]])
    except ValueError:
        raise EyeError(f"{path}: a row that is not all numbers")
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 3:
        raise EyeError(f"{path}: not three columns of at least three rows")
    return table[:, 0], table[:, 1], table[:, 2]


def crossings(times, values, level):
    """Times where values cross level, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def eye_figures(times, values, start, bits, bit_time=BIT_TIME):
    """Delay, data-dependent jitter and vertical opening of the waveform over one period of repeating bits.

    The delay is found from the crossings: each lies near a bit boundary of the
    data, and the mean offset from those boundaries is the block's delay. The
    jitter is the spread of the offsets, peak to peak. The opening is taken at
    the phase, one bit wide about the delayed centre, where the least one less
    the greatest zero is largest.
    """
    stop = start + len(bits) * bit_time
    inside = (times >= start) & (times <= stop + bit_time)
    times, values = times[inside], values[inside]
    if len(times) < 3:
        raise EyeError("the waveform does not cover the bits")

    # slicing level halfway between the two levels at the bits' centres
    grid = np.arange(start, stop, bit_time / 64)
    sampled = np.interp(grid, times, values)
    level = (np.percentile(sampled, 95) + np.percentile(sampled, 5)) / 2

    # offsets of each crossing from its data edge
    # The bits repeat, so the first bit's edge comes from the last one's.
    boundaries = [start + index * bit_time for index in range(len(bits)) if bits[index] != bits[index - 1]]
    found = crossings(times, values, level)
    found = found[(found > start) & (found < stop)]
    if len(found) != len(boundaries):
        raise EyeError(f"{len(found)} crossings for {len(boundaries)} data edges, so the eye is closed")
    delay = estimate_delay(found, boundaries, bit_time)
    offsets = []
    for boundary in boundaries:
        target = boundary + delay
        nearest = found[np.argmin(np.abs(found - target))]
        if abs(nearest - target) > bit_time / 2:
            raise EyeError(f"no crossing within half a bit of the data edge at {boundary:.4g} s")
        offsets.append(nearest - boundary)
    offsets = np.array(offsets)

    # vertical opening over one bit of phases about the centre
    best = None
    for phase in np.linspace(-0.5, 0.5, 65):
        centres = start + (np.arange(len(bits)) + 0.5 + phase) * bit_time + offsets.mean()
        if centres[-1] > times[-1]:
            continue
        levels = np.interp(centres, times, values)
        ones, zeros = levels[np.array(bits) == 1], levels[np.array(bits) == 0]
        opening = ones.min() - zeros.max()
        if best is None or opening > best[0]:
            best = (opening, phase, ones.mean() - zeros.mean())
    opening, phase, separation = best
    return {"delay_ps": 1e12 * offsets.mean(), "ddj_ps": 1e12 * (offsets.max() - offsets.min()),
            "opening_mv": 1000 * opening, "opening_pct": 100 * opening / separation,
            "levels_mv": 1000 * separation, "phase_ui": phase}


def estimate_delay(found, boundaries, bit_time):
    """The median offset of each crossing from the last data edge before it."""
    boundaries = np.array(boundaries)
    offsets = []
    for crossing in found:
        before = boundaries[boundaries <= crossing]
        if len(before):
            offsets.append(crossing - before[-1])
    if not offsets:
        raise EyeError("no crossing after a data edge")
    return float(np.median(offsets))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / "eye.txt").unlink(missing_ok=True)
    try:
        spice.run_deck(folder, "eye", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        times, vin, vout = read_eye(folder / "eye.txt")
        bits = prbs7(127)
        start = len(pattern()) * BIT_TIME - 127 * BIT_TIME
        source = eye_figures(times, vin, start, bits)
        output = eye_figures(times, vout, start, bits)
    except (EyeError, spice.SimulationError) as problem:
        sys.exit(f"eye: {problem}")
    print(f"eye_in_mv = {source['levels_mv']:.4g}")
    print(f"eye_delay_ps = {output['delay_ps'] - source['delay_ps']:.4g}")
    print(f"eye_ddj_ps = {output['ddj_ps']:.4g}")
    print(f"eye_source_ddj_ps = {source['ddj_ps']:.4g}")
    print(f"eye_levels_mv = {output['levels_mv']:.4g}")
    print(f"eye_opening_mv = {output['opening_mv']:.4g}")
    print(f"eye_opening_pct = {output['opening_pct']:.4g}")


if __name__ == "__main__":
    main()
