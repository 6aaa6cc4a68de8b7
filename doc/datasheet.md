# quoterm datasheet

quoterm is a DC-coupled, fully differential gain block for the receive path of
an optical link on IHP SG13G2. It sits between a transimpedance amplifier and
a limiting amplifier, presents 100 Ω differential to its source by resistive
shunt-shunt feedback (active termination), gives at least 12 dB of insertion
gain to 1 GHz into 100 Ω, and trims its own input offset to within 1 mV with a
5-bit current DAC whose code arrives on pins. It runs from one 1.14 to 1.26 V
supply and one 100 µA bias current.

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

The first stage matches the source. Its input resistance is
(RF + RL')/(1 + gm1·RL'), with RL' = RL1 in parallel with the pair's output
resistance and the next stage's load, about 75 Ω a side at typical. The second
stage adds gain, the trim DAC steers its units into the first stage's outputs, and the output pair drives the load
through 50 Ω back-termination a side. A common-mode feedback amplifier holds
o1's common mode, and through RF the input's. The bias cell turns the pin's
current into one that rises with temperature and with falling sheet
resistance, which keeps the gain within about 1.3 dB over the corners.

The trim DAC now injects at o1 with its drive on rppd alone, and the output
pair is 10 instances a side. The table of rows, the operating conditions and
power-down are of this circuit. The curves, the Touchstone-based figures, the
eye, the error budget and the trim yield below still come from `make
datasheet` and `make yield` on the circuit of fab1e8a (DAC on o2, 12 output
instances a side), as each section says, and have not been made again; they
are on the pending list.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input, 100 Ω matched, DC-coupled. The block sets its own input common mode (0.799 to 0.949 V over the corners) |
| outp, outn | output | Differential output, 50 Ω back-terminated a side, in phase with the input |
| ibias | input | 100 µA sourced into the pin from the supply side. In power-down the current flows into the vbc clamp, and the pin sits at 67 to 84 mV over the corners |
| pd | input | Power-down, 1.2 V CMOS: high (at least 0.7·vdd) powers the block down, low (at most 0.3·vdd) runs it. Both outputs then sit at vdd with no difference; see Power-down |
| trim4 to trim0 | input | Trim code, 1.2 V CMOS levels. The code is centred: no correction lies halfway between codes 15 and 16, and each code up moves the input-referred offset by about −1.1 mV |
| vdd, vss | supply | 1.14 to 1.26 V; vss is ground and substrate |

An input-referred offset is positive when v(outp) > v(outn) with zero
differential input, referred to the pins with the 50 Ω-a-side source in place.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.14 to 1.26 V |
| Temperature | −20 to 100 °C |
| Bias current into ibias | 100 µA, sourced from vdd |
| Source | 100 Ω differential (50 Ω a side), DC-coupled; the input stage's metal is sized for a steady difference of at most 1.0 V from it (0.73 to 0.78 V at the pins), with its centre tap anywhere from 0.64 to 1.14 V (RF then carries up to 3.67 mA a side at ff, 1.26 V, 100 °C) |
| Source common mode | 0.64 to 1.14 V at every corner; per corner below |
| Load | 100 Ω between outp and outn, centre tap open, 100 fF a pin (the only load the benches run) |
| Output common mode | 0.973 V (ff, 1.14 V, 100 °C, bcs) to 1.126 V (ff_cold_wcs) over the corners and crossings, 0.993 V (ss_hot) least at the corners (function bench, commit d4d6233); the next stage must accept it |
| pd | at most 0.3·vdd to run, at least 0.7·vdd to power down |
| Trim code | Held static. The system searches at 27 °C and must end on whichever of the two codes about the output's sign change leaves the smaller output offset (successive approximation, then the two neighbours). A search on the sign alone can stop up to one step (1.235 mV at most over the samples, row trim_step_max_mismatch below) from zero, outside ±1 mV |

The source common-mode window was measured by driving the source's centre tap
off the block's own input level in 50 mV steps (source_cm bench, CI run of
fab1e8a). On the sweep, function (the function bench's transient near its
limit, else the AC gain at 100 MHz), Sdd11 and the CMFB's o1 error must hold;
at each end of the window Sdd21, bandwidth, peaking, Sdd11, µ to 20 GHz, the
noise figure and the CMFB's phase margin must hold as well, and an end that
misses one moves inwards. The sweep rises until the tap reaches the lowest
supply, 1.14 V, and falls until a row fails or 600 mV below the own level.

