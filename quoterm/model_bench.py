"""The model's parameters from block simulations at one corner, against the whole block on transistors."""

import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from quoterm import model, rf, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOW = 1e6
NOISE = 500e6
POLE = 1e9

HEAD = """* quoterm model, {title}
.include {header}
.include {netlist}
.include {root}/spice/quoterm.spice
"""

# Whole block, as the noise and sparam benches see it
BLOCK_CIRCUIT = HEAD + """
vdd vdd 0 {vdd}
ibias vdd ibias 100u

""" + spice.TRIM_CODE_16 + """
* source: 50 ohm a side, noiseless, centre tap open
vs1 s1p s1n dc 0 ac 1
rs1p s1p inp 50 noisy=0
rs1n s1n inn 50 noisy=0

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

""" + spice.LOAD

# Its op and AC run on KLU, which took a quarter of Sparse's time on the
# extracted input stage; KLU breaks .noise, so the noise has a deck of its own.
BLOCK = BLOCK_CIRCUIT + """
.control
set num_threads=1
set numdgt=10
set wr_vecnames
set wr_singlescale
option klu

* operating point
op
print v(inp) v(inn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.vctl) v(xdut.vbn) v(xdut.vbc)
let out16 = v(outp) - v(outn)
print out16

* one code up
alter vt0 dc = {vdd}
op
let out17 = v(outp) - v(outn)
print out17
alter vt0 dc = 0

* gain and match
ac dec 20 10meg 20g
let vin = v(inp) - v(inn)
let iin = i(vs1)
let o1 = v(xdut.o1n) - v(xdut.o1p)
let vout = v(outp) - v(outn)
wrdata block_ac.txt vin iin o1 vout
let points = length(frequency)
echo points $&points >> block_ac.txt
.endc
.end
"""

# The same block's noise, as the noise bench, on the default Sparse solver
BLOCK_NOISE = BLOCK_CIRCUIT + """
.control
set num_threads=1
set numdgt=10
set wr_vecnames
set wr_singlescale
* The spectrum plot is the one before the integrated one; its number
* depends on the analyses run before it.
noise v(outp, outn) vs1 dec 10 100meg 1g
setplot previous
wrdata block_noise.txt inoise_spectrum
let points = length(frequency)
echo points $&points >> block_noise.txt
.endc
.end
"""

# Input stage alone at the block's operating point. Gates and o1 are held by
# sources at their op values, so the stage's admittances come out directly.
STAGE1_ADMITTANCE = HEAD + """
vdd vdd 0 {vdd}
vbn vbn 0 {vbn}
vctl vctl 0 {vctl}
vpd pd 0 0
vgp inp 0 dc {vinp} ac {gate_drive}
vgn inn 0 dc {vinn} ac {gate_drive} 180
vop o1n 0 dc {vo1n} ac {drain_drive}
von o1p 0 dc {vo1p} ac {drain_drive} 180
xin inp inn o1p o1n vctl vbn pd vdd 0 quoterm_input_stage

.control
set num_threads=1
set numdgt=10
* KLU, because Sparse orders the extracted matrix anew at every solution; no .noise here
option klu
{sweeps}
.endc
.end
"""

ADMITTANCE_SWEEP = """ac lin 1 {frequency} {frequency}
let ygate_{tag} = -i(vgp) / 0.5
let ydrain_{tag} = -i(vop) / 0.5
let {tag}_gate_re = real(ygate_{tag})
let {tag}_gate_im = imag(ygate_{tag})
let {tag}_drain_re = real(ydrain_{tag})
let {tag}_drain_im = imag(ydrain_{tag})
print {tag}_gate_re {tag}_gate_im {tag}_drain_re {tag}_drain_im
"""

# Input stage alone with its gates held and o1 free: the pair's own noise
STAGE1_NOISE = HEAD + """
vdd vdd 0 {vdd}
vbn vbn 0 {vbn}
vctl vctl 0 {vctl}
vpd pd 0 0
vgp inp 0 dc {vinp} ac 0.5
vgn inn 0 dc {vinn} ac 0.5 180
xin inp inn o1p o1n vctl vbn pd vdd 0 quoterm_input_stage

.control
set num_threads=1
set numdgt=10
op
let o1_cm = (v(o1p) + v(o1n)) / 2
print o1_cm
noise v(o1n, o1p) vgp dec 10 100meg 1g
setplot previous
set wr_vecnames
wrdata stage1_noise.txt onoise_spectrum
let points = length(frequency)
echo points $&points >> stage1_noise.txt
.endc
.end
"""

