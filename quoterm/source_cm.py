"""Source common-mode window: the centre tap stepped from the block's own input level, every RF row at the ends."""

import math
import os
import pathlib
import re
import sys
import tomllib

from quoterm import rf, spice, startup

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "quoterm.toml"
STEP_MV = 50
STEPS_BELOW = 12
GAIN_FREQUENCY = 100e6

# The sweep rises until the tap reaches the lowest supply of the specification
TAP_CEILING = 1.14

# In this bench's runs at the five corners, the function bench's 5 mV sine read
# 0.06 to 0.16 dB below the AC gain, so a point whose AC gain clears the limit
# by 1 dB passes either way. Only the own level and nearer points get the transient.
GUARD_DB = 1.0

# figure of each swept point, and the spec row whose bounds it must keep
ROWS = {"gain_db": "function", "s11_db": "s11", "o1_error_mv": "cmfb_o1_error"}

# figures of each end of the window: the sparam, noise and stability rows
END_ROWS = {"s21_db": "s21", "bw_ghz": "bandwidth", "peaking_db": "peaking", "s11_db": "s11",
            "mu_min": "signal_stability", "nf_db": "nf", "cmfb_pm_deg": "cmfb_stability",
            "o1_error_mv": "cmfb_o1_error"}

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

* port 1: source, 50 ohm a side, noiseless for the noise figure
* rmid leaves the centre tap open for the own level, then drops to 1 mohm so vtap drives it.
vsp sp mid dc 0 ac 0.5 sin(0 5m 100meg)
vsn mid sn dc 0 ac 0.5 sin(0 5m 100meg)
rmid mid tap 1g
vtap tap 0 dc 0
rsp sp a1p 50 noisy=0
vm1 a1p inp 0
rsn sn inn 50 noisy=0

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm
{nodeset}

* port 2: load, 100 ohm differential, centre tap open, 100 fF a pin
vs2 s2p s2n dc 0 ac 0
rs2p s2p a2p 50 noisy=0
vm2 a2p outp 0
rs2n s2n outn 50 noisy=0
clp outp 0 100f
cln outn 0 100f

