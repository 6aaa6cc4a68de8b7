"""Power-down current and wake-up, each read from a transient that starts powered.

With no argument, the source floats (the powerdown bench); with "tap", its centre
tap sits at the level SIGNOFF_TAP that the row gives (the pd_tap bench).
"""

import os
import pathlib
import sys

from quoterm import spice, startup

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Bias nodes judged on waking, against the op with pd low
NODES = startup.NODES + ["xdut.vbc", "xdut.xdac.unit", "xdut.xdac.pgate"]
TOLERANCE = 5e-3
CURRENT_TOLERANCE = 0.01

# pd levels: the pin's highest low and lowest high, as shares of the supply
PD_LOW = 0.3
PD_HIGH = 0.7
EDGE = 1e-9

# Steps of at most 20 ns: against 5 ns at tt, every current read the same to
# 0.1 nA, the wake times 0.2200 and 0.2279 us against 0.2211 and 0.2284, and
# the ramp's settling 0.9987 against 0.9969 us, in half the points.
# A powered start, then 2.5 us of power-down, then a wake-up window a fifth
# longer than the row's limit. The current still falls slowly at the end of
# the hold: with 1.5 us the same mean read 7.1 uA at tt and 12.1 uA at
# ss_hot, against 3.8 and 5.1 uA after 2.5 us. So the mean over the hold's
# last 0.5 us reads above the settled value, never below it.
ENTER = 0.2e-6
HOLD = 2.5e-6
WAKE_SPAN = 1.2e-6
CURRENT_SPAN = 0.5e-6
# Released during the ramp: the run ends 0.5 us after the row's 2 us limit
RAMP_LEAVE_STOP = 2.5e-6

# The DC-coupled source's centre tap at both ends of the window accepted at
# every corner, in volts. 0.64 V is the least common end, from ss_cold. The
# pd_tap bench runs each as its own job, from the at of its rows.
TAP_LEVELS = {"tap_low": 0.64, "tap_high": 1.14}

# printed figures and their decimals
FIGURES = {"supply_on_ma": 4, "pd_low_shift_mv": 4, "pd_low_supply_pct": 4, "pd_current_ua": 4, "pd_supply_ua": 4,
           "pd_source_ua": 4, "pd_pin_mv": 2, "pd_output_low_mv": 3, "pd_output_diff_mv": 4, "wake_us": 4,
           "pd_ramp_settle_us": 4}
# the tap bench's figures: no pd-low level and no ramp, which the floating bench reads
TAP_FIGURES = [name for name in FIGURES if name not in ("pd_low_shift_mv", "pd_low_supply_pct", "pd_ramp_settle_us")]

CIRCUIT = """* quoterm power-down, {title}
.include {header}
.include {netlist}
.include {root}/spice/quoterm.spice

{supply}
* the block's own supply pin, apart from the bias source
vpin_supply vdd vdd_block 0

* trim code 16, through 1 kohm; the high bit follows the supply
rt4 vdd trim4 1k
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* pd at {low} vdd low and {high} vdd high, following the supply, through 1 kohm
vpd_state pd_state 0 pwl({pd_wave})
bpd pd_level 0 v = v(vdd) * ({low} + {swing} * v(pd_state))
rpd pd_level pd 1k

* source: 50 ohm a side, shorted
vsrc sp sn 0
rsp sp inp 50
rsn sn inn 50
{tap}

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd_block 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f
{nodeset}
* KLU, because Sparse orders the extracted input stage's matrix anew at every
* solution: pd_vss took 281 s on Sparse and 8.5 s on KLU at tt
.control
set num_threads=1
option klu
save {saved}
tran 5n {stop} 0 20n {uic}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saved}
let points = length(time)
echo points $&points >> {name}.txt
.endc
.end
"""

DC_SUPPLY = """* supply and bias at their final values
vdd vdd 0 {vdd}
ibias vdd ibias 100u"""

RAMP_SUPPLY = """* supply and bias ramp together from zero in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 100u)"""

OPEN_TAP = "rtap sn 0 1g"


class PowerDownError(Exception):
    pass