# Stage 2 onward, driven at o1 by sources at their op values. The two CCVS
# copy the sources' currents at 1 V/A, so a noise analysis reads the current
# that o1's loads drive into the held o1.
LATER = HEAD + """
vdd vdd 0 {vdd}
ibias vdd ibias 100u
xbias ibias vbn vbc pd vdd 0 quoterm_bias
vctl vctl 0 {vctl}
vop o1p 0 dc {vo1p} ac 0.5
von o1n 0 dc {vo1n} ac 0.5 180
hop held_p 0 vop 1
hon held_n 0 von 1

""" + spice.TRIM_CODE_16 + """
xcmfb o1p o1n vctl vbn pd vdd 0 quoterm_cmfb
xgain o1p o1n o2p o2n vbn vdd 0 quoterm_gain_stage
xdac o1p o1n trim0 trim1 trim2 trim3 trim4 vbn vbc pd vdd 0 quoterm_trim_dac
xout o2p o2n outp outn vbn vdd 0 quoterm_output_stage

""" + spice.LOAD + """
.control
set num_threads=1
set numdgt=10
{sweeps}
noise v(outp, outn) vop dec 10 100meg 1g
setplot previous
set wr_vecnames
wrdata later_noise.txt onoise_spectrum
let points = length(frequency)
echo points $&points >> later_noise.txt
noise v(held_p, held_n) vop dec 10 100meg 1g
setplot previous
wrdata o1_current_noise.txt onoise_spectrum
let points = length(frequency)
echo points $&points >> o1_current_noise.txt
.endc
.end
"""

LATER_SWEEP = """ac lin 1 {frequency} {frequency}
let a2 = (v(o2p) - v(o2n)) / (v(o1p) - v(o1n))
let a23 = (v(outp) - v(outn)) / (v(o1p) - v(o1n))
let yload = -i(vop) / 0.5
let {tag}_a2_re = real(a2)
let {tag}_a2_im = imag(a2)
let {tag}_a23_re = real(a23)
let {tag}_a23_im = imag(a23)
let {tag}_load_re = real(yload)
let {tag}_load_im = imag(yload)
print {tag}_a2_re {tag}_a2_im {tag}_a23_re {tag}_a23_im {tag}_load_re {tag}_load_im
"""

# The DAC alone with o1 held: the current one code moves
DAC_HELD = HEAD + """
vdd vdd 0 {vdd}
ibias vdd ibias 100u
xbias ibias vbn vbc pd vdd 0 quoterm_bias
vop o1p 0 {vo1p}
von o1n 0 {vo1n}

""" + spice.TRIM_CODE_16 + """
xdac o1p o1n trim0 trim1 trim2 trim3 trim4 vbn vbc pd vdd 0 quoterm_trim_dac

.control
set num_threads=1
set numdgt=10
option klu
op
let current16 = i(vop) - i(von)
print current16
alter vt0 dc = {vdd}
op
let current17 = i(vop) - i(von)
print current17
.endc
.end
"""


MODEL_NAMES = {"nf_db": "nf_model_db", "rin_ohm": "rin_model_ohm", "a1": "a1_model", "s21_db": "s21_model_db",
               "bw_ghz": "bw_model_ghz", "step_mv": "step_model_mv"}


class BenchError(Exception):
    pass


def run(folder, name, text, wanted):
    """Run one deck and return the printed values it must hold, each exactly once."""
    output = spice.run_deck(folder, name, text, failed=["transient op started"])
    return printed(output, wanted, folder / f"{name}.log")


def printed(output, wanted, source="the output"):
    """Values printed as 'name = number'; a name missing, doubled or not finite is an error."""
    values = {}
    for name, value in re.findall(r"(?m)^([\w().#]+) = (\S+)\s*$", output):
        if name not in wanted:
            continue
        if name in values:
            raise BenchError(f"{name} printed twice in {source}")
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} in {source} is not a number")
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is {value} in {source}")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"{source} holds no {', '.join(missing)}")
    return values


def admittance_sweeps(frequencies, gate_driven):
    tags = []
    lines = []
    for label, frequency in frequencies.items():
        tag = f"{'g' if gate_driven else 'd'}{label}"
        tags.append(tag)
        lines.append(ADMITTANCE_SWEEP.format(tag=tag, frequency=frequency))
    return "\n".join(lines), tags


