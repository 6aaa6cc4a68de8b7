"""Start-up from a 1 us supply and bias ramp, judged against the operating point at the final supply."""

import os
import pathlib
import re
import sys

from quoterm import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

NODES = ["xdut.vbn", "xdut.vctl", "xdut.o1p", "xdut.o1n", "xdut.o2p", "xdut.o2n", "outp", "outn", "inp", "inn",
         "xdut.xbias.a", "xdut.xbias.b", "xdut.xbias.s"]
REFERENCE_NODES = ["xdut.xbias.a", "xdut.xbias.b", "xdut.xbias.s", "xdut.vbn"]
TOLERANCE = 5e-3
# The ramp takes 1 us and the block settles near 1 us from its start, so 3 us
# leaves a run that never settles reading 1 us over the row's 2 us limit
STOP = 3e-6
SETTLED_SPAN = 0.5e-6
PIN_CURRENT = 100e-6
START_LIMIT = 1e-3

# The intended state, from ops at tt: the reference, then the signal path and
# the DAC. Newton only starts there, so the same guess serves every corner. With
# six blocks extracted, an op at ss_cold took 22 iterations from it against 228
# from the reference's four nodes alone.
NODESET = {"xdut.xbias.a": 0.389, "xdut.xbias.b": 0.740, "xdut.xbias.s": 0.142, "xdut.vbn": 0.446,
           "inp": 0.883, "inn": 0.883, "xdut.o1p": 0.883, "xdut.o1n": 0.883, "xdut.o2p": 0.941,
           "xdut.o2n": 0.941, "outp": 1.064, "outn": 1.064, "xdut.vctl": 0.537, "xdut.vbc": 0.441,
           "xdut.xcmfb.ref": 0.884, "xdut.xcmfb.sense": 0.883, "xdut.xin.tail": 0.359, "xdut.xgain.tail": 0.363,
           "xdut.xdac.unit": 0.370, "xdut.xdac.pgate": 0.604, "xdut.xdac.drive_bias": 0.599,
           "xdut.xdac.gate_high": 0.704, "xdut.xdac.gate_low": 0.664, "xdut.xdac.drain_left": 0.717,
           "xdut.xdac.drain_right": 0.782, "xdut.xdac.mirror_right": 0.386}

# Design supply current in mA by (process, vdd, temp, res, cap), from
# supply_op_ma of this bench under signoff sim, with the extracted input stage
# and its header, the DAC reference's drive fed from the pin and the
# degenerated output stage on 53 units.
# Measure it again after a change to the bias. The op, the ramp and the start
# from zero can all agree on a reference whose only state is dead, and then
# this is the one figure that shows the block is biased at all.
DESIGN_SUPPLY_MA = {
    # specification corners
    ("tt", 1.2, 27, "typ", "typ"): 19.45,
    ("ss", 1.14, 100, "bcs", "wcs"): 22.50,
    ("ss", 1.14, -20, "wcs", "wcs"): 14.23,
    ("ss", 1.14, 100, "wcs", "wcs"): 19.00,
    ("ff", 1.26, -20, "bcs", "bcs"): 21.08,

    # crossing conditions
    ("ff", 1.14, 100, "bcs", "bcs"): 25.40,
    ("ff", 1.26, 100, "bcs", "bcs"): 27.22,
    ("tt", 1.14, 27, "typ", "typ"): 18.66,
    ("tt", 1.26, 27, "typ", "typ"): 20.22,
    ("ff", 1.26, -20, "wcs", "wcs"): 17.88,
    ("ss", 1.14, -20, "bcs", "bcs"): 16.85,
}

CIRCUIT = """* quoterm start-up, {title}
.include {header}
.include {netlist}
.include {root}/spice/quoterm.spice

{sources}
vpin pin ibias 0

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

* power-down low at 0.3 vdd, the pin's highest low level, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* source: 50 ohm a side, shorted, centre tap open
vsrc sp sn 0
rmid sn 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f
{extra}
.control
set num_threads=1
* KLU, because Sparse orders the extracted input stage's matrix anew at every solution
option klu
{analysis}
.endc
.end
"""

