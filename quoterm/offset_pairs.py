"""Each block's share of the pin-referred offset at 27, -20 and 100 C, in one ngspice session per sample."""

import os
import pathlib
import re
import sys

from quoterm import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPERATURES = {"": 27, "_cold": -20, "_hot": 100}
STEP_VOLTS = 1e-3
TEST_AMPS = 10e-6
# Pins pulled to -0.2 V turn the stage-1 pair off and leave RL1 near its
# working drop (0.31 V against 0.29 V in tt sample 1 at 27 C)
PAIR_OFF_VOLTS = -0.2

# Leakage of the stage-1 pair when its gates are pulled low, against the RL1
# current, above which the RL1 values read in that case are not clean
PAIR_OFF_LEAKAGE = 1e-4
# Stage 1 alone against stage 1 in the whole block, in volts at o1. A larger
# gap means the block circuit did not get the whole block's mismatch draw.
SAME_DRAW_VOLTS = 1e-6

WHOLE = """* quoterm offset shares, whole block
.include {header}
.include {netlist}
.include {root}/spice/quoterm.spice

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 100u

* cases: 0 code 16, 1 code 16 with the input step, 2 code 17, 3 code 15
vcase case 0 0

* trim code, through 1 kohm
bt0 t0 0 v = {{vdd}} * (v(case) > 1.5)
bt1 t1 0 v = {{vdd}} * (v(case) > 2.5)
bt2 t2 0 v = {{vdd}} * (v(case) > 2.5)
bt3 t3 0 v = {{vdd}} * (v(case) > 2.5)
bt4 t4 0 v = {{vdd}} * (v(case) < 2.5)
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k

* power-down low at vss, through 1 kohm, as for the blocks apart
vpd pd_level 0 0
rpd pd_level pd 1k

* source: 50 ohm a side, differential step in case 1, centre tap open
bsp sp mid v = {half_step} * (abs(v(case) - 1) < 0.5)
bsn mid sn v = {half_step} * (abs(v(case) - 1) < 0.5)
rmid mid 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open
rlp outp lmid 50
rln lmid outn 50

.control
set num_threads=1
* every digit, as the shares are small differences of node voltages
set numdgt=12
{steps}
.endc
.end
"""