def pd_wave(*edges):
    """PWL points of pd's state (0 low, 1 high) from its level at zero and the times it toggles."""
    level, points = edges[0], [f"0 {edges[0]}"]
    for time in edges[1:]:
        points.append(f"{time:g} {level}")
        level = 1 - level
        points.append(f"{time + EDGE:g} {level}")
    return " ".join(points)


def deck(name, title, header, netlist, wave, stop, tap=None, ramp=False, low=PD_LOW):
    """One transient: from the powered op (with the reference's nodeset), or from zero on a ramp."""
    saved = " ".join([f"v({node})" for node in NODES] + ["v(pd)", "v(ibias)", "i(vpin_supply)"]
                     + (["i(vtap)"] if tap is not None else []))
    return CIRCUIT.format(
        title=title, header=header, netlist=netlist, root=ROOT, name=name, stop=f"{stop:g}", saved=saved,
        supply=RAMP_SUPPLY if ramp else DC_SUPPLY, low=low, high=PD_HIGH, swing=round(PD_HIGH - low, 6),
        pd_wave=wave, tap=OPEN_TAP if tap is None else f"vtap sn 0 {tap}",
        nodeset="" if ramp else startup.nodeset_lines(), uic="uic" if ramp else "")


def read_run(path):
    """Columns of one transient's wrdata file, which must end with its 'points N' line."""
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise PowerDownError(f"{path}: {problem}")
    lines = [line for line in lines if line.strip()]
    if not lines or not lines[-1].startswith("points "):
        raise PowerDownError(f"{path}: no closing 'points N' line, so the run is cut off")
    try:
        waves = startup.read_waves("\n".join(lines[:-1]))
    except ValueError as problem:
        raise PowerDownError(f"{path}: {problem}")
    if lines[-1].split()[1:] != [str(len(waves["time"]))]:
        raise PowerDownError(f"{path}: holds {len(waves['time'])} rows, but the deck wrote '{lines[-1]}'")
    return waves


def index_at(times, time):
    """First index at or after time, to within a picosecond of the run's own rounding."""
    for index, now in enumerate(times):
        if now >= time - 1e-12:
            return index
    raise PowerDownError(f"the run ends at {times[-1]:g} s, before {time:g} s")


def mean(times, values, start, stop):
    """Trapezoidal mean of values between start and stop, both inside the run."""
    first, last = index_at(times, start), index_at(times, stop)
    if last - first < 2:
        raise PowerDownError(f"fewer than two points between {start:g} and {stop:g} s")
    return startup.average(times[first:last + 1], values[first:last + 1], times[first])


def block_current(waves):
    """Current into the block's vdd pin, in A, positive into the block."""
    return list(waves["i(vpin_supply)"])


def source_current(waves):
    """Current that the source's centre tap drives into the input pins, in A."""
    if "i(vtap)" not in waves:
        return [0.0] * len(waves["time"])
    return [-value for value in waves["i(vtap)"]]


def powered_down(waves, start, stop):
    """Figures of the settled power-down span: block current, source current, pin level and outputs."""
    times = waves["time"]
    supply = mean(times, block_current(waves), start, stop)
    source = mean(times, source_current(waves), start, stop)
    last = index_at(times, stop)
    return {"supply_ua": 1e6 * supply, "source_ua": 1e6 * source,
            "current_ua": 1e6 * (abs(supply) + abs(source)),
            "pin_mv": 1000 * waves["v(ibias)"][last],
            "out_p": waves["v(outp)"][last], "out_n": waves["v(outn)"][last]}


def wake_time(waves, release, targets, supply_target):
    """Time from pd falling until every node is within TOLERANCE of its target and the supply within 1%.

    None when a node or the supply still lies outside at the end of the run.
    """
    times = waves["time"]
    first = index_at(times, release)
    span = times[first:]
    supply = block_current(waves)[first:]
    # The supply's relative error is scaled onto the nodes' voltage band, so one settling search serves both.
    scale = TOLERANCE / CURRENT_TOLERANCE
    scaled = [scale * value / supply_target for value in supply]
    settle = startup.settle_time(span, [waves[f"v({node})"][first:] for node in NODES] + [scaled],
                                 [targets[node] for node in NODES] + [scale], TOLERANCE)
    if settle is None:
        return None
    return max(0.0, settle - release)


