* 6.02 dB pi pad for 100 ohm differential, S21 = 1/2
.subckt pi_pad ap an bp bn
* shunt arms, 300 ohm differential, centre grounded
ra1 ap 0 150
ra2 an 0 150
rb1 bp 0 150
rb2 bn 0 150
* series arm, 75 ohm differential
rsp ap bp 37.5
rsn an bn 37.5
.ends pi_pad
