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
* A 2 mV differential step, swept from 0, gives the DC gain in the same run;
* esn follows vsp, so the source's common mode stays put.
vsp sp mid 0
esn mid sn sp mid 1
rmid mid 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* The intended state (quoterm/startup.py, NODESET), a start for the op
.nodeset v(xdut.xbias.a)=0.389 v(xdut.xbias.b)=0.740 v(xdut.xbias.s)=0.142 v(xdut.vbn)=0.446 v(inp)=0.883 v(inn)=0.883 v(xdut.o1p)=0.883 v(xdut.o1n)=0.883 v(xdut.o2p)=0.941 v(xdut.o2n)=0.941 v(outp)=1.064 v(outn)=1.064 v(xdut.vctl)=0.537 v(xdut.vbc)=0.441 v(xdut.xcmfb.ref)=0.884 v(xdut.xcmfb.sense)=0.883 v(xdut.xin.tail)=0.359 v(xdut.xgain.tail)=0.363 v(xdut.xdac.unit)=0.370 v(xdut.xdac.pgate)=0.604 v(xdut.xdac.drive_bias)=0.599 v(xdut.xdac.gate_high)=0.704 v(xdut.xdac.gate_low)=0.664 v(xdut.xdac.drain_left)=0.717 v(xdut.xdac.drain_right)=0.782 v(xdut.xdac.mirror_right)=0.386

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f

* KLU, because Sparse orders the extracted input stage's matrix anew at every
* solution; a netlist option, so it outlasts reset. No analysis here is .noise.
.options klu

.control
* Two DC points, the second starting from the first one's solution. A 600 ns
* transient with the step at 300 ns, read as 50 ns means, gave every sample's
* offset within 0.04 uV of these at tt (30 samples), in four times the run time.
dc vsp 0 1m 1m
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vout0 = vout[0]
let vin0 = vin[0]
let vout1 = vout[1]
let vin1 = vin[1]
let dc_gain = (vout1 - vout0) / (vin1 - vin0)
let vos_mv = 1000 * vout0 / dc_gain
print dc_gain vos_mv
.endc
.end