def stage1_admittance(folder, name, settings, frequencies):
    """Y11, Y21 (gate driven) and Y12, Y22 (o1 driven) of one side, differential mode."""
    result = {}
    for gate_driven in (True, False):
        sweeps, tags = admittance_sweeps(frequencies, gate_driven)
        text = STAGE1_ADMITTANCE.format(**settings, title=name, sweeps=sweeps,
                                        gate_drive=0.5 if gate_driven else 0, drain_drive=0 if gate_driven else 0.5)
        wanted = [f"{tag}_{part}_{axis}" for tag in tags for part in ("gate", "drain") for axis in ("re", "im")]
        deck_name = f"{name}_{'gate' if gate_driven else 'drain'}"
        values = run(folder, deck_name, text, wanted)
        for label in frequencies:
            tag = f"{'g' if gate_driven else 'd'}{label}"
            gate = complex(values[f"{tag}_gate_re"], values[f"{tag}_gate_im"])
            drain = complex(values[f"{tag}_drain_re"], values[f"{tag}_drain_im"])
            if gate_driven:
                result[("y11", label)], result[("y21", label)] = gate, drain
            else:
                result[("y12", label)], result[("y22", label)] = gate, drain
    return result


def output_noise(path):
    """Output noise density at 500 MHz from a wrdata file of onoise_spectrum."""
    frequency, vectors = rf.read_wrdata(path, ["onoise_spectrum"])
    density = vectors["onoise_spectrum"]
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise BenchError(f"{path}: onoise_spectrum is not a real, positive density")
    return math.sqrt(rf.at_frequency(frequency, density ** 2, NOISE))


def pole(name, fall):
    """The single pole that gives this fall in gain from 1 MHz to 1 GHz."""
    if not fall > 1:
        raise BenchError(f"{name} does not fall from 1 MHz to 1 GHz, so it has no pole to fit")
    return POLE / math.sqrt(fall ** 2 - 1)


def positive(name, value, origin):
    if not value > 0:
        raise BenchError(f"{name} = {value:.4g} from {origin} is not positive, so it cannot be a model parameter")
    return value


