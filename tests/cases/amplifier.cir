* nearly unilateral: S21 = 20/9, S12 = 1/18, S11 = S22 = 1/9 in 100 ohm
.subckt amplifier ap an bp bn
* terminations, 100 ohm differential, centre grounded
ra1 ap 0 50
ra2 an 0 50
rb1 bp 0 50
rb2 bn 0 50
* forward 40 mS, reverse 1 mS
gforward bn bp ap an 40m
greverse an ap bp bn 1m
.ends amplifier