def simulate(folder, name, text):
    (folder / f"{name}.txt").unlink(missing_ok=True)
    try:
        output = spice.run_deck(folder, name, text, failed=["transient op failed", "transient op started"])
    except spice.SimulationError as problem:
        raise PowerDownError(str(problem))
    return read_run(folder / f"{name}.txt")


def design_check(supply_on, design):
    """The powered op must draw the design current, or it is not the intended state."""
    if design is not None and not 0.9 < 1000 * supply_on / design < 1.1:
        sys.exit(f"powerdown: the powered op draws {1000 * supply_on:.3f} mA against the design "
                 f"{design:.2f} mA, so it is not the intended state")


def log_runs(down, wakes):
    for name, values in down.items():
        print(f"powerdown: {name}: block {values['supply_ua']:.4f} uA, source {values['source_ua']:.4f} uA, "
              f"ibias pin {values['pin_mv']:.1f} mV, outputs {values['out_p']:.4f} / {values['out_n']:.4f} V",
              file=sys.stderr)
    for name, wake in wakes.items():
        if wake is None:
            print(f"powerdown: {name}: never woke within {WAKE_SPAN * 1e6:g} us", file=sys.stderr)
        else:
            print(f"powerdown: {name}: woke in {1e6 * wake:.4f} us", file=sys.stderr)


def source_floating(folder, header, netlist, vdd, design):
    """The source floating: from the powered op, entered during the ramp and left during it, and pd at vss."""
    release = ENTER + HOLD
    stop = release + WAKE_SPAN
    ramp_enter, ramp_release = 0.5e-6, 1e-6 + HOLD
    ramp_leave = 0.5e-6
    try:
        # Powered op, power-down, wake-up
        runs = {"floating": simulate(folder, "pd_floating",
                                     deck("pd_floating", "from the powered op, source floating", header, netlist,
                                          pd_wave(0, ENTER, release), stop))}

        # The powered op with pd at vss, against the benches' 0.3 vdd
        runs["pd_vss"] = simulate(folder, "pd_vss", deck("pd_vss", "pd at vss", header, netlist, pd_wave(0), 20e-9,
                                                          low=0))

        # Entering during the start-up ramp, then waking once the supply is up
        runs["ramp_enter"] = simulate(folder, "pd_ramp_enter",
                                      deck("pd_ramp_enter", "entered during the ramp", header, netlist,
                                           pd_wave(0, ramp_enter, ramp_release), ramp_release + WAKE_SPAN,
                                           ramp=True))

        # Held down from zero and released during the ramp
        runs["ramp_leave"] = simulate(folder, "pd_ramp_leave",
                                      deck("pd_ramp_leave", "released during the ramp", header, netlist,
                                           pd_wave(1, ramp_leave), RAMP_LEAVE_STOP, ramp=True))
    except PowerDownError as problem:
        sys.exit(f"powerdown: {problem}")

    # The powered operating point: the first point of the floating run
    powered = runs["floating"]
    targets = {node: powered[f"v({node})"][0] for node in NODES}
    supply_on = block_current(powered)[0]
    design_check(supply_on, design)

    try:
        down = {"floating": powered_down(powered, release - CURRENT_SPAN, release),
                "ramp_enter": powered_down(runs["ramp_enter"], ramp_release - CURRENT_SPAN, ramp_release)}
        wakes = {"floating": wake_time(powered, release, targets, supply_on),
                 "ramp_enter": wake_time(runs["ramp_enter"], ramp_release, targets, supply_on)}
        leave = startup.settle_time(runs["ramp_leave"]["time"],
                                    [runs["ramp_leave"][f"v({node})"] for node in NODES],
                                    [targets[node] for node in NODES], TOLERANCE)
    except PowerDownError as problem:
        sys.exit(f"powerdown: {problem}")

    log_runs(down, wakes)
    if leave is None:
        print("powerdown: ramp_leave: never settled", file=sys.stderr)
    at_vss = runs["pd_vss"]
    return figures(down, wakes, leave, runs["ramp_leave"]["time"][-1],
                   {node: at_vss[f"v({node})"][0] for node in NODES}, targets,
                   block_current(at_vss)[0], supply_on, vdd)