def extract(folder, header, netlist, vdd, temperature):
    """Every model parameter from its own block simulation, with the transistor figures beside them."""
    common = {"header": header, "netlist": netlist, "root": ROOT, "vdd": vdd}

    # Whole block
    op_names = ["v(inp)", "v(inn)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.vctl)",
                "v(xdut.vbn)", "v(xdut.vbc)", "out16", "out17"]
    op = run(folder, "block", BLOCK.format(**common, title="whole block"), op_names)
    (folder / "block_noise.txt").unlink(missing_ok=True)
    spice.run_deck(folder, "block_noise", BLOCK_NOISE.format(**common, title="whole block's noise"),
                   failed=["transient op started"])
    frequency, block = rf.read_wrdata(folder / "block_ac.txt", ["vin", "iin", "o1", "vout"])
    noise_frequency, inoise = rf.read_noise(folder / "block_noise.txt")
    settings = dict(common, vinp=op["v(inp)"], vinn=op["v(inn)"], vo1p=op["v(xdut.o1p)"], vo1n=op["v(xdut.o1n)"],
                    vo2p=op["v(xdut.o2p)"], vo2n=op["v(xdut.o2n)"], vctl=op["v(xdut.vctl)"], vbn=op["v(xdut.vbn)"],
                    noise=NOISE, low=LOW)

    # Input stage on, then with its tail off for RL1 and RF as drawn
    on = stage1_admittance(folder, "stage1_on", settings, {"low": LOW, "noise": NOISE})
    off = stage1_admittance(folder, "stage1_off", dict(settings, vbn=0, vctl=0), {"low": LOW})
    origin = "the input stage alone at the block's op"
    rf_ohm = positive("RF", -1 / off[("y12", "low")].real, "the input stage with its tail off")
    rl1 = positive("RL1", 1 / (off[("y22", "low")] + off[("y12", "low")]).real, "the input stage with its tail off")
    gm1 = positive("gm1", (on[("y21", "low")] - on[("y12", "low")]).real, origin)
    gds1 = positive("gds1", (on[("y22", "low")] + on[("y12", "low")]).real - 1 / rl1, origin)
    omega = 2 * math.pi * NOISE
    cf = positive("cf", -on[("y12", "noise")].imag / omega, origin)
    cg = positive("cg", on[("y11", "noise")].imag / omega - cf, origin)
    co = positive("co", on[("y22", "noise")].imag / omega - cf, origin)

    # The pair's noise: o1 noise with the gates held, less RL1 and RF
    stage1_noise = run(folder, "stage1_noise", STAGE1_NOISE.format(**settings, title="input stage noise"),
                       ["o1_cm"])
    if abs(stage1_noise["o1_cm"] - (op["v(xdut.o1p)"] + op["v(xdut.o1n)"]) / 2) > 5e-3:
        raise BenchError("the input stage alone settles more than 5 mV from the block's o1 common mode")
    four_kt = model.thermal(temperature)
    side = output_noise(folder / "stage1_noise.txt") ** 2 / 2 * abs(on[("y22", "noise")]) ** 2
    rn = positive("Rn", (side - four_kt * (1 / rl1 + 1 / rf_ohm)) / (four_kt * gm1 ** 2), "the input stage's noise")

    # Stage 2 onward
    labels = {"low": LOW, "noise": NOISE, "pole": POLE}
    sweeps = "\n".join(LATER_SWEEP.format(tag=tag, frequency=value) for tag, value in labels.items())
    wanted = [f"{tag}_{part}_{axis}" for tag in labels for part in ("a2", "a23", "load") for axis in ("re", "im")]
    later = run(folder, "later", LATER.format(**settings, title="stage 2 onward", sweeps=sweeps),
                wanted)
    a2 = {tag: complex(later[f"{tag}_a2_re"], later[f"{tag}_a2_im"]) for tag in labels}
    a23 = {tag: complex(later[f"{tag}_a23_re"], later[f"{tag}_a23_im"]) for tag in labels}
    origin = "stage 2 onward driven at o1"
    load = model.NextStage(
        g2=positive("g2", later["low_load_re"], origin),
        c2=positive("c2", later["noise_load_im"] / omega, origin),
        a2=positive("a2", abs(a2["low"]), origin),
        a23=abs(a23["low"]),
        fo2=pole("the o2 node", abs(a2["low"]) / abs(a2["pole"])),
        fout=pole("the output stage", abs(a23["low"] / a2["low"]) / abs(a23["pole"] / a2["pole"])),
        vn2=output_noise(folder / "later_noise.txt") / abs(a23["noise"]),
        in1=output_noise(folder / "o1_current_noise.txt"),
    )
    stage = model.Stage1(gm1=gm1, gds1=gds1, rf=rf_ohm, rl1=rl1, rn=rn, cg=cg, cf=cf, co=co)

    # The DAC's step current, o1 held
    held = run(folder, "dac_held", DAC_HELD.format(**settings, title="DAC, o1 held"), ["current16", "current17"])
    step_current = positive("step current", abs(held["current17"] - held["current16"]), "the DAC with o1 held")

    transistors = transistor_figures(frequency, block, noise_frequency, inoise, op)
    return stage, load, step_current, transistors


# Where each parameter comes from, for the record the bench leaves
ORIGINS = {
    "gm1": "stage1_on: Y21 - Y12 at 1 MHz, the input stage alone at the block's op",
    "gds1": "stage1_on: Y22 + Y12 at 1 MHz, less 1/RL1",
    "rf": "stage1_off: -1/Y12 at 1 MHz, the input stage with its tail off",
    "rl1": "stage1_off: 1/(Y22 + Y12) at 1 MHz",
    "rn": "stage1_noise: o1 noise at 500 MHz with the gates held, less RL1 and RF, over 4kT gm1^2",
    "cg": "stage1_on: Im(Y11)/w at 500 MHz, less cf",
    "cf": "stage1_on: -Im(Y12)/w at 500 MHz",
    "co": "stage1_on: Im(Y22)/w at 500 MHz, less cf",
    "g2": "later: Re of the o1 load at 1 MHz, stage 2 onward driven at o1",
    "c2": "later: Im of the o1 load over w at 500 MHz",
    "a2": "later: o2 over o1 at 1 MHz",
    "a23": "later: the pins over o1 at 1 MHz",
    "fo2": "later: the single pole that fits o2 over o1 at 1 GHz",
    "fout": "later: the single pole that fits the pins over o2 at 1 GHz",
    "vn2": "later: output noise at 500 MHz over the gain from o1",
    "in1": "later: noise of the current into the held o1 at 500 MHz, read through a 1 V/A CCVS",
    "step_current": "dac_held: o1 current from code 16 to 17, o1 held",
}


