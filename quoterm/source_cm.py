"""Source common-mode window: function, Sdd11 and o1 error with the source's centre tap driven."""

import os
import pathlib
import re
import sys
import tomllib

from quoterm import rf, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "quoterm.toml"
STEP_MV = 50
STEPS = 8
OFFSETS_MV = [0] + [step * STEP_MV for step in range(1, STEPS + 1)] + [-step * STEP_MV for step in range(1, STEPS + 1)]
GAIN_FREQUENCY = 100e6

# In this bench's runs at the five corners, the function bench's 5 mV sine read
# 0.06 to 0.16 dB below the AC gain, so a point whose AC gain clears the limit
# by 1 dB passes either way. Only the own level and nearer points get the transient.
GUARD_DB = 1.0

# figure of each point, and the spec row whose bounds it must keep
ROWS = {"gain_db": "function", "s11_db": "s11", "o1_error_mv": "cmfb_o1_error"}

BENCH = """* quoterm source common-mode window
.include {header}
.include {netlist}
.include {root}/spice/quoterm.spice

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 100u

* trim code 16, through 1 kohm
vt4 t4 0 {{vdd}}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* power-down low at 0.3 vdd, the pin's highest low level, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* port 1: source, 50 ohm a side
* rmid leaves the centre tap open for the own level, then drops to 1 mohm so vtap drives it.
vsp sp mid dc 0 ac 0.5 sin(0 5m 100meg)
vsn mid sn dc 0 ac 0.5 sin(0 5m 100meg)
rmid mid tap 1g
vtap tap 0 dc 0
rsp sp a1p 50
vm1 a1p inp 0
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* port 2: load, 100 ohm differential, centre tap open, 100 fF a pin
vs2 s2p s2n dc 0 ac 0
rs2p s2p a2p 50
vm2 a2p outp 0
rs2n s2n outn 50
clp outp 0 100f
cln outn 0 100f

.control
set num_threads=1
* KLU, because Sparse reorders the extracted input stage's matrix on every
* analysis. It is set per deck, never in [spice], as .noise must not use it.
option klu
set wr_vecnames
set wr_singlescale
save v(inp) v(inn) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.xcmfb.ref) i(vm1) i(vm2)
{steps}
.endc
.end
"""

DRIVE = """ac dec 20 10meg 1g
let v1 = v(inp) - v(inn)
let i1 = i(vm1)
let v2 = v(outp) - v(outn)
let i2 = i(vm2)
wrdata {name} v1 i1 v2 i2
let points = length(frequency)
echo points $&points >> {name}"""

# the function bench's transient and measure
FUNCTION = """tran 20p 60n 0 20p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran vin_pp pp vin from=40n to=60n
meas tran vout_pp pp vout from=40n to=60n
let gain_db = 20 * log10(vout_pp / vin_pp)
echo function {index} $&gain_db
destroy all"""


class WindowError(Exception):
    pass


def spec_limits(config=CONFIG):
    """Bounds (min, max) of each point's figure, from the spec rows of the configuration and its include."""
    rows = {}
    for path in (config, ROOT / tomllib.loads(config.read_text())["include"]):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    limits = {}
    for figure, name in ROWS.items():
        if name not in rows:
            raise WindowError(f"no spec row {name} in {config} or its include")
        limits[figure] = (rows[name].get("min", float("-inf")), rows[name].get("max", float("inf")))
    return limits


def failures(point, limits):
    """Figures of one point that fall outside their bounds."""
    return [figure for figure, (low, high) in limits.items() if not low <= point[figure] <= high]