| Corner | Own input level | Window | Lower end set by |
|---|---|---|---|
| tt | 0.883 V | 0.43 to 1.14 V | function, Sdd11 and o1 error at 0.38 V |
| ss_hot | 0.799 V | 0.55 to 1.14 V | o1 error at 0.50 V |
| ss_hot_wcs | 0.800 V | 0.55 to 1.14 V | CMFB phase margin at 0.50 V (Sdd11 and o1 error at 0.45 V) |
| ss_cold | 0.891 V | 0.64 to 1.14 V | Sdd11 at 0.59 V |
| ff_cold | 0.949 V | 0.35 to 1.14 V | the sweep's end, no failure |

Every upper end is the 1.14 V ceiling, where every row still held.

## Performance

Every row of the specification and every row of the project's own is judged
by `signoff run` at five corners: tt (1.2 V, 27 °C), ss_hot (ss, 1.14 V,
100 °C, low-resistance poly), ss_hot_wcs (the same with high-resistance poly),
ss_cold (ss, 1.14 V, −20 °C, high-resistance poly) and ff_cold (ff, 1.26 V,
−20 °C, low-resistance poly). Mismatch rows take 30 fixed-seed samples at tt,
and the trim step and range rows also at ss_cold and ff_cold, at 27 °C. Every
bench holds pd at 0.3·vdd, the pin's highest low level, through 1 kΩ.
All six blocks are simulated as their extracted layouts within the whole
block, with each block's fingers merged into the schematic's instances. Each
block's own row is judged on its extracted layout alone. Rows marked model
come from the Python model, fed by block simulations at the same corner.