def record(folder, stage, load, step_current, transistors, predicted):
    """The parameters with their origins and both sets of figures, for the budget and the datasheet."""
    parameters = dict(vars(stage), **vars(load), step_current=step_current)
    text = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "process": os.environ.get("SIGNOFF_PROCESS"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "parameters": {name: {"value": value, "from": ORIGINS[name]} for name, value in parameters.items()},
        "model": predicted,
        "transistors": transistors,
    }
    (folder / "model.json").write_text(json.dumps(text, indent=1) + "\n")


def transistor_figures(frequency, block, noise_frequency, inoise, op):
    """Figures of the whole block on transistors, for the model to meet."""
    sdd21 = 2 * block["vout"]
    sdd21_db = rf.db(sdd21)
    low = 0
    rin = (block["vin"][low] / -block["iin"][low]).real / 2
    a1 = abs(block["o1"][low] / block["vin"][low])
    gain = abs(block["vout"][low] / block["vin"][low])
    bw = rf.bandwidth(frequency, sdd21_db)
    return {
        "nf_db": rf.noise_figure_db(noise_frequency, inoise),
        "rin_ohm": rin,
        "a1": a1,
        "s21_db": rf.at_frequency(frequency, sdd21_db, 100e6),
        "bw_ghz": None if bw is None else bw / 1e9,
        "step_mv": 1000 * (op["out16"] - op["out17"]) / gain,
    }


def model_figures(stage, load, step_current, temperature):
    bw = model.bandwidth(stage, load)
    a1 = model.stage1_gain(stage, load)
    return {
        "nf_db": model.decibels(model.noise_factor(stage, load, NOISE, temperature)),
        "nf_expression_db": model.decibels(model.noise_factor_expression(stage, load, NOISE)),
        "rin_ohm": model.input_resistance(stage, load),
        "a1": a1,
        "s21_db": 20 * math.log10(abs(model.sdd21(stage, load, 100e6))),
        "bw_ghz": None if bw is None else bw / 1e9,
        "step_mv": 1000 * model.trim_step(step_current, stage, load),
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    try:
        stage, load, step_current, transistors = extract(folder, header, netlist, vdd, temperature)
        predicted = model_figures(stage, load, step_current, temperature)
    except (BenchError, spice.SimulationError, rf.MeasurementError, OSError) as problem:
        sys.exit(f"model: {problem}")
    for name, value in list(predicted.items()) + list(transistors.items()):
        if value is None:
            sys.exit(f"model: {name} has no value (Sdd21 stays within 3 dB to the end of the sweep)")
    record(folder, stage, load, step_current, transistors, predicted)

    # parameters
    print(f"gm1_ms = {1000 * stage.gm1:.5g}")
    print(f"gds1_ms = {1000 * stage.gds1:.5g}")
    print(f"rf_ohm = {stage.rf:.5g}")
    print(f"rl1_ohm = {stage.rl1:.5g}")
    print(f"rn_ohm = {stage.rn:.5g}")
    print(f"cg_ff = {1e15 * stage.cg:.5g}")
    print(f"cf_ff = {1e15 * stage.cf:.5g}")
    print(f"co_ff = {1e15 * stage.co:.5g}")
    print(f"c2_ff = {1e15 * load.c2:.5g}")
    print(f"a2 = {load.a2:.5g}")
    print(f"a23 = {load.a23:.5g}")
    print(f"fo2_ghz = {load.fo2 / 1e9:.5g}")
    print(f"fout_ghz = {load.fout / 1e9:.5g}")
    print(f"vn2_nv = {1e9 * load.vn2:.5g}")
    print(f"in1_pa = {1e12 * load.in1:.5g}")
    print(f"step_current_ua = {1e6 * step_current:.5g}")
    print(f"o1_transresistance_ohm = {model.o1_transresistance(stage, load):.5g}")

    # model beside transistors
    for name, model_name in MODEL_NAMES.items():
        print(f"{model_name} = {predicted[name]:.5g}")
        print(f"{name} = {transistors[name]:.5g}")
    print(f"nf_expression_db = {predicted['nf_expression_db']:.5g}")
    print(f"nf_error_db = {predicted['nf_db'] - transistors['nf_db']:.4f}")
    print(f"bw_error_pct = {100 * (predicted['bw_ghz'] / transistors['bw_ghz'] - 1):.3f}")


if __name__ == "__main__":
    main()
