# quoterm

quoterm is a DC-coupled, fully differential gain block for the receive path of
an optical link on IHP SG13G2. It sits between the transimpedance amplifier and
a limiting amplifier, presents 100 Ω to its source through resistive
shunt-shunt feedback (active termination), gives at least 12 dB of insertion
gain to 1 GHz, and has a 5-bit current DAC that trims its input offset to
within 1 mV. It runs from 1.14 to 1.26 V and −20 to 100 °C.

```
           RF (2x)                                        vdd     vdd
        +--/\/\--+                                         |       |
inp ----+--| M1 pair |--o1--| M2 pair |--o2--| M3 pair |   50 ohm  50 ohm
inn ----+--|   RL1   |--o1--|   RL2   |--o2--|  tail   |   |       |
        +--/\/\--+       |          ^                      outp    outn
                       CMFB --vctl  +-- trim DAC (trim4..trim0)
                         |                    |
ibias ---- tracking reference --vbn (tracked) to every tail, the CMFB and the DAC
                         +------vbc (pin current) to the DAC's drive
pd ------- power-down: the reference, the CMFB and the header at RL1's top
```

The first stage's pair is 32 separate instances a side, so the kit's gate
resistance is divided down to about 1 Ω. The CMFB holds the first stage's
output common mode at a replica of RL1's drop, and through RF it also sets the
input common mode. The bias cell turns the 100 µA from the pin into a tracked
current, a weak-inversion ΔVgs across an rppd, which rises with temperature
and with falling sheet resistance as each stage's gain (gm/Id)·(I·R) needs,
so the gain holds within 2 dB over the corners. The trim DAC steers
binary-weighted units into the second stage's loads, with a centred code: no
correction lies halfway between codes 15 and 16, and the 31 units reach
15.5 steps either way. Its unit current comes from a transconductor reference
on the tracked current, whose drive is a fixed fraction of a diode's Vgs, so
the step follows the signal path's A1·gm2 over the MOS corners, and a divider
of rppd, rsil and rhigh holds it over temperature. The rsil (300 Ω in the
divider's upper leg) is the one resistor outside the rppd and rhigh that the
specification lists; the kit models no mismatch for it.

A pin, pd, powers the block down: the reference's loop, vbn and vbc are
clamped off, the PMOS mirrors' gates go to vdd, vctl goes to vss, and a PMOS
header (1920 µm at the minimum length) at the common top of both RL1 opens,
so a DC-coupled source that stays on drives no current through RL1 and RF.
Both outputs then sit at vdd with no difference, and the pin's 100 µA flows
into the vbc clamp, which holds ibias near 70 mV.

The input stage is drawn (`layout/quoterm_input_stage.py`, from the kit's
PCells) and every bench simulates its extracted netlist in the whole block.
The other blocks are schematics with estimated wire loads.

## Results

The figures below come from the `signoff run` that `.ci/run` made on a fresh
clone of commit dcaef88 on 2026-12-23, each at the five corners of the
specification (tt, ss_hot, ss_cold, ss_hot_wcs, ff_cold) unless the row says
otherwise, or over the 30 mismatch samples at tt. The input stage is its
extracted layout in every run, marked "extracted"; the other blocks are
schematics. The typical corner is tt, 1.2 V, 27 °C. The
[datasheet](doc/datasheet.md) has every row at every corner, the typical
curves, the model, the error budget and the trim yield.

| Row | Limit | Typical | Range | Status |
|---|---|---|---|---|
| Sdd21 at 100 MHz | ≥ 12 dB | 16.56 dB | 15.66 to 16.98 dB | met, extracted |
| −3 dB bandwidth | ≥ 1 GHz | 1.42 GHz | 1.27 to 1.56 GHz | met, extracted |
| Peaking | ≤ 1 dB | 0.02 dB | 0.02 dB | met, extracted |
| Worst Sdd11, 10 to 700 MHz | ≤ −10 dB | −12.8 dB | −14.8 to −11.4 dB (ss_hot_wcs) | met, extracted |
| Noise figure at 500 MHz | ≤ 6.5 dB | 4.28 dB | 3.77 to 5.01 dB | met, extracted |
| Offset sigma before trim | ≤ 4 mV | 0.80 mV | 30 samples | met, extracted; 0.88 mV on the schematic |
| Offset after trim at 27 °C | ±1 mV | | −0.57 to +0.51 mV | met, extracted |
| Offset at −20 and 100 °C, code held | ±2 mV | | −0.58 to +0.57 mV | met, extracted |
| Supply power | ≤ 26 mW | 23.2 mW | tt only | met, extracted |
| Function, 100 MHz sine, typical | ≥ 12 dB | 14.9 dB | tt only | met, extracted |
| Function, every corner | ≥ 12 dB | 14.9 dB | 13.85 (ss_cold) to 15.72 dB | met, extracted |
| Edwards–Sinsky µ, 10 MHz to 20 GHz | ≥ 1 | 1.77 | 1.71 to 1.81 | met, extracted |
| CMFB phase margin | ≥ 45° | 69.4° | 63.3 to 84.9° | met, extracted |
| Start-up settling from the ramp's start | ≤ 2 µs | 1.00 µs | 0.996 to 0.997 µs | met, extracted |
| Model noise figure against .noise | ±0.5 dB | +0.004 dB | +0.002 to +0.006 dB | met, model against extracted |
| Noise figure at typical (stretch) | ≤ 5 dB | 4.28 dB | tt only | met, extracted |
| Output P1dB (stretch) | ≥ −12 dBm | −14.4 dBm | tt only | missed, listed |

The project's own rows, each guarding a case found in review, all hold: the
CMFB's o1 error (−1.1 to +0.4 mV against ±20 mV); the trim step over all 32
codes at −20 and 100 °C of every corner (0.946 to 1.222 mV against 0.8 to
1.25 mV, and 0.962 to 1.199 mV over 30 samples); the trim range (at least
+15.44 / −14.44 mV); the model's own Sdd21 at 100 MHz (15.66 to 16.99 dB
against 12 dB); the bias reference's loop gain (0.20 to 0.27 against 0.5)
and its closed-loop peaking (none); the start-up supply current against the
operating point's and the design value (ratio 1.000), and the reference's
state from a .nodeset against the state from zero (within 0.05 mV); the
source common-mode window (below).