# The six blocks are instantiated under the same names and in the same order
# as in spice/quoterm.spice. ngspice draws mismatch in that order from the
# run's seed at every parse, so each block here carries the draw it has in the
# whole block. Ideal sources, switches and ammeters sit on the blocks' own
# ports only.
APART = """* quoterm offset shares, blocks apart
.include {header}
.include {netlist}

.subckt quoterm_apart ibias pd s1inp s1inn s1p s1n s1vss c1p c1n vctl vbn vbc i2p i2n o2p o2n d1p d1n
+ trim0 trim1 trim2 trim3 trim4 i3p i3n outp outn vdd vss
XBIAS ibias vbn vbc pd vdd vss quoterm_bias
XIN s1inp s1inn s1p s1n vctl vbn pd vdd s1vss quoterm_input_stage
XCMFB c1p c1n vctl vbn pd vdd vss quoterm_cmfb
XGAIN i2p i2n o2p o2n vbn vdd vss quoterm_gain_stage
XDAC d1p d1n trim0 trim1 trim2 trim3 trim4 vbn vbc pd vdd vss quoterm_trim_dac
XOUT i3p i3n outp outn vbn vdd vss quoterm_output_stage
.ends quoterm_apart

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 100u

* cases: 0 zero inputs, 1 input steps, 2 test currents, 3 stage-1 pair off
* and the DAC held apart
vcase case 0 0
.model switch_high sw vt=2.5 ron=1m roff=1t
.model switch_low sw vt=-2.5 ron=1m roff=1t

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

* power-down low at vss, through 1 kohm. At 0.3 vdd the power-down buffer's
* first inverter draws about 1 uA through both its devices into the input
* stage's vss pin, which the pair-off case would read as the pair's leakage;
* the pd_low_level row holds every bias node within 1 mV between the two.
vpd pd_level 0 0
rpd pd_level pd 1k

* stage 1 with its CMFB: 50 ohm a side from a shorted source
bsp sp mid v = {half_step} * (abs(v(case) - 1) < 0.5)
bsn mid sn v = {half_step} * (abs(v(case) - 1) < 0.5)
rmid mid 0 1g
rsp sp pinp 50
rsn sn pinn 50
* ammeters: RF's current at the inputs, o1 to the CMFB, the pair's tail at vss
vrfp s1inp pinp 0
vrfn s1inn pinn 0
vo1p s1p c1p 0
vo1n s1n c1n 0
vtail s1vss 0 0
* the pair off: both pins pulled low
soffp pinp poff case 0 switch_high
soffn pinn poff case 0 switch_high
voff poff 0 {pair_off}
* test current into o1p and out of o1n
bz1p 0 c1p i = {test} * (abs(v(case) - 2) < 0.5)
bz1n c1n 0 i = {test} * (abs(v(case) - 2) < 0.5)

* stage 2 from ideal sources at the whole block's o1 common mode
vc2 c2 0 0.9
b2p i2p c2 v = {half_step} * (abs(v(case) - 1) < 0.5)
b2n c2 i2n v = {half_step} * (abs(v(case) - 1) < 0.5)
* the DAC on o1, or held at the whole block's o1 common mode while the pair is
* off, so that RL1 carries none of its current then
vdacp d1p dacp 0
vdacn d1n dacn 0
sattp dacp c1p 0 case switch_low
sattn dacn c1n 0 case switch_low
sholdp dacp hold case 0 switch_high
sholdn dacn hold case 0 switch_high
vhold hold 0 0.9

* output stage from ideal sources at the whole block's o2 common mode.
* Its gates draw no DC current, so stage 2 keeps its DC load without it.
vc3 c3 0 0.9
b3p i3p c3 v = {half_step} * (abs(v(case) - 1) < 0.5)
b3n c3 i3n v = {half_step} * (abs(v(case) - 1) < 0.5)
rlp outp lmid 50
rln lmid outn 50

xdut ibias pd s1inp s1inn s1p s1n s1vss c1p c1n vctl vbn vbc i2p i2n o2p o2n d1p d1n
+ trim0 trim1 trim2 trim3 trim4 i3p i3n outp outn vdd 0 quoterm_apart
.end
"""

# Vectors printed from each case of the sweeps, by name before the temperature's tag
WHOLE_VECTORS = {
    "w_out0": (0, "v(outp) - v(outn)"),
    "w_in0": (0, "v(inp) - v(inn)"),
    "w_o1": (0, "v(xdut.o1p) - v(xdut.o1n)"),
    "w_out1": (1, "v(outp) - v(outn)"),
    "w_in1": (1, "v(inp) - v(inn)"),
    "w_out17": (2, "v(outp) - v(outn)"),
    "w_out15": (3, "v(outp) - v(outn)"),
}
APART_VECTORS = {
    "s_o1_0": (0, "v(s1p) - v(s1n)"),
    "s_pin_0": (0, "v(s1inp) - v(s1inn)"),
    "s_o2_0": (0, "v(o2p) - v(o2n)"),
    "s_i2_0": (0, "v(i2p) - v(i2n)"),
    "s_out_0": (0, "v(outp) - v(outn)"),
    "s_i3_0": (0, "v(i3p) - v(i3n)"),
    "s_drop_p": (0, "v(vdd) - v(s1p)"),
    "s_drop_n": (0, "v(vdd) - v(s1n)"),
    "s_rfp": (0, "i(vrfp)"),
    "s_rfn": (0, "i(vrfn)"),
    "s_o1_1": (1, "v(s1p) - v(s1n)"),
    "s_pin_1": (1, "v(s1inp) - v(s1inn)"),
    "s_o2_1": (1, "v(o2p) - v(o2n)"),
    "s_i2_1": (1, "v(i2p) - v(i2n)"),
    "s_out_1": (1, "v(outp) - v(outn)"),
    "s_i3_1": (1, "v(i3p) - v(i3n)"),
    "s_o1_z": (2, "v(s1p) - v(s1n)"),
    # RL1 carries the o1 port's current and RF's; the pair's drain adds only its leakage
    "s_rl1n": (3, "(v(vdd) - v(s1n)) / (i(vo1n) + i(vrfp))"),
    "s_rl1p": (3, "(v(vdd) - v(s1p)) / (i(vo1p) + i(vrfn))"),
    "s_leak": (3, "i(vtail)"),
    "s_dacp": (3, "i(vdacp)"),
    "s_dacn": (3, "i(vdacn)"),
}
CASES = 4