DC_SOURCES = """* supply and bias at their final values
vdd vdd 0 {vdd}
ibias vdd pin 100u"""

RAMP_SOURCES = """* supply and bias ramp together from zero in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd pin pwl(0 0 1u 100u)"""

OPERATING_POINT = """op
print v(vdd) i(vdd) i(vpin) {nodes}"""

TRANSIENT = """save {nodes} i(vdd)
tran 5n {stop} 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata startup_tran.txt {nodes} i(vdd)"""


def deck(title, header, netlist, extra="", transient=False):
    """An op at the final supply and bias, or the ramp from zero alone."""
    nodes = " ".join(f"v({node})" for node in NODES)
    if transient:
        sources, analysis = RAMP_SOURCES, TRANSIENT.format(nodes=nodes, stop=STOP)
    else:
        sources, analysis = DC_SOURCES, OPERATING_POINT.format(nodes=nodes)
    return CIRCUIT.format(title=title, header=header, netlist=netlist, root=ROOT, sources=sources, extra=extra,
                          analysis=analysis)


def nodeset_lines():
    values = " ".join(f"v({node})={value}" for node, value in NODESET.items())
    return f"\n* intended state\n.nodeset {values}"


def operating_point(output):
    """The op's printed values by name, v(x) or i(x); each must be printed exactly once."""
    values = {}
    for name, value in re.findall(r"(?m)^([vi]\([\w.#]+\)) = (\S+)$", output):
        if name in values:
            raise ValueError(f"{name} printed twice")
        values[name] = float(value)
    wanted = ["v(vdd)", "i(vdd)", "i(vpin)"] + [f"v({node})" for node in NODES]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ValueError(f"op did not print {', '.join(missing)}")
    return values


