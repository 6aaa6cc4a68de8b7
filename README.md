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
                         |
ibias ---- bias mirror (vbn to every tail, the DAC reference and the CMFB)
```

The first stage's pair is 32 separate instances a side, so the kit's gate
resistance is divided down to about 1 Ω. The CMFB holds the first stage's
output common mode at a replica of RL1's drop, and through RF it also sets the
input common mode. The trim DAC steers binary-weighted units into the second
stage's loads, and its unit current comes from a transconductor reference that
follows the gain of stages 1 and 2 over temperature.

## Results

Every figure below comes from one sign-off run, `make signoff`
(`signoff run signoff/quoterm.toml`) on this tree, 2026-12-23, and every one is
from the schematic: no block is drawn yet, so nothing is from an extracted
layout. The typical corner is tt, 1.2 V, 27 °C. The range spans the four
corners tt, ss_hot, ss_cold and ff_cold, or the 30 mismatch samples at tt.

| Row | Limit | Typical | Range | Status |
|---|---|---|---|---|
| Sdd21 at 100 MHz | ≥ 12 dB | 15.87 dB | 12.08 to 18.97 dB | met on the schematic |
| −3 dB bandwidth | ≥ 1 GHz | 1.35 GHz | 1.20 to 1.50 GHz | met on the schematic |
| Peaking | ≤ 1 dB | 0.02 dB | 0.02 to 0.03 dB | met on the schematic |
| Worst Sdd11, 10 to 700 MHz | ≤ −10 dB | −12.3 dB | −13.9 to −12.1 dB | met on the schematic |
| Noise figure at 500 MHz | ≤ 6.5 dB | 4.48 dB | 3.56 to 5.94 dB | met on the schematic |
| Offset sigma before trim | ≤ 4 mV | 0.87 mV | 30 samples | met on the schematic |
| Offset after trim at 27 °C | ±1 mV | | −0.50 to +0.51 mV | met on the schematic |
| Offset at −20 and 100 °C, code held | ±2 mV | | −0.55 to +0.57 mV | met on the schematic |
| Supply power | ≤ 26 mW | 21.4 mW | tt only | met on the schematic |
| Function, 100 MHz sine, typical | ≥ 12 dB | 14.1 dB | tt only | met on the schematic |
| Function, every corner | ≥ 12 dB | 14.1 dB | 10.3 (ss_hot) to 17.2 dB | missed at ss_hot, pending |
| Edwards–Sinsky µ, 10 MHz to 20 GHz | ≥ 1 | 1.77 | 1.72 to 1.81 | met on the schematic |
| CMFB phase margin | ≥ 45° | 68.4° | 62.8 to 82.1° | met on the schematic |
| Start-up settling from the ramp's start | ≤ 2 µs | 0.99 µs | 0.99 to 1.00 µs | met on the schematic |
| Model noise figure against .noise | ±0.5 dB | | | model not built, pending |
| Noise figure at typical (stretch) | ≤ 5 dB | 4.48 dB | tt only | met on the schematic |
| Output P1dB (stretch) | ≥ −12 dBm | −14.8 dBm | tt only | missed, listed |

The project adds rows of its own for cases found in review: the CMFB's o1
error (−1.2 to +0.5 mV against ±20 mV), the trim step over all 32 codes
(0.83 to 1.12 mV against 0.8 to 1.25 mV, and 0.88 to 1.13 mV over 30 samples)
and the trim range (+16.0 / −15.0 mV at typical, short at ss_cold and ss_hot).

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints. The design review and its tests are in
`doc/design_review.rst`, and each design failure met so far has a note in
`doc/failures/`.

## Setting up

The sign-off command `signoff` is a tool the project needs, together with
ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

```
make test       # Python environment in build/venv, then the measurement tests
make signoff    # signoff run on every configuration in signoff/
```

`bash .ci/run` does both on a fresh machine, as CI does. The Python code needs
only numpy (and pytest for the tests). scikit-rf was considered for the
S-parameters, but it has no Edwards–Sinsky µ, so the two-port equations are
written out in numpy.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top level `quoterm.spice` (wiring only) |
| `benches/` | ngspice decks run by the sign-off configuration |
| `quoterm/` | Python measurement code: S-parameters, noise figure, P1dB, the trim search |
| `tests/` | pytest tests of the measurement code; decks they run are in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design-failure notes and notes on the kit |