def window(points, limits):
    """The contiguous run of passing offsets around 0 mV.

    points maps each offset in mV to its figures. Returns the lowest and the
    highest passing offset, and for each side the first failing offset beyond
    it, or None where the sweep ends before any point fails. There is no
    window, and None is returned, when the point at 0 mV fails.
    """
    if 0 not in points:
        raise WindowError("no point at the block's own level")
    if failures(points[0], limits):
        return None

    ends = {}
    for side, offsets in (("low", sorted((o for o in points if o < 0), reverse=True)),
                          ("high", sorted(o for o in points if o > 0))):
        last, beyond = 0, None
        for offset in offsets:
            if failures(points[offset], limits):
                beyond = offset
                break
            last = offset
        ends[side] = (last, beyond)
    return ends


def function_offsets(points, limits):
    """Offsets still read from the AC gain whose function figure could move the window.

    These are the own level, and points near or below the gain limit that lie
    inside the window found so far or are the first beyond it and fail on gain
    alone. Points past a failure of Sdd11 or o1 error cannot widen the window.
    """
    least = limits["gain_db"][0] + GUARD_DB
    ends = window(points, limits)
    if ends is None:
        candidates = [0]
    else:
        (low, below), (high, above) = ends["low"], ends["high"]
        candidates = [offset for offset in points if low <= offset <= high]
        candidates += [offset for offset in (below, above)
                       if offset is not None and failures(points[offset], limits) == ["gain_db"]]
    return sorted(offset for offset in candidates
                  if not points[offset]["function"] and (offset == 0 or points[offset]["ac_gain_db"] < least))


def tap(offset):
    return [f"let level = $own + ({offset / 1000})", "alter vtap dc = $&level"]


def sweep_steps():
    # Each analysis opens a new plot, so the own level is kept as a control
    # variable and read back as $own.
    steps = ["* own level, centre tap open", "op", "let own = (v(inp) + v(inn)) / 2", 'set own = "$&own"',
             "echo own_cm $own", "", "* centre tap driven", "alter rmid 1m"]
    for index, offset in enumerate(OFFSETS_MV):
        steps += ["", f"* {offset:+d} mV", *tap(offset), "op",
                  "let pin_cm = (v(inp) + v(inn)) / 2",
                  "let o1_error = 1000 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.xcmfb.ref))",
                  f"echo point {index} offset {offset} pin_cm $&pin_cm o1_error_mv $&o1_error"]
        steps += [DRIVE.format(name=f"sp_{index}_port1.txt")]
        steps += ["alter vsp ac = 0", "alter vsn ac = 0", "alter vs2 ac = 1"]
        steps += [DRIVE.format(name=f"sp_{index}_port2.txt")]
        steps += ["alter vsp ac = 0.5", "alter vsn ac = 0.5", "alter vs2 ac = 0", "destroy all"]
    return steps


def function_steps(own, offsets):
    # The own level is passed on as the sweep printed it, so each tap voltage is the sweep's own.
    steps = [f'set own = "{own}"', "alter rmid 1m"]
    for offset in offsets:
        steps += ["", f"* {offset:+d} mV", *tap(offset), FUNCTION.format(index=offset)]
    return steps


def simulate(folder, name, steps):
    """Run one ngspice session of the bench and return its output."""
    deck = BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                        steps="\n".join(steps))
    try:
        return spice.run_deck(folder, name, deck)
    except spice.SimulationError as problem:
        raise WindowError(str(problem))


def read_sweep(folder, output):
    """Own level as printed, and the figures at each offset with the AC gain standing for the function."""
    own = re.findall(r"(?m)^own_cm (\S+)$", output)
    if len(own) != 1:
        raise WindowError(f"expected one own level in the log, found {len(own)}")
    rows = re.findall(r"(?m)^point (\d+) offset (\S+) pin_cm (\S+) o1_error_mv (\S+)$", output)
    if [int(index) for index, *_ in rows] != list(range(len(OFFSETS_MV))):
        raise WindowError(f"expected {len(OFFSETS_MV)} points in the log, found {len(rows)}")

    points = {}
    for index, offset, pin_cm, o1_error in rows:
        frequency, drive1 = rf.read_drive(folder / f"sp_{index}_port1.txt")
        frequency2, drive2 = rf.read_drive(folder / f"sp_{index}_port2.txt")
        if len(frequency2) != len(frequency) or not (frequency2 == frequency).all():
            raise WindowError(f"point {index}: the two drives were swept at different frequencies")
        s11_db = float(rf.over_band(frequency, rf.db(rf.s_matrix(drive1, drive2)[:, 0, 0]), 10e6, 700e6).max())
        ac_gain = rf.at_frequency(frequency, rf.db(drive1["v2"] / drive1["v1"]), GAIN_FREQUENCY)
        points[int(offset)] = {"pin_cm_v": float(pin_cm), "ac_gain_db": ac_gain, "gain_db": ac_gain,
                               "function": False, "s11_db": s11_db, "o1_error_mv": float(o1_error)}
    return own[0], points


