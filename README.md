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
        +--/\/\--+       |  ^                               outp    outn
                       CMFB  +-- trim DAC (trim4..trim0)
                         |vctl             |
ibias ---- tracking reference --vbn (tracked) to every tail, the CMFB and the DAC
                         +------vbc (pin current) to the DAC's drive
pd ------- power-down: the reference, the CMFB, the DAC and the header at RL1's top
```

The first stage's pair is 32 separate instances a side, so the kit's gate
resistance is divided down to about 1 Ω. The CMFB holds the first stage's
output common mode at a replica of RL1's drop, and through RF it also sets the
input common mode. The bias cell turns the 100 µA from the pin into a tracked
current, a weak-inversion ΔVgs across an rppd, which rises with temperature
and with falling sheet resistance as each stage's gain (gm/Id)·(I·R) needs,
so the gain holds within 2 dB over the corners. The trim DAC steers
binary-weighted units into the first stage's outputs (o1), with a centred
code: no correction lies halfway between codes 15 and 16, and the 31 units
reach 15.5 steps either way. At each code's null o1 is balanced, so the path
after o1 stays linear and the end codes' steps match the middle ones (on o2,
the second pair compressed at the nulls and the end steps read 4% high). Part
of the DAC's current returns through RF into the source, so a step is the
output offset it moves over the gain from the pins, as the trim search reads
it. The unit current comes from a transconductor reference on the tracked
current, whose drive is a fixed fraction of a diode's Vgs taken on a divider
of rppd alone, so the step follows the MOS corners and holds with the
resistor sheets apart. Three quarters of the diode's current is the tracked
current, which gives the drive its temperature slope. The design no longer
uses rsil.

A pin, pd, powers the block down: the reference's loop, vbn and vbc are
clamped off, the PMOS mirrors' gates go to vdd (the DAC's too, from its own
pd buffer), vctl goes to vss, and a PMOS
header (1920 µm at the minimum length) at the common top of both RL1 opens,
so a DC-coupled source that stays on drives no current through RL1 and RF.
Both outputs then sit at vdd with no difference, and the pin's 100 µA flows
into the vbc clamp, which holds ibias near 70 mV.

Every block is drawn, each by its own short script in `layout/` from the
kit's PCells, and every bench simulates the six extracted blocks. Magic
extracts each finger as a device of its own; `make extract` merges the
fingers back into the schematic's instances before the benches run, because
the kit's MOS cards give each instance a fringe capacitance and a mismatch
draw of their own (see Layout below and `doc/kit_notes.rst`).

## Results

The figures below come from `signoff run signoff/quoterm.toml --only spec`
on commit 74e6797 on 2026-12-24, which met every row. The clean-clone CI run
of commit 495c84c (Setting up), with the same circuits and drawings, read the
same value in every row at every corner and sample. Figures are each at the five corners of the specification (tt,
ss_hot, ss_cold, ss_hot_wcs, ff_cold) unless the row says otherwise, or over
the 30 mismatch samples at tt. All six blocks are their extracted layouts in
every run, marked "six blocks extracted". The typical corner is tt, 1.2 V,
27 °C. Every bench holds pd at 0.3·vdd, the pin's highest low level. The
[datasheet](doc/datasheet.md) has every row at every corner, the typical
curves, power-down, the model, the error budget and the trim yield.

| Row | Limit | Typical | Range | Status |
|---|---|---|---|---|
| Sdd21 at 100 MHz | ≥ 12 dB | 15.97 dB | 15.10 to 16.38 dB | met, six blocks extracted |
| −3 dB bandwidth | ≥ 1 GHz | 1.493 GHz | 1.341 (ss_cold) to 1.654 GHz | met, six blocks extracted |
| Peaking | ≤ 1 dB | 0.02 dB | 0.01 to 0.02 dB | met, six blocks extracted |
| Worst Sdd11, 10 to 700 MHz | ≤ −10 dB | −12.72 dB | −14.80 to −11.27 dB (ss_hot_wcs) | met, six blocks extracted |
| Noise figure at 500 MHz | ≤ 6.5 dB | 4.36 dB | 3.81 to 5.10 dB (ss_hot) | met, six blocks extracted |
| Offset sigma before trim | ≤ 4 mV | 0.62 mV | 30 samples | met, six blocks extracted |
| Offset after trim at 27 °C | ±1 mV |  | −0.54 to +0.50 mV | met, six blocks extracted |
| Offset at −20 and 100 °C, code held | ±2 mV |  | −0.59 to +0.52 mV | met, six blocks extracted |
| Supply power | ≤ 26 mW | 23.90 mW | tt only | met, six blocks extracted |
| Function, 100 MHz sine, typical | ≥ 12 dB | 14.29 dB | tt only | met, six blocks extracted |
| Function, every corner | ≥ 12 dB | 14.29 dB | 13.41 (ss_cold) to 15.12 dB | met, six blocks extracted |
| Edwards–Sinsky µ, 10 MHz to 20 GHz | ≥ 1 | 1.42 | 1.39 to 1.45 | met, six blocks extracted |
| CMFB phase margin | ≥ 45° | 67.7° | 61.6 to 84.5° | met, six blocks extracted |
| Start-up settling from the ramp's start | ≤ 2 µs | 1.00 µs | 0.996 to 0.997 µs | met, six blocks extracted |
| Model noise figure against .noise | ±0.5 dB | −0.002 dB | −0.005 to −0.0004 dB | met, model against six blocks extracted |
| Trim range from the untrimmed midpoint, 27 °C | ≥ +16 / ≤ −16 mV | ±17.75 mV | ±17.22 mV (ss_cold) at least; +16.10 / −16.11 mV over 30 samples at tt, ss_cold and ff_cold | met, six blocks extracted |
| Noise figure at typical (stretch) | ≤ 5 dB | 4.36 dB | tt only | met, six blocks extracted |
| Output P1dB (stretch) | ≥ −12 dBm | −11.74 dBm | tt only | met, six blocks extracted |

The offset sigma is judged on the six extracted blocks. The offset bench
cannot keep the schematics once the blocks have their layout keys, which
stays on the pending list as a 'tool:' row; on the schematics the same 30
samples give 0.71 mV (`signoff sim signoff/quoterm.toml offset --schematic
--corner tt --samples 30` on commit aee24d9).

The project's own rows, each guarding a case found in review, all hold: the
trim step over all 32 codes at −20, 27 and 100 °C of every corner (1.103 to
1.189 mV against 0.8 to 1.25 mV); the step over 30 samples at 27 °C (1.022 to
1.235 mV); the step and range at typical with rppd 3σ high and rhigh 3σ low
and the reverse (1.138 to 1.160 mV, ±17.75 mV at least, trim_steps_skew); the
CMFB's o1 error (−1.0 to +0.45 mV against ±20 mV); the model's own Sdd21 at
100 MHz (15.11 to 16.38 dB against 12 dB); the bias reference's loop gain
(0.20 to 0.27 against 0.5) and its closed-loop peaking (none); the start-up
supply current against the operating point's and the design value (1.000 and
1.018 to 1.030); the reference's state from a .nodeset against the state from
zero (within 0.02 mV); the source common-mode window (below); and power-down
(below). The least margins in the trim window are 0.6% on the range (16.10 mV
at ss_cold, sample 9) and 1.2% on the step's ceiling (1.235 mV at tt, sample
23), short of the 2% the DAC aims for on both. Scaling the step moves margin
from one to the other and cannot give 2% on both.

With six blocks extracted, against the CI run of 2d406c6, where the input
stage was simulated finger by finger and the other blocks were schematics
with estimated wire loads, at each row's worst corner: bandwidth 1.291 to
1.341 GHz (ss_cold), worst Sdd11 −11.32 to −11.27 dB (ss_hot_wcs, 0.05 dB
of its margin), noise figure 5.12 to 5.10 dB (ss_hot), µ 1.67 to 1.39, and
the trim step over the corners 1.103 to 1.189 mV in both. Over the samples
the step went from 1.035–1.237 to 1.022–1.235 mV and the least range from
16.44 to 16.10 mV, and the offset sigma from 0.81 to 0.62 mV. The
netlists changed, so each sample's mismatch draws fall on other devices and
the 30 samples are new draws: the corners, where no draw enters, moved by
under 0.1% in the trim step. µ fell with the output stage's drawn wiring:
sparam at ss_cold read 1.82 with only the input stage drawn (the other
schematics without wire loads) and 1.37 with the output stage drawn too,
both on Magic's netlists in scratch configurations on the output stage's
drawing branch.

Power-down, with pd at 0.7·vdd, read from transients that start at the
powered operating point (powerdown bench with the source floating and pd_tap
with its centre tap driven, every corner): supply current into
vdd 2.1 µA at most with the source floating and 2.4 µA with its tap driven,
and 5.5 µA at most with the source's current added and the centre tap at
either end of the window, 0.64 or 1.14 V (row 10 µA); wake-up to within 5 mV
on every bias node and 1% of the supply current in 0.21 to 0.34 µs with the
source floating and with the tap at either end (row 1 µs); entered and left
during the start-up ramp, settled 1.04 µs at most from the ramp's start (row
2 µs); pd at 0.3·vdd moves no bias node by over 0.03 mV
(row 1 mV). Both outputs then sit at vdd with no difference, and ibias sits at
67 to 84 mV on the vbc clamp. At ff, 1.26 V, 100 °C, which is not a corner,
the lv tails' and the header's subthreshold leakage reach 33.8 µA (make
crossings on 12f7201, six blocks extracted); that crossing is on the pending
list. Every other row holds at every crossing in that run, with the trim
steps at 1.110 to 1.172 mV and the ranges at ±17.30 mV at least. The header's
cost against a short in its place (schematic, tt and ss_cold, commit 9976d11)
is 0.10 to 0.12 dB of Sdd21, 0.17 to 0.18 dB of worst Sdd11 and 0.06 dB of
noise figure. The planted fault with vctl left floating in power-down draws
milliamperes from the source's tap through the tails and fails
pd_current_tap.

The output stage's pair is 10 instances a side, degenerated by 8 Ω between
split tails at 5.3 mA. P1dB is −11.74 dBm at typical inside 23.9 mW, and the
output common mode is 0.993 V (ss_hot) to 1.126 V over the corners and
crossings, and 0.973 V at ff, 1.14 V, 100 °C (function bench at the corners and
crossings, commit d4d6233); the next stage must accept 0.97 V. Holding 0.99 V there by
design would take the gain's tracking out of the output tail, and P1dB would
keep 0.08 dB.

A DC-coupled source brings its own common mode. With the source's centre tap
driven off the block's own input level (0.799 to 0.949 V over the corners),
function, Sdd11 and the o1 error hold on a 50 mV sweep, and at each end of the
window Sdd21, bandwidth, peaking, Sdd11, µ, noise figure and the CMFB's phase
margin hold as well. The sweep rises until the tap reaches the lowest supply,
1.14 V. The window is 0.43 to 1.14 V at tt, 0.55 to 1.14 V at ss_hot and
ss_hot_wcs, 0.64 to 1.14 V at ss_cold and 0.35 to 1.14 V at ff_cold (where the
sweep ended at 600 mV below without a failure), so a source common mode of
0.64 to 1.14 V is accepted at every corner (source_cm bench, CI run of
fab1e8a; rerun at tt, ss_cold and ss_hot_wcs on commit d4d6233 with the DAC
on o1, with the same ends; the CI run of 2d406c6 and the run of 74e6797 with
six blocks extracted read the same ends at every corner).

For an optical link, the datasheet gives the eye at 2.5 Gb/s (PRBS7, 40 mV
peak to peak from the 50 Ω-a-side source, extracted input stage, tt): 4.9 ps
of data-dependent jitter and a 108 mV vertical opening, 93% of the levels;
and the group delay's variation from 10 MHz to 1 GHz, 32 to 52 ps over the
corners (`make datasheet` and the sparam bench, commit fab1e8a, with the
DAC on o2 and 12 output instances a side; not made again on the present
circuit). The supply current was 14.3 to 22.5 mA over the corners and
27.2 mA at ff, 1.26 V, 100 °C in that run; the present DAC adds about
0.45 mA at typical.

The Python model (`quoterm/model.py`) takes its parameters from block
simulations at the same corner and meets the transistors' noise figure at
500 MHz within 0.007 dB at every corner, with Rin, A1 and Sdd21 within 0.1%
and the trim step within 0.06% (model bench, tt and ss_cold, commit d4d6233, with the DAC on o1 at its
earlier unit current;
the step is now the current one code moves at o1 times o1's transresistance
over the gain from the pins). Its bandwidth, found with scipy's brentq from the two-pole
stage-1 loop, the o2 pole and the output pole, reads 5.1 to 5.5% high
(bw_error_pct, printed at every corner, not judged); the error sits in the
stage-1 loop and o1's load, since the gain after o1 matches within 0.1% at
1.36 GHz. Over 1000 seeds a corner, drawn from the offset shares of 30
samples (`make yield`, commit 80b88c6), every seed trims to within ±1 mV at
27 °C and stays within ±2 mV at −20 and 100 °C with the code held; with 1000
of 1000 passing, the one-sided 95% lower bound on the yield is 99.70%
(Clopper–Pearson, scipy), not 100%. That yield was made with the DAC on o2
and has not been made again on the present DAC, which is on the pending
list.

The crossings that are not corners (`make crossings`) are recorded in
`doc/crossings.rst`. What is not met or not built yet is listed, with its
reason, in `signoff/pending`, which CI prints. The design review and its tests
are in `doc/design_review.rst`, and each design failure met so far has a note
in `doc/failures/`.

## Layout

Each block is drawn by its own klayout.db script in `layout/`, placing the
kit's PCells one at a time with the matching it needs: the signal pairs ABBA
over BAAB with dummies, resistor pairs interdigitated beside dummies of their
own length, the DAC's 35 units in a common-centroid array inside a ring of
dummy units with each bit's units about the centre and the reference pair
cross-coupled, the bias cell's 1:4 ΔVgs group common-centroid with its PMOS
units interleaved, and the CMFB's pair interdigitated. `layout/draw.py` holds
the helpers that the scripts share: the PCell cache, rectangles, via arrays,
labels, and the mirrored row and unit transistor of the three signal stages.
The DAC's script places its rows through a small helper of its own that
gives each row's nets a Metal3 track above or below it, and joins the rows
on spines drawn one by one. Each block's device currents return
on a Metal5 strap along its bottom edge to its labelled vss pin, and its
guard ring ties the substrate only. Ports sit on Metal3 or higher at the
edge that faces the block they join, for a row of bias cell, input stage, a
column of trim DAC, gain stage and CMFB, and output stage.

Every path is sized from its current at ff, 1.26 V, 100 °C with bcs
resistors, each per-side path for the whole tail, with at least 25% margin
against the kit's densities; each block's current table is in `doc/`.
Each block has its own configuration (kind analog, the five corners) with
DRC, LVS, one row on the block alone and a planted layout fault that the row
catches. Each ended in SIGNOFF PASS in the CI run of 495c84c, with the same
values as `signoff run -j 1 signoff/BLOCK.toml` on commit aee24d9:

| Block | Size | Area | Least current margin | Own row, five corners (limits) |
|---|---|---|---|---|
| quoterm_input_stage | 115.76 × 91.62 µm | 10,605 µm² | 1.31 | gain from the gates to o1, 2.14 to 3.09 (2.0 to 3.5) |
| quoterm_gain_stage | 48.82 × 68.22 µm | 3,330 µm² | 1.31 | gain from i2 to o2, 2.48 to 3.34 (2.2 to 3.7) |
| quoterm_output_stage | 65.42 × 85.50 µm | 5,593 µm² | 1.34 | gain into 100 Ω, 0.603 to 0.724 (0.54 to 0.80); output common mode 1.000 to 1.138 V (0.95 to 1.19 V) |
| quoterm_trim_dac | 326.42 × 391.40 µm | 127,761 µm² | 1.65 | current step into o1 from code 15 to 16, 69.9 to 93.9 µA (60 to 105 µA) |
| quoterm_cmfb | 45.76 × 67.37 µm | 3,083 µm² | 1.55 | o1 error around a stage-1 stand-in, −1.20 to +0.51 mV (±3 mV) |
| quoterm_bias | 81.38 × 93.76 µm | 7,630 µm² | 2.71 | one vbn unit's current over its schematic value, 1.0000 within 0.01% (0.97 to 1.03) |
| Total | | 158,002 µm² | | |

The trim DAC takes 81% of the area: its 35 units of 33.6 µm / 4 µm with
their dummy ring, and its reference's 80 µm devices. It was drawn for a
clean first cut and has not been compacted.

Magic extracts every finger as a device of its own, about 2,300 PSP
instances over the six blocks. The kit's MOS cards give each instance a
fixed outer fringe (`cfrw = 2e-16 / ng`, about 1 fF of gate-source and of
gate-drain overlap an instance) and draw its length and width error once, so
a multi-finger instance split into single fingers carries that fringe once a
finger, and its mismatch is averaged over more draws than the schematic's.
`make extract` therefore takes Magic's netlist of each block from its own
configuration and merges the parallel fingers into as many devices as the
schematic has instances on the same nets, with their names
(`python -m quoterm.fingers`), keeping every wiring capacitor. The input
pair's RF fingers stay apart. The whole block's configuration names these
netlists as each cell's `extracted`, so signoff matches each against its
schematic before any bench runs. On Magic's netlists finger by finger,
every RF row still holds: bandwidth 1.105 (ss_cold) to 1.367 GHz, worst
Sdd11 −11.12 dB (ss_hot_wcs), noise figure 5.11 dB at most (ss_hot) and µ
1.36 at least (sparam and noise at the five corners with a copy of
`signoff/quoterm.toml` without its `extracted` keys, commit aee24d9). The
bandwidth at ss_cold keeps 10% over 1 GHz there against 34% on the merged
netlists; most of the difference is the fringe term on o2, where the output
pair's 50 fingers a side carry it 50 times and its 10 instances 10 times.

![The input stage](doc/images/quoterm_input_stage.png)
![The gain stage](doc/images/quoterm_gain_stage.png)
![The output stage](doc/images/quoterm_output_stage.png)
![The trim DAC](doc/images/quoterm_trim_dac.png)
![The CMFB](doc/images/quoterm_cmfb.png)
![The bias cell](doc/images/quoterm_bias.png)

## Setting up

The sign-off command `signoff` is a tool the project needs, together with
ngspice, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

```
make test       # Python environment in build/venv, then the measurement tests
make sim BENCH=model CORNER=ss_hot  # one bench at one corner, run folder build/sim/BENCH
make layout     # build/gds/BLOCK.gds for every block, from the kit's PCells (klayout)
make extract    # Magic's netlist of each block (signoff extract) and the same with its fingers merged, in build/extracted
make signoff    # signoff run on every configuration in signoff/, each block's beside the whole block's (draws and extracts first; logs in build/logs)
make crossings  # conditions that are not corners, outside CI (doc/crossings.rst)
make yield      # offset shares over 30 samples a corner, then the 1000-seed trim yield (build/yield)
make datasheet  # the datasheet's curves, Touchstone files and the model's error budget (build/datasheet, build/budget)
make datasheet-table  # the datasheet's table of rows, from the values make signoff left
```

`bash .ci/run` runs `make test` and `make signoff` on a fresh machine, as CI does. On this
machine's 8 cores it took 903 s on a clean clone of commit 495c84c, which
ended in SIGNOFF PASS for all seven configurations (the whole block's spec
675 s and its three planted faults 134 s, with each block's configuration
running beside it). The first clean-clone run on six drawn blocks (ef7698b)
took 1120 s and failed one fault's build, because two KLayout runs at once
collided on a file of the kit's PCell library (doc/kit_notes.rst); each
KLayout run now has a temporary folder of its own. A third clean-clone run,
on 83a21d4 (documents only since 495c84c), took 859 s, and a fourth, on
7a2295f (the temporary folders moved under build/tmp), took 1186 s, each
with the same values in every configuration. The whole block's spec took
637 and 913 s in those two runs on the same circuits; the spread was not
traced. CI took 1632 s at 2d406c6 with only the input stage
drawn.
Every deck that runs no .noise solves on KLU, every op starts from the
intended state of the reference, the signal path and the DAC (an op at
ss_cold took 22 Newton iterations from it, 228 from the reference's four
nodes alone), the offset comes from two DC points, the source common-mode
sweep drives port 1 alone at each point, and the centre-tap power-down runs
are a bench of their own, one job a level (doc/kit_notes.rst). The venv
needs Python 3.12 or later, because the pinned scipy 1.18.1 installs on nothing
older; `make venv` checks the interpreter before it builds anything, names the
one it needs (`make venv BASE_PYTHON=/usr/bin/python3.13`), and removes a venv
whose install failed, so a later run starts clean.

The command benches (model, trim, startup and the others run by `python3 -m`)
take python3 from PATH, so `signoff sim` typed by hand needs the venv's bin
first on PATH. `make sim` does that: `make sim BENCH=model CORNER=ss_hot`
runs one bench at one corner, and CONFIG, SAMPLES, JOBS and OUT can be set
too.

The Python code needs numpy, scipy (the model's bandwidth and the yield's lower
bound), matplotlib for the plots and scikit-rf for the Touchstone files, with
pytest for the tests. scikit-rf has no Edwards–Sinsky
µ, so the sign-off benches write their two-port equations out in numpy.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top level `quoterm.spice` (wiring only) |
| `layout/` | One klayout.db script a block, their shared drawing helpers (`draw.py`), and the script for the pictures |
| `benches/` | ngspice decks run by the sign-off configurations |
| `quoterm/` | Python benches and measurement code: S-parameters, noise figure, P1dB, the trim search, start-up, the source common-mode window, power-down, the eye diagram, the offset shares and the trim yield; the model (`model.py`) and its bench; the merge of an extraction's fingers (`fingers.py`) |
| `tools/` | The crossings runner, and the scripts that make the datasheet's curves, error budget and table of rows |
| `tests/` | pytest tests of the measurement code (decks they run are in `tests/cases/`), and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations (the whole block, and each drawn block alone), the locked limits, the pending list, and the crossings configuration |
| `doc/` | The datasheet and its plots, design review, crossings, design-failure notes, notes on the kit, each block's current-density table, and the layout pictures |
