"""quoterm's small-signal model: match, gain, bandwidth, noise figure, offset and trim step."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15
RS = 50.0


@dataclass
class Stage1:
    """One side of the input stage, its gate node g and drain node o1.

    gm1, gds1 in S; rf, rl1 in ohm; rn is the pair's input noise resistance
    (channel noise over gm1 squared, gate resistance included) in ohm; cg from
    g to ground, cf from g to o1 and co from o1 to ground in F.
    """
    gm1: float
    gds1: float
    rf: float
    rl1: float
    rn: float
    cg: float
    cf: float
    co: float


@dataclass
class NextStage:
    """What stage 2 onward shows o1 (g2, c2 a side) and how it gains and adds noise.

    a2 is the differential gain from o1 to o2 and a23 from o1 to the pins, at
    low frequency. fo2 is the pole that fits a2's fall at 1 GHz (the o2 node)
    and fout the pole that fits the output stage's own fall there, a23/a2. vn2
    is the differential noise density referred to o1 at 500 MHz (V/sqrt(Hz)).
    in1 is the differential noise current that o1's loads (the trim DAC, the
    CMFB's sense and stage 2) drive into o1 when it is held, at 500 MHz
    (A/sqrt(Hz)).
    """
    g2: float
    c2: float
    a2: float
    a23: float
    fo2: float
    fout: float
    vn2: float
    in1: float


def thermal(temperature_c):
    """4kT at the circuit temperature."""
    return 4 * BOLTZMANN * (temperature_c + KELVIN)


# Low-frequency forms

def output_conductance(stage, load):
    """Conductance at o1 with the gate held: gds1 + 1/RL1 + 1/RF + g2."""
    return stage.gds1 + 1 / stage.rl1 + 1 / stage.rf + load.g2


def stage1_gain(stage, load):
    """A1 = (gm1 - 1/RF) / (gds1 + 1/RL1 + 1/RF + g2), gate to o1, inverting."""
    return (stage.gm1 - 1 / stage.rf) / output_conductance(stage, load)


def input_resistance(stage, load):
    """Rin = (RF + RL') / (1 + gm1 RL'), with RL' = RL1 || 1/gds1 || 1/g2."""
    rl = 1 / (stage.gds1 + 1 / stage.rl1 + load.g2)
    return (stage.rf + rl) / (1 + stage.gm1 * rl)


# The two-node half circuit

def admittance(stage, load, frequency):
    """Nodal admittance matrix of the half circuit, source included, at g and o1."""
    jw = 2j * math.pi * frequency
    return np.array([
        [1 / RS + 1 / stage.rf + jw * (stage.cg + stage.cf), -1 / stage.rf - jw * stage.cf],
        [stage.gm1 - 1 / stage.rf - jw * stage.cf,
         output_conductance(stage, load) + jw * (stage.co + stage.cf + load.c2)],
    ])


def source_to_o1(stage, load, frequency):
    """v(o1) over the source's open-circuit voltage, one side."""
    impedance = np.linalg.inv(admittance(stage, load, frequency))
    return impedance[1, 0] / RS


def noise_contributions(stage, load, frequency, temperature_c):
    """Noise density at o1 from each source, V^2/Hz, one side.

    The source counts at T0 and every internal source at the circuit
    temperature. Stage 2 onward adds its own o1-referred density, and o1's
    loads their current into o1, half of each differential density on each side.
    """
    impedance = np.linalg.inv(admittance(stage, load, frequency))
    to_o1 = {"gate": impedance[1, 0], "o1": impedance[1, 1]}
    four_kt = thermal(temperature_c)
    return {
        "source": abs(to_o1["gate"]) ** 2 * 4 * BOLTZMANN * T0 / RS,
        "RF": abs(to_o1["gate"] - to_o1["o1"]) ** 2 * four_kt / stage.rf,
        "M1": abs(to_o1["o1"]) ** 2 * four_kt * stage.rn * stage.gm1 ** 2,
        "RL1": abs(to_o1["o1"]) ** 2 * four_kt / stage.rl1,
        "o1 loads": abs(to_o1["o1"]) ** 2 * load.in1 ** 2 / 2,
        "stage 2 onward": load.vn2 ** 2 / 2,
    }