def tag(suffix):
    return "room" if suffix == "" else suffix[1:]


def sweep(temperature, vectors, name_tag):
    """Every case in one DC sweep, each starting from the last solution, then each vector printed by name."""
    # An op from nothing takes 40 Newton iterations (2 s) on this netlist, and
    # the sweep solves all four cases in about that time. option temp holds
    # from the next analysis on, while a reset would parse the deck again and
    # bring back its own .temp.
    lines = [f"option temp = {temperature}", f"dc vcase 0 {CASES - 1} 1"]
    for name, (case, expression) in vectors.items():
        lines += [f"let {name}_{name_tag} = ({expression})[{case}]", f"print {name}_{name_tag}"]
    return lines


def control_steps(apart_deck):
    steps = []
    for suffix, temperature in TEMPERATURES.items():
        name_tag = tag(suffix)
        steps += [f"* whole block at {temperature} C"] + sweep(temperature, WHOLE_VECTORS, name_tag)
        steps += ["let o1cm = (v(xdut.o1p)[0] + v(xdut.o1n)[0]) / 2", f'set vcm1_{name_tag} = "$&o1cm"',
                  "let o2cm = (v(xdut.o2p)[0] + v(xdut.o2n)[0]) / 2", f'set vcm2_{name_tag} = "$&o2cm"', ""]
    steps += ["* the block circuit replaces the whole block in this session", f"source {apart_deck}", ""]
    for suffix, temperature in TEMPERATURES.items():
        name_tag = tag(suffix)
        steps += [f"* blocks apart at {temperature} C", f"alter vc2 dc = $vcm1_{name_tag}",
                  f"alter vc3 dc = $vcm2_{name_tag}", f"alter vhold dc = $vcm1_{name_tag}"]
        steps += sweep(temperature, APART_VECTORS, name_tag) + [""]
    return steps


def expected_names():
    names = []
    for suffix in TEMPERATURES:
        names += [f"{name}_{tag(suffix)}" for name in list(WHOLE_VECTORS) + list(APART_VECTORS)]
    return names


