* quoterm input-referred offset before trim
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
* A 2 mV differential step at 300 ns gives the DC gain in the same run.
vsp sp mid pwl(0 0 300n 0 301n 1m)
vsn mid sn pwl(0 0 300n 0 301n 1m)
rmid mid 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f

* KLU, because Sparse orders the extracted input stage's matrix anew at every
* solution; a netlist option, so it outlasts reset. No analysis here is .noise.
.options klu

.control
tran 1n 600n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran vout0 avg vout from=250n to=300n
meas tran vin0 avg vin from=250n to=300n
meas tran vout1 avg vout from=550n to=600n
meas tran vin1 avg vin from=550n to=600n
let dc_gain = (vout1 - vout0) / (vin1 - vin0)
let vos_mv = 1000 * vout0 / dc_gain
print dc_gain vos_mv
.endc
.end
