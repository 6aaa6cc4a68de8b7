Trim drive conducts in power-down
=================================

`signoff sim signoff/quoterm.toml powerdown --corner ss_hot --samples 0`
on commit 968ce74 missed pd_supply (20.55 uA) and pd_current (21.05 uA)
against 10 uA, where the DAC on o2 had read 5.1 uA at most. Wake-up (0.25 us),
the ramp (1.02 us) and pd_low_level held.

Cause
-----
The drive's lower leg now returns a seventh of its conductance (XRC, about
102 kohm) to drive_bias. With vbn and vbc clamped the copies are off, but the
resistor chain to vss still pulls drive_bias down, so the PMOS diodes and
their copies into the diode XMG1 conduct a few microamperes each. With XRC's
far end left open (a diagnosis run, not kept) the same command read
pd_supply 9.30 uA and pd_current 9.78 uA, so the leg carries about 11 uA of
the leak. The rest against 5.1 uA comes from the wider units and return.

Next step
---------
The leg must open in power-down, or drive_bias must be held at vdd with the
leg taken off it. The DAC has no pd pin, so this needs a gated return or a
switch driven from vbn's clamp. The row stays open until then.

Fix
---
The DAC takes pd as a port. A long inverter and a buffer give pd_n and pd_on,
an NMOS switch (10 um / 0.13 um, gate on pd_n) opens the leg in power-down,
and small PMOS pull-ups take pgate, drive_bias and the pair's diodes to vdd
while an NMOS takes the unit gate to vss. On o1 the return also sees the
header's open top, so a leaking pgate had driven its current through RF
into the source. `signoff sim signoff/quoterm.toml powerdown --corner
ss_hot,ss_hot_wcs,tt --samples 0` on the fix then read pd_supply 2.44 uA and
pd_current 5.52 uA at ss_hot (row 10 uA), wake 0.276 us at ss_hot_wcs, and
trim_steps at tt and ss_cold was unchanged (1.138 mV at tt, 27 C).

The switch was first an NMOS alone. The clean-clone CI run of 8b80b02 then
lost source_cm at ss_cold: the operating point with the tap 200 mV above the
block's own level failed ("DC solution failed", the drive's resistors past
their vmax), and both source_cm rows gave no value. `signoff sim
signoff/quoterm.toml source_cm --corner ss_cold --samples 0` repeated it on
the drawn input stage of that commit. The leg sits near 0.6 V, so at ss_cold
and 1.14 V the NMOS's gate had little over Vt. A PMOS in parallel, gated by
pd_on, makes it a transmission gate, and the same command then measured the
full window (250 mV below and above).