def read_waves(text):
    """Columns of a wrdata file written with one time scale and a header of names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError("fewer than two transient points")
    names = rows[0]
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if len(row) != len(names):
            raise ValueError(f"a row of {len(row)} values under {len(names)} names")
        for name, value in zip(names, row):
            columns[name].append(float(value))
    return columns


def settle_time(times, waves, targets, tolerance):
    """Time after which every wave stays within tolerance of its target, or None if one ends outside."""
    worst = [max(abs(wave[index] - target) for wave, target in zip(waves, targets)) for index in range(len(times))]
    if worst[-1] > tolerance:
        return None
    outside = [index for index, error in enumerate(worst) if error > tolerance]
    if not outside:
        return times[0]
    last = outside[-1]
    share = (worst[last] - tolerance) / (worst[last] - worst[last + 1])
    return times[last] + share * (times[last + 1] - times[last])


def average(times, values, start):
    """Trapezoidal mean of values from start to the last time."""
    if not times[0] <= start < times[-1]:
        raise ValueError(f"average from {start} outside the run")
    area = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start:
            continue
        low, high = values[index - 1], values[index]
        if left < start:
            low += (high - low) * (start - left) / (right - left)
            left = start
        area += (low + high) / 2 * (right - left)
    return area / (times[-1] - start)


def design_supply(process, vdd, temp, res, cap):
    for (table_process, table_vdd, table_temp, table_res, table_cap), value in DESIGN_SUPPLY_MA.items():
        if (table_process, table_res, table_cap) == (process, res, cap) and abs(table_vdd - vdd) < 1e-6 \
                and abs(table_temp - temp) < 1e-6:
            return value
    return None


def run(folder, name, text):
    """Run one deck, keep its log and return the output; any ngspice error ends the bench."""
    try:
        return spice.run_deck(folder, name, text, failed=["transient op failed"])
    except spice.SimulationError as problem:
        sys.exit(f"startup: {problem}")


def solve(folder, name, text, vdd, from_zero=True, needs=None):
    """The op of one deck, after checking that it ran at the final supply and pin current."""
    output = run(folder, name, text)
    log = folder / f"{name}.log"
    if needs and needs not in output:
        sys.exit(f"startup: no '{needs}' in {log}")

    # A failed op carries on as a transient op. Without a nodeset we keep its
    # result, because a dead state it finds still shows in ref_state_error_mv,
    # but the op that every figure is judged against must converge as an op.
    if re.search(r"(?i)transient op started", output):
        if not from_zero:
            sys.exit(f"startup: the op from the intended state fell back to a transient op, see {log}")
        print(f"startup: {name} fell back to a transient op", file=sys.stderr)

    try:
        values = operating_point(output)
    except ValueError as problem:
        sys.exit(f"startup: {problem}, see {log}")
    if abs(values["v(vdd)"] - vdd) > 1e-6 or abs(values["i(vpin)"] - PIN_CURRENT) > 1e-9:
        sys.exit(f"startup: op ran at {values['v(vdd)']} V and {values['i(vpin)']} A, not at the final values "
                 f"{vdd} V and {PIN_CURRENT} A, see {log}")
    return values


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The reference from its intended state, from zero by plain Newton, and
    # from zero by source stepping alone
    intended = solve(folder, "startup_op", deck("op from the intended state", header, netlist, nodeset_lines()),
                     vdd, from_zero=False)
    zero = solve(folder, "startup_zero", deck("op from zero", header, netlist), vdd)
    stepped = solve(folder, "startup_stepped",
                    deck("op by source stepping", header, netlist, "\n.option noopiter gminsteps=0"), vdd,
                    needs="Starting source stepping")

    # The ramp has a deck of its own, because a transient with uic starts from
    # the nodeset values and not from zero.
    (folder / "startup_tran.txt").unlink(missing_ok=True)
    run(folder, "startup", deck("ramp from zero", header, netlist, transient=True))

    try:
        waves = read_waves((folder / "startup_tran.txt").read_text())
        times = waves["time"]
        start = max(abs(waves[f"v({node})"][0]) for node in NODES)
        settle = settle_time(times, [waves[f"v({node})"] for node in NODES],
                             [intended[f"v({node})"] for node in NODES], TOLERANCE)
        supply_settled = -1000 * average(times, waves["i(vdd)"], times[-1] - SETTLED_SPAN)
    except (OSError, KeyError, ValueError, ZeroDivisionError) as problem:
        sys.exit(f"startup: cannot read the transient in {folder / 'startup_tran.txt'}: {problem}")
    if start > START_LIMIT:
        sys.exit(f"startup: a node is at {1000 * start:.1f} mV at the ramp's first point, not at zero")

    # A node still outside the band at the end has not settled within the run,
    # so we report the run's length as a lower bound. Keep STOP well above the
    # row's limit for that to fail it.
    if settle is None:
        errors = {node: abs(waves[f"v({node})"][-1] - intended[f"v({node})"]) for node in NODES}
        node = max(errors, key=errors.get)
        print(f"startup: {node} ends {1000 * errors[node]:.1f} mV from the op, never settled", file=sys.stderr)
        settle = times[-1]

    supply_op = -1000 * intended["i(vdd)"]
    state_error = max(abs(intended[f"v({node})"] - other[f"v({node})"]) for node in REFERENCE_NODES
                      for other in (zero, stepped))
    design = design_supply(os.environ["SIGNOFF_PROCESS"], vdd, float(os.environ["SIGNOFF_TEMP"]),
                           os.environ.get("SIGNOFF_RES") or "typ", os.environ.get("SIGNOFF_CAP") or "typ")

    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"supply_op_ma = {supply_op:.4f}")
    print(f"supply_settled_ma = {supply_settled:.4f}")
    print(f"supply_ratio = {supply_settled / supply_op:.4f}")
    print(f"ref_state_error_mv = {1000 * state_error:.3f}")
    if design is None:
        print("startup: no design supply current for this condition, so design_ratio is not printed", file=sys.stderr)
    else:
        print(f"supply_design_ma = {design:.2f}")
        print(f"design_ratio = {supply_settled / design:.4f}")


if __name__ == "__main__":
    main()
