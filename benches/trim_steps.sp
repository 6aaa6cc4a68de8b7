* quoterm trim DAC: input-referred offset at every code
.include ../spice/quoterm.spice

* supply
vdd vdd 0 {vdd}

.include trim_steps_body.inc
.end