.control
set num_threads=1
{solver}
* Each op starts anew: from the reference's nodeset, with up to 400 plain Newton
* iterations before gmin stepping
option itl1=400
set wr_vecnames
set wr_singlescale
save v(inp) v(inn) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.xcmfb.ref) i(vm1) i(vm2)
{steps}
.endc
.end
"""

# KLU, because Sparse reorders the extracted input stage's matrix on every
# analysis. The decks that run .noise must not use it.
KLU = "option klu"

DRIVE = """ac dec 20 10meg {stop}
let v1 = v(inp) - v(inn)
let i1 = i(vm1)
let v2 = v(outp) - v(outn)
let i2 = i(vm2)
wrdata {name} v1 i1 v2 i2
let points = length(frequency)
echo points $&points >> {name}"""

# the function bench's transient and measure
FUNCTION = """tran 50p 40n 0 50p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran vin_pp pp vin from=20n to=40n
meas tran vout_pp pp vout from=20n to=40n
let gain_db = 20 * log10(vout_pp / vin_pp)
echo function {index} $&gain_db
destroy all"""


class WindowError(Exception):
    pass


def spec_limits(config=CONFIG, rows=ROWS):
    """Bounds (min, max) of each figure, from the spec rows of the configuration and its include."""
    found = {}
    for path in (config, ROOT / tomllib.loads(config.read_text())["include"]):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["name"]] = row
    limits = {}
    for figure, name in rows.items():
        if name not in found:
            raise WindowError(f"no spec row {name} in {config} or its include")
        limits[figure] = (found[name].get("min", float("-inf")), found[name].get("max", float("inf")))
    return limits


def sweep_offsets(own):
    """Offsets in mV from the own level: every step down to the sweep's floor, and up to the tap ceiling.

    The last point up sits on the ceiling itself, so the window can be quoted up to the lowest supply.
    """
    below = [-step * STEP_MV for step in range(1, STEPS_BELOW + 1)]
    top = math.ceil(1000 * (TAP_CEILING - own) - 1e-6)
    above = list(range(STEP_MV, top, STEP_MV)) + ([top] if top > 0 else [])
    return [0] + above + below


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


def sweep_steps(own, offsets):
    # Each analysis opens a new plot, so the own level is kept as a control
    # variable and read back as $own.
    steps = [f'set own = "{own}"', "alter rmid 1m"]
    for index, offset in enumerate(offsets):
        steps += ["", f"* {offset:+d} mV", *tap(offset), "op",
                  "let pin_cm = (v(inp) + v(inn)) / 2",
                  "let o1_error = 1000 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.xcmfb.ref))",
                  f"echo point {index} offset {offset} pin_cm $&pin_cm o1_error_mv $&o1_error"]
        # Port 2 stays in its 100 ohm, so port 1's drive alone gives Sdd11 and the gain.
        steps += [DRIVE.format(name=f"sp_{index}_port1.txt", stop="1g"), "destroy all"]
    return steps


def drives(name, stop):
    """Both ports driven in turn, each written to its own file."""
    steps = [DRIVE.format(name=f"{name}_port1.txt", stop=stop)]
    steps += ["alter vsp ac = 0", "alter vsn ac = 0", "alter vs2 ac = 1"]
    steps += [DRIVE.format(name=f"{name}_port2.txt", stop=stop)]
    steps += ["alter vsp ac = 0.5", "alter vsn ac = 0.5", "alter vs2 ac = 0"]
    return steps


OWN_STEPS = ["* own level, centre tap open", "op", "let own = (v(inp) + v(inn)) / 2", 'set own = "$&own"',
             "echo own_cm $own"]


def end_steps(own, offset):
    """One end of the window: o1 error, both ports to 20 GHz, and the noise referred to the source."""
    steps = [f'set own = "{own}"', "alter rmid 1m", *tap(offset), "op",
             "let o1_error = 1000 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.xcmfb.ref))",
             "echo end o1_error_mv $&o1_error"]
    steps += drives("end", "20g")
    # vsp alone drives the whole difference, so the noise referred to it is the differential input's
    steps += ["alter vsn ac = 0", "alter vsp ac = 1", "save all", "noise v(outp, outn) vsp dec 10 100meg 1g",
              "setplot previous", "wrdata end_noise.txt inoise_spectrum", "let points = length(frequency)",
              "echo points $&points >> end_noise.txt"]
    return steps


def function_steps(own, offsets):
    # The own level is passed on as the sweep printed it, so each tap voltage is the sweep's own.
    steps = [f'set own = "{own}"', "alter rmid 1m"]
    for offset in offsets:
        steps += ["", f"* {offset:+d} mV", *tap(offset), FUNCTION.format(index=offset)]
    return steps


def simulate(folder, name, steps, solver=KLU):
    """Run one ngspice session of the bench and return its output."""
    deck = BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                        steps="\n".join(steps), solver=solver,
                        nodeset=startup.nodeset_lines())
    try:
        return spice.run_deck(folder, name, deck)
    except spice.SimulationError as problem:
        raise WindowError(str(problem))


def stability_deck(level):
    """The stability bench's own deck, with the source's centre tap driven to level."""
    text = (ROOT / "benches" / "stability.sp").read_text()
    title, body = text.split("\n", 1)
    if body.count("rmid mid 0 1g\n") != 1 or body.count(".control\n") != 1:
        raise WindowError("benches/stability.sp no longer has one open centre tap (rmid mid 0 1g) and one .control")
    body = body.replace("rmid mid 0 1g\n", f"vtap mid 0 dc {level:.5f}\n")
    body = body.replace(".control\n", ".control\nset num_threads=1\n")
    return (f"{title}, centre tap at {level:.5f} V\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}")


def printed(output, name):
    """A figure that a deck printed as 'name = value', or nan when it printed none."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", output)
    return float(found[-1]) if found else math.nan


