"""Offset trim search at 27 C, then the code held at -20 C and 100 C."""

import os
import pathlib
import re
import sys

from quoterm import spice, startup

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_TEMPERATURE = 27
HELD_TEMPERATURES = {"held_cold": -20, "held_hot": 100}
STEP_VOLTS = "1m"
BITS = 5

BENCH = """* quoterm trim search
.include {header}
.include {netlist}
.include {root}/spice/quoterm.spice

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 100u

* trim code 16, through 1 kohm
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {{vdd}}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k

* power-down low at 0.3 vdd, the pin's highest low level, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* source: 50 ohm a side, centre tap open
vsp sp mid 0
vsn mid sn 0
rmid mid 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm
{nodeset}

* load: 100 ohm differential, centre tap open
rlp outp lmid 50
rln lmid outn 50

.control
set num_threads=1
option klu
* Each op starts anew. From the reference's nodeset, with up to 400 plain
* Newton iterations before gmin stepping, a search took 41 s against 88 s.
option itl1=400
{steps}
.endc
.end
"""


def operating_point(code, volts, temperature):
    """Set the code (a number or a control vector), the source and the temperature, then solve."""
    lines = [f"let code_now = {code}"]
    for bit in range(BITS):
        lines.append(f"let level = $supply * (floor(code_now / {2**bit}) - 2 * floor(code_now / {2 ** (bit + 1)}))")
        lines.append(f"alter vt{bit} dc = $&level")
    lines += [f"let level = {volts} / 2", "alter vsp dc = $&level", "alter vsn dc = $&level",
              f"option temp = {temperature}", "op"]
    return lines


def gain_at(code, temperature):
    """DC gain from the pins to the output at one code, kept as $gain; the offset output stays in $out0."""
    lines = operating_point(code, 0, temperature)
    lines += ["let out0 = v(outp) - v(outn)", 'set out0 = "$&out0"', "let in0 = v(inp) - v(inn)", 'set in0 = "$&in0"']
    lines += operating_point(code, STEP_VOLTS, temperature)
    lines += ["let gain = (v(outp) - v(outn) - $out0) / (v(inp) - v(inn) - $in0)", 'set gain = "$&gain"']
    return lines


def offset_with_gain(code, temperature, name):
    """Input-referred offset in mV at one code: the output offset over the gain from the pins, both at that code."""
    lines = gain_at(code, temperature)
    lines += [f"let {name} = 1000 * $out0 / $gain", f'set {name} = "$&{name}"']
    return lines


def offset_at(code, name):
    """Input-referred offset in mV at 27 C, through the gain found at code 16."""
    lines = operating_point(code, 0, TRIM_TEMPERATURE)
    lines += [f"let {name} = 1000 * (v(outp) - v(outn)) / $gain16", f'set {name} = "$&{name}"']
    return lines


def search_steps():
    # Each op starts a new plot, so a value that must outlive it is kept as a
    # control variable (set NAME) and read back as $NAME.
    # The code and the source are set with alter, not alterparam, because the
    # reset that alterparam needs re-reads the whole netlist and drops option klu.
    steps = ["* supply", "let supply = @vdd[dc]", 'set supply = "$&supply"']
    steps += ["", "* gain at the middle code"]
    steps += gain_at(16, TRIM_TEMPERATURE)
    steps += ['set gain16 = "$gain"']

    # Successive approximation: a positive offset needs a higher code.
    steps += ["", "* successive approximation", "set code = 0"]
    for bit in reversed(range(BITS)):
        steps += [f"let trial = $code + {2**bit}", 'set trial = "$&trial"']
        steps += offset_at("$trial", "trial_mv")
        steps += ["if trial_mv > 0", '  set code = "$trial"', "end"]

    # A sign-only search can stop a whole step away, so the neighbours are compared too.
    steps += ["", "* neighbours", 'set best = "$code"']
    steps += offset_at("$code", "here_mv")
    steps += ["let best_mv = abs(here_mv)", 'set best_mv = "$&best_mv"']
    for shift in (-1, 1):
        steps += [f"let neighbour = $code + {shift}", 'set neighbour = "$&neighbour"', "if neighbour >= 0 & neighbour <= 31"]
        steps += ["  " + line for line in offset_at("$neighbour", "neighbour_mv")]
        steps += ["  if abs(neighbour_mv) < $best_mv", "    let best_mv = abs(neighbour_mv)", '    set best_mv = "$&best_mv"',
                  '    set best = "$neighbour"', "  end", "end"]

    steps += ["", "* final code, then held across temperature"]
    steps += offset_with_gain("$best", TRIM_TEMPERATURE, "trimmed")
    for name, temperature in HELD_TEMPERATURES.items():
        steps += offset_with_gain("$best", temperature, name)
    steps += ["echo trim_code = $best", "echo trimmed_mv = $trimmed"]
    steps += [f"echo held_mv = ${name}" for name in HELD_TEMPERATURES]
    return steps


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    deck = BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                        steps="\n".join(search_steps()), nodeset=startup.nodeset_lines())
    # The search and the held offsets share one ngspice session, so the sample's
    # mismatch draw stays the same throughout.
    try:
        output = spice.run_deck(folder, "trim_search", deck)
    except spice.SimulationError as problem:
        sys.exit(f"trim: {problem}")

    figures = re.findall(r"(?m)^(trim_code|trimmed_mv|held_mv) = (\S+)$", output)
    names = [name for name, _ in figures]
    if names != ["trim_code", "trimmed_mv", "held_mv", "held_mv"]:
        sys.exit(f"trim: expected the code, the trimmed offset and two held offsets, got {names}")
    for name, value in figures:
        print(f"{name} = {float(value):.4f}")


if __name__ == "__main__":
    main()
