* unequal ends: S11 = 1/7, S22 = -3/7, S21 = S12 = 2/7 in 100 ohm
.subckt l_section ap an bp bn
* series arm, 100 ohm differential
rsp ap bp 50
rsn an bn 50
* shunt arm at b, 50 ohm differential, centre grounded
rb1 bp 0 25
rb2 bn 0 25
.ends l_section
