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
With the input stage extracted (about 12,200 equations), an op took 1.9 s,
of which 1.75 s went to the default sparse solver ordering the matrix anew.
``option klu`` in the deck's .control brings a trim_steps run from about
200 s to 15 to 55 s with every figure within 0.3%. KLU breaks .noise, so it
is set in each op-only deck and never in the configuration's [spice]
options. ``reset`` re-reads the netlist, which costs 1.7 s, drops the KLU
option and restores the deck's own temperature, so the trim searches change
the code with ``alter`` and the temperature with ``option temp`` and never
reset.