def read_function(output, offsets):
    gains = {int(offset): float(gain) for offset, gain in re.findall(r"(?m)^function (\S+) (\S+)$", output)}
    if sorted(gains) != offsets:
        raise WindowError(f"expected the function at {offsets} mV in the log, found it at {sorted(gains)}")
    return gains


class Tee:
    def __init__(self, *files):
        self.files = files

    def write(self, text):
        for file in self.files:
            file.write(text)


def report(own, points, limits, log):
    """Log the table and print the figures; the window's ends are the outermost passing points."""
    log.write(f"source_cm: own level {own:.4f} V, centre tap stepped every {STEP_MV} mV "
              f"to +-{STEP_MV * STEPS} mV\n")
    log.write("gain_db is the function bench's transient where marked t, else the AC gain at 100 MHz\n")
    log.write("offset_mv  tap_v   pin_cm_v  gain_db    ac_gain_db  s11_db   o1_error_mv  fails\n")
    for offset in sorted(points):
        point = points[offset]
        missed = " ".join(failures(point, limits)) or "-"
        mark = "t" if point["function"] else " "
        log.write(f"{offset:+9d}  {own + offset / 1000:.4f}  {point['pin_cm_v']:.4f}  {point['gain_db']:7.3f} {mark}  "
                  f"{point['ac_gain_db']:9.3f}  {point['s11_db']:7.3f}  {point['o1_error_mv']:11.3f}  {missed}\n")

    print(f"own_cm_v = {own:.5f}")
    ends = window(points, limits)
    if ends is None:
        missed = ", ".join(failures(points[0], limits))
        log.write(f"source_cm: no window, because {missed} fails at the block's own level\n")
        return
    for side, (last, beyond) in ends.items():
        if beyond is None:
            log.write(f"source_cm: no {side} edge within the sweep; every point out to {last:+d} mV passes, "
                      f"so the {side} end printed is the sweep's end, not the window's\n")
        else:
            missed = ", ".join(failures(points[beyond], limits))
            log.write(f"source_cm: {side} edge between {last:+d} and {beyond:+d} mV ({missed} out of bounds)\n")
    low, high = ends["low"][0], ends["high"][0]
    print(f"cm_low_v = {own + low / 1000:.5f}")
    print(f"cm_high_v = {own + high / 1000:.5f}")
    print(f"cm_below_mv = {-low}")
    print(f"cm_above_mv = {high}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        limits = spec_limits()
        own, points = read_sweep(folder, simulate(folder, "source_cm", sweep_steps()))
        # A transient can narrow the window or, where it reads above the AC gain, widen
        # it, so the choice is made again until every point that matters has one.
        rounds = 0
        while offsets := function_offsets(points, limits):
            rounds += 1
            output = simulate(folder, f"source_cm_function{rounds}", function_steps(own, offsets))
            for offset, gain in read_function(output, offsets).items():
                points[offset].update(gain_db=gain, function=True)
        with open(folder / "source_cm.txt", "w") as table:
            report(float(own), points, limits, Tee(table, sys.stderr))
    except (WindowError, rf.MeasurementError) as error:
        sys.exit(f"source_cm: {error}")


if __name__ == "__main__":
    main()