def read_own(output):
    own = re.findall(r"(?m)^own_cm (\S+)$", output)
    if len(own) != 1:
        raise WindowError(f"expected one own level in the log, found {len(own)}")
    return own[0]


def sparam_point(folder, name):
    frequency, drive1 = rf.read_drive(folder / f"{name}_port1.txt")
    frequency2, drive2 = rf.read_drive(folder / f"{name}_port2.txt")
    if len(frequency2) != len(frequency) or not (frequency2 == frequency).all():
        raise WindowError(f"{name}: the two drives were swept at different frequencies")
    return frequency, drive1, rf.s_matrix(drive1, drive2)


def read_sweep(folder, output, offsets):
    """The figures at each offset, with the AC gain standing for the function."""
    rows = re.findall(r"(?m)^point (\d+) offset (\S+) pin_cm (\S+) o1_error_mv (\S+)$", output)
    if [int(index) for index, *_ in rows] != list(range(len(offsets))):
        raise WindowError(f"expected {len(offsets)} points in the log, found {len(rows)}")

    points = {}
    for index, offset, pin_cm, o1_error in rows:
        frequency, drive1 = rf.read_drive(folder / f"sp_{index}_port1.txt")
        s11_db = float(rf.over_band(frequency, rf.db(rf.s11_terminated(drive1)), 10e6, 700e6).max())
        ac_gain = rf.at_frequency(frequency, rf.db(drive1["v2"] / drive1["v1"]), GAIN_FREQUENCY)
        points[int(offset)] = {"pin_cm_v": float(pin_cm), "ac_gain_db": ac_gain, "gain_db": ac_gain,
                               "function": False, "s11_db": s11_db, "o1_error_mv": float(o1_error)}
    return points


def check_end(folder, own, offset):
    """Every RF row's figure with the centre tap at own + offset: sparam, noise and stability."""
    tag = f"end{offset:+d}"
    output = simulate(folder, f"source_cm_{tag}", end_steps(own, offset), solver="")
    frequency, _, s = sparam_point(folder, "end")
    figures = rf.sparam_figures(frequency, s)
    if figures["bw_ghz"] is None:
        figures["bw_ghz"] = math.inf
    noise_frequency, inoise = rf.read_noise(folder / "end_noise.txt")
    figures["nf_db"] = rf.noise_figure_db(noise_frequency, inoise)
    o1_error = re.findall(r"(?m)^end o1_error_mv (\S+)$", output)
    if len(o1_error) != 1:
        raise WindowError(f"{tag}: expected one o1 error in the log, found {len(o1_error)}")
    figures["o1_error_mv"] = float(o1_error[0])

    level = float(own) + offset / 1000
    (folder / f"source_cm_stability_{tag}.sp").unlink(missing_ok=True)
    try:
        stability = spice.run_deck(folder, f"source_cm_stability_{tag}", stability_deck(level))
    except spice.SimulationError as problem:
        raise WindowError(str(problem))
    # A deck that finds no crossing prints no margin, which then fails the row.
    figures["cmfb_pm_deg"] = printed(stability, "cmfb_pm_deg")
    return figures


def end_failures(figures, limits):
    """Figures of an end check outside their bounds; a figure not measured (nan) fails."""
    return [name for name, (low, high) in limits.items() if math.isnan(figures[name]) or not low <= figures[name] <= high]