def source_tapped(folder, header, netlist, vdd, design, level):
    """The source's centre tap driven to level: from the powered op, power-down, then wake-up to its own op,
    since the tap moves the input and o1 levels."""
    release = ENTER + HOLD
    try:
        run = simulate(folder, "pd_tap", deck("pd_tap", f"from the powered op, centre tap at {level:g} V", header,
                                              netlist, pd_wave(0, ENTER, release), release + WAKE_SPAN, tap=level))
    except PowerDownError as problem:
        sys.exit(f"powerdown: {problem}")
    supply_on = block_current(run)[0]
    design_check(supply_on, design)
    own = {node: run[f"v({node})"][0] for node in NODES}
    try:
        down = {"tap": powered_down(run, release - CURRENT_SPAN, release)}
        wakes = {"tap": wake_time(run, release, own, supply_on)}
    except PowerDownError as problem:
        sys.exit(f"powerdown: {problem}")
    log_runs(down, wakes)
    return dict(held_figures(down, wakes, vdd), supply_on_ma=1000 * supply_on)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    design = startup.design_supply(os.environ["SIGNOFF_PROCESS"], vdd, float(os.environ["SIGNOFF_TEMP"]),
                                   os.environ.get("SIGNOFF_RES") or "typ", os.environ.get("SIGNOFF_CAP") or "typ")
    # With "tap", one run at the centre tap level that the row's at gives (SIGNOFF_TAP); else the floating runs
    if sys.argv[1:] == ["tap"]:
        level = os.environ.get("SIGNOFF_TAP")
        if level is None:
            sys.exit("powerdown: the tap bench needs its level, as at = {tap = [...]} in the row")
        values, names = source_tapped(folder, header, netlist, vdd, design, float(level)), TAP_FIGURES
    elif not sys.argv[1:]:
        values, names = source_floating(folder, header, netlist, vdd, design), FIGURES
    else:
        sys.exit(f"powerdown: unknown arguments {sys.argv[1:]}; give none, or tap")
    for name in names:
        print(f"{name} = {values[name]:.{FIGURES[name]}f}")


def held_figures(down, wakes, vdd):
    """The worst over the runs of each power-down reading and wake time.

    A wake-up that never settles counts as the wake window's length, a lower
    bound that fails its row.
    """
    wake = max(WAKE_SPAN if value is None else value for value in wakes.values())
    outputs = [(values["out_p"], values["out_n"]) for values in down.values()]
    return {
        "pd_current_ua": max(values["current_ua"] for values in down.values()),
        "pd_supply_ua": max(values["supply_ua"] for values in down.values()),
        "pd_source_ua": max(abs(values["source_ua"]) for values in down.values()),
        "pd_pin_mv": max(values["pin_mv"] for values in down.values()),
        "pd_output_low_mv": 1000 * max(vdd - min(pair) for pair in outputs),
        "pd_output_diff_mv": 1000 * max(abs(p - n) for p, n in outputs),
        "wake_us": 1e6 * wake,
    }


def figures(down, wakes, leave, ramp_end, at_vss, targets, supply_vss, supply_on, vdd):
    """The floating bench's figures: held_figures, with the pd-low level and the ramp's settling.

    A ramp that never settles counts as the ramp run's end, a lower bound
    that fails its row.
    """
    return dict(held_figures(down, wakes, vdd),
                supply_on_ma=1000 * supply_on,
                pd_low_shift_mv=1000 * max(abs(at_vss[node] - targets[node]) for node in NODES),
                pd_low_supply_pct=100 * (supply_vss / supply_on - 1),
                pd_ramp_settle_us=1e6 * (ramp_end if leave is None else leave))


if __name__ == "__main__":
    main()
