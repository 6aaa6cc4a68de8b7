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

The input stage is drawn (`layout/quoterm_input_stage.py`, from the kit's
PCells) and every bench simulates its extracted netlist in the whole block.
The other blocks are schematics with estimated wire loads.

## Results

The figures below come from the `signoff run` that `.ci/run` made on a fresh
clone of commit 2d406c6 on 2026-12-24, which ended in SIGNOFF PASS for both
configurations; the whole `.ci/run` took 1632 s on this machine's 8 cores.
Figures are each at the five corners of the
specification (tt, ss_hot, ss_cold, ss_hot_wcs, ff_cold) unless the row says
otherwise, or over the 30 mismatch samples at tt. The input stage is its
extracted layout in every run, marked "extracted"; the other blocks are
schematics. The typical corner is tt, 1.2 V, 27 °C. Every bench holds pd at
0.3·vdd, the pin's highest low level. The [datasheet](doc/datasheet.md) has
every row at every corner, the typical curves, power-down, the model, the
error budget and the trim yield.

| Row | Limit | Typical | Range | Status |
|---|---|---|---|---|
| Sdd21 at 100 MHz | ≥ 12 dB | 15.97 dB | 15.11 to 16.39 dB | met, extracted |
| −3 dB bandwidth | ≥ 1 GHz | 1.441 GHz | 1.291 (ss_cold) to 1.596 GHz | met, extracted |
| Peaking | ≤ 1 dB | 0.02 dB | 0.01 to 0.02 dB | met, extracted |
| Worst Sdd11, 10 to 700 MHz | ≤ −10 dB | −12.76 dB | −14.86 to −11.32 dB (ss_hot_wcs) | met, extracted |
| Noise figure at 500 MHz | ≤ 6.5 dB | 4.34 dB | 3.78 to 5.12 dB (ss_hot) | met, extracted |
| Offset sigma before trim | ≤ 4 mV | 0.81 mV | 30 samples | met, extracted |
| Offset after trim at 27 °C | ±1 mV | | −0.59 to +0.57 mV | met, extracted |
| Offset at −20 and 100 °C, code held | ±2 mV | | −0.70 to +0.60 mV | met, extracted |
| Supply power | ≤ 26 mW | 23.90 mW | tt only | met, extracted |
| Function, 100 MHz sine, typical | ≥ 12 dB | 14.30 dB | tt only | met, extracted |
| Function, every corner | ≥ 12 dB | 14.30 dB | 13.42 (ss_cold) to 15.13 dB | met, extracted |
| Edwards–Sinsky µ, 10 MHz to 20 GHz | ≥ 1 | 1.72 | 1.67 to 1.75 | met, extracted |
| CMFB phase margin | ≥ 45° | 68.8° | 62.9 to 84.9° | met, extracted |
| Start-up settling from the ramp's start | ≤ 2 µs | 1.00 µs | 0.996 to 0.997 µs | met, extracted |
| Model noise figure against .noise | ±0.5 dB | +0.005 dB | +0.004 to +0.008 dB | met, model against extracted |
| Trim range from the untrimmed midpoint, 27 °C | ≥ +16 / ≤ −16 mV | ±17.75 mV | ±17.22 mV (ss_cold) at least; ±16.44 mV over 30 samples at tt, ss_cold and ff_cold | met, extracted |
| Noise figure at typical (stretch) | ≤ 5 dB | 4.34 dB | tt only | met, extracted |
| Output P1dB (stretch) | ≥ −12 dBm | −11.72 dBm | tt only | met, extracted |

The offset sigma is judged on the extracted core; the offset bench cannot
keep the schematic core once the core has its layout key, which stays on the
pending list as a 'tool:' row, and the schematic figure of an earlier run
(0.74 mV, `signoff sim --schematic`, commit fab1e8a) has not been made again.

The project's own rows, each guarding a case found in review, all hold: the
trim step over all 32 codes at −20, 27 and 100 °C of every corner (1.103 to
1.189 mV against 0.8 to 1.25 mV); the step over 30 samples at 27 °C (1.035 to
1.237 mV); the step and range at typical with rppd 3σ high and rhigh 3σ low
and the reverse (1.138 to 1.160 mV, ±17.75 mV at least, trim_steps_skew); the
CMFB's o1 error (−1.0 to +0.4 mV against ±20 mV); the model's own Sdd21 at
100 MHz (15.12 to 16.39 dB against 12 dB); the bias reference's loop gain
(0.20 to 0.27 against 0.5) and its closed-loop peaking (none); the start-up
supply current against the operating point's and the design value (1.000 and
1.018 to 1.029); the reference's state from a .nodeset against the state from
zero (within 0.05 mV); the source common-mode window (below); and power-down
(below). The least margin in the trim window is 1.0%, the largest step over
the samples (1.237 mV at tt, sample 29) against 1.25 mV; the range keeps 2.8%
(16.44 mV at ss_cold, sample 14). That is short of the 2% the DAC aims for on
the step's ceiling. The CI run of ad4efb9 read 1.227 mV and 16.56 mV there;
the DAC's power-down switches added since (commits 8b80b02 and 0f9f85c) moved
them. Scaling the step alone cannot give 2% on both: the two margins balance
at about 1.9% with the step 0.9% smaller (XRA 0.9% shorter), which has not
been simulated.

The trim DAC moved from o2 to o1 in this commit range, with its drive on rppd
alone and the output pair cut from 12 to 10 instances a side. Against the
CI run of fab1e8a, at each row's worst corner: bandwidth 1.124 to 1.291 GHz
(ss_cold), worst Sdd11 −11.33 to −11.32 dB (ss_hot_wcs), noise figure 5.23
to 5.12 dB (ss_hot), and the trim window's least margin from a miss
(1.263 mV) to 1.8% on the step's ceiling at ad4efb9 and 1.0% at 2d406c6. The move alone gave 1.211 GHz at
ss_cold; the 10-instance output pair took it to 1.30 GHz for 0.42 dB of
Sdd21. The DAC's 40% larger unit current costs 0.53 mW at typical.

