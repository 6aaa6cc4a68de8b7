* through line with a shunt of 100 ohm and 12 pF, both differential
.subckt shunt_rc ap an bp bn
vwp ap bp 0
vwn an bn 0
rb1 bp 0 50
rb2 bn 0 50
cb bp bn 12p
.ends shunt_rc