def read_values(output):
    """Every printed vector by name; each expected one must appear exactly once."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output):
        if name in values:
            raise ValueError(f"{name} printed twice")
        values[name] = float(value)
    missing = [name for name in expected_names() if name not in values]
    if missing:
        raise ValueError(f"ngspice did not print {', '.join(missing)}")
    return values


def shares(values, suffix):
    """Each block's pin-referred share in mV at one temperature, from the sweeps' printed values."""
    def get(name):
        return values[f"{name}_{tag(suffix)}"]

    # whole block, as the trim bench measures it
    gain = (get("w_out1") - get("w_out0")) / (get("w_in1") - get("w_in0"))
    total = get("w_out0") / gain
    step_up = (get("w_out0") - get("w_out17")) / gain
    step_down = (get("w_out15") - get("w_out0")) / gain

    # block gains: pins to o1, stage 2's inputs to o2, o2 to the output
    gain1 = (get("s_o1_1") - get("s_o1_0")) / (get("s_pin_1") - get("s_pin_0"))
    gain2 = (get("s_o2_1") - get("s_o2_0")) / (get("s_i2_1") - get("s_i2_0"))
    gain3 = (get("s_out_1") - get("s_out_0")) / (get("s_i3_1") - get("s_i3_0"))

    # Half-circuit impedance at o1, from the test current into one side and
    # out of the other
    impedance1 = (get("s_o1_z") - get("s_o1_0")) / (2 * TEST_AMPS)

    # RL1's mismatch acts as a source of (RL1A - RL1B) I in series with the
    # loads, which reaches o1 through the divider impedance1 / RL1.
    load_n, load_p = get("s_rl1n"), get("s_rl1p")
    load = (load_n + load_p) / 2
    current = (get("s_drop_n") / load_n + get("s_drop_p") / load_p) / 2
    if abs(get("s_leak")) > PAIR_OFF_LEAKAGE * current:
        raise ValueError(f"pair leakage {get('s_leak'):.3g} A with its gates low is not negligible against "
                         f"{current:.3g} A, so the RL1 values are not clean")
    rl1 = impedance1 / load * (load_n - load_p) * current / gain1

    # The DAC's Norton current at code 16, ports held at the o1 common mode. It
    # draws -i(vdacp) from o1p and -i(vdacn) from o1n. Stage 1's o1 offset is
    # read with the DAC on o1, so the DAC's part comes off it.
    dac_o1 = impedance1 * (get("s_dacp") - get("s_dacn"))

    dac = dac_o1 / gain1
    stage1 = get("s_o1_0") / gain1 - dac
    stage2 = (get("s_o2_0") - gain2 * get("s_i2_0")) / gain2 / gain1
    stage3 = (get("s_out_0") - gain3 * get("s_i3_0")) / gain3 / (gain1 * gain2)

    # Stage 1 alone must repeat stage 1 in the whole block: the o1 nets carry
    # no DC current into stage 2's gates.
    if abs(get("s_o1_0") - get("w_o1")) > SAME_DRAW_VOLTS:
        raise ValueError(f"o1 offset {1000 * get('s_o1_0'):.4f} mV apart against {1000 * get('w_o1'):.4f} mV "
                         "in the whole block, so the blocks do not carry the whole block's mismatch draw")

    # The stages are in cascade, and each share is that stage's own output
    # offset over the gain from the pins to that output. The whole block's
    # offset is then their sum to first order, because no stage loads the one
    # before it at DC. RF carries only the differential current that stage 1's
    # offset drives through the source (rf_ua, 1.4 uA in tt sample 1, where
    # the two RF differ by 0.39 ohm), so its part is under a nanovolt and is
    # left out.
    return {
        "vos_total_mv": 1000 * total,
        "vos_stage1_mv": 1000 * stage1,
        "vos_rl1_mv": 1000 * rl1,
        "vos_pair1_mv": 1000 * (stage1 - rl1),
        "vos_stage2_mv": 1000 * stage2,
        "vos_dac_mv": 1000 * dac,
        "vos_stage3_mv": 1000 * stage3,
        "vos_sum_mv": 1000 * (stage1 + stage2 + dac + stage3),
        "step_up_mv": 1000 * step_up,
        "step_down_mv": 1000 * step_down,
        "step_mv": 1000 * (step_up + step_down) / 2,
        "rf_ua": 1e6 * max(abs(get("s_rfp")), abs(get("s_rfn"))),
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    apart = APART.format(header=header, netlist=netlist, half_step=STEP_VOLTS / 2, test=TEST_AMPS,
                         pair_off=PAIR_OFF_VOLTS)
    (folder / "offset_blocks.sp").write_text(apart)
    deck = WHOLE.format(header=header, netlist=netlist, root=ROOT, half_step=STEP_VOLTS / 2,
                        steps="\n".join(control_steps("offset_blocks.sp")))
    try:
        output = spice.run_deck(folder, "offset_pairs", deck, failed=["aborted", "no such vector"])
    except spice.SimulationError as problem:
        sys.exit(f"offset_pairs: {problem}")
    log = folder / "offset_pairs.log"
    sweeps = len(re.findall(rf"(?m)^No. of Data Rows : {CASES}\s*$", output))
    if sweeps != 2 * len(TEMPERATURES):
        sys.exit(f"offset_pairs: {sweeps} complete sweeps of {CASES} cases, not {2 * len(TEMPERATURES)}, see {log}")

    try:
        values = read_values(output)
        figures = {suffix: shares(values, suffix) for suffix in TEMPERATURES}
    except (ValueError, ZeroDivisionError) as problem:
        sys.exit(f"offset_pairs: {problem}, see {log}")
    for suffix, group in figures.items():
        for name, value in group.items():
            print(f"{name}{suffix} = {value:.5f}")


if __name__ == "__main__":
    main()