Power-down, with pd at 0.7·vdd, read from transients that start at the
powered operating point (powerdown bench with the source floating and pd_tap
with its centre tap driven, every corner): supply current into
vdd 2.1 µA at most with the source floating and 2.4 µA with its tap driven, and 5.5 µA at most with the source's current added and the
centre tap at either end of the window, 0.64 or 1.14 V (row 10 µA); wake-up
to within 5 mV on every bias node and 1% of the supply current in 0.19 to
0.28 µs with the source floating and with the tap at either end (row 1 µs);
entered and left during the start-up ramp, settled 1.02 µs at most from the
ramp's start (row 2 µs); pd at 0.3·vdd moves no bias node by over 0.05 mV
(row 1 mV). Both outputs then sit at vdd with no difference, and ibias sits at
67 to 84 mV on the vbc clamp. At ff, 1.26 V, 100 °C, which is not a corner,
the lv tails' and the header's subthreshold leakage reached 57 µA on the DAC
at o2 (not rerun since); that crossing is on the pending list. The header's
cost against a short in its place (schematic, tt and ss_cold, commit 9976d11)
is 0.10 to 0.12 dB of Sdd21, 0.17 to 0.18 dB of worst Sdd11 and 0.06 dB of
noise figure. The planted fault with vctl left floating in power-down draws
milliamperes from the source's tap through the tails and fails
pd_current_tap.

The output stage's pair is 10 instances a side, degenerated by 8 Ω between
split tails at 5.3 mA. P1dB is −11.72 dBm at typical inside 23.9 mW, and the
output common mode is 0.993 V (ss_hot) to 1.126 V over the corners and
crossings, and 0.973 V at ff, 1.14 V, 100 °C (function bench at the corners and
crossings, commit d4d6233); the next stage must accept 0.97 V. Holding 0.99 V there by
design would take the gain's tracking out of the output tail, and P1dB would
keep 0.08 dB.

The drawn input stage has its own sign-off, `signoff/quoterm_input_stage.toml`:
DRC clean, LVS matched, and its gain from the gates to o1 between 2.14 and
3.09 at the five corners (row 2.0 to 3.5), with a planted layout fault caught.
It is 115.76 × 91.62 µm (10,605 µm²) with the power-down header and its
buffer. Every path is sized from its current at ff, 1.26 V, 100 °C with bcs
resistors, each per-side path for the whole tail plus the source's current
at the window's edge, with at least 25% margin against the kit's densities
(least margin 1.31, the inp/inn bus, `doc/input_stage_currents.rst`). RF,
its heads and inp/inn are sized for 3.67 mA a side, the most that the
rf_current bench's DC sweep drew with the DAC on o1 at either end code and
the source's tap at 0.64 or 1.14 V, so the metal holds a steady input
difference of up to 1.0 V from the 50 Ω-a-side source. The tail returns on
Metal5 to its own vss pin; the guard ring ties the substrate only.

![The drawn input stage](doc/images/quoterm_input_stage.png)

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
on o1, with the same ends; the CI run of 2d406c6 read the same ends at every
corner).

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

## Setting up

The sign-off command `signoff` is a tool the project needs, together with
ngspice, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

```
make test       # Python environment in build/venv, then the measurement tests
make sim BENCH=model CORNER=ss_hot  # one bench at one corner, run folder build/sim/BENCH
make layout     # build/gds/quoterm_input_stage.gds from the kit's PCells (klayout)
make signoff    # signoff run on every configuration in signoff/, the drawn core's beside the whole block's (draws the layout first; logs in build/logs)
make crossings  # conditions that are not corners, outside CI (doc/crossings.rst)
make yield      # offset shares over 30 samples a corner, then the 1000-seed trim yield (build/yield)
make datasheet  # the datasheet's curves, Touchstone files and the model's error budget (build/datasheet, build/budget)
make datasheet-table  # the datasheet's table of rows, from the values make signoff left
```

`bash .ci/run` does the first three on a fresh machine, as CI does. On this
machine's 8 cores it took 1632 s at commit 2d406c6 (the whole block's spec
1400 s, its three planted faults 169 s) and 1768 s at 38b3745, which changed
only documents (spec 1503 s, faults 202 s), so the 30 minutes are met with
2 to 9% to spare; CI took 3694 s on 0f9f85c. The drawn core's configuration,
run beside the whole block's, slowed the trim searches running with it by
about 40%, so running it beside them saved no time. Every deck
that runs no .noise solves on KLU, ops start from the reference's nodeset,
the offset comes from two DC points, and the centre-tap power-down runs are a
bench of their own, one job a level (doc/kit_notes.rst). The venv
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
| `layout/` | The klayout.db script that draws the input stage, and the script for its picture |
| `benches/` | ngspice decks run by the sign-off configurations |
| `quoterm/` | Python benches and measurement code: S-parameters, noise figure, P1dB, the trim search, start-up, the source common-mode window, power-down, the eye diagram, the offset shares and the trim yield; the model (`model.py`) and its bench |
| `tools/` | The crossings runner, and the scripts that make the datasheet's curves, error budget and table of rows |
| `tests/` | pytest tests of the measurement code (decks they run are in `tests/cases/`), and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations (the whole block, and the drawn input stage alone), the locked limits, the pending list, and the crossings configuration |
| `doc/` | The datasheet and its plots, design review, crossings, design-failure notes, notes on the kit, the input stage's current-density table, and the layout picture |