<!-- rows: generated by tools/rows_table.py, do not edit by hand -->
From `make signoff` at commit 495c84c+changes (build/signoff/*/spec/values.csv). A corner's cell holds the worst of its temperatures or samples.

| Row | Limit | Unit | tt | ss_hot | ss_hot_wcs | ss_cold | ff_cold | Worst | Where | From |
|---|---|---|---|---|---|---|---|---|---|---|
| s21 | ≥ 12 | dB | 15.97 | 15.1 | 16.12 | 15.44 | 16.38 | 15.1 | ss_hot | transistors, six blocks extracted |
| bandwidth | ≥ 1 | GHz | 1.493 | 1.653 | 1.415 | 1.341 | 1.57 | 1.341 | ss_cold | transistors, six blocks extracted |
| peaking | ≤ 1 | dB | 0.01727 | 0.01457 | 0.01993 | 0.02122 | 0.01546 | 0.02122 | ss_cold | transistors, six blocks extracted |
| s11 | ≤ -10 | dB | -12.72 | -13.82 | -11.27 | -11.32 | -14.8 | -11.27 | ss_hot_wcs | transistors, six blocks extracted |
| nf | ≤ 6.5 | dB | 4.357 | 5.099 | 4.947 | 4.182 | 3.808 | 5.099 | ss_hot | transistors, six blocks extracted |
| offset_sigma | ≤ 4 | mV | 0.6248 |  |  |  |  | 0.6248 | tt, sigma of 30 samples | transistors, six blocks extracted |
| trimmed_offset | -1 to 1 | mV | -0.543 |  |  |  |  | -0.543 | tt sample 23 | transistors, six blocks extracted |
| trimmed_drift | -2 to 2 | mV | -0.5915 |  |  |  |  | -0.5915 | tt sample 20 | transistors, six blocks extracted |
| power | ≤ 26 | mW | 23.9 |  |  |  |  | 23.9 | tt | transistors, six blocks extracted |
| nf_typical (stretch) | ≤ 5 | dB | 4.357 |  |  |  |  | 4.357 | tt | transistors, six blocks extracted |
| p1db (stretch) | ≥ -12 | dBm | -11.74 |  |  |  |  | -11.74 | tt | transistors, six blocks extracted |
| model_nf | -0.5 to 0.5 | dB | -0.0022 | -0.0054 | -0.0044 | -0.0004 | -0.0011 | -0.0054 | ss_hot | model, from block simulations |
| function_typical | ≥ 12 | dB | 14.29 |  |  |  |  | 14.29 | tt | transistors, six blocks extracted |
| function | ≥ 12 | dB | 14.29 | 13.65 | 14.13 | 13.41 | 15.12 | 13.41 | ss_cold | transistors, six blocks extracted |
| signal_stability | ≥ 1 |  | 1.424 | 1.435 | 1.394 | 1.389 | 1.453 | 1.389 | ss_cold | transistors, six blocks extracted |
| cmfb_stability | ≥ 45 | deg | 67.73 | 84.5 | 78.66 | 66.9 | 61.61 | 61.61 | ff_cold | transistors, six blocks extracted |
| startup | ≤ 2 | us | 0.9959 | 0.9956 | 0.9957 | 0.9959 | 0.9966 | 0.9966 | ff_cold | transistors, six blocks extracted |
| source_cm_below | ≥ 100 | mV | 450 | 250 | 250 | 250 | 600 | 250 | ss_hot | transistors, six blocks extracted |
| source_cm_above | ≥ 100 | mV | 257 | 341 | 341 | 250 | 192 | 192 | ff_cold | transistors, six blocks extracted |
| pd_supply_tap | ≤ 10 | uA | 0.6391 | 2.432 | 2.429 | 0.0409 | 0.6869 | 2.432 | ss_hot tap=1.14 | transistors, six blocks extracted |
| pd_current_tap | ≤ 10 | uA | 1.181 | 5.511 | 5.509 | 0.0686 | 0.8747 | 5.511 | ss_hot tap=1.14 | transistors, six blocks extracted |
| wake_tap | ≤ 1 | us | 0.2538 | 0.3231 | 0.3371 | 0.2638 | 0.2102 | 0.3371 | ss_hot_wcs tap=1.14 | transistors, six blocks extracted |
| pd_supply | ≤ 10 | uA | 0.662 | 2.098 | 2.096 | 0.0451 | 0.716 | 2.098 | ss_hot | transistors, six blocks extracted |
| pd_current | ≤ 10 | uA | 0.662 | 2.098 | 2.096 | 0.0451 | 0.716 | 2.098 | ss_hot | transistors, six blocks extracted |
| wake | ≤ 1 | us | 0.2529 | 0.3223 | 0.3368 | 0.2621 | 0.2085 | 0.3368 | ss_hot_wcs | transistors, six blocks extracted |
| pd_ramp_settle | ≤ 2 | us | 0.9985 | 1.037 | 1.039 | 0.9978 | 0.997 | 1.039 | ss_hot_wcs | transistors, six blocks extracted |
| pd_low_level | ≤ 1 | mV | 0.0069 | 0.0238 | 0.0227 | 0.0068 | 0.0028 | 0.0238 | ss_hot | transistors, six blocks extracted |
| cmfb_o1_error | -20 to 20 | mV | -0.8222 | -0.7344 | -0.7464 | 0.4492 | -1.004 | -1.004 | ff_cold | transistors, six blocks extracted |
| trim_step_min | ≥ 0.8 | mV | 1.138 | 1.109 | 1.103 | 1.103 | 1.109 | 1.103 | ss_cold temp=27 | transistors, six blocks extracted |
| trim_step_max | ≤ 1.25 | mV | 1.189 | 1.158 | 1.147 | 1.147 | 1.159 | 1.189 | tt temp=-20 | transistors, six blocks extracted |
| trim_range_low | ≥ 16 | mV | 17.75 | 17.31 | 17.22 | 17.22 | 17.3 | 17.22 | ss_cold temp=27 | transistors, six blocks extracted |
| trim_range_high | ≤ -16 | mV | -17.75 | -17.31 | -17.22 | -17.22 | -17.3 | -17.22 | ss_cold temp=27 | transistors, six blocks extracted |
| trim_step_min_mismatch | ≥ 0.8 | mV | 1.06 |  |  | 1.022 | 1.036 | 1.022 | ss_cold temp=27 sample 20 | transistors, six blocks extracted |
| trim_step_max_mismatch | ≤ 1.25 | mV | 1.235 |  |  | 1.206 | 1.197 | 1.235 | tt temp=27 sample 23 | transistors, six blocks extracted |
| trim_range_low_mismatch | ≥ 16 | mV | 16.72 |  |  | 16.1 | 16.31 | 16.1 | ss_cold temp=27 sample 9 | transistors, six blocks extracted |
| trim_range_high_mismatch | ≤ -16 | mV | -16.72 |  |  | -16.11 | -16.31 | -16.11 | ss_cold temp=27 sample 9 | transistors, six blocks extracted |
| trim_step_max_skew | ≤ 1.25 | mV | 1.16 |  |  |  |  | 1.16 | tt skew=-1 temp=27 | transistors, six blocks extracted |
| trim_step_min_skew | ≥ 0.8 | mV | 1.138 |  |  |  |  | 1.138 | tt skew=1 temp=27 | transistors, six blocks extracted |
| trim_range_low_skew | ≥ 16 | mV | 17.75 |  |  |  |  | 17.75 | tt skew=1 temp=27 | transistors, six blocks extracted |
| trim_range_high_skew | ≤ -16 | mV | -17.75 |  |  |  |  | -17.75 | tt skew=1 temp=27 | transistors, six blocks extracted |
| reference_loop_gain | ≤ 0.5 |  | 0.2171 | 0.266 | 0.2352 | 0.1956 | 0.2095 | 0.266 | ss_hot | transistors, six blocks extracted |
| reference_peaking | ≤ 1 | dB | 0 | 0 | 0 | 0 | 0 | 0 | tt | transistors, six blocks extracted |
| startup_supply_ratio | 0.9 to 1.1 |  | 1 | 1 | 1 | 1 | 1 | 1 | tt | transistors, six blocks extracted |
| startup_supply_design | 0.9 to 1.1 |  | 1.024 | 1.024 | 1.018 | 1.021 | 1.03 | 1.03 | ff_cold | transistors, six blocks extracted |
| startup_reference_state | ≤ 5 | mV | 0 | 0 | 0 | 0 | 0.016 | 0.016 | ff_cold | transistors, six blocks extracted |
| model_s21 | ≥ 12 | dB | 15.97 | 15.11 | 16.13 | 15.45 | 16.38 | 15.11 | ss_hot | model, from block simulations |
| a1 | 2 to 3.5 |  | 2.502 | 2.144 | 2.544 | 3.094 | 2.429 | 2.144 | ss_hot | extracted layout, input stage alone |
| a2 | 2.2 to 3.7 |  | 2.879 | 2.481 | 2.85 | 3.342 | 2.871 | 2.481 | ss_hot | extracted layout, gain stage alone |
| a3 | 0.54 to 0.8 |  | 0.6693 | 0.603 | 0.6456 | 0.7236 | 0.6871 | 0.603 | ss_hot | extracted layout, output stage alone |
| out_cm | 0.95 to 1.19 | V | 1.07 | 1.023 | 1.001 | 1.008 | 1.138 | 1.001 | ss_hot_wcs | extracted layout, output stage alone |
| step_16 | 60 to 105 |  | 84.42 | 69.94 | 73.17 | 93.94 | 93.84 | 69.94 | ss_hot | extracted layout, trim DAC alone |
| step_mean | 60 to 105 |  | 84.42 | 69.94 | 73.17 | 93.94 | 93.84 | 69.94 | ss_hot | extracted layout, trim DAC alone |
| o1_error | -3 to 3 | mV | -0.9639 | -1.2 | -1.048 | 0.5104 | -1.126 | -1.2 | ss_hot | extracted layout, CMFB alone |
| unit_current | 0.97 to 1.03 |  | 1 | 1 | 1 | 1 | 1 | 1 | ss_hot | extracted layout, bias cell alone |
<!-- end of rows -->

### Group delay and output return loss

From the sparam bench at each corner (CI run of fab1e8a), as its post
(quoterm/rf.py) prints them: the group delay of Sdd21 at 100 MHz, its
variation (largest less smallest) from 10 MHz to 1 GHz, and the worst Sdd22
from 10 to 700 MHz. Neither is a row of the specification.

| Figure | tt | ss_hot | ss_hot_wcs | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Group delay at 100 MHz (ps) | 193 | 177 | 203 | 214 | 185 |
| Group delay variation, 10 MHz to 1 GHz (ps) | 39.8 | 31.7 | 46.3 | 51.6 | 35.3 |
| Worst Sdd22, 10 to 700 MHz (dB) | −19.8 | −17.8 | −21.5 | −21.8 | −17.5 |

At 2.5 Gb/s, where a bit lasts 400 ps, the largest variation is 13% of a
bit; the eye below shows what it leaves.

### Supply current

From the power bench (a transient at the operating point, the mean over its
last 0.5 µs) at each corner, and at ff, 1.26 V, 100 °C with low-resistance
poly, where the tracked bias draws the most. The specification's power row
holds at typical only; the others are given for the supply's design. From
`make datasheet` at commit fab1e8a on 2026-12-24.

| Condition | Supply current | Power |
|---|---|---|
| tt, 1.2 V, 27 °C | 19.47 mA | 23.36 mW |
| ss_hot, 1.14 V, 100 °C | 22.49 mA | 25.64 mW |
| ss_hot_wcs, 1.14 V, 100 °C | 18.96 mA | 21.62 mW |
| ss_cold, 1.14 V, −20 °C | 14.25 mA | 16.25 mW |
| ff_cold, 1.26 V, −20 °C | 21.15 mA | 26.65 mW |
| ff, 1.26 V, 100 °C, bcs (the largest) | 27.21 mA | 34.29 mW |

## Power-down

pd high (at least 0.7·vdd) powers the block down. The reference's loop, vbn
and vbc are clamped off, the PMOS mirrors' gates are pulled to vdd and vctl to
vss, so no tail conducts. A PMOS header (four devices of 480 µm, 0.13 µm long) at
the common top of both RL1 opens, so a DC-coupled source that stays on drives
no current through RL1 and RF. Both outputs then sit at vdd, through RL2 and
the output loads, with no difference between them. The 100 µA into ibias
flows into the vbc clamp, which holds the pin near 70 mV. pd low (at most
0.3·vdd) runs the block; at 0.3·vdd no bias node moves from its level with pd
at vss.

The powerdown bench (quoterm/powerdown.py) reads every figure from
transients, never from an op: from the powered operating point, pd rises at
0.2 µs, holds for 2.5 µs and falls; the current is the mean over the hold's
last 0.5 µs, which still falls slowly there, so it reads above the settled
value. The source's centre tap is left open, then driven to 0.64 and 1.14 V,
the ends of the window accepted at every corner, and the block wakes from
each; pd is also raised during the start-up ramp and released
after it, and held high from zero and released during the ramp. From the CI
run of fab1e8a:

| Figure | Limit | tt | ss_hot | ss_hot_wcs | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Supply current into vdd, powered down (µA) | ≤ 10 | 3.68 | 6.55 | 6.58 | 2.20 | 3.14 |
| The same plus the source's current, worst tap (µA) | ≤ 10 | 3.82 | 7.86 | 7.84 | 2.20 | 3.18 |
| Wake-up: every bias node within 5 mV and the supply within 1% (µs) | ≤ 1 | 0.216 | 0.249 | 0.263 | 0.224 | 0.185 |
| Released during the ramp: settled from the ramp's start (µs) | ≤ 2 | 1.001 | 1.017 | 1.023 | 0.996 | 0.997 |
| ibias pin, powered down (mV) | | 74.7 | 70.9 | 83.9 | 81.2 | 67.1 |
| Supply current powered (mA) | | 19.37 | 22.39 | 18.86 | 14.15 | 21.05 |

The header carries only the common-mode current of both RL1 when on. Its
cost, from the sparam and noise benches on the schematic at tt and ss_cold
with the header and with it replaced by a short (`signoff sim --schematic`,
commit 9976d11): Sdd21 0.10 and 0.12 dB lower, worst Sdd11 0.17 and 0.18 dB
higher, noise figure 0.06 dB higher, and bandwidth, peaking, µ and group
delay unchanged within 0.2%. o1's level sits about 8 mV lower at tt; the
stage-1 current is unchanged, because a 1/160 replica of the header sits at
the top of the CMFB's reference string.

With pd at vss instead of 0.3·vdd the supply current moves by under 0.03% and
no bias node by a measurable amount (row pd_low_level, 1 mV). At ff, 1.26 V,
100 °C, which is not a corner, the lv tails' and the header's subthreshold
leakage reach 56.7 µA with the source's current (43.6 µA into vdd), and 17.9 µA
at tt, 100 °C; that crossing is on the pending list.

## Typical curves

The curves below come from one `make datasheet` run, which runs the sparam,
noise, p1db and trim_steps benches through `signoff sim` and plots what they
wrote (tools/datasheet.py). The run's commit and date are in
build/datasheet/figures.json, and the run is named under each plot here. The
PNGs are generated by tools/datasheet.py and tools/budget.py and committed
with them.

![Sdd21 and Sdd11 at the five corners](images/datasheet_sparam.png)

Sdd21 and Sdd11 against frequency at the five corners, 100 Ω differential
ports. From `make datasheet` at commit fab1e8a on 2026-12-24.

![Noise figure at the five corners](images/datasheet_noise.png)

Noise figure against a 100 Ω source at 290 K, from .noise on the whole block.
From `make datasheet` at commit fab1e8a on 2026-12-24.

![Output power against input power at 100 MHz](images/datasheet_p1db.png)

Differential output power into 100 Ω against the available input power at
100 MHz and typical, from transients, with the 1 dB compression point marked.
The point is −11.75 dBm at the output, within the −12 dBm stretch row: the
output pair is degenerated by 8 Ω between split tails at the same 5.3 mA.
From `make datasheet` at commit fab1e8a on 2026-12-24.

![Input-referred offset against trim code](images/datasheet_trim.png)

Input-referred offset of the nominal block against the trim code at 27 °C.
The code is centred: the untrimmed zero lies halfway between codes 15 and 16,
so the benches, which hold code 16, sit half a step (about −0.57 mV) from it,
and each end lies 15.5 steps away. The end codes' steps are about 4% larger
than the middle ones, because the null holds o1 at ±42 mV there and the second
pair compresses. ss_hot_wcs and ss_cold are the same condition at 27 °C, so
their lines lie on top of each other. From `make datasheet` at commit fab1e8a on 2026-12-24.

![Eye at 2.5 Gb/s](images/datasheet_eye.png)

Differential output into 100 Ω at tt, for PRBS7 at 2.5 Gb/s from the
50 Ω-a-side source, 40 mV peak to peak of EMF with 80 ps edges, on the
extracted input stage, folded over two bits after one whole pattern of
settling (eye bench, quoterm/eye.py, 2 ps steps). Data-dependent jitter at
the crossing 4.9 ps peak to peak (the source's own 0.16 ps), vertical opening
108 mV, 93% of the levels' 116 mV, delay 141 ps. From `make datasheet` at
commit fab1e8a on 2026-12-24.

![Gain and noise figure against temperature](images/datasheet_temperature.png)

Sdd21 at 100 MHz and noise figure at 500 MHz against temperature at each
corner's process, supply and passives. Lines are the model, dots the whole
block on transistors at the same condition. From `make datasheet` (tools/budget.py) at commit 80b88c6 on 2026-12-24, the circuit of fab1e8a.

## The model

quoterm/model.py holds the design's small-signal equations, and the model
bench (quoterm/model_bench.py) feeds them from block simulations at the
corner that signoff gives it. Each parameter comes from a block simulated
alone at the whole block's operating point:

| Parameter | Block simulation |
|---|---|
| gm1, gds1 | input stage with its gates and o1 held, Y21 − Y12 and Y22 + Y12 less 1/RL1 at 1 MHz |
| RL1, RF | input stage with its tail off, 1/(Y22 + Y12) and −1/Y12 at 1 MHz |
| Cg, Cf, Co | input stage with gates and o1 held, the imaginary parts at 500 MHz |
| Rn | input stage with its gates held and o1 free, o1 noise at 500 MHz less RL1 and RF, over 4kT·gm1² |
| g2, c2, A2, A23, fo2, fout, vn2 | stage 2 onward driven at o1: the load on o1, the gains to o2 and to the pins, the single pole that fits o2 over o1 at 1 GHz (fo2) and the one that fits the pins over o2 (fout), and the noise referred to o1 |
| 2·Iu | the DAC with o1 held: the current one code moves |

The noise figure solves the two-node half circuit (gate and o1) exactly, with
the source at 290 K and every internal source at the circuit temperature, and
refers stage 2 onward through the gain from the source to o1. The
specification's high-loop-gain expression
F ≈ 1 + Rs/RF + (Rn/Rs)(1 + Rs/RF)² is printed beside it, and reads about
0.7 dB low at typical. The bandwidth comes from the two-pole stage-1 loop and
the o2 and output poles, solved for its −3 dB point with scipy's brentq; the
trim step from 2·Iu times o1's transresistance over A1, with the share of the
current that returns through RF into the source. Each run leaves model.json with
every parameter and where it came from. Rn holds the gate resistance's noise
as well as the channel's, so M1 in the noise budget below is the two
together.

Model against transistors at the five corners, from the model bench runs of
`make datasheet` (tools/budget.py) at commit 80b88c6, the circuit of fab1e8a
(build/budget/corners):

| Figure | tt | ss_hot | ss_hot_wcs | ss_cold | ff_cold |
|---|---|---|---|---|---|
| NF at 500 MHz, model (dB) | 4.45 | 5.24 | 5.06 | 4.28 | 3.89 |
| NF, transistors (dB) | 4.44 | 5.23 | 5.05 | 4.27 | 3.88 |
| nf_error_db | +0.0048 | +0.0029 | +0.0060 | +0.0066 | +0.0038 |
| NF, high-loop-gain expression (dB) | 3.75 | 4.24 | 4.06 | 3.78 | 3.44 |
| Rin a side, model (Ω) | 74.9 | 70.8 | 82.5 | 81.6 | 66.5 |
| Rin a side, transistors (Ω) | 74.9 | 70.8 | 82.5 | 81.6 | 66.5 |
| A1 in the block, model | 2.585 | 2.466 | 2.592 | 2.583 | 2.647 |
| A1, transistors | 2.585 | 2.466 | 2.592 | 2.583 | 2.647 |
| Sdd21 at 100 MHz, model (dB) | 16.14 | 15.32 | 16.34 | 15.51 | 16.52 |
| Sdd21, transistors (dB) | 16.13 | 15.31 | 16.33 | 15.51 | 16.51 |
| Bandwidth, model (GHz) | 1.314 | 1.434 | 1.239 | 1.184 | 1.376 |
| Bandwidth, transistors (GHz) | 1.247 | 1.364 | 1.174 | 1.124 | 1.305 |
| bw_error_pct | 5.32 | 5.10 | 5.50 | 5.35 | 5.40 |
| Trim step, model (mV) | 1.118 | 1.128 | 1.102 | 1.099 | 1.114 |
| Trim step 16 to 17, transistors (mV) | 1.117 | 1.128 | 1.102 | 1.098 | 1.113 |

The model's noise figure is the row model_nf, and its Sdd21 the row
model_s21. Its bandwidth reads 5.1 to 5.5% high at the five corners
(bw_error_pct, CI run of fab1e8a); it is printed, not judged. The poles
after o1 are not the cause: with fo2 and fout taken apart (1.66 and 29 GHz at
tt), the model's gain from o1 to the pins matches the transistors' within
0.1% at 1.36 GHz, so the error sits in the two-pole stage-1 loop and o1's
load.

The error budget below is the model's, from `make datasheet` (tools/budget.py)
at commit 80b88c6 on 2026-12-24, the circuit of fab1e8a.

### Noise at 500 MHz, typical and ss_hot

| Source | tt share of o1 noise | tt added F | ss_hot share | ss_hot added F |
|---|---|---|---|---|
| source | 35.9% | 1.000 | 30.0% | 1.000 |
| RF | 14.1% | 0.391 | 15.7% | 0.525 |
| M1 | 17.7% | 0.492 | 18.3% | 0.612 |
| RL1 | 4.5% | 0.126 | 4.9% | 0.163 |
| stage 2 onward | 27.8% | 0.774 | 31.1% | 1.038 |
| NF, model | 4.45 dB | | 5.24 dB | |
| NF, transistors | 4.44 dB | | 5.23 dB | |

### Gain at 100 MHz, typical and ss_hot

| Factor | tt | ss_hot |
|---|---|---|
| match 2 Rin/(Rs + Rin) | +1.58 dB | +1.38 dB |
| A1 | +8.25 dB | +7.84 dB |
| A2 | +9.15 dB | +8.86 dB |
| A3 | -2.82 dB | -2.75 dB |
| roll-off at 100 MHz | -0.02 dB | -0.02 dB |
| Sdd21, model | 16.14 dB | 15.31 dB |
| Sdd21, transistors | 16.13 dB | 15.31 dB |

### Offset before trim at 27 °C, typical and ss_hot

Sigmas over the 30 samples of `make yield` (build/yield/contributors.json), referred to the pins. The shares are drawn independently, so their sum in power stands beside the whole block's own sigma.

| Share | tt sigma | ss_hot sigma |
|---|---|---|
| M1 pair | 0.412 mV | 0.412 mV |
| RL1 | 0.227 mV | 0.213 mV |
| stage 2 | 0.470 mV | 0.499 mV |
| DAC at code 16 | 0.037 mV | 0.037 mV |
| output stage | 0.140 mV | 0.153 mV |
| Sum in power | 0.681 mV | 0.700 mV |
| Whole block, same samples | 0.570 mV | 0.586 mV |

The noise shares are of the noise power at o1, one side, and "added F" is
each source's share over the source's own. Stage 2 onward adds about a
quarter of the noise, more than the input pair itself, so more stage-1 gain
is the lever for a lower noise figure. The offset is shared
almost equally by the input pair and stage 2. The shares' sum in power reads
about 19% above the whole block's sigma, because the 30 samples show a
negative correlation between stage 1 and stage 2 that the independent draw
leaves out, so the yield's draw is wider than the block.

## Offset and trim yield

`make yield` runs the offset_pairs bench over 30 mismatch samples at each
corner. In one ngspice session a sample, it splits the whole block's
pin-referred offset into the shares of the stage-1 pair, RL1, stage 2, the DAC
at code 16 and the output stage, at 27, −20 and 100 °C, and measures the trim
step there. The shares add up to the whole block's offset within a few µV.
quoterm/offset_yield.py then draws 1000 seeds a corner from the shares' means
and covariances across temperature, trims each at 27 °C with the trim bench's
search (successive approximation, then the two neighbours), and holds the
code at −20 and 100 °C. The DAC is taken as linear in the code. Unlike
the other benches, offset_pairs holds pd at vss: at 0.3·vdd the power-down
buffer's first inverter draws about 1 µA into the input stage's vss pin,
which the bench's pair-off case would read as the pair's leakage.

From `make yield` at commit 80b88c6 on 2026-12-24, the circuit of fab1e8a
(build/yield/yield.md), 1000 seeds a corner, numpy's default_rng with seed 1.
The code is centred, so each sample's offset at code 16 lies half a step
below its untrimmed midpoint, and the search starts there. With 1000 of 1000
seeds passing, the one-sided 95% lower bound on the yield (Clopper–Pearson,
scipy) is 99.70%, not 100%:

| Corner | Within ±1 mV at 27 °C | Within ±2 mV at −20 and 100 °C, code held | Both, 95% lower bound | Worst seed at 27 / −20 / 100 °C | Untrimmed sigma, model / 30 samples | Steps over the samples |
|---|---|---|---|---|---|---|
| tt | 100.0% | 100.0% | 99.70% | seed 353: +0.591 / +0.679 / +0.550 mV | 0.705 / 0.570 mV | 1.017 to 1.252 mV |
| ss_hot | 100.0% | 100.0% | 99.70% | seed 415: −0.562 / −0.537 / −0.596 mV | 0.724 / 0.586 mV | 1.009 to 1.240 mV |
| ss_hot_wcs | 100.0% | 100.0% | 99.70% | seed 381: −0.546 / −0.595 / −0.519 mV | 0.710 / 0.574 mV | 0.975 to 1.198 mV |
| ss_cold | 100.0% | 100.0% | 99.70% | seed 381: −0.546 / −0.595 / −0.519 mV | 0.710 / 0.574 mV | 0.975 to 1.198 mV |
| ff_cold | 100.0% | 100.0% | 99.70% | seed 353: +0.570 / +0.661 / +0.523 mV | 0.677 / 0.547 mV | 0.984 to 1.201 mV |

No seed falls out at any corner. ss_hot_wcs and ss_cold are the same
condition once the bench sets its own temperatures, so their lines agree.
At tt and −20 °C, sample 24 has a step of 1.252 mV, just above
trim_step_max's 1.25 mV; that row's mismatch runs are at 27 °C, so the case
is on the pending list. The neighbour search still lands every seed there
within 0.68 mV.

## Files for system simulation

`make datasheet` writes the block's differential two-port at each corner as
Touchstone files, with scikit-rf: build/datasheet/touchstone/quoterm_tt.s2p,
quoterm_ss_hot.s2p, quoterm_ss_hot_wcs.s2p, quoterm_ss_cold.s2p and
quoterm_ff_cold.s2p. They hold Sdd11, Sdd21, Sdd12 and Sdd22 against a 100 Ω
reference from 10 MHz to 20 GHz, 20 points a decade, with the 100 fF a pin of
the load inside the block's port. They are generated, not committed.
