* quoterm function: 100 MHz differential sine through the whole block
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
vsp sp mid sin(0 5m 100meg)
vsn mid sn sin(0 5m 100meg)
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
* Two whole periods after 20 ns of settling, on a 50 ps grid (200 points a
* period, so a sampled peak lies within 0.02% of the true one)
tran 50p 40n 0 50p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
meas tran vin_pp pp vin from=20n to=40n
meas tran vout_pp pp vout from=20n to=40n
meas tran out_cm_v avg vcm from=20n to=40n
let gain_db = 20 * log10(vout_pp / vin_pp)
print gain_db
.endc
.end