The drawn input stage has its own sign-off, `signoff/quoterm_input_stage.toml`:
DRC clean, LVS matched, and its gain from the gates to o1 between 2.2 and 3.2
at the five corners (row 2.0 to 3.5), with a planted layout fault caught.

![The drawn input stage](doc/images/quoterm_input_stage.png)

A DC-coupled source brings its own common mode. With the source's centre tap
driven off the block's own input level (0.81 to 0.95 V over the corners), the
function, Sdd11 and o1-error rows still hold from 300 mV below that level
(ss corners; 400 mV at tt and ff_cold) to at least 400 mV above it, where the
sweep stops: a source common mode of 0.60 to 1.21 V is accepted at every
corner.

The Python model (`quoterm/model.py`) takes its parameters from block
simulations at the same corner and meets the transistors' noise figure at
500 MHz within 0.006 dB at every corner, with Rin, A1, Sdd21 and the trim step
within 0.1%. Its bandwidth reads 5 to 6% high, because one pole stands for
two after o1. Over 1000 seeds a corner, drawn from the offset shares of 30
samples (`make yield`), every seed trims to within ±1 mV at 27 °C and stays
within ±2 mV at −20 and 100 °C with the code held.

`signoff run --release` was run once on each configuration, on the same clone
of dcaef88 after CI. The last lines were `SIGNOFF PASS quoterm: 3 passed; not
applicable: logic, liberty, arcs, reference, rebuilt, goals` and `SIGNOFF PASS
quoterm_input_stage: 6 passed; not applicable: lef, rebuilt, goals`. The
pending list still holds the P1dB stretch row, two trim steps above 1.25 mV
outside the rows' corners and samples (a crossing, and two mismatch samples at
ff_cold and −20 °C), and the offset bench's tool row.

The crossings that are not corners (`make crossings`) are recorded in
`doc/crossings.rst`. What is not met or not built yet is listed, with its
reason, in `signoff/pending`, which CI prints. The design review and its tests
are in `doc/design_review.rst`, and each design failure met so far has a note
in `doc/failures/`.

## Setting up

The sign-off command `signoff` is a tool the project needs, together with
ngspice, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

```
make test       # Python environment in build/venv, then the measurement tests
make layout     # build/gds/quoterm_input_stage.gds from the kit's PCells (klayout)
make signoff    # signoff run on every configuration in signoff/ (draws the layout first)
make crossings  # conditions that are not corners, outside CI (doc/crossings.rst)
make yield      # offset shares over 30 samples a corner, then the 1000-seed trim yield (build/yield)
make datasheet  # the datasheet's curves, Touchstone files and the model's error budget (build/datasheet, build/budget)
make datasheet-table  # the datasheet's table of rows, from the values make signoff left
```

`bash .ci/run` does the first three on a fresh machine, as CI does. The
Python code needs numpy, matplotlib for the plots and scikit-rf for the
Touchstone files, with pytest for the tests. scikit-rf has no Edwards–Sinsky
µ, so the sign-off benches write their two-port equations out in numpy.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top level `quoterm.spice` (wiring only) |
| `layout/` | The klayout.db script that draws the input stage, and the script for its picture |
| `benches/` | ngspice decks run by the sign-off configurations |
| `quoterm/` | Python benches and measurement code: S-parameters, noise figure, P1dB, the trim search, start-up, the source common-mode window, the offset shares and the trim yield; the model (`model.py`) and its bench |
| `tools/` | The crossings runner, and the scripts that make the datasheet's curves, error budget and table of rows |
| `tests/` | pytest tests of the measurement code (decks they run are in `tests/cases/`), and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations (the whole block, and the drawn input stage alone), the locked limits, the pending list, and the crossings configuration |
| `doc/` | The datasheet and its plots, design review, crossings, design-failure notes, notes on the kit, and the layout picture |