def noise_factor(stage, load, frequency, temperature_c):
    """F of the exact half circuit: all noise at o1 over the source's share."""
    parts = noise_contributions(stage, load, frequency, temperature_c)
    return sum(parts.values()) / parts["source"]


def noise_factor_expression(stage, load, frequency):
    """The high-loop-gain limit 1 + Rs/RF + (Rn/Rs)(1 + Rs/RF)^2, at T0 as written.

    Stage 2 onward is added through the exact source-to-o1 gain, so the two
    forms differ only in stage 1.
    """
    first = 1 + RS / stage.rf + (stage.rn / RS) * (1 + RS / stage.rf) ** 2
    later = (load.vn2 ** 2 / 2) / (abs(source_to_o1(stage, load, frequency)) ** 2 * 4 * BOLTZMANN * T0 * RS)
    return first + later


def decibels(factor):
    return 10 * math.log10(factor)


# Gain and bandwidth

def later_gain(load, frequency):
    """o1 to the pins: a23 over the o2 pole and the output pole."""
    return load.a23 / ((1 + 1j * frequency / load.fo2) * (1 + 1j * frequency / load.fout))


def sdd21(stage, load, frequency):
    """Sdd21 = 2 v(out) / v(source), differential, into the 100 ohm load."""
    return 2 * source_to_o1(stage, load, frequency) * later_gain(load, frequency)


def bandwidth(stage, load, reference=100e6, stop=20e9, points_per_decade=20):
    """First frequency above reference where |Sdd21| is 3 dB below its value there, or None.

    A coarse scan brackets the first crossing, which brentq then solves in log frequency.
    """
    def excess(log_frequency):
        return 20 * math.log10(abs(sdd21(stage, load, 10 ** log_frequency))) - target

    target = 20 * math.log10(abs(sdd21(stage, load, reference))) - 3
    count = int(round(math.log10(stop / reference) * points_per_decade)) + 1
    scan = np.linspace(math.log10(reference), math.log10(stop), count)
    for low, high in zip(scan[:-1], scan[1:]):
        if excess(high) <= 0:
            return 10 ** brentq(excess, low, high, xtol=1e-9)
    return None


def gain_budget(stage, load):
    """Low-frequency Sdd21 in dB as the sum of its factors: the match, A1, A2 and A3."""
    rin = input_resistance(stage, load)
    return {
        "match 2 Rin/(Rs + Rin)": 20 * math.log10(2 * rin / (RS + rin)),
        "A1": 20 * math.log10(stage1_gain(stage, load)),
        "A2": 20 * math.log10(load.a2),
        "A3": 20 * math.log10(load.a23 / load.a2),
    }


# Offset and trim

def offset_sigma(shares):
    """Pin-referred offset sigma from independent per-block sigmas."""
    return math.sqrt(sum(sigma ** 2 for sigma in shares.values()))


def o1_transresistance(stage, load):
    """o1's fall per ampere drawn from it, one side, with the source's 50 ohm at the gate.

    Part of the current returns through RF into the source: o1's move reaches
    the gate as Rs/(Rs + RF) of itself, and the pair's gm1 - 1/RF acts on that
    share, so the current sees Go + (gm1 - 1/RF) Rs/(Rs + RF).
    """
    feedback = (stage.gm1 - 1 / stage.rf) * RS / (RS + stage.rf)
    return 1 / (output_conductance(stage, load) + feedback)


def trim_step(step_current, stage, load):
    """Input-referred step: 2 Iu moved at o1, times o1's transresistance, over A1."""
    return step_current * o1_transresistance(stage, load) / stage1_gain(stage, load)
