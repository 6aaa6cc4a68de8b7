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
