Notes on the kit
================

These were met while designing quoterm and are not obvious from the kit's
documentation.

Wide fingers
------------
The lv MOS models lose current badly above about 10 um per finger. A
sg13_lv_pmos of 320 um at L = 0.5 um, |Vgs| = 0.6 V and |Vds| = 1.2 V gave
0.19 mA with eight 40 um fingers and 1.53 mA with thirty-two 10 um fingers in
one ngspice operating point at tt. Every device in quoterm uses fingers of
5 um or less.

Drain conductance at minimum length
-----------------------------------
At L = 0.13 um and gm/Id near 14 the NMOS has an intrinsic gain gm/gds of
only about 13, and L = 0.18 um barely improves it. Stage gains must include
gds (see the note on stage-1 output resistance).

Gate resistance with rfmode=1
-----------------------------
The PSP card adds rgo = 40 ohm once per instance, divided only by m or by
parallel instances. The input pair is therefore 32 separate instances a side.

Operating points on the extracted core
--------------------------------------
With the input stage extracted (about 13,000 equations), an op took 1.9 s,
of which 1.75 s went to the default sparse solver ordering the matrix anew.
``option klu`` brings a trim_steps run from about 200 s to 15 to 55 s with
every figure within 0.3%. KLU breaks .noise, so it is set in every deck that
runs no .noise and never in the configuration's [spice] options: in .control
where the deck never resets, and as ``.options klu`` in the netlist where it
does (p1db), because ``reset`` re-reads the netlist and drops an option set in
.control. ``reset`` also costs 1.7 s and restores the deck's own
temperature, so the trim searches change the code with ``alter`` and the
temperature with ``option temp`` and never reset. The decks that run .noise
(noise, the model's block and stage noise, source_cm's window ends) keep
Sparse; the model bench runs its block's op and AC on KLU in one deck and its
noise in another.

Once the power-down decks were slower on KLU, eight times at commit 9625b66.
On the circuit of commit 0f9f85c it is the other way: at tt, pd at vss took
281 s on Sparse and 8.5 s on KLU, and the floating-source transient 86 s
against 50 s. With every deck that runs no .noise on KLU and the reference's
nodeset where an op starts anew (commit 534e35f), a clean-clone CI run gave
the same figures as a sign-off of 0f9f85c in every one of its 593 values to
the digits printed, except the power-down rows, which also changed their
steps (wake and ramp settling within 0.2%, pd_low_level 0.003 to 0.049 mV
against 1 mV) and startup_reference_state (0 to 0.05 mV against 5 mV).

Newton iterations on the extracted core
---------------------------------------
Each iteration costs about 10 ms, most of it loading the 620 extracted PSP
devices of the input stage (30.6 s of 39 s in one trim_steps run). An op
from scratch needs gmin stepping; from the reference's nodeset, with up to
400 plain Newton iterations (``option itl1=400``), most ops need none, and a
trim search took 41 s against 88 s. In a DC sweep a change of trim code takes
about 55 iterations, whatever the order of the codes (31 single-bit changes
in Gray order took 15% fewer), and a 0.5 mV change of the source about 5.

Merged fingers in the extracted blocks
--------------------------------------
Magic writes every finger of a drawn MOS as a device of its own. With all
six blocks drawn that is about 2,300 PSP instances, where the merged
netlists below hold about 500 (256 of them the input pair's RF fingers). ``make extract`` therefore takes Magic's netlist of each block
from ``signoff extract`` on the block's own configuration and merges the
fingers that share all four nets, the model and the length
(``python -m quoterm.fingers``). The whole block's configuration names the
merged netlist as each cell's ``extracted``, so signoff matches it against
the schematic before any bench runs. Every wiring capacitor of Magic's
netlist is kept.

Two things in the kit's lv MOS cards are set once per instance, whatever
its number of fingers, so the instances must stay as the schematic has
them:

- The outer fringe is ``cfrw = 2e-16 / ng``. An instance's gate-source and
  gate-drain overlap therefore carries about 1 fF each that does not grow
  with its fingers: at 5 um and L = 0.13 um, cgsol reads 2.50 fF for one
  finger and 1.60 fF a finger for ten (an op of the two in ngspice at tt,
  0.6 V on the gate). Split into single fingers, the output pair's 50
  fingers a side carry that term 50 times where its 10 instances carry it
  10 times.
- The mismatch draws a length error (2 nm) and a width error (4 nm) once
  per instance, while the threshold and mobility terms scale with the
  instance's area. At L = 0.13 um the length draw is a large part of a
  pair's offset.

The fingers of a group are therefore cut into as many devices as the
schematic has instances on the same nets, model and length, each with that
instance's finger count and name, so benches probe extracted devices by the
schematic's names. RF devices stay finger by finger, because the kit adds
rgo once per instance and the input pair is drawn as 32 instances a side.

On the input stage alone (the other blocks schematics, commit 65383bb), one
trim_steps run at tt and 27 C read the same to six digits from Magic's 620
devices and from the merged 268 (gain_mid 5.243286 against 5.243289,
step_min_mv 1.137726 in both). With all six blocks drawn (commit c49a71f on
a scratch branch), the sparam bench at ss_cold read 1.341 GHz and Sdd11
-11.32 dB on the merged netlists, and 1.105 GHz and -11.15 dB on Magic's
netlists finger by finger: the fringe term alone is about 95 fF a side on
o2 from the output pair's gates. With only the DAC drawn and simulated
finger by finger (a scratch configuration on the DAC's drawing branch),
trim_steps at tt took 696 s against 314 s on its schematic.

KLayout runs at once
--------------------
The kit's PCell library writes a preprocessed copy of some modules to the
temporary folder under a fixed name (``NoFillerStack_code_pre.py`` among
them), loads it and deletes it. Two KLayout runs that start together can
delete each other's copy, and one stops with a FileNotFoundError; it was met
once in a scratch copy. ``make layout`` therefore gives each KLayout run a
temporary folder of its own (TMPDIR), and ``make signoff`` does the same for
each configuration, whose faults draw their layouts while the others run.
