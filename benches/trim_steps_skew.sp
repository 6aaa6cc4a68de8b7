* quoterm trim DAC: every code at typical with the resistor sheets 3 sigma apart
.include ../spice/quoterm.spice

* sheets
* These lines fix the sheets to the values written, so this deck runs at tt
* alone. skew = 1 puts rppd 3 sigma high and rhigh 3 sigma low, and -1 the
* reverse (1 sigma: rppd 3.3%, rhigh 8.33%).
.param skew = 0
.param skew_sigma = {skew}
.param rsh_rppd = {260 * (1 + 3 * 0.033 * skew_sigma)}
.param rsh_rhigh = {1360 * (1 - 3 * 0.0833 * skew_sigma)}

* supply
vdd vdd 0 {vdd}

.include trim_steps_body.inc
.end
