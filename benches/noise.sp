* quoterm noise figure, 100 ohm differential source
.include ../spice/quoterm.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* trim code 16, through 1 kohm
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* power-down low at 0.3 vdd, the pin's highest low level, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* source: 50 ohm a side, centre tap open
* Source and load are noiseless, so F = 1 + inoise^2/(4k 290 K 100 ohm).
vs1 s1p s1n dc 0 ac 1
rs1p s1p inp 50 noisy=0
rs1n s1n inn 50 noisy=0

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50 noisy=0
rln lmid outn 50 noisy=0
clp outp 0 100f
cln outn 0 100f

.control
set wr_vecnames
noise v(outp, outn) vs1 dec 10 100meg 1g
setplot noise1
wrdata noise.txt inoise_spectrum
let points = length(frequency)
echo points $&points >> noise.txt
.endc
.end