def checked_window(folder, own, points, limits, end_limits, log):
    """The sweep's window, each end moved inwards until every RF row holds there.

    Returns the low and high offsets, or None when the own level fails a row.
    """
    ends = window(points, limits)
    if ends is None:
        return None
    result = {}
    for side in ("low", "high"):
        inward = sorted((offset for offset in points if offset <= 0 and offset >= ends["low"][0]), reverse=True) \
            if side == "low" else sorted(offset for offset in points if 0 <= offset <= ends["high"][0])
        result[side] = None
        for offset in reversed(inward):
            figures = check_end(folder, own, offset)
            missed = end_failures(figures, end_limits)
            log.write(f"source_cm: {side} end {offset:+d} mV: " + ", ".join(
                f"{name} {figures[name]:.4g}" for name in end_limits) + (f"; fails {' '.join(missed)}\n" if missed
                                                                          else "; every row holds\n"))
            if not missed:
                result[side] = offset
                break
        if result[side] is None:
            return None
    return result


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


def report(own, points, limits, log, ends=None):
    """Log the table and print the figures; the window's ends are the outermost passing points.

    ends, from the end checks, replaces the sweep's own window where it is given.
    """
    log.write(f"source_cm: own level {own:.4f} V, centre tap stepped every {STEP_MV} mV "
              f"from {min(points):+d} to {max(points):+d} mV\n")
    log.write("gain_db is the function bench's transient where marked t, else the AC gain at 100 MHz\n")
    log.write("offset_mv  tap_v   pin_cm_v  gain_db    ac_gain_db  s11_db   o1_error_mv  fails\n")
    for offset in sorted(points):
        point = points[offset]
        missed = " ".join(failures(point, limits)) or "-"
        mark = "t" if point["function"] else " "
        log.write(f"{offset:+9d}  {own + offset / 1000:.4f}  {point['pin_cm_v']:.4f}  {point['gain_db']:7.3f} {mark}  "
                  f"{point['ac_gain_db']:9.3f}  {point['s11_db']:7.3f}  {point['o1_error_mv']:11.3f}  {missed}\n")

    print(f"own_cm_v = {own:.5f}")
    swept = window(points, limits)
    if swept is None:
        missed = ", ".join(failures(points[0], limits))
        log.write(f"source_cm: no window, because {missed} fails at the block's own level\n")
        return
    for side, (last, beyond) in swept.items():
        if beyond is None:
            reason = f"the tap reached {TAP_CEILING} V" if side == "high" else "the sweep ended"
            log.write(f"source_cm: no {side} edge within the sweep; every point out to {last:+d} mV passes and "
                      f"{reason}, so the {side} end printed is the sweep's end, not the window's\n")
        else:
            missed = ", ".join(failures(points[beyond], limits))
            log.write(f"source_cm: {side} edge between {last:+d} and {beyond:+d} mV ({missed} out of bounds)\n")
    low, high = (swept["low"][0], swept["high"][0]) if ends is None else (ends["low"], ends["high"])
    print(f"cm_low_v = {own + low / 1000:.5f}")
    print(f"cm_high_v = {own + high / 1000:.5f}")
    print(f"cm_below_mv = {-low}")
    print(f"cm_above_mv = {high}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        limits, end_limits = spec_limits(), spec_limits(rows=END_ROWS)
        own = read_own(simulate(folder, "source_cm_own", OWN_STEPS))
        offsets = sweep_offsets(float(own))
        points = read_sweep(folder, simulate(folder, "source_cm", sweep_steps(own, offsets)), offsets)
        # A transient can narrow the window or, where it reads above the AC gain, widen
        # it, so the choice is made again until every point that matters has one.
        rounds = 0
        while chosen := function_offsets(points, limits):
            rounds += 1
            output = simulate(folder, f"source_cm_function{rounds}", function_steps(own, chosen))
            for offset, gain in read_function(output, chosen).items():
                points[offset].update(gain_db=gain, function=True)
        with open(folder / "source_cm.txt", "w") as table:
            log = Tee(table, sys.stderr)
            ends = checked_window(folder, own, points, limits, end_limits, log)
            if ends is None and window(points, limits) is not None:
                sys.exit("source_cm: an RF row fails at the block's own level")
            report(float(own), points, limits, log, ends)
    except (WindowError, rf.MeasurementError) as error:
        sys.exit(f"source_cm: {error}")


if __name__ == "__main__":
    main()
